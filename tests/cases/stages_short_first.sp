* A reaches Y through the NAND alone and through the inverter to n1; the inverter is listed first
.subckt stages_short_first Y A VDD VSS
MP0 n1 A VDD VDD sg13_lv_pmos w=1u l=130n
MN0 n1 A VSS VSS sg13_lv_nmos w=740n l=130n
MP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n
MP2 Y n1 VDD VDD sg13_lv_pmos w=1u l=130n
MN1 Y A x1 VSS sg13_lv_nmos w=740n l=130n
MN2 x1 n1 VSS VSS sg13_lv_nmos w=740n l=130n
.ends stages_short_first
