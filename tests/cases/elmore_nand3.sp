.SUBCKT elmore_nand3 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MNA Y A x1 VSS sg13_lv_nmos w=3u l=1u ad=3p as=1.5p pd=0 ps=0
MNB x1 B x2 VSS sg13_lv_nmos w=3u l=1u ad=1.5p as=1.5p pd=0 ps=0
MNC x2 C VSS VSS sg13_lv_nmos w=3u l=1u ad=1.5p as=3p pd=0 ps=0
MPA Y A VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPB Y B VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPC Y C VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
.ENDS
