# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, extracted view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). Written by `make release` (`uvtau run --release`); do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 46.4 | 72.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.02531 | 52.4 | 77.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 57.9 | 83.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 68.4 | 93.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 86.9 | 112.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 115.9 | 143.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 153.9 | 185.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 195.8 | 235.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 215.2 | 262.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.01 | 36.6 | 59.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.02531 | 42.1 | 65.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.04062 | 47.6 | 70.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.07125 | 58.6 | 81.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.1325 | 77.1 | 100.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.255 | 105.6 | 131.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.5 | 142.6 | 174.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 1 | 184.6 | 223.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 1.5 | 204.0 | 250.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 28.3 | 49.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.02531 | 34.3 | 54.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 39.8 | 60.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 50.8 | 71.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 69.3 | 89.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 96.8 | 120.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 133.3 | 162.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 174.3 | 211.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 193.3 | 237.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 16.6 | 34.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.02531 | 22.6 | 39.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 28.1 | 45.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 39.1 | 56.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 57.1 | 74.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 84.6 | 104.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 119.6 | 144.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 158.7 | 191.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 176.8 | 216.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 2.0 | 17.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.02531 | 7.5 | 22.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 13.5 | 28.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 24.0 | 39.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 42.0 | 57.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 68.5 | 85.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 102.5 | 123.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 140.4 | 167.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 157.3 | 190.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.01 | -7.3 | 7.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.02531 | -1.8 | 12.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.04062 | 3.7 | 18.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.07125 | 14.2 | 29.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.1325 | 31.7 | 47.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.255 | 58.2 | 75.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.5 | 92.2 | 111.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 1 | 128.9 | 154.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 1.5 | 145.6 | 175.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | -13.7 | 0.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.02531 | -8.2 | 6.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | -2.7 | 11.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 7.3 | 22.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 24.8 | 40.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 51.3 | 67.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 84.9 | 104.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 121.1 | 145.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 137.3 | 166.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | -21.5 | -6.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.02531 | -16.0 | -1.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | -10.5 | 4.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | -0.5 | 14.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 16.5 | 31.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 43.0 | 59.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 76.0 | 94.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 111.9 | 134.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 127.8 | 155.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | -23.9 | -9.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.02531 | -18.4 | -3.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | -13.4 | 1.4 | push_out |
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
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 95.7 | 108.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.02531 | 102.2 | 114.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 108.7 | 121.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 122.2 | 134.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 150.7 | 163.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 208.2 | 221.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 316.7 | 330.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 496.6 | 513.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 644.5 | 663.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.01 | 85.0 | 97.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.02531 | 91.5 | 103.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.04062 | 98.0 | 110.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.07125 | 111.5 | 123.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.1325 | 140.0 | 152.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.255 | 198.0 | 209.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.5 | 306.0 | 319.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 1 | 485.4 | 501.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 1.5 | 632.8 | 651.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 75.7 | 87.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.02531 | 82.2 | 94.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 88.7 | 100.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 102.2 | 114.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 130.7 | 142.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 188.7 | 200.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 296.7 | 309.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 475.6 | 490.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 622.6 | 640.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 59.1 | 70.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.02531 | 65.1 | 76.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 71.6 | 83.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 85.1 | 96.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 113.1 | 125.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 171.1 | 182.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 278.1 | 290.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 456.5 | 471.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 603.5 | 620.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 32.2 | 43.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.02531 | 38.2 | 49.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 44.7 | 55.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 58.2 | 69.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 86.2 | 97.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 143.2 | 154.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 248.8 | 260.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 426.3 | 440.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 572.8 | 589.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.01 | 12.2 | 23.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.02531 | 18.7 | 29.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.04062 | 25.2 | 35.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.07125 | 38.7 | 49.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.1325 | 66.7 | 77.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.255 | 122.7 | 133.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.5 | 227.2 | 239.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 1 | 403.8 | 417.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 1.5 | 550.4 | 566.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | -3.9 | 6.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.02531 | 2.6 | 12.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 9.1 | 19.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 22.6 | 33.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 51.1 | 61.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 107.1 | 117.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 210.1 | 221.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 386.2 | 399.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 532.3 | 547.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | -29.3 | -19.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.02531 | -22.8 | -12.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | -15.8 | -5.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | -1.8 | 8.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 26.7 | 36.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 82.2 | 92.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 184.2 | 195.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 358.9 | 371.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 505.0 | 519.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | -46.9 | -37.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.02531 | -40.4 | -30.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | -33.9 | -24.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | -19.4 | -10.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 9.1 | 18.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 64.6 | 74.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 165.7 | 176.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 339.4 | 351.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 484.6 | 499.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | -68.8 | -60.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.02531 | -62.3 | -53.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | -55.8 | -46.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | -41.3 | -32.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | -13.3 | -4.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 42.2 | 51.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 142.2 | 152.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 314.0 | 326.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 458.7 | 472.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 288.1 | 288.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 434.1 | 434.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 717.0 | 717.0 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 414.6 | 414.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 558.1 | 558.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 834.6 | 834.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 511.2 | 511.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 650.4 | 650.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 919.4 | 919.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.01 | -161.6 | -142.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.07125 | -145.6 | -126.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.1325 | -137.1 | -117.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.255 | -128.6 | -106.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.3775 | -124.1 | -100.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.5 | -122.1 | -97.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.625 | -122.1 | -95.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.75 | -123.5 | -96.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.875 | -126.0 | -97.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.9375 | -127.7 | -98.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1 | -129.5 | -100.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.25 | -137.9 | -107.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.5 | -148.3 | -116.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.01 | -167.5 | -148.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.07125 | -151.5 | -131.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.1325 | -142.5 | -123.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.255 | -134.0 | -112.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.3775 | -129.5 | -106.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.5 | -127.5 | -102.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.625 | -127.4 | -101.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.75 | -128.9 | -102.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.875 | -131.4 | -103.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.9375 | -133.1 | -104.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1 | -134.8 | -106.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1.25 | -143.2 | -113.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1.5 | -154.2 | -122.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.01 | -172.9 | -154.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.07125 | -156.9 | -137.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.1325 | -148.4 | -129.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.255 | -139.9 | -118.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.3775 | -135.4 | -112.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.5 | -133.4 | -108.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.625 | -133.3 | -107.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.75 | -134.8 | -108.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.875 | -137.2 | -109.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.9375 | -138.5 | -110.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1 | -140.7 | -112.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1.25 | -149.1 | -119.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1.5 | -159.5 | -128.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.01 | -184.1 | -165.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.07125 | -168.1 | -149.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.1325 | -159.6 | -140.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.255 | -150.6 | -129.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.3775 | -146.1 | -123.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.5 | -144.6 | -120.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.625 | -144.1 | -119.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.75 | -145.5 | -119.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.875 | -148.0 | -121.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.9375 | -149.7 | -122.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1 | -151.5 | -123.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.25 | -159.9 | -130.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.5 | -170.8 | -140.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.01 | -206.1 | -188.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.07125 | -190.1 | -172.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.1325 | -181.6 | -163.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.255 | -172.6 | -152.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.3775 | -168.1 | -146.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.5 | -166.1 | -142.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.625 | -166.0 | -141.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.75 | -167.0 | -142.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.875 | -169.4 | -143.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.9375 | -171.2 | -144.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1 | -172.9 | -146.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.25 | -181.3 | -153.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.5 | -192.2 | -163.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.01 | -241.7 | -225.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.07125 | -225.7 | -209.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.1325 | -216.7 | -200.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.255 | -207.7 | -188.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.3775 | -202.7 | -182.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.5 | -200.7 | -179.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.625 | -200.2 | -177.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.75 | -201.6 | -178.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.875 | -204.1 | -179.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.9375 | -205.3 | -180.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1 | -207.0 | -182.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.25 | -216.0 | -189.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.5 | -226.4 | -199.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.01 | -267.6 | -252.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.07125 | -251.6 | -236.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.1325 | -243.1 | -226.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.255 | -233.6 | -215.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.3775 | -228.6 | -209.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.5 | -226.1 | -205.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.625 | -226.0 | -204.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.75 | -227.0 | -204.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.875 | -228.9 | -205.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.9375 | -230.4 | -207.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1 | -232.4 | -208.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.25 | -240.8 | -215.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.5 | -251.2 | -225.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.01 | -288.1 | -273.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.07125 | -272.6 | -257.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.1325 | -264.1 | -248.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.255 | -254.1 | -236.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.3775 | -249.1 | -230.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.5 | -246.6 | -226.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.625 | -246.0 | -225.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.75 | -247.0 | -225.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.875 | -249.4 | -226.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.9375 | -250.7 | -227.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1 | -252.4 | -229.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.25 | -260.8 | -236.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.5 | -271.2 | -246.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.01 | -320.8 | -307.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.07125 | -305.3 | -291.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.1325 | -296.3 | -281.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.255 | -286.8 | -270.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.3775 | -281.3 | -263.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.5 | -278.8 | -259.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.625 | -277.7 | -257.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.75 | -278.7 | -257.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.875 | -280.6 | -259.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.9375 | -282.1 | -260.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1 | -283.6 | -261.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.25 | -291.5 | -268.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.5 | -301.9 | -278.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.01 | -344.7 | -331.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.07125 | -329.2 | -315.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.1325 | -320.7 | -306.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.255 | -310.7 | -294.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.3775 | -305.2 | -287.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.5 | -302.2 | -283.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.625 | -301.7 | -282.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.75 | -302.1 | -281.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.875 | -304.0 | -283.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.9375 | -305.0 | -284.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1 | -307.0 | -285.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1.25 | -314.4 | -292.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1.5 | -324.7 | -301.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.01 | -377.0 | -364.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.07125 | -361.5 | -349.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.1325 | -353.5 | -339.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.255 | -343.0 | -327.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.3775 | -337.5 | -320.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.5 | -334.5 | -316.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.625 | -333.4 | -314.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.75 | -333.8 | -314.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.875 | -335.8 | -315.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.9375 | -336.7 | -316.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1 | -338.2 | -317.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.25 | -345.6 | -323.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.5 | -355.0 | -332.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 162.1 | 162.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.255 | 128.9 | 128.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 122.7 | 122.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.75 | 123.9 | 123.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1 | 130.0 | 130.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 148.9 | 148.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.01 | 206.5 | 206.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.255 | 172.9 | 172.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.5 | 166.7 | 166.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.75 | 167.8 | 167.8 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1 | 173.5 | 173.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1.5 | 192.9 | 192.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.01 | 242.2 | 242.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.255 | 208.0 | 208.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.5 | 201.3 | 201.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.75 | 202.0 | 202.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1 | 207.7 | 207.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1.5 | 227.1 | 227.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 289.1 | 289.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.255 | 254.9 | 254.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 247.2 | 247.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.75 | 247.9 | 247.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1 | 253.0 | 253.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 271.4 | 271.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.01 | 345.2 | 345.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.255 | 311.0 | 311.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.5 | 302.9 | 302.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.75 | 302.5 | 302.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1 | 307.2 | 307.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1.5 | 325.0 | 325.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 377.4 | 377.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.255 | 343.8 | 343.8 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 335.1 | 335.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.75 | 334.7 | 334.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1 | 338.8 | 338.8 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 355.6 | 355.6 | glitch |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 90.3 | 135.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 101.3 | 146.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 111.8 | 156.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 132.8 | 177.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 169.3 | 214.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 221.4 | 271.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 285.2 | 343.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 321.0 | 388.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 72.3 | 109.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 83.3 | 120.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 93.8 | 131.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 114.8 | 151.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 151.3 | 189.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 201.8 | 246.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 264.6 | 318.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 300.0 | 362.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 62.0 | 90.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 73.0 | 101.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 83.5 | 112.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 104.0 | 132.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 140.0 | 170.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 189.5 | 225.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 250.5 | 296.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 285.4 | 340.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 48.8 | 70.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 59.8 | 81.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 70.3 | 92.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 91.3 | 113.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 126.3 | 149.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 174.4 | 201.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 233.9 | 270.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 268.4 | 312.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 35.6 | 55.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 46.6 | 66.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 57.1 | 76.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 77.7 | 97.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 112.2 | 132.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 159.2 | 182.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 217.3 | 246.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 251.9 | 286.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | 30.3 | 49.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 40.8 | 59.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 51.3 | 70.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 71.8 | 90.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 106.3 | 125.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 152.8 | 174.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 210.0 | 236.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 244.1 | 275.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | 28.8 | 47.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 39.8 | 58.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 50.3 | 68.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 70.3 | 89.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 104.3 | 123.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 150.8 | 172.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 207.5 | 233.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 241.2 | 270.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 34.7 | 52.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 45.7 | 63.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 55.7 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 75.7 | 93.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 109.7 | 127.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 155.7 | 175.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 211.4 | 235.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 244.7 | 271.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 189.0 | 207.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 199.5 | 217.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 210.5 | 228.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 235.0 | 252.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 286.0 | 303.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 389.0 | 407.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 568.7 | 587.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 713.4 | 732.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 168.0 | 184.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 178.0 | 194.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 189.5 | 205.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 214.0 | 229.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 265.0 | 280.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 368.5 | 384.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 547.4 | 564.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 691.4 | 709.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 150.4 | 165.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 160.4 | 175.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 171.9 | 187.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 196.4 | 211.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 247.4 | 262.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 350.9 | 365.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 528.8 | 545.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 673.3 | 690.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 122.6 | 137.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 132.6 | 147.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 144.1 | 158.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 168.6 | 182.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 219.6 | 233.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 322.6 | 337.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 500.5 | 516.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 645.0 | 661.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 85.9 | 99.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 95.9 | 109.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 107.4 | 120.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 131.4 | 145.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 182.9 | 196.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 285.5 | 299.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 462.9 | 477.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 607.4 | 622.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | 61.0 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 71.0 | 83.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 82.5 | 95.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 107.0 | 119.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 158.0 | 170.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 260.6 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 437.0 | 450.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 581.5 | 596.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | 43.0 | 55.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | 53.5 | 65.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 65.0 | 77.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 89.5 | 101.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 141.0 | 152.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 242.5 | 254.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 418.2 | 431.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 562.8 | 576.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 20.0 | 31.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | 30.5 | 42.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 42.5 | 53.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 67.0 | 78.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 118.5 | 130.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 220.0 | 231.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 394.5 | 407.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 538.5 | 551.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 117.2 | 162.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 135.7 | 181.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 186.2 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 238.5 | 287.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1 | 310.1 | 364.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 356.6 | 416.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 99.1 | 137.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 117.6 | 155.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 168.1 | 206.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 219.5 | 261.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 290.5 | 338.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 337.1 | 390.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 75.7 | 97.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 94.2 | 116.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 144.2 | 166.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 195.4 | 219.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1 | 264.2 | 293.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 309.0 | 343.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 62.0 | 81.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 80.5 | 100.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 131.0 | 150.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 181.8 | 203.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1 | 250.0 | 274.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 294.7 | 321.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.01 | 54.7 | 73.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 73.2 | 92.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.255 | 123.7 | 142.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.5 | 175.0 | 195.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1 | 242.7 | 264.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1.5 | 286.8 | 310.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 60.5 | 78.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 78.5 | 97.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 129.0 | 147.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 180.4 | 199.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1 | 248.5 | 269.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 292.2 | 314.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 244.1 | 263.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 267.6 | 287.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 334.6 | 354.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 423.5 | 443.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1 | 586.3 | 606.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 723.6 | 743.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 222.7 | 239.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 246.2 | 263.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 313.2 | 330.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 402.0 | 419.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 564.3 | 582.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 701.6 | 719.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 179.2 | 194.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 203.2 | 217.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 270.2 | 284.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 359.0 | 373.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1 | 521.8 | 537.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 659.6 | 675.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 144.5 | 158.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 168.0 | 181.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 235.0 | 248.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 324.4 | 337.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1 | 487.7 | 501.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 626.5 | 641.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.01 | 104.5 | 116.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 128.0 | 140.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.255 | 195.0 | 207.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.5 | 283.8 | 296.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1 | 447.6 | 460.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1.5 | 586.9 | 600.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 84.0 | 95.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 108.0 | 119.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 175.0 | 186.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 263.3 | 274.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1 | 426.6 | 438.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 565.9 | 578.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.01 | 256.8 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.07125 | 278.8 | 296.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.1325 | 294.8 | 313.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.255 | 316.3 | 334.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.5 | 339.8 | 358.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.75 | 353.3 | 371.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1 | 360.8 | 379.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1.5 | 366.8 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.01 | 235.8 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.07125 | 257.8 | 273.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.1325 | 273.8 | 290.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.255 | 294.8 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.5 | 318.8 | 335.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.75 | 332.3 | 348.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1 | 339.8 | 356.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1.5 | 345.8 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.01 | 218.3 | 233.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.07125 | 240.3 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.1325 | 256.3 | 271.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.255 | 277.8 | 292.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.5 | 301.3 | 316.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.75 | 314.7 | 329.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 1 | 322.2 | 337.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 1.5 | 328.2 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.01 | 190.9 | 205.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.07125 | 212.4 | 226.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.1325 | 228.9 | 243.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.255 | 249.9 | 264.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.5 | 273.4 | 288.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.75 | 286.9 | 301.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1 | 294.9 | 309.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1.5 | 300.3 | 353.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.01 | 170.9 | 184.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.07125 | 192.4 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.1325 | 208.4 | 222.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.255 | 229.4 | 243.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.5 | 253.4 | 267.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.75 | 266.4 | 280.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 1 | 274.4 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 1.5 | 280.4 | 338.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.01 | 154.8 | 167.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.07125 | 176.3 | 189.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.1325 | 192.3 | 205.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.255 | 213.3 | 226.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.5 | 237.3 | 250.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.75 | 250.8 | 263.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1 | 258.3 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1.5 | 264.2 | 328.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.01 | 129.9 | 142.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.07125 | 151.9 | 164.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.1325 | 167.9 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.255 | 188.9 | 201.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.5 | 212.9 | 225.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.75 | 226.4 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 1 | 233.9 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 1.5 | 239.3 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.01 | 112.8 | 124.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.07125 | 134.3 | 146.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.1325 | 150.8 | 162.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.255 | 171.8 | 183.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.5 | 195.8 | 207.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.75 | 209.3 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1 | 216.8 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1.5 | 222.3 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.01 | 90.8 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.07125 | 112.3 | 123.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.1325 | 128.8 | 140.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.255 | 150.3 | 161.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.5 | 174.3 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.75 | 187.8 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1 | 195.8 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1.5 | 201.3 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.01 | 105.5 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.07125 | 126.5 | 296.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.1325 | 147.5 | 313.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.255 | 187.0 | 334.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.5 | 245.5 | 358.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.75 | 288.2 | 371.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1 | 319.9 | 379.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1.5 | 364.2 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.01 | 87.9 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.07125 | 108.4 | 273.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.1325 | 129.4 | 290.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.255 | 168.9 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.5 | 226.4 | 335.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.75 | 267.6 | 348.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1 | 299.2 | 356.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1.5 | 343.6 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.01 | 77.6 | 233.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.07125 | 98.6 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.1325 | 119.1 | 271.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.255 | 158.1 | 292.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.5 | 214.1 | 316.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.75 | 254.8 | 329.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 1 | 285.4 | 337.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 1.5 | 329.2 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.01 | 65.4 | 205.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.07125 | 86.4 | 226.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.1325 | 107.4 | 243.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.255 | 145.4 | 264.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.5 | 199.9 | 288.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.75 | 239.5 | 301.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1 | 269.7 | 309.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1.5 | 312.4 | 353.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.01 | 58.1 | 184.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.07125 | 78.6 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.1325 | 99.6 | 222.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.255 | 137.6 | 243.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.5 | 191.6 | 267.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.75 | 230.2 | 280.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 1 | 260.3 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 1.5 | 302.5 | 338.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.01 | 53.2 | 167.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.07125 | 73.7 | 189.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.1325 | 94.7 | 205.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.255 | 132.7 | 226.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.5 | 186.2 | 250.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.75 | 224.3 | 263.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1 | 253.9 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1.5 | 296.1 | 328.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.01 | 47.9 | 142.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.07125 | 68.9 | 164.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.1325 | 89.9 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.255 | 127.4 | 201.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.5 | 180.4 | 225.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.75 | 218.4 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 1 | 247.0 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 1.5 | 289.2 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.01 | 47.4 | 124.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.07125 | 67.9 | 146.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.1325 | 88.9 | 162.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.255 | 126.4 | 183.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.5 | 179.4 | 207.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.75 | 216.9 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1 | 245.5 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1.5 | 286.7 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.01 | 53.7 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.07125 | 74.2 | 123.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.1325 | 95.2 | 140.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.255 | 132.7 | 161.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.5 | 185.7 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.75 | 222.8 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1 | 250.9 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1.5 | 291.5 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.01 | 197.8 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.07125 | 220.8 | 238.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.1325 | 242.3 | 265.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.255 | 286.8 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.5 | 374.3 | 396.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.75 | 455.5 | 474.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1 | 528.8 | 547.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1.5 | 658.4 | 677.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.01 | 176.3 | 192.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.07125 | 199.3 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.1325 | 221.3 | 239.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.255 | 265.3 | 291.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.5 | 353.3 | 370.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.75 | 434.6 | 451.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1 | 507.4 | 524.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1.5 | 636.5 | 654.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.01 | 158.7 | 173.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.07125 | 181.7 | 196.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.1325 | 203.7 | 220.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.255 | 247.7 | 272.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.5 | 335.7 | 351.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.75 | 416.5 | 432.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 1 | 489.3 | 505.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 1.5 | 618.9 | 635.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.01 | 130.4 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.07125 | 153.4 | 172.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.1325 | 174.9 | 200.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.255 | 219.4 | 252.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.5 | 307.4 | 331.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.75 | 389.2 | 403.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1 | 462.0 | 477.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1.5 | 591.6 | 607.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.01 | 109.4 | 136.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.07125 | 132.4 | 162.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.1325 | 154.4 | 190.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.255 | 198.9 | 241.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.5 | 286.4 | 321.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.75 | 368.2 | 386.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 1 | 441.4 | 456.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 1.5 | 571.5 | 586.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.01 | 93.3 | 130.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.07125 | 115.8 | 156.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.1325 | 137.8 | 184.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.255 | 182.3 | 235.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.5 | 269.8 | 315.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.75 | 351.5 | 380.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1 | 424.8 | 439.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1.5 | 554.9 | 570.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.01 | 67.9 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.07125 | 90.9 | 149.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.1325 | 112.9 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.255 | 156.9 | 229.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.5 | 244.4 | 308.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.75 | 325.7 | 373.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 1 | 398.9 | 430.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 1.5 | 529.5 | 544.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.01 | 49.8 | 122.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.07125 | 73.3 | 147.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.1325 | 94.8 | 175.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.255 | 139.3 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.5 | 226.3 | 306.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.75 | 307.6 | 372.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1 | 380.9 | 428.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1.5 | 510.9 | 527.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.01 | 26.4 | 127.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.07125 | 50.4 | 152.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.1325 | 72.4 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.255 | 116.9 | 231.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.5 | 203.9 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.75 | 284.6 | 376.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1 | 357.4 | 433.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1.5 | 487.5 | 531.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.01 | 167.0 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.07125 | 192.5 | 238.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.1325 | 220.5 | 265.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.255 | 272.0 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.5 | 351.5 | 396.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.75 | 416.6 | 474.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1 | 473.2 | 547.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1.5 | 571.5 | 677.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.01 | 148.9 | 192.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.07125 | 174.4 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.1325 | 202.4 | 239.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.255 | 253.9 | 291.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.5 | 333.4 | 370.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.75 | 398.5 | 451.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1 | 455.2 | 524.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1.5 | 552.9 | 654.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.01 | 137.7 | 173.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.07125 | 163.2 | 196.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.1325 | 191.7 | 220.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.255 | 243.2 | 272.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.5 | 322.7 | 351.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.75 | 387.8 | 432.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 1 | 443.9 | 505.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 1.5 | 542.2 | 635.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.01 | 124.5 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.07125 | 150.0 | 172.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.1325 | 178.0 | 200.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.255 | 230.0 | 252.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.5 | 309.5 | 331.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.75 | 374.6 | 403.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1 | 430.8 | 477.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1.5 | 529.0 | 607.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.01 | 116.2 | 136.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.07125 | 141.7 | 162.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.1325 | 169.7 | 190.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.255 | 221.7 | 241.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.5 | 301.2 | 321.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.75 | 366.3 | 386.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 1 | 423.0 | 456.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 1.5 | 521.2 | 586.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.01 | 110.8 | 130.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.07125 | 136.3 | 156.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.1325 | 164.3 | 184.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.255 | 215.8 | 235.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.5 | 295.3 | 315.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.75 | 361.0 | 380.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1 | 417.1 | 439.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1.5 | 515.3 | 570.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.01 | 105.0 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.07125 | 130.0 | 149.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.1325 | 158.5 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.255 | 210.0 | 229.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.5 | 289.5 | 308.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.75 | 354.6 | 373.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 1 | 411.2 | 430.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 1.5 | 509.5 | 544.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.01 | 103.5 | 122.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.07125 | 128.5 | 147.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.1325 | 157.0 | 175.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.255 | 208.0 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.5 | 287.5 | 306.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.75 | 353.1 | 372.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1 | 409.8 | 428.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1.5 | 508.0 | 527.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.01 | 108.9 | 127.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.07125 | 133.9 | 152.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.1325 | 162.4 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.255 | 213.4 | 231.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.5 | 292.4 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.75 | 358.0 | 376.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1 | 414.6 | 433.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1.5 | 512.8 | 531.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 159.2 | 170.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.02531 | 164.6 | 175.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.04062 | 169.9 | 180.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.07125 | 180.2 | 190.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.1325 | 194.8 | 204.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.255 | 213.4 | 223.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.5 | 233.9 | 242.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1 | 249.0 | 257.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1.5 | 248.5 | 256.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.01 | 136.2 | 147.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.02531 | 141.6 | 152.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.04062 | 146.9 | 157.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.07125 | 157.2 | 167.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.1325 | 171.8 | 181.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.255 | 190.9 | 200.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.5 | 211.4 | 219.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1 | 226.0 | 234.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1.5 | 226.0 | 233.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.01 | 115.2 | 125.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.02531 | 120.6 | 130.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.04062 | 125.9 | 135.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.07125 | 135.7 | 145.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.1325 | 150.8 | 160.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.255 | 169.4 | 178.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.5 | 189.9 | 198.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1 | 204.5 | 212.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1.5 | 204.5 | 212.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.01 | 86.2 | 96.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.02531 | 91.6 | 101.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.04062 | 96.9 | 106.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.07125 | 106.7 | 116.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.1325 | 121.3 | 130.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.255 | 140.4 | 148.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.5 | 160.9 | 168.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1 | 175.5 | 182.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1.5 | 175.0 | 182.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.01 | 49.7 | 59.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.02531 | 55.1 | 64.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.04062 | 60.4 | 69.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.07125 | 70.7 | 79.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.1325 | 85.3 | 93.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.255 | 104.4 | 112.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.5 | 124.9 | 132.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1 | 139.5 | 146.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1.5 | 139.0 | 146.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.01 | 25.9 | 35.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.02531 | 31.3 | 40.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.04062 | 36.7 | 45.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.07125 | 46.9 | 55.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.1325 | 62.1 | 70.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.255 | 81.1 | 88.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.5 | 102.2 | 109.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1 | 116.8 | 123.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1.5 | 116.3 | 123.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.01 | 10.2 | 19.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.02531 | 15.6 | 24.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.04062 | 20.9 | 29.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.07125 | 31.2 | 39.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.1325 | 46.9 | 54.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.255 | 65.9 | 73.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.5 | 86.9 | 93.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1 | 102.1 | 108.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1.5 | 101.6 | 107.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.01 | 0.4 | 8.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.02531 | 5.8 | 13.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.04062 | 11.2 | 19.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.07125 | 21.5 | 29.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.1325 | 36.6 | 44.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.255 | 56.2 | 63.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 0.5 | 77.2 | 83.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 1 | 92.3 | 98.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.25 | 1.5 | 91.8 | 98.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.01 | -5.3 | 2.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.02531 | 0.1 | 8.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.04062 | 5.4 | 13.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.07125 | 15.7 | 23.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.1325 | 30.9 | 38.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.255 | 50.4 | 57.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.5 | 71.4 | 78.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1 | 86.6 | 92.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1.5 | 86.1 | 92.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 109.4 | 117.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.02531 | 115.2 | 123.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.04062 | 121.6 | 129.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.07125 | 135.3 | 143.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.1325 | 163.6 | 170.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.255 | 211.9 | 218.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.5 | 285.6 | 290.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1 | 398.4 | 402.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1.5 | 489.7 | 493.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.01 | 92.9 | 101.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.02531 | 98.7 | 106.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.04062 | 105.6 | 113.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.07125 | 119.3 | 126.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.1325 | 147.6 | 154.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.255 | 195.9 | 202.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.5 | 269.6 | 274.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1 | 381.9 | 385.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1.5 | 472.7 | 476.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.01 | 85.4 | 95.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.02531 | 91.2 | 100.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.04062 | 97.6 | 106.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.07125 | 111.8 | 120.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.1325 | 139.6 | 147.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.255 | 188.4 | 195.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.5 | 261.6 | 267.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1 | 373.4 | 378.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1.5 | 464.2 | 468.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.01 | 77.9 | 91.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.02531 | 83.7 | 96.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.04062 | 90.1 | 103.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.07125 | 103.8 | 116.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.1325 | 132.1 | 143.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.255 | 180.4 | 190.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.5 | 253.6 | 262.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1 | 364.9 | 371.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1.5 | 455.2 | 460.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.01 | 72.9 | 95.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.02531 | 78.7 | 100.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.04062 | 85.1 | 106.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.07125 | 98.8 | 119.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.1325 | 126.6 | 145.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.255 | 174.9 | 191.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.5 | 248.1 | 261.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1 | 359.4 | 369.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1.5 | 449.2 | 458.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.01 | 74.8 | 107.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.02531 | 80.6 | 112.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.04062 | 87.0 | 117.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.07125 | 100.7 | 130.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.1325 | 128.5 | 155.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.255 | 176.3 | 199.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.5 | 249.0 | 268.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1 | 360.3 | 375.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1.5 | 450.6 | 462.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.01 | 80.2 | 123.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.02531 | 85.5 | 128.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.04062 | 92.4 | 133.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.07125 | 105.5 | 145.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.1325 | 133.3 | 169.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.255 | 181.2 | 212.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.5 | 253.9 | 279.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1 | 365.2 | 384.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1.5 | 455.0 | 470.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.01 | 87.6 | 142.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.02531 | 93.4 | 147.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.04062 | 99.8 | 152.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.07125 | 113.4 | 163.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.1325 | 141.2 | 186.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.255 | 188.6 | 227.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 0.5 | 261.3 | 292.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 1 | 372.1 | 395.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.25 | 1.5 | 462.4 | 481.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.01 | 97.0 | 164.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.02531 | 102.8 | 168.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.04062 | 109.2 | 173.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.07125 | 122.8 | 183.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.1325 | 150.6 | 205.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.255 | 198.0 | 244.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.5 | 270.2 | 307.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1 | 381.0 | 409.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1.5 | 471.3 | 493.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 51.8 | 84.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 60.8 | 92.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 68.8 | 100.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 83.3 | 115.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 109.3 | 142.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 145.8 | 181.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 191.3 | 232.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 217.3 | 264.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 36.6 | 65.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 45.6 | 73.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 53.6 | 81.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 69.1 | 96.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 94.1 | 123.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 130.1 | 163.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 174.6 | 214.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 200.1 | 245.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 26.4 | 50.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 34.9 | 58.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 43.4 | 67.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 58.4 | 82.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 83.4 | 108.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 117.9 | 147.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 160.8 | 197.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 185.8 | 228.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 12.2 | 30.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 20.7 | 39.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 29.2 | 47.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 44.2 | 63.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 68.7 | 88.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 102.2 | 125.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 143.1 | 173.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 166.5 | 202.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | -3.9 | 12.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 4.6 | 20.8 | push_out |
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
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | -17.1 | -1.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | -9.1 | 7.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | -1.1 | 15.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 12.9 | 29.5 | push_out |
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
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 103.5 | 115.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 113.0 | 125.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 123.5 | 135.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 145.0 | 157.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 189.5 | 201.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 279.5 | 291.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 441.7 | 455.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 578.9 | 595.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 87.4 | 99.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 96.9 | 108.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 107.4 | 119.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 129.4 | 140.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 173.9 | 185.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 263.4 | 275.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 425.6 | 439.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 562.3 | 577.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 74.2 | 86.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 83.7 | 95.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 94.2 | 105.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 115.7 | 127.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 160.7 | 172.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 249.7 | 261.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 410.9 | 424.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 547.6 | 562.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 51.3 | 62.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 60.8 | 72.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 70.8 | 82.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 92.3 | 103.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 136.8 | 148.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 225.3 | 237.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 384.9 | 398.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 521.1 | 536.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 18.6 | 29.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 28.1 | 38.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 38.1 | 48.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 59.6 | 70.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 103.6 | 114.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 190.6 | 202.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 348.2 | 360.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 483.2 | 497.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | -5.9 | 4.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 3.6 | 14.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 14.6 | 24.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 36.1 | 46.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 80.2 | 90.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 166.2 | 177.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 322.2 | 334.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 456.2 | 470.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | -24.9 | -14.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | -14.9 | -4.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | -3.9 | 6.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 18.1 | 28.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 62.6 | 72.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 147.6 | 158.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 302.1 | 314.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 436.1 | 449.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | -50.3 | -40.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | -40.3 | -30.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | -29.3 | -19.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | -7.3 | 2.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 37.2 | 47.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 122.2 | 132.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 274.7 | 286.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 407.7 | 420.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.01 | -321.3 | -234.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.255 | -359.9 | -188.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.3775 | -390.7 | -163.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.5 | -421.9 | -134.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.625 | -454.9 | -99.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.75 | -487.3 | -63.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.875 | -518.2 | -27.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.9375 | -532.7 | -9.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1 | -546.1 | 9.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.25 | -564.5 | 86.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.5 | -540.5 | 164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.01 | -337.9 | -253.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.255 | -377.0 | -207.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.3775 | -407.5 | -182.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.5 | -439.0 | -153.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.625 | -472.2 | -120.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.75 | -504.9 | -84.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.875 | -536.0 | -49.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.9375 | -551.1 | -30.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1 | -565.2 | -12.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.25 | -598.1 | 63.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.5 | -579.1 | 139.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.01 | -354.0 | -272.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.255 | -393.1 | -226.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.3775 | -423.6 | -201.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.5 | -455.6 | -173.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.625 | -488.8 | -140.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.75 | -521.5 | -105.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.875 | -552.7 | -70.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.9375 | -567.8 | -52.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1 | -582.4 | -34.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.25 | -627.2 | 40.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.5 | -616.7 | 115.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.01 | -383.8 | -306.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.255 | -423.3 | -261.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.3775 | -453.6 | -236.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.5 | -485.9 | -209.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.625 | -518.8 | -177.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.75 | -551.8 | -143.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.875 | -583.2 | -108.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.9375 | -598.9 | -91.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1 | -613.6 | -73.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.25 | -669.0 | -1.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.5 | -689.0 | 71.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.01 | -407.7 | -333.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.255 | -447.3 | -288.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.3775 | -478.0 | -264.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.5 | -509.8 | -237.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.625 | -542.7 | -206.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.75 | -575.7 | -172.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.875 | -607.6 | -139.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.9375 | -623.0 | -122.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1 | -638.0 | -104.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.25 | -695.4 | -34.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.5 | -742.7 | 37.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.01 | -427.7 | -355.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.255 | -466.8 | -311.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.3775 | -497.8 | -287.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.5 | -529.9 | -260.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.625 | -562.5 | -229.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.75 | -595.2 | -196.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.875 | -627.4 | -163.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.9375 | -642.5 | -146.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1 | -658.1 | -129.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.25 | -716.0 | -60.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.5 | -769.3 | 10.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.01 | -460.0 | -390.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.255 | -499.0 | -347.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.3775 | -529.6 | -323.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.5 | -561.6 | -296.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.625 | -594.3 | -267.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.75 | -627.0 | -234.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.875 | -658.6 | -202.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.9375 | -674.0 | -185.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1 | -689.3 | -169.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.25 | -747.7 | -101.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.5 | -802.6 | -33.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.01 | -484.9 | -417.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.255 | -523.9 | -374.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.3775 | -554.5 | -350.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.5 | -586.0 | -324.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.625 | -618.7 | -296.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.75 | -650.8 | -264.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.875 | -682.5 | -231.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.9375 | -697.8 | -215.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1 | -713.2 | -199.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1.25 | -771.5 | -133.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1.5 | -826.4 | -65.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.01 | -521.5 | -456.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.255 | -560.5 | -414.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.3775 | -590.6 | -391.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.5 | -622.1 | -365.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.625 | -654.3 | -337.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.75 | -686.0 | -306.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.875 | -717.1 | -274.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.9375 | -732.2 | -258.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1 | -747.3 | -242.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.25 | -805.7 | -178.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.5 | -860.0 | -112.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 321.8 | 321.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 423.8 | 423.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 670.9 | 670.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 428.2 | 428.2 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 530.3 | 530.3 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 773.9 | 773.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 522.0 | 522.0 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 622.6 | 622.6 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 860.8 | 860.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 189.9 | 189.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.1325 | 167.4 | 167.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.255 | 157.9 | 157.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 149.4 | 149.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.75 | 147.3 | 147.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1 | 148.6 | 148.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 159.2 | 159.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.01 | 206.5 | 206.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.1325 | 184.5 | 184.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.255 | 174.5 | 174.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.5 | 166.0 | 166.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.75 | 163.9 | 163.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 1 | 165.2 | 165.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 1.5 | 175.8 | 175.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.01 | 223.1 | 223.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.1325 | 201.1 | 201.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.255 | 191.1 | 191.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.5 | 182.6 | 182.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.75 | 180.5 | 180.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1 | 181.8 | 181.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1.5 | 192.0 | 192.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.01 | 253.9 | 253.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.1325 | 231.9 | 231.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.255 | 221.9 | 221.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.5 | 213.4 | 213.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.75 | 210.7 | 210.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1 | 212.1 | 212.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1.5 | 222.2 | 222.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 298.3 | 298.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.1325 | 276.3 | 276.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.255 | 266.3 | 266.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 256.8 | 256.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.75 | 254.1 | 254.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1 | 255.5 | 255.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 265.1 | 265.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.01 | 354.5 | 354.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.1325 | 333.0 | 333.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.255 | 322.5 | 322.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.5 | 313.0 | 313.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.75 | 309.8 | 309.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1 | 310.1 | 310.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1.5 | 319.2 | 319.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 389.6 | 389.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.1325 | 368.1 | 368.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.255 | 358.1 | 358.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 348.1 | 348.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.75 | 344.4 | 344.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1 | 344.7 | 344.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 353.3 | 353.3 | glitch |

## Minimum pulse width

Pulse widths by both methods beside the pin's full-swing ramp and the written value, which is the larger of the 10 percent width and the ramp (of the pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not grow as the pulse shrinks). The pass-fail width is the last at which Q still takes and keeps the value, and the 10 percent width the last at which its delay has grown by no more than violation_delay_degrade_pct. Each is the longer of the two values that a clock or gate pulse stores, and stored names the value of the 10 percent width. A dash stands where pass-fail was not searched.

| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | ramp (ps) | written (ps) | at the ramp |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 243.5 | 253.9 | 16.7 | 253.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.06 | 1 | 246.5 | 255.9 | 100.0 | 255.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.09 | 1 | 249.8 | 258.1 | 150.0 | 258.1 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.105 | 1 | 252.0 | 259.9 | 175.0 | 259.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 255.1 | 262.3 | 200.0 | 262.3 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 260.8 | 267.1 | 233.3 | 267.1 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 279.7 | 284.5 | 300.0 | 300.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 | 316.8 | 331.9 | 416.7 | 416.7 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 454.6 | 490.8 | 833.3 | 833.3 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 837.7 | 903.3 | 2500.0 | 2500.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.01 | 0 | 253.1 | 264.4 | 12.5 | 264.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.06 | 0 | 261.6 | 271.1 | 75.0 | 271.1 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.09 | 0 | 270.2 | 278.3 | 112.5 | 278.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.1 | 0 | 273.1 | 281.1 | 125.0 | 281.1 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.12 | 0 | 280.3 | 287.3 | 150.0 | 287.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.185 | 0 | 309.3 | 313.7 | 231.2 | 313.7 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.25 | 0 | 346.4 | 348.9 | 312.5 | 348.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.5 | 0 | 498.7 | 499.4 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 1.5 | 0 | 941.2 | 941.5 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.01 | 1 | 186.5 | 198.1 | 12.5 | 198.1 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.06 | 1 | 192.5 | 202.9 | 75.0 | 202.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.09 | 1 | 195.6 | 205.5 | 112.5 | 205.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.1 | 1 | 196.6 | 206.4 | 125.0 | 206.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.12 | 1 | 198.7 | 208.3 | 150.0 | 208.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.185 | 1 | 209.4 | 217.4 | 231.2 | 231.2 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.25 | 1 | 223.1 | 230.3 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.5 | 1 | 273.3 | 285.2 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 1.5 | 1 | 351.8 | 414.4 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.01 | 0 | 387.5 | 387.4 | 12.5 | 387.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.25 | 0 | 526.8 | 526.6 | 312.5 | 526.8 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.4 | 0 | 629.8 | 629.7 | 500.0 | 629.8 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.5 | 0 | 700.5 | 700.4 | 625.0 | 700.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 1.5 | 0 | 1320.8 | 1320.6 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 278.1 | 290.8 | 12.5 | 290.8 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 286.1 | 297.1 | 150.0 | 297.1 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 288.5 | 299.0 | 175.0 | 299.0 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 295.4 | 304.6 | 225.0 | 304.6 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 1 | 318.0 | 324.3 | 312.5 | 324.3 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 446.2 | 475.3 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 853.9 | 919.9 | 1875.0 | 1875.0 | yes |
