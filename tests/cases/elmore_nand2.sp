.SUBCKT elmore_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A x1 VSS sg13_lv_nmos w=2u l=1u ad=2p as=1p pd=0 ps=0
MNB x1 B VSS VSS sg13_lv_nmos w=2u l=1u ad=1p as=2p pd=0 ps=0
MPA Y A VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPB Y B VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
.ENDS
