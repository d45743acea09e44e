* ${cell} ${timing_type} trial at ${corner}: a walk of input vectors brings the cell into its state, then the
* two timed events follow, their threshold crossings ${offset} s apart. No node is set at the DC point.
.lib cornerMOSlv.lib mos_${corner}
.include ${pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp ${temperature}
.options reltol=1e-3

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
${sources}
xdut ${ports} ${cell}
${loads}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}

* STATE BEFORE THE TRIAL
meas tran held find v(${output}) at=${trial_start}

* TRIAL
meas tran stored find v(${output}) at=${window_end}
meas tran low min v(${output}) from=${trial_start} to=${window_end}
meas tran high max v(${output}) from=${trial_start} to=${window_end}
${delay}
.endc
.end
