* sg13g2_nand4_1 as Magic extracts it from the kit layout (ext2spice lvs, cthresh 0), in canonical form
.subckt sg13g2_nand4_1 VDD Y B C VSS A D
X0 Y D VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 VDD C Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X2 Y B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X3 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u
X4 a_146_122# D VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X5 a_248_122# C a_146_122# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X6 a_350_122# B a_248_122# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X7 Y A a_350_122# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
C0 A B 0.15921f
C1 A C 0.00144f
C2 A D 0
C3 A VDD 0.06841f
C4 A VSS 0.12094f
C5 A Y 0.19155f
C6 A a_146_122# 0.00255f
C7 A a_248_122# 0.00438f
C8 A a_350_122# 0.01498f
C9 B C 0.0968f
C10 B D 0.00119f
C11 B VDD 0.06422f
C12 B VSS 0.09113f
C13 B Y 0.03997f
C14 B a_146_122# 0.00217f
C15 B a_248_122# 0.00894f
C16 B a_350_122# 0
C17 C D 0.10021f
C18 C VDD 0.06231f
C19 C VSS 0.07215f
C20 C Y 0.04534f
C21 C a_146_122# 0.00463f
C22 D VDD 0.10815f
C23 D VSS 0.15274f
C24 D Y 0.00615f
C25 VDD VSS 0.1856f
C26 VDD Y 0.65519f
C27 VDD a_146_122# 0
C28 VSS Y 0.11884f
C29 VSS a_146_122# 0.01185f
C30 VSS a_248_122# 0.00787f
C31 VSS a_350_122# 0.00326f
C32 Y a_146_122# 0
C33 Y a_248_122# 0.00116f
C34 Y a_350_122# 0.0034f
.ends
