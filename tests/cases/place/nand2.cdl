* two-input nand, series nmos stack
.SUBCKT nand2 A B Y VDD VSS
MN0 Y A N1 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN1 N1 B VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
.ENDS
