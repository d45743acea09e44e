.SUBCKT elmore_buffer Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=0 ps=0
MP1 n1 A VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MN2 Y n1 VSS VSS sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=0 ps=0
MP2 Y n1 VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
.ENDS
