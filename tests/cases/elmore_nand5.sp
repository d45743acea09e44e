.SUBCKT elmore_nand5 Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MNA Y A x1 VSS sg13_lv_nmos w=5u l=1u ad=5p as=2.5p pd=0 ps=0
MNB x1 B x2 VSS sg13_lv_nmos w=5u l=1u ad=2.5p as=2.5p pd=0 ps=0
MNC x2 C x3 VSS sg13_lv_nmos w=5u l=1u ad=2.5p as=2.5p pd=0 ps=0
MND x3 D x4 VSS sg13_lv_nmos w=5u l=1u ad=2.5p as=2.5p pd=0 ps=0
MNE x4 E VSS VSS sg13_lv_nmos w=5u l=1u ad=2.5p as=5p pd=0 ps=0
MPA Y A VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPB Y B VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPC Y C VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPD Y D VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPE Y E VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
.ENDS
