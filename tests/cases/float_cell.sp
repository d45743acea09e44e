* NAND2 pull-down with a single pull-up, so A=1 B=0 leaves Y floating
.subckt float_cell Y A B VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
MN0 Y A x1 VSS sg13_lv_nmos w=740n l=130n
MN1 x1 B VSS VSS sg13_lv_nmos w=740n l=130n
.ends float_cell
