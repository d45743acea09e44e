* ${cell} three-state disable, ${case} at ${corner}
* Second simulation of the three-state tests. The output is held at half the
* supply by an ideal source, and the disable delay runs from the 50% point of
* the TE_B edge to the last time the hold current falls to 10% of its value
* just before the edge.
.lib cornerMOSlv.lib mos_${corner}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp ${temperature}

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
v_a A 0 dc ${a_level}
v_te_b TE_B 0 pwl(0 0 ${hold} 0 ${edge_end} ${vdd})
v_hold Z 0 dc ${half}
xdut Z A TE_B VDD VSS ${cell}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}

* CURRENT BEFORE THE EDGE
meas tran held find i(v_hold) at=${hold}
let share = i(v_hold) / held

* DELAY AND RESIDUE
meas tran disable_delay trig v(te_b) val=${half} rise=1 targ share val=0.1 cross=last
meas tran residue find share at=${stop}
.endc
.end
