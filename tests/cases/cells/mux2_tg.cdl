* a 2:1 multiplexer through two transmission gates, with inverting inputs and an output inverter
.SUBCKT mux2_tg A0 A1 S X VDD VSS
MN0 SB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 SB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 A0B A0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 A0B A0 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 A1B A1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 A1B A1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN3 M SB A0B VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 M S A0B VDD sg13_lv_pmos w=0.75u l=0.13u
MN4 M S A1B VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 M SB A1B VDD sg13_lv_pmos w=0.75u l=0.13u
MN5 X M VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5 X M VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
