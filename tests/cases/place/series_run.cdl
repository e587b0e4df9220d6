* a three-high nmos stack whose upper two gates share net A, so the A column beside B leaves its contact to the other
.SUBCKT series_run A B Y VDD VSS
MN0 N1 A N2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 Y A N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 N2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A P1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP1 P1 B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
.ENDS
