# Pin capacitance study

Written by `utsens capacitance-study build/lib/utsens_tt.lib build/synth/adder_mux.v --cases tests/cases/paths_adder_mux.toml --design tests/cases/paths_pin_loads.v --cells build/study_cells.txt -j 6 -o doc/capacitance_study.md` at commit bbda3a9bbba87f97ff2fffe36f8b1fa853e8a275 with no uncommitted changes, from `build/lib/utsens_tt.lib`. Both definitions come from the same capacitance run of each pin and edge:

- **end**: the charge the pin draws to the end of the run, over the swing (signoff's charge over swing).
- **threshold**: the charge the pin draws until it crosses its delay threshold, over the threshold voltage.

## Timed paths

Each path's error is OpenSTA's arrival less ngspice's delay over ngspice's delay, on the same ngspice runs for every library. `+range` adds `rise_capacitance_range` and `fall_capacitance_range` over the vectors and slews studied, as a measurement only: OpenSTA 3.1.0 times a max path with a range's greatest value and a min path with its least.

| library | analysis | wiring | paths | median | worst | worst path |
|---|---|---|---|---|---|---|
| end | max | no wires | 437 | +0.76% | +12.09% | adder_mux: sel rise to y[4] (vector d243), class M |
| end | max | wires | 437 | +0.25% | +9.81% | adder_mux: sel rise to y[4] (vector d243), class M |
| end | min | no wires | 437 | +0.76% | +12.09% | adder_mux: sel rise to y[4] (vector d243), class M |
| end | min | wires | 437 | +0.25% | +9.81% | adder_mux: sel rise to y[4] (vector d243), class M |
| end+range | max | no wires | 437 | +0.82% | +12.13% | adder_mux: sel rise to y[4] (vector d243), class M |
| end+range | max | wires | 437 | +0.32% | +9.84% | adder_mux: sel rise to y[4] (vector d243), class M |
| end+range | min | no wires | 437 | -0.14% | +12.09% | adder_mux: sel rise to y[4] (vector d243), class M |
| end+range | min | wires | 437 | -0.47% | +9.81% | adder_mux: sel rise to y[4] (vector d243), class M |
| threshold | max | no wires | 437 | -2.88% | -8.92% | adder_mux: c_in fall to y[1] (vector d223), class S |
| threshold | max | wires | 437 | -3.03% | -9.03% | adder_mux: c_in fall to y[1] (vector d223), class S |
| threshold | min | no wires | 437 | -2.88% | -8.92% | adder_mux: c_in fall to y[1] (vector d223), class S |
| threshold | min | wires | 437 | -3.03% | -9.03% | adder_mux: c_in fall to y[1] (vector d223), class S |
| threshold+range | max | no wires | 437 | -1.51% | -7.84% | adder_mux: c_in fall to y[4] (vector d226), class S |
| threshold+range | max | wires | 437 | -1.76% | -8.04% | adder_mux: c_in fall to y[4] (vector d226), class S |
| threshold+range | min | no wires | 437 | -4.59% | -11.38% | adder_mux: a[1] fall to y[3] (vector d73), class S |
| threshold+range | min | wires | 437 | -4.57% | -11.37% | adder_mux: a[1] fall to y[3] (vector d73), class S |

Each class's worst path, with its share of the class bound (10% for S, 20% for M):

| library | analysis | class S worst | class M worst |
|---|---|---|---|
| end | max | +6.64% (0.66) | +12.09% (0.60) |
| end | min | +6.64% (0.66) | +12.09% (0.60) |
| end+range | max | +6.73% (0.67) | +12.13% (0.61) |
| end+range | min | +5.64% (0.56) | +12.09% (0.60) |
| threshold | max | -9.03% (0.90) | +5.34% (0.27) |
| threshold | min | -9.03% (0.90) | +5.34% (0.27) |
| threshold+range | max | -8.04% (0.80) | +6.08% (0.30) |
| threshold+range | min | -11.38% (1.14) | -6.13% (0.31) |

## The choice

The path gate holds each path to its class bound, so the worst path error is taken as the gate takes it, as a share of that bound, over the max paths without ranges, both designs and both wirings: 0.66 with the charge to the end and 0.90 with the charge to the threshold. Taken as a plain percentage over both classes, the worst errors are 12.09% and 9.03%, where today's worst is a class-M path whose error comes from its switching side input. The paths' resolution is 0.03 percentage points, the largest change of a path's error between CI's list run at 500 and at 2,000 steps (doc/method.md, Timed paths). The definition whose worst path stands further inside its bound is **end**.

## Each pin

250 runs. Each pin and edge at the slowest and fastest side vector of its first arc and at the smallest, middle and largest slew of the kit's index, at its middle load.

| cell | pin | edge | to the end, fF | to the threshold, fF | threshold over end |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1 | fall | 3.654 to 3.668 | 2.566 to 3.130 | 0.701 to 0.854 (median 0.755) |
| sg13g2_a221oi_1 | A1 | rise | 3.576 to 3.595 | 2.662 to 2.841 | 0.744 to 0.791 (median 0.773) |
| sg13g2_a221oi_1 | A2 | fall | 3.525 to 3.549 | 2.573 to 3.128 | 0.728 to 0.882 (median 0.784) |
| sg13g2_a221oi_1 | A2 | rise | 3.521 to 3.539 | 2.588 to 3.181 | 0.735 to 0.899 (median 0.835) |
| sg13g2_a221oi_1 | B1 | fall | 3.657 to 3.673 | 2.472 to 3.079 | 0.676 to 0.838 (median 0.747) |
| sg13g2_a221oi_1 | B1 | rise | 3.598 to 3.611 | 2.577 to 2.857 | 0.716 to 0.791 (median 0.767) |
| sg13g2_a221oi_1 | B2 | fall | 3.527 to 3.555 | 2.479 to 3.073 | 0.703 to 0.864 (median 0.775) |
| sg13g2_a221oi_1 | B2 | rise | 3.543 to 3.555 | 2.507 to 3.191 | 0.708 to 0.898 (median 0.828) |
| sg13g2_a221oi_1 | C1 | fall | 3.725 to 3.749 | 2.538 to 2.709 | 0.681 to 0.723 (median 0.702) |
| sg13g2_a221oi_1 | C1 | rise | 3.748 to 3.749 | 2.661 to 2.902 | 0.710 to 0.774 (median 0.741) |
| sg13g2_buf_8 | A | fall | 9.691 to 9.712 | 6.597 to 7.753 | 0.679 to 0.800 (median 0.742) |
| sg13g2_buf_8 | A | rise | 9.686 to 9.741 | 6.856 to 8.046 | 0.704 to 0.830 (median 0.777) |
| sg13g2_inv_1 | A | fall | 3.749 to 3.750 | 2.630 to 2.768 | 0.701 to 0.738 (median 0.716) |
| sg13g2_inv_1 | A | rise | 3.748 to 3.749 | 2.742 to 2.880 | 0.732 to 0.768 (median 0.745) |
| sg13g2_mux2_1 | A0 | fall | 3.524 to 3.525 | 2.240 to 2.737 | 0.635 to 0.777 (median 0.725) |
| sg13g2_mux2_1 | A0 | rise | 3.523 to 3.524 | 2.238 to 2.906 | 0.635 to 0.825 (median 0.746) |
| sg13g2_mux2_1 | A1 | fall | 3.524 to 3.525 | 2.240 to 2.737 | 0.635 to 0.777 (median 0.725) |
| sg13g2_mux2_1 | A1 | rise | 3.523 to 3.524 | 2.238 to 2.906 | 0.635 to 0.825 (median 0.746) |
| sg13g2_mux2_1 | S | fall | 5.394 to 6.144 | 4.239 to 5.282 | 0.691 to 0.910 (median 0.823) |
| sg13g2_mux2_1 | S | rise | 5.388 to 6.148 | 4.267 to 5.373 | 0.701 to 0.918 (median 0.835) |
| sg13g2_nand2_1 | A | fall | 3.749 to 3.750 | 2.603 to 2.777 | 0.694 to 0.741 (median 0.714) |
| sg13g2_nand2_1 | A | rise | 3.748 to 3.749 | 2.713 to 2.853 | 0.724 to 0.761 (median 0.740) |
| sg13g2_nand2_1 | B | fall | 3.622 to 3.631 | 2.615 to 2.765 | 0.722 to 0.761 (median 0.740) |
| sg13g2_nand2_1 | B | rise | 3.693 to 3.694 | 2.647 to 3.192 | 0.717 to 0.864 (median 0.797) |
| sg13g2_nand4_1 | A | fall | 3.749 to 3.750 | 2.581 to 2.789 | 0.688 to 0.744 (median 0.712) |
| sg13g2_nand4_1 | A | rise | 3.743 to 3.749 | 2.686 to 2.816 | 0.718 to 0.751 (median 0.734) |
| sg13g2_nand4_1 | B | fall | 3.623 to 3.631 | 2.555 to 2.779 | 0.705 to 0.765 (median 0.738) |
| sg13g2_nand4_1 | B | rise | 3.687 to 3.694 | 2.594 to 3.148 | 0.704 to 0.852 (median 0.777) |
| sg13g2_nand4_1 | C | fall | 3.606 to 3.615 | 2.562 to 2.769 | 0.711 to 0.766 (median 0.742) |
| sg13g2_nand4_1 | C | rise | 3.677 to 3.685 | 2.615 to 3.190 | 0.711 to 0.866 (median 0.787) |
| sg13g2_nand4_1 | D | fall | 3.594 to 3.605 | 2.602 to 2.758 | 0.724 to 0.765 (median 0.745) |
| sg13g2_nand4_1 | D | rise | 3.677 to 3.680 | 2.648 to 3.220 | 0.720 to 0.875 (median 0.799) |
| sg13g2_nor2_1 | A | fall | 3.678 to 3.681 | 2.528 to 3.124 | 0.687 to 0.849 (median 0.775) |
| sg13g2_nor2_1 | A | rise | 3.604 to 3.615 | 2.696 to 2.873 | 0.748 to 0.795 (median 0.773) |
| sg13g2_nor2_1 | B | fall | 3.749 to 3.749 | 2.549 to 2.709 | 0.680 to 0.723 (median 0.704) |
| sg13g2_nor2_1 | B | rise | 3.749 to 3.749 | 2.676 to 2.894 | 0.714 to 0.772 (median 0.742) |
| sg13g2_o21ai_1 | A1 | fall | 3.898 to 3.913 | 2.777 to 3.410 | 0.712 to 0.872 (median 0.789) |
| sg13g2_o21ai_1 | A1 | rise | 3.884 to 3.899 | 2.959 to 3.552 | 0.762 to 0.911 (median 0.850) |
| sg13g2_o21ai_1 | A2 | fall | 3.966 to 3.980 | 2.782 to 2.974 | 0.702 to 0.747 (median 0.734) |
| sg13g2_o21ai_1 | A2 | rise | 4.033 to 4.035 | 2.941 to 3.573 | 0.729 to 0.885 (median 0.817) |
| sg13g2_o21ai_1 | B1 | fall | 4.098 to 4.100 | 2.875 to 3.045 | 0.701 to 0.743 (median 0.722) |
| sg13g2_o21ai_1 | B1 | rise | 4.097 to 4.098 | 3.056 to 3.256 | 0.746 to 0.795 (median 0.764) |
| sg13g2_xnor2_1 | A | fall | 5.742 to 5.800 | 4.613 to 5.395 | 0.803 to 0.930 (median 0.875) |
| sg13g2_xnor2_1 | A | rise | 5.705 to 5.847 | 4.697 to 5.507 | 0.805 to 0.957 (median 0.891) |
| sg13g2_xnor2_1 | B | fall | 4.532 to 5.490 | 4.130 to 5.255 | 0.754 to 1.160 (median 0.898) |
| sg13g2_xnor2_1 | B | rise | 4.712 to 5.436 | 3.988 to 5.212 | 0.835 to 0.960 (median 0.906) |

## Cost

- adder_mux: 516 ngspice path runs, 1279 s of CPU, 215 s of wall time
- paths_pin_loads: 40 ngspice path runs, 20 s of CPU, 4 s of wall time
