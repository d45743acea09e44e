# Named points of utsens check-constraints, kept whatever the grid. Each why gives what the written
# table and the search gave there in the bench's run on the libraries written before the constraint
# grids were refined and the pulse widths took every protected state (tt, ff and ss, with a 4 ps step).

[[point]]
name = "dfrbp_setup_rise_between"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "rise"
constrained_ps = 267.5
related_ps = 1885
why = "The middle of a kit grid cell, where the kit-grid table read 52.51 ps and the search gave 64.59 ps."

[[point]]
name = "dfrbp_setup_fall_between"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
why = "The middle of a kit grid cell, where the kit-grid table read -39.02 ps and the search gave -31.02 ps."

[[point]]
name = "dfrbp_hold_rise_between"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "hold_rising"
pin = "D"
related = "CLK"
edge = "rise"
constrained_ps = 267.5
related_ps = 1885
why = "The middle of a kit grid cell, where the kit-grid table read -20.19 ps and the search gave -33.44 ps."

[[point]]
name = "dfrbp_hold_fall_between"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "hold_rising"
pin = "D"
related = "CLK"
edge = "fall"
constrained_ps = 267.5
related_ps = 1885
why = "The middle of a kit grid cell, where the kit-grid table read 96.11 ps and the search gave 86.02 ps."

[[point]]
name = "dfrbp_clk_low_stores_0_tt"
cell = "sg13g2_dfrbp_1"
corner = "tt"
timing_type = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "fall"
constrained_ps = 18.6
stores = 0
why = "The low pulse taken from a stored 1 was written 135.00 ps, and storing a 0 needs 151.20 and 152.55 ps."

[[point]]
name = "dfrbp_clk_low_stores_0_ss"
cell = "sg13g2_dfrbp_1"
corner = "ss"
timing_type = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "fall"
constrained_ps = 18.6
stores = 0
why = "The low pulse taken from a stored 1 was written 223.12 ps, and storing a 0 needs 243.21 and 245.44 ps."

[[point]]
name = "dfrbp_clk_low_stores_0_ff"
cell = "sg13g2_dfrbp_1"
corner = "ff"
timing_type = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "fall"
constrained_ps = 18.6
stores = 0
why = "The low pulse taken from a stored 1 was written 88.59 ps, and storing a 0 needs 93.02 ps, 0.95 of the bound."

[[point]]
name = "dlhq_setup_fall_between_tt"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 267.5
related_ps = 889.7
why = "The middle of a kit grid cell, where the kit-grid table read -52.73 ps and the search gave -40.87 ps."

[[point]]
name = "dlhq_setup_fall_between_ff"
cell = "sg13g2_dlhq_1"
corner = "ff"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 267.5
related_ps = 889.7
why = "The middle of a kit grid cell, where the kit-grid table read -42.66 ps and the search gave -33.91 ps."

[[point]]
name = "dlhq_setup_fall_between_ss"
cell = "sg13g2_dlhq_1"
corner = "ss"
timing_type = "setup_falling"
pin = "D"
related = "GATE"
edge = "fall"
constrained_ps = 267.5
related_ps = 889.7
why = "The middle of a kit grid cell, where the kit-grid table read -57.03 ps and the search gave -46.48 ps."
