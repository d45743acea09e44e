.SUBCKT elmore_late_top Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNT Y nb x1 VSS sg13_lv_nmos w=2u l=1u ad=2p as=1p pd=0 ps=0
MNB x1 B VSS VSS sg13_lv_nmos w=2u l=1u ad=1p as=2p pd=0 ps=0
MPT Y nb VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MPB Y B VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MN1 na A VSS VSS sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=0 ps=0
MP1 na A VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
MN2 nb na VSS VSS sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=0 ps=0
MP2 nb na VDD VDD sg13_lv_pmos w=2u l=1u ad=2p as=2p pd=0 ps=0
.ENDS
