.SUBCKT elmore_cdl_device Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2u l=1u ng=1 ad=2p as=2p pd=0 ps=0
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1 as=1p pd=0 ps=0
.ENDS
