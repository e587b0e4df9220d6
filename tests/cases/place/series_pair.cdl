* the core of a Muller C-element: two series gates in each row on uncontacted diffusions, each gate net on one column
.SUBCKT series_pair A B Y VDD VSS
MN0 Y A N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 N1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A P1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP1 P1 B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
.ENDS
