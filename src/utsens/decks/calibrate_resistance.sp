* utsens resistance calibration ${model} ${corner}
.lib cornerMOSlv.lib ${section}
.temp ${temp}
.options reltol=1e-3

v_rail RAIL 0 ${rail}
v_gate GATE 0 pwl(0 ${rail} ${start} ${rail} ${end} ${far})
x_device DRAIN GATE RAIL RAIL ${model} w=${width} l=${length} ng=1 ad=${drain_area} as=${source_area} pd=${drain_perimeter} ps=${source_perimeter} m=1
c_load DRAIN 0 1f
.ic v(DRAIN)=${far}
.end
