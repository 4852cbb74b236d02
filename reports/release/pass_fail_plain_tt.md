# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, plain view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). Written by `make release` (`uvtau run --release`); do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 182.1 | 182.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 339.4 | 339.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 598.1 | 598.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 266.1 | 266.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 419.4 | 419.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 669.4 | 669.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 303.2 | 303.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 450.7 | 450.7 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 693.8 | 693.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 127.4 | 132.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.04062 | 137.7 | 142.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.07125 | 145.0 | 149.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.1325 | 154.3 | 158.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.255 | 165.5 | 169.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.5 | 174.3 | 178.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1 | 172.4 | 176.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1.5 | 159.7 | 163.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.01 | 106.4 | 111.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.04062 | 116.2 | 121.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.07125 | 123.5 | 128.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.1325 | 133.3 | 137.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.255 | 144.0 | 148.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.5 | 152.8 | 157.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1 | 151.4 | 155.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1.5 | 138.2 | 142.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.01 | 92.3 | 97.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.04062 | 102.1 | 107.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.07125 | 109.4 | 114.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.1325 | 119.1 | 123.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.255 | 129.9 | 134.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.5 | 138.7 | 142.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1 | 136.7 | 140.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1.5 | 124.0 | 128.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.01 | 74.2 | 79.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.04062 | 84.0 | 88.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.07125 | 91.3 | 95.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.1325 | 101.1 | 105.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.255 | 111.8 | 116.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.5 | 120.6 | 124.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1 | 119.1 | 122.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1.5 | 106.0 | 110.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.01 | 55.7 | 60.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.04062 | 65.4 | 69.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.07125 | 72.8 | 77.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.1325 | 82.5 | 86.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.255 | 93.8 | 97.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.5 | 102.5 | 106.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1 | 101.1 | 104.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1.5 | 87.9 | 91.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.01 | 46.9 | 51.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.04062 | 57.1 | 61.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.07125 | 64.5 | 68.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.1325 | 74.2 | 78.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.255 | 85.4 | 89.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.5 | 94.7 | 98.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1 | 93.3 | 96.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1.5 | 80.6 | 84.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.01 | 44.4 | 48.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.04062 | 54.7 | 58.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.07125 | 62.0 | 65.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.1325 | 71.8 | 75.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.255 | 83.0 | 86.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.5 | 92.3 | 95.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1 | 90.8 | 94.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1.5 | 78.6 | 82.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.01 | 50.3 | 53.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.04062 | 60.1 | 63.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.07125 | 67.9 | 71.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.1325 | 77.6 | 81.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.255 | 88.9 | 92.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.5 | 98.1 | 101.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1 | 97.2 | 100.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1.5 | 84.5 | 88.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 74.7 | 78.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.04062 | 87.9 | 91.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.07125 | 102.1 | 105.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.1325 | 127.0 | 130.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.255 | 165.0 | 168.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.5 | 223.6 | 225.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1 | 314.9 | 316.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1.5 | 391.6 | 392.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.01 | 64.5 | 67.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.04062 | 77.6 | 80.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.07125 | 91.8 | 94.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.1325 | 116.7 | 119.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.255 | 154.8 | 156.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.5 | 212.4 | 214.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1 | 303.2 | 304.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1.5 | 378.9 | 379.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.01 | 62.5 | 67.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.04062 | 76.2 | 80.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.07125 | 89.8 | 94.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.1325 | 114.7 | 118.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.255 | 152.8 | 155.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.5 | 210.0 | 212.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1 | 299.8 | 301.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1.5 | 375.5 | 376.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.01 | 63.0 | 71.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.04062 | 76.7 | 84.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.07125 | 90.8 | 97.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.1325 | 115.2 | 121.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.255 | 153.3 | 158.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.5 | 210.4 | 214.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1 | 299.8 | 302.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1.5 | 374.5 | 376.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.01 | 70.8 | 88.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.04062 | 84.0 | 100.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.07125 | 98.1 | 113.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.1325 | 123.0 | 136.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.255 | 160.6 | 171.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.5 | 217.8 | 225.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1 | 306.6 | 311.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1.5 | 381.3 | 384.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.01 | 82.5 | 112.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.04062 | 95.7 | 123.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.07125 | 109.9 | 134.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.1325 | 134.3 | 155.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.255 | 172.4 | 189.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.5 | 229.0 | 242.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1 | 317.9 | 326.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1.5 | 392.6 | 398.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.01 | 96.2 | 138.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.04062 | 109.4 | 148.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.07125 | 123.5 | 159.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.1325 | 147.9 | 178.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.255 | 185.5 | 210.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.5 | 242.7 | 261.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1 | 331.5 | 343.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1.5 | 406.2 | 414.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.01 | 127.4 | 194.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.04062 | 141.1 | 202.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.07125 | 154.8 | 212.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.1325 | 179.2 | 228.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.255 | 216.8 | 256.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.5 | 273.4 | 303.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1 | 362.3 | 382.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1.5 | 437.0 | 451.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.01 | -127.4 | -127.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.04062 | -137.2 | -137.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.07125 | -144.5 | -144.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.1325 | -154.3 | -153.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.255 | -165.5 | -165.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.5 | -174.3 | -173.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1 | -172.4 | -171.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1.5 | -159.2 | -159.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.01 | -106.0 | -106.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.04062 | -116.2 | -115.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.07125 | -123.5 | -123.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.1325 | -132.8 | -132.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.255 | -144.0 | -143.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.5 | -152.8 | -152.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1 | -150.9 | -150.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1.5 | -138.2 | -137.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.01 | -92.3 | -91.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.04062 | -102.1 | -101.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.07125 | -109.4 | -108.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.1325 | -118.7 | -118.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.255 | -129.9 | -129.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.5 | -138.7 | -138.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1 | -136.7 | -136.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1.5 | -123.5 | -123.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.01 | -73.7 | -73.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.04062 | -84.0 | -83.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.07125 | -91.3 | -90.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.1325 | -100.6 | -100.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.255 | -111.8 | -111.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.5 | -120.6 | -120.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1 | -118.7 | -118.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1.5 | -106.0 | -105.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.01 | -55.2 | -55.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.04062 | -65.4 | -64.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.07125 | -72.8 | -72.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.1325 | -82.5 | -82.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.255 | -93.3 | -93.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.5 | -102.5 | -102.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1 | -100.6 | -100.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1.5 | -87.9 | -87.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.01 | -46.9 | -46.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.04062 | -57.1 | -56.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.07125 | -64.5 | -64.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.1325 | -74.2 | -73.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.255 | -85.4 | -85.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.5 | -94.2 | -94.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1 | -92.8 | -92.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1.5 | -80.1 | -80.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.01 | -44.4 | -43.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.04062 | -54.2 | -54.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.07125 | -62.0 | -61.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.1325 | -71.8 | -71.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.255 | -83.0 | -82.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.5 | -92.3 | -91.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1 | -90.8 | -90.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1.5 | -78.1 | -78.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.01 | -49.8 | -49.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.04062 | -60.1 | -59.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.07125 | -67.4 | -67.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.1325 | -77.6 | -77.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.255 | -88.9 | -88.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.5 | -98.1 | -97.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1 | -96.7 | -96.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1.5 | -84.0 | -84.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.01 | -74.2 | -74.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.04062 | -87.4 | -87.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.07125 | -101.6 | -101.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.1325 | -126.5 | -126.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.255 | -165.0 | -164.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.5 | -223.1 | -223.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1 | -314.5 | -314.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1.5 | -391.1 | -390.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.01 | -64.0 | -64.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.04062 | -77.1 | -77.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.07125 | -91.3 | -91.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.1325 | -116.2 | -115.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.255 | -154.3 | -153.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.5 | -211.9 | -211.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1 | -302.7 | -302.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1.5 | -378.4 | -378.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.01 | -62.0 | -62.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.04062 | -75.7 | -75.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.07125 | -89.4 | -89.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.1325 | -114.3 | -114.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.255 | -152.3 | -151.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.5 | -210.0 | -209.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1 | -299.8 | -299.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1.5 | -375.0 | -374.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.01 | -63.0 | -62.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.04062 | -76.2 | -75.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.07125 | -90.3 | -89.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.1325 | -115.2 | -114.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.255 | -152.8 | -152.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.5 | -210.0 | -209.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1 | -299.3 | -298.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1.5 | -374.0 | -374.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.01 | -70.3 | -69.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.04062 | -84.0 | -83.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.07125 | -97.7 | -97.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.1325 | -122.6 | -122.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.255 | -160.2 | -159.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.5 | -217.3 | -216.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1 | -306.2 | -305.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1.5 | -380.9 | -380.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.01 | -82.0 | -81.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.04062 | -95.2 | -94.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.07125 | -109.4 | -108.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.1325 | -134.3 | -133.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.255 | -171.9 | -171.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.5 | -229.0 | -228.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1 | -317.9 | -316.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1.5 | -392.1 | -391.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.01 | -95.7 | -95.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.04062 | -109.4 | -108.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.07125 | -123.0 | -122.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.1325 | -147.9 | -147.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.255 | -185.5 | -184.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.5 | -242.7 | -241.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1 | -331.1 | -330.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1.5 | -405.8 | -404.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.01 | -127.4 | -126.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.04062 | -140.6 | -139.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.07125 | -154.8 | -153.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.1325 | -179.2 | -178.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.255 | -216.8 | -215.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.5 | -273.4 | -272.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1 | -362.3 | -361.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1.5 | -436.5 | -435.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 33.2 | 42.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 41.5 | 50.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 49.3 | 58.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 64.0 | 73.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 85.9 | 96.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 115.7 | 128.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 150.4 | 168.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 169.4 | 191.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 21.0 | 27.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 29.8 | 36.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 37.6 | 44.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 51.8 | 58.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 72.3 | 80.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 100.6 | 111.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 134.3 | 149.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 152.8 | 172.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 14.6 | 20.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 23.4 | 28.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 31.3 | 36.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 44.9 | 50.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 64.9 | 71.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 91.8 | 100.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 124.0 | 137.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 141.6 | 158.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 6.8 | 11.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 15.6 | 20.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 23.4 | 28.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 36.1 | 41.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 55.7 | 61.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 81.5 | 89.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 112.3 | 122.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 129.4 | 142.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | -1.0 | 3.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 7.3 | 11.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 15.1 | 19.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 27.8 | 32.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 46.4 | 51.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 71.3 | 77.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 100.6 | 109.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 116.7 | 127.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | -4.4 | -0.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 3.9 | 7.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 11.2 | 15.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 23.9 | 27.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 42.5 | 46.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 66.4 | 71.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 95.7 | 102.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 111.3 | 119.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | -4.9 | -1.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 3.4 | 6.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 10.7 | 14.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 22.9 | 26.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 41.5 | 45.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 64.9 | 69.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 93.8 | 99.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 108.9 | 116.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | -0.5 | 2.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 7.3 | 10.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 14.6 | 17.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 26.4 | 29.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 44.4 | 47.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 67.9 | 71.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 95.7 | 100.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 110.8 | 116.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 73.7 | 82.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 83.5 | 92.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 94.2 | 103.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 115.7 | 124.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 158.2 | 167.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 234.9 | 243.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 355.0 | 364.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 451.7 | 461.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 57.1 | 64.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 66.9 | 74.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 77.1 | 84.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 99.1 | 106.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 142.1 | 149.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 217.8 | 225.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 337.4 | 346.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 433.6 | 443.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 44.9 | 51.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 54.7 | 61.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 64.9 | 71.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 86.4 | 93.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 129.9 | 136.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 205.1 | 212.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 324.2 | 332.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 420.4 | 429.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 26.9 | 33.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 36.6 | 43.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 47.4 | 53.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 68.8 | 75.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 111.8 | 118.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 186.0 | 193.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 304.7 | 313.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 401.4 | 410.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 3.4 | 9.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 13.7 | 19.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 24.4 | 30.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 45.9 | 51.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 87.9 | 94.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 161.1 | 168.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 279.3 | 287.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 375.5 | 384.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | -12.7 | -6.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | -2.0 | 3.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 8.8 | 14.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 30.3 | 36.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 71.8 | 77.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 144.0 | 150.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 261.7 | 269.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 357.9 | 366.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | -24.4 | -18.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | -13.7 | -8.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | -2.9 | 2.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 19.0 | 24.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 60.1 | 65.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 132.3 | 138.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 248.5 | 256.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 344.7 | 353.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | -38.6 | -33.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | -28.3 | -22.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | -17.1 | -11.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 4.4 | 9.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 45.4 | 51.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 116.7 | 122.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 232.4 | 239.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 328.1 | 336.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.01 | -27.3 | -25.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.04062 | -36.1 | -33.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.07125 | -43.5 | -41.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.1325 | -58.1 | -55.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.255 | -78.6 | -75.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.5 | -106.0 | -102.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 1 | -137.2 | -131.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 1.5 | -152.8 | -145.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.01 | -16.1 | -14.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.04062 | -24.9 | -23.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.07125 | -32.7 | -31.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.1325 | -46.4 | -44.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.255 | -65.9 | -63.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.5 | -91.8 | -88.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 1 | -122.1 | -116.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 1.5 | -137.2 | -130.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.01 | -10.7 | -8.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.04062 | -19.0 | -17.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.07125 | -26.9 | -25.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.1325 | -40.0 | -38.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.255 | -59.1 | -56.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.5 | -84.0 | -80.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 1 | -113.3 | -108.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 1.5 | -127.9 | -122.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.01 | -3.4 | -1.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.04062 | -12.2 | -10.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.07125 | -20.0 | -18.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.1325 | -32.7 | -30.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.255 | -50.8 | -48.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.5 | -75.2 | -72.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 1 | -103.5 | -99.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 1.5 | -117.7 | -113.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.01 | 3.4 | 4.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.04062 | -5.4 | -3.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.07125 | -12.7 | -11.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.1325 | -24.9 | -23.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.255 | -43.0 | -41.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.5 | -66.4 | -64.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 1 | -93.8 | -90.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 1.5 | -107.9 | -104.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.01 | 5.4 | 6.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.04062 | -2.9 | -1.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.07125 | -10.3 | -8.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.1325 | -22.5 | -20.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.255 | -40.0 | -38.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.5 | -63.0 | -61.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 1 | -89.8 | -87.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 1.5 | -103.5 | -100.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.01 | 4.9 | 6.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.04062 | -2.9 | -1.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.07125 | -10.3 | -9.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.1325 | -22.5 | -21.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.255 | -40.0 | -38.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.5 | -62.5 | -61.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 1 | -89.4 | -87.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 1.5 | -103.0 | -100.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.01 | -0.5 | 0.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.04062 | -8.3 | -7.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.07125 | -15.6 | -14.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.1325 | -27.3 | -26.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.255 | -44.9 | -43.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.5 | -67.4 | -65.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 1 | -93.3 | -91.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 1.5 | -106.9 | -104.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.01 | -56.2 | -37.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.04062 | -65.9 | -47.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.07125 | -76.2 | -57.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.1325 | -97.7 | -79.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.255 | -140.6 | -121.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.5 | -214.4 | -188.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 1 | -329.1 | -290.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 1.5 | -420.4 | -370.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.01 | -40.5 | -22.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.04062 | -50.3 | -32.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.07125 | -60.5 | -42.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.1325 | -82.5 | -64.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.255 | -125.5 | -105.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.5 | -198.2 | -173.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 1 | -312.5 | -277.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 1.5 | -404.3 | -360.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.01 | -27.8 | -10.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.04062 | -38.1 | -20.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.07125 | -48.3 | -31.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.1325 | -69.8 | -52.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.255 | -112.3 | -93.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.5 | -185.1 | -161.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1 | -299.3 | -267.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1.5 | -391.1 | -351.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.01 | -9.8 | 6.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.04062 | -19.5 | -3.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.07125 | -30.3 | -14.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.1325 | -51.8 | -35.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.255 | -93.8 | -76.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.5 | -165.5 | -143.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 1 | -279.3 | -250.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 1.5 | -371.6 | -336.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.01 | 15.1 | 30.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.04062 | 4.9 | 20.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.07125 | -5.9 | 9.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.1325 | -27.3 | -12.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.255 | -68.8 | -53.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.5 | -140.1 | -120.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 1 | -252.9 | -227.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 1.5 | -345.2 | -314.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.01 | 32.2 | 46.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.04062 | 21.5 | 36.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.07125 | 10.7 | 25.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.1325 | -11.2 | 3.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.255 | -52.2 | -37.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.5 | -122.6 | -104.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 1 | -235.4 | -211.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 1.5 | -327.6 | -298.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.01 | 44.4 | 58.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.04062 | 33.2 | 47.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.07125 | 22.5 | 36.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.1325 | 0.5 | 14.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.255 | -40.5 | -25.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.5 | -110.4 | -92.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 1 | -222.7 | -199.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 1.5 | -314.9 | -287.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.01 | 58.1 | 71.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.04062 | 47.9 | 60.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.07125 | 36.6 | 49.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.1325 | 15.1 | 28.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.255 | -25.4 | -11.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.5 | -94.7 | -78.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 1 | -206.5 | -184.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 1.5 | -298.3 | -272.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 190.9 | 190.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 300.8 | 300.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 501.5 | 501.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 276.4 | 276.4 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 383.8 | 383.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 578.6 | 578.6 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 339.8 | 339.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 443.8 | 443.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 632.3 | 632.3 | glitch |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 64.0 | 74.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 72.3 | 82.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 80.1 | 90.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 95.7 | 106.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 122.6 | 133.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 160.6 | 172.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 208.5 | 224.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 237.3 | 256.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 50.3 | 57.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 58.1 | 65.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 66.4 | 73.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 81.5 | 88.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 107.9 | 116.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 145.0 | 155.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 192.4 | 205.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 221.2 | 237.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 43.5 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 51.8 | 56.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 59.6 | 64.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 75.2 | 80.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 100.6 | 106.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 136.2 | 143.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 181.6 | 192.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 210.0 | 223.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 36.6 | 40.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 44.4 | 48.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 52.2 | 56.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 67.9 | 71.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 92.3 | 96.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 126.5 | 132.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 170.4 | 178.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 197.3 | 207.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 29.3 | 32.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 37.6 | 40.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 45.4 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 60.5 | 63.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 84.5 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 116.7 | 121.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 159.2 | 165.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 185.5 | 192.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | 26.9 | 29.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 35.2 | 37.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 43.0 | 45.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 57.6 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 81.5 | 84.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 113.3 | 116.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 154.3 | 159.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 180.2 | 186.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | 26.9 | 29.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 35.2 | 37.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 43.0 | 45.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 57.6 | 60.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 81.1 | 84.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 112.3 | 115.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 152.8 | 157.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 178.2 | 183.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 32.2 | 34.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 40.0 | 42.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 47.9 | 49.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 62.5 | 64.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 85.9 | 88.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 116.7 | 119.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 155.8 | 158.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 180.7 | 184.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 131.8 | 146.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 138.7 | 153.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 147.0 | 161.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 165.0 | 179.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 203.6 | 218.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 278.8 | 293.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 398.4 | 413.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 494.6 | 509.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 114.3 | 126.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 121.1 | 133.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 129.4 | 141.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 147.5 | 159.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 186.0 | 198.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 261.7 | 273.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 380.9 | 394.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 477.1 | 490.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 101.6 | 113.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 108.4 | 119.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 116.7 | 128.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 135.3 | 146.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 173.8 | 185.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 249.0 | 260.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 368.2 | 380.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 464.4 | 476.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 84.0 | 94.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 90.8 | 101.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 99.1 | 109.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 117.2 | 128.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 156.2 | 166.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 231.4 | 242.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 350.1 | 361.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 445.8 | 458.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 60.1 | 70.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 66.9 | 77.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 75.2 | 85.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 93.3 | 103.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 132.3 | 142.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 207.0 | 217.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 325.2 | 336.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 421.4 | 433.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | 43.9 | 53.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 50.8 | 60.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 59.1 | 68.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 77.6 | 87.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 116.2 | 126.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 190.4 | 200.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 308.1 | 318.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 404.3 | 415.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | 32.2 | 41.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | 39.6 | 48.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 47.9 | 57.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 66.4 | 75.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 105.0 | 114.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 178.7 | 188.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 295.9 | 306.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 392.1 | 402.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 17.6 | 26.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | 24.9 | 33.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 33.2 | 42.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 51.8 | 60.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 90.8 | 99.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 163.6 | 172.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 280.3 | 290.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 376.0 | 386.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.01 | -53.2 | -48.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.04062 | -61.5 | -56.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.07125 | -69.3 | -64.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.1325 | -84.5 | -79.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.255 | -110.4 | -104.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.5 | -146.0 | -138.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 1 | -188.5 | -177.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.01 | 1.5 | -213.4 | -198.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.01 | -42.0 | -37.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.04062 | -49.8 | -45.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.07125 | -57.6 | -53.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.1325 | -73.2 | -69.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.255 | -98.6 | -93.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.5 | -132.8 | -125.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 1 | -174.8 | -165.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.07125 | 1.5 | -199.2 | -187.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.01 | -36.6 | -32.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.04062 | -44.4 | -40.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.07125 | -52.2 | -48.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.1325 | -67.9 | -63.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.255 | -92.3 | -87.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.5 | -125.5 | -119.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 1 | -167.0 | -158.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.1325 | 1.5 | -191.4 | -181.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.01 | -30.3 | -26.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.04062 | -38.1 | -34.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.07125 | -46.4 | -42.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.1325 | -61.5 | -57.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.255 | -85.0 | -81.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.5 | -117.2 | -112.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 1 | -157.7 | -151.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.255 | 1.5 | -182.1 | -174.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.01 | -24.4 | -21.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.04062 | -32.7 | -29.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.07125 | -40.5 | -37.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.1325 | -55.2 | -52.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.255 | -78.6 | -75.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.5 | -109.4 | -105.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 1 | -148.9 | -143.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 1.5 | -172.9 | -166.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.01 | -22.9 | -20.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.04062 | -31.3 | -28.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.07125 | -39.1 | -36.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.1325 | -53.7 | -51.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.255 | -76.7 | -74.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.5 | -106.9 | -103.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 1 | -145.5 | -141.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.75 | 1.5 | -169.4 | -164.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 0.01 | -23.9 | -21.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 0.04062 | -32.2 | -29.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 0.07125 | -40.0 | -37.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 0.1325 | -54.7 | -52.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 0.255 | -77.6 | -75.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 0.5 | -107.4 | -104.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 1 | -145.5 | -141.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1 | 1.5 | -168.9 | -164.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.01 | -30.3 | -28.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.04062 | -38.6 | -36.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.07125 | -45.9 | -44.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.1325 | -60.5 | -58.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.255 | -83.5 | -81.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.5 | -113.3 | -110.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 1 | -150.4 | -147.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 1.5 | 1.5 | -173.3 | -170.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.01 | -105.0 | -78.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.04062 | -112.3 | -85.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.07125 | -120.1 | -93.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.1325 | -138.7 | -112.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.255 | -177.2 | -150.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.5 | -250.5 | -219.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 1 | -365.2 | -322.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 1.5 | -455.6 | -401.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.01 | -90.3 | -64.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.04062 | -97.2 | -71.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.07125 | -105.5 | -80.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.1325 | -123.5 | -98.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.255 | -162.1 | -137.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.5 | -235.8 | -207.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 1 | -350.1 | -313.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.07125 | 1.5 | -440.9 | -395.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.01 | -78.1 | -54.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.04062 | -85.0 | -61.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.07125 | -93.3 | -69.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.1325 | -111.3 | -88.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.255 | -150.4 | -127.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.5 | -224.1 | -197.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1 | -338.4 | -305.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1.5 | -429.7 | -390.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.01 | -60.5 | -39.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.04062 | -67.4 | -46.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.07125 | -75.7 | -54.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.1325 | -93.8 | -73.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.255 | -132.8 | -112.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.5 | -206.1 | -183.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 1 | -319.8 | -292.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.255 | 1.5 | -412.1 | -380.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.01 | -36.6 | -19.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.04062 | -43.5 | -26.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.07125 | -51.8 | -34.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.1325 | -70.3 | -52.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.255 | -108.9 | -91.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.5 | -181.6 | -162.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 1 | -295.4 | -273.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.5 | 1.5 | -387.7 | -362.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.01 | -20.5 | -4.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.04062 | -27.3 | -11.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.07125 | -36.1 | -20.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.1325 | -54.2 | -38.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.255 | -93.3 | -77.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.5 | -165.5 | -148.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 1 | -278.3 | -258.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.75 | 1.5 | -371.1 | -349.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 0.01 | -8.8 | 5.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 0.04062 | -16.1 | -1.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 0.07125 | -24.4 | -10.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 0.1325 | -43.0 | -28.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 0.255 | -82.0 | -67.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 0.5 | -153.8 | -138.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 1 | -266.6 | -248.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1 | 1.5 | -358.9 | -339.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.01 | 5.9 | 18.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.04062 | -1.5 | 10.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.07125 | -9.8 | 2.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.1325 | -28.8 | -16.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.255 | -67.9 | -56.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.5 | -139.2 | -126.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 1 | -251.5 | -236.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 1.5 | 1.5 | -343.8 | -327.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 88.9 | 99.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 103.5 | 114.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 144.0 | 154.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 186.5 | 198.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1 | 248.0 | 261.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 290.5 | 305.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 74.7 | 82.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 89.4 | 96.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 129.4 | 137.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 171.9 | 180.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 232.9 | 243.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 274.9 | 287.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 61.0 | 64.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 75.7 | 79.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 115.2 | 119.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 156.7 | 161.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1 | 215.3 | 220.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 255.9 | 262.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 53.7 | 57.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 68.4 | 72.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 108.4 | 111.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 149.4 | 153.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1 | 206.5 | 211.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 247.1 | 252.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.01 | 51.8 | 54.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 66.4 | 69.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.255 | 106.0 | 108.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.5 | 147.0 | 149.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1 | 203.6 | 206.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1.5 | 242.7 | 246.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 56.6 | 58.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 71.3 | 73.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 110.8 | 113.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 151.9 | 154.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1 | 208.0 | 210.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 247.1 | 249.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 177.2 | 193.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 196.3 | 212.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 247.1 | 262.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 311.5 | 327.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1 | 424.3 | 440.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 517.6 | 533.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 158.2 | 172.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 177.2 | 191.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 227.5 | 241.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 292.5 | 306.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 404.8 | 419.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 498.0 | 512.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 130.4 | 141.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 149.4 | 160.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 199.7 | 210.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 264.6 | 275.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1 | 377.4 | 388.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 470.7 | 482.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 108.4 | 118.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 127.4 | 137.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 178.2 | 188.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 243.7 | 253.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1 | 356.9 | 367.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 451.2 | 462.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.01 | 82.5 | 92.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 102.1 | 111.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.255 | 152.8 | 162.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.5 | 217.8 | 227.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1 | 332.5 | 342.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1.5 | 427.7 | 437.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 69.8 | 78.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 88.9 | 97.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 140.1 | 148.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 205.1 | 213.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1 | 319.8 | 328.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 415.0 | 424.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.01 | 0.01 | -77.6 | -72.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.01 | 0.07125 | -92.3 | -87.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.01 | 0.255 | -132.3 | -127.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.01 | 0.5 | -173.8 | -167.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.01 | 1 | -231.9 | -223.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.01 | 1.5 | -271.5 | -261.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.07125 | 0.01 | -65.9 | -61.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.07125 | 0.07125 | -80.6 | -76.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.07125 | 0.255 | -120.6 | -116.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.07125 | 0.5 | -161.6 | -156.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.07125 | 1 | -219.7 | -213.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.07125 | 1.5 | -259.3 | -251.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.255 | 0.01 | -54.2 | -50.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.255 | 0.07125 | -68.8 | -65.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.255 | 0.255 | -108.9 | -105.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.255 | 0.5 | -149.4 | -145.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.255 | 1 | -206.1 | -201.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.255 | 1.5 | -245.6 | -240.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.5 | 0.01 | -48.8 | -45.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.5 | 0.07125 | -63.5 | -60.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.5 | 0.255 | -103.0 | -99.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.5 | 0.5 | -143.6 | -140.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.5 | 1 | -199.7 | -195.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 0.5 | 1.5 | -238.8 | -234.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1 | 0.01 | -48.3 | -46.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1 | 0.07125 | -63.0 | -60.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1 | 0.255 | -102.5 | -100.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1 | 0.5 | -143.1 | -140.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1 | 1 | -198.7 | -195.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1 | 1.5 | -236.8 | -233.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1.5 | 0.01 | -55.2 | -53.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1.5 | 0.07125 | -69.8 | -67.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1.5 | 0.255 | -108.9 | -107.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1.5 | 0.5 | -149.4 | -147.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1.5 | 1 | -204.6 | -202.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 1.5 | 1.5 | -243.2 | -240.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.01 | 0.01 | -142.1 | -108.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.01 | 0.07125 | -161.1 | -127.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.01 | 0.255 | -211.4 | -178.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.01 | 0.5 | -274.9 | -238.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.01 | 1 | -381.8 | -336.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.01 | 1.5 | -469.7 | -416.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.07125 | 0.01 | -127.9 | -97.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.07125 | 0.07125 | -147.0 | -116.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.07125 | 0.255 | -197.3 | -166.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.07125 | 0.5 | -261.2 | -228.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.07125 | 1 | -367.7 | -328.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.07125 | 1.5 | -455.6 | -410.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.255 | 0.01 | -103.0 | -78.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.255 | 0.07125 | -122.1 | -97.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.255 | 0.255 | -172.4 | -148.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.255 | 0.5 | -236.8 | -211.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.255 | 1 | -345.7 | -316.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.255 | 1.5 | -436.0 | -402.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.5 | 0.01 | -81.5 | -61.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.5 | 0.07125 | -100.6 | -80.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.5 | 0.255 | -151.4 | -131.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.5 | 0.5 | -215.8 | -195.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.5 | 1 | -326.2 | -303.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 0.5 | 1.5 | -417.5 | -391.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1 | 0.01 | -57.1 | -41.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1 | 0.07125 | -76.2 | -60.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1 | 0.255 | -127.0 | -111.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1 | 0.5 | -191.4 | -175.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1 | 1 | -302.7 | -285.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1 | 1.5 | -395.0 | -376.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1.5 | 0.01 | -44.4 | -31.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1.5 | 0.07125 | -64.0 | -51.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1.5 | 0.255 | -114.7 | -102.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1.5 | 0.5 | -179.2 | -166.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1.5 | 1 | -291.0 | -276.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 1.5 | 1.5 | -383.8 | -368.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.01 | 174.8 | 189.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.07125 | 190.9 | 205.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.255 | 214.4 | 229.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.5 | 229.5 | 244.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1 | 243.2 | 258.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1.5 | 247.6 | 297.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.01 | 156.7 | 169.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.07125 | 173.3 | 185.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.255 | 196.8 | 209.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.5 | 211.4 | 224.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1 | 225.6 | 238.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1.5 | 230.0 | 278.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.01 | 127.4 | 138.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.07125 | 143.6 | 154.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.255 | 167.0 | 177.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.5 | 181.6 | 192.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1 | 195.8 | 212.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1.5 | 199.7 | 249.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.01 | 103.5 | 113.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.07125 | 120.1 | 130.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.255 | 143.6 | 153.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.5 | 158.2 | 168.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1 | 171.9 | 199.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1.5 | 176.3 | 235.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.01 | 76.2 | 85.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.07125 | 92.3 | 101.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.255 | 116.2 | 125.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.5 | 130.9 | 140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1 | 145.0 | 192.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1.5 | 148.9 | 226.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.01 | 61.5 | 70.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.07125 | 78.1 | 87.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.255 | 102.1 | 110.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.5 | 116.7 | 144.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1 | 130.9 | 194.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1.5 | 135.3 | 228.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.01 | 76.7 | 189.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.07125 | 92.3 | 205.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.255 | 138.7 | 229.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.5 | 183.1 | 244.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1 | 242.2 | 258.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1.5 | 279.8 | 297.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.01 | 62.5 | 169.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.07125 | 78.1 | 185.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.255 | 124.5 | 209.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.5 | 168.0 | 224.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1 | 226.1 | 238.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1.5 | 263.7 | 278.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.01 | 48.8 | 138.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.07125 | 64.5 | 154.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.255 | 109.4 | 177.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.5 | 150.4 | 192.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1 | 205.1 | 212.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1.5 | 240.7 | 249.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.01 | 42.0 | 113.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.07125 | 57.6 | 130.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.255 | 101.6 | 153.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.5 | 141.1 | 168.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1 | 194.3 | 199.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1.5 | 229.0 | 235.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.01 | 39.6 | 85.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.07125 | 55.2 | 101.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.255 | 98.6 | 125.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.5 | 137.2 | 140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1 | 188.5 | 192.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1.5 | 222.2 | 226.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.01 | 44.9 | 70.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.07125 | 60.5 | 87.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.255 | 103.5 | 110.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.5 | 142.1 | 144.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1 | 191.9 | 194.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1.5 | 224.6 | 228.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.01 | 140.1 | 154.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.07125 | 158.2 | 172.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.255 | 207.5 | 222.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.5 | 270.5 | 285.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1 | 374.5 | 389.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1.5 | 460.4 | 475.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.01 | 122.6 | 134.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.07125 | 140.1 | 152.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.255 | 189.9 | 202.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.5 | 252.9 | 265.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1 | 356.4 | 369.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1.5 | 441.9 | 455.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.01 | 92.3 | 103.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.07125 | 110.4 | 120.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.255 | 159.7 | 170.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.5 | 222.7 | 233.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1 | 327.1 | 338.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1.5 | 413.1 | 424.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.01 | 68.4 | 78.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.07125 | 85.9 | 96.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.255 | 135.7 | 150.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.5 | 199.2 | 209.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1 | 303.7 | 314.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1.5 | 390.1 | 401.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.01 | 41.0 | 71.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.07125 | 59.1 | 91.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.255 | 108.9 | 147.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.5 | 171.4 | 200.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1 | 276.4 | 286.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1.5 | 362.8 | 373.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.01 | 26.4 | 75.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.07125 | 44.9 | 96.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.255 | 94.7 | 152.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.5 | 157.2 | 204.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1 | 261.7 | 283.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1.5 | 348.1 | 358.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.01 | 106.0 | 154.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.07125 | 126.5 | 172.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.255 | 182.1 | 222.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.5 | 234.9 | 285.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1 | 314.5 | 389.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1.5 | 378.4 | 475.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.01 | 91.8 | 134.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.07125 | 112.3 | 152.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.255 | 168.5 | 202.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.5 | 220.7 | 265.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1 | 300.3 | 369.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1.5 | 364.3 | 455.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.01 | 78.1 | 103.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.07125 | 98.6 | 120.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.255 | 154.8 | 170.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.5 | 207.0 | 233.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1 | 286.6 | 338.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1.5 | 350.1 | 424.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.01 | 70.8 | 78.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.07125 | 91.8 | 96.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.255 | 147.5 | 150.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.5 | 199.7 | 209.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1 | 279.3 | 314.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1.5 | 343.3 | 401.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.01 | 68.4 | 71.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.07125 | 89.4 | 91.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.255 | 145.0 | 147.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.5 | 197.3 | 200.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1 | 276.9 | 286.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1.5 | 340.8 | 373.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.01 | 73.2 | 75.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.07125 | 94.2 | 96.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.255 | 149.9 | 152.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.5 | 202.1 | 204.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1 | 281.7 | 283.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1.5 | 345.7 | 358.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 0.01 | -65.4 | -60.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 0.07125 | -81.1 | -75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 0.1325 | -97.2 | -92.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 0.255 | -127.0 | -121.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 0.3775 | -150.4 | -143.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 0.5 | -169.4 | -162.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 0.75 | -200.2 | -182.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 1 | -223.6 | -187.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.01 | 1.5 | -257.3 | -191.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 0.01 | -53.7 | -49.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 0.07125 | -69.3 | -64.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 0.1325 | -85.4 | -81.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 0.255 | -114.7 | -110.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 0.3775 | -137.7 | -132.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 0.5 | -156.2 | -150.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 0.75 | -186.5 | -169.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 1 | -210.0 | -174.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.07125 | 1.5 | -243.7 | -178.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 0.01 | -48.3 | -44.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 0.07125 | -64.0 | -59.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 0.1325 | -80.1 | -76.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 0.255 | -108.9 | -104.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 0.3775 | -130.9 | -126.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 0.5 | -149.4 | -143.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 0.75 | -179.2 | -159.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 1 | -202.1 | -164.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.1325 | 1.5 | -235.8 | -169.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 0.01 | -42.0 | -38.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 0.07125 | -57.6 | -54.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 0.1325 | -73.7 | -70.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 0.255 | -102.1 | -98.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 0.3775 | -123.5 | -119.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 0.5 | -141.6 | -136.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 0.75 | -170.4 | -144.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 1 | -193.4 | -150.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.255 | 1.5 | -226.6 | -154.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 0.01 | -38.6 | -35.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 0.07125 | -54.2 | -51.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 0.1325 | -70.3 | -67.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 0.255 | -98.1 | -94.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 0.3775 | -119.6 | -115.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 0.5 | -137.2 | -124.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 0.75 | -165.5 | -133.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 1 | -188.0 | -139.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.3775 | 1.5 | -221.2 | -143.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 0.01 | -36.6 | -33.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 0.07125 | -52.2 | -49.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 0.1325 | -68.4 | -65.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 0.255 | -96.2 | -92.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 0.3775 | -117.2 | -109.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 0.5 | -134.3 | -116.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 0.75 | -162.6 | -124.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 1 | -184.6 | -130.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.5 | 1.5 | -217.8 | -134.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 0.01 | -35.2 | -32.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 0.07125 | -50.8 | -48.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 0.1325 | -66.9 | -64.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 0.255 | -94.2 | -87.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 0.3775 | -115.2 | -96.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 0.5 | -132.3 | -102.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 0.75 | -160.2 | -111.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 1 | -181.6 | -116.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 0.75 | 1.5 | -213.9 | -121.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 0.01 | -36.6 | -34.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 0.07125 | -52.2 | -49.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 0.1325 | -67.9 | -64.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 0.255 | -95.2 | -78.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 0.3775 | -116.2 | -86.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 0.5 | -132.8 | -93.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 0.75 | -160.2 | -101.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 1 | -181.6 | -107.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1 | 1.5 | -213.9 | -111.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 0.01 | -43.0 | -25.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 0.07125 | -58.6 | -42.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 0.1325 | -74.2 | -52.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 0.255 | -101.6 | -66.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 0.3775 | -122.1 | -75.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 0.5 | -138.7 | -81.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 0.75 | -165.5 | -90.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 1 | -187.0 | -95.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | rise_constraint | 1.5 | 1.5 | -218.3 | -100.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 0.01 | -146.5 | -60.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 0.07125 | -163.1 | -75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 0.1325 | -173.3 | -92.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 0.255 | -186.5 | -121.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 0.3775 | -195.3 | -143.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 0.5 | -201.7 | -162.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 0.75 | -210.4 | -182.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 1 | -215.8 | -187.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.01 | 1.5 | -220.2 | -191.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 0.01 | -131.8 | -49.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 0.07125 | -148.4 | -64.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 0.1325 | -158.7 | -81.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 0.255 | -171.9 | -110.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 0.3775 | -180.7 | -132.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 0.5 | -187.0 | -150.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 0.75 | -195.8 | -169.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 1 | -201.2 | -174.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.07125 | 1.5 | -205.6 | -178.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 0.01 | -120.1 | -44.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 0.07125 | -136.7 | -59.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 0.1325 | -147.0 | -76.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 0.255 | -160.2 | -104.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 0.3775 | -168.9 | -126.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 0.5 | -175.3 | -143.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 0.75 | -184.1 | -159.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 1 | -189.5 | -164.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.1325 | 1.5 | -193.8 | -169.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 0.01 | -103.0 | -38.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 0.07125 | -119.1 | -54.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 0.1325 | -129.4 | -70.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 0.255 | -142.6 | -98.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 0.3775 | -151.4 | -119.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 0.5 | -157.7 | -136.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 0.75 | -166.5 | -144.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 1 | -171.9 | -150.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.255 | 1.5 | -175.8 | -154.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 0.01 | -89.8 | -35.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 0.07125 | -106.0 | -51.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 0.1325 | -116.2 | -67.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 0.255 | -129.4 | -94.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 0.3775 | -138.2 | -115.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 0.5 | -144.5 | -124.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 0.75 | -153.3 | -133.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 1 | -158.7 | -139.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.3775 | 1.5 | -163.1 | -143.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 0.01 | -79.1 | -33.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 0.07125 | -95.7 | -49.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 0.1325 | -106.0 | -65.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 0.255 | -119.1 | -92.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 0.3775 | -127.9 | -109.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 0.5 | -134.3 | -116.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 0.75 | -143.1 | -124.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 1 | -147.9 | -130.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.5 | 1.5 | -152.3 | -134.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 0.01 | -63.5 | -32.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 0.07125 | -79.6 | -48.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 0.1325 | -89.8 | -64.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 0.255 | -103.5 | -87.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 0.3775 | -112.3 | -96.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 0.5 | -118.2 | -102.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 0.75 | -127.0 | -111.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 1 | -132.3 | -116.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 0.75 | 1.5 | -136.7 | -121.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 0.01 | -52.2 | -34.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 0.07125 | -68.4 | -49.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 0.1325 | -78.6 | -64.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 0.255 | -92.3 | -78.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 0.3775 | -101.1 | -86.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 0.5 | -107.4 | -93.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 0.75 | -116.2 | -101.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 1 | -121.6 | -107.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1 | 1.5 | -126.0 | -111.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 0.01 | -38.1 | -25.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 0.07125 | -54.7 | -42.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 0.1325 | -64.9 | -52.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 0.255 | -78.6 | -66.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 0.3775 | -86.9 | -75.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 0.5 | -93.3 | -81.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 0.75 | -102.1 | -90.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 1 | -107.4 | -95.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | rise_constraint | 1.5 | 1.5 | -112.3 | -100.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 0.01 | -94.7 | -86.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 0.07125 | -115.7 | -104.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 0.1325 | -136.7 | -121.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 0.255 | -171.4 | -154.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 0.3775 | -199.7 | -184.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 0.5 | -223.6 | -211.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 0.75 | -266.6 | -259.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 1 | -303.2 | -298.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.01 | 1.5 | -367.2 | -361.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 0.01 | -83.0 | -72.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 0.07125 | -104.0 | -90.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 0.1325 | -125.0 | -107.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 0.255 | -159.7 | -140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 0.3775 | -188.0 | -171.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 0.5 | -212.4 | -198.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 0.75 | -254.9 | -248.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 1 | -291.5 | -287.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.07125 | 1.5 | -355.5 | -351.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 0.01 | -78.1 | -62.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 0.07125 | -98.6 | -80.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 0.1325 | -119.6 | -97.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 0.255 | -154.3 | -130.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 0.3775 | -182.6 | -161.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 0.5 | -207.0 | -189.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 0.75 | -249.5 | -240.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 1 | -286.1 | -282.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.1325 | 1.5 | -350.1 | -345.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 0.01 | -71.8 | -47.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 0.07125 | -92.3 | -65.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 0.1325 | -113.3 | -82.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 0.255 | -148.4 | -115.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 0.3775 | -176.3 | -146.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 0.5 | -200.7 | -175.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 0.75 | -243.2 | -226.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 1 | -279.8 | -272.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.255 | 1.5 | -343.8 | -340.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 0.01 | -67.9 | -36.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 0.07125 | -88.9 | -54.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 0.1325 | -109.9 | -70.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 0.255 | -144.5 | -103.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 0.3775 | -172.9 | -135.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 0.5 | -196.8 | -164.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 0.75 | -239.7 | -216.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 1 | -276.4 | -262.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.3775 | 1.5 | -339.8 | -336.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 0.01 | -65.9 | -27.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 0.07125 | -86.4 | -45.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 0.1325 | -107.9 | -61.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 0.255 | -142.6 | -94.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 0.3775 | -170.4 | -126.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 0.5 | -194.8 | -155.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 0.75 | -237.3 | -207.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 1 | -274.4 | -253.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.5 | 1.5 | -337.9 | -334.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 0.01 | -64.5 | -13.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 0.07125 | -85.0 | -31.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 0.1325 | -106.4 | -48.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 0.255 | -141.1 | -81.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 0.3775 | -168.9 | -112.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 0.5 | -193.4 | -141.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 0.75 | -235.8 | -194.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 1 | -272.9 | -240.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 0.75 | 1.5 | -336.4 | -322.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 0.01 | -65.4 | -3.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 0.07125 | -85.9 | -21.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 0.1325 | -107.4 | -38.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 0.255 | -142.1 | -71.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 0.3775 | -169.9 | -103.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 0.5 | -194.3 | -132.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 0.75 | -236.8 | -184.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 1 | -273.4 | -231.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1 | 1.5 | -337.4 | -313.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 0.01 | -71.8 | 9.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 0.07125 | -92.3 | -9.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 0.1325 | -113.8 | -26.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 0.255 | -148.4 | -59.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 0.3775 | -176.3 | -91.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 0.5 | -200.7 | -120.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 0.75 | -243.2 | -173.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 1 | -279.8 | -220.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 0 | fall_constraint | 1.5 | 1.5 | -343.8 | -302.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 0.01 | -113.3 | -86.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 0.07125 | -131.3 | -104.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 0.1325 | -147.9 | -121.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 0.255 | -180.7 | -154.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 0.3775 | -212.4 | -184.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 0.5 | -241.7 | -211.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 0.75 | -293.9 | -259.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 1 | -340.3 | -298.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.01 | 1.5 | -421.4 | -361.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 0.01 | -98.1 | -72.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 0.07125 | -116.2 | -90.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 0.1325 | -132.8 | -107.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 0.255 | -165.5 | -140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 0.3775 | -197.8 | -171.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 0.5 | -227.1 | -198.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 0.75 | -279.3 | -248.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 1 | -325.7 | -287.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.07125 | 1.5 | -407.2 | -351.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 0.01 | -86.4 | -62.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 0.07125 | -104.0 | -80.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 0.1325 | -120.6 | -97.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 0.255 | -153.8 | -130.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 0.3775 | -186.0 | -161.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 0.5 | -215.3 | -189.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 0.75 | -268.1 | -240.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 1 | -314.9 | -282.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.1325 | 1.5 | -397.0 | -345.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 0.01 | -68.4 | -47.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 0.07125 | -86.4 | -65.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 0.1325 | -103.0 | -82.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 0.255 | -135.7 | -115.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 0.3775 | -168.0 | -146.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 0.5 | -197.3 | -175.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 0.75 | -251.0 | -226.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 1 | -298.3 | -272.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.255 | 1.5 | -380.9 | -340.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 0.01 | -55.2 | -36.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 0.07125 | -73.2 | -54.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 0.1325 | -89.8 | -70.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 0.255 | -122.6 | -103.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 0.3775 | -154.8 | -135.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 0.5 | -184.6 | -164.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 0.75 | -237.8 | -216.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 1 | -285.6 | -262.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.3775 | 1.5 | -368.7 | -336.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 0.01 | -44.9 | -27.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 0.07125 | -62.5 | -45.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 0.1325 | -79.1 | -61.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 0.255 | -112.3 | -94.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 0.3775 | -144.5 | -126.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 0.5 | -174.3 | -155.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 0.75 | -227.5 | -207.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 1 | -275.4 | -253.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.5 | 1.5 | -358.4 | -334.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 0.01 | -28.8 | -13.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 0.07125 | -46.9 | -31.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 0.1325 | -63.5 | -48.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 0.255 | -96.7 | -81.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 0.3775 | -128.4 | -112.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 0.5 | -158.2 | -141.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 0.75 | -211.9 | -194.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 1 | -259.3 | -240.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 0.75 | 1.5 | -342.8 | -322.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 0.01 | -17.1 | -3.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 0.07125 | -35.6 | -21.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 0.1325 | -52.7 | -38.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 0.255 | -85.4 | -71.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 0.3775 | -117.2 | -103.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 0.5 | -147.0 | -132.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 0.75 | -200.7 | -184.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 1 | -248.0 | -231.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1 | 1.5 | -332.0 | -313.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 0.01 | -2.4 | 9.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 0.07125 | -21.5 | -9.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 0.1325 | -38.6 | -26.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 0.255 | -71.8 | -59.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 0.3775 | -103.5 | -91.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 0.5 | -133.3 | -120.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 0.75 | -186.5 | -173.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 1 | -234.4 | -220.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | hold_rising storing 1 | fall_constraint | 1.5 | 1.5 | -317.9 | -302.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 135.7 | 142.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.04062 | 144.0 | 150.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.07125 | 151.4 | 157.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.1325 | 162.1 | 167.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.255 | 176.3 | 181.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.5 | 192.4 | 197.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1.5 | 211.4 | 215.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.01 | 118.7 | 125.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.04062 | 127.0 | 133.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.07125 | 134.3 | 140.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.1325 | 145.0 | 150.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.255 | 159.2 | 164.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.5 | 175.3 | 180.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1.5 | 194.3 | 198.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.01 | 103.5 | 110.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.04062 | 111.8 | 118.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.07125 | 119.1 | 125.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.1325 | 129.9 | 135.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.255 | 144.0 | 149.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.5 | 160.6 | 165.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1.5 | 179.2 | 183.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.01 | 83.5 | 89.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.04062 | 91.8 | 97.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.07125 | 99.1 | 104.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.1325 | 109.9 | 115.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.255 | 124.0 | 128.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.5 | 140.1 | 144.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1.5 | 159.2 | 163.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.01 | 58.6 | 63.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.04062 | 66.9 | 72.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.07125 | 74.2 | 79.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.1325 | 85.0 | 89.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.255 | 99.1 | 103.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.5 | 115.2 | 119.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1.5 | 134.3 | 137.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.01 | 42.5 | 47.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.04062 | 50.8 | 55.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.07125 | 58.1 | 62.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.1325 | 68.8 | 73.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.255 | 83.0 | 87.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.5 | 99.6 | 103.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1.5 | 118.7 | 122.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.01 | 31.7 | 36.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.04062 | 40.0 | 44.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.07125 | 47.4 | 51.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.1325 | 58.1 | 62.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.255 | 72.3 | 76.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.5 | 88.9 | 92.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1.5 | 108.4 | 111.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.01 | 19.0 | 23.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.04062 | 27.8 | 31.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.07125 | 35.2 | 39.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.1325 | 45.9 | 49.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.255 | 60.5 | 64.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.5 | 77.1 | 80.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1.5 | 96.7 | 100.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 83.5 | 88.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.04062 | 93.8 | 98.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.07125 | 104.5 | 109.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.1325 | 125.5 | 129.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.255 | 159.7 | 163.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.5 | 212.4 | 215.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1.5 | 355.5 | 357.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.01 | 71.8 | 75.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.04062 | 81.5 | 85.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.07125 | 92.3 | 95.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.1325 | 113.3 | 116.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.255 | 147.9 | 150.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.5 | 200.2 | 202.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1.5 | 342.8 | 344.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.01 | 67.9 | 72.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.04062 | 77.6 | 82.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.07125 | 88.4 | 92.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.1325 | 109.4 | 113.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.255 | 144.0 | 147.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.5 | 195.8 | 198.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1.5 | 337.9 | 339.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.01 | 64.9 | 71.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.04062 | 74.7 | 81.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.07125 | 85.4 | 91.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.1325 | 106.4 | 112.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.255 | 141.1 | 145.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.5 | 192.4 | 196.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1.5 | 333.5 | 335.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.01 | 64.0 | 77.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.04062 | 74.2 | 86.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.07125 | 84.5 | 96.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.1325 | 106.0 | 116.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.255 | 140.1 | 149.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.5 | 191.9 | 199.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1.5 | 332.0 | 336.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.01 | 66.9 | 87.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.04062 | 76.7 | 96.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.07125 | 87.4 | 105.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.1325 | 108.4 | 125.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.255 | 143.1 | 156.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.5 | 194.3 | 205.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1.5 | 334.5 | 340.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.01 | 71.8 | 101.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.04062 | 81.5 | 109.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.07125 | 92.3 | 118.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.1325 | 113.3 | 136.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.255 | 147.5 | 167.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.5 | 199.2 | 214.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1.5 | 338.9 | 347.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.01 | 84.5 | 132.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.04062 | 94.2 | 139.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.07125 | 105.0 | 147.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.1325 | 126.0 | 164.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.255 | 160.2 | 192.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.5 | 211.9 | 236.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1.5 | 351.6 | 365.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.01 | -135.7 | -135.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.04062 | -144.0 | -144.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.07125 | -151.4 | -151.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.1325 | -162.1 | -161.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.255 | -176.3 | -175.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.5 | -192.4 | -192.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1.5 | -211.4 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.01 | -118.7 | -118.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.04062 | -127.0 | -126.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.07125 | -134.3 | -133.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.1325 | -144.5 | -144.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.255 | -158.7 | -158.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.5 | -175.3 | -174.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1.5 | -193.8 | -193.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.01 | -103.5 | -103.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.04062 | -111.8 | -111.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.07125 | -119.1 | -118.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.1325 | -129.9 | -129.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.255 | -144.0 | -143.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.5 | -160.2 | -160.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1.5 | -179.2 | -178.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.01 | -83.5 | -83.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.04062 | -91.8 | -91.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.07125 | -99.1 | -99.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.1325 | -109.9 | -109.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.255 | -124.0 | -123.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.5 | -140.1 | -140.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1.5 | -159.2 | -158.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.01 | -58.6 | -58.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.04062 | -66.9 | -66.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.07125 | -74.2 | -73.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.1325 | -84.5 | -84.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.255 | -98.6 | -98.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.5 | -115.2 | -114.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1.5 | -133.8 | -133.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.01 | -42.5 | -42.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.04062 | -50.8 | -50.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.07125 | -58.1 | -57.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.1325 | -68.8 | -68.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.255 | -83.0 | -82.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.5 | -99.6 | -99.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1.5 | -118.7 | -118.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.01 | -31.3 | -31.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.04062 | -39.6 | -39.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.07125 | -47.4 | -46.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.1325 | -58.1 | -57.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.255 | -72.3 | -71.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.5 | -88.9 | -88.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1.5 | -107.9 | -107.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.01 | -19.0 | -18.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.04062 | -27.3 | -27.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.07125 | -35.2 | -34.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.1325 | -45.9 | -45.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.255 | -60.1 | -60.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.5 | -77.1 | -76.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1.5 | -96.7 | -96.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.01 | -83.5 | -83.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.04062 | -93.3 | -93.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.07125 | -104.0 | -104.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.1325 | -125.0 | -125.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.255 | -159.2 | -159.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.5 | -211.9 | -211.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1.5 | -355.0 | -355.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.01 | -71.3 | -71.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.04062 | -81.1 | -81.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.07125 | -91.8 | -91.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.1325 | -112.8 | -112.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.255 | -147.5 | -147.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.5 | -199.7 | -199.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1.5 | -342.8 | -342.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.01 | -67.4 | -67.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.04062 | -77.1 | -77.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.07125 | -87.9 | -87.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.1325 | -108.9 | -108.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.255 | -143.6 | -143.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.5 | -195.8 | -195.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1.5 | -337.4 | -337.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.01 | -64.5 | -64.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.04062 | -74.2 | -74.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.07125 | -85.0 | -85.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.1325 | -106.0 | -106.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.255 | -140.6 | -140.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.5 | -192.4 | -191.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1.5 | -333.0 | -333.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.01 | -64.0 | -63.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.04062 | -73.7 | -73.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.07125 | -84.5 | -84.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.1325 | -105.5 | -105.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.255 | -140.1 | -139.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.5 | -191.4 | -191.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1.5 | -331.5 | -331.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.01 | -66.4 | -66.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.04062 | -76.7 | -76.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.07125 | -87.4 | -86.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.1325 | -108.4 | -107.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.255 | -142.6 | -142.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.5 | -194.3 | -193.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1.5 | -334.0 | -334.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.01 | -71.3 | -70.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.04062 | -81.1 | -81.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.07125 | -91.8 | -91.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.1325 | -112.8 | -112.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.255 | -147.5 | -147.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.5 | -198.7 | -198.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1.5 | -338.4 | -338.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.01 | -84.5 | -84.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.04062 | -94.2 | -93.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.07125 | -105.0 | -104.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.1325 | -126.0 | -125.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.255 | -160.2 | -159.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.5 | -211.4 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1.5 | -351.1 | -350.6 | glitch |

## Minimum pulse width

Pulse widths by both methods beside the pin's full-swing ramp and the written value, which is the larger of the 10 percent width and the ramp (of the pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not grow as the pulse shrinks). The pass-fail width is the last at which Q still takes and keeps the value, and the 10 percent width the last at which its delay has grown by no more than violation_delay_degrade_pct. Each is the longer of the two values that a clock or gate pulse stores, and stored names the value of the 10 percent width. A dash stands where pass-fail was not searched.

| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | ramp (ps) | written (ps) | at the ramp |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 154.7 | 159.7 | 16.7 | 159.7 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.06 | 1 | 159.0 | 163.3 | 100.0 | 163.3 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.09 | 1 | 164.5 | 168.4 | 150.0 | 168.4 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.105 | 1 | 168.4 | 171.7 | 175.0 | 175.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 172.8 | 175.9 | 200.0 | 200.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 180.0 | 182.6 | 233.3 | 233.3 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 0 | 195.7 | 202.2 | 300.0 | 300.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 | 229.5 | 243.1 | 416.7 | 416.7 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 334.7 | 357.7 | 833.3 | 833.3 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 636.1 | 671.9 | 2500.0 | 2500.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.01 | 0 | 126.9 | 135.6 | 12.5 | 135.6 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.06 | 0 | 132.6 | 138.9 | 75.0 | 138.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.09 | 0 | 141.3 | 145.8 | 112.5 | 145.8 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.1 | 0 | 145.3 | 149.2 | 125.0 | 149.2 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.12 | 0 | 155.3 | 157.9 | 150.0 | 157.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.25 | 0 | 218.4 | 219.7 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.5 | 1 | 315.4 | 316.2 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 1.5 | 1 | 576.7 | 576.7 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.01 | 0 | 115.3 | 129.3 | 12.5 | 129.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.06 | 0 | 114.5 | 126.0 | 75.0 | 126.0 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.09 | 0 | 114.4 | 122.6 | 112.5 | 122.6 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.1 | 0 | 114.9 | 121.7 | 125.0 | 125.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.12 | 0 | 116.9 | 120.8 | 150.0 | 150.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.25 | 1 | 140.9 | 143.6 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.5 | 1 | 174.3 | 183.3 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 1.5 | 1 | 212.2 | 251.9 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.01 | 0 | 259.6 | 259.4 | 12.5 | 259.6 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.25 | 0 | 408.3 | 408.2 | 312.5 | 408.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.4 | 0 | 511.5 | 511.4 | 500.0 | 511.5 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.5 | 0 | 579.5 | 582.4 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 1.5 | 0 | 1074.5 | 1117.4 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.01 | 0 | 108.2 | 123.4 | 12.5 | 123.4 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.06 | 0 | 117.9 | 127.5 | 75.0 | 127.5 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.09 | 0 | 131.3 | 136.8 | 112.5 | 136.8 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.1 | 0 | 136.8 | 141.3 | 125.0 | 141.3 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.12 | 0 | 149.4 | 151.7 | 150.0 | 151.7 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.15 | 1 | 167.6 | 168.1 | 187.5 | 187.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.2 | 1 | 194.9 | 195.3 | 250.0 | 250.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.25 | 1 | 219.4 | 219.7 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.5 | 1 | 317.8 | 318.1 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 1.5 | 1 | 580.6 | 580.5 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.01 | 1 | 215.6 | 242.7 | 12.5 | 242.7 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.06 | 1 | 213.1 | 239.4 | 75.0 | 239.4 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.09 | 1 | 212.1 | 238.1 | 112.5 | 238.1 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.1 | 1 | 211.8 | 237.9 | 125.0 | 237.9 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.12 | 1 | 211.1 | 237.5 | 150.0 | 237.5 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.15 | 1 | 210.1 | 237.1 | 187.5 | 237.1 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.2 | 1 | 208.7 | 236.4 | 250.0 | 250.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.25 | 1 | 207.8 | 235.8 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.5 | 1 | 216.7 | 239.0 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 1.5 | 1 | 269.0 | 306.7 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.01 | 1 | 127.4 | 149.7 | 12.5 | 127.4 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.06 | 1 | 157.5 | 185.1 | 75.0 | 157.5 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.12 | 1 | 198.8 | 229.2 | 150.0 | 198.8 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.18 | 1 | 241.0 | 274.7 | 225.0 | 241.0 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.25 | 1 | 289.5 | 329.4 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.4 | 1 | 379.0 | 441.8 | 500.0 | 500.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.5 | 1 | 430.8 | 504.9 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 1.5 | 1 | 807.6 | 928.9 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 166.7 | 172.5 | 12.5 | 172.5 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 174.6 | 179.5 | 150.0 | 179.5 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 177.8 | 182.2 | 175.0 | 182.2 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 187.5 | 190.7 | 225.0 | 225.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 | 209.1 | 219.2 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 302.7 | 324.9 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 554.6 | 595.6 | 1875.0 | 1875.0 | yes |
