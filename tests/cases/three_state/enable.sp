* ${cell} three-state enable, Z ${edge} into ${load} F at ${corner}
* Second simulation of the three-state tests. A holds the level that drives Z to
* the end of its edge. While TE_B is high, Z floats and is set to the other rail by
* .ic at the DC point, and then TE_B falls on a linear ramp. The delay runs from
* the input threshold of the TE_B edge to the first output threshold crossing of
* the Z edge.
.lib cornerMOSlv.lib mos_${corner}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp ${temperature}

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
v_a A 0 dc ${a_level}
v_te_b TE_B 0 pwl(0 ${vdd} ${hold} ${vdd} ${edge_end} 0)
c_load Z 0 ${load}
xdut Z A TE_B VDD VSS ${cell}
.ic v(Z)=${start}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran cell_delay trig v(te_b) val=${input_threshold} fall=1 targ v(z) val=${output_threshold} ${edge}=1
meas tran settled find v(z) at=${stop}
.endc
.end
