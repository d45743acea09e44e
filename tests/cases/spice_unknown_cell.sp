* cell missing from the kit netlist
.lib cornerMOSlv.lib mos_tt
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
vdd VDD 0 1.2
vss VSS 0 0
va A 0 pwl(0 0 10p 0 300p 1.2)
x1 Y A VDD VSS sg13g2_inv_nope
c1 Y 0 39f
.end
