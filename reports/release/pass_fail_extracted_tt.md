# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, extracted view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). A part searched in more than one starting history has a row for each, and the written value is the largest over them. Written by `make release` (`uvtau run --release`); do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 46.4 | 72.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.02531 | 52.4 | 77.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 57.9 | 83.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 68.4 | 93.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 86.9 | 112.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 115.9 | 143.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 153.9 | 185.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 195.8 | 235.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 215.2 | 262.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.01 | 36.6 | 59.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.02531 | 42.1 | 65.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.04062 | 47.6 | 70.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.07125 | 58.6 | 81.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.1325 | 77.1 | 100.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.255 | 105.6 | 131.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.5 | 142.6 | 174.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 1 | 184.6 | 223.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 1.5 | 204.0 | 250.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 28.3 | 49.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.02531 | 34.3 | 55.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 39.8 | 60.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 50.8 | 71.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 69.3 | 89.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 96.8 | 120.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 133.3 | 162.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 174.3 | 211.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 193.3 | 237.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 16.6 | 34.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.02531 | 22.6 | 39.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 28.1 | 45.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 39.1 | 56.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 57.1 | 74.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 84.6 | 104.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 119.6 | 144.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 158.7 | 191.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 176.8 | 216.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 2.0 | 17.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.02531 | 7.5 | 22.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 13.5 | 28.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 24.0 | 39.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 42.0 | 57.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 68.5 | 85.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 102.5 | 123.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 140.4 | 167.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 157.3 | 190.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.01 | -7.3 | 7.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.02531 | -1.8 | 13.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.04062 | 3.7 | 18.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.07125 | 14.2 | 29.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.1325 | 31.7 | 47.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.255 | 58.2 | 75.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.5 | 92.2 | 111.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 1 | 128.9 | 154.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 1.5 | 145.6 | 175.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | -13.7 | 0.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.02531 | -8.2 | 6.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | -2.7 | 11.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 7.3 | 22.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 24.8 | 40.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 51.3 | 67.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 84.9 | 104.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 121.1 | 145.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 137.3 | 166.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | -21.5 | -6.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.02531 | -16.0 | -1.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | -10.5 | 4.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | -0.5 | 14.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 16.5 | 31.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 43.0 | 59.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 76.0 | 94.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 111.9 | 134.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 127.8 | 155.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | -23.9 | -9.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.02531 | -18.4 | -3.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | -13.4 | 1.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | -3.4 | 11.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 13.1 | 28.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 39.1 | 55.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 72.6 | 91.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 107.9 | 130.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 123.7 | 150.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | -21.0 | -5.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.02531 | -15.5 | -0.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | -10.5 | 4.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | -1.0 | 14.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 15.5 | 31.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 41.5 | 57.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 74.5 | 92.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 109.9 | 131.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 125.2 | 150.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 46.9 | 72.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.02531 | 52.4 | 77.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 57.9 | 83.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 68.4 | 93.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 86.9 | 112.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 115.9 | 143.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 153.9 | 185.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 195.8 | 235.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 215.2 | 262.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 0.01 | 36.6 | 59.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 0.02531 | 42.1 | 65.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 0.04062 | 48.1 | 70.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 0.07125 | 58.6 | 81.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 0.1325 | 77.1 | 100.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 0.255 | 105.6 | 131.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 0.5 | 142.7 | 174.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 1 | 184.6 | 223.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.04062 | 1.5 | 204.0 | 250.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 28.8 | 49.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.02531 | 34.3 | 55.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 40.3 | 60.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 50.8 | 71.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 69.3 | 89.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 96.8 | 120.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 133.3 | 162.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 174.3 | 211.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 193.3 | 237.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 17.1 | 34.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.02531 | 22.6 | 39.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 28.1 | 45.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 39.1 | 56.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 57.1 | 74.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 84.6 | 104.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 119.6 | 144.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 158.7 | 191.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 176.8 | 216.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 2.0 | 17.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.02531 | 8.0 | 22.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 13.5 | 28.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 24.0 | 39.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 42.0 | 57.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 68.5 | 85.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 103.0 | 123.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 140.1 | 167.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 157.3 | 190.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 0.01 | -7.3 | 7.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 0.02531 | -1.8 | 13.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 0.04062 | 3.7 | 18.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 0.07125 | 14.2 | 29.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 0.1325 | 31.7 | 47.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 0.255 | 58.7 | 75.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 0.5 | 92.2 | 111.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 1 | 129.1 | 154.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.3775 | 1.5 | 145.5 | 175.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | -13.7 | 0.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.02531 | -8.2 | 6.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | -2.7 | 11.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 7.3 | 22.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 24.8 | 40.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 51.3 | 67.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 84.9 | 104.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 121.1 | 145.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 137.3 | 166.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | -21.5 | -6.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.02531 | -16.0 | -1.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | -10.5 | 4.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | -0.5 | 14.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 16.5 | 31.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 43.0 | 59.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 76.0 | 94.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 111.9 | 134.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 127.8 | 155.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | -23.9 | -9.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.02531 | -18.4 | -3.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | -13.4 | 1.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | -3.4 | 11.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 13.1 | 28.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 39.6 | 55.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 72.6 | 91.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 107.9 | 130.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 123.7 | 150.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | -21.0 | -5.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.02531 | -15.5 | -0.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | -10.5 | 4.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | -1.0 | 14.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 15.5 | 31.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 41.5 | 57.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 74.5 | 92.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 109.9 | 131.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 125.2 | 150.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 95.7 | 109.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.02531 | 102.2 | 115.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 108.7 | 121.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 122.2 | 135.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 150.7 | 163.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 208.2 | 221.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 316.7 | 331.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 496.6 | 514.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 644.5 | 664.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.01 | 85.0 | 97.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.02531 | 91.5 | 104.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.04062 | 98.0 | 110.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.07125 | 111.5 | 124.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.1325 | 140.0 | 152.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.255 | 198.0 | 210.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.5 | 306.0 | 319.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 1 | 485.4 | 502.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 1.5 | 632.8 | 652.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 75.7 | 88.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.02531 | 82.2 | 94.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 88.7 | 101.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 102.2 | 114.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 130.7 | 143.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 188.7 | 201.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 296.7 | 310.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 475.6 | 491.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 622.6 | 641.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 59.1 | 71.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.02531 | 65.1 | 77.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 71.6 | 83.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 85.1 | 97.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 113.1 | 125.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 171.1 | 183.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 278.1 | 291.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 456.5 | 472.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 603.5 | 621.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 32.2 | 43.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.02531 | 38.2 | 49.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 44.7 | 56.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 58.2 | 69.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 86.2 | 98.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 143.2 | 155.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 248.8 | 261.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 426.3 | 441.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 572.8 | 590.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.01 | 12.2 | 23.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.02531 | 18.7 | 29.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.04062 | 25.2 | 36.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.07125 | 38.7 | 49.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.1325 | 66.7 | 77.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.255 | 122.7 | 134.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.5 | 227.2 | 239.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 1 | 403.8 | 418.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 1.5 | 550.4 | 567.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | -3.9 | 7.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.02531 | 2.6 | 13.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 9.1 | 20.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 22.6 | 33.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 51.1 | 61.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 107.1 | 118.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 210.1 | 222.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 386.2 | 400.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 532.3 | 548.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | -29.3 | -18.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.02531 | -22.8 | -12.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | -15.8 | -5.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | -1.8 | 8.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 26.7 | 37.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 82.2 | 93.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 184.2 | 195.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 358.9 | 372.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 505.0 | 520.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | -46.9 | -36.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.02531 | -40.4 | -30.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | -33.9 | -23.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | -19.4 | -9.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 9.1 | 19.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 64.6 | 75.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 165.7 | 176.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 339.4 | 352.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 484.6 | 499.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | -68.8 | -59.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.02531 | -62.3 | -53.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | -55.8 | -46.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | -41.3 | -32.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | -13.3 | -3.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 42.2 | 52.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 142.2 | 152.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 314.0 | 327.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 458.7 | 473.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 96.2 | 109.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.02531 | 102.2 | 115.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 108.7 | 121.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 122.2 | 135.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 150.7 | 163.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 208.7 | 221.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 317.2 | 331.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 497.1 | 514.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 644.5 | 664.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 0.01 | 85.4 | 97.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 0.02531 | 91.4 | 104.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 0.04062 | 97.9 | 110.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 0.07125 | 112.0 | 124.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 0.1325 | 140.0 | 152.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 0.255 | 198.0 | 210.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 0.5 | 306.5 | 319.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 1 | 485.8 | 502.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.04062 | 1.5 | 633.3 | 652.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 76.2 | 88.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.02531 | 82.2 | 94.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 88.7 | 101.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 102.2 | 114.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 130.7 | 143.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 188.7 | 201.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 296.7 | 310.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 475.6 | 491.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 623.0 | 641.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 59.1 | 71.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.02531 | 65.1 | 77.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 71.6 | 83.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 85.1 | 97.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 113.6 | 125.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 171.1 | 183.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 278.1 | 291.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 456.5 | 472.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 603.5 | 621.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 32.7 | 43.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.02531 | 38.7 | 49.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 45.2 | 56.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 58.2 | 69.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 86.7 | 98.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 143.2 | 155.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 248.7 | 261.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 426.3 | 441.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 573.3 | 590.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 0.01 | 12.7 | 23.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 0.02531 | 18.7 | 29.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 0.04062 | 25.2 | 36.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 0.07125 | 38.7 | 49.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 0.1325 | 66.7 | 77.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 0.255 | 123.2 | 134.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 0.5 | 227.7 | 239.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 1 | 403.8 | 418.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.3775 | 1.5 | 550.9 | 567.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | -3.9 | 7.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.02531 | 2.6 | 13.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 9.1 | 20.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 23.1 | 33.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 51.1 | 61.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 107.1 | 118.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 210.6 | 222.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 386.2 | 400.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 532.8 | 548.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | -28.8 | -18.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.02531 | -22.3 | -12.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | -15.8 | -5.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | -1.8 | 8.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 26.7 | 37.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 82.7 | 93.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 184.2 | 195.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 358.9 | 372.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 505.1 | 520.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | -46.9 | -36.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.02531 | -40.4 | -30.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | -33.4 | -23.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | -19.4 | -9.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 9.1 | 19.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 64.6 | 75.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 166.2 | 176.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 339.4 | 352.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 485.0 | 499.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | -68.8 | -59.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.02531 | -62.3 | -53.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | -55.3 | -46.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | -41.3 | -32.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | -12.8 | -3.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 42.7 | 52.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 142.2 | 152.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 314.3 | 327.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 458.9 | 473.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 288.1 | 288.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 434.1 | 434.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 717.0 | 717.0 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 414.6 | 414.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 558.1 | 558.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 834.6 | 834.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 511.2 | 511.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 650.4 | 650.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 919.4 | 919.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 288.1 | 288.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 434.1 | 434.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 717.0 | 717.0 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 414.6 | 414.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 558.1 | 558.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 834.6 | 834.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 511.2 | 511.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 650.4 | 650.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 919.4 | 919.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.01 | 211.9 | 288.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.5 | 346.2 | 434.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1.5 | 570.8 | 717.0 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.01 | 337.9 | 414.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.5 | 466.8 | 558.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1.5 | 683.1 | 834.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.01 | 433.1 | 511.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.5 | 552.2 | 650.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1.5 | 761.2 | 919.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.01 | -161.6 | -137.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.07125 | -145.6 | -121.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.1325 | -137.1 | -112.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.255 | -128.6 | -100.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.3775 | -124.1 | -94.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.5 | -122.1 | -90.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.625 | -122.1 | -88.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.75 | -123.5 | -88.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.875 | -126.0 | -89.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.9375 | -127.7 | -90.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1 | -129.5 | -91.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.25 | -137.9 | -98.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.5 | -148.3 | -106.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.01 | -167.5 | -143.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.07125 | -151.5 | -127.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.1325 | -142.5 | -118.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.255 | -134.0 | -106.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.3775 | -129.5 | -99.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.5 | -127.5 | -96.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.625 | -127.4 | -94.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.75 | -128.9 | -94.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.875 | -131.4 | -95.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.9375 | -133.1 | -96.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1 | -134.8 | -97.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1.25 | -143.2 | -103.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1.5 | -154.2 | -112.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.01 | -172.9 | -149.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.07125 | -156.9 | -132.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.1325 | -148.4 | -124.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.255 | -139.9 | -112.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.3775 | -135.4 | -105.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.5 | -133.4 | -102.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.625 | -133.3 | -100.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.75 | -134.8 | -100.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.875 | -137.2 | -101.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.9375 | -138.5 | -102.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1 | -140.7 | -103.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1.25 | -149.1 | -109.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1.5 | -159.5 | -118.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.01 | -184.1 | -160.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.07125 | -168.1 | -144.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.1325 | -159.6 | -135.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.255 | -150.6 | -124.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.3775 | -146.1 | -117.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.5 | -144.6 | -113.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.625 | -144.1 | -111.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.75 | -145.5 | -111.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.875 | -148.0 | -113.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.9375 | -149.7 | -114.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1 | -151.5 | -115.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.25 | -159.9 | -121.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.5 | -170.8 | -130.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.01 | -206.1 | -183.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.07125 | -190.1 | -167.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.1325 | -181.6 | -158.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.255 | -172.6 | -146.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.3775 | -168.1 | -140.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.5 | -166.1 | -136.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.625 | -166.0 | -134.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.75 | -167.0 | -134.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.875 | -169.4 | -135.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.9375 | -171.2 | -136.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1 | -172.9 | -138.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.25 | -181.3 | -144.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.5 | -192.2 | -153.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.01 | -241.7 | -220.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.07125 | -225.7 | -204.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.1325 | -216.7 | -195.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.255 | -207.7 | -183.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.3775 | -202.7 | -176.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.5 | -200.7 | -172.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.625 | -200.2 | -171.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.75 | -201.6 | -170.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.875 | -204.1 | -172.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.9375 | -205.3 | -173.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1 | -207.0 | -174.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.25 | -216.0 | -181.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.5 | -226.4 | -189.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.01 | -267.6 | -247.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.07125 | -251.6 | -231.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.1325 | -243.1 | -222.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.255 | -233.6 | -210.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.3775 | -228.6 | -203.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.5 | -226.1 | -199.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.625 | -226.0 | -197.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.75 | -227.0 | -197.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.875 | -228.9 | -198.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.9375 | -230.4 | -199.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1 | -232.4 | -200.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.25 | -240.8 | -207.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.5 | -251.2 | -216.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.01 | -288.1 | -269.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.07125 | -272.6 | -253.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.1325 | -264.1 | -243.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.255 | -254.1 | -231.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.3775 | -249.1 | -224.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.5 | -246.6 | -220.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.625 | -246.0 | -218.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.75 | -247.0 | -218.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.875 | -249.4 | -219.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.9375 | -250.7 | -220.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1 | -252.4 | -221.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.25 | -260.8 | -228.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.5 | -271.2 | -237.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.01 | -320.8 | -303.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.07125 | -305.3 | -287.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.1325 | -296.3 | -277.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.255 | -286.8 | -265.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.3775 | -281.3 | -258.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.5 | -278.8 | -253.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.625 | -277.7 | -251.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.75 | -278.7 | -251.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.875 | -280.6 | -252.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.9375 | -282.1 | -253.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1 | -283.6 | -254.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.25 | -291.5 | -260.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.5 | -301.9 | -269.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.01 | -344.7 | -328.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.07125 | -329.2 | -312.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.1325 | -320.7 | -302.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.255 | -310.7 | -290.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.3775 | -305.2 | -282.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.5 | -302.2 | -278.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.625 | -301.7 | -276.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.75 | -302.1 | -275.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.875 | -304.0 | -276.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.9375 | -305.0 | -277.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1 | -307.0 | -278.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1.25 | -314.4 | -284.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1.5 | -324.7 | -293.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.01 | -377.0 | -361.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.07125 | -361.5 | -345.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.1325 | -353.5 | -336.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.255 | -343.0 | -323.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.3775 | -337.5 | -316.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.5 | -334.5 | -311.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.625 | -333.4 | -309.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.75 | -333.8 | -308.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.875 | -335.8 | -309.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.9375 | -336.7 | -310.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1 | -338.2 | -311.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.25 | -345.6 | -317.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.5 | -355.0 | -325.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | -162.1 | -137.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | -146.1 | -121.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | -137.6 | -112.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | -128.6 | -100.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.3775 | -124.1 | -94.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | -122.6 | -90.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.625 | -122.1 | -88.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.75 | -123.5 | -88.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.875 | -126.0 | -89.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.9375 | -127.8 | -90.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 1 | -129.5 | -91.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 1.25 | -138.4 | -98.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | -148.9 | -106.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.01 | -167.5 | -143.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.07125 | -151.5 | -127.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.1325 | -143.0 | -118.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.255 | -134.0 | -106.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.3775 | -130.0 | -99.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.5 | -128.0 | -96.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.625 | -127.9 | -94.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.75 | -129.4 | -94.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.875 | -131.9 | -95.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 0.9375 | -133.1 | -96.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 1 | -135.3 | -97.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 1.25 | -143.7 | -103.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.025 | 1.5 | -154.2 | -112.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.01 | -173.3 | -149.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.07125 | -157.3 | -132.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.1325 | -148.3 | -124.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.255 | -139.8 | -112.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.3775 | -135.3 | -105.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.5 | -133.3 | -102.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.625 | -133.3 | -100.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.75 | -134.8 | -100.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.875 | -137.2 | -101.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 0.9375 | -138.9 | -102.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 1 | -140.7 | -103.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 1.25 | -149.6 | -109.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.04062 | 1.5 | -160.0 | -118.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | -184.6 | -160.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | -168.6 | -144.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | -159.6 | -135.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | -151.1 | -124.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.3775 | -146.6 | -117.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | -144.6 | -113.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.625 | -144.5 | -111.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.75 | -146.0 | -111.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.875 | -148.4 | -113.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.9375 | -150.2 | -114.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 1 | -151.9 | -115.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 1.25 | -160.3 | -121.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | -170.7 | -130.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | -206.1 | -183.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | -190.6 | -167.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | -181.6 | -158.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | -172.6 | -146.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.3775 | -168.1 | -140.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | -166.1 | -136.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.625 | -166.0 | -134.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.75 | -167.5 | -134.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.875 | -169.9 | -135.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.9375 | -171.2 | -136.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 1 | -173.4 | -138.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 1.25 | -181.8 | -144.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | -192.2 | -153.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | -241.7 | -220.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | -225.7 | -204.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | -217.2 | -195.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | -207.7 | -183.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.3775 | -203.2 | -176.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | -200.7 | -172.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.625 | -200.6 | -171.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.75 | -201.6 | -170.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.875 | -204.0 | -172.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.9375 | -205.8 | -173.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 1 | -207.5 | -174.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 1.25 | -215.9 | -181.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | -226.8 | -189.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.01 | -267.6 | -247.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.07125 | -252.1 | -231.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.1325 | -243.1 | -222.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.255 | -233.6 | -210.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.3775 | -228.6 | -203.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.5 | -226.6 | -199.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.625 | -226.0 | -197.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.75 | -227.0 | -197.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.875 | -229.5 | -198.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.9375 | -230.7 | -199.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 1 | -232.4 | -200.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 1.25 | -240.8 | -207.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 1.5 | -251.3 | -216.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | -288.6 | -269.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | -273.1 | -253.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | -264.1 | -243.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | -254.6 | -231.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.3775 | -249.6 | -224.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | -247.1 | -220.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.625 | -246.5 | -218.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.75 | -247.5 | -218.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.875 | -249.4 | -219.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.9375 | -250.9 | -220.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 1 | -252.4 | -221.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 1.25 | -260.8 | -228.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | -271.2 | -237.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | -320.8 | -303.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | -305.3 | -287.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | -296.8 | -277.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | -286.8 | -265.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.3775 | -281.8 | -258.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | -278.8 | -253.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.625 | -278.2 | -251.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.75 | -279.2 | -251.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.875 | -281.1 | -252.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.9375 | -282.6 | -253.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 1 | -284.1 | -254.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 1.25 | -291.9 | -260.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | -302.3 | -269.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.01 | -344.7 | -328.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.07125 | -329.7 | -312.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.1325 | -320.7 | -302.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.255 | -310.7 | -290.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.3775 | -305.2 | -282.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.5 | -302.7 | -278.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.625 | -301.7 | -276.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.75 | -302.6 | -275.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.875 | -304.1 | -276.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.9375 | -305.8 | -277.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 1 | -307.0 | -278.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 1.25 | -314.9 | -284.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 1.5 | -324.8 | -293.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | -377.4 | -361.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | -361.9 | -345.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | -353.9 | -336.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | -343.4 | -323.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.3775 | -337.9 | -316.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | -334.9 | -311.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.625 | -333.9 | -309.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.75 | -334.3 | -308.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.875 | -335.8 | -309.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.9375 | -337.0 | -310.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 1 | -338.7 | -311.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 1.25 | -346.1 | -317.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | -355.5 | -325.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.01 | -157.7 | -137.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.07125 | -141.7 | -121.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.1325 | -133.2 | -112.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.255 | -124.2 | -100.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.3775 | -119.2 | -94.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.5 | -116.7 | -90.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.625 | -116.7 | -88.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.75 | -117.6 | -88.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.875 | -119.6 | -89.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.9375 | -121.0 | -90.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 1 | -122.5 | -91.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 1.25 | -130.9 | -98.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 1.5 | -140.8 | -106.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.01 | -163.1 | -143.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.07125 | -147.1 | -127.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.1325 | -138.6 | -118.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.255 | -129.6 | -106.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.3775 | -124.6 | -99.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.5 | -122.6 | -96.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.625 | -122.0 | -94.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.75 | -123.0 | -94.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.875 | -125.0 | -95.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 0.9375 | -126.4 | -96.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 1 | -128.4 | -97.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 1.25 | -136.3 | -103.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.025 | 1.5 | -146.3 | -112.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.01 | -168.9 | -149.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.07125 | -152.9 | -132.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.1325 | -144.4 | -124.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.255 | -135.4 | -112.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.3775 | -130.4 | -105.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.5 | -127.9 | -102.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.625 | -127.4 | -100.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.75 | -128.8 | -100.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.875 | -130.8 | -101.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 0.9375 | -132.3 | -102.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 1 | -133.7 | -103.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 1.25 | -142.1 | -109.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.04062 | 1.5 | -152.0 | -118.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.01 | -180.2 | -160.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.07125 | -164.2 | -144.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.1325 | -155.2 | -135.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.255 | -146.2 | -124.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.3775 | -141.2 | -117.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.5 | -139.2 | -113.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.625 | -138.6 | -111.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.75 | -139.6 | -111.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.875 | -142.1 | -113.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.9375 | -143.3 | -114.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 1 | -145.0 | -115.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 1.25 | -152.9 | -121.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 1.5 | -162.8 | -130.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.01 | -202.1 | -183.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.07125 | -186.1 | -167.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.1325 | -177.1 | -158.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.255 | -168.1 | -146.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.3775 | -163.1 | -140.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.5 | -160.6 | -136.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.625 | -160.1 | -134.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.75 | -161.0 | -134.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.875 | -163.5 | -135.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.9375 | -164.7 | -136.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 1 | -166.4 | -138.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 1.25 | -174.3 | -144.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 1.5 | -184.7 | -153.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.01 | -237.3 | -220.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.07125 | -221.8 | -204.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.1325 | -212.8 | -195.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.255 | -203.3 | -183.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.3775 | -197.8 | -176.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.5 | -195.3 | -172.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.625 | -194.8 | -171.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.75 | -195.7 | -170.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.875 | -197.7 | -172.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.9375 | -199.1 | -173.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 1 | -200.6 | -174.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 1.25 | -209.0 | -181.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 1.5 | -218.9 | -189.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.01 | -263.7 | -247.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.07125 | -247.7 | -231.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.1325 | -239.2 | -222.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.255 | -229.2 | -210.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.3775 | -223.7 | -203.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.5 | -221.2 | -199.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.625 | -220.1 | -197.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.75 | -221.1 | -197.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.875 | -223.0 | -198.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.9375 | -224.5 | -199.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 1 | -226.0 | -200.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 1.25 | -233.9 | -207.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 1.5 | -243.8 | -216.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.01 | -284.7 | -269.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.07125 | -268.7 | -253.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.1325 | -260.2 | -243.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.255 | -250.2 | -231.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.3775 | -244.7 | -224.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.5 | -241.7 | -220.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.625 | -240.6 | -218.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.75 | -241.5 | -218.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.875 | -243.5 | -219.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.9375 | -244.5 | -220.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 1 | -245.9 | -221.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 1.25 | -253.8 | -228.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 1.5 | -263.7 | -237.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.01 | -316.9 | -303.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.07125 | -301.4 | -287.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.1325 | -292.9 | -277.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.255 | -282.4 | -265.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.3775 | -276.9 | -258.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.5 | -273.9 | -253.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.625 | -272.8 | -251.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.75 | -273.3 | -251.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.875 | -275.2 | -252.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.9375 | -276.2 | -253.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 1 | -277.6 | -254.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 1.25 | -285.0 | -260.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 1.5 | -294.9 | -269.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.01 | -341.3 | -328.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.07125 | -325.8 | -312.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.1325 | -317.3 | -302.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.255 | -306.8 | -290.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.3775 | -300.8 | -282.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.5 | -297.8 | -278.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.625 | -296.7 | -276.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.75 | -297.2 | -275.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.875 | -298.6 | -276.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.9375 | -299.8 | -277.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 1 | -301.1 | -278.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 1.25 | -308.4 | -284.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 1.5 | -317.8 | -293.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.01 | -374.0 | -361.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.07125 | -358.5 | -345.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.1325 | -350.0 | -336.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.255 | -339.5 | -323.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.3775 | -334.0 | -316.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.5 | -330.5 | -311.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.625 | -329.0 | -309.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.75 | -329.4 | -308.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.875 | -330.8 | -309.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.9375 | -331.5 | -310.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 1 | -332.7 | -311.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 1.25 | -339.6 | -317.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 1.5 | -349.0 | -325.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 162.1 | 162.6 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.255 | 128.9 | 129.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 122.7 | 123.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.75 | 123.9 | 124.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1 | 130.0 | 130.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 148.9 | 149.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.01 | 206.5 | 207.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.255 | 172.9 | 173.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.5 | 166.7 | 166.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.75 | 167.8 | 167.8 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1 | 173.5 | 174.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1.5 | 192.9 | 192.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.01 | 242.2 | 242.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.255 | 208.0 | 208.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.5 | 201.3 | 201.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.75 | 202.0 | 202.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1 | 207.7 | 208.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1.5 | 227.1 | 227.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 289.1 | 289.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.255 | 254.9 | 254.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 247.2 | 247.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.75 | 247.9 | 247.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1 | 253.0 | 253.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 271.4 | 271.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.01 | 345.2 | 345.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.255 | 311.0 | 311.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.5 | 302.9 | 303.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.75 | 302.5 | 303.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1 | 307.2 | 307.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1.5 | 325.0 | 325.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 377.4 | 377.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.255 | 343.8 | 344.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 335.1 | 335.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.75 | 334.7 | 335.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1 | 338.8 | 339.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 355.6 | 356.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 162.6 | 162.6 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 129.4 | 129.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 123.2 | 123.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.75 | 124.4 | 124.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1 | 130.0 | 130.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 149.4 | 149.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 207.0 | 207.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 173.3 | 173.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 166.6 | 166.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.75 | 167.8 | 167.8 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 174.0 | 174.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 192.8 | 192.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 242.2 | 242.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 208.5 | 208.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 201.3 | 201.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.75 | 202.5 | 202.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 1 | 208.1 | 208.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 227.0 | 227.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 289.1 | 289.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 254.9 | 254.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 247.7 | 247.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.75 | 247.9 | 247.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1 | 253.1 | 253.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 271.9 | 271.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.01 | 345.7 | 345.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.255 | 311.5 | 311.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.5 | 303.3 | 303.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.75 | 303.0 | 303.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 1 | 307.7 | 307.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 1.5 | 325.5 | 325.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 377.9 | 377.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 344.2 | 344.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 335.5 | 335.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.75 | 335.2 | 335.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1 | 339.3 | 339.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 356.1 | 356.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.01 | 158.2 | 162.6 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.255 | 124.5 | 129.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.5 | 117.3 | 123.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.75 | 118.0 | 124.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1 | 123.1 | 130.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1.5 | 141.5 | 149.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.01 | 202.6 | 207.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.255 | 168.5 | 173.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.5 | 161.3 | 166.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.75 | 162.0 | 167.8 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 1 | 167.1 | 174.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 1.5 | 185.0 | 192.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.01 | 237.8 | 242.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.255 | 203.6 | 208.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.5 | 195.9 | 201.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.75 | 196.1 | 202.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 1 | 201.3 | 208.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 1.5 | 219.6 | 227.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.01 | 285.2 | 289.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.255 | 250.5 | 254.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.5 | 242.3 | 247.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.75 | 242.0 | 247.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1 | 246.7 | 253.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1.5 | 264.5 | 271.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.01 | 341.8 | 345.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.255 | 307.1 | 311.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.5 | 298.5 | 303.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.75 | 297.6 | 303.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 1 | 301.8 | 307.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 1.5 | 318.6 | 325.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.01 | 374.5 | 377.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.255 | 340.3 | 344.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.5 | 331.2 | 335.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.75 | 329.8 | 335.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1 | 333.4 | 339.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1.5 | 349.7 | 356.1 | glitch |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 90.3 | 135.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 101.3 | 146.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 111.8 | 156.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 132.8 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 169.3 | 214.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 221.4 | 271.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 285.2 | 343.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 321.0 | 388.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 72.3 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 83.3 | 120.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 93.8 | 131.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 114.8 | 152.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 151.3 | 189.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 201.8 | 246.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 264.6 | 318.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 300.0 | 362.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 62.0 | 90.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 73.0 | 101.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 83.5 | 112.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 104.0 | 133.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 140.0 | 170.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 189.5 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 250.5 | 296.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 285.4 | 340.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 48.8 | 70.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 59.8 | 81.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 70.3 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 91.3 | 113.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 126.3 | 149.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 174.4 | 202.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 233.9 | 270.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 268.4 | 312.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 35.6 | 55.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 46.6 | 66.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 57.1 | 76.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 77.7 | 97.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 112.2 | 132.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 159.2 | 182.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 217.3 | 246.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 251.9 | 286.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | 30.3 | 49.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 40.8 | 60.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 51.3 | 70.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 71.8 | 90.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 106.3 | 125.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 152.8 | 174.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 210.0 | 236.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 244.1 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | 28.8 | 47.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 39.8 | 58.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 50.3 | 68.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 70.3 | 89.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 104.3 | 123.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 150.8 | 172.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 207.5 | 233.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 241.2 | 270.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 34.7 | 52.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 45.7 | 63.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 55.7 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 75.7 | 93.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 109.7 | 128.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 155.7 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 211.4 | 235.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 244.7 | 271.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 90.3 | 135.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 101.3 | 146.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 111.8 | 156.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 132.8 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 169.3 | 214.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 221.9 | 271.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 285.2 | 343.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 321.0 | 388.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 72.3 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 83.3 | 120.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 93.8 | 131.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 114.8 | 152.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 151.3 | 189.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 201.8 | 246.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 264.6 | 318.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 300.5 | 362.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 62.0 | 90.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 73.0 | 101.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 83.5 | 112.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 104.0 | 133.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 140.0 | 170.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 189.5 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 250.5 | 296.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 285.9 | 340.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 48.8 | 70.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 59.8 | 81.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 70.3 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 91.3 | 113.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 126.3 | 149.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 174.4 | 202.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 234.4 | 270.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 268.9 | 312.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 35.6 | 55.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 46.6 | 66.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 57.1 | 76.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 77.7 | 97.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 112.2 | 132.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 159.2 | 182.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 217.8 | 246.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 251.9 | 286.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | 30.3 | 49.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 40.8 | 60.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 51.3 | 70.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 71.8 | 90.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 106.3 | 125.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 152.8 | 174.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 210.0 | 236.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 244.1 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | 28.8 | 47.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 39.8 | 58.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 50.3 | 68.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 70.3 | 89.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 104.3 | 123.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 150.8 | 172.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 207.5 | 233.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 241.2 | 270.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 34.7 | 52.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 45.7 | 63.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 55.7 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 75.7 | 93.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 109.7 | 128.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 155.7 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 211.4 | 235.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 245.2 | 271.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 90.3 | 135.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 101.3 | 146.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 111.8 | 156.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 132.8 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 169.3 | 214.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 221.9 | 271.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 285.2 | 343.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 321.0 | 388.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 72.8 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 83.3 | 120.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 93.8 | 131.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 114.8 | 152.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 151.3 | 189.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 201.8 | 246.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 264.6 | 318.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 300.5 | 362.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 62.0 | 90.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 73.0 | 101.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 83.5 | 112.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 104.0 | 133.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 140.0 | 170.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 189.5 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 250.5 | 296.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 285.9 | 340.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 48.8 | 70.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 59.8 | 81.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 70.3 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 91.3 | 113.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 126.3 | 149.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 174.4 | 202.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 234.4 | 270.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 268.9 | 312.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 35.6 | 55.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 46.6 | 66.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 57.1 | 76.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 77.7 | 97.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 112.2 | 132.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 159.2 | 182.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 217.8 | 246.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 251.9 | 286.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | 30.3 | 49.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 40.8 | 60.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 51.3 | 70.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 71.8 | 90.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 106.3 | 125.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 152.8 | 174.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 210.0 | 236.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 244.1 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 28.8 | 47.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 39.8 | 58.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 50.3 | 68.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 70.3 | 89.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 104.3 | 123.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 150.8 | 172.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 207.5 | 233.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 241.2 | 270.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 34.7 | 52.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 45.7 | 63.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 55.7 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 75.7 | 93.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 109.7 | 128.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 155.7 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 211.4 | 235.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 244.7 | 271.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 90.3 | 135.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 101.3 | 146.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 111.8 | 156.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 132.8 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 169.3 | 214.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 221.9 | 271.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 285.2 | 343.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 321.0 | 388.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 72.8 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 83.3 | 120.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 94.3 | 131.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 114.8 | 152.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 151.3 | 189.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 201.8 | 246.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 264.6 | 318.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 300.5 | 362.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 62.0 | 90.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 73.0 | 101.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 83.5 | 112.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 104.0 | 133.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 140.0 | 170.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 189.5 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 250.5 | 296.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 285.9 | 340.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 48.8 | 70.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 59.8 | 81.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 70.3 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 91.3 | 113.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 126.3 | 149.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 174.4 | 202.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 234.4 | 270.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 268.9 | 312.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 35.6 | 55.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 46.6 | 66.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 57.1 | 76.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 77.7 | 97.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 112.2 | 132.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 159.2 | 182.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 217.8 | 246.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 251.9 | 286.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | 30.3 | 49.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 40.8 | 60.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 51.3 | 70.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 71.8 | 90.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 106.3 | 125.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 152.8 | 174.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 210.0 | 236.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 244.1 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 28.8 | 47.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 39.8 | 58.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 50.3 | 68.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 70.3 | 89.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 104.3 | 123.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 150.8 | 172.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 207.5 | 233.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 241.2 | 270.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 34.7 | 52.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 45.7 | 63.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 55.7 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 75.7 | 93.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 109.7 | 128.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 155.7 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 211.4 | 235.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 244.7 | 271.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 189.0 | 207.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 199.5 | 217.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 210.5 | 229.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 235.0 | 253.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 286.0 | 304.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 389.0 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 568.7 | 588.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 713.4 | 733.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 168.0 | 184.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 178.0 | 194.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 189.5 | 206.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 214.0 | 230.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 265.0 | 281.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 368.5 | 384.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 547.4 | 564.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 691.4 | 709.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 150.4 | 165.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 160.4 | 176.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 171.9 | 187.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 196.4 | 211.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 247.4 | 262.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 350.9 | 366.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 528.8 | 545.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 673.3 | 690.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 122.6 | 137.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 132.6 | 147.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 144.1 | 158.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 168.6 | 183.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 219.6 | 234.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 322.6 | 337.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 500.5 | 516.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 645.0 | 661.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 85.9 | 99.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 95.9 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 107.4 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 131.4 | 145.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 182.9 | 196.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 285.5 | 299.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 462.9 | 477.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 607.4 | 623.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | 61.0 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 71.0 | 84.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 82.5 | 95.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 107.0 | 119.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 158.0 | 171.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 260.6 | 273.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 437.0 | 451.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 581.5 | 596.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | 43.0 | 55.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | 53.5 | 65.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 65.0 | 77.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 89.5 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 141.0 | 153.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 242.5 | 255.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 418.2 | 431.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 562.8 | 577.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 20.0 | 31.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | 30.5 | 42.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 42.5 | 54.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 67.0 | 78.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 118.5 | 130.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 220.0 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 394.5 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 538.5 | 552.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 189.0 | 207.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 199.0 | 217.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 210.5 | 229.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 235.0 | 253.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 285.5 | 304.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 389.0 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 568.7 | 588.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 713.4 | 733.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 168.0 | 184.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 178.0 | 194.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 189.5 | 206.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 213.5 | 230.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 264.5 | 281.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 368.0 | 384.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 546.9 | 564.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 691.4 | 709.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 150.4 | 165.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 160.4 | 176.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 171.9 | 187.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 195.9 | 211.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 246.9 | 262.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 350.4 | 366.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 528.8 | 545.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 672.9 | 690.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 122.6 | 137.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 132.6 | 147.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 144.1 | 158.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 168.1 | 183.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 219.1 | 234.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 322.6 | 337.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 500.5 | 516.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 645.0 | 661.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 85.9 | 99.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 95.9 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 107.4 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 131.4 | 145.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 182.9 | 196.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 285.5 | 299.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 462.4 | 477.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 607.4 | 623.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | 61.0 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 71.0 | 84.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 82.5 | 95.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 107.0 | 119.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 158.0 | 171.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 260.1 | 273.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 436.7 | 451.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 581.1 | 596.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | 43.0 | 55.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | 53.5 | 65.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 65.0 | 77.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 89.5 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 140.5 | 153.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 242.5 | 255.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 418.0 | 431.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 562.4 | 577.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 20.0 | 31.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | 30.5 | 42.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 42.0 | 54.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 67.0 | 78.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 118.5 | 130.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 220.0 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 394.5 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 538.0 | 552.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 189.5 | 207.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 199.5 | 217.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 211.0 | 229.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 235.0 | 253.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 286.0 | 304.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 389.5 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 568.8 | 588.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 713.4 | 733.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 168.0 | 184.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 178.5 | 194.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 190.0 | 206.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 214.0 | 230.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 265.0 | 281.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 368.5 | 384.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 547.4 | 564.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 691.9 | 709.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 150.4 | 165.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 160.9 | 176.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 171.9 | 187.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 196.4 | 211.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 247.4 | 262.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 350.9 | 366.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 529.3 | 545.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 673.3 | 690.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 122.6 | 137.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 133.1 | 147.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 144.1 | 158.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 168.6 | 183.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 219.6 | 234.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 323.1 | 337.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 501.0 | 516.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 645.5 | 661.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 85.9 | 99.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 95.9 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 107.4 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 131.9 | 145.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 182.9 | 196.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 286.0 | 299.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 462.9 | 477.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 607.4 | 623.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | 61.0 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 71.5 | 84.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 82.5 | 95.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 107.0 | 119.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 158.5 | 171.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 260.6 | 273.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 437.3 | 451.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 581.5 | 596.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 43.0 | 55.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | 53.5 | 65.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 65.0 | 77.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 89.5 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 141.0 | 153.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 242.5 | 255.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 418.2 | 431.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 562.8 | 577.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 20.0 | 31.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | 30.5 | 42.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 42.5 | 54.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 67.5 | 78.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 119.0 | 130.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 220.0 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 394.7 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 538.8 | 552.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 189.0 | 207.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 199.5 | 217.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 211.0 | 229.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 235.0 | 253.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 286.0 | 304.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 389.0 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 568.7 | 588.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 713.4 | 733.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 168.0 | 184.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 178.5 | 194.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 189.5 | 206.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 214.0 | 230.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 265.0 | 281.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 368.5 | 384.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 547.4 | 564.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 691.9 | 709.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 150.4 | 165.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 160.4 | 176.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 171.9 | 187.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 196.4 | 211.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 247.4 | 262.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 350.9 | 366.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 528.8 | 545.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 673.3 | 690.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 122.6 | 137.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 133.1 | 147.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 144.1 | 158.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 168.6 | 183.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 219.6 | 234.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 323.1 | 337.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 501.0 | 516.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 645.0 | 661.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 85.9 | 99.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 95.9 | 109.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 107.4 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 131.9 | 145.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 182.9 | 196.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 286.0 | 299.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 462.9 | 477.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 607.4 | 623.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | 61.0 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 71.0 | 84.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 82.5 | 95.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 107.0 | 119.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 158.5 | 171.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 260.6 | 273.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 437.0 | 451.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 581.5 | 596.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 43.0 | 55.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | 53.5 | 65.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 65.0 | 77.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 89.5 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 141.0 | 153.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 242.5 | 255.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 418.2 | 431.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 562.3 | 577.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 20.0 | 31.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | 30.5 | 42.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 42.5 | 54.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 67.0 | 78.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 118.5 | 130.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 220.0 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 394.5 | 407.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 538.5 | 552.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 117.2 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 135.7 | 181.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 186.2 | 232.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 238.5 | 287.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1 | 310.1 | 364.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 356.6 | 416.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 99.1 | 137.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 117.6 | 155.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 168.1 | 206.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 219.5 | 261.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 290.5 | 339.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 337.1 | 391.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 75.7 | 98.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 94.2 | 116.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 144.2 | 166.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 195.4 | 220.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1 | 264.2 | 293.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 309.0 | 343.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 62.0 | 82.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 80.5 | 100.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 131.0 | 150.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 181.8 | 203.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1 | 250.0 | 274.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 294.7 | 321.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.01 | 54.7 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 73.2 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.255 | 123.7 | 142.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.5 | 175.0 | 195.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1 | 242.7 | 265.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1.5 | 286.8 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 60.5 | 78.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 78.5 | 97.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 129.0 | 147.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 180.4 | 199.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1 | 248.5 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 292.2 | 315.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 112.8 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 131.3 | 181.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 180.8 | 232.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 230.8 | 287.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1 | 298.8 | 364.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 341.9 | 416.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 94.7 | 137.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 112.7 | 155.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 162.2 | 206.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 211.7 | 261.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 279.3 | 339.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 322.4 | 391.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 71.8 | 98.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 90.3 | 116.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 139.3 | 166.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 188.6 | 220.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1 | 253.9 | 293.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 295.7 | 343.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 59.1 | 82.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 77.6 | 100.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 127.1 | 150.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 176.1 | 203.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1 | 241.2 | 274.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 283.3 | 321.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.01 | 52.7 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 71.2 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.255 | 120.2 | 142.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.5 | 170.1 | 195.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1 | 235.4 | 265.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1.5 | 277.6 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 58.6 | 78.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 77.1 | 97.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 126.1 | 147.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 175.9 | 199.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1 | 241.7 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 284.0 | 315.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 117.7 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 135.7 | 181.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 186.7 | 232.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 238.7 | 287.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 310.5 | 364.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 356.9 | 416.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 99.1 | 137.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 117.6 | 155.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 168.1 | 206.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 220.0 | 261.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 291.0 | 339.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 337.1 | 391.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 75.7 | 98.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 94.2 | 116.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 144.2 | 166.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 195.4 | 220.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 264.6 | 293.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 309.4 | 343.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 62.0 | 82.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 80.5 | 100.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 131.0 | 150.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 182.3 | 203.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 250.5 | 274.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 294.6 | 321.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 55.2 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 73.7 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 123.7 | 142.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 175.3 | 195.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 243.2 | 265.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 287.0 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 60.5 | 78.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 79.0 | 97.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 129.0 | 147.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 180.7 | 199.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 248.5 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 292.4 | 315.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 113.3 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 131.3 | 181.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 180.8 | 232.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 230.8 | 287.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 298.8 | 364.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 341.9 | 416.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 94.7 | 137.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 113.2 | 155.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 162.2 | 206.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 212.1 | 261.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 279.8 | 339.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 322.5 | 391.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 72.3 | 98.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 90.8 | 116.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 139.8 | 166.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 188.6 | 220.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 254.4 | 293.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 296.2 | 343.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 59.6 | 82.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 78.1 | 100.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 127.1 | 150.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 176.4 | 203.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 241.7 | 274.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 283.5 | 321.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 53.2 | 74.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 71.2 | 92.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 120.7 | 142.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 170.2 | 195.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 235.8 | 265.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 278.0 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 59.1 | 78.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 77.1 | 97.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 126.1 | 147.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 176.4 | 199.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 242.2 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 284.0 | 315.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 244.1 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 267.6 | 296.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 334.6 | 363.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 423.5 | 452.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1 | 586.3 | 619.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 723.6 | 760.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 222.7 | 249.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 246.2 | 273.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 313.2 | 340.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 402.0 | 429.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 564.3 | 595.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 701.6 | 737.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 179.2 | 202.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 203.2 | 226.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 270.2 | 293.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 359.0 | 382.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1 | 521.8 | 548.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 659.6 | 690.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 144.5 | 164.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 168.0 | 188.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 235.0 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 324.4 | 344.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1 | 487.7 | 511.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 626.5 | 653.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.01 | 104.5 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 128.0 | 145.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.255 | 195.0 | 212.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.5 | 283.8 | 301.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1 | 447.6 | 467.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1.5 | 586.9 | 609.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 84.0 | 98.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 108.0 | 123.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 175.0 | 190.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 263.3 | 279.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1 | 426.6 | 445.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 565.9 | 586.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 252.9 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 276.9 | 296.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 343.4 | 363.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 432.6 | 452.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1 | 598.6 | 619.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 740.0 | 760.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 231.9 | 249.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 255.9 | 273.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 322.4 | 340.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 411.6 | 429.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 577.6 | 595.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 718.5 | 737.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 187.0 | 202.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 210.5 | 226.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 277.5 | 293.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 366.8 | 382.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1 | 532.7 | 548.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 674.0 | 690.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 149.9 | 164.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 173.9 | 188.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 240.9 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 330.2 | 344.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1 | 496.5 | 511.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 638.4 | 653.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.01 | 108.4 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 131.9 | 145.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.255 | 198.9 | 212.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.5 | 287.7 | 301.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1 | 454.0 | 467.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1.5 | 595.8 | 609.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 86.4 | 98.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 110.9 | 123.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 177.9 | 190.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 266.8 | 279.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1 | 432.1 | 445.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 573.8 | 586.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 245.6 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 269.6 | 296.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 336.1 | 363.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 425.3 | 452.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 587.7 | 619.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 725.2 | 760.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 223.6 | 249.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 247.6 | 273.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 314.6 | 340.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 403.5 | 429.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 565.8 | 595.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 703.1 | 737.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 180.7 | 202.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 204.7 | 226.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 271.7 | 293.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 360.5 | 382.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 523.3 | 548.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 661.1 | 690.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 146.0 | 164.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 169.5 | 188.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 236.5 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 325.8 | 344.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 489.1 | 511.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 628.0 | 653.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 106.0 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 129.5 | 145.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 196.5 | 212.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 285.3 | 301.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 449.1 | 467.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 587.9 | 609.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 85.0 | 98.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 109.5 | 123.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 176.5 | 190.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 264.8 | 279.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 428.1 | 445.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 567.3 | 586.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 253.9 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 277.9 | 296.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 344.4 | 363.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 433.6 | 452.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 599.5 | 619.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 741.0 | 760.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 232.9 | 249.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 256.9 | 273.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 323.4 | 340.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 412.6 | 429.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 578.5 | 595.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 719.5 | 737.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 187.5 | 202.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 211.5 | 226.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 278.5 | 293.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 367.8 | 382.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 533.6 | 548.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 675.0 | 690.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 150.9 | 164.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 174.9 | 188.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 241.9 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 331.2 | 344.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 497.5 | 511.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 638.8 | 653.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 108.9 | 121.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 132.9 | 145.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 199.9 | 212.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 288.7 | 301.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 455.0 | 467.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 596.8 | 609.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 87.4 | 98.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 111.4 | 123.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 178.9 | 190.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 267.4 | 279.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 433.0 | 445.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 574.6 | 586.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.01 | 256.8 | 275.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.07125 | 278.8 | 297.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.1325 | 294.8 | 313.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.255 | 316.3 | 334.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.5 | 339.8 | 358.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.75 | 353.3 | 371.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1 | 360.8 | 379.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1.5 | 366.8 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.01 | 235.8 | 252.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.07125 | 257.8 | 274.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.1325 | 273.8 | 290.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.255 | 294.8 | 311.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.5 | 318.8 | 335.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.75 | 332.3 | 348.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1 | 339.8 | 356.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1.5 | 345.8 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.01 | 218.3 | 234.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.07125 | 240.3 | 255.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.1325 | 256.3 | 272.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.255 | 277.8 | 293.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.5 | 301.3 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.75 | 314.7 | 330.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 1 | 322.2 | 338.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 1.5 | 328.2 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.01 | 190.9 | 205.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.07125 | 212.4 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.1325 | 228.9 | 243.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.255 | 249.9 | 264.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.5 | 273.4 | 288.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.75 | 286.9 | 301.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1 | 294.9 | 309.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1.5 | 300.3 | 353.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.01 | 170.9 | 184.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.07125 | 192.4 | 206.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.1325 | 208.4 | 222.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.255 | 229.4 | 243.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.5 | 253.4 | 267.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.75 | 266.4 | 280.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 1 | 274.4 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 1.5 | 280.4 | 338.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.01 | 154.8 | 168.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.07125 | 176.3 | 190.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.1325 | 192.3 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.255 | 213.3 | 227.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.5 | 237.3 | 251.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.75 | 250.8 | 264.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1 | 258.3 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1.5 | 264.2 | 328.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.01 | 129.9 | 142.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.07125 | 151.9 | 164.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.1325 | 167.9 | 180.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.255 | 188.9 | 201.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.5 | 212.9 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.75 | 226.4 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 1 | 233.9 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 1.5 | 239.3 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.01 | 112.8 | 124.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.07125 | 134.3 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.1325 | 150.8 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.255 | 171.8 | 184.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.5 | 195.8 | 208.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.75 | 209.3 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1 | 216.8 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1.5 | 222.3 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.01 | 90.8 | 102.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.07125 | 112.3 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.1325 | 128.8 | 140.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.255 | 150.3 | 161.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.5 | 174.3 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.75 | 187.8 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1 | 195.8 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1.5 | 201.3 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.01 | 257.3 | 275.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.07125 | 278.8 | 297.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.1325 | 295.3 | 313.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.255 | 316.3 | 334.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.5 | 339.8 | 358.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.75 | 353.3 | 371.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 1 | 361.3 | 379.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 1.5 | 366.7 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.01 | 236.3 | 252.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 257.8 | 274.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 274.3 | 290.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.255 | 295.3 | 311.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.5 | 318.8 | 335.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.75 | 332.3 | 348.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 1 | 340.3 | 356.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 1.5 | 345.7 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 0.01 | 218.8 | 234.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 240.3 | 255.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 256.8 | 272.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 0.255 | 277.8 | 293.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 0.5 | 301.3 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 0.75 | 314.7 | 330.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 1 | 322.7 | 338.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.1325 | 1.5 | 328.2 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.01 | 190.9 | 205.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.07125 | 212.9 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.1325 | 228.9 | 243.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.255 | 249.9 | 264.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.5 | 273.9 | 288.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.75 | 286.9 | 301.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 1 | 294.9 | 309.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 1.5 | 300.4 | 353.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 0.01 | 170.9 | 184.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 0.07125 | 192.4 | 206.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 0.1325 | 208.9 | 222.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 0.255 | 229.9 | 243.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 0.5 | 253.4 | 267.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 0.75 | 266.9 | 280.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 1 | 274.4 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.3775 | 1.5 | 280.3 | 338.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.01 | 154.8 | 168.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.07125 | 176.3 | 190.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.1325 | 192.8 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.255 | 213.3 | 227.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.5 | 237.3 | 251.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.75 | 250.8 | 264.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 1 | 258.3 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 1.5 | 264.2 | 328.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 0.01 | 130.4 | 142.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 0.07125 | 151.9 | 164.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 0.1325 | 168.4 | 180.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 0.255 | 188.9 | 201.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 0.5 | 212.9 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 0.75 | 226.4 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 1 | 233.9 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.75 | 1.5 | 239.8 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.01 | 112.8 | 124.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.07125 | 134.3 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.1325 | 150.8 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.255 | 171.8 | 184.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.5 | 195.8 | 208.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.75 | 209.3 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 1 | 216.8 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 1.5 | 222.8 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.01 | 90.8 | 102.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.07125 | 112.8 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.1325 | 128.8 | 140.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.255 | 150.3 | 161.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.5 | 174.3 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.75 | 187.8 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 1 | 195.8 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 1.5 | 201.3 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.01 | 105.5 | 275.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.07125 | 126.5 | 297.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.1325 | 147.5 | 313.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.255 | 187.0 | 334.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.5 | 245.5 | 358.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.75 | 288.2 | 371.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1 | 319.9 | 379.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1.5 | 364.2 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.01 | 87.9 | 252.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.07125 | 108.4 | 274.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.1325 | 129.4 | 290.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.255 | 168.9 | 311.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.5 | 226.4 | 335.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.75 | 267.6 | 348.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1 | 299.2 | 356.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1.5 | 343.6 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.01 | 77.6 | 234.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.07125 | 98.6 | 255.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.1325 | 119.1 | 272.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.255 | 158.1 | 293.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.5 | 214.1 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.75 | 254.8 | 330.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 1 | 285.4 | 338.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 1.5 | 329.2 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.01 | 65.4 | 205.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.07125 | 86.4 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.1325 | 107.4 | 243.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.255 | 145.4 | 264.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.5 | 199.9 | 288.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.75 | 239.5 | 301.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1 | 269.7 | 309.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1.5 | 312.4 | 353.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.01 | 58.1 | 184.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.07125 | 78.6 | 206.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.1325 | 99.6 | 222.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.255 | 137.6 | 243.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.5 | 191.6 | 267.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.75 | 230.2 | 280.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 1 | 260.3 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 1.5 | 302.5 | 338.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.01 | 53.2 | 168.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.07125 | 73.7 | 190.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.1325 | 94.7 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.255 | 132.7 | 227.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.5 | 186.2 | 251.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.75 | 224.3 | 264.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1 | 253.9 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1.5 | 296.1 | 328.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.01 | 47.9 | 142.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.07125 | 68.9 | 164.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.1325 | 89.9 | 180.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.255 | 127.4 | 201.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.5 | 180.4 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.75 | 218.4 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 1 | 247.0 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 1.5 | 289.2 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.01 | 47.4 | 124.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.07125 | 67.9 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.1325 | 88.9 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.255 | 126.4 | 184.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.5 | 179.4 | 208.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.75 | 216.9 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1 | 245.5 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1.5 | 286.7 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.01 | 53.7 | 102.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.07125 | 74.2 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.1325 | 95.2 | 140.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.255 | 132.7 | 161.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.5 | 185.7 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.75 | 222.8 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1 | 250.9 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1.5 | 291.5 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.01 | 105.5 | 275.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.07125 | 126.5 | 297.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.1325 | 147.5 | 313.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.255 | 187.0 | 334.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.5 | 245.5 | 358.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.75 | 287.7 | 371.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 1 | 319.4 | 379.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 1.5 | 363.7 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.01 | 87.4 | 252.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 108.4 | 274.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 129.4 | 290.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.255 | 168.9 | 311.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.5 | 225.9 | 335.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.75 | 267.6 | 348.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 1 | 298.7 | 356.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 1.5 | 343.1 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 0.01 | 77.6 | 234.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 98.1 | 255.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 119.1 | 272.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 0.255 | 158.1 | 293.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 0.5 | 213.6 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 0.75 | 254.3 | 330.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 1 | 285.4 | 338.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.1325 | 1.5 | 328.7 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.01 | 65.4 | 205.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.07125 | 85.9 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.1325 | 106.9 | 243.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.255 | 144.9 | 264.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.5 | 199.4 | 288.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.75 | 239.0 | 301.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 1 | 269.2 | 309.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 1.5 | 312.4 | 353.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 0.01 | 58.1 | 184.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 0.07125 | 78.6 | 206.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 0.1325 | 99.6 | 222.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 0.255 | 137.6 | 243.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 0.5 | 191.1 | 267.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 0.75 | 230.2 | 280.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 1 | 259.8 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.3775 | 1.5 | 302.5 | 338.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.01 | 52.7 | 168.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.07125 | 73.7 | 190.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.1325 | 94.7 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.255 | 132.2 | 227.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.5 | 185.7 | 251.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.75 | 224.3 | 264.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 1 | 253.4 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 1.5 | 296.1 | 328.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 0.01 | 47.9 | 142.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 0.07125 | 68.9 | 164.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 0.1325 | 89.4 | 180.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 0.255 | 127.4 | 201.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 0.5 | 180.4 | 225.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 0.75 | 217.9 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 1 | 247.0 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.75 | 1.5 | 288.7 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.01 | 47.4 | 124.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.07125 | 67.9 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.1325 | 88.9 | 163.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.255 | 126.4 | 184.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.5 | 179.4 | 208.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.75 | 216.4 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 1 | 245.0 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 1.5 | 286.2 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.01 | 53.7 | 102.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.07125 | 74.2 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.1325 | 94.7 | 140.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.255 | 132.2 | 161.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.5 | 185.2 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.75 | 222.3 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 1 | 250.9 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 1.5 | 291.0 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.01 | 197.8 | 216.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.07125 | 220.8 | 239.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.1325 | 242.3 | 265.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.255 | 286.8 | 317.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.5 | 374.3 | 396.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.75 | 455.5 | 475.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1 | 528.8 | 549.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1.5 | 658.4 | 679.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.01 | 176.3 | 193.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.07125 | 199.3 | 216.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.1325 | 221.3 | 240.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.255 | 265.3 | 291.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.5 | 353.3 | 371.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.75 | 434.6 | 452.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1 | 507.4 | 525.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1.5 | 636.5 | 655.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.01 | 158.7 | 174.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.07125 | 181.7 | 198.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.1325 | 203.7 | 220.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.255 | 247.7 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.5 | 335.7 | 351.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.75 | 416.5 | 433.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 1 | 489.3 | 506.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 1.5 | 618.9 | 636.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.01 | 130.4 | 146.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.07125 | 153.4 | 172.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.1325 | 174.9 | 200.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.255 | 219.4 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.5 | 307.4 | 331.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.75 | 389.2 | 404.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1 | 462.0 | 478.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1.5 | 591.6 | 608.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.01 | 109.4 | 136.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.07125 | 132.4 | 162.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.1325 | 154.4 | 190.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.255 | 198.9 | 242.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.5 | 286.4 | 321.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.75 | 368.2 | 386.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 1 | 441.4 | 457.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 1.5 | 571.5 | 587.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.01 | 93.3 | 130.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.07125 | 115.8 | 156.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.1325 | 137.8 | 184.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.255 | 182.3 | 235.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.5 | 269.8 | 315.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.75 | 351.5 | 380.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1 | 424.8 | 440.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1.5 | 554.9 | 570.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.01 | 67.9 | 124.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.07125 | 90.9 | 149.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.1325 | 112.9 | 177.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.255 | 156.9 | 229.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.5 | 244.4 | 308.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.75 | 325.7 | 374.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 1 | 398.9 | 430.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 1.5 | 529.5 | 544.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.01 | 49.8 | 122.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.07125 | 73.3 | 147.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.1325 | 94.8 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.255 | 139.3 | 227.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.5 | 226.3 | 306.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.75 | 307.6 | 372.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1 | 380.9 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1.5 | 510.9 | 527.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.01 | 26.4 | 127.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.07125 | 50.4 | 152.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.1325 | 72.4 | 180.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.255 | 116.9 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.5 | 203.9 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.75 | 284.6 | 376.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1 | 357.4 | 433.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1.5 | 487.5 | 531.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.01 | 198.2 | 216.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.07125 | 221.2 | 239.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.1325 | 243.2 | 265.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.255 | 287.7 | 317.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.5 | 375.2 | 396.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.75 | 456.5 | 475.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 1 | 529.3 | 549.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 1.5 | 658.9 | 679.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.01 | 177.2 | 193.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 200.2 | 216.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 222.2 | 240.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.255 | 266.2 | 291.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.5 | 354.2 | 371.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.75 | 435.0 | 452.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 1 | 507.8 | 525.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 1.5 | 637.4 | 655.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 0.01 | 159.2 | 174.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 182.7 | 198.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 204.2 | 220.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 0.255 | 248.7 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 0.5 | 336.7 | 351.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 0.75 | 417.5 | 433.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 1 | 490.3 | 506.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.1325 | 1.5 | 619.4 | 636.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.01 | 131.3 | 146.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.07125 | 154.3 | 172.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.1325 | 175.8 | 200.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.255 | 220.3 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.5 | 308.3 | 331.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.75 | 389.6 | 404.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 1 | 462.9 | 478.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 1.5 | 592.5 | 608.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 0.01 | 110.4 | 136.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 0.07125 | 133.4 | 162.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 0.1325 | 155.4 | 190.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 0.255 | 199.4 | 242.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 0.5 | 287.4 | 321.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 0.75 | 369.1 | 386.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 1 | 441.9 | 457.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.3775 | 1.5 | 572.0 | 587.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.01 | 93.8 | 130.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.07125 | 116.8 | 156.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.1325 | 138.8 | 184.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.255 | 183.2 | 235.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.5 | 270.8 | 315.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.75 | 352.5 | 380.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 1 | 425.8 | 440.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 1.5 | 555.4 | 570.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 0.01 | 68.4 | 124.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 0.07125 | 91.9 | 149.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 0.1325 | 113.4 | 177.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 0.255 | 157.9 | 229.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 0.5 | 245.4 | 308.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 0.75 | 326.6 | 374.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 1 | 399.9 | 430.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.75 | 1.5 | 530.0 | 544.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.01 | 50.3 | 122.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.07125 | 73.8 | 147.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.1325 | 95.8 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.255 | 140.3 | 227.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.5 | 227.3 | 306.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.75 | 308.6 | 372.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 1 | 381.3 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 1.5 | 511.9 | 527.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.01 | 27.3 | 127.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.07125 | 50.8 | 152.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.1325 | 73.3 | 180.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.255 | 117.8 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.5 | 204.3 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.75 | 285.1 | 376.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 1 | 357.9 | 433.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 1.5 | 487.9 | 531.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.01 | 167.0 | 216.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.07125 | 192.5 | 239.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.1325 | 220.5 | 265.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.255 | 272.0 | 317.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.5 | 351.5 | 396.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.75 | 416.6 | 475.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1 | 473.2 | 549.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1.5 | 571.5 | 679.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.01 | 148.9 | 193.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.07125 | 174.4 | 216.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.1325 | 202.4 | 240.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.255 | 253.9 | 291.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.5 | 333.4 | 371.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.75 | 398.5 | 452.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1 | 455.2 | 525.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1.5 | 552.9 | 655.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.01 | 137.7 | 174.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.07125 | 163.2 | 198.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.1325 | 191.7 | 220.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.255 | 243.2 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.5 | 322.7 | 351.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.75 | 387.8 | 433.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 1 | 443.9 | 506.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 1.5 | 542.2 | 636.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.01 | 124.5 | 146.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.07125 | 150.0 | 172.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.1325 | 178.0 | 200.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.255 | 230.0 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.5 | 309.5 | 331.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.75 | 374.6 | 404.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1 | 430.8 | 478.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1.5 | 529.0 | 608.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.01 | 116.2 | 136.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.07125 | 141.7 | 162.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.1325 | 169.7 | 190.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.255 | 221.7 | 242.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.5 | 301.2 | 321.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.75 | 366.3 | 386.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 1 | 423.0 | 457.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 1.5 | 521.2 | 587.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.01 | 110.8 | 130.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.07125 | 136.3 | 156.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.1325 | 164.3 | 184.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.255 | 215.8 | 235.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.5 | 295.3 | 315.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.75 | 361.0 | 380.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1 | 417.1 | 440.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1.5 | 515.3 | 570.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.01 | 105.0 | 124.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.07125 | 130.0 | 149.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.1325 | 158.5 | 177.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.255 | 210.0 | 229.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.5 | 289.5 | 308.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.75 | 354.6 | 374.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 1 | 411.2 | 430.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 1.5 | 509.5 | 544.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.01 | 103.5 | 122.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.07125 | 128.5 | 147.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.1325 | 157.0 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.255 | 208.0 | 227.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.5 | 287.5 | 306.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.75 | 353.1 | 372.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1 | 409.8 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1.5 | 508.0 | 527.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.01 | 108.9 | 127.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.07125 | 133.9 | 152.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.1325 | 162.4 | 180.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.255 | 213.4 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.5 | 292.4 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.75 | 358.0 | 376.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1 | 414.6 | 433.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1.5 | 512.8 | 531.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.01 | 167.0 | 216.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.07125 | 192.5 | 239.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.1325 | 221.0 | 265.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.255 | 272.5 | 317.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.5 | 352.0 | 396.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.75 | 417.1 | 475.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 1 | 473.7 | 549.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 1.5 | 572.0 | 679.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.01 | 148.9 | 193.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 174.4 | 216.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 202.4 | 240.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.255 | 253.9 | 291.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.5 | 333.4 | 371.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.75 | 398.5 | 452.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 1 | 455.2 | 525.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 1.5 | 553.4 | 655.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 0.01 | 138.2 | 174.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 163.7 | 198.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 191.7 | 220.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 0.255 | 243.2 | 272.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 0.5 | 322.7 | 351.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 0.75 | 387.8 | 433.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 1 | 444.4 | 506.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.1325 | 1.5 | 542.2 | 636.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.01 | 124.5 | 146.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.07125 | 150.0 | 172.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.1325 | 178.5 | 200.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.255 | 230.0 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.5 | 309.5 | 331.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.75 | 374.6 | 404.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 1 | 431.3 | 478.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 1.5 | 529.5 | 608.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 0.01 | 116.2 | 136.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 0.07125 | 141.7 | 162.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 0.1325 | 170.2 | 190.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 0.255 | 221.7 | 242.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 0.5 | 301.2 | 321.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 0.75 | 366.3 | 386.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 1 | 423.0 | 457.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.3775 | 1.5 | 521.2 | 587.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.01 | 110.8 | 130.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.07125 | 136.3 | 156.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.1325 | 164.3 | 184.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.255 | 216.3 | 235.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.5 | 295.8 | 315.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.75 | 361.0 | 380.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 1 | 417.6 | 440.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 1.5 | 515.8 | 570.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 0.01 | 105.0 | 124.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 0.07125 | 130.5 | 149.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 0.1325 | 158.5 | 177.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 0.255 | 210.0 | 229.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 0.5 | 289.5 | 308.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 0.75 | 354.6 | 374.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 1 | 411.2 | 430.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.75 | 1.5 | 510.0 | 544.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.01 | 103.5 | 122.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.07125 | 129.0 | 147.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.1325 | 157.0 | 176.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.255 | 208.5 | 227.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.5 | 288.0 | 306.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.75 | 353.1 | 372.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 1 | 409.8 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 1.5 | 508.0 | 527.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.01 | 108.9 | 127.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.07125 | 134.4 | 152.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.1325 | 162.4 | 180.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.255 | 213.4 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.5 | 292.9 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.75 | 358.0 | 376.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 1 | 414.6 | 433.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 1.5 | 513.4 | 531.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 159.2 | 184.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.02531 | 164.6 | 189.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.04062 | 169.9 | 194.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.07125 | 180.2 | 203.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.1325 | 194.8 | 218.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.255 | 213.4 | 236.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.5 | 233.9 | 256.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1 | 249.0 | 270.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1.5 | 248.5 | 270.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.01 | 136.2 | 161.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.02531 | 141.6 | 166.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.04062 | 146.9 | 171.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.07125 | 157.2 | 180.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.1325 | 171.8 | 195.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.255 | 190.9 | 213.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.5 | 211.4 | 233.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1 | 226.0 | 247.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1.5 | 226.0 | 247.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.01 | 115.2 | 139.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.02531 | 120.6 | 144.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.04062 | 125.9 | 149.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.07125 | 135.7 | 158.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.1325 | 150.8 | 173.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.255 | 169.4 | 191.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.5 | 189.9 | 211.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1 | 204.5 | 226.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1.5 | 204.5 | 226.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.01 | 86.2 | 109.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.02531 | 91.6 | 114.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.04062 | 96.9 | 119.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.07125 | 106.7 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.1325 | 121.3 | 143.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.255 | 140.4 | 161.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.5 | 160.9 | 181.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1 | 175.5 | 196.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1.5 | 175.0 | 195.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.01 | 49.7 | 71.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.02531 | 55.1 | 76.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.04062 | 60.4 | 82.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.07125 | 70.7 | 91.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.1325 | 85.3 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.255 | 104.4 | 124.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.5 | 124.9 | 144.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1 | 139.5 | 159.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1.5 | 139.0 | 159.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.01 | 25.9 | 47.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.02531 | 31.3 | 52.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.04062 | 36.7 | 58.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.07125 | 46.9 | 67.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.1325 | 62.1 | 82.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.255 | 81.1 | 101.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.5 | 102.2 | 121.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1 | 116.8 | 136.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1.5 | 116.3 | 135.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.01 | 10.2 | 31.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.02531 | 15.6 | 36.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.04062 | 20.9 | 41.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.07125 | 31.2 | 51.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.1325 | 46.9 | 66.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.255 | 65.9 | 85.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.5 | 86.9 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1 | 102.1 | 121.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1.5 | 101.6 | 120.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.01 | 0.4 | 21.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.02531 | 5.8 | 26.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.04062 | 11.2 | 31.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.07125 | 21.5 | 41.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.1325 | 36.6 | 56.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.255 | 56.2 | 75.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.5 | 77.2 | 96.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 1 | 92.3 | 111.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 1.5 | 91.8 | 110.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.01 | -5.3 | 14.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.02531 | 0.1 | 20.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.04062 | 5.4 | 25.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.07125 | 15.7 | 35.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.1325 | 30.9 | 50.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.255 | 50.4 | 69.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.5 | 71.4 | 90.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1 | 86.6 | 105.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1.5 | 86.1 | 105.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.01 | 170.4 | 184.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.02531 | 175.8 | 189.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.04062 | 181.2 | 194.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.07125 | 191.4 | 203.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.1325 | 206.5 | 218.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.255 | 225.6 | 236.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.5 | 246.1 | 256.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 1 | 261.2 | 270.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 1.5 | 260.7 | 270.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.01 | 147.4 | 161.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.02531 | 152.8 | 166.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.04062 | 158.2 | 171.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.07125 | 168.4 | 180.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.1325 | 183.5 | 195.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.255 | 202.6 | 213.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.5 | 223.1 | 233.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 1 | 238.2 | 247.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 1.5 | 238.2 | 247.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.01 | 126.4 | 139.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.02531 | 131.3 | 144.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.04062 | 136.7 | 149.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.07125 | 146.9 | 158.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.1325 | 162.0 | 173.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.255 | 181.1 | 191.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.5 | 201.6 | 211.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 1 | 216.7 | 226.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 1.5 | 216.7 | 226.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.01 | 96.9 | 109.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.02531 | 102.3 | 114.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.04062 | 107.7 | 119.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.07125 | 117.9 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.1325 | 132.5 | 143.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.255 | 151.6 | 161.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.5 | 172.1 | 181.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 1 | 187.2 | 196.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 1.5 | 187.2 | 195.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.01 | 60.9 | 71.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.02531 | 66.3 | 76.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.04062 | 71.7 | 82.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.07125 | 81.4 | 91.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.1325 | 96.5 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.255 | 115.6 | 124.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.5 | 136.1 | 144.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 1 | 151.2 | 159.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 1.5 | 151.2 | 159.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.01 | 37.2 | 47.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.02531 | 42.5 | 52.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.04062 | 47.9 | 58.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.07125 | 58.2 | 67.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.1325 | 73.3 | 82.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.255 | 92.4 | 101.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.5 | 113.4 | 121.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 1 | 128.5 | 136.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 1.5 | 128.5 | 135.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.01 | 21.4 | 31.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.02531 | 26.8 | 36.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.04062 | 32.2 | 41.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.07125 | 42.4 | 51.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.1325 | 58.1 | 66.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.255 | 77.1 | 85.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.5 | 98.6 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 1 | 113.8 | 121.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 1.5 | 113.3 | 120.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 0.01 | 11.7 | 21.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 0.02531 | 16.6 | 26.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 0.04062 | 22.4 | 31.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 0.07125 | 32.7 | 41.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 0.1325 | 47.8 | 56.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 0.255 | 67.4 | 75.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 0.5 | 88.9 | 96.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 1 | 104.0 | 111.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.25 | 1.5 | 103.5 | 110.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.01 | 5.5 | 14.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.02531 | 10.8 | 20.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.04062 | 16.2 | 25.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.07125 | 26.4 | 35.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.1325 | 41.6 | 50.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.255 | 61.1 | 69.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.5 | 82.7 | 90.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 1 | 98.3 | 105.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 1.5 | 97.8 | 105.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 168.5 | 184.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.02531 | 173.8 | 189.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 179.2 | 194.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 189.5 | 203.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 204.1 | 218.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 223.1 | 236.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 243.7 | 256.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 258.3 | 270.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 257.8 | 270.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 146.0 | 161.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.02531 | 150.8 | 166.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 156.7 | 171.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 166.5 | 180.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 181.6 | 195.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 200.1 | 213.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 220.7 | 233.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 235.3 | 247.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 235.3 | 247.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 124.5 | 139.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.02531 | 129.8 | 144.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 134.7 | 149.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 145.0 | 158.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 160.1 | 173.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 178.6 | 191.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 199.2 | 211.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 214.3 | 226.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 213.8 | 226.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 95.0 | 109.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.02531 | 100.3 | 114.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 105.7 | 119.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 116.0 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 130.6 | 143.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 149.1 | 161.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 169.7 | 181.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 184.8 | 196.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 184.3 | 195.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 59.0 | 71.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.02531 | 64.3 | 76.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 69.7 | 82.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 79.5 | 91.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 94.6 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 113.1 | 124.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 133.7 | 144.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 148.8 | 159.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 148.3 | 159.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | 35.2 | 47.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.02531 | 40.6 | 52.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 46.0 | 58.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 56.2 | 67.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 71.4 | 82.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 90.4 | 101.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 110.9 | 121.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 126.1 | 136.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 125.6 | 135.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 19.5 | 31.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.02531 | 24.9 | 36.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 30.2 | 41.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 40.5 | 51.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 55.6 | 66.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 75.2 | 85.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 95.7 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 110.8 | 121.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 110.3 | 120.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 0.01 | 9.3 | 21.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 0.02531 | 14.6 | 26.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 0.04062 | 20.0 | 31.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 0.07125 | 30.2 | 41.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 0.1325 | 45.4 | 56.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 0.255 | 64.9 | 75.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 0.5 | 85.9 | 96.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 1 | 101.1 | 111.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.25 | 1.5 | 100.6 | 110.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 3.5 | 14.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.02531 | 8.9 | 20.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 14.3 | 25.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 24.5 | 35.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 39.7 | 50.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 59.2 | 69.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 80.2 | 90.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 95.4 | 105.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 94.9 | 105.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 109.4 | 118.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.02531 | 115.2 | 124.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.04062 | 121.6 | 130.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.07125 | 135.3 | 144.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.1325 | 163.6 | 171.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.255 | 211.9 | 219.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.5 | 285.6 | 292.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1 | 398.4 | 404.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1.5 | 489.7 | 495.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.01 | 92.9 | 102.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.02531 | 98.7 | 107.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.04062 | 105.6 | 114.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.07125 | 119.3 | 127.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.1325 | 147.6 | 155.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.255 | 195.9 | 203.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.5 | 269.6 | 276.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1 | 381.9 | 388.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1.5 | 472.7 | 478.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.01 | 85.4 | 96.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.02531 | 91.2 | 101.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.04062 | 97.6 | 108.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.07125 | 111.8 | 121.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.1325 | 139.6 | 149.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.255 | 188.4 | 197.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.5 | 261.6 | 269.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1 | 373.4 | 380.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1.5 | 464.2 | 470.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.01 | 77.9 | 92.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.02531 | 83.7 | 98.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.04062 | 90.1 | 104.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.07125 | 103.8 | 117.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.1325 | 132.1 | 145.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.255 | 180.4 | 192.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.5 | 253.6 | 263.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1 | 364.9 | 373.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1.5 | 455.2 | 463.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.01 | 72.9 | 97.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.02531 | 78.7 | 102.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.04062 | 85.1 | 108.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.07125 | 98.8 | 121.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.1325 | 126.6 | 147.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.255 | 174.9 | 193.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.5 | 248.1 | 264.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1 | 359.4 | 372.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1.5 | 449.2 | 460.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.01 | 74.8 | 109.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.02531 | 80.6 | 114.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.04062 | 87.0 | 119.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.07125 | 100.7 | 131.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.1325 | 128.5 | 157.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.255 | 176.3 | 201.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.5 | 249.0 | 270.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1 | 360.3 | 377.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1.5 | 450.6 | 465.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.01 | 80.2 | 125.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.02531 | 85.5 | 130.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.04062 | 92.4 | 135.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.07125 | 105.5 | 147.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.1325 | 133.3 | 171.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.255 | 181.2 | 214.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.5 | 253.9 | 281.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1 | 365.2 | 386.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1.5 | 455.0 | 473.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.01 | 87.6 | 145.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.02531 | 93.4 | 149.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.04062 | 99.8 | 154.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.07125 | 113.4 | 165.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.1325 | 141.2 | 188.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.255 | 188.6 | 229.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.5 | 261.3 | 294.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 1 | 372.1 | 398.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 1.5 | 462.4 | 484.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.01 | 97.0 | 166.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.02531 | 102.8 | 170.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.04062 | 109.2 | 175.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.07125 | 122.8 | 185.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.1325 | 150.6 | 207.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.255 | 198.0 | 246.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.5 | 270.2 | 310.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1 | 381.0 | 412.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1.5 | 471.3 | 497.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.01 | 111.8 | 118.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.02531 | 117.7 | 124.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.04062 | 124.0 | 130.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.07125 | 137.7 | 144.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.1325 | 166.0 | 171.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.255 | 214.4 | 219.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.5 | 288.6 | 292.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 1 | 401.4 | 404.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 1.5 | 493.2 | 495.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.01 | 95.3 | 102.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.02531 | 101.7 | 107.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.04062 | 108.0 | 114.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.07125 | 121.7 | 127.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.1325 | 150.0 | 155.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.255 | 198.4 | 203.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.5 | 272.1 | 276.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 1 | 384.9 | 388.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 1.5 | 476.2 | 478.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.01 | 87.8 | 96.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.02531 | 93.7 | 101.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.04062 | 100.5 | 108.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.07125 | 114.2 | 121.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.1325 | 142.5 | 149.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.255 | 190.9 | 197.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.5 | 264.6 | 269.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 1 | 376.9 | 380.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 1.5 | 467.7 | 470.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.01 | 80.3 | 92.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.02531 | 86.2 | 98.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.04062 | 93.0 | 104.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.07125 | 106.7 | 117.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.1325 | 134.5 | 145.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.255 | 183.4 | 192.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.5 | 256.6 | 263.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 1 | 368.4 | 373.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 1.5 | 459.2 | 463.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.01 | 75.8 | 97.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.02531 | 81.7 | 102.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.04062 | 88.0 | 108.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.07125 | 101.7 | 121.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.1325 | 130.0 | 147.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.255 | 178.4 | 193.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.5 | 251.6 | 264.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 1 | 362.9 | 372.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 1.5 | 453.7 | 460.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.01 | 77.7 | 109.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.02531 | 83.6 | 114.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.04062 | 89.9 | 119.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.07125 | 103.6 | 131.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.1325 | 131.4 | 157.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.255 | 179.8 | 201.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.5 | 253.0 | 270.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 1 | 364.3 | 377.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 1.5 | 454.6 | 465.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.01 | 83.1 | 125.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.02531 | 89.0 | 130.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.04062 | 95.3 | 135.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.07125 | 109.0 | 147.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.1325 | 136.8 | 171.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.255 | 184.7 | 214.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.5 | 257.9 | 281.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 1 | 369.1 | 386.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 1.5 | 459.4 | 473.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 0.01 | 91.0 | 145.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 0.02531 | 96.9 | 149.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 0.04062 | 103.2 | 154.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 0.07125 | 116.9 | 165.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 0.1325 | 144.7 | 188.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 0.255 | 192.5 | 229.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 0.5 | 264.8 | 294.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 1 | 376.5 | 398.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.25 | 1.5 | 466.8 | 484.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.01 | 100.4 | 166.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.02531 | 106.3 | 170.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.04062 | 113.1 | 175.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.07125 | 126.3 | 185.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.1325 | 154.1 | 207.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.255 | 201.4 | 246.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.5 | 274.2 | 310.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 1 | 385.4 | 412.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 1.5 | 475.7 | 497.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 110.8 | 118.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.02531 | 116.7 | 124.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 123.0 | 130.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 136.7 | 144.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 165.0 | 171.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 213.4 | 219.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 287.1 | 292.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 399.9 | 404.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 491.2 | 495.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 94.3 | 102.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.02531 | 100.2 | 107.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 107.0 | 114.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 120.7 | 127.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 148.5 | 155.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 197.4 | 203.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 270.6 | 276.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 383.4 | 388.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 474.2 | 478.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 86.8 | 96.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.02531 | 92.7 | 101.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 99.0 | 108.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 112.7 | 121.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 141.0 | 149.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 189.9 | 197.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 263.1 | 269.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 374.9 | 380.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 465.7 | 470.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 78.8 | 92.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.02531 | 84.7 | 98.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 91.5 | 104.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 105.2 | 117.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 133.0 | 145.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 181.9 | 192.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 255.1 | 263.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 366.4 | 373.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 456.7 | 463.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 74.3 | 97.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.02531 | 80.2 | 102.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 86.5 | 108.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 100.2 | 121.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 128.0 | 147.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 176.4 | 193.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 249.6 | 264.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 360.9 | 372.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 451.2 | 460.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | 76.2 | 109.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.02531 | 82.1 | 114.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 88.4 | 119.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 102.1 | 131.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 129.9 | 157.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 177.8 | 201.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 250.5 | 270.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 361.8 | 377.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 452.1 | 465.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 81.2 | 125.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.02531 | 87.0 | 130.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | 93.8 | 135.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 107.0 | 147.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 134.8 | 171.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 182.7 | 214.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 255.4 | 281.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 366.7 | 386.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 457.0 | 473.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 0.01 | 89.1 | 145.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 0.02531 | 94.9 | 149.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 0.04062 | 101.2 | 154.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 0.07125 | 114.9 | 165.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 0.1325 | 142.7 | 188.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 0.255 | 190.0 | 229.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 0.5 | 262.8 | 294.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 1 | 373.6 | 398.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.25 | 1.5 | 463.9 | 484.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 98.5 | 166.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.02531 | 104.3 | 170.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | 110.6 | 175.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 124.3 | 185.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 152.1 | 207.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 199.4 | 246.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 271.7 | 310.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 382.5 | 412.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 472.8 | 497.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 51.8 | 84.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 60.8 | 92.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 68.8 | 100.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 83.3 | 115.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 109.3 | 142.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 145.8 | 181.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 191.3 | 232.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 217.3 | 264.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 36.6 | 65.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 45.6 | 73.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 53.6 | 82.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 69.1 | 97.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 94.1 | 123.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 130.1 | 163.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 174.6 | 214.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 200.1 | 245.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 26.4 | 50.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 34.9 | 58.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 43.4 | 67.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 58.4 | 82.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 83.4 | 108.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 117.9 | 147.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 160.8 | 197.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 185.8 | 228.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 12.2 | 30.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 20.7 | 39.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 29.2 | 47.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 44.2 | 63.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 68.7 | 88.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 102.2 | 125.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 143.1 | 173.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 166.5 | 202.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | -3.9 | 12.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 4.6 | 20.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 12.6 | 29.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 27.6 | 44.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 51.1 | 68.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 84.1 | 104.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 124.0 | 148.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 146.4 | 175.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | -12.7 | 3.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | -4.2 | 11.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 3.8 | 19.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 17.8 | 34.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 41.3 | 58.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 74.3 | 93.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 113.2 | 136.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 135.6 | 162.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | -17.1 | -1.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | -9.1 | 7.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | -1.1 | 15.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 12.9 | 29.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 36.4 | 53.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 68.9 | 88.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 107.8 | 130.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 129.1 | 155.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | -18.6 | -2.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | -10.1 | 6.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | -2.6 | 14.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 11.0 | 28.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 34.0 | 51.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 66.5 | 85.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 104.8 | 127.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 126.2 | 151.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 52.2 | 84.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 60.7 | 92.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 68.7 | 100.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 83.8 | 115.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 109.3 | 142.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 145.8 | 181.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 191.3 | 232.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 217.3 | 264.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 37.1 | 65.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 45.6 | 73.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 54.1 | 82.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 69.1 | 97.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 94.6 | 123.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 130.1 | 163.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 174.6 | 214.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 200.6 | 245.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 26.4 | 50.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 34.9 | 58.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 43.4 | 67.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 58.9 | 82.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 83.4 | 108.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 117.9 | 147.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 160.8 | 197.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 185.8 | 228.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 12.2 | 30.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 20.7 | 39.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 29.2 | 47.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 44.2 | 63.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 68.7 | 88.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 102.2 | 125.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 143.1 | 173.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 167.0 | 202.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | -3.9 | 12.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 4.6 | 20.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 12.6 | 29.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 27.6 | 44.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 51.6 | 68.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 84.1 | 104.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 124.0 | 148.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 146.3 | 175.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | -12.7 | 3.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | -4.2 | 11.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 3.8 | 19.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 17.8 | 34.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 41.8 | 58.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 74.3 | 93.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 113.7 | 136.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 135.5 | 162.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | -17.1 | -1.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | -9.1 | 7.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | -1.1 | 15.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 12.9 | 29.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 36.4 | 53.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 68.9 | 88.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 107.8 | 130.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 129.1 | 155.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | -18.6 | -2.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | -10.1 | 6.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | -2.6 | 14.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 11.0 | 28.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 34.0 | 51.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 66.5 | 85.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 104.8 | 127.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 126.2 | 151.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 103.5 | 116.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 113.0 | 125.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 123.5 | 136.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 145.0 | 157.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 189.5 | 202.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 279.5 | 292.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 441.7 | 456.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 578.9 | 596.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 87.4 | 99.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 96.9 | 109.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 107.4 | 119.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 129.4 | 141.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 173.9 | 186.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 263.4 | 276.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 425.6 | 439.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 562.3 | 578.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 74.2 | 86.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 83.7 | 96.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 94.2 | 106.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 115.7 | 128.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 160.7 | 172.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 249.7 | 262.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 410.9 | 425.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 547.6 | 563.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 51.3 | 63.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 60.8 | 72.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 70.8 | 82.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 92.3 | 104.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 136.8 | 148.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 225.3 | 237.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 384.9 | 399.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 521.1 | 536.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 18.6 | 29.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 28.1 | 39.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 38.1 | 49.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 59.6 | 70.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 103.6 | 115.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 190.6 | 202.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 348.2 | 361.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 483.2 | 498.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | -5.9 | 5.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 3.6 | 14.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 14.6 | 25.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 36.1 | 47.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 80.2 | 91.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 166.2 | 177.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 322.2 | 335.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 456.2 | 471.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | -24.9 | -14.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | -14.9 | -3.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | -3.9 | 6.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 18.1 | 28.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 62.6 | 73.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 147.6 | 159.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 302.1 | 315.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 436.1 | 450.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | -50.3 | -40.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | -40.3 | -29.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | -29.3 | -19.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | -7.3 | 3.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 37.2 | 47.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 122.2 | 133.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 274.7 | 287.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 407.7 | 421.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 103.5 | 116.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 113.0 | 125.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 123.5 | 136.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 145.0 | 157.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 190.0 | 202.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 279.5 | 292.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 441.7 | 456.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 579.4 | 596.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 87.4 | 99.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 97.4 | 109.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 107.9 | 119.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 129.4 | 141.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 174.4 | 186.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 263.9 | 276.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 425.6 | 439.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 562.8 | 578.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 74.2 | 86.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 83.7 | 96.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 94.2 | 106.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 115.7 | 128.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 160.7 | 172.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 250.2 | 262.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 411.4 | 425.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 548.1 | 563.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 51.8 | 63.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 60.8 | 72.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 71.3 | 82.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 92.8 | 104.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 137.3 | 148.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 225.3 | 237.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 385.4 | 399.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 521.5 | 536.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 18.6 | 29.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 28.1 | 39.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 38.6 | 49.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 60.1 | 70.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 104.1 | 115.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 191.1 | 202.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 348.2 | 361.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 483.2 | 498.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | -5.9 | 5.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 4.1 | 14.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 14.6 | 25.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 36.1 | 47.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 80.7 | 91.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 166.2 | 177.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 322.2 | 335.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 456.7 | 471.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | -24.4 | -14.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | -14.4 | -3.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | -3.9 | 6.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 18.1 | 28.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 62.6 | 73.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 147.6 | 159.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 302.6 | 315.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 436.1 | 450.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | -50.3 | -40.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | -40.3 | -29.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | -29.3 | -19.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | -6.8 | 3.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 37.7 | 47.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 122.2 | 133.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 275.2 | 287.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 407.7 | 421.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.01 | -321.3 | -197.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.255 | -359.9 | -177.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.3775 | -390.7 | -156.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.5 | -421.9 | -126.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.625 | -454.9 | -90.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.75 | -487.3 | -55.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.875 | -518.2 | -21.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.9375 | -532.7 | -4.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1 | -546.1 | 13.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.25 | -564.5 | 87.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.5 | -540.5 | 164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.01 | -337.9 | -215.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.255 | -377.0 | -196.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.3775 | -407.5 | -175.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.5 | -439.0 | -146.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.625 | -472.2 | -111.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.75 | -504.9 | -76.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.875 | -536.0 | -43.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.9375 | -551.1 | -25.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1 | -565.2 | -8.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.25 | -598.1 | 63.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.5 | -579.1 | 139.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.01 | -354.0 | -233.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.255 | -393.1 | -214.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.3775 | -423.6 | -194.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.5 | -455.6 | -166.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.625 | -488.8 | -132.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.75 | -521.5 | -97.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.875 | -552.7 | -64.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.9375 | -567.8 | -47.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1 | -582.4 | -30.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.25 | -627.2 | 40.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.5 | -616.7 | 115.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.01 | -383.8 | -265.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.255 | -423.3 | -249.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.3775 | -453.6 | -229.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.5 | -485.9 | -202.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.625 | -518.8 | -169.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.75 | -551.8 | -135.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.875 | -583.2 | -102.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.9375 | -598.9 | -86.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1 | -613.6 | -69.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.25 | -669.0 | -0.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.5 | -689.0 | 71.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.01 | -407.7 | -291.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.255 | -447.3 | -276.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.3775 | -478.0 | -257.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.5 | -509.8 | -231.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.625 | -542.7 | -199.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.75 | -575.7 | -165.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.875 | -607.6 | -132.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.9375 | -623.0 | -116.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1 | -638.0 | -100.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.25 | -695.4 | -33.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.5 | -742.7 | 37.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.01 | -427.7 | -312.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.255 | -466.8 | -298.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.3775 | -497.8 | -279.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.5 | -529.9 | -254.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.625 | -562.5 | -223.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.75 | -595.2 | -189.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.875 | -627.4 | -157.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.9375 | -642.5 | -141.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1 | -658.1 | -125.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.25 | -716.0 | -59.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.5 | -769.3 | 10.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.01 | -460.0 | -345.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.255 | -499.0 | -333.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.3775 | -529.6 | -315.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.5 | -561.6 | -290.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.625 | -594.3 | -260.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.75 | -627.0 | -227.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.875 | -658.6 | -195.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.9375 | -674.0 | -179.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1 | -689.3 | -164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.25 | -747.7 | -100.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.5 | -802.6 | -32.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.01 | -484.9 | -371.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.255 | -523.9 | -360.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.3775 | -554.5 | -343.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.5 | -586.0 | -319.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.625 | -618.7 | -289.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.75 | -650.8 | -257.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.875 | -682.5 | -224.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.9375 | -697.8 | -209.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1 | -713.2 | -193.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1.25 | -771.5 | -131.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1.5 | -826.4 | -65.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.01 | -521.5 | -409.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.255 | -560.5 | -399.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.3775 | -590.6 | -382.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.5 | -622.1 | -359.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.625 | -654.3 | -331.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.75 | -686.0 | -299.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.875 | -717.1 | -267.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.9375 | -732.2 | -251.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1 | -747.3 | -236.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.25 | -805.7 | -175.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.5 | -860.0 | -111.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | -321.3 | -197.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | -359.9 | -177.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.3775 | -390.7 | -156.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | -422.4 | -126.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.625 | -454.9 | -90.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.75 | -487.3 | -55.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.875 | -518.2 | -21.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 0.9375 | -532.7 | -4.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 1 | -546.2 | 13.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 1.25 | -564.5 | 87.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | -540.5 | 164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | -337.9 | -215.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | -377.0 | -196.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.3775 | -407.5 | -175.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | -439.5 | -146.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.625 | -472.2 | -111.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.75 | -504.9 | -76.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.875 | -536.1 | -43.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 0.9375 | -551.2 | -25.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 1 | -565.3 | -8.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 1.25 | -598.1 | 63.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | -579.1 | 139.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | -354.0 | -233.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | -393.1 | -214.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.3775 | -423.6 | -194.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | -455.6 | -166.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.625 | -488.8 | -132.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.75 | -521.5 | -97.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.875 | -552.7 | -64.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 0.9375 | -568.3 | -47.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 1 | -582.9 | -30.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 1.25 | -627.2 | 40.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | -616.7 | 115.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | -384.3 | -265.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | -423.3 | -249.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.3775 | -453.9 | -229.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | -485.9 | -202.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.625 | -519.1 | -169.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.75 | -551.8 | -135.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.875 | -583.5 | -102.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 0.9375 | -598.8 | -86.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 1 | -613.6 | -69.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 1.25 | -669.0 | -0.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | -689.0 | 71.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.01 | -408.2 | -291.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.255 | -447.3 | -276.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.3775 | -477.8 | -257.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.5 | -509.8 | -231.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.625 | -543.0 | -199.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.75 | -575.7 | -165.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.875 | -607.4 | -132.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 0.9375 | -623.2 | -116.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 1 | -638.1 | -100.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 1.25 | -695.4 | -33.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.3775 | 1.5 | -742.8 | 37.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | -427.7 | -312.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | -467.3 | -298.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.3775 | -497.6 | -279.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | -529.8 | -254.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.625 | -562.8 | -223.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.75 | -595.2 | -189.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.875 | -627.1 | -157.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 0.9375 | -642.6 | -141.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 1 | -658.1 | -125.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 1.25 | -715.9 | -59.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | -769.3 | 10.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | -460.0 | -345.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | -499.0 | -333.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.3775 | -530.1 | -315.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | -561.6 | -290.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.625 | -594.3 | -260.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.75 | -626.9 | -227.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.875 | -658.6 | -195.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 0.9375 | -673.9 | -179.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 1 | -689.3 | -164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 1.25 | -747.6 | -100.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | -803.0 | -32.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.01 | -484.9 | -371.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.255 | -523.9 | -360.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.3775 | -554.5 | -343.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.5 | -586.0 | -319.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.625 | -618.7 | -289.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.75 | -650.8 | -257.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.875 | -682.5 | -224.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 0.9375 | -697.8 | -209.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 1 | -713.2 | -193.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 1.25 | -771.5 | -131.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1 | 1.5 | -826.4 | -65.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | -521.5 | -409.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | -560.5 | -399.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.3775 | -591.1 | -382.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | -622.1 | -359.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.625 | -654.3 | -331.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.75 | -685.9 | -299.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.875 | -717.1 | -267.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 0.9375 | -732.7 | -251.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 1 | -747.8 | -236.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 1.25 | -805.6 | -175.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | -860.4 | -111.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.01 | -237.3 | -197.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.255 | -278.3 | -177.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.3775 | -307.3 | -156.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.5 | -336.3 | -126.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.625 | -365.4 | -90.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.75 | -393.5 | -55.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.875 | -420.1 | -21.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 0.9375 | -432.4 | -4.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 1 | -444.7 | 13.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 1.25 | -489.4 | 87.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.01 | 1.5 | -516.6 | 164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.01 | -254.4 | -215.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.255 | -294.9 | -196.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.3775 | -324.2 | -175.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.5 | -352.9 | -146.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.625 | -382.8 | -111.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.75 | -410.7 | -76.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.875 | -437.0 | -43.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 0.9375 | -450.2 | -25.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 1 | -462.4 | -8.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 1.25 | -507.6 | 63.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.07125 | 1.5 | -543.3 | 139.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.01 | -270.5 | -233.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.255 | -311.5 | -214.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.3775 | -340.5 | -194.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.5 | -369.5 | -166.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.625 | -398.6 | -132.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.75 | -426.7 | -97.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.875 | -453.3 | -64.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 0.9375 | -466.1 | -47.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 1 | -478.4 | -30.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 1.25 | -524.6 | 40.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.1325 | 1.5 | -564.3 | 115.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.01 | -300.3 | -265.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.255 | -341.3 | -249.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.3775 | -370.3 | -229.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.5 | -399.3 | -202.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.625 | -428.4 | -169.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.75 | -456.0 | -135.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.875 | -482.6 | -102.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 0.9375 | -495.4 | -86.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 1 | -508.2 | -69.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 1.25 | -554.9 | -0.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.255 | 1.5 | -596.6 | 71.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.01 | -324.2 | -291.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.255 | -365.2 | -276.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.3775 | -394.2 | -257.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.5 | -422.8 | -231.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.625 | -451.3 | -199.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.75 | -479.4 | -165.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.875 | -506.0 | -132.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 0.9375 | -518.8 | -116.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 1 | -531.1 | -100.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 1.25 | -578.3 | -33.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.3775 | 1.5 | -621.5 | 37.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.01 | -344.2 | -312.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.255 | -384.8 | -298.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.3775 | -413.5 | -279.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.5 | -441.8 | -254.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.625 | -470.6 | -223.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.75 | -498.0 | -189.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.875 | -524.3 | -157.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 0.9375 | -537.5 | -141.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 1 | -549.7 | -125.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 1.25 | -597.3 | -59.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.5 | 1.5 | -640.5 | 10.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.01 | -376.0 | -345.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.255 | -416.5 | -333.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.3775 | -444.8 | -315.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.5 | -473.0 | -290.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.625 | -500.9 | -260.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.75 | -528.2 | -227.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.875 | -554.1 | -195.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 0.9375 | -567.0 | -179.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 1 | -579.4 | -164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 1.25 | -626.6 | -100.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 0.75 | 1.5 | -670.8 | -32.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.01 | -400.9 | -371.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.255 | -440.4 | -360.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.3775 | -469.2 | -343.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.5 | -496.5 | -319.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.625 | -523.8 | -289.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.75 | -551.1 | -257.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.875 | -577.0 | -224.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 0.9375 | -589.4 | -209.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 1 | -601.8 | -193.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 1.25 | -649.0 | -131.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1 | 1.5 | -692.6 | -65.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.01 | -437.0 | -409.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.255 | -476.1 | -399.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.3775 | -503.6 | -382.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.5 | -530.6 | -359.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.625 | -557.7 | -331.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.75 | -583.8 | -299.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.875 | -609.4 | -267.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 0.9375 | -621.7 | -251.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 1 | -634.0 | -236.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 1.25 | -680.6 | -175.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising with the clock running | rise_constraint | 1.5 | 1.5 | -723.8 | -111.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 321.8 | 321.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 423.8 | 423.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 670.9 | 670.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 428.2 | 428.2 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 530.3 | 530.3 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 773.9 | 773.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 522.0 | 522.0 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 622.6 | 622.6 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 860.8 | 860.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 321.8 | 321.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 423.8 | 423.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 670.9 | 670.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 428.2 | 428.2 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 530.3 | 530.3 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 773.9 | 773.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 522.0 | 522.0 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 622.6 | 622.6 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 860.8 | 860.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.01 | 238.3 | 321.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.5 | 337.4 | 423.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1.5 | 542.2 | 670.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.01 | 344.7 | 428.2 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.5 | 442.4 | 530.3 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1.5 | 642.7 | 773.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.01 | 437.5 | 522.0 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.5 | 531.3 | 622.6 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1.5 | 724.6 | 860.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 189.9 | 189.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.1325 | 167.4 | 167.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.255 | 157.9 | 158.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 149.4 | 149.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.75 | 147.3 | 147.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1 | 148.6 | 149.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 159.2 | 159.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.01 | 206.5 | 206.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.1325 | 184.5 | 184.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.255 | 174.5 | 175.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.5 | 166.0 | 166.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.75 | 163.9 | 164.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 1 | 165.2 | 165.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 1.5 | 175.8 | 175.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.01 | 223.1 | 223.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.1325 | 201.1 | 201.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.255 | 191.1 | 191.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.5 | 182.6 | 183.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.75 | 180.5 | 180.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1 | 181.8 | 182.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1.5 | 192.0 | 192.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.01 | 253.9 | 254.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.1325 | 231.9 | 232.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.255 | 221.9 | 222.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.5 | 213.4 | 213.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.75 | 210.7 | 210.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1 | 212.1 | 212.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1.5 | 222.2 | 222.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 298.3 | 298.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.1325 | 276.3 | 276.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.255 | 266.3 | 266.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 256.8 | 257.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.75 | 254.1 | 254.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1 | 255.5 | 255.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 265.1 | 265.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.01 | 354.5 | 354.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.1325 | 333.0 | 333.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.255 | 322.5 | 323.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.5 | 313.0 | 313.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.75 | 309.8 | 309.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1 | 310.1 | 310.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1.5 | 319.2 | 319.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 389.6 | 389.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.1325 | 368.1 | 368.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.255 | 358.1 | 358.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 348.1 | 348.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.75 | 344.4 | 344.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1 | 344.7 | 345.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 353.3 | 353.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 189.9 | 189.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 167.9 | 167.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 158.4 | 158.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 149.4 | 149.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.75 | 147.3 | 147.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1 | 149.1 | 149.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 159.2 | 159.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 206.5 | 206.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 184.5 | 184.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 175.0 | 175.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 166.5 | 166.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.07125 | 0.75 | 164.4 | 164.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 165.7 | 165.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 175.8 | 175.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 223.1 | 223.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 201.1 | 201.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 191.6 | 191.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 183.1 | 183.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 0.75 | 180.5 | 180.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 182.3 | 182.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 192.5 | 192.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 254.4 | 254.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 232.4 | 232.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 222.4 | 222.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 213.4 | 213.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 0.75 | 210.7 | 210.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 1 | 212.0 | 212.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 222.7 | 222.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 298.3 | 298.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 276.8 | 276.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 266.3 | 266.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 257.3 | 257.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.75 | 254.2 | 254.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1 | 255.5 | 255.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 265.1 | 265.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.01 | 354.5 | 354.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 333.0 | 333.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.255 | 323.0 | 323.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.5 | 313.0 | 313.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 0.75 | 309.8 | 309.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 1 | 310.6 | 310.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1 | 1.5 | 319.7 | 319.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 389.6 | 389.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 368.6 | 368.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 358.1 | 358.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 348.1 | 348.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.75 | 344.9 | 344.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1 | 345.2 | 345.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 353.8 | 353.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.01 | 186.0 | 189.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.1325 | 163.5 | 167.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.255 | 154.0 | 158.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.5 | 145.0 | 149.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.75 | 141.9 | 147.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1 | 143.2 | 149.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1.5 | 152.3 | 159.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.07125 | 0.01 | 202.6 | 206.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.07125 | 0.1325 | 180.6 | 184.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.07125 | 0.255 | 170.6 | 175.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.07125 | 0.5 | 161.6 | 166.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.07125 | 0.75 | 159.0 | 164.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.07125 | 1 | 159.8 | 165.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.07125 | 1.5 | 169.4 | 175.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.01 | 219.2 | 223.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.1325 | 197.2 | 201.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.255 | 187.2 | 191.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.5 | 178.2 | 183.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 0.75 | 175.1 | 180.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 1 | 175.9 | 182.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.1325 | 1.5 | 185.5 | 192.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.01 | 250.0 | 254.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.1325 | 228.0 | 232.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.255 | 218.0 | 222.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.5 | 208.5 | 213.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 0.75 | 205.3 | 210.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 1 | 206.1 | 212.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.255 | 1.5 | 215.7 | 222.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.01 | 294.4 | 298.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.1325 | 272.4 | 276.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.255 | 262.4 | 266.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.5 | 252.4 | 257.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.75 | 249.2 | 254.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1 | 249.5 | 255.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1.5 | 258.6 | 265.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.01 | 351.1 | 354.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.1325 | 329.1 | 333.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.255 | 318.6 | 323.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.5 | 308.6 | 313.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 0.75 | 304.9 | 309.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 1 | 305.2 | 310.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1 | 1.5 | 313.3 | 319.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.01 | 386.2 | 389.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.1325 | 364.7 | 368.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.255 | 354.7 | 358.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.5 | 344.2 | 348.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.75 | 340.0 | 344.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1 | 340.3 | 345.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1.5 | 347.9 | 353.8 | glitch |

## Minimum pulse width

Pulse widths by both methods beside the pin's full-swing ramp and the written value, which is the larger of the 10 percent width and the ramp (of the pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not grow as the pulse shrinks). The pass-fail width is the last at which Q still takes and keeps the value, and the 10 percent width the last at which its delay has grown by no more than violation_delay_degrade_pct. Each is the longest over the two values that a clock or gate pulse stores and over the starting histories, and stored names the value and history of the 10 percent width. A dash stands where pass-fail was not searched.

| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | ramp (ps) | written (ps) | at the ramp |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 after a clock cycle | 243.5 | 253.9 | 16.7 | 253.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.06 | 1 after a clock cycle | 246.5 | 255.9 | 100.0 | 255.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.09 | 1 | 249.8 | 258.1 | 150.0 | 258.1 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.105 | 1 | 252.0 | 259.9 | 175.0 | 259.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 255.1 | 262.3 | 200.0 | 262.3 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 260.8 | 267.1 | 233.3 | 267.1 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 279.7 | 284.5 | 300.0 | 300.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 after a clock cycle | 316.8 | 331.9 | 416.7 | 416.7 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 after a clock cycle | 454.6 | 490.8 | 833.3 | 833.3 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 after a clock cycle | 837.7 | 903.3 | 2500.0 | 2500.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.01 | 0 after a clock cycle | 253.1 | 264.5 | 12.5 | 264.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.06 | 0 after a clock cycle | 261.6 | 271.2 | 75.0 | 271.2 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.09 | 0 after a clock cycle | 270.2 | 278.4 | 112.5 | 278.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.1 | 0 after a clock cycle | 273.4 | 281.2 | 125.0 | 281.2 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.12 | 0 after a clock cycle | 280.3 | 287.3 | 150.0 | 287.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.185 | 0 | 309.3 | 313.7 | 231.2 | 313.7 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.25 | 0 | 346.4 | 348.9 | 312.5 | 348.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.5 | 0 | 498.7 | 499.4 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 1.5 | 0 | 941.2 | 941.5 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.01 | 1 after a clock cycle | 200.8 | 211.7 | 12.5 | 211.7 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.06 | 1 after a clock cycle | 202.3 | 212.5 | 75.0 | 212.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.09 | 1 after a clock cycle | 203.2 | 213.1 | 112.5 | 213.1 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.1 | 1 after a clock cycle | 203.5 | 213.4 | 125.0 | 213.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.12 | 1 after a clock cycle | 204.6 | 214.3 | 150.0 | 214.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.185 | 1 after a clock cycle | 212.2 | 220.5 | 231.2 | 231.2 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.25 | 1 after a clock cycle | 224.7 | 231.8 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.5 | 1 after a clock cycle | 274.1 | 285.4 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 1.5 | 1 after a clock cycle | 351.8 | 414.5 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.01 | 0 after a clock cycle | 387.5 | 387.4 | 12.5 | 387.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.25 | 0 after a clock cycle | 526.8 | 526.6 | 312.5 | 526.8 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.4 | 0 after a clock cycle | 629.8 | 629.7 | 500.0 | 629.8 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.5 | 0 after a clock cycle | 700.5 | 700.4 | 625.0 | 700.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 1.5 | 0 | 1320.8 | 1320.6 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 278.1 | 290.8 | 12.5 | 290.8 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 286.1 | 297.1 | 150.0 | 297.1 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 288.5 | 299.0 | 175.0 | 299.0 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 295.4 | 304.6 | 225.0 | 304.6 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 1 | 318.0 | 324.3 | 312.5 | 324.3 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 after a clock cycle | 446.2 | 475.4 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 after a clock cycle | 853.9 | 920.0 | 1875.0 | 1875.0 | yes |
