* pull-up and pull-down on different inputs, so A=0 B=1 shorts the rails
.subckt fight_cell Y A B VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
MN0 Y B VSS VSS sg13_lv_nmos w=740n l=130n
.ends fight_cell
