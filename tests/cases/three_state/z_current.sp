* ${cell} output capacitance with the driver off, A at ${a_level} V, Z ${edge} at ${corner}
* Second simulation of the three-state tests. Z starts on one rail by .ic and a
* constant current source, on from time 0, moves it to the other. The swing time
* is taken at the first crossing of the far rail, so every charge the source
* delivered over the whole swing is counted, including what went into internal
* nodes that Z reaches through a conducting device. The helper reports
* C = I * t / vdd. The run stops at the swing time of 40 fF, so a larger
* capacitance fails the measure.
.lib cornerMOSlv.lib mos_${corner}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp ${temperature}

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
v_a A 0 dc ${a_level}
v_te_b TE_B 0 dc ${vdd}
i_swing ${source_from} ${source_to} dc ${current}
xdut Z A TE_B VDD VSS ${cell}
.ic v(Z)=${start}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran swing_time when v(z)=${far} ${direction}=1
.endc
.end
