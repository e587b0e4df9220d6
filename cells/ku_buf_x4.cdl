* ku_buf_x4: buffer, two stages, four-finger output
.SUBCKT ku_buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=2 m=1
MP0 AB A VDD VDD sg13_lv_pmos w=2.10u l=0.13u ng=2 m=1
MN1 X AB VSS VSS sg13_lv_nmos w=2.80u l=0.13u ng=4 m=1
MP1 X AB VDD VDD sg13_lv_pmos w=4.20u l=0.13u ng=4 m=1
.ENDS
