.subckt no_ends Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
