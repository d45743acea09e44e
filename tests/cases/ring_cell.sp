* three-stage ring with a NAND enable
.subckt ring_cell Y EN VDD VSS
MP0 n1 EN VDD VDD sg13_lv_pmos w=1u l=130n
MP1 n1 Y VDD VDD sg13_lv_pmos w=1u l=130n
MN0 n1 EN x1 VSS sg13_lv_nmos w=740n l=130n
MN1 x1 Y VSS VSS sg13_lv_nmos w=740n l=130n
MP2 n2 n1 VDD VDD sg13_lv_pmos w=1u l=130n
MN2 n2 n1 VSS VSS sg13_lv_nmos w=740n l=130n
MP3 Y n2 VDD VDD sg13_lv_pmos w=1u l=130n
MN3 Y n2 VSS VSS sg13_lv_nmos w=740n l=130n
.ends ring_cell
