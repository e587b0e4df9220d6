* a positive-edge scan flip-flop with an and-or-invert multiplexer of D and SI in front of a master-slave flip-flop with transmission gates
* the multiplexer inverts, so the slave is written from MB
.SUBCKT sdff_ms D SI SE CLK Q VDD VSS
MN0 SEB SE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 SEB SE VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 DM D NA VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 NA SEB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 DM SI NB VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 NB SE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 PA D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 PA SEB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP3 DM SI PA VDD sg13_lv_pmos w=0.75u l=0.13u
MP4 DM SE PA VDD sg13_lv_pmos w=0.75u l=0.13u
MN5 CLKB CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5 CLKB CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN6 CLKI CLKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP6 CLKI CLKB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN7 MA CLKB DM VSS sg13_lv_nmos w=0.50u l=0.13u
MP7 MA CLKI DM VDD sg13_lv_pmos w=0.75u l=0.13u
MN8 MB MA VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP8 MB MA VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP9 MC MB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP10 MA CLKB MC VDD sg13_lv_pmos w=0.75u l=0.13u
MN10 MA CLKI MD VSS sg13_lv_nmos w=0.50u l=0.13u
MN9 MD MB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN11 SA CLKI MB VSS sg13_lv_nmos w=0.50u l=0.13u
MP11 SA CLKB MB VDD sg13_lv_pmos w=0.75u l=0.13u
MN12 SB SA VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP12 SB SA VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP13 SC SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP14 SA CLKI SC VDD sg13_lv_pmos w=0.75u l=0.13u
MN14 SA CLKB SD VSS sg13_lv_nmos w=0.50u l=0.13u
MN13 SD SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN15 Q SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP15 Q SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
