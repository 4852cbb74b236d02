# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, plain view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). A part searched in more than one starting history has a row for each, and the written value is the largest over them. Written by `make release` (`uvtau run --release`); do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 182.1 | 182.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 339.4 | 339.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 598.1 | 598.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 266.1 | 266.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 419.4 | 419.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 669.4 | 669.9 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 303.2 | 303.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 450.7 | 450.7 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 693.8 | 693.8 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 182.1 | 182.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 339.4 | 339.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 598.6 | 598.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 266.1 | 266.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 419.4 | 419.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 669.9 | 669.9 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 302.7 | 303.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 450.7 | 450.7 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 693.8 | 693.8 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.01 | 119.1 | 182.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.5 | 263.7 | 339.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1.5 | 478.5 | 598.6 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.01 | 204.1 | 266.1 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.5 | 337.4 | 419.4 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1.5 | 541.5 | 669.9 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.01 | 238.3 | 303.2 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.5 | 361.3 | 450.7 | glitch |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1.5 | 558.6 | 693.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 127.9 | 138.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.04062 | 137.7 | 147.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.07125 | 145.0 | 154.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.1325 | 154.8 | 164.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.255 | 166.0 | 174.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.5 | 174.8 | 183.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1 | 172.9 | 182.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1.5 | 159.7 | 169.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.01 | 106.4 | 116.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.04062 | 116.7 | 126.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.07125 | 124.0 | 133.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.1325 | 133.3 | 143.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.255 | 144.5 | 153.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.5 | 153.3 | 162.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1 | 151.4 | 161.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1.5 | 138.7 | 148.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.01 | 92.4 | 102.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.04062 | 102.2 | 112.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.07125 | 109.5 | 119.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.1325 | 119.3 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.255 | 130.5 | 139.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.5 | 138.8 | 148.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1 | 137.4 | 146.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1.5 | 124.2 | 134.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.01 | 74.4 | 84.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.04062 | 84.2 | 94.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.07125 | 91.5 | 101.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.1325 | 101.3 | 110.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.255 | 112.5 | 121.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.5 | 121.3 | 130.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1 | 119.4 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1.5 | 106.2 | 116.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.01 | 55.9 | 65.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.04062 | 65.7 | 75.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.07125 | 73.0 | 82.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.1325 | 82.8 | 92.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.255 | 94.0 | 103.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.5 | 102.8 | 112.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1 | 101.4 | 110.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1.5 | 88.2 | 98.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.01 | 47.6 | 57.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.04062 | 57.3 | 67.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.07125 | 64.6 | 74.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.1325 | 74.4 | 83.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.255 | 85.6 | 95.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.5 | 94.9 | 104.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1 | 93.5 | 102.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1.5 | 80.8 | 90.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.01 | 44.7 | 54.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.04062 | 54.9 | 64.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.07125 | 62.3 | 71.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.1325 | 72.0 | 81.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.255 | 83.3 | 92.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.5 | 92.5 | 101.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1 | 91.1 | 100.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1.5 | 78.4 | 88.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.01 | 50.4 | 59.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.04062 | 60.7 | 69.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.07125 | 68.0 | 77.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.1325 | 77.8 | 86.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.255 | 89.0 | 98.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.5 | 98.3 | 107.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1 | 97.4 | 106.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1.5 | 84.7 | 94.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.01 | 132.3 | 138.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.04062 | 142.6 | 147.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.07125 | 149.9 | 154.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.1325 | 159.7 | 164.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.255 | 170.4 | 174.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.5 | 179.7 | 183.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 1 | 177.7 | 182.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 1.5 | 165.0 | 169.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.01 | 111.3 | 116.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.04062 | 121.6 | 126.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.07125 | 128.9 | 133.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.1325 | 138.2 | 143.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.255 | 149.4 | 153.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.5 | 158.7 | 162.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 1 | 156.7 | 161.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 1.5 | 144.0 | 148.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.01 | 97.3 | 102.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.04062 | 107.6 | 112.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.07125 | 114.9 | 119.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.1325 | 124.2 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.255 | 135.4 | 139.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.5 | 144.2 | 148.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 1 | 142.7 | 146.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 1.5 | 130.0 | 134.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.01 | 79.3 | 84.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.04062 | 89.6 | 94.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.07125 | 96.9 | 101.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.1325 | 106.2 | 110.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.255 | 117.4 | 121.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.5 | 126.7 | 130.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 1 | 124.7 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 1.5 | 112.0 | 116.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.01 | 60.8 | 65.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.04062 | 71.1 | 75.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.07125 | 78.4 | 82.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.1325 | 88.2 | 92.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.255 | 99.4 | 103.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.5 | 108.7 | 112.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 1 | 106.7 | 110.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 1.5 | 94.0 | 98.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.01 | 52.9 | 57.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.04062 | 62.7 | 67.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.07125 | 70.5 | 74.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.1325 | 80.3 | 83.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.255 | 91.5 | 95.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.5 | 100.8 | 104.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 1 | 99.4 | 102.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 1.5 | 86.7 | 90.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.01 | 50.6 | 54.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.04062 | 60.3 | 64.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.07125 | 68.1 | 71.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.1325 | 77.9 | 81.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.255 | 89.2 | 92.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.5 | 98.5 | 101.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 1 | 97.5 | 100.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 1.5 | 84.8 | 88.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.01 | 55.8 | 59.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.04062 | 66.1 | 69.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.07125 | 73.9 | 77.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.1325 | 83.7 | 86.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.255 | 94.9 | 98.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.5 | 104.7 | 107.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 1 | 103.3 | 106.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 1.5 | 91.1 | 94.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 131.8 | 138.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 141.6 | 147.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 148.9 | 154.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 158.7 | 164.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 169.4 | 174.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 178.2 | 183.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 176.3 | 182.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 163.1 | 169.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 110.3 | 116.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 120.6 | 126.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 127.9 | 133.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 137.2 | 143.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 148.4 | 153.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 157.2 | 162.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 155.3 | 161.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 142.1 | 148.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 96.3 | 102.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 106.6 | 112.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 113.9 | 119.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 123.2 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 134.4 | 139.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 142.7 | 148.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 140.8 | 146.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 128.1 | 134.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 78.3 | 84.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 88.6 | 94.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 95.9 | 101.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 105.2 | 110.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 116.4 | 121.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 125.2 | 130.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 123.3 | 128.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 110.6 | 116.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 60.3 | 65.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 70.1 | 75.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 77.4 | 82.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 87.2 | 92.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 97.9 | 103.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 107.2 | 112.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 105.3 | 110.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 92.6 | 98.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | 52.0 | 57.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 61.7 | 67.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 69.5 | 74.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 79.3 | 83.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 90.1 | 95.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 99.4 | 104.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 97.9 | 102.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 84.7 | 90.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 49.6 | 54.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 59.3 | 64.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 66.7 | 71.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 77.0 | 81.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 88.2 | 92.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 97.0 | 101.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 95.5 | 100.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 82.9 | 88.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 54.9 | 59.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 65.1 | 69.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 72.4 | 77.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 82.7 | 86.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 93.9 | 98.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 103.3 | 107.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 101.8 | 106.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 89.1 | 94.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 74.7 | 79.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.04062 | 87.9 | 92.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.07125 | 102.1 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.1325 | 127.0 | 130.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.255 | 165.5 | 168.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.5 | 223.6 | 226.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1 | 314.9 | 317.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1.5 | 391.6 | 394.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.01 | 64.2 | 68.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.04062 | 77.9 | 81.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.07125 | 91.6 | 95.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.1325 | 116.5 | 120.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.255 | 154.5 | 157.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.5 | 212.6 | 215.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1 | 302.9 | 306.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1.5 | 379.1 | 381.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.01 | 62.7 | 68.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.04062 | 75.9 | 81.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.07125 | 90.1 | 95.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.1325 | 115.0 | 119.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.255 | 153.0 | 156.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.5 | 210.1 | 213.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1 | 299.9 | 303.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1.5 | 375.6 | 378.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.01 | 63.2 | 73.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.04062 | 76.9 | 85.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.07125 | 90.6 | 99.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.1325 | 115.5 | 123.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.255 | 153.5 | 159.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.5 | 210.6 | 216.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1 | 299.9 | 304.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1.5 | 374.6 | 378.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.01 | 70.7 | 90.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.04062 | 84.4 | 102.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.07125 | 98.6 | 115.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.1325 | 123.0 | 137.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.255 | 161.0 | 173.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.5 | 217.6 | 227.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1 | 306.9 | 314.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1.5 | 381.6 | 387.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.01 | 82.4 | 114.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.04062 | 96.0 | 125.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.07125 | 109.7 | 136.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.1325 | 134.6 | 158.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.255 | 172.2 | 191.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.5 | 229.3 | 244.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1 | 318.1 | 329.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1.5 | 392.7 | 401.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.01 | 96.5 | 140.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.04062 | 109.7 | 150.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.07125 | 123.9 | 161.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.1325 | 148.3 | 181.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.255 | 185.8 | 212.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.5 | 242.9 | 263.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1 | 331.7 | 346.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1.5 | 406.4 | 417.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.01 | 127.8 | 197.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.04062 | 141.0 | 206.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.07125 | 155.2 | 215.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.1325 | 179.6 | 231.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.255 | 217.1 | 260.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.5 | 273.7 | 306.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1 | 362.5 | 385.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1.5 | 437.2 | 455.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.01 | 75.2 | 79.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.04062 | 88.9 | 92.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.07125 | 102.5 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.1325 | 127.4 | 130.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.255 | 166.0 | 168.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.5 | 224.6 | 226.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 1 | 316.4 | 317.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 1.5 | 393.1 | 394.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.01 | 65.2 | 68.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.04062 | 78.4 | 81.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.07125 | 92.5 | 95.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.1325 | 117.4 | 120.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.255 | 155.5 | 157.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.5 | 213.6 | 215.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 1 | 304.4 | 306.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 1.5 | 381.1 | 381.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.01 | 63.7 | 68.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.04062 | 76.9 | 81.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.07125 | 91.0 | 95.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.1325 | 115.9 | 119.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.255 | 154.0 | 156.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.5 | 211.6 | 213.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 1 | 301.9 | 303.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 1.5 | 377.6 | 378.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.01 | 64.7 | 73.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.04062 | 77.9 | 85.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.07125 | 92.0 | 99.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.1325 | 116.9 | 123.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.255 | 154.5 | 159.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.5 | 212.1 | 216.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 1 | 301.4 | 304.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 1.5 | 377.1 | 378.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.01 | 72.2 | 90.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.04062 | 85.9 | 102.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.07125 | 100.0 | 115.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.1325 | 124.4 | 137.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.255 | 162.5 | 173.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.5 | 219.6 | 227.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 1 | 308.9 | 314.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 1.5 | 383.6 | 387.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.01 | 84.3 | 114.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.04062 | 97.5 | 125.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.07125 | 111.7 | 136.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.1325 | 136.6 | 158.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.255 | 174.2 | 191.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.5 | 231.3 | 244.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 1 | 320.6 | 329.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 1.5 | 395.2 | 401.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.01 | 98.5 | 140.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.04062 | 111.7 | 150.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.07125 | 125.9 | 161.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.1325 | 150.2 | 181.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.255 | 188.3 | 212.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.5 | 245.4 | 263.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 1 | 334.2 | 346.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 1.5 | 409.3 | 417.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.01 | 129.8 | 197.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.04062 | 143.5 | 206.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.07125 | 157.2 | 215.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.1325 | 182.1 | 231.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.255 | 219.7 | 260.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.5 | 276.7 | 306.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 1 | 365.5 | 385.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 1.5 | 440.6 | 455.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 74.7 | 79.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 88.4 | 92.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 102.1 | 106.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 127.0 | 130.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 165.5 | 168.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 223.6 | 226.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 314.9 | 317.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 391.6 | 394.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 64.7 | 68.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 77.9 | 81.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 92.1 | 95.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 116.5 | 120.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 155.0 | 157.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 212.6 | 215.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 303.4 | 306.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 379.1 | 381.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 62.7 | 68.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 76.4 | 81.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 90.1 | 95.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 115.0 | 119.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 153.0 | 156.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 210.1 | 213.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 299.9 | 303.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 375.6 | 378.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 63.2 | 73.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 76.9 | 85.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 91.1 | 99.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 115.5 | 123.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 153.5 | 159.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 210.6 | 216.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 299.9 | 304.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 374.6 | 378.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 71.2 | 90.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 84.4 | 102.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 98.6 | 115.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 123.0 | 137.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 161.0 | 173.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 218.1 | 227.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 306.9 | 314.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 381.6 | 387.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | 82.9 | 114.4 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 96.0 | 125.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 110.2 | 136.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 134.6 | 158.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 172.7 | 191.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 229.3 | 244.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 318.1 | 329.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 392.7 | 401.3 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 96.5 | 140.8 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | 109.7 | 150.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 123.9 | 161.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 148.3 | 181.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 186.3 | 212.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 242.9 | 263.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 331.7 | 346.5 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 406.4 | 417.7 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 127.9 | 197.6 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | 141.5 | 206.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 155.2 | 215.0 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 179.6 | 231.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 217.1 | 260.1 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 274.2 | 306.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 363.0 | 385.9 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 437.2 | 455.2 | push_out |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.01 | -127.4 | -127.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.04062 | -137.2 | -137.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.07125 | -144.5 | -144.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.1325 | -154.3 | -153.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.255 | -165.5 | -165.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.5 | -174.3 | -173.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1 | -172.4 | -171.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1.5 | -159.2 | -159.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.01 | -105.9 | -106.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.04062 | -116.2 | -115.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.07125 | -123.5 | -123.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.1325 | -132.8 | -132.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.255 | -144.0 | -143.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.5 | -152.8 | -152.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1 | -150.9 | -150.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1.5 | -138.2 | -137.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.01 | -91.9 | -92.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.04062 | -102.2 | -101.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.07125 | -109.5 | -109.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.1325 | -118.8 | -118.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.255 | -130.0 | -129.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.5 | -138.3 | -138.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1 | -136.9 | -136.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1.5 | -123.7 | -123.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.01 | -73.9 | -73.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.04062 | -83.7 | -83.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.07125 | -91.0 | -91.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.1325 | -100.8 | -100.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.255 | -112.0 | -111.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.5 | -120.8 | -120.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1 | -118.9 | -118.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1.5 | -105.7 | -105.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.01 | -55.4 | -55.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.04062 | -65.2 | -65.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.07125 | -72.5 | -72.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.1325 | -82.3 | -82.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.255 | -93.5 | -93.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.5 | -102.3 | -101.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1 | -100.9 | -100.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1.5 | -87.7 | -87.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.01 | -47.1 | -46.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.04062 | -56.8 | -56.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.07125 | -64.2 | -64.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.1325 | -74.4 | -73.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.255 | -85.6 | -85.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.5 | -94.4 | -94.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1 | -93.0 | -92.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1.5 | -80.3 | -79.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.01 | -44.2 | -43.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.04062 | -54.5 | -54.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.07125 | -61.8 | -61.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.1325 | -71.5 | -71.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.255 | -82.8 | -82.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.5 | -92.1 | -92.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1 | -90.6 | -90.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1.5 | -78.4 | -77.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.01 | -49.9 | -49.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.04062 | -60.2 | -59.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.07125 | -67.5 | -67.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.1325 | -77.3 | -77.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.255 | -88.5 | -88.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.5 | -97.8 | -97.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1 | -96.9 | -96.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1.5 | -84.2 | -83.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.01 | -131.8 | -127.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.04062 | -142.1 | -137.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.07125 | -149.4 | -144.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.1325 | -159.2 | -153.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.255 | -169.9 | -165.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.5 | -179.2 | -173.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 1 | -177.2 | -171.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 1.5 | -164.6 | -159.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.01 | -110.8 | -106.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.04062 | -121.1 | -115.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.07125 | -128.4 | -123.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.1325 | -137.7 | -132.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.255 | -148.9 | -143.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.5 | -157.7 | -152.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 1 | -156.2 | -150.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 1.5 | -143.6 | -137.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.01 | -96.8 | -92.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.04062 | -107.1 | -101.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.07125 | -113.9 | -109.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.1325 | -123.7 | -118.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.255 | -134.9 | -129.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.5 | -143.7 | -138.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 1 | -142.2 | -136.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 1.5 | -129.6 | -123.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.01 | -78.8 | -73.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.04062 | -89.1 | -83.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.07125 | -96.4 | -91.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.1325 | -105.7 | -100.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.255 | -116.9 | -111.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.5 | -126.2 | -120.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 1 | -124.2 | -118.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 1.5 | -111.6 | -105.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.01 | -60.8 | -55.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.04062 | -70.6 | -65.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.07125 | -77.9 | -72.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.1325 | -87.7 | -82.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.255 | -98.9 | -93.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.5 | -108.2 | -101.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 1 | -106.2 | -100.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 1.5 | -93.6 | -87.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.01 | -52.5 | -46.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.04062 | -62.2 | -56.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.07125 | -70.0 | -64.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.1325 | -79.8 | -73.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.255 | -91.1 | -85.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.5 | -100.3 | -94.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 1 | -98.9 | -92.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 1.5 | -86.2 | -79.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.01 | -50.1 | -43.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.04062 | -59.8 | -54.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.07125 | -67.7 | -61.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.1325 | -77.4 | -71.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.255 | -88.7 | -82.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.5 | -98.0 | -92.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 1 | -97.0 | -90.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 1.5 | -84.3 | -77.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.01 | -55.4 | -49.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.04062 | -65.6 | -59.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.07125 | -73.4 | -67.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.1325 | -83.2 | -77.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.255 | -94.5 | -88.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.5 | -104.2 | -97.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 1 | -102.8 | -96.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 1.5 | -90.6 | -83.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | -131.3 | -127.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | -141.1 | -137.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | -148.4 | -144.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | -158.2 | -153.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | -168.9 | -165.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | -177.7 | -173.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 1 | -175.8 | -171.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | -162.6 | -159.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | -109.8 | -106.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | -120.1 | -115.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | -127.4 | -123.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | -136.7 | -132.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | -147.9 | -143.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | -156.7 | -152.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 1 | -154.8 | -150.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | -141.6 | -137.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | -95.8 | -92.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | -106.1 | -101.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | -113.4 | -109.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | -122.7 | -118.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | -133.9 | -129.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | -142.2 | -138.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 1 | -140.3 | -136.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | -127.6 | -123.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | -77.8 | -73.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | -88.1 | -83.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | -95.4 | -91.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | -104.7 | -100.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | -115.9 | -111.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | -124.7 | -120.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 1 | -122.8 | -118.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | -110.1 | -105.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | -59.8 | -55.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | -69.6 | -65.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | -76.9 | -72.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | -86.7 | -82.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | -97.4 | -93.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | -106.7 | -101.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 1 | -104.8 | -100.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | -92.1 | -87.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | -51.5 | -46.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | -61.2 | -56.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | -69.1 | -64.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | -78.8 | -73.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | -89.6 | -85.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | -98.9 | -94.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 1 | -97.4 | -92.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | -84.2 | -79.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.01 | -48.6 | -43.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.04062 | -58.9 | -54.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.07125 | -66.2 | -61.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.1325 | -76.5 | -71.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.255 | -87.7 | -82.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.5 | -96.5 | -92.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 1 | -95.0 | -90.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 1.5 | -82.4 | -77.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | -54.4 | -49.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | -64.6 | -59.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | -71.9 | -67.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | -82.2 | -77.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | -93.4 | -88.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | -102.8 | -97.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 1 | -101.3 | -96.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | -88.6 | -83.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.01 | -74.2 | -74.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.04062 | -87.4 | -87.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.07125 | -101.6 | -101.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.1325 | -126.5 | -126.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.255 | -165.0 | -164.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.5 | -223.1 | -223.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1 | -314.5 | -314.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1.5 | -391.1 | -390.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.01 | -63.7 | -63.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.04062 | -77.4 | -76.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.07125 | -91.1 | -91.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.1325 | -116.0 | -116.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.255 | -154.0 | -154.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.5 | -212.1 | -211.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1 | -302.5 | -302.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1.5 | -378.6 | -378.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.01 | -62.2 | -61.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.04062 | -75.4 | -75.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.07125 | -89.6 | -89.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.1325 | -114.5 | -114.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.255 | -152.5 | -152.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.5 | -209.6 | -209.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1 | -299.5 | -299.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1.5 | -375.1 | -374.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.01 | -62.7 | -62.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.04062 | -76.4 | -75.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.07125 | -90.1 | -90.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.1325 | -115.0 | -114.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.255 | -153.0 | -152.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.5 | -210.1 | -209.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1 | -299.5 | -299.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1.5 | -374.1 | -373.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.01 | -70.2 | -69.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.04062 | -83.9 | -83.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.07125 | -98.1 | -97.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.1325 | -122.5 | -122.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.255 | -160.5 | -159.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.5 | -217.1 | -216.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1 | -306.5 | -305.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1.5 | -381.1 | -380.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.01 | -81.9 | -81.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.04062 | -95.6 | -94.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.07125 | -109.2 | -108.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.1325 | -134.1 | -133.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.255 | -171.7 | -171.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.5 | -228.8 | -228.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1 | -317.6 | -317.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1.5 | -392.3 | -391.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.01 | -96.0 | -95.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.04062 | -109.2 | -108.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.07125 | -123.4 | -122.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.1325 | -147.8 | -146.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.255 | -185.3 | -184.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.5 | -242.4 | -241.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1 | -331.2 | -330.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1.5 | -405.9 | -404.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.01 | -127.3 | -126.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.04062 | -140.5 | -139.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.07125 | -154.7 | -153.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.1325 | -179.1 | -178.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.255 | -216.7 | -215.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.5 | -273.2 | -272.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1 | -362.0 | -361.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1.5 | -436.7 | -435.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.01 | -74.7 | -74.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.04062 | -88.4 | -87.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.07125 | -102.1 | -101.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.1325 | -127.0 | -126.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.255 | -165.5 | -164.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.5 | -224.1 | -223.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 1 | -315.9 | -314.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 1.5 | -392.6 | -390.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.01 | -64.7 | -63.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.04062 | -77.9 | -76.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.07125 | -92.1 | -91.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.1325 | -117.0 | -116.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.255 | -155.0 | -154.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.5 | -213.1 | -211.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 1 | -303.9 | -302.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 1.5 | -380.6 | -378.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.01 | -63.2 | -61.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.04062 | -76.4 | -75.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.07125 | -90.6 | -89.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.1325 | -115.5 | -114.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.255 | -153.5 | -152.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.5 | -211.1 | -209.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 1 | -301.4 | -299.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 1.5 | -377.1 | -374.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.01 | -64.2 | -62.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.04062 | -77.4 | -75.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.07125 | -91.6 | -90.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.1325 | -116.5 | -114.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.255 | -154.0 | -152.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.5 | -211.6 | -209.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 1 | -300.9 | -299.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 1.5 | -376.6 | -373.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.01 | -71.7 | -69.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.04062 | -85.4 | -83.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.07125 | -99.6 | -97.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.1325 | -124.0 | -122.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.255 | -162.0 | -159.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.5 | -219.1 | -216.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 1 | -308.4 | -305.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 1.5 | -383.1 | -380.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.01 | -83.9 | -81.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.04062 | -97.0 | -94.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.07125 | -111.2 | -108.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.1325 | -136.1 | -133.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.255 | -173.7 | -171.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.5 | -230.8 | -228.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 1 | -320.1 | -317.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 1.5 | -394.7 | -391.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.01 | -98.0 | -95.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.04062 | -111.2 | -108.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.07125 | -125.4 | -122.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.1325 | -149.8 | -146.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.255 | -187.9 | -184.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.5 | -244.9 | -241.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 1 | -333.7 | -330.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 1.5 | -408.8 | -404.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.01 | -129.3 | -126.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.04062 | -143.0 | -139.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.07125 | -156.7 | -153.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.1325 | -181.6 | -178.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.255 | -219.2 | -215.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.5 | -276.2 | -272.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 1 | -365.0 | -361.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 1.5 | -440.1 | -435.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | -74.2 | -74.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | -87.9 | -87.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | -101.6 | -101.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | -126.5 | -126.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | -165.0 | -164.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | -223.1 | -223.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 1 | -314.5 | -314.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | -391.1 | -390.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | -64.2 | -63.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | -77.4 | -76.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | -91.6 | -91.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | -116.0 | -116.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | -154.5 | -154.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | -212.1 | -211.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 1 | -303.0 | -302.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | -378.6 | -378.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | -62.2 | -61.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | -75.4 | -75.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | -89.6 | -89.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | -114.5 | -114.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | -152.5 | -152.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | -209.6 | -209.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 1 | -299.5 | -299.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | -375.1 | -374.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | -62.7 | -62.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | -76.4 | -75.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | -90.6 | -90.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | -115.0 | -114.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | -153.0 | -152.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | -210.1 | -209.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 1 | -299.5 | -299.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | -374.1 | -373.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | -70.7 | -69.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | -83.9 | -83.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | -98.1 | -97.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | -122.5 | -122.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | -160.5 | -159.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | -217.6 | -216.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 1 | -306.5 | -305.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | -381.1 | -380.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | -82.4 | -81.4 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | -95.5 | -94.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | -109.7 | -108.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | -134.1 | -133.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | -172.2 | -171.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | -228.8 | -228.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 1 | -317.6 | -317.1 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | -392.3 | -391.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.01 | -96.0 | -95.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.04062 | -109.2 | -108.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.07125 | -123.4 | -122.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.1325 | -147.8 | -146.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.255 | -185.8 | -184.8 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.5 | -242.5 | -241.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 1 | -331.2 | -330.2 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 1.5 | -405.9 | -404.9 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | -127.4 | -126.3 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | -141.0 | -139.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | -154.7 | -153.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | -179.1 | -178.0 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | -216.7 | -215.6 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | -273.8 | -272.7 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 1 | -362.5 | -361.5 | glitch |
| sky130_fd_sc_hd__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | -436.7 | -435.7 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 33.2 | 42.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 41.7 | 50.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 49.7 | 58.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 64.2 | 73.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 85.7 | 96.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 115.7 | 128.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 150.5 | 168.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 169.7 | 191.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 21.0 | 27.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 29.5 | 36.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 38.0 | 44.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 51.5 | 58.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 72.5 | 80.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 100.5 | 111.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 134.2 | 149.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 152.8 | 172.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 14.6 | 20.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 23.1 | 28.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 31.2 | 36.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 44.7 | 50.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 64.7 | 71.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 91.7 | 100.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 123.8 | 137.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 141.4 | 158.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 6.8 | 11.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 15.3 | 20.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 23.3 | 28.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 36.3 | 41.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 55.8 | 61.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 81.4 | 89.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 112.4 | 122.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 129.0 | 142.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | -1.0 | 3.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 7.5 | 11.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 15.0 | 19.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 27.5 | 32.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 46.5 | 51.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 71.0 | 77.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 101.1 | 109.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 117.1 | 127.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | -4.4 | -0.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 4.1 | 7.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 11.6 | 15.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 23.6 | 27.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 42.1 | 46.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 66.6 | 71.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 95.7 | 102.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 111.2 | 119.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | -4.9 | -1.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 3.6 | 6.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 10.6 | 14.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 23.1 | 26.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 41.1 | 45.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 65.1 | 69.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 93.6 | 99.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 109.2 | 116.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | -0.5 | 2.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 7.5 | 10.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 14.5 | 17.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 26.5 | 29.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 44.5 | 47.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 68.0 | 71.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 95.5 | 100.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 111.0 | 116.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 33.2 | 42.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 41.7 | 50.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 49.7 | 58.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 64.2 | 73.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 85.7 | 96.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 115.7 | 128.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 150.5 | 168.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 169.7 | 191.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 21.0 | 27.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 30.0 | 36.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 38.0 | 44.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 51.5 | 58.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 72.5 | 80.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 100.5 | 111.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 134.2 | 149.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 152.9 | 172.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 14.6 | 20.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 23.1 | 28.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 31.2 | 36.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 44.7 | 50.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 64.7 | 71.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 91.7 | 100.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 123.8 | 137.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 141.4 | 158.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 6.8 | 11.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 15.3 | 20.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 23.3 | 28.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 36.3 | 41.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 55.8 | 61.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 81.4 | 89.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 112.4 | 122.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 129.5 | 142.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | -1.0 | 3.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 7.5 | 11.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 15.0 | 19.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 27.5 | 32.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 46.5 | 51.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 71.0 | 77.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 101.1 | 109.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 117.1 | 127.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | -4.4 | -0.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 4.1 | 7.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 11.6 | 15.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 23.6 | 27.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 42.1 | 46.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 66.6 | 71.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 95.7 | 102.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 111.2 | 119.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | -4.9 | -1.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 3.6 | 6.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 10.6 | 14.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 23.1 | 26.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 41.1 | 45.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 65.1 | 69.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 93.6 | 99.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 109.2 | 116.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | -0.5 | 2.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 7.5 | 10.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 14.5 | 17.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 26.5 | 29.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 44.5 | 47.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 68.0 | 71.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 96.0 | 100.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 111.0 | 116.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 73.7 | 82.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 83.7 | 92.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 94.2 | 103.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 115.7 | 124.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 158.2 | 167.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 234.8 | 244.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 355.0 | 365.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 451.2 | 462.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 57.1 | 64.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 67.1 | 74.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 77.6 | 84.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 99.1 | 106.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 142.1 | 149.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 218.2 | 226.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 337.4 | 346.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 433.7 | 443.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 44.9 | 51.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 54.4 | 61.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 64.9 | 72.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 86.4 | 93.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 129.9 | 136.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 204.9 | 212.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 324.2 | 332.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 420.0 | 429.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 26.9 | 33.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 36.9 | 43.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 47.4 | 54.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 68.9 | 75.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 111.9 | 118.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 186.4 | 193.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 304.7 | 313.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 401.0 | 410.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 3.4 | 9.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 13.9 | 20.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 24.4 | 30.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 45.9 | 52.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 87.9 | 94.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 161.4 | 168.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 279.3 | 287.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 375.6 | 384.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | -12.7 | -6.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | -2.2 | 3.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 8.8 | 14.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 30.3 | 36.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 71.8 | 77.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 144.3 | 151.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 261.3 | 269.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 357.8 | 366.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | -24.4 | -18.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | -13.9 | -7.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | -2.9 | 3.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 19.1 | 24.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 60.1 | 66.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 132.1 | 138.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 248.6 | 256.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 345.0 | 353.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | -38.6 | -33.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | -28.1 | -22.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | -17.6 | -11.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 4.4 | 10.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 45.4 | 51.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 117.0 | 123.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 232.4 | 240.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 328.3 | 336.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 73.7 | 82.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 83.7 | 92.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 94.2 | 103.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 115.7 | 124.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 158.2 | 167.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 234.8 | 244.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 355.0 | 365.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 451.7 | 462.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 57.1 | 64.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 67.1 | 74.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 77.6 | 84.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 99.1 | 106.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 142.1 | 149.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 218.2 | 226.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 337.4 | 346.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 433.7 | 443.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 44.9 | 51.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 54.9 | 61.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 64.9 | 72.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 86.9 | 93.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 129.9 | 136.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 205.4 | 212.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 324.2 | 332.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 420.5 | 429.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 26.9 | 33.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 36.9 | 43.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 47.4 | 54.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 68.9 | 75.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 111.9 | 118.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 186.4 | 193.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 305.2 | 313.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 401.5 | 410.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 3.9 | 9.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 13.9 | 20.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 24.4 | 30.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 45.9 | 52.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 87.9 | 94.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 161.4 | 168.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 279.3 | 287.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 375.7 | 384.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | -12.7 | -6.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | -2.2 | 3.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 8.8 | 14.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 30.3 | 36.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 71.8 | 77.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 144.3 | 151.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 261.8 | 269.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 357.8 | 366.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | -23.9 | -18.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | -13.4 | -7.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | -2.9 | 3.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 19.1 | 24.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 60.1 | 66.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 132.1 | 138.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 249.1 | 256.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 345.0 | 353.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | -38.6 | -33.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | -28.1 | -22.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | -17.1 | -11.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 4.4 | 10.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 45.4 | 51.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 117.0 | 123.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 232.4 | 240.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 328.3 | 336.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.01 | -27.3 | -25.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.04062 | -35.8 | -33.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.07125 | -43.8 | -41.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.1325 | -57.8 | -55.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.255 | -78.9 | -75.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.5 | -105.9 | -102.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 1 | -137.0 | -131.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 1.5 | -153.1 | -145.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.01 | -16.1 | -14.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.04062 | -25.1 | -23.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.07125 | -33.1 | -31.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.1325 | -46.6 | -44.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.255 | -66.1 | -63.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 0.5 | -91.6 | -88.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 1 | -121.7 | -116.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.07125 | 1.5 | -137.3 | -130.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.01 | -10.7 | -8.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.04062 | -19.2 | -17.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.07125 | -27.2 | -25.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.1325 | -40.2 | -38.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.255 | -58.8 | -56.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 0.5 | -84.3 | -80.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 1 | -113.3 | -108.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.1325 | 1.5 | -127.9 | -122.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.01 | -3.4 | -1.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.04062 | -11.9 | -10.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.07125 | -19.9 | -18.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.1325 | -32.4 | -30.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.255 | -50.9 | -48.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 0.5 | -74.9 | -72.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 1 | -103.4 | -99.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.255 | 1.5 | -117.9 | -113.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.01 | 3.4 | 4.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.04062 | -5.1 | -3.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.07125 | -12.6 | -11.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.1325 | -25.1 | -23.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.255 | -43.1 | -41.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.5 | -66.6 | -64.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 1 | -93.6 | -90.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.5 | 1.5 | -107.6 | -104.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.01 | 5.4 | 6.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.04062 | -2.6 | -1.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.07125 | -10.1 | -8.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.1325 | -22.1 | -20.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.255 | -40.1 | -38.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 0.5 | -63.2 | -61.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 1 | -89.6 | -87.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.75 | 1.5 | -103.6 | -100.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.01 | 4.9 | 6.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.04062 | -3.1 | -1.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.07125 | -10.1 | -9.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.1325 | -22.1 | -21.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.255 | -40.1 | -38.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 0.5 | -62.6 | -61.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 1 | -89.1 | -87.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1 | 1.5 | -103.0 | -100.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.01 | -0.5 | 0.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.04062 | -8.5 | -7.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.07125 | -15.5 | -14.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.1325 | -27.0 | -26.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.255 | -45.0 | -43.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 0.5 | -67.0 | -65.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 1 | -92.9 | -91.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 1.5 | 1.5 | -106.9 | -104.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.01 | -56.2 | -37.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.04062 | -65.7 | -47.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.07125 | -76.2 | -57.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.1325 | -97.7 | -79.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.255 | -140.7 | -121.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.5 | -214.2 | -188.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 1 | -329.1 | -290.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 1.5 | -420.5 | -370.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.01 | -40.5 | -22.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.04062 | -50.5 | -32.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.07125 | -60.5 | -42.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.1325 | -82.5 | -64.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.255 | -125.5 | -105.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 0.5 | -198.6 | -173.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 1 | -312.5 | -277.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.07125 | 1.5 | -404.4 | -360.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.01 | -27.8 | -10.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.04062 | -37.8 | -20.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.07125 | -48.3 | -31.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.1325 | -69.8 | -52.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.255 | -112.3 | -93.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 0.5 | -184.9 | -161.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1 | -299.3 | -267.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1.5 | -391.3 | -351.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.01 | -9.8 | 6.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.04062 | -19.8 | -3.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.07125 | -30.3 | -14.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.1325 | -51.8 | -35.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.255 | -93.8 | -76.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 0.5 | -165.3 | -143.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 1 | -279.2 | -250.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.255 | 1.5 | -371.7 | -336.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.01 | 15.1 | 30.7 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.04062 | 4.6 | 20.0 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.07125 | -5.9 | 9.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.1325 | -27.4 | -12.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.255 | -68.9 | -53.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 0.5 | -139.9 | -120.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 1 | -253.3 | -227.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.5 | 1.5 | -345.2 | -314.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.01 | 32.2 | 46.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.04062 | 21.2 | 36.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.07125 | 10.7 | 25.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.1325 | -11.3 | 3.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.255 | -52.3 | -37.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 0.5 | -122.8 | -104.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 1 | -235.2 | -211.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.75 | 1.5 | -327.6 | -298.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.01 | 44.4 | 58.1 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.04062 | 33.4 | 47.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.07125 | 22.4 | 36.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.1325 | 0.4 | 14.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.255 | -40.6 | -25.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 0.5 | -110.6 | -92.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 1 | -222.5 | -199.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1 | 1.5 | -314.9 | -287.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.01 | 58.1 | 71.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.04062 | 47.6 | 60.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.07125 | 37.1 | 49.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.1325 | 15.1 | 28.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.255 | -25.4 | -11.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 0.5 | -94.9 | -78.2 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 1 | -206.3 | -184.8 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 1.5 | 1.5 | -298.7 | -272.9 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 190.9 | 190.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.5 | 300.8 | 300.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 1.5 | 501.5 | 501.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.01 | 276.4 | 276.4 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 0.5 | 383.8 | 383.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.5 | 1.5 | 578.5 | 578.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.01 | 339.8 | 339.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 0.5 | 443.8 | 443.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 1.5 | 1.5 | 632.6 | 632.6 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 190.9 | 190.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 300.8 | 300.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 501.5 | 501.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 275.9 | 276.4 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 383.8 | 383.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 578.5 | 578.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 339.4 | 339.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 443.8 | 443.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 632.6 | 632.6 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.01 | 130.4 | 190.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.5 | 235.8 | 300.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 1.5 | 402.3 | 501.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.01 | 216.3 | 276.4 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 0.5 | 315.4 | 383.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.5 | 1.5 | 472.7 | 578.5 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.01 | 278.8 | 339.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 0.5 | 370.6 | 443.8 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 1.5 | 1.5 | 521.0 | 632.6 | glitch |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 64.0 | 74.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 72.5 | 82.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 80.0 | 90.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 95.5 | 106.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 122.5 | 133.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 160.5 | 172.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 208.6 | 224.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 237.6 | 256.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 50.3 | 57.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 58.3 | 65.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 66.3 | 73.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 81.8 | 88.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 108.3 | 116.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 145.3 | 155.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 192.3 | 205.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 220.9 | 237.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 43.5 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 52.0 | 56.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 60.0 | 64.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 75.0 | 80.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 100.5 | 106.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 136.0 | 143.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 182.0 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 209.9 | 223.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 36.6 | 40.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 44.6 | 48.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 52.6 | 56.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 67.6 | 71.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 92.6 | 96.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 126.1 | 132.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 170.5 | 178.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 197.4 | 207.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 29.3 | 32.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 37.3 | 40.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 45.3 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 60.3 | 63.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 84.3 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 116.8 | 121.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 159.2 | 165.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 185.5 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | 26.9 | 29.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 34.9 | 37.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 42.9 | 45.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 57.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 81.4 | 84.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 113.4 | 117.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 154.2 | 159.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 180.0 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | 26.9 | 29.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 35.4 | 37.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 42.9 | 45.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 57.9 | 60.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 81.4 | 84.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 112.4 | 115.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 152.7 | 157.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 178.5 | 183.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 32.2 | 34.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 40.2 | 42.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 47.7 | 49.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 62.2 | 64.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 85.7 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 116.7 | 119.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 155.5 | 159.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 180.3 | 184.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 64.0 | 74.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.04062 | 72.5 | 82.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 80.0 | 90.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.1325 | 95.5 | 106.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 122.5 | 133.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 160.5 | 172.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1 | 208.6 | 224.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 237.6 | 256.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 50.3 | 57.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.04062 | 58.3 | 65.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 66.3 | 73.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.1325 | 81.8 | 88.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 108.3 | 116.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 145.3 | 155.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 192.3 | 205.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 221.4 | 237.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.01 | 43.5 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.04062 | 52.0 | 56.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.07125 | 60.0 | 64.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.1325 | 75.0 | 80.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.255 | 100.5 | 106.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 0.5 | 136.5 | 143.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1 | 182.0 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.1325 | 1.5 | 210.0 | 223.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 36.6 | 40.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.04062 | 44.6 | 48.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 52.6 | 56.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.1325 | 67.6 | 71.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 92.6 | 96.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 126.6 | 132.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1 | 170.6 | 178.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 197.5 | 207.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 29.3 | 32.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.04062 | 37.3 | 40.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 45.3 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.1325 | 60.3 | 63.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 84.3 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 116.8 | 121.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1 | 159.2 | 165.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 185.5 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.01 | 26.9 | 29.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.04062 | 34.9 | 37.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.07125 | 42.9 | 45.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.1325 | 57.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.255 | 81.4 | 84.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 0.5 | 113.4 | 117.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1 | 154.2 | 159.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 0.75 | 1.5 | 180.0 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.01 | 26.9 | 29.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.04062 | 35.4 | 37.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 42.9 | 45.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.1325 | 57.9 | 60.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.255 | 81.4 | 84.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 0.5 | 112.4 | 115.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1 | 152.7 | 157.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1 | 1.5 | 178.5 | 183.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 32.2 | 34.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.04062 | 40.2 | 42.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 47.7 | 49.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.1325 | 62.2 | 64.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 85.7 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 116.7 | 119.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1 | 156.0 | 159.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 180.8 | 184.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 64.5 | 74.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 72.5 | 82.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 80.5 | 90.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 95.5 | 106.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 122.5 | 133.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 160.5 | 172.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 208.5 | 224.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 237.6 | 256.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 50.3 | 57.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 58.3 | 65.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 66.3 | 73.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 81.8 | 88.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 108.3 | 116.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 145.3 | 155.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 192.3 | 205.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 221.4 | 237.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 43.9 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 51.9 | 56.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 59.9 | 64.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 75.0 | 80.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 100.5 | 106.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 136.5 | 143.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 182.0 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 209.9 | 223.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 36.6 | 40.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 44.6 | 48.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 52.6 | 56.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 67.6 | 71.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 92.6 | 96.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 126.6 | 132.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 170.6 | 178.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 197.5 | 207.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 29.3 | 32.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 37.3 | 40.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 45.3 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 60.3 | 63.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 84.3 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 116.8 | 121.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 159.2 | 165.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 185.5 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | 26.9 | 29.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 34.9 | 37.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 42.9 | 45.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 57.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 81.4 | 84.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 113.4 | 117.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 154.2 | 159.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 180.0 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 26.9 | 29.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 35.4 | 37.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 42.9 | 45.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 57.9 | 60.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 81.4 | 84.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 112.4 | 115.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 152.7 | 157.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 178.5 | 183.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 32.2 | 34.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 40.2 | 42.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 47.7 | 49.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 62.2 | 64.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 85.7 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 116.7 | 119.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 156.0 | 159.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 180.8 | 184.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 64.5 | 74.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 72.5 | 82.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 80.5 | 90.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 95.5 | 106.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 122.5 | 133.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 160.5 | 172.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 208.5 | 224.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 237.6 | 256.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 50.3 | 57.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 58.3 | 65.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 66.3 | 73.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 81.8 | 88.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 108.3 | 116.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 145.3 | 155.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 192.3 | 205.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 221.4 | 237.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 43.9 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 51.9 | 56.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 59.9 | 64.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 75.0 | 80.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 100.5 | 106.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 136.5 | 143.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1 | 182.0 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 209.9 | 223.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 36.6 | 40.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 44.6 | 48.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 52.6 | 56.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 67.6 | 71.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 92.6 | 96.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 126.6 | 132.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 170.6 | 178.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 197.5 | 207.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 29.3 | 32.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 37.3 | 40.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 45.3 | 48.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 60.3 | 63.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 84.3 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 116.8 | 121.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 159.2 | 165.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 185.5 | 192.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | 26.9 | 29.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 34.9 | 37.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 42.9 | 45.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 57.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 81.4 | 84.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 113.4 | 117.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1 | 154.2 | 159.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 180.0 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 26.9 | 29.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 35.4 | 37.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 42.9 | 45.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 57.9 | 60.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 81.4 | 84.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 112.4 | 115.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 152.7 | 157.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 178.5 | 183.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 32.2 | 34.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 40.2 | 42.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 47.7 | 49.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 62.2 | 64.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 85.7 | 88.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 116.7 | 119.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 156.0 | 159.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 180.8 | 184.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 131.8 | 146.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 138.8 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 146.8 | 162.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 165.3 | 180.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 203.8 | 218.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 278.9 | 293.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 398.4 | 413.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 495.0 | 509.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 114.3 | 126.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 121.3 | 133.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 129.3 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 147.3 | 160.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 185.8 | 198.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 261.8 | 274.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 380.9 | 394.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 477.4 | 490.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 101.6 | 113.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 108.6 | 120.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 117.1 | 128.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 135.1 | 146.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 173.6 | 185.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 249.1 | 260.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 368.2 | 380.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 464.3 | 476.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 84.0 | 95.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 91.0 | 102.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 99.0 | 110.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 117.5 | 128.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 156.0 | 166.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 231.5 | 242.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 350.1 | 361.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 446.2 | 458.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 60.1 | 70.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 67.1 | 77.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 75.1 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 93.6 | 103.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 132.6 | 142.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 207.1 | 217.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 325.2 | 336.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 421.3 | 433.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | 43.9 | 53.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 50.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 58.9 | 68.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 77.4 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 116.5 | 126.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 190.5 | 200.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 308.1 | 319.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 404.2 | 416.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | 32.2 | 41.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | 39.2 | 48.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 47.7 | 57.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 66.2 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 105.2 | 114.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 178.7 | 188.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 295.9 | 306.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 392.1 | 403.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 17.6 | 26.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | 24.6 | 34.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 33.1 | 42.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 52.1 | 61.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 91.1 | 100.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 163.6 | 173.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 280.1 | 290.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 376.0 | 386.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 131.8 | 146.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.04062 | 138.8 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 146.8 | 162.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.1325 | 165.3 | 180.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 203.3 | 218.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 278.9 | 293.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1 | 398.4 | 413.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 494.5 | 509.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 114.3 | 126.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.04062 | 120.8 | 133.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 129.3 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.1325 | 147.3 | 160.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 185.8 | 198.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 261.3 | 274.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 380.9 | 394.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 476.9 | 490.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.01 | 101.6 | 113.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.04062 | 108.6 | 120.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.07125 | 117.1 | 128.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.1325 | 135.1 | 146.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.255 | 173.6 | 185.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 0.5 | 249.1 | 260.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1 | 368.2 | 380.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.1325 | 1.5 | 463.8 | 476.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 84.0 | 95.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.04062 | 91.0 | 102.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 99.0 | 110.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.1325 | 117.0 | 128.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 156.0 | 166.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 231.0 | 242.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1 | 349.6 | 361.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 445.7 | 458.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 60.1 | 70.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.04062 | 66.6 | 77.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 75.1 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.1325 | 93.6 | 103.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 132.6 | 142.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 207.1 | 217.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1 | 325.2 | 336.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 421.3 | 433.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.01 | 43.9 | 53.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.04062 | 50.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.07125 | 58.9 | 68.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.1325 | 77.4 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.255 | 116.5 | 126.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 0.5 | 190.5 | 200.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1 | 308.1 | 319.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 0.75 | 1.5 | 404.2 | 416.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.01 | 32.2 | 41.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.04062 | 39.2 | 48.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 47.7 | 57.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.1325 | 66.2 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.255 | 105.2 | 114.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 0.5 | 178.7 | 188.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1 | 295.9 | 306.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1 | 1.5 | 391.6 | 403.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 17.6 | 26.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.04062 | 24.6 | 34.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 33.1 | 42.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.1325 | 52.1 | 61.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 91.1 | 100.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 163.6 | 173.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1 | 280.1 | 290.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 375.5 | 386.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 131.8 | 146.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 138.8 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 147.3 | 162.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 165.3 | 180.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 203.8 | 218.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 279.4 | 293.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 398.9 | 413.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 495.0 | 509.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 114.3 | 126.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 121.3 | 133.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 129.3 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 147.8 | 160.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 186.3 | 198.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 261.8 | 274.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 381.3 | 394.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 477.4 | 490.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 102.1 | 113.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 108.6 | 120.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 117.1 | 128.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 135.1 | 146.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 174.1 | 185.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 249.6 | 260.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 368.2 | 380.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 464.3 | 476.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 84.0 | 95.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 91.0 | 102.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 99.5 | 110.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 117.5 | 128.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 156.0 | 166.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 231.5 | 242.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 350.1 | 361.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 446.2 | 458.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 60.1 | 70.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 67.1 | 77.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 75.1 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 93.6 | 103.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 132.6 | 142.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 207.6 | 217.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 325.2 | 336.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 421.3 | 433.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | 43.9 | 53.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 50.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 58.9 | 68.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 77.4 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 116.5 | 126.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 191.0 | 200.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 308.1 | 319.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 404.7 | 416.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 32.2 | 41.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | 39.7 | 48.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 47.7 | 57.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 66.2 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 105.2 | 114.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 178.7 | 188.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 295.9 | 306.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 392.1 | 403.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 17.6 | 26.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | 25.1 | 34.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 33.6 | 42.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 52.1 | 61.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 91.1 | 100.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 164.1 | 173.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 280.3 | 290.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 376.0 | 386.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 131.8 | 146.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 138.8 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 147.3 | 162.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 165.3 | 180.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 203.8 | 218.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 279.4 | 293.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 398.4 | 413.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 495.0 | 509.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 114.3 | 126.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 121.3 | 133.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 129.3 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 147.8 | 160.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 186.3 | 198.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 261.8 | 274.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 381.3 | 394.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 477.4 | 490.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 102.1 | 113.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 108.6 | 120.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 117.1 | 128.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 135.1 | 146.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 174.1 | 185.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 249.6 | 260.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1 | 368.2 | 380.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 464.3 | 476.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 84.0 | 95.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 91.0 | 102.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 99.0 | 110.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 117.5 | 128.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 156.0 | 166.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 231.5 | 242.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 350.1 | 361.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 446.2 | 458.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 60.1 | 70.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 67.1 | 77.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 75.1 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 93.6 | 103.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 132.6 | 142.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 207.6 | 217.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 325.2 | 336.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 421.3 | 433.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | 43.9 | 53.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 50.9 | 60.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 58.9 | 68.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 77.4 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 116.5 | 126.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 190.5 | 200.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1 | 308.1 | 319.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 404.2 | 416.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 32.2 | 41.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | 39.2 | 48.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 47.7 | 57.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 66.2 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 105.2 | 114.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 178.7 | 188.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 295.9 | 306.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 392.1 | 403.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 17.6 | 26.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | 25.1 | 34.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 33.6 | 42.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 52.1 | 61.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 91.1 | 100.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 163.6 | 173.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 280.1 | 290.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | D | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 376.0 | 386.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 88.9 | 99.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 103.4 | 114.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 143.9 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 186.9 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1 | 248.1 | 261.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 290.4 | 306.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 74.7 | 82.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 89.2 | 96.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 129.7 | 137.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 171.7 | 180.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 232.9 | 243.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 275.1 | 288.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 61.0 | 65.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 75.5 | 79.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 115.5 | 119.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 156.9 | 161.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1 | 215.2 | 221.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 256.1 | 263.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 53.7 | 57.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 68.7 | 72.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 108.2 | 111.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 149.4 | 153.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1 | 206.9 | 211.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 246.9 | 252.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.01 | 51.8 | 54.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 66.3 | 69.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.255 | 105.8 | 108.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.5 | 146.9 | 149.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1 | 203.4 | 206.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1.5 | 243.0 | 246.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 56.6 | 59.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 71.6 | 73.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 111.1 | 113.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 151.8 | 154.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1 | 208.3 | 210.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 247.3 | 250.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 83.0 | 99.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.07125 | 97.5 | 114.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.255 | 137.0 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 0.5 | 177.2 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1 | 234.1 | 261.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.01 | 1.5 | 272.6 | 306.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.01 | 68.8 | 82.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.07125 | 83.3 | 96.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.255 | 122.3 | 137.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 0.5 | 162.3 | 180.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1 | 219.0 | 243.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.07125 | 1.5 | 257.1 | 288.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.01 | 55.7 | 65.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.07125 | 70.2 | 79.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.255 | 108.7 | 119.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 0.5 | 147.5 | 161.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1 | 202.2 | 221.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.255 | 1.5 | 239.0 | 263.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.01 | 49.3 | 57.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.07125 | 63.8 | 72.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.255 | 102.3 | 111.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 0.5 | 141.1 | 153.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1 | 194.9 | 211.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 0.5 | 1.5 | 231.7 | 252.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.01 | 47.9 | 54.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.07125 | 62.4 | 69.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.255 | 100.9 | 108.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 0.5 | 139.2 | 149.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1 | 192.9 | 206.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1 | 1.5 | 229.1 | 246.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.01 | 53.2 | 59.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.07125 | 67.7 | 73.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.255 | 106.2 | 113.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 0.5 | 145.1 | 154.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1 | 197.8 | 210.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 1.5 | 1.5 | 234.6 | 250.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 88.9 | 99.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 103.9 | 114.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 143.9 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 186.7 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 248.1 | 261.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 290.5 | 306.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 74.7 | 82.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 89.2 | 96.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 129.7 | 137.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 172.2 | 180.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 232.9 | 243.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 275.2 | 288.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 61.0 | 65.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 75.5 | 79.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 115.5 | 119.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 156.9 | 161.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 215.2 | 221.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 256.1 | 263.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 54.2 | 57.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 68.7 | 72.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 108.2 | 111.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 149.4 | 153.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 206.9 | 211.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 246.9 | 252.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 51.8 | 54.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 66.3 | 69.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 106.3 | 108.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 147.1 | 149.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 203.4 | 206.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 243.3 | 246.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 57.1 | 59.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 71.6 | 73.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 111.1 | 113.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 151.8 | 154.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 208.3 | 210.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 247.3 | 250.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 83.5 | 99.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 98.0 | 114.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 137.0 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 177.5 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1 | 234.1 | 261.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 272.8 | 306.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 69.3 | 82.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 83.8 | 96.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 122.8 | 137.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 162.8 | 180.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1 | 219.5 | 243.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 257.6 | 288.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 56.2 | 65.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 70.7 | 79.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 109.2 | 119.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 148.0 | 161.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1 | 202.2 | 221.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 239.5 | 263.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 49.8 | 57.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 64.3 | 72.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 102.8 | 111.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 141.1 | 153.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1 | 194.9 | 211.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 232.1 | 252.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 48.3 | 54.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 62.8 | 69.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 100.8 | 108.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 139.5 | 149.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1 | 192.9 | 206.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 229.8 | 246.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 53.7 | 59.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 68.2 | 73.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 106.2 | 113.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 144.9 | 154.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1 | 198.3 | 210.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 234.7 | 250.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 177.2 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 196.7 | 217.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 246.7 | 268.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 311.4 | 333.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1 | 424.4 | 450.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 517.9 | 547.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 158.2 | 178.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 177.2 | 197.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 227.7 | 248.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 292.5 | 313.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 404.8 | 430.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 498.2 | 527.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 130.4 | 146.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 149.4 | 166.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 199.9 | 216.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 264.7 | 282.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1 | 377.5 | 399.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 470.8 | 496.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 108.4 | 122.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 127.4 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 178.4 | 192.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 243.4 | 258.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1 | 357.1 | 375.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 451.2 | 473.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.01 | 82.5 | 94.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 102.0 | 113.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.255 | 152.5 | 164.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.5 | 217.9 | 230.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1 | 332.7 | 347.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1.5 | 427.5 | 445.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 69.8 | 79.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 89.3 | 99.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 139.8 | 150.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 205.2 | 215.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1 | 319.5 | 333.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 415.3 | 431.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 183.1 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.07125 | 202.1 | 217.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.255 | 252.6 | 268.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 0.5 | 317.9 | 333.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1 | 434.3 | 450.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.01 | 1.5 | 531.1 | 547.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.01 | 165.0 | 178.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.07125 | 184.5 | 197.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.255 | 234.5 | 248.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 0.5 | 300.2 | 313.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1 | 416.2 | 430.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.07125 | 1.5 | 513.2 | 527.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.01 | 135.7 | 146.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.07125 | 154.7 | 166.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.255 | 205.2 | 216.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 0.5 | 270.6 | 282.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1 | 386.9 | 399.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.255 | 1.5 | 484.2 | 496.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.01 | 111.8 | 122.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.07125 | 131.3 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.255 | 181.8 | 192.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 0.5 | 247.6 | 258.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1 | 364.0 | 375.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 0.5 | 1.5 | 461.4 | 473.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.01 | 84.5 | 94.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.07125 | 103.5 | 113.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.255 | 154.5 | 164.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 0.5 | 220.0 | 230.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1 | 337.1 | 347.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1 | 1.5 | 434.8 | 445.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.01 | 70.3 | 79.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.07125 | 89.8 | 99.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.255 | 140.8 | 150.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 0.5 | 206.3 | 215.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1 | 323.0 | 333.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 1.5 | 1.5 | 420.7 | 431.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 178.7 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 197.7 | 217.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 248.2 | 268.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 312.5 | 333.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 425.8 | 450.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 519.1 | 547.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 159.2 | 178.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 178.7 | 197.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 229.2 | 248.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 294.0 | 313.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 406.3 | 430.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 499.6 | 527.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 131.3 | 146.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 150.3 | 166.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 200.8 | 216.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 266.2 | 282.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 379.0 | 399.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 472.3 | 496.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 109.4 | 122.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 128.9 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 179.4 | 192.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 244.7 | 258.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 358.5 | 375.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 452.9 | 473.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 84.0 | 94.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 103.0 | 113.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 154.0 | 164.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 219.0 | 230.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 333.6 | 347.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 428.8 | 445.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 70.8 | 79.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 90.3 | 99.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 141.3 | 150.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 206.3 | 215.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 321.0 | 333.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 416.6 | 431.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 183.6 | 198.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 202.6 | 217.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 253.1 | 268.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 318.4 | 333.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1 | 435.3 | 450.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 532.1 | 547.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 165.5 | 178.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 185.0 | 197.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 235.5 | 248.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 300.9 | 313.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1 | 417.2 | 430.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 514.0 | 527.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 136.2 | 146.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 155.2 | 166.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 205.7 | 216.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 271.6 | 282.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1 | 387.9 | 399.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 484.8 | 496.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 112.3 | 122.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 131.8 | 142.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 182.3 | 192.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 248.1 | 258.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1 | 365.0 | 375.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 462.3 | 473.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 85.0 | 94.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 104.0 | 113.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 155.0 | 164.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 221.0 | 230.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1 | 338.2 | 347.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 435.8 | 445.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 70.8 | 79.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 90.3 | 99.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 141.3 | 150.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 206.8 | 215.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1 | 324.0 | 333.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCD | CLK | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 421.6 | 431.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.01 | 174.8 | 189.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.07125 | 190.8 | 206.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.255 | 214.8 | 229.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 0.5 | 229.3 | 244.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1 | 243.4 | 258.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.01 | 1.5 | 247.5 | 297.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.01 | 156.7 | 169.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.07125 | 173.2 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.255 | 196.7 | 209.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 0.5 | 211.6 | 224.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1 | 225.3 | 238.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.07125 | 1.5 | 229.6 | 278.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.01 | 127.4 | 138.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.07125 | 143.9 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.255 | 166.9 | 178.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 0.5 | 182.1 | 192.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1 | 195.6 | 212.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.255 | 1.5 | 200.0 | 249.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.01 | 103.5 | 114.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.07125 | 120.0 | 130.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.255 | 143.5 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 0.5 | 158.3 | 168.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1 | 172.1 | 199.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 0.5 | 1.5 | 176.4 | 235.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.01 | 76.2 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.07125 | 92.7 | 101.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.255 | 116.2 | 125.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 0.5 | 131.0 | 140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1 | 144.8 | 192.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1 | 1.5 | 149.0 | 226.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.01 | 61.5 | 70.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.07125 | 78.0 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.255 | 102.0 | 111.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 0.5 | 117.0 | 144.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1 | 130.6 | 194.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | rise_constraint | 1.5 | 1.5 | 135.2 | 228.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.01 | 174.8 | 189.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.07125 | 191.3 | 206.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.255 | 214.8 | 229.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 0.5 | 229.6 | 244.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 1 | 243.4 | 258.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.01 | 1.5 | 247.7 | 297.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.01 | 156.7 | 169.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 173.2 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.255 | 196.7 | 209.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 0.5 | 211.6 | 224.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 1 | 225.8 | 238.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.07125 | 1.5 | 230.1 | 278.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.01 | 127.4 | 138.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.07125 | 143.9 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.255 | 167.4 | 178.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 0.5 | 181.8 | 192.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 1 | 196.0 | 212.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.255 | 1.5 | 200.3 | 249.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.01 | 104.0 | 114.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.07125 | 120.0 | 130.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.255 | 143.5 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 0.5 | 158.3 | 168.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 1 | 172.1 | 199.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 0.5 | 1.5 | 176.4 | 235.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.01 | 76.2 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.07125 | 92.7 | 101.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.255 | 116.2 | 125.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 0.5 | 131.0 | 140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 1 | 144.8 | 192.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1 | 1.5 | 149.0 | 226.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.01 | 61.5 | 70.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.07125 | 78.0 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.255 | 102.0 | 111.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 0.5 | 117.0 | 144.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 1 | 131.1 | 194.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | rise_constraint | 1.5 | 1.5 | 135.2 | 228.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.01 | 76.7 | 189.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.07125 | 92.2 | 206.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.255 | 138.7 | 229.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 0.5 | 183.2 | 244.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1 | 242.2 | 258.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.01 | 1.5 | 279.7 | 297.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.01 | 62.5 | 169.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.07125 | 78.0 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.255 | 124.5 | 209.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 0.5 | 168.0 | 224.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1 | 226.3 | 238.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.07125 | 1.5 | 263.6 | 278.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.01 | 48.8 | 138.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.07125 | 64.3 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.255 | 109.3 | 178.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 0.5 | 150.3 | 192.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1 | 205.0 | 212.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.255 | 1.5 | 240.7 | 249.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.01 | 42.0 | 114.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.07125 | 57.5 | 130.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.255 | 101.5 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 0.5 | 141.2 | 168.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1 | 194.1 | 199.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 0.5 | 1.5 | 229.1 | 235.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.01 | 39.6 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.07125 | 55.1 | 101.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.255 | 98.6 | 125.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 0.5 | 137.6 | 140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1 | 188.6 | 192.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1 | 1.5 | 222.2 | 226.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.01 | 44.9 | 70.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.07125 | 60.4 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.255 | 103.4 | 111.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 0.5 | 141.8 | 144.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1 | 191.5 | 194.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | rise_constraint | 1.5 | 1.5 | 224.7 | 228.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.01 | 76.2 | 189.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.07125 | 92.2 | 206.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.255 | 138.7 | 229.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 0.5 | 183.2 | 244.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 1 | 241.7 | 258.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.01 | 1.5 | 279.2 | 297.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.01 | 62.0 | 169.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 78.0 | 186.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.255 | 124.0 | 209.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 0.5 | 167.8 | 224.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 1 | 225.8 | 238.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.07125 | 1.5 | 262.8 | 278.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.01 | 48.3 | 138.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.07125 | 63.8 | 154.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.255 | 108.8 | 178.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 0.5 | 149.8 | 192.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 1 | 204.5 | 212.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.255 | 1.5 | 240.2 | 249.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.01 | 41.5 | 114.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.07125 | 57.0 | 130.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.255 | 101.5 | 153.8 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 0.5 | 140.8 | 168.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 1 | 193.6 | 199.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 0.5 | 1.5 | 228.4 | 235.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.01 | 39.6 | 85.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.07125 | 55.1 | 101.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.255 | 98.6 | 125.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 0.5 | 137.1 | 140.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 1 | 188.1 | 192.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1 | 1.5 | 221.7 | 226.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.01 | 44.4 | 70.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.07125 | 59.9 | 87.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.255 | 103.4 | 111.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 0.5 | 141.4 | 144.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 1 | 191.5 | 194.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | rise_constraint | 1.5 | 1.5 | 224.5 | 228.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.01 | 140.1 | 155.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.07125 | 158.1 | 173.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.255 | 207.6 | 223.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 0.5 | 270.6 | 286.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1 | 374.7 | 391.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.01 | 1.5 | 460.3 | 476.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.01 | 122.6 | 135.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.07125 | 140.6 | 153.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.255 | 190.1 | 203.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 0.5 | 252.6 | 266.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1 | 356.6 | 371.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.07125 | 1.5 | 442.2 | 456.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.01 | 92.3 | 103.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.07125 | 110.3 | 121.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.255 | 159.8 | 171.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 0.5 | 222.8 | 234.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1 | 326.9 | 339.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.255 | 1.5 | 412.9 | 425.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.01 | 68.4 | 79.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.07125 | 86.4 | 97.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.255 | 135.9 | 151.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 0.5 | 199.4 | 210.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1 | 304.0 | 315.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 0.5 | 1.5 | 390.0 | 402.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.01 | 41.0 | 71.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.07125 | 59.0 | 91.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.255 | 109.0 | 147.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 0.5 | 171.7 | 200.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1 | 276.1 | 287.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1 | 1.5 | 362.5 | 374.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.01 | 26.4 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.07125 | 44.9 | 96.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.255 | 94.9 | 152.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 0.5 | 157.5 | 204.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1 | 261.4 | 284.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 | fall_constraint | 1.5 | 1.5 | 347.8 | 359.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.01 | 140.6 | 155.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.07125 | 158.6 | 173.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.255 | 208.1 | 223.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 0.5 | 271.6 | 286.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 1 | 375.7 | 391.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.01 | 1.5 | 461.3 | 476.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.01 | 123.0 | 135.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 141.0 | 153.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.255 | 190.5 | 203.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 0.5 | 253.5 | 266.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 1 | 357.6 | 371.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.07125 | 1.5 | 442.7 | 456.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.01 | 92.8 | 103.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.07125 | 110.8 | 121.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.255 | 160.3 | 171.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 0.5 | 223.8 | 234.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 1 | 327.9 | 339.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.255 | 1.5 | 414.0 | 425.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.01 | 68.8 | 79.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.07125 | 86.8 | 97.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.255 | 136.8 | 151.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 0.5 | 200.0 | 210.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 1 | 304.9 | 315.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 0.5 | 1.5 | 390.8 | 402.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.01 | 41.5 | 71.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.07125 | 59.5 | 91.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.255 | 109.5 | 147.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 0.5 | 172.2 | 200.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 1 | 277.1 | 287.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1 | 1.5 | 363.5 | 374.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.01 | 26.9 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.07125 | 45.4 | 96.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.255 | 95.4 | 152.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 0.5 | 158.0 | 204.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 1 | 262.4 | 284.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 0 after a clock cycle | fall_constraint | 1.5 | 1.5 | 348.8 | 359.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.01 | 106.0 | 155.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.07125 | 126.5 | 173.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.255 | 182.5 | 223.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 0.5 | 234.6 | 286.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1 | 314.6 | 391.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.01 | 1.5 | 378.5 | 476.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.01 | 91.8 | 135.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.07125 | 112.3 | 153.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.255 | 168.3 | 203.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 0.5 | 221.0 | 266.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1 | 300.4 | 371.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.07125 | 1.5 | 364.4 | 456.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.01 | 78.1 | 103.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.07125 | 98.6 | 121.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.255 | 154.6 | 171.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 0.5 | 206.8 | 234.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1 | 286.3 | 339.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.255 | 1.5 | 350.2 | 425.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.01 | 70.8 | 79.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.07125 | 91.8 | 97.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.255 | 147.8 | 151.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 0.5 | 200.0 | 210.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1 | 279.4 | 315.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 0.5 | 1.5 | 342.9 | 402.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.01 | 68.4 | 71.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.07125 | 89.4 | 91.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.255 | 145.4 | 147.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 0.5 | 197.5 | 200.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1 | 277.0 | 287.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1 | 1.5 | 340.5 | 374.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.01 | 73.2 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.07125 | 94.2 | 96.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.255 | 150.2 | 152.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 0.5 | 202.4 | 204.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1 | 281.9 | 284.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 | fall_constraint | 1.5 | 1.5 | 345.3 | 359.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.01 | 106.0 | 155.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.07125 | 126.5 | 173.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.255 | 182.5 | 223.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 0.5 | 235.1 | 286.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 1 | 314.6 | 391.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.01 | 1.5 | 378.6 | 476.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.01 | 91.8 | 135.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 112.8 | 153.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.255 | 168.3 | 203.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 0.5 | 220.8 | 266.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 1 | 300.4 | 371.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.07125 | 1.5 | 364.6 | 456.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.01 | 78.1 | 103.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.07125 | 98.6 | 121.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.255 | 154.6 | 171.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 0.5 | 207.3 | 234.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 1 | 286.8 | 339.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.255 | 1.5 | 350.3 | 425.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.01 | 70.8 | 79.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.07125 | 91.8 | 97.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.255 | 147.8 | 151.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 0.5 | 200.0 | 210.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 1 | 279.4 | 315.6 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 0.5 | 1.5 | 343.4 | 402.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.01 | 68.4 | 71.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.07125 | 89.4 | 91.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.255 | 145.4 | 147.9 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 0.5 | 197.5 | 200.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 1 | 277.0 | 287.2 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1 | 1.5 | 341.0 | 374.0 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.01 | 73.7 | 75.7 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.07125 | 94.2 | 96.4 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.255 | 150.2 | 152.3 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 0.5 | 202.4 | 204.5 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 1 | 281.9 | 284.1 | push_out |
| sky130_fd_sc_hdll__sdfxtp_1 | SCE | CLK | setup_rising storing 1 after a clock cycle | fall_constraint | 1.5 | 1.5 | 345.8 | 359.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 136.2 | 148.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.04062 | 144.5 | 156.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.07125 | 151.9 | 163.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.1325 | 162.6 | 173.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.255 | 176.8 | 187.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.5 | 192.9 | 203.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 1.5 | 211.9 | 222.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.01 | 119.2 | 130.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.04062 | 127.5 | 138.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.07125 | 134.9 | 145.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.1325 | 145.1 | 156.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.255 | 159.3 | 169.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 0.5 | 175.9 | 186.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.07125 | 1.5 | 194.4 | 204.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.01 | 104.2 | 116.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.04062 | 112.5 | 124.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.07125 | 119.9 | 131.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.1325 | 130.1 | 141.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.255 | 144.3 | 155.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 0.5 | 160.9 | 171.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.1325 | 1.5 | 179.9 | 190.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.01 | 84.2 | 95.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.04062 | 92.5 | 103.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.07125 | 99.9 | 110.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.1325 | 110.1 | 121.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.255 | 124.3 | 134.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 0.5 | 140.9 | 151.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.255 | 1.5 | 159.4 | 169.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.01 | 58.7 | 69.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.04062 | 67.0 | 77.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.07125 | 74.4 | 84.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.1325 | 85.1 | 95.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.255 | 99.3 | 109.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 0.5 | 115.4 | 125.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.5 | 1.5 | 134.4 | 144.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.01 | 42.7 | 53.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.04062 | 51.0 | 61.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.07125 | 58.3 | 68.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.1325 | 69.1 | 79.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.255 | 83.2 | 93.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 0.5 | 99.9 | 109.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.75 | 1.5 | 118.9 | 128.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.01 | 31.7 | 42.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.04062 | 40.0 | 50.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.07125 | 47.8 | 57.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.1325 | 58.6 | 68.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.255 | 72.7 | 82.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 0.5 | 89.3 | 99.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1 | 1.5 | 108.4 | 118.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.01 | 19.6 | 30.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.04062 | 27.9 | 38.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.07125 | 35.3 | 45.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.1325 | 46.6 | 56.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.255 | 60.7 | 70.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 0.5 | 77.3 | 87.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 1.5 | 1.5 | 96.9 | 107.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.01 | 141.6 | 148.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.04062 | 149.9 | 156.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.07125 | 157.2 | 163.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.1325 | 168.0 | 173.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.255 | 182.1 | 187.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.5 | 198.2 | 203.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 1.5 | 217.8 | 222.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.01 | 124.1 | 130.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.04062 | 132.4 | 138.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.07125 | 139.7 | 145.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.1325 | 150.5 | 156.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.255 | 164.6 | 169.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 0.5 | 181.2 | 186.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.07125 | 1.5 | 200.3 | 204.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.01 | 109.6 | 116.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.04062 | 117.9 | 124.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.07125 | 125.2 | 131.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.1325 | 135.5 | 141.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.255 | 149.6 | 155.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 0.5 | 166.2 | 171.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.1325 | 1.5 | 185.8 | 190.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.01 | 89.6 | 95.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.04062 | 97.9 | 103.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.07125 | 105.2 | 110.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.1325 | 115.5 | 121.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.255 | 129.6 | 134.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 0.5 | 146.2 | 151.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.255 | 1.5 | 165.3 | 169.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.01 | 64.1 | 69.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.04062 | 72.4 | 77.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.07125 | 79.7 | 84.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.1325 | 90.5 | 95.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.255 | 104.6 | 109.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 0.5 | 121.2 | 125.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.5 | 1.5 | 140.8 | 144.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.01 | 48.6 | 53.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.04062 | 56.9 | 61.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.07125 | 64.2 | 68.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.1325 | 75.0 | 79.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.255 | 89.1 | 93.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 0.5 | 105.7 | 109.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.75 | 1.5 | 125.3 | 128.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.01 | 38.1 | 42.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.04062 | 46.4 | 50.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.07125 | 53.7 | 57.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.1325 | 64.4 | 68.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.255 | 78.6 | 82.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 0.5 | 95.2 | 99.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1 | 1.5 | 114.8 | 118.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.01 | 26.0 | 30.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.04062 | 34.3 | 38.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.07125 | 41.6 | 45.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.1325 | 52.4 | 56.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.255 | 67.1 | 70.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 0.5 | 83.7 | 87.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 1.5 | 1.5 | 103.8 | 107.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 140.6 | 148.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | 148.9 | 156.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | 156.2 | 163.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | 166.5 | 173.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | 180.7 | 187.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | 197.3 | 203.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | 215.8 | 222.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | 123.1 | 130.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | 131.4 | 138.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | 138.8 | 145.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | 149.5 | 156.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | 163.2 | 169.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | 179.8 | 186.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | 198.3 | 204.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | 108.6 | 116.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | 116.9 | 124.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | 123.8 | 131.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | 134.5 | 141.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | 148.7 | 155.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | 164.8 | 171.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | 183.8 | 190.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | 88.6 | 95.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | 96.9 | 103.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | 103.8 | 110.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | 114.5 | 121.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | 128.7 | 134.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | 144.8 | 151.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | 163.8 | 169.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | 63.1 | 69.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | 71.4 | 77.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | 78.7 | 84.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | 89.5 | 95.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | 103.7 | 109.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | 119.8 | 125.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | 138.8 | 144.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | 47.6 | 53.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | 55.9 | 61.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | 63.2 | 68.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | 73.5 | 79.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | 87.7 | 93.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | 104.3 | 109.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | 123.3 | 128.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.01 | 36.6 | 42.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.04062 | 44.9 | 50.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.07125 | 52.2 | 57.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.1325 | 63.0 | 68.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.255 | 77.6 | 82.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 0.5 | 93.7 | 99.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1 | 1.5 | 113.3 | 118.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | 24.5 | 30.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | 32.8 | 38.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | 40.7 | 45.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | 51.5 | 56.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | 65.6 | 70.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | 82.2 | 87.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | 101.8 | 107.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 84.0 | 89.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.04062 | 93.8 | 99.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.07125 | 104.5 | 109.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.1325 | 125.5 | 130.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.255 | 159.7 | 164.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.5 | 212.4 | 216.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 1.5 | 355.5 | 359.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.01 | 71.5 | 76.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.04062 | 81.8 | 85.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.07125 | 92.0 | 96.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.1325 | 113.5 | 117.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.255 | 148.2 | 151.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 0.5 | 200.4 | 203.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.07125 | 1.5 | 343.0 | 346.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.01 | 68.0 | 73.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.04062 | 77.8 | 83.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.07125 | 88.5 | 93.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.1325 | 109.5 | 114.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.255 | 144.2 | 148.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 0.5 | 195.9 | 200.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.1325 | 1.5 | 338.0 | 341.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.01 | 65.0 | 72.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.04062 | 74.8 | 82.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.07125 | 85.5 | 92.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.1325 | 106.5 | 113.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.255 | 141.2 | 147.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 0.5 | 192.9 | 198.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.255 | 1.5 | 333.5 | 337.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.01 | 64.5 | 78.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.04062 | 74.3 | 87.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.07125 | 85.0 | 98.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.1325 | 106.0 | 118.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.255 | 140.2 | 151.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 0.5 | 191.9 | 200.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.5 | 1.5 | 332.0 | 338.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.01 | 67.0 | 89.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.04062 | 76.7 | 98.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.07125 | 87.5 | 107.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.1325 | 108.5 | 127.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.255 | 143.1 | 158.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 0.5 | 194.9 | 207.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.75 | 1.5 | 334.4 | 343.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.01 | 72.0 | 103.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.04062 | 81.7 | 111.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.07125 | 92.5 | 120.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.1325 | 113.5 | 138.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.255 | 147.6 | 169.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 0.5 | 199.4 | 216.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1 | 1.5 | 338.9 | 350.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.01 | 84.9 | 135.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.04062 | 94.7 | 142.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.07125 | 105.5 | 150.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.1325 | 126.4 | 166.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.255 | 160.6 | 194.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 0.5 | 211.8 | 239.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 1.5 | 1.5 | 351.8 | 368.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.01 | 84.5 | 89.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.04062 | 94.2 | 99.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.07125 | 105.0 | 109.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.1325 | 126.0 | 130.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.255 | 160.6 | 164.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.5 | 213.4 | 216.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 1.5 | 356.9 | 359.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.01 | 72.5 | 76.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.04062 | 82.2 | 85.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.07125 | 93.0 | 96.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.1325 | 114.0 | 117.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.255 | 148.6 | 151.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 0.5 | 201.4 | 203.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.07125 | 1.5 | 344.4 | 346.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.01 | 69.0 | 73.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.04062 | 78.7 | 83.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.07125 | 89.5 | 93.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.1325 | 110.5 | 114.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.255 | 145.1 | 148.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 0.5 | 197.4 | 200.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.1325 | 1.5 | 339.4 | 341.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.01 | 66.0 | 72.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.04062 | 75.7 | 82.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.07125 | 86.5 | 92.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.1325 | 107.5 | 113.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.255 | 142.1 | 147.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 0.5 | 193.9 | 198.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.255 | 1.5 | 335.4 | 337.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.01 | 65.5 | 78.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.04062 | 75.7 | 87.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.07125 | 86.5 | 98.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.1325 | 107.5 | 118.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.255 | 141.6 | 151.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 0.5 | 193.4 | 200.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.5 | 1.5 | 333.9 | 338.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.01 | 69.0 | 89.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.04062 | 78.7 | 98.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.07125 | 89.5 | 107.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.1325 | 110.5 | 127.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.255 | 144.6 | 158.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 0.5 | 196.4 | 207.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.75 | 1.5 | 336.9 | 343.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.01 | 73.5 | 103.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.04062 | 83.7 | 111.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.07125 | 94.5 | 120.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.1325 | 115.5 | 138.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.255 | 149.6 | 169.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 0.5 | 201.4 | 216.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1 | 1.5 | 341.4 | 350.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.01 | 86.9 | 135.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.04062 | 96.7 | 142.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.07125 | 107.5 | 150.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.1325 | 128.5 | 166.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.255 | 162.6 | 194.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 0.5 | 214.3 | 239.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 1.5 | 1.5 | 354.3 | 368.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 84.0 | 89.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | 93.8 | 99.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | 104.5 | 109.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | 125.5 | 130.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | 160.2 | 164.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | 212.4 | 216.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | 355.5 | 359.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | 71.5 | 76.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | 81.8 | 85.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | 92.5 | 96.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | 113.5 | 117.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | 148.2 | 151.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | 200.4 | 203.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | 343.0 | 346.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | 68.0 | 73.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | 77.8 | 83.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | 88.5 | 93.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | 109.5 | 114.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | 144.2 | 148.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | 196.4 | 200.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | 338.0 | 341.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | 65.0 | 72.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | 74.8 | 82.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | 85.5 | 92.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | 106.5 | 113.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | 141.2 | 147.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | 192.9 | 198.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | 334.0 | 337.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | 64.5 | 78.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | 74.3 | 87.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | 85.0 | 98.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | 106.0 | 118.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | 140.7 | 151.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | 191.9 | 200.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | 332.5 | 338.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | 67.0 | 89.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | 77.2 | 98.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | 88.0 | 107.8 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | 109.0 | 127.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | 143.1 | 158.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | 194.9 | 207.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | 334.4 | 343.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.01 | 72.0 | 103.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.04062 | 81.7 | 111.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.07125 | 92.5 | 120.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.1325 | 113.5 | 138.7 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.255 | 148.1 | 169.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 0.5 | 199.4 | 216.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1 | 1.5 | 339.4 | 350.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | 84.9 | 135.0 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | 94.7 | 142.1 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | 105.5 | 150.4 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | 126.4 | 166.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | 160.6 | 194.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | 212.3 | 239.5 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | 351.8 | 368.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.01 | -135.7 | -135.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.04062 | -144.0 | -144.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.07125 | -151.4 | -151.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.1325 | -162.1 | -161.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.255 | -176.3 | -175.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.5 | -192.4 | -192.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 1.5 | -211.4 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.01 | -118.7 | -118.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.04062 | -127.0 | -126.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.07125 | -134.4 | -133.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.1325 | -144.6 | -144.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.255 | -158.8 | -158.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 0.5 | -175.4 | -174.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.07125 | 1.5 | -193.9 | -193.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.01 | -103.7 | -103.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.04062 | -112.0 | -111.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.07125 | -119.4 | -118.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.1325 | -130.1 | -129.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.255 | -144.3 | -143.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 0.5 | -160.4 | -159.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.1325 | 1.5 | -179.4 | -178.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.01 | -83.7 | -83.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.04062 | -92.0 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.07125 | -99.4 | -98.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.1325 | -110.1 | -109.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.255 | -123.8 | -123.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 0.5 | -140.4 | -139.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.255 | 1.5 | -158.9 | -158.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.01 | -58.2 | -58.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.04062 | -66.5 | -66.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.07125 | -73.9 | -73.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.1325 | -84.6 | -84.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.255 | -98.8 | -98.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 0.5 | -114.9 | -114.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.5 | 1.5 | -133.9 | -133.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.01 | -42.2 | -42.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.04062 | -50.5 | -50.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.07125 | -57.8 | -57.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.1325 | -68.6 | -68.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.255 | -82.8 | -82.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 0.5 | -99.4 | -98.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.75 | 1.5 | -118.4 | -117.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.01 | -31.2 | -31.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.04062 | -40.0 | -39.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.07125 | -47.3 | -46.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.1325 | -58.1 | -57.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.255 | -72.2 | -72.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 0.5 | -88.8 | -88.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1 | 1.5 | -107.9 | -107.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.01 | -19.2 | -18.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.04062 | -27.5 | -27.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.07125 | -34.8 | -34.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.1325 | -46.0 | -45.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.255 | -60.2 | -60.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 0.5 | -76.8 | -76.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 1.5 | 1.5 | -96.9 | -96.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.01 | -141.1 | -135.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.04062 | -149.4 | -144.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.07125 | -156.7 | -151.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.1325 | -167.5 | -161.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.255 | -181.6 | -175.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 0.5 | -197.8 | -192.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.01 | 1.5 | -217.3 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.01 | -123.6 | -118.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.04062 | -131.9 | -126.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.07125 | -139.2 | -133.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.1325 | -150.0 | -144.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.255 | -164.1 | -158.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 0.5 | -180.8 | -174.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.07125 | 1.5 | -199.8 | -193.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.01 | -109.1 | -103.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.04062 | -117.4 | -111.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.07125 | -124.7 | -118.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.1325 | -135.0 | -129.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.255 | -149.1 | -143.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 0.5 | -165.8 | -159.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.1325 | 1.5 | -185.3 | -178.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.01 | -89.1 | -83.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.04062 | -97.4 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.07125 | -104.7 | -98.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.1325 | -115.0 | -109.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.255 | -129.1 | -123.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 0.5 | -145.8 | -139.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.255 | 1.5 | -164.8 | -158.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.01 | -63.6 | -58.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.04062 | -71.9 | -66.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.07125 | -79.2 | -73.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.1325 | -90.0 | -84.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.255 | -104.1 | -98.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 0.5 | -120.8 | -114.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.5 | 1.5 | -139.8 | -133.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.01 | -48.1 | -42.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.04062 | -56.4 | -50.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.07125 | -63.7 | -57.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.1325 | -74.5 | -68.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.255 | -88.6 | -82.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 0.5 | -105.2 | -98.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 0.75 | 1.5 | -124.8 | -117.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.01 | -37.6 | -31.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.04062 | -45.9 | -39.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.07125 | -53.2 | -46.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.1325 | -64.0 | -57.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.255 | -78.1 | -72.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 0.5 | -94.7 | -88.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1 | 1.5 | -114.3 | -107.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.01 | -25.5 | -18.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.04062 | -33.8 | -27.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.07125 | -41.2 | -34.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.1325 | -51.9 | -45.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.255 | -66.6 | -60.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 0.5 | -83.2 | -76.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | rise_constraint | 1.5 | 1.5 | -103.2 | -96.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | -140.1 | -135.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.04062 | -148.4 | -144.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.07125 | -155.8 | -151.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.1325 | -166.0 | -161.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.255 | -180.2 | -175.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 0.5 | -196.8 | -192.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.01 | 1.5 | -215.3 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.01 | -122.6 | -118.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.04062 | -130.9 | -126.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.07125 | -138.3 | -133.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.1325 | -149.0 | -144.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.255 | -162.7 | -158.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 0.5 | -179.3 | -174.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.07125 | 1.5 | -197.8 | -193.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.01 | -108.1 | -103.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.04062 | -116.4 | -111.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.07125 | -123.3 | -118.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.1325 | -134.0 | -129.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.255 | -148.2 | -143.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 0.5 | -164.3 | -159.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.1325 | 1.5 | -183.3 | -178.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.01 | -88.1 | -83.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.04062 | -96.4 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.07125 | -103.3 | -98.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.1325 | -114.0 | -109.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.255 | -128.2 | -123.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 0.5 | -144.3 | -139.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.255 | 1.5 | -163.3 | -158.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.01 | -62.6 | -58.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.04062 | -70.9 | -66.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.07125 | -78.3 | -73.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.1325 | -89.0 | -84.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.255 | -103.2 | -98.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 0.5 | -119.3 | -114.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.5 | 1.5 | -138.3 | -133.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.01 | -47.1 | -42.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.04062 | -55.4 | -50.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.07125 | -62.8 | -57.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.1325 | -73.0 | -68.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.255 | -87.2 | -82.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 0.5 | -103.8 | -98.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 0.75 | 1.5 | -122.8 | -117.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.01 | -36.1 | -31.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.04062 | -44.4 | -39.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.07125 | -51.7 | -46.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.1325 | -62.5 | -57.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.255 | -77.2 | -72.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 0.5 | -93.3 | -88.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1 | 1.5 | -112.8 | -107.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.01 | -24.1 | -18.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.04062 | -32.4 | -27.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.07125 | -40.2 | -34.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.1325 | -51.0 | -45.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.255 | -65.1 | -60.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 0.5 | -81.7 | -76.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | rise_constraint | 1.5 | 1.5 | -101.3 | -96.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.01 | -83.5 | -83.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.04062 | -93.3 | -93.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.07125 | -104.0 | -104.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.1325 | -125.0 | -125.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.255 | -159.2 | -159.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.5 | -211.9 | -211.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 1.5 | -355.0 | -355.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.01 | -71.0 | -71.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.04062 | -81.3 | -80.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.07125 | -91.5 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.1325 | -113.0 | -112.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.255 | -147.7 | -147.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 0.5 | -199.9 | -199.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.07125 | 1.5 | -342.5 | -342.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.01 | -67.5 | -67.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.04062 | -77.3 | -77.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.07125 | -88.0 | -88.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.1325 | -109.0 | -109.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.255 | -143.7 | -143.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 0.5 | -195.4 | -195.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.1325 | 1.5 | -337.5 | -337.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.01 | -64.5 | -64.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.04062 | -74.3 | -74.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.07125 | -85.0 | -85.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.1325 | -106.0 | -106.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.255 | -140.7 | -140.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 0.5 | -192.4 | -191.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.255 | 1.5 | -333.0 | -333.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.01 | -64.0 | -63.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.04062 | -73.8 | -73.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.07125 | -84.5 | -84.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.1325 | -105.5 | -105.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.255 | -139.7 | -139.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 0.5 | -191.4 | -191.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.5 | 1.5 | -331.5 | -331.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.01 | -66.5 | -66.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.04062 | -76.3 | -76.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.07125 | -87.0 | -87.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.1325 | -108.0 | -108.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.255 | -142.7 | -142.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 0.5 | -194.4 | -193.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.75 | 1.5 | -333.9 | -333.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.01 | -71.5 | -71.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.04062 | -81.2 | -80.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.07125 | -92.0 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.1325 | -113.0 | -112.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.255 | -147.1 | -147.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 0.5 | -198.9 | -198.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1 | 1.5 | -338.4 | -338.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.01 | -84.5 | -83.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.04062 | -94.2 | -93.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.07125 | -105.0 | -104.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.1325 | -126.0 | -125.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.255 | -160.1 | -159.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 0.5 | -211.3 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 1.5 | 1.5 | -351.4 | -350.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.01 | -84.0 | -83.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.04062 | -93.8 | -93.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.07125 | -104.5 | -104.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.1325 | -125.5 | -125.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.255 | -160.2 | -159.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 0.5 | -212.9 | -211.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.01 | 1.5 | -356.4 | -355.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.01 | -72.0 | -71.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.04062 | -81.8 | -80.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.07125 | -92.5 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.1325 | -113.5 | -112.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.255 | -148.2 | -147.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 0.5 | -200.9 | -199.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.07125 | 1.5 | -343.9 | -342.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.01 | -68.5 | -67.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.04062 | -78.2 | -77.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.07125 | -89.0 | -88.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.1325 | -110.0 | -109.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.255 | -144.7 | -143.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 0.5 | -196.9 | -195.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.1325 | 1.5 | -338.9 | -337.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.01 | -65.5 | -64.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.04062 | -75.2 | -74.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.07125 | -86.0 | -85.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.1325 | -107.0 | -106.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.255 | -141.7 | -140.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 0.5 | -193.4 | -191.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.255 | 1.5 | -334.9 | -333.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.01 | -65.0 | -63.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.04062 | -75.2 | -73.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.07125 | -86.0 | -84.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.1325 | -107.0 | -105.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.255 | -141.2 | -139.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 0.5 | -192.9 | -191.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.5 | 1.5 | -333.4 | -331.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.01 | -68.5 | -66.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.04062 | -78.2 | -76.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.07125 | -89.0 | -87.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.1325 | -110.0 | -108.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.255 | -144.1 | -142.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 0.5 | -195.9 | -193.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 0.75 | 1.5 | -336.4 | -333.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.01 | -73.0 | -71.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.04062 | -83.2 | -80.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.07125 | -93.5 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.1325 | -115.0 | -112.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.255 | -149.1 | -147.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 0.5 | -200.9 | -198.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1 | 1.5 | -340.9 | -338.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.01 | -86.4 | -83.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.04062 | -96.2 | -93.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.07125 | -107.0 | -104.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.1325 | -128.0 | -125.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.255 | -162.1 | -159.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 0.5 | -213.8 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after standing transparent | fall_constraint | 1.5 | 1.5 | -353.8 | -350.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | -83.5 | -83.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.04062 | -93.3 | -93.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.07125 | -104.0 | -104.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.1325 | -125.0 | -125.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.255 | -159.7 | -159.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 0.5 | -211.9 | -211.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.01 | 1.5 | -355.0 | -355.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.01 | -71.0 | -71.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.04062 | -81.3 | -80.8 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.07125 | -91.5 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.1325 | -113.0 | -112.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.255 | -147.7 | -147.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 0.5 | -199.9 | -199.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.07125 | 1.5 | -342.5 | -342.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.01 | -67.5 | -67.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.04062 | -77.3 | -77.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.07125 | -88.0 | -88.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.1325 | -109.0 | -109.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.255 | -143.7 | -143.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 0.5 | -195.9 | -195.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.1325 | 1.5 | -337.5 | -337.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.01 | -64.5 | -64.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.04062 | -74.3 | -74.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.07125 | -85.0 | -85.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.1325 | -106.0 | -106.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.255 | -140.7 | -140.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 0.5 | -192.4 | -191.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.255 | 1.5 | -333.5 | -333.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.01 | -64.0 | -63.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.04062 | -73.8 | -73.3 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.07125 | -84.5 | -84.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.1325 | -105.5 | -105.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.255 | -140.2 | -139.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 0.5 | -191.4 | -191.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.5 | 1.5 | -332.0 | -331.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.01 | -66.5 | -66.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.04062 | -76.8 | -76.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.07125 | -87.5 | -87.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.1325 | -108.5 | -108.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.255 | -142.7 | -142.2 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 0.5 | -194.4 | -193.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 0.75 | 1.5 | -333.9 | -333.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.01 | -71.5 | -71.0 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.04062 | -81.2 | -80.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.07125 | -92.0 | -91.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.1325 | -113.0 | -112.5 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.255 | -147.6 | -147.1 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 0.5 | -198.9 | -198.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1 | 1.5 | -338.9 | -338.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.01 | -84.5 | -83.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.04062 | -94.2 | -93.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.07125 | -105.0 | -104.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.1325 | -126.0 | -125.4 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.255 | -160.1 | -159.6 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 0.5 | -211.8 | -210.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising after a clock cycle | fall_constraint | 1.5 | 1.5 | -351.4 | -350.9 | glitch |

## Minimum pulse width

Pulse widths by both methods beside the pin's full-swing ramp and the written value, which is the larger of the 10 percent width and the ramp (of the pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not grow as the pulse shrinks). The pass-fail width is the last at which Q still takes and keeps the value, and the 10 percent width the last at which its delay has grown by no more than violation_delay_degrade_pct. Each is the longest over the two values that a clock or gate pulse stores and over the starting histories, and stored names the value and history of the 10 percent width. A dash stands where pass-fail was not searched.

| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | ramp (ps) | written (ps) | at the ramp |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 154.7 | 159.7 | 16.7 | 159.7 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.06 | 1 | 159.2 | 163.3 | 100.0 | 163.3 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.09 | 1 | 164.4 | 168.4 | 150.0 | 168.4 | no |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.105 | 1 | 168.5 | 171.7 | 175.0 | 175.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 173.1 | 175.9 | 200.0 | 200.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 180.3 | 182.6 | 233.3 | 233.3 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 0 | 196.0 | 202.2 | 300.0 | 300.0 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 | 229.5 | 243.1 | 416.7 | 416.7 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 334.6 | 357.7 | 833.3 | 833.3 | yes |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 636.1 | 671.9 | 2500.0 | 2500.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.01 | 0 after a clock cycle | 127.7 | 136.4 | 12.5 | 136.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.06 | 0 after a clock cycle | 133.2 | 139.6 | 75.0 | 139.6 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.09 | 0 after a clock cycle | 142.0 | 146.4 | 112.5 | 146.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.1 | 0 after a clock cycle | 145.9 | 149.7 | 125.0 | 149.7 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.12 | 0 after a clock cycle | 155.3 | 158.3 | 150.0 | 158.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.25 | 0 after a clock cycle | 218.7 | 219.8 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 0.5 | 1 after a clock cycle | 315.4 | 316.2 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | fall_constraint | 1.5 | 1 after a clock cycle | 576.7 | 576.7 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.01 | 0 after a clock cycle | 115.3 | 129.7 | 12.5 | 129.7 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.06 | 0 after a clock cycle | 114.8 | 126.4 | 75.0 | 126.4 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.09 | 0 after a clock cycle | 114.5 | 122.9 | 112.5 | 122.9 | no |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.1 | 0 after a clock cycle | 114.9 | 122.0 | 125.0 | 125.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.12 | 0 after a clock cycle | 117.2 | 121.1 | 150.0 | 150.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.25 | 1 | 141.2 | 143.6 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 0.5 | 1 after a clock cycle | 174.2 | 183.3 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | CLK | rise_constraint | 1.5 | 1 | 212.2 | 251.9 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.01 | 0 after a clock cycle | 260.3 | 260.2 | 12.5 | 260.3 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.25 | 0 after a clock cycle | 408.6 | 408.4 | 312.5 | 408.6 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.4 | 0 after a clock cycle | 511.8 | 511.6 | 500.0 | 511.8 | no |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 0.5 | 0 after a clock cycle | 579.7 | 582.5 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | fall_constraint | 1.5 | 0 after a clock cycle | 1074.9 | 1117.5 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.01 | 0 after a clock cycle | 108.4 | 123.7 | 12.5 | 123.7 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.06 | 0 after a clock cycle | 118.2 | 127.7 | 75.0 | 127.7 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.09 | 0 after a clock cycle | 131.2 | 136.9 | 112.5 | 136.9 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.1 | 0 after a clock cycle | 137.1 | 141.3 | 125.0 | 141.3 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.12 | 0 | 149.4 | 151.7 | 150.0 | 151.7 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.15 | 1 after a clock cycle | 167.8 | 168.2 | 187.5 | 187.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.2 | 1 after a clock cycle | 194.9 | 195.4 | 250.0 | 250.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.25 | 1 after a clock cycle | 219.6 | 219.8 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 0.5 | 1 after a clock cycle | 317.9 | 318.2 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | fall_constraint | 1.5 | 1 after a clock cycle | 580.6 | 580.7 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.01 | 1 after a clock cycle | 216.1 | 243.1 | 12.5 | 243.1 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.06 | 1 after a clock cycle | 213.6 | 239.7 | 75.0 | 239.7 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.09 | 1 after a clock cycle | 212.6 | 238.5 | 112.5 | 238.5 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.1 | 1 after a clock cycle | 212.3 | 238.2 | 125.0 | 238.2 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.12 | 1 after a clock cycle | 211.6 | 237.8 | 150.0 | 237.8 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.15 | 1 after a clock cycle | 210.6 | 237.3 | 187.5 | 237.3 | no |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.2 | 1 after a clock cycle | 208.9 | 236.7 | 250.0 | 250.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.25 | 1 after a clock cycle | 208.3 | 236.0 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 0.5 | 1 after a clock cycle | 216.9 | 239.1 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | CLK | rise_constraint | 1.5 | 1 after a clock cycle | 269.1 | 306.7 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.01 | 1 after a clock cycle | 127.9 | 150.2 | 12.5 | 127.9 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.06 | 1 after a clock cycle | 157.9 | 185.6 | 75.0 | 157.9 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.12 | 1 after a clock cycle | 198.9 | 229.6 | 150.0 | 198.9 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.18 | 1 after a clock cycle | 241.4 | 275.1 | 225.0 | 241.4 | no |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.25 | 1 after a clock cycle | 290.0 | 329.7 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.4 | 1 after a clock cycle | 379.6 | 442.2 | 500.0 | 500.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 0.5 | 1 after a clock cycle | 431.4 | 505.3 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dfstp_2 | SET_B | fall_constraint | 1.5 | 1 after a clock cycle | 807.9 | 929.3 | 1875.0 | 1875.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 166.7 | 172.6 | 12.5 | 172.6 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | 174.7 | 179.5 | 150.0 | 179.5 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | 178.2 | 182.2 | 175.0 | 182.2 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | 187.6 | 190.7 | 225.0 | 225.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 | 209.2 | 219.2 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | 302.6 | 324.9 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | 554.6 | 595.6 | 1875.0 | 1875.0 | yes |
