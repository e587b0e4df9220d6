* two C-element cores in the two groups of a flip-flop, each with a gate on A, so the two A columns meet at the tap bar between the groups
.SUBCKT wall_run A B C Y Z VDD VSS
MN0 Y B N1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN1 N1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 Y B P1 VDD sg13_lv_pmos w=0.75u l=0.13u
MP1 P1 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Z C N2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 N2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 Z C P2 VDD sg13_lv_pmos w=0.75u l=0.13u
MP3 P2 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
