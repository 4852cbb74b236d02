# Kit gap

Median relative error of this project's delay and transition tables against the kit's own tables of the same cells and corner, read from signoff's reference csv and report.json of signoff 1.6c runs of signoff/hd.toml and signoff/hdll.toml on commit 19bed16 (2026-12-19). Written by `uvtau report`; do not edit.

## sky130_fd_sc_hd, plain view, tt

Pooled median over 504 entries: 20.5 percent (signoff's reference figure 20.5 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 308 | 20.1 | CLK-Q cell_rise | 33.3 |
| sky130_fd_sc_hd__dfxtp_1 | 196 | 24.7 | CLK-Q cell_fall | 37.9 |

## sky130_fd_sc_hdll, plain view, tt

Pooled median over 686 entries: 23.9 percent (signoff's reference figure 23.9 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 294 | 24.8 | CLK-Q cell_rise | 32.9 |
| sky130_fd_sc_hdll__dlxtn_1 | 392 | 21.9 | GATE_N-Q cell_rise | 27.1 |
