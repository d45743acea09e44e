Written by `make release` with `utsens release-report --signoff build/signoff/utsens_release --reports build/release/report --corners tt,ff,ss -o doc/release.md`; do not edit it by hand.

# Release

| run | |
|---|---|
| commit | 4605f0fcec224c45ad32f0c1d97307758fd84e74 with no uncommitted changes |
| signoff | version 1.6c |
| verdict | `SIGNOFF FAIL` |

We build the library of each corner with `utsens liberty` and judge them together with signoff's release bars. A share of 1.00 is the bound against ngspice, 5% or 2 ps, whichever is larger. An error is our table less the nearer end of ngspice's range of side states, in ps. The worst items leave out those that signoff let stand open under a row of the pending list; they are given under Items under pending rows.

## Corners

| corner | cells written | points | simulated | CPU | wall | workers | kit median | worst between points | error | item |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 of 13 | 26611 | 0 | 29 s | 28 s | 6 | 3.08% | 0.71 of the bound | -37.63 ps | `sg13g2_einvn_2/tt/delay/A-Z/fall/between` |
| ff | 13 of 13 | 25095 | 0 | 25 s | 24 s | 6 | 3.33% | 0.98 of the bound | -10.80 ps | `sg13g2_ebufn_2/ff/slew/TE_B-Z~neg/fall/between` |
| ss | 13 of 13 | 26014 | 0 | 27 s | 26 s | 6 | 2.80% | 0.98 of the bound | -25.08 ps | `sg13g2_einvn_2/ss/slew/TE_B-Z/fall/between` |

## Worst item of each cell

Each cell's worst item is taken over the grid points and the points between them at tt, ff and ss.

| cell | share of the bound | error | corner | item |
|---|---|---|---|---|
| sg13g2_inv_1 | 0.57 | -5.37 ps | ff | `sg13g2_inv_1/ff/slew/A-Y/fall/between` |
| sg13g2_buf_8 | 0.54 | -9.72 ps | tt | `sg13g2_buf_8/tt/delay/A-X/fall/between` |
| sg13g2_nand2_1 | 0.62 | -3.87 ps | ff | `sg13g2_nand2_1/ff/delay/A-Y@B/rise/between` |
| sg13g2_nor2_1 | 0.61 | -9.85 ps | tt | `sg13g2_nor2_1/tt/slew/B-Y@!A/rise/between` |
| sg13g2_nand4_1 | 0.51 | -7.43 ps | ff | `sg13g2_nand4_1/ff/delay/D-Y/rise/between` |
| sg13g2_o21ai_1 | 0.53 | -3.40 ps | tt | `sg13g2_o21ai_1/tt/slew/B1-Y@A1&A2/fall/between` |
| sg13g2_a221oi_1 | 0.81 | +13.96 ps | ff | `sg13g2_a221oi_1/ff/delay/C1-Y/rise` |
| sg13g2_mux2_1 | 0.42 | -2.25 ps | ff | `sg13g2_mux2_1/ff/delay/S-X@A0&!A1/rise/between` |
| sg13g2_xnor2_1 | 0.49 | -4.53 ps | ff | `sg13g2_xnor2_1/ff/delay/B-Y@!A/fall/between` |
| sg13g2_ebufn_2 | 0.98 | -10.80 ps | ff | `sg13g2_ebufn_2/ff/slew/TE_B-Z~neg/fall/between` |
| sg13g2_einvn_2 | 0.98 | -25.08 ps | ss | `sg13g2_einvn_2/ss/slew/TE_B-Z/fall/between` |
| sg13g2_dfrbp_1 | 0.78 | +18.08 ps | ss | `sg13g2_dfrbp_1/ss/delay/RESET_B-Q@!CLK&D/fall` |
| sg13g2_dlhq_1 | 0.52 | -6.99 ps | ff | `sg13g2_dlhq_1/ff/delay/GATE-Q/rise/between` |

## Items under pending rows

Each row's reason as signoff gives it, the delay and slew items it holds open and the worst of them against signoff's own runs.

| reason | items | worst share of the bound | error | item |
|---|---|---|---|---|
| tool: as utsens:arcs:sg13g2_e*, on sg13g2_ebufn_2 and sg13g2_einvn_2 in make release: 105 of their 180 items fail, 27 at tt, 19 at ff and 59 at ss, in the run at e446d0f, every one with the table below its run; doc/release.md gives the worst | 105 | 22.55 | -50.22 ps | `sg13g2_ebufn_2/ff/delay/TE_B-Z~neg/rise` |

## Constraints between grid points

Each corner's rows are those of `utsens check-constraints`, which holds the written constraint and pulse-width tables to the constraint search run directly at the middle of every grid cell, on every state a pulse width protects at each grid point and at the named points of `tests/cases/constraint_points.toml`, within 5% or 2 ps.

| corner | rows | pass | miss | not run | worst share of the bound | where |
|---|---|---|---|---|---|---|
| tt | 1062 | 1058 | 0 | 4 | 0.50 | `between sg13g2_dlhq_1 hold_falling D on GATE fall_constraint at (205.3, 236.4 ps)` |
| ff | 903 | 895 | 0 | 8 | 0.50 | `between sg13g2_dlhq_1 setup_falling D on GATE fall_constraint at (391.9, 236.4 ps)` |
| ss | 1060 | 1052 | 0 | 8 | 0.51 | `between sg13g2_dfrbp_1 min_pulse_width RESET_B on RESET_B fall_constraint at (267.5 ps)` |

No row misses the bound at any corner.

## Misses

These are the arcs, pins and constraint groups that `utsens liberty` left out of a library, each with its measured error or case.

- ss: sg13g2_einvn_2 TE_B->Z three_state_disable fall delay: bilinear misses ngspice by -3.21 ps (-5.7%) at 0.0672 ns, 8.412 fF after 10 rounds (rise 7x2, fall 16x2), worst of 1 tables out of bound

## Open items

A release run fails on any open item, and each of the 105 items that failed (arcs 105) stands under a row of `signoff/pending`; build/signoff/utsens_release/report.json lists them.

The rows of `signoff/pending` keyed by utsens_release:

- `utsens_release:arcs:sg13g2_e*` tool: as utsens:arcs:sg13g2_e*, on sg13g2_ebufn_2 and sg13g2_einvn_2 in make release: 105 of their 180 items fail, 27 at tt, 19 at ff and 59 at ss, in the run at e446d0f, every one with the table below its run; doc/release.md gives the worst
