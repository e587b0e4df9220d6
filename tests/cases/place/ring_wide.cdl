* three inverters in a ring at full row width: one gate track, and two nets cross the cut beside either end column
.SUBCKT ring_wide X0 X1 X2 VDD VSS
MN0 X0 X2 VSS VSS sg13_lv_nmos w=1.24u l=0.13u ng=1 m=1
MP0 X0 X2 VDD VDD sg13_lv_pmos w=2.01u l=0.13u ng=1 m=1
MN1 X1 X0 VSS VSS sg13_lv_nmos w=1.24u l=0.13u ng=1 m=1
MP1 X1 X0 VDD VDD sg13_lv_pmos w=2.01u l=0.13u ng=1 m=1
MN2 X2 X1 VSS VSS sg13_lv_nmos w=1.24u l=0.13u ng=1 m=1
MP2 X2 X1 VDD VDD sg13_lv_pmos w=2.01u l=0.13u ng=1 m=1
.ENDS
