# A path of real cells (tests/cases/three_state_path.v): sg13g2_inv_1 into sg13g2_einvn_2 A, then
# sg13g2_ebufn_2 A, sg13g2_xnor2_1 B with A low and sg13g2_nand2_1 A with B high, with two and three
# sg13g2_inv_1 fanouts on the two Z nets, TE_B held low, a 600 ps ramp and 50 fF on every output
# (tests/cases/three_state_path.sdc). The figures below were measured on liberty/utsens_sample_tt.lib with
# liberty/utsens_three_state_tt.lib as committed at 63e613f, whose A to Z tables count Z's own capacitance
# twice once OpenSTA adds it to the net.

[[vector]]
name = "path_a_rise"
input = "a"
edge = "rise"
held = { "te_b" = 0, "xnor_a" = 0, "nand_b" = 1 }
why = """Z rises at both three-state cells. At 63e613f OpenSTA 659.23 ps against ngspice 570.84 ps to y \
(+15.48%) without wires and 719.15 ps against 633.25 ps (+13.57%) with. The sg13g2_einvn_2 and sg13g2_ebufn_2 \
stages are 107.38 and 150.44 ps in OpenSTA against 75.46 and 116.61 ps in ngspice."""

[[vector]]
name = "path_a_fall"
input = "a"
edge = "fall"
held = { "te_b" = 0, "xnor_a" = 0, "nand_b" = 1 }
why = """Z falls at both three-state cells. At 63e613f OpenSTA 702.58 ps against ngspice 637.59 ps to y \
(+10.19%) without wires, 759.29 ps against 695.94 ps (+9.10%) with, and 549.28 ps against 488.21 ps \
(+12.51%) to each sg13g2_ebufn_2 fanout without wires."""
