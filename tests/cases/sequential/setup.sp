* sg13g2_dfrbp_1 setup trial, D ${direction} ${offset} s ahead of CLK at ${corner}
* RESET_B clears the flip-flop and one full CLK cycle clocks the old D value
* in, so the trial starts from a stored state without initial conditions.
* D then ramps to the new value and the timed CLK edge follows at the given
* offset between the two 50% crossings.
.lib cornerMOSlv.lib mos_${corner}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp ${temperature}
.options reltol=1e-3

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
v_reset_b RESET_B 0 pwl(0 0 ${release} 0 ${release_end} ${vdd})
v_d D 0 pwl(0 0 ${old_d} 0 ${old_d_end} ${old_level} ${d_start} ${old_level} ${d_end} ${new_level})
v_clk CLK 0 pwl(0 0 ${first_rise} 0 ${first_rise_end} ${vdd} ${first_fall} ${vdd} ${first_fall_end} 0 ${clk_start} 0 ${clk_end} ${vdd})
xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
c_q Q 0 1f
c_q_n Q_N 0 1f

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}

* OLD VALUE
meas tran held find v(q) at=${check}

* TIMED EDGE
meas tran stored find v(q) at=${window_end}
meas tran clock_to_q trig v(clk) val=${clk_threshold} td=${clk_start} rise=1 targ v(q) val=${q_threshold} td=${clk_start} ${direction}=1
.endc
.end
