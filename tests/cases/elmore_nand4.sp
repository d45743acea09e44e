.SUBCKT elmore_nand4 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MNA Y A x1 VSS sg13_lv_nmos w=4u l=1u ad=4p as=2p pd=0 ps=0
MNB x1 B x2 VSS sg13_lv_nmos w=4u l=1u ad=2p as=2p pd=0 ps=0
MNC x2 C x3 VSS sg13_lv_nmos w=4u l=1u ad=2p as=2p pd=0 ps=0
MND x3 D VSS VSS sg13_lv_nmos w=4u l=1u ad=2p as=4p pd=0 ps=0
MPA Y A VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPB Y B VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPC Y C VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPD Y D VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
.ENDS
