* a MOS device with a parameter the netlist reader does not know
.SUBCKT unknown_mos_parameter Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1 nf=2
.ENDS
