* a width that is not a number
.SUBCKT bad_width A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.7x l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.05u l=0.13u
.ENDS
