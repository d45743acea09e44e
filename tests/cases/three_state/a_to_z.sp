* ${cell} A to Z, Z ${edge} into ${load} F at ${corner}
* Second simulation of the three-state tests. TE_B is held low, so the driver is
* on, A ramps linearly from rail to rail and Z drives a plain capacitor. The delay
* runs from the input threshold of the A edge to the first output threshold
* crossing of the Z edge.
.lib cornerMOSlv.lib mos_${corner}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp ${temperature}

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
v_a A 0 pwl(0 ${a_start} ${hold} ${a_start} ${edge_end} ${a_end})
v_te_b TE_B 0 dc 0
c_load Z 0 ${load}
xdut Z A TE_B VDD VSS ${cell}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran cell_delay trig v(a) val=${input_threshold} ${input_edge}=1 targ v(z) val=${output_threshold} ${edge}=1
meas tran settled find v(z) at=${stop}
.endc
.end
