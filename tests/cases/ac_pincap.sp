* small-signal input capacitance ${cell} ${pin} at ${bias} V, output held at ${held} V
.lib cornerMOSlv.lib mos_tt
.temp 25

${subckt}

vdd_supply VDD 0 1.2
vss_supply VSS 0 0
v_pin ${pin} 0 dc ${bias} ac 1
${sides}
xdut ${ports} ${cell}
v_out ${output} 0 dc ${held}

.control
set num_threads=1
ac lin 1 1meg 1meg
let input = -imag(i(v_pin)) / (2 * pi * 1e6)
let coupling = imag(i(v_out)) / (2 * pi * 1e6)
print input coupling
.endc
.end
