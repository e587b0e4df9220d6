* an inverter whose function reads a pin it does not have
.SUBCKT bad_function A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.05u l=0.13u
.ENDS
