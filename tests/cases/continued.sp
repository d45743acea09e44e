* continuation lines, upper-case keywords and thick-oxide models

.SUBCKT continued Y A
+ VDD VSS
* plain exponents
XP0 Y A VDD VDD sg13_hv_pmos w=1.5e-6 l=4.5e-7
+ ng=2 ad=2.55E-13 as=2.55e-13
+ pd=3.7e-6 ps=3.7u m=2
MN0 Y A VSS VSS SG13_HV_NMOS w=0.74u l=450N
+ ng=1 m=1
.ENDS continued
