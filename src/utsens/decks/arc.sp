* utsens arc deck ${cell} ${corner}
.lib cornerMOSlv.lib ${section}
.temp ${temp}
.options reltol=1e-3

${subckt}

vdd_supply VDD 0 ${vdd}
vss_supply VSS 0 0
${sources}
xdut ${ports} ${cell}
${loads}
.end
