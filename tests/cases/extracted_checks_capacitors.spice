* Magic-like sg13g2_inv_1 with hand-picked capacitors: on A 0.1 fF to Y, 0.2 to VDD, 0.3 to VSS, 0.05 to an internal net and 0 to VDD
.subckt sg13g2_inv_1 Y A VSS VDD
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 Y A 0.1f
C1 A VDD 0.2f
C2 VSS A 0.3f
C3 A a_20_20# 0.05f
C4 A VDD 0
C5 Y VSS 0.7f
C6 VDD VSS 0.9f
.ends
