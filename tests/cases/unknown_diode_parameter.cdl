* an antenna diode with a parameter the netlist reader does not know
.SUBCKT unknown_diode_parameter A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD1 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u nf=2
.ENDS
