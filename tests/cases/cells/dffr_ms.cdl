* a positive-edge master-slave D flip-flop with transmission gates and an active-low asynchronous reset
.SUBCKT dffr_ms D CLK RN Q VDD VSS
MN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 CLKB CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 CLKI CLKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 CLKI CLKB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 MA CLKB D VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 MA CLKI D VDD sg13_lv_pmos w=0.75u l=0.13u
MP3 MB MA VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP4 MB RN VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN3 MB MA MC VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 MC RN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5 MD MB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP6 MA CLKB MD VDD sg13_lv_pmos w=0.75u l=0.13u
MN6 MA CLKI ME VSS sg13_lv_nmos w=0.50u l=0.13u
MN5 ME MB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN7 SA CLKI MA VSS sg13_lv_nmos w=0.50u l=0.13u
MP7 SA CLKB MA VDD sg13_lv_pmos w=0.75u l=0.13u
MP8 SB SA VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP9 SB RN VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN8 SB SA SC VSS sg13_lv_nmos w=0.50u l=0.13u
MN9 SC RN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP10 SD SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP11 SA CLKI SD VDD sg13_lv_pmos w=0.75u l=0.13u
MN11 SA CLKB SE VSS sg13_lv_nmos w=0.50u l=0.13u
MN10 SE SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN12 Q SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP12 Q SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
