* one nmos finger between the two nets of a sensitive pair
.SUBCKT split_finger A X Y VDD VSS
MN0 X A Y VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
.ENDS
