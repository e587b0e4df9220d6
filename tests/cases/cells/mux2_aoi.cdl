* a 2:1 multiplexer as an and-or-invert gate between an inverter on S and an output inverter
.SUBCKT mux2_aoi A0 A1 S X VDD VSS
MN0 SB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 SB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 XB A0 NA VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 NA SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 XB A1 NB VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 NB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 PA A0 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 PA SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP3 XB A1 PA VDD sg13_lv_pmos w=0.75u l=0.13u
MP4 XB S PA VDD sg13_lv_pmos w=0.75u l=0.13u
MN5 X XB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5 X XB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
