.SUBCKT elmore_nmos_pullup Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNU Y A VDD VSS sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=0 ps=0
MND Y B VSS VSS sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=0 ps=0
.ENDS
