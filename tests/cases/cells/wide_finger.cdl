* one finger far wider than the NMOS row
.SUBCKT wide_finger A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.05u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=50u l=0.13u
.ENDS
