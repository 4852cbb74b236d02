# Resolution time constants

tau of each storage pair by the settling-time fit, with its ngspice playback and the MTBF constants. Written by `uvtau tau` (`uvtau tau --reports reports`, plain and extracted views, corner tt) from its own ngspice runs at commit 9dbb4a2 on 2026-12-20; do not edit.

The settling time runs from the clock's 50 percent point until the pair's two nodes are half a supply apart, at offsets of D from the balance point over five decades (1e-13 to 1e-18 s, two points a decade) on each side. Early is the side that captures. tau is the slower side's, T_w is the sum of both sides' windows with the largest delay from the pair's separation to Q added, and the playback compares the fitted model with fresh runs at eight offsets between the fitted ones. A fit passes with every residual within 2 ps and the two taus within 5 percent, and the playback with every error within 5 percent or 2 ps, whichever is larger.

| cell | view | pair | pass-fail setup (ps) | balance (ps) | tau early (ps) | tau late (ps) | slopes apart (%) | worst residual (ps) | master to Q (ps) | T_w (ps) | worst playback (ps) | bound (ps) | fit | playback |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | plain | master | 43.945 | 43.892568 | 46.213 | 46.303 | 0.19 | 1.537 | 75.680 | 809.763 | 0.645 | 17.466 | pass | pass |
| sky130_fd_sc_hdll__dfrtp_4 | plain | master | 43.457 | 43.356319 | 50.312 | 50.368 | 0.11 | 0.730 | 165.357 | 2926.627 | 0.392 | 17.934 | pass | pass |
| sky130_fd_sc_hd__dfxtp_1 | extracted | master | 51.270 | 50.809030 | 72.279 | 72.432 | 0.21 | 1.596 | 119.080 | 1207.088 | 0.692 | 28.673 | pass | pass |

## MTBF

Each pair as the first stage of a synchronizer whose next stage is the same cell, with data changing at a tenth of the clock rate. t is the clock period less the pair's own pass-fail setup. The paper's form is exp(t / tau) / (2 f) with f the data rate, and the usual form exp(t / tau) / (T_w f_clock f_data). MTBF is in years of 365.25 days. The pair's tau stands for all of t here. On a flip-flop the slave pair holds a value still undecided when the clock falls, and its own tau for the clock's low time is not measured yet (signoff/pending, uvtau:tau:slave_pair).

| cell | view | pair | f_clock (MHz) | f_data (MHz) | t (ps) | paper's form (years) | usual form (years) | t for 100 years, paper's form (ps) | t for 100 years, usual form (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | plain | master | 100 | 10 | 9956.055 | 3.82e+78 | 9.44e+79 | 1791.166 | 1642.685 |
| sky130_fd_sc_hd__dfxtp_1 | plain | master | 200 | 20 | 4956.055 | 2.42e+31 | 2.99e+32 | 1823.261 | 1706.874 |
| sky130_fd_sc_hd__dfxtp_1 | plain | master | 500 | 50 | 1956.055 | 704 | 3.48e+03 | 1865.688 | 1791.728 |
| sky130_fd_sc_hdll__dfrtp_4 | plain | master | 100 | 10 | 9956.543 | 1.12e+71 | 7.67e+71 | 1948.410 | 1851.609 |
| sky130_fd_sc_hdll__dfrtp_4 | plain | master | 200 | 20 | 4956.543 | 4.33e+27 | 1.48e+28 | 1983.322 | 1921.434 |
| sky130_fd_sc_hdll__dfrtp_4 | plain | master | 500 | 50 | 1956.543 | 23.5 | 32.1 | 2029.474 | 2013.737 |
| sky130_fd_sc_hd__dfxtp_1 | extracted | master | 100 | 10 | 9948.730 | 7.11e+44 | 1.18e+46 | 2801.923 | 2598.570 |
| sky130_fd_sc_hd__dfxtp_1 | extracted | master | 200 | 20 | 4948.730 | 3.72e+14 | 3.09e+15 | 2852.128 | 2698.981 |
| sky130_fd_sc_hd__dfxtp_1 | extracted | master | 500 | 50 | 1948.730 | 0.000153 | 0.000508 | 2918.497 | 2831.718 |

## The paper's example

The paper's example takes tau = 30 ps and t = 100 ps, and claims an MTBF of hundreds of years for a two-stage synchronizer at multi-gigahertz frequencies (Metastability in clock-domain crossings, section 2.4). Its own form, exp(t / tau) / (2 f), is recomputed below. The claim is compared and is no pass mark.

| f | MTBF by the paper's form | in years | the paper's claim |
|---|---|---|---|
| 1 GHz | 14.016 ns | 4.44e-16 | hundreds of years |
| 2 GHz | 7.0079 ns | 2.22e-16 | hundreds of years |
| 5 GHz | 2.8032 ns | 8.88e-17 | hundreds of years |

The paper's form gives 4.44e-16 years at 1 GHz, not hundreds of years. At the same tau and rate, 100 years of 365.25 days needs t = 1.2987 ns.
