* an inverter whose two pins are held on one Metal2 track
.SUBCKT shared_column A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1
.ENDS
