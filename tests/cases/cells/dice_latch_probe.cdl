* a DICE ring written through two transmission gates, with clock and data inverters
.SUBCKT dice_latch_probe D CLK Q VDD VSS
MN10 NCK CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP10 NCK CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN11 CK NCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP11 CK NCK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN12 DB D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP12 DB D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN20 X0 CK DB VSS sg13_lv_nmos w=0.50u l=0.13u
MP20 X0 NCK DB VDD sg13_lv_pmos w=0.75u l=0.13u
MN21 X2 CK DB VSS sg13_lv_nmos w=0.50u l=0.13u
MP21 X2 NCK DB VDD sg13_lv_pmos w=0.75u l=0.13u
MP0 X0 X3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN0 X0 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 X1 X0 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 X2 X3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 X3 X2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN3 X3 X0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN30 Q X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP30 Q X1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
