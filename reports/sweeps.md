# Sweeps of D

Clock to Q against the data-to-clock offset and the setup-hold trade-off of sky130_fd_sc_hd__dfxtp_1, plain view, corner tt, at the smallest slews of its setup table (0.01 ns on CLK and on D), in the clocked starting history (one full clock cycle of a settling allowance a phase before the sequence, the reference manual's section "Starting histories"). Written by `uvtau run` (the CI sample, `uvtau run --sample lib --reports reports --jobs 2` at commit c0dfa38, from an empty run cache) to `build/reports/` and copied here with their CSV files. The reference manual's section "Sweeps of D" defines the figures.

![clock to Q against offset](clock_to_q_sky130_fd_sc_hd__dfxtp_1_plain_tt.png)

Clock to Q against D's crossing ahead of CLK's, from 2 ns down to the pass-fail setup, on both edges of D (`clock_to_q_sky130_fd_sc_hd__dfxtp_1_plain_tt.csv`). The dotted lines are 1.10 times each edge's clock to Q at 2 ns.

| D edge | clock to Q at 2 ns (ps) | pass-fail setup (ps) | 10 percent setup by push-out (ps) | 10 percent point on the curve (ps) | apart (ps) |
|---|---|---|---|---|---|
| rise | 168.044 | 29.785 | 35.828 | 35.909 | 0.082 |
| fall | 150.109 | 71.289 | 83.252 | 83.375 | 0.123 |

![setup-hold trade-off](tradeoff_sky130_fd_sc_hd__dfxtp_1_plain_tt.png)

Hold against setup, with D moving to the captured value at the setup and back at the hold (`tradeoff_sky130_fd_sc_hd__dfxtp_1_plain_tt.csv`). The 10 percent hold is blank at the setups that do not lie past the 10 percent setup. At 2 ns of setup the pass-fail holds (-54.688 ps for D rise then back, -23.926 ps for D fall then back) equal those of the hold search at the same point, and the 10 percent holds (-38.117 and -20.630 ps) lie 0.24 and 0.03 ps from its -37.872 and -20.660 ps. The hold search runs in the dc history alone, as a flip-flop's hold does, and is not part of this run, because the hd library leaves dfxtp_1's hold out. Its figures come from the same deck run by `tests/test_sweeps.py::test_tradeoff_long_setup`.

The run took 292 transients for D rise and 274 for D fall.

## Extracted view

The same sweeps of hd dfxtp_1 in the extracted view (the kit's layout extracted by `signoff extract`), written by the same run of the CI sample at commit c0dfa38, in the clocked starting history, and copied here.

![clock to Q against offset, extracted view](clock_to_q_sky130_fd_sc_hd__dfxtp_1_extracted_tt.png)

| D edge | clock to Q at 2 ns (ps) | pass-fail setup (ps) | 10 percent setup by push-out (ps) | 10 percent point on the curve (ps) | apart (ps) |
|---|---|---|---|---|---|
| rise | 271.879 | 41.504 | 73.212 | 73.207 | 0.005 |
| fall | 286.933 | 98.633 | 113.922 | 113.929 | 0.007 |

Clock to Q at 2 ns is 104 ps (rise) and 137 ps (fall) longer than in the plain view, and the 10 percent setups are 37 and 31 ps longer. The extracted view leaves dfxtp_1's setup out of its Liberty (see `reports/kit_gap.md`), so the 10 percent setups here come from the search that the sweeps run for themselves.

![setup-hold trade-off, extracted view](tradeoff_sky130_fd_sc_hd__dfxtp_1_extracted_tt.png)

Hold against setup in the extracted view (`tradeoff_sky130_fd_sc_hd__dfxtp_1_extracted_tt.csv`); the run took 256 transients for D rise and 274 for D fall.
