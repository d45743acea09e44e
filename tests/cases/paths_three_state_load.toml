# Each three-state cell alone on an output port (tests/cases/three_state_load.v) with TE_B held low, a 50 ps
# ramp and 2 fF (tests/cases/three_state_load.sdc). OpenSTA adds Z's written capacitance of the edge to the
# 2 fF, so a table characterised with its whole load index as the external load counts Z twice. The figures
# below were measured on liberty/utsens_sample_tt.lib with liberty/utsens_three_state_tt.lib as committed at
# 63e613f, which was written that way.

[[vector]]
name = "einvn_a_fall"
input = "a_inv"
edge = "fall"
held = { "a_buf" = 0, "te_b" = 0 }
why = """sg13g2_einvn_2 A falling, Z rising into 2 fF, where Z's own 5.7 fF is most of the load and the double \
count shows most. At 63e613f OpenSTA 56.16 ps against ngspice 38.06 ps (+47.56%) without wires, 61.49 ps \
against 43.34 ps (+41.87%) with."""

[[vector]]
name = "einvn_a_rise"
input = "a_inv"
edge = "rise"
held = { "a_buf" = 0, "te_b" = 0 }
why = """sg13g2_einvn_2 A rising, Z falling into 2 fF. At 63e613f OpenSTA 46.52 ps against ngspice 33.43 ps \
(+39.18%) without wires, 51.02 ps against 38.23 ps (+33.44%) with."""

[[vector]]
name = "ebufn_a_rise"
input = "a_buf"
edge = "rise"
held = { "a_inv" = 0, "te_b" = 0 }
why = """sg13g2_ebufn_2 A rising, Z rising into 2 fF. At 63e613f OpenSTA 91.23 ps against ngspice 72.66 ps \
(+25.55%) without wires, 95.97 ps against 77.48 ps (+23.85%) with."""

[[vector]]
name = "ebufn_a_fall"
input = "a_buf"
edge = "fall"
held = { "a_inv" = 0, "te_b" = 0 }
why = """sg13g2_ebufn_2 A falling, Z falling into 2 fF. At 63e613f OpenSTA 89.03 ps against ngspice 75.06 ps \
(+18.61%) without wires, 92.87 ps against 79.37 ps (+17.02%) with."""
