* one gate over two devices whose four diffusion nets and the gate are all pinned to one Metal2 column, more bars than it has tracks
.SUBCKT no_room A P Q R S VDD VSS
MN0 P A Q VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
MP0 R A S VDD sg13_lv_pmos w=1.05u l=0.13u ng=1
.ENDS
