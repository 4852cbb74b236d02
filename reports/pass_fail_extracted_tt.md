# Pass-fail constraints

Constraints by pass-fail bisection beside the written values, extracted view, corner tt. The pass-fail value is the last offset at which Q still takes the new value by the end of the window (the last at which it keeps the old one, for hold and removal). A part searched in more than one starting history has a row for each, and the written value is the largest over them. Written by `uvtau run`; do not edit.

| cell | pin | related pin | timing type | table | related slew (ns) | constrained slew (ns) | pass-fail (ps) | written (ps) | written by |
|---|---|---|---|---|---|---|---|---|---|

## Minimum pulse width

Pulse widths by both methods beside the pin's full-swing ramp and the written value, which is the larger of the 10 percent width and the ramp (of the pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not grow as the pulse shrinks). The pass-fail width is the last at which Q still takes and keeps the value, and the 10 percent width the last at which its delay has grown by no more than violation_delay_degrade_pct. Each is the longest over the two values that a clock or gate pulse stores and over the starting histories, and stored names the value and history of the 10 percent width. A dash stands where pass-fail was not searched.

| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | ramp (ps) | written (ps) | at the ramp |
|---|---|---|---|---|---|---|---|---|---|
