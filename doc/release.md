Written by `make release` with `utsens release-report --signoff build/signoff/utsens_release --reports build/release/report --corners tt,ff,ss -o doc/release.md`; do not edit it by hand.

# Release

| run | |
|---|---|
| commit | af7e37bfabb4668ef5955e2498ed81756efa11b2 with no uncommitted changes |
| signoff | version 1.6c |
| verdict | `SIGNOFF PASS` |

We build the library of each corner with `utsens liberty` and judge them together with signoff's release bars. A share of 1.00 is the bound against ngspice, 5% or 2 ps, whichever is larger. An error is our table less the nearer end of ngspice's range of side states, in ps.

## Corners

| corner | cells written | points | simulated | CPU | wall | workers | kit median | worst between points | error | item |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 of 13 | 14988 | 8 | 23 s | 20 s | 6 | 3.03% | 0.63 of the bound | +11.56 ps | `sg13g2_dfrbp_1/tt/delay/RESET_B-Q@!CLK&D/fall/between` |
| ff | 13 of 13 | 15301 | 54 | 39 s | 27 s | 6 | 3.37% | 0.62 of the bound | -3.87 ps | `sg13g2_nand2_1/ff/delay/A-Y@B/rise/between` |
| ss | 13 of 13 | 14447 | 54 | 37 s | 24 s | 6 | 2.70% | 0.58 of the bound | +15.67 ps | `sg13g2_dfrbp_1/ss/delay/RESET_B-Q@!CLK&!D/fall/between` |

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
| sg13g2_ebufn_2 | 0.77 | -6.18 ps | ss | `sg13g2_ebufn_2/ss/slew/TE_B-Z~neg/rise` |
| sg13g2_einvn_2 | 0.64 | +3.54 ps | ss | `sg13g2_einvn_2/ss/delay/TE_B-Z/rise` |
| sg13g2_dfrbp_1 | 0.78 | +18.08 ps | ss | `sg13g2_dfrbp_1/ss/delay/RESET_B-Q@!CLK&D/fall` |
| sg13g2_dlhq_1 | 0.52 | -6.99 ps | ff | `sg13g2_dlhq_1/ff/delay/GATE-Q/rise/between` |

## Misses

These are the arcs, pins and constraint groups that `utsens liberty` left out of a library, each with its measured error or case.

- ss: sg13g2_einvn_2 TE_B->Z three_state_disable fall delay: bilinear misses ngspice by -3.21 ps (-5.7%) at 0.0672 ns, 8.412 fF after 10 rounds (rise 7x2, fall 16x2), worst of 1 tables out of bound

## Open items

none, because the verdict is `SIGNOFF PASS`; build/signoff/utsens_release/report.json lists every item.
