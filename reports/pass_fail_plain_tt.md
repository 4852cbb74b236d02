# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, plain view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). Written by `uvtau run`; do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | rise_constraint | 0.01 | 0.01 | 33.2 | 42.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | setup_rising | fall_constraint | 0.01 | 0.01 | 73.7 | 82.6 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.01 | -27.3 | -25.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.01 | -56.2 | -37.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | recovery_rising | rise_constraint | 0.01 | 0.01 | -190.4 | -112.5 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 190.9 | 190.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 135.7 | 142.3 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 83.5 | 88.9 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | rise_constraint | 0.01 | 0.01 | -135.7 | -135.7 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | hold_rising | fall_constraint | 0.01 | 0.01 | -83.5 | -83.5 | glitch |
