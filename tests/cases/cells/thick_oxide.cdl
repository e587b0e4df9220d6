* a thick-oxide device, which the generator does not draw
.SUBCKT thick_oxide A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.70u l=0.45u
MP0 Y A VDD VDD sg13_lv_pmos w=1.05u l=0.13u
.ENDS
