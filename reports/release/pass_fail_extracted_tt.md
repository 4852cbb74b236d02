# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, extracted view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). Written by `make release` (`uvtau run --release`); do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 46.4 | 72.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.02531 | 52.2 | 77.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 57.6 | 83.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 68.4 | 93.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 86.9 | 112.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 115.7 | 143.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 153.8 | 185.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 195.8 | 235.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 215.3 | 262.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.01 | 36.6 | 59.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.02531 | 42.5 | 65.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.04062 | 47.9 | 70.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.07125 | 58.6 | 81.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.1325 | 77.1 | 100.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.255 | 105.5 | 131.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 0.5 | 142.6 | 174.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 1 | 184.6 | 223.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.04062 | 1.5 | 204.1 | 250.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 28.3 | 49.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.02531 | 34.2 | 54.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 40.0 | 60.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 50.8 | 71.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 69.3 | 89.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 97.2 | 120.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 133.3 | 162.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 174.3 | 211.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 193.4 | 238.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 16.6 | 34.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.02531 | 22.5 | 39.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 28.3 | 45.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 39.1 | 56.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 57.1 | 74.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 84.5 | 104.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 119.6 | 144.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 158.7 | 191.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 176.8 | 216.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 2.0 | 17.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.02531 | 7.8 | 22.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 13.2 | 28.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 23.9 | 39.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 42.0 | 57.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 68.4 | 85.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 102.5 | 123.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 140.1 | 167.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 157.2 | 190.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.01 | -7.3 | 7.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.02531 | -2.0 | 12.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.04062 | 3.4 | 18.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.07125 | 14.2 | 29.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.1325 | 31.7 | 47.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.255 | 58.6 | 75.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 0.5 | 92.3 | 111.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 1 | 128.9 | 154.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.3775 | 1.5 | 145.5 | 175.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | -13.7 | 0.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.02531 | -8.3 | 6.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | -2.9 | 11.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 7.3 | 22.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 24.9 | 40.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 51.3 | 67.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 85.0 | 104.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 121.1 | 145.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 137.7 | 166.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | -21.5 | -6.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.02531 | -16.1 | -1.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | -10.7 | 4.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | -0.5 | 14.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 16.6 | 31.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 43.0 | 59.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 76.2 | 94.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 111.8 | 135.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 127.9 | 155.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | -23.9 | -9.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.02531 | -18.6 | -3.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | -13.2 | 1.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | -3.4 | 11.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 13.2 | 28.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 39.6 | 55.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 72.8 | 91.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 107.9 | 130.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 124.0 | 150.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | -21.0 | -5.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.02531 | -15.6 | -0.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | -10.3 | 4.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | -1.0 | 14.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 15.6 | 31.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 41.5 | 57.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 74.7 | 92.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 109.9 | 131.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 125.5 | 150.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 95.7 | 108.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.02531 | 102.1 | 114.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 108.4 | 121.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 122.1 | 134.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 150.4 | 163.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 208.5 | 221.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 316.9 | 330.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 496.6 | 513.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 644.5 | 663.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.01 | 85.0 | 97.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.02531 | 91.3 | 103.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.04062 | 97.7 | 110.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.07125 | 111.3 | 123.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.1325 | 140.1 | 152.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.255 | 197.8 | 209.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 0.5 | 306.2 | 319.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 1 | 485.4 | 501.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.04062 | 1.5 | 632.8 | 651.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 75.7 | 87.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.02531 | 82.0 | 94.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 88.4 | 100.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 102.1 | 114.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 130.4 | 142.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 188.5 | 200.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 296.4 | 309.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 475.6 | 490.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 622.6 | 640.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 59.1 | 70.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.02531 | 64.9 | 76.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 71.3 | 83.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 85.0 | 96.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 113.3 | 125.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 170.9 | 182.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 278.3 | 290.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 456.5 | 471.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 603.0 | 620.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 32.2 | 43.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.02531 | 38.6 | 49.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 44.9 | 55.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 58.1 | 69.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 86.4 | 97.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 143.1 | 154.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 248.5 | 260.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 426.3 | 440.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 572.8 | 589.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.01 | 12.2 | 23.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.02531 | 18.6 | 29.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.04062 | 24.9 | 35.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.07125 | 38.6 | 49.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.1325 | 66.4 | 77.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.255 | 123.0 | 133.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 0.5 | 227.1 | 239.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 1 | 403.8 | 417.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.3775 | 1.5 | 550.3 | 566.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | -3.9 | 6.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.02531 | 2.4 | 12.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 9.3 | 19.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 22.9 | 33.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 50.8 | 61.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 106.9 | 117.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 210.4 | 221.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 386.2 | 399.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 532.7 | 547.8 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | -29.3 | -19.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.02531 | -22.5 | -12.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | -15.6 | -5.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | -2.0 | 8.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 26.4 | 36.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 82.5 | 92.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 184.1 | 195.2 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 358.9 | 371.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 504.9 | 519.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | -46.9 | -37.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.02531 | -40.5 | -30.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | -33.7 | -24.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | -19.5 | -10.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 8.8 | 18.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 64.5 | 74.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 165.5 | 176.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 339.4 | 351.9 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 484.9 | 499.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | -68.8 | -60.0 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.02531 | -62.5 | -53.5 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | -55.7 | -46.7 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | -41.5 | -32.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | -13.2 | -4.1 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 42.5 | 51.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 142.1 | 152.3 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 314.0 | 326.4 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 459.0 | 472.6 | push_out |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 288.1 | 288.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 434.1 | 434.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 717.3 | 717.3 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 414.6 | 414.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 558.1 | 558.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 835.0 | 835.0 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 511.2 | 511.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 650.4 | 650.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 919.4 | 919.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.01 | -161.6 | -142.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.07125 | -146.0 | -126.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.1325 | -137.2 | -117.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.255 | -128.4 | -106.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.3775 | -124.0 | -100.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.5 | -122.1 | -97.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.625 | -122.1 | -95.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.75 | -123.5 | -96.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.875 | -126.0 | -97.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.9375 | -127.4 | -98.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1 | -129.4 | -100.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.25 | -137.7 | -107.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.5 | -148.4 | -116.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.01 | -167.5 | -148.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.07125 | -151.4 | -131.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.1325 | -142.6 | -123.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.255 | -133.8 | -112.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.3775 | -129.4 | -106.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.5 | -127.4 | -102.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.625 | -127.4 | -101.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.75 | -128.9 | -102.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.875 | -131.3 | -103.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 0.9375 | -132.8 | -104.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1 | -134.8 | -106.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1.25 | -143.6 | -113.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.025 | 1.5 | -153.8 | -122.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.01 | -172.9 | -154.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.07125 | -157.2 | -137.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.1325 | -148.4 | -129.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.255 | -139.6 | -118.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.3775 | -135.3 | -112.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.5 | -133.3 | -108.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.625 | -133.3 | -107.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.75 | -134.8 | -107.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.875 | -137.2 | -109.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 0.9375 | -138.7 | -110.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1 | -140.6 | -112.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1.25 | -148.9 | -119.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.04062 | 1.5 | -159.7 | -128.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.01 | -184.1 | -165.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.07125 | -168.0 | -149.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.1325 | -159.7 | -140.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.255 | -150.9 | -129.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.3775 | -146.5 | -123.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.5 | -144.5 | -120.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.625 | -144.0 | -119.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.75 | -145.5 | -119.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.875 | -147.9 | -121.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.9375 | -149.9 | -122.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1 | -151.4 | -123.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.25 | -160.2 | -131.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.5 | -170.4 | -140.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.01 | -206.1 | -188.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.07125 | -189.9 | -172.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.1325 | -181.2 | -163.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.255 | -172.4 | -152.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.3775 | -168.0 | -146.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.5 | -166.0 | -142.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.625 | -166.0 | -141.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.75 | -167.0 | -142.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.875 | -169.4 | -143.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.9375 | -170.9 | -145.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1 | -172.9 | -146.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.25 | -181.6 | -153.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.5 | -191.9 | -163.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.01 | -241.7 | -225.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.07125 | -225.6 | -209.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.1325 | -216.8 | -200.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.255 | -207.5 | -188.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.3775 | -202.6 | -182.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.5 | -200.7 | -179.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.625 | -200.2 | -177.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.75 | -201.7 | -178.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.875 | -204.1 | -179.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.9375 | -205.6 | -180.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1 | -207.0 | -182.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.25 | -215.8 | -189.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.5 | -226.1 | -199.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.01 | -267.6 | -252.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.07125 | -252.0 | -236.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.1325 | -243.2 | -226.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.255 | -233.4 | -215.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.3775 | -228.5 | -209.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.5 | -226.1 | -205.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.625 | -225.6 | -204.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.75 | -227.1 | -204.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.875 | -229.0 | -206.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.9375 | -230.5 | -207.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1 | -232.4 | -208.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.25 | -240.7 | -215.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.5 | -251.0 | -225.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.01 | -288.1 | -273.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.07125 | -272.5 | -257.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.1325 | -263.7 | -248.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.255 | -254.4 | -236.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.3775 | -249.0 | -230.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.5 | -246.6 | -226.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.625 | -246.1 | -225.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.75 | -247.1 | -225.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.875 | -249.0 | -226.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.9375 | -250.5 | -227.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1 | -252.4 | -229.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.25 | -260.7 | -236.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.5 | -271.0 | -246.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.01 | -320.8 | -307.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.07125 | -305.2 | -291.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.1325 | -296.4 | -281.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.255 | -286.6 | -270.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.3775 | -281.2 | -263.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.5 | -278.8 | -259.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.625 | -277.8 | -257.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.75 | -278.8 | -257.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.875 | -280.8 | -259.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.9375 | -282.2 | -260.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1 | -283.7 | -261.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.25 | -291.5 | -268.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.5 | -301.8 | -278.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.01 | -344.7 | -331.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.07125 | -329.1 | -315.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.1325 | -320.8 | -306.5 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.255 | -310.5 | -294.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.3775 | -305.2 | -287.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.5 | -302.2 | -283.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.625 | -301.3 | -282.0 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.75 | -302.2 | -281.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.875 | -304.2 | -283.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 0.9375 | -305.2 | -284.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1 | -306.6 | -285.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1.25 | -314.5 | -292.1 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1 | 1.5 | -324.7 | -301.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.01 | -377.0 | -364.9 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.07125 | -361.8 | -349.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.1325 | -353.5 | -339.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.255 | -343.3 | -327.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.3775 | -337.4 | -320.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.5 | -334.5 | -316.6 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.625 | -333.5 | -314.7 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.75 | -334.0 | -314.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.875 | -335.4 | -315.3 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.9375 | -336.9 | -316.2 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1 | -338.4 | -317.4 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.25 | -345.7 | -323.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.5 | -355.0 | -332.8 | push_out |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 162.1 | 162.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.255 | 128.9 | 128.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 122.6 | 122.6 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.75 | 124.0 | 124.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1 | 129.9 | 129.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 148.9 | 148.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.01 | 206.5 | 206.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.255 | 172.9 | 172.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.5 | 166.5 | 166.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.75 | 167.5 | 167.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1 | 173.3 | 173.3 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1.5 | 192.9 | 192.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.01 | 242.2 | 242.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.255 | 208.0 | 208.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.5 | 201.2 | 201.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.75 | 202.1 | 202.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1 | 207.5 | 207.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1.5 | 227.1 | 227.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 289.1 | 289.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.255 | 254.9 | 254.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 247.1 | 247.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.75 | 247.6 | 247.6 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1 | 252.9 | 252.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 271.5 | 271.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.01 | 345.2 | 345.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.255 | 311.0 | 311.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.5 | 302.7 | 302.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.75 | 302.7 | 302.7 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1 | 307.1 | 307.1 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1.5 | 325.2 | 325.2 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 377.4 | 377.4 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.255 | 343.8 | 343.8 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 335.0 | 335.0 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.75 | 334.5 | 334.5 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1 | 338.9 | 338.9 | glitch |
| sky130_fd_sc_hd__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 356.0 | 356.0 | glitch |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 90.3 | 135.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 101.6 | 146.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 111.8 | 156.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 132.8 | 177.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 169.4 | 214.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 221.7 | 271.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 285.2 | 343.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 320.8 | 388.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 72.3 | 109.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 83.5 | 120.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 93.8 | 131.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 114.7 | 151.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 150.9 | 189.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 202.1 | 246.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 264.6 | 318.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 300.3 | 362.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 62.0 | 90.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 72.8 | 101.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 83.5 | 112.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 104.0 | 132.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 139.6 | 170.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 189.5 | 225.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 250.5 | 296.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 285.6 | 340.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 48.8 | 70.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 60.1 | 81.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 70.3 | 92.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 91.3 | 113.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 126.5 | 149.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 174.3 | 201.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 233.9 | 270.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 268.6 | 312.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 35.6 | 55.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 46.4 | 66.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 57.1 | 76.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 77.6 | 97.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 112.3 | 132.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 159.2 | 182.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 217.3 | 246.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 252.0 | 286.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | 30.3 | 49.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 41.0 | 59.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 51.3 | 70.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 71.8 | 90.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 106.0 | 125.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 152.8 | 174.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 210.0 | 236.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 244.1 | 275.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | 28.8 | 47.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 39.6 | 58.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 50.3 | 68.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 70.3 | 89.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 104.5 | 123.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 150.9 | 172.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 207.5 | 233.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 241.2 | 270.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 34.7 | 52.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 45.4 | 63.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 55.7 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 75.7 | 93.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 109.4 | 127.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 155.8 | 175.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 211.4 | 235.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 244.6 | 271.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 189.0 | 207.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 199.2 | 217.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 210.4 | 228.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 234.9 | 252.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 285.6 | 303.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 389.2 | 407.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 568.8 | 587.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 713.4 | 732.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 168.0 | 184.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 178.2 | 194.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 189.5 | 205.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 213.9 | 229.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 264.6 | 280.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 368.2 | 384.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 547.4 | 564.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 691.4 | 709.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 150.4 | 165.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 160.6 | 175.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 171.9 | 187.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 196.3 | 211.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 247.1 | 262.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 350.6 | 365.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 528.8 | 545.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 673.3 | 690.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 122.6 | 137.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 132.8 | 147.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 144.0 | 158.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 168.5 | 182.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 219.2 | 233.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 322.8 | 337.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 500.5 | 516.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 645.0 | 661.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 85.9 | 99.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 96.2 | 109.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 107.4 | 120.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 131.8 | 145.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 183.1 | 196.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 285.6 | 299.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 462.9 | 477.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 607.4 | 622.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | 61.0 | 73.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 71.3 | 83.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 82.5 | 95.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 106.9 | 119.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 158.2 | 170.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 260.3 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 437.0 | 450.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 581.5 | 596.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | 43.0 | 55.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | 53.2 | 65.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 64.9 | 77.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 89.4 | 101.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 140.6 | 152.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 242.7 | 254.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 418.5 | 431.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 562.5 | 576.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 20.0 | 31.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | 30.8 | 42.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 42.5 | 53.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 67.4 | 78.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 118.7 | 130.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 220.2 | 231.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 394.5 | 407.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 538.6 | 551.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 117.2 | 162.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 135.7 | 181.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 186.5 | 231.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 238.8 | 287.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1 | 310.1 | 363.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 356.9 | 416.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 99.1 | 137.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 117.7 | 155.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 168.0 | 206.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 219.7 | 261.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 290.5 | 338.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 336.9 | 390.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 75.7 | 97.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 94.2 | 116.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 144.0 | 166.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 195.3 | 219.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1 | 264.2 | 293.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 309.1 | 343.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 62.0 | 81.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 80.6 | 100.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 130.9 | 150.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 182.1 | 203.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1 | 250.0 | 274.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 294.4 | 321.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.01 | 54.7 | 73.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 73.2 | 92.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.255 | 123.5 | 142.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.5 | 174.8 | 195.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1 | 242.7 | 264.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1.5 | 286.6 | 310.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 60.5 | 78.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 78.6 | 97.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 128.9 | 147.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 180.7 | 199.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1 | 248.5 | 269.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 292.0 | 314.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 244.1 | 263.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 268.1 | 287.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 334.5 | 354.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 423.3 | 443.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1 | 585.9 | 606.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 723.6 | 743.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 222.7 | 239.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 246.1 | 263.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 313.0 | 330.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 401.9 | 419.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 564.0 | 582.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 701.7 | 719.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 179.2 | 194.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 203.1 | 217.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 270.0 | 284.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 359.4 | 373.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1 | 522.0 | 537.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 659.7 | 675.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 144.5 | 158.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 168.5 | 181.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 235.4 | 248.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 324.2 | 337.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1 | 487.8 | 501.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 626.5 | 641.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.01 | 104.5 | 116.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 128.4 | 140.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.255 | 195.3 | 207.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.5 | 283.7 | 296.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1 | 447.3 | 460.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1.5 | 586.9 | 600.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 84.0 | 95.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 107.9 | 119.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 174.8 | 186.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 263.2 | 274.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1 | 426.8 | 438.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 565.9 | 578.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.01 | 256.8 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.07125 | 278.8 | 296.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.1325 | 294.9 | 313.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.255 | 315.9 | 334.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.5 | 339.8 | 358.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.75 | 353.0 | 371.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1 | 360.8 | 379.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1.5 | 366.7 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.01 | 235.8 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.07125 | 257.8 | 273.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.1325 | 273.9 | 290.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.255 | 294.9 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.5 | 318.8 | 335.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.75 | 332.0 | 348.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1 | 339.8 | 356.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1.5 | 345.7 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.01 | 218.3 | 233.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.07125 | 240.2 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.1325 | 256.3 | 271.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.255 | 277.3 | 292.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.5 | 301.3 | 316.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 0.75 | 314.5 | 329.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 1 | 322.3 | 337.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.1325 | 1.5 | 328.1 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.01 | 190.9 | 205.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.07125 | 212.4 | 226.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.1325 | 229.0 | 243.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.255 | 250.0 | 264.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.5 | 273.4 | 288.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.75 | 287.1 | 301.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1 | 294.4 | 309.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1.5 | 300.3 | 353.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.01 | 170.9 | 184.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.07125 | 192.4 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.1325 | 208.5 | 222.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.255 | 229.5 | 243.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.5 | 253.4 | 267.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 0.75 | 266.6 | 280.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 1 | 274.4 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.3775 | 1.5 | 280.3 | 338.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.01 | 154.8 | 167.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.07125 | 176.3 | 189.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.1325 | 192.4 | 205.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.255 | 213.4 | 226.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.5 | 237.3 | 250.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.75 | 250.5 | 263.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1 | 258.3 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1.5 | 264.2 | 328.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.01 | 129.9 | 142.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.07125 | 151.9 | 164.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.1325 | 168.0 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.255 | 189.0 | 201.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.5 | 212.9 | 225.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 0.75 | 226.1 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 1 | 233.9 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.75 | 1.5 | 239.7 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.01 | 112.8 | 124.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.07125 | 134.3 | 146.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.1325 | 150.9 | 162.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.255 | 171.9 | 183.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.5 | 195.8 | 207.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.75 | 209.0 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1 | 216.8 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1.5 | 222.7 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.01 | 90.8 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.07125 | 112.3 | 123.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.1325 | 128.9 | 140.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.255 | 150.4 | 161.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.5 | 174.3 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.75 | 188.0 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1 | 195.3 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1.5 | 201.2 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.01 | 105.5 | 275.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.07125 | 126.5 | 296.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.1325 | 147.5 | 313.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.255 | 187.0 | 334.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.5 | 245.6 | 358.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.75 | 288.1 | 371.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1 | 319.8 | 379.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1.5 | 364.3 | 428.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.01 | 87.9 | 252.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.07125 | 108.4 | 273.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.1325 | 129.4 | 290.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.255 | 168.9 | 311.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.5 | 226.1 | 335.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.75 | 267.6 | 348.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1 | 299.3 | 356.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1.5 | 343.8 | 403.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.01 | 77.6 | 233.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.07125 | 98.6 | 255.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.1325 | 119.1 | 271.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.255 | 158.2 | 292.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.5 | 213.9 | 316.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 0.75 | 254.9 | 329.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 1 | 285.6 | 337.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.1325 | 1.5 | 329.1 | 381.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.01 | 65.4 | 205.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.07125 | 86.4 | 226.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.1325 | 107.4 | 243.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.255 | 145.5 | 264.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.5 | 199.7 | 288.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.75 | 239.3 | 301.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1 | 269.5 | 309.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1.5 | 312.5 | 353.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.01 | 58.1 | 184.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.07125 | 78.6 | 206.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.1325 | 99.6 | 222.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.255 | 137.7 | 243.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.5 | 191.4 | 267.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 0.75 | 230.5 | 280.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 1 | 260.3 | 289.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.3775 | 1.5 | 302.7 | 338.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.01 | 53.2 | 167.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.07125 | 73.7 | 189.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.1325 | 94.7 | 205.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.255 | 132.8 | 226.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.5 | 186.0 | 250.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.75 | 224.6 | 263.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1 | 253.9 | 281.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1.5 | 296.4 | 328.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.01 | 47.9 | 142.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.07125 | 68.8 | 164.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.1325 | 89.8 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.255 | 127.4 | 201.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.5 | 180.7 | 225.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 0.75 | 218.3 | 241.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 1 | 247.1 | 272.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.75 | 1.5 | 289.1 | 318.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.01 | 47.4 | 124.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.07125 | 67.9 | 146.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.1325 | 88.9 | 162.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.255 | 126.5 | 183.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.5 | 179.7 | 207.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.75 | 216.8 | 239.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1 | 245.6 | 269.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1.5 | 286.6 | 314.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.01 | 53.7 | 101.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.07125 | 74.2 | 123.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.1325 | 95.2 | 140.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.255 | 132.3 | 161.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.5 | 185.5 | 204.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.75 | 222.7 | 243.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1 | 251.0 | 273.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1.5 | 291.5 | 316.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.01 | 197.8 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.07125 | 220.7 | 238.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.1325 | 242.2 | 265.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.255 | 286.6 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.5 | 374.5 | 396.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.75 | 455.6 | 474.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1 | 528.8 | 547.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1.5 | 658.2 | 677.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.01 | 176.3 | 192.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.07125 | 199.2 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.1325 | 221.2 | 239.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.255 | 265.6 | 291.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.5 | 353.0 | 370.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.75 | 434.6 | 451.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1 | 507.3 | 524.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1.5 | 636.7 | 654.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.01 | 158.7 | 173.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.07125 | 181.6 | 196.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.1325 | 203.6 | 220.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.255 | 247.6 | 272.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.5 | 335.4 | 351.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 0.75 | 416.5 | 432.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 1 | 489.7 | 505.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.1325 | 1.5 | 618.7 | 635.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.01 | 130.4 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.07125 | 153.3 | 172.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.1325 | 175.3 | 200.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.255 | 219.7 | 252.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.5 | 307.6 | 331.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.75 | 389.2 | 403.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1 | 461.9 | 477.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1.5 | 591.8 | 607.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.01 | 109.4 | 136.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.07125 | 132.3 | 162.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.1325 | 154.3 | 190.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.255 | 198.7 | 241.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.5 | 286.6 | 321.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 0.75 | 368.2 | 386.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 1 | 441.4 | 456.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.3775 | 1.5 | 571.3 | 586.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.01 | 93.3 | 130.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.07125 | 115.7 | 156.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.1325 | 137.7 | 184.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.255 | 182.1 | 235.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.5 | 270.0 | 315.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.75 | 351.6 | 380.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1 | 424.8 | 439.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1.5 | 554.7 | 570.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.01 | 67.9 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.07125 | 90.8 | 149.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.1325 | 112.8 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.255 | 157.2 | 229.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.5 | 244.1 | 308.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 0.75 | 325.7 | 373.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 1 | 398.9 | 430.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.75 | 1.5 | 529.3 | 544.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.01 | 49.8 | 122.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.07125 | 73.2 | 147.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.1325 | 95.2 | 175.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.255 | 139.2 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.5 | 226.6 | 306.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.75 | 307.6 | 372.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1 | 380.9 | 428.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1.5 | 511.2 | 527.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.01 | 26.4 | 127.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.07125 | 50.3 | 152.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.1325 | 72.3 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.255 | 116.7 | 231.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.5 | 203.6 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.75 | 284.7 | 376.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1 | 357.4 | 433.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1.5 | 487.3 | 531.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.01 | 167.0 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.07125 | 192.4 | 238.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.1325 | 220.7 | 265.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.255 | 272.0 | 317.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.5 | 351.6 | 396.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.75 | 417.0 | 474.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1 | 473.1 | 547.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1.5 | 571.8 | 677.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.01 | 148.9 | 192.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.07125 | 174.3 | 215.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.1325 | 202.6 | 239.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.255 | 253.9 | 291.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.5 | 333.5 | 370.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.75 | 398.4 | 451.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1 | 455.1 | 524.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1.5 | 553.2 | 654.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.01 | 137.7 | 173.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.07125 | 163.6 | 196.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.1325 | 191.9 | 220.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.255 | 243.2 | 272.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.5 | 322.8 | 351.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 0.75 | 387.7 | 432.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 1 | 444.3 | 505.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.1325 | 1.5 | 542.0 | 635.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.01 | 124.5 | 146.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.07125 | 149.9 | 172.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.1325 | 178.2 | 200.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.255 | 230.0 | 252.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.5 | 309.1 | 331.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.75 | 374.5 | 403.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1 | 431.2 | 477.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1.5 | 529.3 | 607.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.01 | 116.2 | 136.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.07125 | 141.6 | 162.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.1325 | 169.9 | 190.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.255 | 221.7 | 241.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.5 | 300.8 | 321.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 0.75 | 366.2 | 386.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 1 | 422.9 | 456.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.3775 | 1.5 | 521.0 | 586.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.01 | 110.8 | 130.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.07125 | 136.2 | 156.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.1325 | 164.6 | 184.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.255 | 215.8 | 235.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.5 | 295.4 | 315.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.75 | 360.8 | 380.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1 | 417.5 | 439.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1.5 | 515.6 | 570.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.01 | 105.0 | 124.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.07125 | 130.4 | 149.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.1325 | 158.2 | 177.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.255 | 210.0 | 229.2 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.5 | 289.1 | 308.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 0.75 | 354.5 | 373.9 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 1 | 411.1 | 430.6 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.75 | 1.5 | 509.8 | 544.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.01 | 103.5 | 122.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.07125 | 128.9 | 147.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.1325 | 156.7 | 175.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.255 | 208.0 | 227.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.5 | 287.6 | 306.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.75 | 353.0 | 372.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1 | 409.7 | 428.7 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1.5 | 507.8 | 527.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.01 | 108.9 | 127.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.07125 | 134.3 | 152.4 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.1325 | 162.1 | 180.5 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.255 | 213.4 | 231.8 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.5 | 292.5 | 311.1 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.75 | 357.9 | 376.3 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1 | 414.6 | 433.0 | push_out |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1.5 | 513.2 | 531.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.01 | -158.7 | -158.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.04062 | -169.4 | -168.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.07125 | -179.7 | -179.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.1325 | -194.3 | -193.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.255 | -212.9 | -212.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.5 | -233.4 | -232.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1 | -248.5 | -248.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1.5 | -248.0 | -247.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.01 | -135.7 | -135.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.04062 | -146.5 | -146.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.07125 | -156.7 | -156.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.1325 | -171.4 | -170.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.255 | -190.4 | -189.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.5 | -210.9 | -210.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1 | -225.6 | -225.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1.5 | -225.6 | -225.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.01 | -114.7 | -114.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.04062 | -125.5 | -125.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.07125 | -135.3 | -134.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.1325 | -150.4 | -149.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.255 | -168.9 | -168.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.5 | -189.5 | -189.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1 | -204.1 | -203.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1.5 | -204.1 | -203.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.01 | -85.4 | -85.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.04062 | -96.2 | -95.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.07125 | -106.4 | -106.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.1325 | -121.1 | -120.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.255 | -139.6 | -139.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.5 | -160.2 | -159.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1 | -175.3 | -174.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1.5 | -174.8 | -174.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.01 | -49.3 | -48.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.04062 | -60.1 | -59.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.07125 | -70.3 | -69.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.1325 | -85.0 | -84.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.255 | -104.0 | -103.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.5 | -124.5 | -124.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1 | -139.2 | -138.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1.5 | -138.7 | -138.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.01 | -25.4 | -24.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.04062 | -36.6 | -36.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.07125 | -46.4 | -45.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.1325 | -61.5 | -61.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.255 | -80.6 | -80.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.5 | -101.6 | -101.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1 | -116.2 | -115.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1.5 | -115.7 | -115.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.01 | -9.8 | -9.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.04062 | -20.5 | -20.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.07125 | -30.8 | -30.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.1325 | -46.4 | -45.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.255 | -65.4 | -64.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.5 | -86.4 | -85.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1 | -101.6 | -101.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1.5 | -101.1 | -100.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.01 | 6.3 | 6.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.04062 | -4.9 | -4.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.07125 | -15.1 | -14.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.1325 | -30.3 | -29.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.255 | -49.8 | -49.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.5 | -70.8 | -70.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1 | -85.9 | -85.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1.5 | -85.4 | -85.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.01 | -108.9 | -108.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.04062 | -121.1 | -121.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.07125 | -134.8 | -134.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.1325 | -163.1 | -163.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.255 | -211.4 | -211.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.5 | -285.2 | -285.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1 | -397.9 | -397.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1.5 | -489.3 | -489.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.01 | -92.8 | -92.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.04062 | -105.0 | -105.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.07125 | -118.7 | -118.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.1325 | -147.0 | -147.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.255 | -195.3 | -195.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.5 | -269.0 | -269.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1 | -381.3 | -381.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1.5 | -472.2 | -472.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.01 | -85.0 | -85.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.04062 | -97.2 | -97.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.07125 | -111.3 | -110.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.1325 | -139.2 | -139.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.255 | -188.0 | -188.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.5 | -261.2 | -261.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1 | -373.0 | -373.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1.5 | -463.4 | -463.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.01 | -77.1 | -77.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.04062 | -89.4 | -89.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.07125 | -103.0 | -103.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.1325 | -131.3 | -131.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.255 | -179.7 | -179.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.5 | -252.9 | -252.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1 | -364.7 | -364.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1.5 | -454.6 | -454.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.01 | -72.3 | -72.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.04062 | -84.5 | -84.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.07125 | -98.1 | -98.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.1325 | -126.5 | -126.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.255 | -174.8 | -174.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.5 | -247.6 | -247.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1 | -358.9 | -358.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1.5 | -449.2 | -448.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.01 | -74.2 | -74.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.04062 | -86.4 | -86.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.07125 | -100.1 | -99.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.1325 | -127.9 | -127.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.255 | -175.8 | -175.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.5 | -248.5 | -248.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1 | -359.9 | -359.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1.5 | -450.2 | -449.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.01 | -79.6 | -79.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.04062 | -91.8 | -91.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.07125 | -105.5 | -105.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.1325 | -133.3 | -132.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.255 | -180.7 | -180.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.5 | -253.4 | -253.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1 | -364.7 | -364.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1.5 | -454.6 | -454.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.01 | -96.7 | -96.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.04062 | -108.9 | -108.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.07125 | -122.6 | -122.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.1325 | -149.9 | -149.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.255 | -197.3 | -197.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.5 | -269.5 | -269.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1 | -380.4 | -380.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1.5 | -470.7 | -470.2 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.01 | -321.3 | -234.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.255 | -359.9 | -188.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.3775 | -390.6 | -163.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.5 | -422.4 | -134.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.625 | -455.1 | -99.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.75 | -487.3 | -63.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.875 | -518.1 | -27.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.9375 | -532.7 | -9.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1 | -546.4 | 9.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.25 | -564.5 | 86.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 1.5 | -540.5 | 164.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.01 | -337.9 | -253.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.255 | -377.0 | -207.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.3775 | -407.2 | -182.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.5 | -439.5 | -153.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.625 | -472.2 | -120.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.75 | -504.9 | -84.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.875 | -536.1 | -49.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 0.9375 | -550.8 | -30.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1 | -565.4 | -12.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.25 | -598.1 | 63.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.07125 | 1.5 | -579.1 | 139.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.01 | -354.0 | -272.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.255 | -393.1 | -226.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.3775 | -423.8 | -201.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.5 | -455.6 | -173.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.625 | -488.8 | -140.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.75 | -521.5 | -105.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.875 | -552.7 | -70.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 0.9375 | -567.9 | -52.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1 | -582.5 | -34.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.25 | -627.4 | 40.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.1325 | 1.5 | -616.7 | 115.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.01 | -383.8 | -306.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.255 | -423.3 | -261.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.3775 | -453.6 | -236.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.5 | -485.8 | -209.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.625 | -519.0 | -177.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.75 | -551.8 | -143.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.875 | -583.5 | -108.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 0.9375 | -598.6 | -91.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1 | -613.8 | -73.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.25 | -668.9 | -1.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.255 | 1.5 | -689.0 | 71.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.01 | -407.7 | -333.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.255 | -447.3 | -288.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.3775 | -478.0 | -264.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.5 | -509.8 | -237.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.625 | -543.0 | -206.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.75 | -575.7 | -172.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.875 | -607.4 | -139.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 0.9375 | -623.0 | -122.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1 | -638.2 | -104.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.25 | -695.3 | -34.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.3775 | 1.5 | -742.7 | 37.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.01 | -427.7 | -355.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.255 | -466.8 | -311.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.3775 | -497.6 | -287.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.5 | -529.8 | -260.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.625 | -562.5 | -229.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.75 | -595.2 | -196.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.875 | -627.4 | -163.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 0.9375 | -642.6 | -146.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1 | -658.2 | -129.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.25 | -715.8 | -60.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.5 | 1.5 | -769.5 | 10.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.01 | -460.0 | -390.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.255 | -499.0 | -347.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.3775 | -529.8 | -323.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.5 | -561.5 | -296.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.625 | -594.2 | -267.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.75 | -627.0 | -234.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.875 | -658.7 | -202.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 0.9375 | -674.3 | -185.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1 | -689.5 | -169.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.25 | -747.6 | -101.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.75 | 1.5 | -802.7 | -33.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.01 | -484.9 | -417.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.255 | -523.9 | -374.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.3775 | -554.7 | -350.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.5 | -586.4 | -324.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.625 | -618.7 | -296.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.75 | -650.9 | -264.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.875 | -682.6 | -231.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 0.9375 | -697.8 | -215.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1 | -712.9 | -199.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1.25 | -771.5 | -133.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1 | 1.5 | -826.7 | -65.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.01 | -521.5 | -456.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.255 | -560.5 | -414.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.3775 | -590.8 | -391.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.5 | -622.1 | -365.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.625 | -654.3 | -337.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.75 | -686.0 | -306.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.875 | -717.3 | -274.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 0.9375 | -732.4 | -258.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1 | -747.6 | -242.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.25 | -805.7 | -178.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 1.5 | 1.5 | -860.4 | -112.3 | push_out |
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
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.1325 | 167.5 | 167.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.255 | 158.2 | 158.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 149.4 | 149.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.75 | 147.0 | 147.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1 | 148.4 | 148.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 159.2 | 159.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.01 | 206.5 | 206.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.1325 | 184.6 | 184.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.255 | 174.8 | 174.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.5 | 166.0 | 166.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 0.75 | 164.1 | 164.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 1 | 165.5 | 165.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.07125 | 1.5 | 175.8 | 175.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.01 | 223.1 | 223.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.1325 | 201.2 | 201.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.255 | 191.4 | 191.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.5 | 182.6 | 182.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 0.75 | 180.2 | 180.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1 | 181.6 | 181.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.1325 | 1.5 | 192.4 | 192.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.01 | 253.9 | 253.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.1325 | 231.9 | 231.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.255 | 222.2 | 222.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.5 | 213.4 | 213.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 0.75 | 210.4 | 210.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1 | 211.9 | 211.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.255 | 1.5 | 222.2 | 222.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 298.3 | 298.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.1325 | 276.4 | 276.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.255 | 266.1 | 266.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 256.8 | 256.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.75 | 254.4 | 254.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1 | 255.4 | 255.4 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 265.1 | 265.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.01 | 354.5 | 354.5 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.1325 | 333.0 | 333.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.255 | 322.8 | 322.8 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.5 | 313.0 | 313.0 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 0.75 | 309.6 | 309.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1 | 310.1 | 310.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1 | 1.5 | 319.3 | 319.3 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 389.6 | 389.6 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.1325 | 368.2 | 368.2 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.255 | 357.9 | 357.9 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 348.1 | 348.1 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.75 | 344.7 | 344.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1 | 344.7 | 344.7 | glitch |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 353.5 | 353.5 | glitch |

## Minimum pulse width

Pulse widths by both methods beside the pin's full-swing ramp and the written value, which is the larger of the 10 percent width and the ramp (of the pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not grow as the pulse shrinks). The pass-fail width is the last at which Q still takes and keeps the value, and the 10 percent width the last at which its delay has grown by no more than violation_delay_degrade_pct. Each is the longer of the two values that a clock or gate pulse stores, and stored names the value of the 10 percent width. A dash stands where pass-fail was not searched.

| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | ramp (ps) | written (ps) | at the ramp |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 243.5 | 253.8 | 16.7 | 253.8 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.06 | 1 | 246.5 | 255.9 | 100.0 | 255.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.09 | 1 | 249.5 | 258.1 | 150.0 | 258.1 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.105 | 1 | 251.8 | 259.9 | 175.0 | 259.9 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 254.8 | 262.3 | 200.0 | 262.3 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 260.6 | 267.1 | 233.3 | 267.1 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 279.8 | 284.5 | 300.0 | 300.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 | 316.6 | 331.9 | 416.7 | 416.7 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 454.6 | 490.8 | 833.3 | 833.3 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 837.7 | 903.2 | 2500.0 | 2500.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.01 | 0 | 253.1 | 264.4 | 12.5 | 264.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.06 | 0 | 261.6 | 271.1 | 75.0 | 271.1 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.09 | 0 | 269.9 | 278.3 | 112.5 | 278.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.1 | 0 | 273.2 | 281.1 | 125.0 | 281.1 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.12 | 0 | 280.1 | 287.3 | 150.0 | 287.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.185 | 0 | 309.2 | 313.7 | 231.2 | 313.7 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.25 | 0 | 346.2 | 348.9 | 312.5 | 348.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.5 | 0 | 498.6 | 499.4 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 1.5 | 0 | 941.2 | 941.5 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.01 | 1 | 186.7 | 198.1 | 12.5 | 198.1 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.06 | 1 | 192.1 | 202.9 | 75.0 | 202.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.09 | 1 | 195.3 | 205.5 | 112.5 | 205.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.1 | 1 | 196.4 | 206.4 | 125.0 | 206.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.12 | 1 | 198.5 | 208.3 | 150.0 | 208.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.185 | 1 | 209.1 | 217.4 | 231.2 | 231.2 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.25 | 1 | 222.9 | 230.3 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.5 | 1 | 273.4 | 285.2 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 1.5 | 1 | 351.8 | 414.4 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.01 | 0 | 387.5 | 387.4 | 12.5 | 387.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.25 | 0 | 526.8 | 526.6 | 312.5 | 526.8 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.4 | 0 | 629.7 | 629.7 | 500.0 | 629.7 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.5 | 0 | 700.4 | 700.4 | 625.0 | 700.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 1.5 | 0 | 1320.8 | 1320.6 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 278.1 | 290.8 | 12.5 | 290.8 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 286.0 | 297.1 | 150.0 | 297.1 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 288.5 | 299.0 | 175.0 | 299.0 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 295.3 | 304.6 | 225.0 | 304.6 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 1 | 318.3 | 324.2 | 312.5 | 324.2 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 446.3 | 475.3 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 853.9 | 920.0 | 1875.0 | 1875.0 | yes |
