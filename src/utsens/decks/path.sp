* utsens path deck ${design} vector ${vector} ${wiring} ${corner}
.lib cornerMOSlv.lib ${section}
.temp ${temp}
.options reltol=1e-3
.include ${netlist}

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
${sources}
${loads}
${saves}
.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
write ${raw}
.endc
.end
