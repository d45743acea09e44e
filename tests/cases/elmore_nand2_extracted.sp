* The Elmore nand2 with Magic-style capacitors: 3 fF from Y to VSS, 2 fF between A and x1, and one of 0
.SUBCKT elmore_nand2_extracted VDD Y B VSS A
MNA Y A x1 VSS sg13_lv_nmos w=2u l=1u ad=2p as=1p pd=0 ps=0
MNB x1 B VSS VSS sg13_lv_nmos w=2u l=1u ad=1p as=2p pd=0 ps=0
MPA Y A VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPB Y B VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
C0 VSS Y 3f
C1 A x1 2f
C2 B Y 0
.ENDS
