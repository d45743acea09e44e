# The two cases of design review row T2 on the mapping of tests/cases/adder_mux.v onto CI's library
# (build/synth/adder_mux.v from the typical sample), which utsens check-paths times beside its draw.
# Found by timing all 10,078 toggling vectors in OpenSTA with and without utsens_vector_arcs, and the
# 256-vector draw of make paths in ngspice, at the commit that added this file.

[[vector]]
name = "xnor2_b_a_held"
input = "b[2]"
edge = "rise"
held = { "a[3]" = 0, "a[2]" = 1, "a[1]" = 0, "a[0]" = 0, "b[3]" = 0, "b[1]" = 0, "b[0]" = 0, "c_in" = 0, "sel" = 1 }
why = """The slew merge: b[2] rises through _34_ (sg13g2_xnor2_1) B with A (a[2]) held at 1, so _34_'s output \
rises under the A arc, and then through _48_ A to y[2]. Without utsens_vector_arcs OpenSTA merges the !A arc's \
rising slew into _34_'s output and times y[2] at 222.7 ps, with it 202.7 ps. The trial's b[2] rising to y[2]."""

[[vector]]
name = "o21ai_a2_switching"
input = "sel"
edge = "rise"
held = { "a[3]" = 1, "a[2]" = 0, "a[1]" = 1, "a[0]" = 0, "b[3]" = 0, "b[2]" = 0, "b[1]" = 1, "b[0]" = 0, "c_in" = 1 }
why = """Simultaneous switching, class M: sel rises through _31_, _57_ and _58_ (sg13g2_o21ai_1) B1 to y[4], \
and the side input A2 of _58_ falls inside that stage's window, which the A1&!A2 arc does not model. The \
trial's sel rising to y[4]."""
