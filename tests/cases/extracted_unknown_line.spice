* Magic-like inverter with a resistor, which the extraction never writes
.subckt inv VDD Y VSS A
X0 Y A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
R0 Y a_20_20# 12.5
C0 A Y 0.07236f
.ends
