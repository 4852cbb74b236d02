# Sweeps of D

Clock to Q against the data-to-clock offset and the setup-hold trade-off of sky130_fd_sc_hd__dfxtp_1, plain view, corner tt, at the smallest slews of its setup table (0.01 ns on CLK and on D). Written by `uvtau run` (`uvtau run --cells sky130_fd_sc_hd__dfxtp_1 --jobs 2` at commit 7413bf0, from an empty run cache) to `build/reports/` and copied here with their CSV files; the files are named with the view since the extracted view was built, as the run now writes them. The reference manual's section "Sweeps of D" defines the figures.

![clock to Q against offset](clock_to_q_sky130_fd_sc_hd__dfxtp_1_plain_tt.png)

Clock to Q against D's crossing ahead of CLK's, from 2 ns down to the pass-fail setup, on both edges of D (`clock_to_q_sky130_fd_sc_hd__dfxtp_1_plain_tt.csv`). The dotted lines are 1.10 times each edge's clock to Q at 2 ns.

| D edge | clock to Q at 2 ns (ps) | pass-fail setup (ps) | written 10 percent setup (ps) | 10 percent point on the curve (ps) | apart (ps) |
|---|---|---|---|---|---|
| rise | 168.041 | 29.785 | 35.767 | 35.870 | 0.104 |
| fall | 150.109 | 71.289 | 83.008 | 83.060 | 0.052 |

![setup-hold trade-off](tradeoff_sky130_fd_sc_hd__dfxtp_1_plain_tt.png)

Hold against setup, with D moving to the captured value at the setup and back at the hold (`tradeoff_sky130_fd_sc_hd__dfxtp_1_plain_tt.csv`). The 10 percent hold is blank at the setups that do not lie past the written 10 percent setup. At 2 ns of setup the pass-fail holds (-54.688 ps for D rise then back, -23.926 ps for D fall then back) equal those of the hold search at the same point, and the 10 percent holds (-38.086 and -20.630 ps) lie 0.21 and 0.03 ps from its -37.872 and -20.660 ps. The hold search is not part of this run, because the hd library leaves dfxtp_1's hold out. Its figures come from the same deck run by `tests/test_sweeps.py::test_tradeoff_long_setup`.

The run took 292 transients for D rise and 274 for D fall, and 78 s of ngspice time over two jobs (7.7 s for the setup searches, 7.5 s for the curves, 62.8 s for the trade-offs).

## Extracted view

The same sweeps of hd dfxtp_1 in the extracted view (the kit's layout extracted by `signoff extract`), written by `uvtau run --view extracted --jobs 2` of the CI sample at the code of commit 094c718, with the extracted index points and leave-outs that uvtau.toml gained after it, and copied here.

![clock to Q against offset, extracted view](clock_to_q_sky130_fd_sc_hd__dfxtp_1_extracted_tt.png)

| D edge | clock to Q at 2 ns (ps) | pass-fail setup (ps) | 10 percent setup by push-out (ps) | 10 percent point on the curve (ps) | apart (ps) |
|---|---|---|---|---|---|
| rise | 271.805 | 41.5 | 73.059 | 73.061 | 0.002 |
| fall | 286.933 | 98.1 | 113.495 | 113.580 | 0.086 |

Clock to Q at 2 ns is 104 ps (rise) and 137 ps (fall) longer than in the plain view, and the 10 percent setups are 37 and 30 ps longer. The extracted view leaves dfxtp_1's setup out of its Liberty (median 20.3 percent against the kit, bound 10), so the 10 percent setups here come from the search that the sweeps run for themselves.

![setup-hold trade-off, extracted view](tradeoff_sky130_fd_sc_hd__dfxtp_1_extracted_tt.png)

Hold against setup in the extracted view (`tradeoff_sky130_fd_sc_hd__dfxtp_1_extracted_tt.csv`); the run took 256 transients for D rise and 274 for D fall.
