# Points of the written setup and hold tables that tests/test_constraint_walks.py holds to direct runs,
# each run bringing the cell into the case's state through its inputs (the walk, each vector held
# 0.5 ns) with no node set at the DC point. follows names the event whose edge the output follows,
# empty where the output must stay at its rail.

[[point]]
name = "dlhq_ss_hold_fall_far"
cell = "sg13g2_dlhq_1"
corner = "ss"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 2351.8
related_ps = 2196.3
walk = ["D=0 GATE=1", "D=1 GATE=1"]
events = ["GATE=0", "D=0"]
output = "Q"
before = 1
after = 1
follows = ""
why = "The table's far corner. At 908043f, which set the loop nodes to the walk's rails with .ic, the written hold was -35.37 ps and this bench gave -16.81 ps (9.28 bounds early)."

[[point]]
name = "dlhq_ss_setup_fall_far"
cell = "sg13g2_dlhq_1"
corner = "ss"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 2196.3
related_ps = 2351.8
walk = ["D=0 GATE=1", "D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "The table's far corner. At 908043f the written setup was 21.31 ps and this bench gave 5.00 ps (8.16 bounds late)."

[[point]]
name = "dlhq_ss_hold_rise"
cell = "sg13g2_dlhq_1"
corner = "ss"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 80.8
related_ps = 1885.2
walk = ["D=1 GATE=1", "D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "Between grid points at the largest GATE slew. At 908043f the written hold was -95.16 ps and this bench gave -71.30 ps (6.69 bounds early)."

[[point]]
name = "dlhq_tt_hold_rise"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 49.7
related_ps = 1885.2
walk = ["D=1 GATE=1", "D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "At 908043f the committed sample wrote -50.99 ps and this bench gave -34.80 ps (8.10 bounds early)."

[[point]]
name = "dlhq_ff_hold_rise"
cell = "sg13g2_dlhq_1"
corner = "ff"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 34.15
related_ps = 1885.2
walk = ["D=1 GATE=1", "D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "At 908043f the constraint search at this point gave -28.16 ps and this bench -18.09 ps (5.0 bounds early); that library was not written at ff."

[[point]]
name = "dfrbp_ss_hold_rise_between"
cell = "sg13g2_dfrbp_1"
corner = "ss"
timing_type = "hold_rising"
pin = "D"
related = "CLK"
edge = "rise"
constrained_ps = 267.5
related_ps = 1885
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1",
        "CLK=0 D=0 RESET_B=1"]
events = ["CLK=1", "D=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "The middle of a kit grid cell. At 908043f the written hold was -41.80 ps and this bench gave -36.02 ps (2.89 bounds early)."

[[point]]
name = "dfrbp_ss_hold_rise_first"
cell = "sg13g2_dfrbp_1"
corner = "ss"
timing_type = "hold_rising"
pin = "D"
related = "CLK"
edge = "rise"
constrained_ps = 18.6
related_ps = 18.6
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1",
        "CLK=0 D=0 RESET_B=1"]
events = ["CLK=1", "D=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "The first grid point. At 908043f the written hold was -70.31 ps and this bench gave -63.47 ps (2.15 bounds early)."

[[point]]
name = "dfrbp_tt_hold_rise_first"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "hold_rising"
pin = "D"
related = "CLK"
edge = "rise"
constrained_ps = 18.6
related_ps = 18.6
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1",
        "CLK=0 D=0 RESET_B=1"]
events = ["CLK=1", "D=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "The first grid point. At 908043f the committed sample wrote -45.23 ps and this bench gave -42.16 ps (1.46 bounds early)."

[[point]]
name = "dlhq_tt_hold_rise_still"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 49.7
related_ps = 1885.2
walk = ["D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "D unchanged since the DC point, where the latch reaches the state only long after its inputs stop. At 908043f the committed sample wrote -50.99 ps and this bench gave -43.34 ps (3.53 bounds early)."

[[point]]
name = "dlhq_tt_hold_rise_1ns"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 49.7
related_ps = 1885.2
walk = ["D=1 GATE=1", "D=0 GATE=1", "D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "D fell 1 ns before the events, where the method's history has it fall 0.5 ns before."

[[point]]
name = "dlhq_tt_hold_rise_2ns"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 49.7
related_ps = 1885.2
walk = ["D=1 GATE=1", "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "D fell 2 ns before the events, where the method's history has it fall 0.5 ns before."

[[point]]
name = "dlhq_tt_hold_rise_5ns"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 49.7
related_ps = 1885.2
walk = ["D=1 GATE=1", "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1",
        "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1", "D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "D fell 5 ns before the events, where the method's history has it fall 0.5 ns before; a listed miss, 1.13 times the bound."

[[point]]
name = "dlhq_ss_setup_fall_far_still"
cell = "sg13g2_dlhq_1"
corner = "ss"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 2196.3
related_ps = 2351.8
walk = ["D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D unchanged since the DC point, where the latch is open with GATE high. At 4605f0f the written setup was 4.39 ps and this bench gave 14.42 ps (5.02 bounds early)."

[[point]]
name = "dlhq_ss_setup_fall_first_still"
cell = "sg13g2_dlhq_1"
corner = "ss"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 18.6
related_ps = 18.6
walk = ["D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D unchanged since the DC point, where the latch is open with GATE high. At 4605f0f the written setup was 67.03 ps and this bench gave 74.10 ps (1.91 bounds early)."

[[point]]
name = "dlhq_ss_setup_fall_first_moved"
cell = "sg13g2_dlhq_1"
corner = "ss"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 18.6
related_ps = 18.6
walk = ["D=0 GATE=1", "D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D rose 0.5 ns before the events. At 4605f0f the written setup was 67.03 ps and this bench gave 66.72 ps (0.09 bounds late)."

[[point]]
name = "dlhq_tt_setup_fall_far_still"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 2196.3
related_ps = 2196.3
walk = ["D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D unchanged since the DC point, where the latch is open with GATE high. At 4605f0f the written setup was -14.82 ps and this bench gave -8.54 ps (3.14 bounds early)."

[[point]]
name = "dlhq_tt_setup_fall_far_moved"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 2196.3
related_ps = 2196.3
walk = ["D=0 GATE=1", "D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D rose 0.5 ns before the events. At 4605f0f the written setup was -14.82 ps and this bench gave -15.10 ps (0.14 bounds late)."

[[point]]
name = "dlhq_tt_setup_fall_first_still"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 18.6
related_ps = 18.6
walk = ["D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D unchanged since the DC point, where the latch is open with GATE high. At 4605f0f the written setup was 40.31 ps and this bench gave 44.19 ps (1.75 bounds early)."

[[point]]
name = "dlhq_tt_setup_fall_first_moved"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 18.6
related_ps = 18.6
walk = ["D=0 GATE=1", "D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D rose 0.5 ns before the events. At 4605f0f the written setup was 40.31 ps and this bench gave 40.22 ps (0.05 bounds late)."

[[point]]
name = "dlhq_ff_setup_fall_far_still"
cell = "sg13g2_dlhq_1"
corner = "ff"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 2196.3
related_ps = 2196.3
walk = ["D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D unchanged since the DC point, where the latch is open with GATE high. At 4605f0f the written setup was -37.48 ps and this bench gave -34.11 ps (1.69 bounds early)."

[[point]]
name = "dlhq_ff_setup_fall_far_moved"
cell = "sg13g2_dlhq_1"
corner = "ff"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 2196.3
related_ps = 2196.3
walk = ["D=0 GATE=1", "D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D rose 0.5 ns before the events. At 4605f0f the written setup was -37.48 ps and this bench gave -37.76 ps (0.14 bounds late)."

[[point]]
name = "dlhq_ff_setup_fall_first_still"
cell = "sg13g2_dlhq_1"
corner = "ff"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 18.6
related_ps = 18.6
walk = ["D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D unchanged since the DC point, where the latch is open with GATE high. At 4605f0f the written setup was 28.36 ps and this bench gave 30.52 ps (1.08 bounds early)."

[[point]]
name = "dlhq_ff_setup_fall_first_moved"
cell = "sg13g2_dlhq_1"
corner = "ff"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 18.6
related_ps = 18.6
walk = ["D=0 GATE=1", "D=1 GATE=1"]
events = ["D=0", "GATE=0"]
output = "Q"
before = 1
after = 0
follows = "D"
why = "D rose 0.5 ns before the events. At 4605f0f the written setup was 28.36 ps and this bench gave 28.27 ps (0.05 bounds late)."

[[point]]
name = "dfrbp_ss_recovery_rise_still"
cell = "sg13g2_dfrbp_1"
corner = "ss"
timing_type = "recovery_rising"
pin = "RESET_B"
related = "CLK"
edge = "rise"
constrained_ps = 80.8
related_ps = 2196.3
walk = ["CLK=0 D=1 RESET_B=0"]
events = ["RESET_B=1", "CLK=1"]
output = "Q"
before = 0
after = 1
follows = "CLK"
why = "RESET_B low since the DC point. At 4605f0f the written recovery was 37.06 ps and this bench gave 40.15 ps (1.54 bounds early)."

[[point]]
name = "dfrbp_ss_recovery_rise_moved"
cell = "sg13g2_dfrbp_1"
corner = "ss"
timing_type = "recovery_rising"
pin = "RESET_B"
related = "CLK"
edge = "rise"
constrained_ps = 80.8
related_ps = 2196.3
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=0"]
events = ["RESET_B=1", "CLK=1"]
output = "Q"
before = 0
after = 1
follows = "CLK"
why = "RESET_B fell 0.5 ns before the events. At 4605f0f the written recovery was 37.06 ps and this bench gave 37.25 ps (0.09 bounds early)."

[[point]]
name = "dfrbp_tt_recovery_rise_still"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "recovery_rising"
pin = "RESET_B"
related = "CLK"
edge = "rise"
constrained_ps = 80.8
related_ps = 2196.3
walk = ["CLK=0 D=1 RESET_B=0"]
events = ["RESET_B=1", "CLK=1"]
output = "Q"
before = 0
after = 1
follows = "CLK"
why = "RESET_B low since the DC point. At 4605f0f the written recovery was 1.85 ps and this bench gave 4.01 ps (1.08 bounds early)."

[[point]]
name = "dfrbp_tt_recovery_rise_moved"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "recovery_rising"
pin = "RESET_B"
related = "CLK"
edge = "rise"
constrained_ps = 80.8
related_ps = 2196.3
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=0"]
events = ["RESET_B=1", "CLK=1"]
output = "Q"
before = 0
after = 1
follows = "CLK"
why = "RESET_B fell 0.5 ns before the events. At 4605f0f the written recovery was 1.85 ps and this bench gave 2.13 ps (0.14 bounds early)."

[[point]]
name = "dfrbp_ff_setup_fall_still"
cell = "sg13g2_dfrbp_1"
corner = "ff"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1"]
events = ["D=0", "CLK=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "D unchanged since the clock loaded the 1. At 4605f0f the written setup was -25.24 ps and this bench gave -25.24 ps (within 0.01 of the bound)."

[[point]]
name = "dfrbp_ff_setup_fall_moved"
cell = "sg13g2_dfrbp_1"
corner = "ff"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1",
        "CLK=0 D=0 RESET_B=1", "CLK=0 D=1 RESET_B=1"]
events = ["D=0", "CLK=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "D fell and rose again 0.5 ns before the events. At 4605f0f the written setup was -25.24 ps and this bench gave -28.24 ps (1.50 bounds late)."

[[point]]
name = "dfrbp_tt_setup_fall_still"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1"]
events = ["D=0", "CLK=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "D unchanged since the clock loaded the 1. At 4605f0f the written setup was -33.78 ps and this bench gave -33.87 ps (0.05 bounds late)."

[[point]]
name = "dfrbp_tt_setup_fall_moved"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1",
        "CLK=0 D=0 RESET_B=1", "CLK=0 D=1 RESET_B=1"]
events = ["D=0", "CLK=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "D fell and rose again 0.5 ns before the events. At 4605f0f the written setup was -33.78 ps and this bench gave -38.28 ps (2.25 bounds late)."

[[point]]
name = "dfrbp_ss_setup_fall_still"
cell = "sg13g2_dfrbp_1"
corner = "ss"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1"]
events = ["D=0", "CLK=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "D unchanged since the clock loaded the 1. At 4605f0f the written setup was -47.52 ps and this bench gave -47.63 ps (0.05 bounds late)."

[[point]]
name = "dfrbp_ss_setup_fall_moved"
cell = "sg13g2_dfrbp_1"
corner = "ss"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
walk = ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1",
        "CLK=0 D=0 RESET_B=1", "CLK=0 D=1 RESET_B=1"]
events = ["D=0", "CLK=1"]
output = "Q"
before = 1
after = 0
follows = "CLK"
why = "D fell and rose again 0.5 ns before the events. At 4605f0f the written setup was -47.52 ps and this bench gave -54.81 ps (2.66 bounds late)."
