* ku_dicedff_x1: rising-edge flip-flop of two clock-gating based DICE latches, two clock branches, output stage
.SUBCKT ku_dicedff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* clock branch A, writes MA and SA
MN_A1 NCKA CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_A1 NCKA CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_A2 CKA NCKA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_A2 CKA NCKA VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* clock branch C, writes MC and SC
MN_C1 NCKC CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_C1 NCKC CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_C2 CKC NCKC VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_C2 CKC NCKC VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* data input
MN_I DB D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_I DB D VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* master, written while CLK is low
MN_TMA MA NCKA DB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_TMA MA CKA DB VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_TMC MC NCKC DB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_TMC MC CKC DB VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP_MA0 MAP MD VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP_MA1 MA NCKA MAP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_MA0 MAN MB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_MA1 MA CKA MAN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_MB MB MA VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_MB MB MC VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_MC0 MCP MB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP_MC1 MC NCKC MCP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_MC0 MCN MD VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_MC1 MC CKC MCN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_MD MD MC VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_MD MD MA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* slave, written from MB and MD through clocked inverters while CLK is high
MP_TSA0 TSAP MB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP_TSA1 SA NCKA TSAP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_TSA0 TSAN MB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_TSA1 SA CKA TSAN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_TSC0 TSCP MD VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP_TSC1 SC NCKC TSCP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_TSC0 TSCN MD VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_TSC1 SC CKC TSCN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_SA0 SAP SD VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP_SA1 SA CKA SAP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_SA0 SAN SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_SA1 SA NCKA SAN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_SB SB SA VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_SB SB SC VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_SC0 SCP SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP_SC1 SC CKC SCP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_SC0 SCN SD VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_SC1 SC NCKC SCN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_SD SD SC VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_SD SD SA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* output stage, Q = SB through two inverters
MN_O1 QN SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_O1 QN SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN_O2 Q QN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MP_O2 Q QN VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2 m=1
.ENDS
