* the D latch of the generator cases, with its data pin held on a Metal2 column among the devices
.SUBCKT latch_pin D CLK Q VDD VSS
MN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 CLKB CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 CLKI CLKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 CLKI CLKB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 DB D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 DB D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN3 LA CLKI DB VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 LA CLKB DB VDD sg13_lv_pmos w=0.75u l=0.13u
MN4 LB LA VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 LB LA VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP5 LC LB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP6 LA CLKI LC VDD sg13_lv_pmos w=0.75u l=0.13u
MN6 LA CLKB LD VSS sg13_lv_nmos w=0.50u l=0.13u
MN5 LD LB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN7 Q LA VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP7 Q LA VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
