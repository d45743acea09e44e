* a two-stage buffer under the kit inverter's name, so its function differs from the kit's
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 N A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
XN0 N A VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
XP1 Y N VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
XN1 Y N VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
.ends
