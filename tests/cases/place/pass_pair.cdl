* two pass devices whose nmos fingers share no net
.SUBCKT pass_pair A B P Q Y Z VDD VSS
MN0 Y A P VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN1 Z B Q VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
MP1 Z B VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
.ENDS
