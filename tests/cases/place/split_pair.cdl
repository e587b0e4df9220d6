* two inverters whose outputs are a same-value pair, in two groups of a flip-flop
.SUBCKT split_pair A B X Y VDD VSS
MN0 X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 X A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
.ENDS
