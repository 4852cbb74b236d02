# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, plain view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). A part searched in more than one starting history has a row for each, and the written value is the largest over them. Written by `uvtau run`; do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | rise_constraint | 0.01 | 0.01 | -27.3 | -25.3 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | D | CLK | hold_rising | fall_constraint | 0.01 | 0.01 | -56.2 | -37.4 | push_out |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising | rise_constraint | 0.01 | 0.01 | 190.9 | 190.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 190.9 | 190.9 | glitch |
| sky130_fd_sc_hdll__dfrtp_4 | RESET_B | CLK | removal_rising with the clock running | rise_constraint | 0.01 | 0.01 | 130.4 | 190.9 | glitch |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | rise_constraint | 0.01 | 0.01 | 136.2 | 148.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | rise_constraint | 0.01 | 0.01 | 141.6 | 148.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | rise_constraint | 0.01 | 0.01 | 140.6 | 148.2 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising | fall_constraint | 0.01 | 0.01 | 84.0 | 89.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after standing transparent | fall_constraint | 0.01 | 0.01 | 84.5 | 89.6 | push_out |
| sky130_fd_sc_hdll__dlxtn_1 | D | GATE_N | setup_rising after a clock cycle | fall_constraint | 0.01 | 0.01 | 84.0 | 89.6 | push_out |

## Minimum pulse width

Pulse widths by both methods beside the pin's full-swing ramp and the written value, which is the larger of the 10 percent width and the ramp (of the pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not grow as the pulse shrinks). The pass-fail width is the last at which Q still takes and keeps the value, and the 10 percent width the last at which its delay has grown by no more than violation_delay_degrade_pct. Each is the longest over the two values that a clock or gate pulse stores and over the starting histories, and stored names the value and history of the 10 percent width. A dash stands where pass-fail was not searched.

| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | ramp (ps) | written (ps) | at the ramp |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.01 | 1 | 166.7 | 172.6 | 12.5 | 172.6 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.12 | 1 | - | 179.5 | 150.0 | 179.5 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.14 | 1 | - | 182.2 | 175.0 | 182.2 | no |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.18 | 1 | - | 190.7 | 225.0 | 225.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.25 | 0 | - | 219.2 | 312.5 | 312.5 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 0.5 | 0 | - | 324.9 | 625.0 | 625.0 | yes |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N | fall_constraint | 1.5 | 0 | - | 595.6 | 1875.0 | 1875.0 | yes |
