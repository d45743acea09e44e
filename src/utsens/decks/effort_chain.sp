* utsens effort chain ${cell} ${pin} fanout ${fanout} ${corner}
.lib cornerMOSlv.lib ${section}
.temp ${temp}
.options reltol=1e-3

${subckt}

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
v_in in 0 pwl(0 0 1 0)

* DRIVER AND CELL UNDER TEST
xdriver ${driver} ${cell}
xdut ${dut} ${cell}

* LOADS
${loads}

* The outputs at the end of the chain drive only gates, so the operating point can meet a
* singular matrix there. Each node is given its level with the input low as a first guess.
.nodeset ${nodeset}
.end
