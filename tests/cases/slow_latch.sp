* bistable loop of four stages listed against the signal flow
* n1 = NAND(S_B, Q), n2 = !n1, n3 = NAND(R_B, n2), Q = !n3
.subckt slow_latch Q S_B R_B VDD VSS
MP3 Q n3 VDD VDD sg13_lv_pmos w=1u l=130n
MN3 Q n3 VSS VSS sg13_lv_nmos w=740n l=130n
MP2A n3 R_B VDD VDD sg13_lv_pmos w=1u l=130n
MP2B n3 n2 VDD VDD sg13_lv_pmos w=1u l=130n
MN2A n3 R_B x2 VSS sg13_lv_nmos w=740n l=130n
MN2B x2 n2 VSS VSS sg13_lv_nmos w=740n l=130n
MP1 n2 n1 VDD VDD sg13_lv_pmos w=1u l=130n
MN1 n2 n1 VSS VSS sg13_lv_nmos w=740n l=130n
MP0A n1 S_B VDD VDD sg13_lv_pmos w=1u l=130n
MP0B n1 Q VDD VDD sg13_lv_pmos w=1u l=130n
MN0A n1 S_B x0 VSS sg13_lv_nmos w=740n l=130n
MN0B x0 Q VSS VSS sg13_lv_nmos w=740n l=130n
.ends slow_latch
