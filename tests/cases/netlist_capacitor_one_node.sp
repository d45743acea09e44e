* A capacitor with one node, which the netlist graph refuses with its line
.subckt one_node Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
C0 Y 0.1f
.ends
