# Kit gap

Median relative error of this project's delay, transition and constraint tables against the kit's own tables of the same cells and corner, read from signoff's reference csv and report.json of signoff 1.6c runs of signoff/hd.toml and signoff/hdll.toml with -D libdir=probe and --only reference,goals, on the probe that `uvtau run --probe` wrote of every part of the CI sample, left out or not (2026-12-20, commit bf29ab1). A constraint's error is taken relative to the size of the kit's figure, since constraints may be negative. Written by `uvtau report`; do not edit.

## sky130_fd_sc_hd, plain view, tt

Pooled median over 196 entries: 24.7 percent (signoff's reference figure 24.7 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 196 | 24.7 | CLK-Q cell_fall | 37.9 |

## sky130_fd_sc_hd constraints, plain view, tt

Pooled median over 196 entries: 32.2 percent (signoff's constraint figure 32.2 percent, bound 25 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 98 | 38.9 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 98 | 29.1 |

The pooled median is over the bound. Leaving out the part with the largest median, one at a time, brings the rest within the bound only when every part below is left out.

| cell | timing type | median error (%) |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 38.9 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 29.1 |

`uvtau.toml` leaves out these parts.

| cell | timing type | reason |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | median 38.9 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | median 29.1 percent against the kit, bound 25 |

Own and kit constraints at the smallest constrained pin slew, as the clock slew grows.

| cell | timing type | table | clock slew (ns) | own (ps) | kit (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | fall_constraint | 0.01 | -37.9 | -46.8 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | fall_constraint | 0.07125 | -20.3 | -33.0 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | fall_constraint | 0.1325 | -8.6 | -19.2 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | fall_constraint | 0.255 | 7.6 | 8.4 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | fall_constraint | 0.5 | 26.2 | 63.6 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | fall_constraint | 1 | 38.2 | 102.3 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | fall_constraint | 1.5 | 34.5 | 140.9 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 0.01 | -20.7 | -28.5 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 0.07125 | -10.0 | -20.5 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 0.1325 | -5.7 | -12.5 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 0.255 | -2.0 | 3.5 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 0.5 | -3.1 | 35.6 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 1 | -19.0 | 46.8 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 1.5 | -42.8 | 57.9 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 0.01 | 83.0 | 103.3 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 0.07125 | 62.2 | 89.1 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 0.1325 | 49.7 | 74.8 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 0.255 | 33.3 | 46.3 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 0.5 | 15.1 | -10.8 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 1 | 1.9 | -53.7 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 1.5 | 5.0 | -96.7 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 0.01 | 35.8 | 50.8 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 0.07125 | 21.4 | 42.2 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 0.1325 | 15.6 | 33.6 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 0.255 | 10.3 | 16.3 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 0.5 | 9.0 | -18.1 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 1 | 21.5 | -31.8 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 1.5 | 42.9 | -45.4 |

## sky130_fd_sc_hdll, plain view, tt

Pooled median over 686 entries: 23.9 percent (signoff's reference figure 23.9 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 294 | 24.8 | CLK-Q cell_rise | 32.9 |
| sky130_fd_sc_hdll__dlxtn_1 | 392 | 21.9 | GATE_N-Q cell_rise | 27.1 |

## sky130_fd_sc_hdll constraints, plain view, tt

Pooled median over 588 entries: 24.0 percent (signoff's constraint figure 24.0 percent, bound 25 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | 128 | 20.4 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | 99 | 102.0 |
| sky130_fd_sc_hdll__dfrtp_4 | removal_rising | 9 | 28.3 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | 128 | 27.9 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | 112 | 17.1 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | 112 | 19.8 |

The pooled median is within the bound, so the leave-out rule leaves out no part.

`uvtau.toml` leaves out no part of this library.

Own and kit constraints at the smallest constrained pin slew, as the clock slew grows.

| cell | timing type | table | clock slew (ns) | own (ps) | kit (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 0.01 | -37.4 | -39.5 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 0.07125 | -22.5 | -28.0 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 0.1325 | -10.9 | -16.6 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 0.255 | 6.7 | 6.3 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 0.5 | 30.7 | 52.2 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 0.75 | 46.9 | 71.4 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 1 | 58.1 | 90.6 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | fall_constraint | 1.5 | 71.4 | 129.1 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 0.01 | -25.3 | -35.8 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 0.07125 | -14.4 | -28.7 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 0.1325 | -8.7 | -21.5 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 0.255 | -1.9 | -7.1 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 0.5 | 4.7 | 21.7 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 0.75 | 6.8 | 28.1 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 1 | 6.3 | 34.5 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 1.5 | 0.5 | 47.3 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 0.01 | -112.5 | -237.3 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 0.07125 | -131.5 | -252.8 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 0.1325 | -149.0 | -268.4 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 0.255 | -174.9 | -299.6 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 0.3775 | -193.8 | -330.8 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 0.5 | -209.0 | -361.9 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 0.75 | -232.7 | -390.6 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 1 | -250.4 | -419.3 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | rise_constraint | 1.5 | -274.7 | -476.7 |
| sky130_fd_sc_hdll__dfrtp_4 | removal_rising | rise_constraint | 0.01 | 190.9 | 324.3 |
| sky130_fd_sc_hdll__dfrtp_4 | removal_rising | rise_constraint | 0.5 | 276.4 | 435.5 |
| sky130_fd_sc_hdll__dfrtp_4 | removal_rising | rise_constraint | 1.5 | 339.8 | 542.9 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 0.01 | 82.5 | 116.7 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 0.07125 | 64.1 | 105.1 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 0.1325 | 51.5 | 93.5 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 0.255 | 33.4 | 70.3 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 0.5 | 9.6 | 23.8 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 0.75 | -6.7 | 4.0 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 1 | -18.5 | -15.8 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 1.5 | -33.2 | -55.5 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 0.01 | 42.3 | 69.1 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 0.07125 | 27.4 | 60.7 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 0.1325 | 20.2 | 52.3 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 0.255 | 11.8 | 35.5 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 0.5 | 3.2 | 1.9 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 0.75 | -0.5 | -5.8 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 1 | -1.4 | -13.4 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 1.5 | 2.0 | -28.7 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 0.01 | -83.5 | -109.1 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 0.07125 | -71.3 | -103.9 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 0.1325 | -67.4 | -98.7 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 0.255 | -64.5 | -88.3 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 0.5 | -63.5 | -67.4 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 0.75 | -66.4 | -66.8 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 1 | -70.8 | -66.2 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | fall_constraint | 1.5 | -84.0 | -65.0 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 0.01 | -135.7 | -164.0 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 0.07125 | -118.2 | -151.6 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 0.1325 | -103.0 | -139.3 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 0.255 | -83.5 | -114.5 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 0.5 | -58.1 | -65.0 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 0.75 | -42.0 | -47.9 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 1 | -31.2 | -30.8 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | rise_constraint | 1.5 | -18.6 | 3.4 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 0.01 | 88.9 | 121.6 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 0.07125 | 75.4 | 117.2 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 0.1325 | 72.3 | 112.7 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 0.255 | 71.6 | 103.9 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 0.5 | 77.1 | 86.1 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 0.75 | 87.6 | 90.4 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 1 | 101.0 | 94.6 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | fall_constraint | 1.5 | 132.3 | 103.2 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 0.01 | 142.3 | 175.3 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 0.07125 | 125.0 | 163.0 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 0.1325 | 110.0 | 150.6 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 0.255 | 89.8 | 125.8 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 0.5 | 63.9 | 76.3 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 0.75 | 47.5 | 58.9 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 1 | 36.3 | 41.5 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | rise_constraint | 1.5 | 23.6 | 6.7 |
