* A device of a model that is not the kit's, which the netlist graph refuses with its line
.subckt unknown_model Y A VDD VSS
XN0 Y A VSS VSS nokit_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
