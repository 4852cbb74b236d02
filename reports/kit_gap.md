# Kit gap

Median relative error of this project's delay, transition and constraint tables against the kit's own tables of the same cells and corner, read from signoff's reference csv and report.json of signoff 1.6c runs of signoff/hd_release.toml and signoff/hdll_release.toml with -D libdir=build/probe and --only reference,goals, on the probe that `uvtau run --probe --pass-fail all` wrote of every part of the nine cells, left out or not (2026-12-20, commit 223efb7). A constraint's error is taken relative to the size of the kit's figure, since constraints may be negative. Written by `uvtau report`; do not edit.

## sky130_fd_sc_hd, plain view, tt

Pooled median over 1386 entries: 19.6 percent (signoff's reference figure 19.6 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 308 | 19.8 | CLK-Q cell_rise | 33.3 |
| sky130_fd_sc_hd__dfstp_2 | 294 | 19.0 | CLK-Q cell_fall | 35.0 |
| sky130_fd_sc_hd__dfxtp_1 | 196 | 24.7 | CLK-Q cell_fall | 37.9 |
| sky130_fd_sc_hd__dlxtn_1 | 392 | 17.3 | D-Q cell_rise | 23.8 |
| sky130_fd_sc_hd__sdfxtp_1 | 196 | 25.3 | CLK-Q cell_fall | 37.9 |

## sky130_fd_sc_hd constraints, plain view, tt

Pooled median over 2083 entries: 34.6 percent (signoff's constraint figure 34.6 percent, bound 25 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | 128 | 37.2 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | 25 | 40.6 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | 120 | 110.0 |
| sky130_fd_sc_hd__dfrtp_4 | removal_rising | 9 | 26.2 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | 144 | 32.2 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | 128 | 62.7 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | 24 | 37.4 |
| sky130_fd_sc_hd__dfstp_2 | recovery_rising | 143 | 49.1 |
| sky130_fd_sc_hd__dfstp_2 | removal_rising | 36 | 47.5 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | 128 | 44.9 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 98 | 38.9 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | 14 | 37.6 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 98 | 29.1 |
| sky130_fd_sc_hd__dlxtn_1 | hold_rising | 128 | 21.7 |
| sky130_fd_sc_hd__dlxtn_1 | min_pulse_width | 10 | 21.6 |
| sky130_fd_sc_hd__dlxtn_1 | setup_rising | 128 | 22.1 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | 362 | 29.0 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | 16 | 41.2 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising | 344 | 26.9 |

59 of the 89 written min_pulse_width entries stand at the pin's full-swing ramp, and agree by construction with any kit entry that stands there too.

The pooled median is over the bound. Leaving out the part with the largest median, one at a time, brings the rest to 22.2 percent after the parts below.

| cell | timing type | median error (%) |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | 110.0 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | 62.7 |
| sky130_fd_sc_hd__dfstp_2 | recovery_rising | 49.1 |
| sky130_fd_sc_hd__dfstp_2 | removal_rising | 47.5 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | 44.9 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | 41.2 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | 40.6 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 38.9 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | 37.6 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | 37.4 |
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | 37.2 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | 32.2 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 29.1 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | 29.0 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising | 26.9 |

`uvtau.toml` leaves out these parts.

| cell | timing type | reason |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | median 37.2 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | median 40.6 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | median 110.0 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | median 32.2 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | median 62.7 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | median 37.4 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | recovery_rising | median 49.1 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | removal_rising | median 47.5 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | median 44.9 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | median 38.9 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | median 37.6 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | median 29.1 percent against the kit, bound 25 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | median 29.0 percent against the kit, bound 25 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | median 41.2 percent against the kit, bound 25 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising | median 26.9 percent against the kit, bound 25 |

Own and kit constraints at the smallest constrained pin slew, as the clock slew grows.

| cell | pins | timing type | table | clock slew (ns) | own (ps) | kit (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.01 | 125.0 | 210.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.06 | 134.2 | 274.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.0675 | 137.4 | 283.5 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.075 | 141.2 | 293.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.09 | 150.4 | 312.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.1 | 166.7 | 324.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.12 | 200.0 | 350.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.25 | 416.7 | 515.5 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.01 | 118.8 | 197.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.06 | 113.2 | 262.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.0675 | 112.5 | 271.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.075 | 125.0 | 281.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.09 | 150.0 | 301.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.1 | 166.7 | 314.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.12 | 200.0 | 340.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.25 | 416.7 | 508.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.01 | -39.8 | -35.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.07125 | -22.0 | -21.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.1325 | -10.0 | -7.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.255 | 6.6 | 20.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.5 | 25.7 | 75.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.75 | 35.0 | 95.5 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1 | 38.5 | 115.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1.5 | 35.6 | 154.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.01 | -23.0 | -32.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.07125 | -12.4 | -23.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.1325 | -8.0 | -15.5 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.255 | -4.3 | 1.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.5 | -5.4 | 34.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.75 | -11.8 | 40.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1 | -21.1 | 47.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1.5 | -44.9 | 60.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.01 | 81.0 | 107.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.04062 | 69.3 | 100.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.07125 | 61.2 | 93.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.1325 | 48.7 | 79.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.255 | 32.7 | 51.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.5 | 14.9 | -4.7 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.75 | 5.7 | -26.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1 | 2.0 | -47.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1.5 | 4.6 | -90.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.01 | 37.7 | 60.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.04062 | 28.1 | 56.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.07125 | 23.0 | 51.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.1325 | 17.2 | 42.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.255 | 11.8 | 23.7 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.5 | 10.3 | -13.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.75 | 14.7 | -21.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1 | 22.3 | -29.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1.5 | 43.7 | -46.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.01 | -104.6 | -217.7 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.04062 | -116.9 | -227.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.07125 | -128.5 | -236.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.1325 | -147.1 | -255.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.255 | -171.4 | -293.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.3775 | -187.9 | -330.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.5 | -200.0 | -368.5 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.75 | -216.7 | -400.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 1 | -226.5 | -431.5 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 1.5 | -233.9 | -494.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | removal_rising | rise_constraint | 0.01 | 182.1 | 301.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | removal_rising | rise_constraint | 0.5 | 266.1 | 436.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-RESET_B | removal_rising | rise_constraint | 1.5 | 303.2 | 554.8 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.01 | 249.7 | 321.4 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.25 | 453.8 | 572.1 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.4 | 666.7 | 728.9 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.01 | 115.4 | 196.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.06 | 125.9 | 261.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.09 | 150.0 | 300.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.1 | 166.7 | 313.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.12 | 200.0 | 339.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.25 | 416.7 | 508.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.01 | 225.9 | 356.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.06 | 222.4 | 405.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.09 | 221.3 | 434.4 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.1 | 221.0 | 444.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.12 | 220.2 | 463.6 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.25 | 416.7 | 590.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.01 | -13.9 | -5.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.07125 | 3.8 | 8.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.1325 | 16.3 | 22.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.255 | 32.7 | 49.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.5 | 50.2 | 103.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.75 | 58.1 | 122.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1 | 60.5 | 140.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1.5 | 55.9 | 176.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.01 | -18.2 | -29.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.07125 | -8.1 | -22.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.1325 | -4.2 | -14.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.255 | -1.3 | 1.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.5 | -3.4 | 31.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.75 | -10.6 | 37.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1 | -20.4 | 43.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1.5 | -44.7 | 54.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.01 | 54.7 | 66.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.07125 | 34.3 | 52.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.1325 | 22.2 | 39.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.255 | 6.5 | 11.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.5 | -11.0 | -43.8 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.75 | -19.4 | -64.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1 | -22.4 | -84.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1.5 | -17.9 | -126.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.01 | 29.4 | 52.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.07125 | 17.3 | 43.6 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.1325 | 12.1 | 35.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.255 | 7.2 | 18.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.5 | 6.0 | -15.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.75 | 10.6 | -23.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1 | 18.4 | -30.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1.5 | 39.5 | -45.4 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.01 | -52.3 | -129.8 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.025 | -58.1 | -134.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.04062 | -64.1 | -138.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.07125 | -75.4 | -147.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.1325 | -92.2 | -164.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.255 | -114.1 | -199.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.3775 | -128.6 | -233.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.5 | -139.0 | -268.4 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.75 | -152.6 | -295.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 1 | -159.8 | -322.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 1.5 | -162.4 | -376.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.01 | 66.9 | 149.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.1325 | 104.5 | 183.4 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.255 | 125.5 | 217.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.5 | 149.4 | 284.6 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 1 | 169.4 | 337.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 1.5 | 171.9 | 391.2 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.01 | 126.5 | 225.8 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.06 | 168.4 | 287.8 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.12 | 224.1 | 362.2 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.18 | 300.0 | 436.6 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.25 | 416.7 | 523.4 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.4 | 666.7 | 709.3 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.01 | 128.7 | 208.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.06 | 136.3 | 272.0 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.09 | 151.3 | 310.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.12 | 200.0 | 348.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.25 | 416.7 | 514.4 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.01 | 96.4 | 168.7 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.06 | 100.0 | 236.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.09 | 150.0 | 277.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.12 | 200.0 | 317.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.25 | 416.7 | 494.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.01 | -37.9 | -46.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.07125 | -20.3 | -33.0 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.1325 | -8.6 | -19.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.255 | 7.6 | 8.4 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.5 | 26.2 | 63.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 1 | 38.2 | 102.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 1.5 | 34.5 | 140.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.01 | -20.7 | -28.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.07125 | -10.0 | -20.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.1325 | -5.7 | -12.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.255 | -2.0 | 3.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.5 | -3.1 | 35.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 1 | -19.0 | 46.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 1.5 | -42.8 | 57.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.01 | 83.0 | 103.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.07125 | 62.2 | 89.1 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.1325 | 49.7 | 74.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.255 | 33.3 | 46.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.5 | 15.1 | -10.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 1 | 1.9 | -53.7 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 1.5 | 5.0 | -96.7 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.01 | 35.8 | 50.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.07125 | 21.4 | 42.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.1325 | 15.6 | 33.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.255 | 10.3 | 16.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.5 | 9.0 | -18.1 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 1 | 21.5 | -31.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 1.5 | 42.9 | -45.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.01 | -74.2 | -96.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.07125 | -64.0 | -91.2 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.1325 | -62.0 | -85.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.255 | -62.5 | -74.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.5 | -69.8 | -51.1 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.75 | -81.5 | -51.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1 | -95.2 | -50.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1.5 | -126.5 | -50.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.01 | -127.0 | -149.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.07125 | -106.0 | -134.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.1325 | -91.8 | -120.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.255 | -73.7 | -91.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.5 | -55.2 | -34.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.75 | -46.4 | -16.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1 | -43.9 | 1.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1.5 | -49.3 | 36.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.01 | 78.8 | 109.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.07125 | 67.7 | 105.1 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.1325 | 67.3 | 100.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.255 | 71.7 | 92.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.5 | 88.8 | 74.6 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.75 | 112.2 | 80.3 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1 | 138.4 | 86.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1.5 | 194.7 | 97.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.01 | 132.8 | 159.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.07125 | 111.6 | 144.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.1325 | 97.4 | 130.3 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.255 | 79.1 | 101.2 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.5 | 60.1 | 42.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.75 | 51.3 | 25.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1 | 48.4 | 8.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1.5 | 53.8 | -25.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.01 | 159.7 | 139.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.06 | 163.3 | 209.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.09 | 168.4 | 252.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.105 | 175.0 | 273.6 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.12 | 200.0 | 294.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.14 | 233.3 | 323.2 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.18 | 300.0 | 379.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.25 | 416.7 | 479.1 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.01 | 144.3 | 240.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.06 | 149.6 | 300.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.09 | 160.8 | 336.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.1 | 166.7 | 349.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.12 | 200.0 | 373.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.25 | 416.7 | 530.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.01 | 96.2 | 167.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.06 | 100.0 | 235.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.09 | 150.0 | 276.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.1 | 166.7 | 289.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.12 | 200.0 | 317.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.25 | 416.7 | 493.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.5 | 833.3 | 833.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 1.5 | 2500.0 | 2500.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.01 | -74.6 | -123.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.07125 | -58.6 | -111.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.1325 | -48.5 | -98.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.255 | -34.3 | -72.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.5 | -18.4 | -21.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.75 | -10.2 | -2.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1 | -7.0 | 16.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1.5 | -10.2 | 55.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.01 | -43.3 | -68.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.07125 | -33.3 | -61.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.1325 | -29.8 | -54.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.255 | -27.3 | -39.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.5 | -29.8 | -10.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.75 | -37.3 | -6.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1 | -47.4 | -1.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1.5 | -72.4 | 7.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.01 | 132.5 | 202.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.07125 | 110.7 | 187.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.1325 | 98.5 | 172.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.255 | 83.1 | 143.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.5 | 65.2 | 84.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.75 | 56.6 | 62.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1 | 53.2 | 40.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1.5 | 56.2 | -2.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.01 | 66.4 | 98.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.07125 | 48.6 | 89.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.1325 | 42.5 | 81.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.255 | 37.7 | 64.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.5 | 37.4 | 29.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.75 | 42.8 | 23.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1 | 51.2 | 17.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1.5 | 73.7 | 5.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.01 | -102.9 | -164.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.07125 | -90.5 | -152.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.255 | -72.5 | -117.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.5 | -60.3 | -71.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1 | -53.5 | -36.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1.5 | -58.8 | -1.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.01 | -63.4 | -94.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.07125 | -53.4 | -87.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.255 | -47.6 | -67.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.5 | -50.3 | -40.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1 | -67.9 | -30.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1.5 | -92.8 | -21.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.01 | 174.4 | 258.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.07125 | 151.6 | 243.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.255 | 127.1 | 199.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.5 | 111.2 | 140.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1 | 101.3 | 98.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1.5 | 106.3 | 55.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.01 | 87.3 | 130.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.07125 | 69.2 | 121.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.255 | 58.3 | 95.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.5 | 58.1 | 61.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1 | 72.0 | 49.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1.5 | 94.4 | 37.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.01 | -80.9 | -144.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.07125 | -66.0 | -131.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.1325 | -55.9 | -118.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.255 | -41.7 | -92.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.3775 | -32.7 | -66.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.5 | -26.2 | -40.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.75 | -18.2 | -20.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1 | -15.0 | -0.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1.5 | -18.3 | 38.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.01 | -53.0 | -81.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.07125 | -43.1 | -74.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.1325 | -39.7 | -67.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.255 | -37.4 | -53.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.3775 | -38.0 | -40.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.5 | -40.2 | -26.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.75 | -47.7 | -22.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1 | -49.7 | -18.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1.5 | -53.7 | -10.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.01 | 140.2 | 224.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.07125 | 118.4 | 209.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.1325 | 106.2 | 194.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.255 | 90.8 | 164.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.3775 | 80.2 | 134.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.5 | 75.0 | 103.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.75 | 80.3 | 82.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1 | 88.7 | 60.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1.5 | 111.1 | 16.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.01 | 173.6 | 259.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.07125 | 151.9 | 245.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.1325 | 140.2 | 230.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.255 | 125.2 | 201.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.3775 | 114.8 | 172.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.5 | 107.5 | 143.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.75 | 98.9 | 121.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1 | 95.6 | 100.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1.5 | 99.1 | 58.4 |

## sky130_fd_sc_hdll, plain view, tt

Pooled median over 1176 entries: 24.6 percent (signoff's reference figure 24.6 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 294 | 24.8 | CLK-Q cell_rise | 32.9 |
| sky130_fd_sc_hdll__dfstp_2 | 294 | 26.0 | CLK-Q cell_fall | 32.9 |
| sky130_fd_sc_hdll__dlxtn_1 | 392 | 21.9 | GATE_N-Q cell_rise | 27.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | 196 | 26.7 | CLK-Q cell_fall | 36.6 |

## sky130_fd_sc_hdll constraints, plain view, tt

Pooled median over 1719 entries: 29.4 percent (signoff's constraint figure 29.4 percent, bound 25 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | 128 | 20.4 |
| sky130_fd_sc_hdll__dfrtp_4 | min_pulse_width | 21 | 26.5 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | 99 | 102.0 |
| sky130_fd_sc_hdll__dfrtp_4 | removal_rising | 9 | 28.3 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | 128 | 27.9 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | 128 | 32.8 |
| sky130_fd_sc_hdll__dfstp_2 | min_pulse_width | 28 | 25.6 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | 120 | 48.4 |
| sky130_fd_sc_hdll__dfstp_2 | removal_rising | 49 | 47.0 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | 128 | 30.8 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | 112 | 17.1 |
| sky130_fd_sc_hdll__dlxtn_1 | min_pulse_width | 7 | 19.0 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | 112 | 19.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | hold_rising | 362 | 27.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | 16 | 38.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | setup_rising | 272 | 27.6 |

36 of the 72 written min_pulse_width entries stand at the pin's full-swing ramp, and agree by construction with any kit entry that stands there too.

The pooled median is over the bound. Leaving out the part with the largest median, one at a time, brings the rest to 24.7 percent after the parts below.

| cell | timing type | median error (%) |
|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | 102.0 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | 48.4 |
| sky130_fd_sc_hdll__dfstp_2 | removal_rising | 47.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | 38.9 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | 32.8 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | 30.8 |

`uvtau.toml` leaves out these parts.

| cell | timing type | reason |
|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | median 102.0 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | median 32.8 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | median 48.4 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | removal_rising | median 47.0 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | median 30.8 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | median 38.9 percent against the kit, bound 25 |

Own and kit constraints at the smallest constrained pin slew, as the clock slew grows.

| cell | pins | timing type | table | clock slew (ns) | own (ps) | kit (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.01 | 135.6 | 233.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.06 | 138.9 | 273.4 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.09 | 145.8 | 297.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.1 | 149.2 | 305.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.12 | 157.9 | 321.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.25 | 312.5 | 426.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | fall_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.01 | 129.3 | 158.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.06 | 126.0 | 206.4 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.09 | 122.6 | 235.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.1 | 125.0 | 244.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.12 | 150.0 | 263.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.25 | 312.5 | 388.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-CLK | min_pulse_width | rise_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.01 | -37.4 | -39.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.07125 | -22.5 | -28.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.1325 | -10.9 | -16.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.255 | 6.7 | 6.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.5 | 30.7 | 52.2 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.75 | 46.9 | 71.4 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1 | 58.1 | 90.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1.5 | 71.4 | 129.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.01 | -25.3 | -35.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.07125 | -14.4 | -28.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.1325 | -8.7 | -21.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.255 | -1.9 | -7.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.5 | 4.7 | 21.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.75 | 6.8 | 28.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1 | 6.3 | 34.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1.5 | 0.5 | 47.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.01 | 82.5 | 116.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.07125 | 64.1 | 105.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.1325 | 51.5 | 93.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.255 | 33.4 | 70.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.5 | 9.6 | 23.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.75 | -6.7 | 4.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1 | -18.5 | -15.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1.5 | -33.2 | -55.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.01 | 42.3 | 69.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.07125 | 27.4 | 60.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.1325 | 20.2 | 52.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.255 | 11.8 | 35.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.5 | 3.2 | 1.9 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.75 | -0.5 | -5.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1 | -1.4 | -13.4 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1.5 | 2.0 | -28.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.01 | -112.5 | -237.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.07125 | -131.5 | -252.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.1325 | -149.0 | -268.4 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.255 | -174.9 | -299.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.3775 | -193.8 | -330.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.5 | -209.0 | -361.9 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 0.75 | -232.7 | -390.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 1 | -250.4 | -419.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | recovery_rising | rise_constraint | 1.5 | -274.7 | -476.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | removal_rising | rise_constraint | 0.01 | 190.9 | 324.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | removal_rising | rise_constraint | 0.5 | 276.4 | 435.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-RESET_B | removal_rising | rise_constraint | 1.5 | 339.8 | 542.9 |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.01 | 259.6 | 353.0 |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.25 | 408.3 | 526.0 |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.4 | 511.5 | 634.0 |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 0.5 | 625.0 | 706.1 |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B-RESET_B | min_pulse_width | fall_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.01 | 123.4 | 217.9 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.06 | 127.5 | 259.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.09 | 136.8 | 284.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.1 | 141.3 | 293.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.12 | 151.7 | 309.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.15 | 187.5 | 334.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.2 | 250.0 | 376.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.25 | 312.5 | 418.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | fall_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.01 | 242.7 | 154.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.06 | 239.4 | 202.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.09 | 238.1 | 231.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.1 | 237.9 | 241.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.12 | 237.5 | 260.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.15 | 237.1 | 289.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.2 | 250.0 | 337.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.25 | 312.5 | 385.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-CLK | min_pulse_width | rise_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.01 | -13.0 | -12.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.07125 | 1.7 | -1.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.1325 | 14.1 | 10.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.255 | 32.0 | 33.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.5 | 55.1 | 79.1 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.75 | 70.0 | 96.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1 | 80.1 | 113.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1.5 | 91.6 | 148.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.01 | -20.6 | -33.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.07125 | -10.3 | -26.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.1325 | -5.1 | -20.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.255 | 0.9 | -7.1 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.5 | 6.3 | 19.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.75 | 7.5 | 24.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1 | 6.4 | 29.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1.5 | -0.3 | 40.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.01 | 55.0 | 77.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.07125 | 36.8 | 66.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.1325 | 24.4 | 55.1 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.255 | 6.6 | 32.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.5 | -17.0 | -12.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.75 | -33.3 | -32.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1 | -44.8 | -51.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1.5 | -58.8 | -89.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.01 | 32.2 | 55.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.07125 | 20.1 | 48.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.1325 | 13.7 | 41.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.255 | 5.8 | 27.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.5 | -2.5 | -1.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.75 | -6.0 | -8.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1 | -6.9 | -15.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1.5 | -3.5 | -28.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.01 | -60.1 | -143.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.04062 | -69.2 | -150.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.07125 | -78.3 | -157.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.1325 | -94.9 | -172.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.255 | -119.3 | -201.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.3775 | -136.7 | -230.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.5 | -150.6 | -259.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 0.75 | -172.2 | -285.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 1 | -187.8 | -310.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | recovery_rising | rise_constraint | 1.5 | -208.7 | -361.9 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.01 | 76.2 | 164.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.07125 | 93.3 | 178.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.1325 | 108.9 | 192.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.255 | 131.8 | 220.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 0.5 | 162.1 | 276.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 1 | 197.8 | 326.9 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-SET_B | removal_rising | rise_constraint | 1.5 | 218.3 | 376.9 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.01 | 127.4 | 244.3 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.06 | 157.5 | 283.3 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.12 | 198.8 | 330.2 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.18 | 241.0 | 377.0 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.25 | 312.5 | 431.7 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.4 | 500.0 | 548.9 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__dfstp_2 | SET_B-SET_B | min_pulse_width | fall_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.01 | -83.5 | -109.1 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.07125 | -71.3 | -103.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.1325 | -67.4 | -98.7 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.255 | -64.5 | -88.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.5 | -63.5 | -67.4 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.75 | -66.4 | -66.8 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1 | -70.8 | -66.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1.5 | -84.0 | -65.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.01 | -135.7 | -164.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.07125 | -118.2 | -151.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.1325 | -103.0 | -139.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.255 | -83.5 | -114.5 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.5 | -58.1 | -65.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.75 | -42.0 | -47.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1 | -31.2 | -30.8 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1.5 | -18.6 | 3.4 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.01 | 88.9 | 121.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.07125 | 75.4 | 117.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.1325 | 72.3 | 112.7 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.255 | 71.6 | 103.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.5 | 77.1 | 86.1 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.75 | 87.6 | 90.4 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1 | 101.0 | 94.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1.5 | 132.3 | 103.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.01 | 142.3 | 175.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.07125 | 125.0 | 163.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.1325 | 110.0 | 150.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.255 | 89.8 | 125.8 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.5 | 63.9 | 76.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.75 | 47.5 | 58.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1 | 36.3 | 41.5 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1.5 | 23.6 | 6.7 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.01 | 172.5 | 154.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.12 | 179.5 | 260.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.14 | 182.2 | 279.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.18 | 225.0 | 318.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.25 | 312.5 | 385.8 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-GATE_N | min_pulse_width | fall_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.01 | 159.8 | 269.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.06 | 160.6 | 306.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.09 | 164.6 | 327.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.1 | 166.7 | 335.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.12 | 171.8 | 349.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.25 | 312.5 | 444.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.01 | 106.5 | 127.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.06 | 106.6 | 178.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.09 | 112.5 | 209.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.1 | 125.0 | 219.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.12 | 150.0 | 239.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.25 | 312.5 | 372.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 0.5 | 625.0 | 627.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 1.5 | 1875.0 | 1877.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.01 | -78.7 | -144.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.07125 | -64.9 | -133.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.1325 | -54.7 | -123.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.255 | -39.7 | -101.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.5 | -19.2 | -58.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.75 | -4.9 | -40.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1 | 5.5 | -22.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1.5 | 18.2 | 13.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.01 | -48.4 | -72.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.07125 | -37.6 | -66.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.1325 | -32.5 | -59.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.255 | -26.7 | -47.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.5 | -21.5 | -22.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.75 | -20.4 | -17.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1 | -21.7 | -11.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1.5 | -28.6 | -1.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.01 | 146.6 | 232.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.07125 | 126.5 | 220.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.1325 | 113.0 | 207.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.255 | 94.8 | 182.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.5 | 70.2 | 132.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.75 | 53.5 | 112.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1 | 41.7 | 91.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1.5 | 26.6 | 50.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.01 | 74.4 | 105.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.07125 | 57.1 | 98.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.1325 | 48.7 | 90.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.255 | 40.3 | 74.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.5 | 32.7 | 43.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.75 | 29.8 | 37.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1 | 29.7 | 31.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1.5 | 34.2 | 18.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.01 | -108.7 | -186.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.07125 | -97.1 | -176.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.255 | -78.2 | -148.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.5 | -61.4 | -111.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1 | -41.5 | -79.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1.5 | -31.6 | -46.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.01 | -72.4 | -99.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.07125 | -61.5 | -93.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.255 | -50.8 | -74.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.5 | -45.8 | -50.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1 | -46.2 | -40.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1.5 | -53.0 | -30.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.01 | 193.1 | 297.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.07125 | 172.3 | 285.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.255 | 141.2 | 247.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.5 | 118.5 | 198.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1 | 92.1 | 157.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1.5 | 78.6 | 116.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.01 | 99.5 | 137.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.07125 | 82.0 | 129.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.255 | 64.9 | 105.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.5 | 57.3 | 73.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1 | 54.4 | 61.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1.5 | 58.9 | 49.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.01 | -86.7 | -166.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.07125 | -72.8 | -155.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.1325 | -62.6 | -144.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.255 | -47.6 | -122.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.3775 | -36.3 | -100.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.5 | -27.2 | -78.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.75 | -13.1 | -59.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1 | -3.0 | -41.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1.5 | 9.6 | -4.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.01 | -60.1 | -85.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.07125 | -49.3 | -79.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.1325 | -44.3 | -73.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.255 | -38.6 | -61.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.3775 | -35.5 | -49.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.5 | -33.7 | -36.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.75 | -32.7 | -32.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1 | -34.1 | -28.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1.5 | -25.9 | -19.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.01 | 154.8 | 254.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.07125 | 134.7 | 242.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.255 | 103.0 | 204.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.5 | 78.4 | 154.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1 | 71.0 | 112.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1.5 | 75.5 | 70.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.01 | 189.4 | 296.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.07125 | 169.3 | 283.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.255 | 138.0 | 246.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.5 | 113.8 | 197.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1 | 85.2 | 157.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1.5 | 70.5 | 117.8 |
