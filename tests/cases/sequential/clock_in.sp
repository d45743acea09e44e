* sg13g2_dfrbp_1 clock to Q, Q ${direction} with ${load} F at ${corner}
* Second simulation of the sequential tests. The flip-flop is cleared by a
* RESET_B pulse and the old value is clocked in by one full CLK cycle, so the
* stored state is reached without initial conditions. The timed CLK edge then
* loads the new D value. The deck measures the delay from the 50% point of
* that CLK edge to the 50% point of Q, the 20%-80% transition of Q, and the
* Q level just before the edge.
.lib cornerMOSlv.lib mos_${corner}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp ${temperature}
.options reltol=1e-3

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
v_reset_b RESET_B 0 pwl(0 0 ${release} 0 ${release_end} ${vdd})
v_d D 0 pwl(0 0 ${old_d} 0 ${old_d_end} ${old_level} ${new_d} ${old_level} ${new_d_end} ${new_level})
v_clk CLK 0 pwl(0 0 ${first_rise} 0 ${first_rise_end} ${vdd} ${first_fall} ${vdd} ${first_fall_end} 0 ${edge_start} 0 ${edge_end} ${vdd})
xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
c_q Q 0 ${load}
c_q_n Q_N 0 1f

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}

* STORED VALUE
meas tran stored find v(q) at=${check}

* TIMED EDGE
meas tran clock_to_q trig v(clk) val=${half} td=${edge_start} rise=1 targ v(q) val=${half} td=${edge_start} ${direction}=1
meas tran transition trig v(q) val=${first_level} td=${edge_start} ${direction}=1 targ v(q) val=${second_level} td=${edge_start} ${direction}=1
.endc
.end
