* a clock-gated stage and its inverter, whose series middles share diffusion in one order of the group only
.SUBCKT stack_group A C CB X Y VDD VSS
MP0 XP A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP1 X CB XP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN0 XN Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 X C XN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 Y X VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN2 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
