# Resolution time constants

tau of each storage pair by the settling-time fit, with its ngspice playback, the small-signal estimate and the MTBF constants. Written by `uvtau tau` (`uvtau tau --release --reports reports`, plain and extracted views, corner tt) from its own ngspice runs at commit 4f8efc6 on 2026-12-20, in 2 s of wall time on 6 cores, 65 decks (65 of them from the cache of an earlier run) with 2376 transients as counted in their ngspice logs; do not edit.

A master or latch pair's settling time runs from the clock's 50 percent point until the pair's two nodes are half a supply apart, at offsets of D from the balance point over five decades (1e-13 to 1e-18 s, two points a decade) on each side. Early is the side that captures. A slave pair is held by the clock and started by `.ic` at its metastable point, whose differential offset is bisected to the balance point, and its settling time runs from the start, at offsets over five decades from 1e-4 to 1e-9 V (early is the side on which its first node starts high). tau is the slower side's, T_w is the sum of both sides' windows with the largest delay from the pair's separation to Q added, and the playback compares the fitted model with fresh runs at eight offsets between the fitted ones. The small-signal tau comes from each stage's g_m and g_o and the nodes' capacitances at the metastable point of the dc deck. A fit passes with every residual within 2 ps and the two taus within 5 percent, the playback with every error within 5 percent or 2 ps, whichever is larger, and the small-signal tau within the design's factor of 1.5 of the fit.

| cell | view | pair | pass-fail setup (ps) | balance | tau early (ps) | tau late (ps) | slopes apart (%) | worst residual (ps) | master to Q (ps) | T_w (ps) | small-signal tau (ps) | small-signal over fit | worst playback (ps) | bound (ps) | fit | checks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | plain | master | 43.945 | 43.892568 ps | 46.213 | 46.303 | 0.19 | 1.537 | 75.680 | 809.763 | 66.541 | 1.437 | 0.645 | 17.466 | pass | pass |
| sky130_fd_sc_hd__dfrtp_4 | plain | master | 43.945 | 43.942076 ps | 46.000 | 46.045 | 0.10 | 0.526 | 149.661 | 3288.887 | 62.877 | 1.366 | 0.297 | 16.742 | pass | pass |
| sky130_fd_sc_hd__dfstp_2 | plain | master | 37.109 | 36.668856 ps | 41.993 | 41.989 | 0.01 | 0.162 | 239.031 | 47249.984 | 55.152 | 1.313 | 0.053 | 14.570 | pass | pass |
| sky130_fd_sc_hd__sdfxtp_1 | plain | master | 74.219 | 73.936141 ps | 46.205 | 46.293 | 0.19 | 1.507 | 75.414 | 889.418 | 66.541 | 1.437 | 0.627 | 17.692 | pass | pass |
| sky130_fd_sc_hd__dlxtn_1 | plain | latch | 119.629 | 119.549473 ps | 47.889 | 48.113 | 0.47 | 0.868 | -101.903 | 22.269 | 61.753 | 1.284 | 0.481 | 18.276 | pass | pass |
| sky130_fd_sc_hdll__dfrtp_4 | plain | master | 43.457 | 43.356319 ps | 50.312 | 50.368 | 0.11 | 0.730 | 165.357 | 2926.627 | 70.599 | 1.402 | 0.392 | 17.934 | pass | pass |
| sky130_fd_sc_hdll__dfstp_2 | plain | master | 37.598 | 37.155635 ps | 45.253 | 45.255 | 0.00 | 0.170 | 259.188 | 40337.643 | 59.749 | 1.320 | 0.080 | 15.296 | pass | pass |
| sky130_fd_sc_hdll__sdfxtp_1 | plain | master | 73.730 | 73.302457 ps | 50.436 | 50.598 | 0.32 | 2.032 | 87.354 | 929.299 | 77.909 | 1.540 | 1.010 | 19.198 | MISS | pass |
| sky130_fd_sc_hdll__dlxtn_1 | plain | latch | 130.859 | 130.579545 ps | 53.159 | 53.481 | 0.61 | 1.237 | -111.862 | 19.628 | 71.182 | 1.331 | 0.914 | 19.866 | pass | pass |
| sky130_fd_sc_hd__dfxtp_1 | plain | slave |  | 8.362066e-07 V | 48.135 | 48.143 | 0.02 | 0.040 |  |  | 61.753 | 1.283 | 0.008 | 22.245 | pass | pass |
| sky130_fd_sc_hd__dfrtp_4 | plain | slave |  | 3.769156e-07 V | 106.514 | 106.447 | 0.06 | 0.388 |  |  | 127.729 | 1.199 | 0.103 | 47.121 | pass | pass |
| sky130_fd_sc_hd__dfstp_2 | plain | slave |  | -1.268927e-07 V | 44.207 | 44.181 | 0.06 | 0.160 |  |  | 58.640 | 1.326 | 0.042 | 21.434 | pass | pass |
| sky130_fd_sc_hd__sdfxtp_1 | plain | slave |  | 8.362066e-07 V | 48.135 | 48.143 | 0.02 | 0.040 |  |  | 61.753 | 1.283 | 0.008 | 22.245 | pass | pass |
| sky130_fd_sc_hdll__dfrtp_4 | plain | slave |  | 7.879082e-07 V | 117.042 | 117.029 | 0.01 | 0.110 |  |  | 144.800 | 1.237 | 0.036 | 51.328 | pass | pass |
| sky130_fd_sc_hdll__dfstp_2 | plain | slave |  | -8.021481e-08 V | 48.567 | 48.589 | 0.05 | 0.128 |  |  | 67.151 | 1.382 | 0.035 | 22.181 | pass | pass |
| sky130_fd_sc_hdll__sdfxtp_1 | plain | slave |  | 3.652181e-07 V | 53.554 | 53.576 | 0.04 | 0.109 |  |  | 71.182 | 1.329 | 0.027 | 24.744 | pass | pass |
| sky130_fd_sc_hd__dfxtp_1 | extracted | master | 51.270 | 50.809030 ps | 72.279 | 72.432 | 0.21 | 1.596 | 119.080 | 1207.088 | 111.575 | 1.540 | 0.692 | 28.673 | MISS | pass |
| sky130_fd_sc_hd__dfrtp_4 | extracted | master | 56.152 | 55.931095 ps | 78.597 | 78.769 | 0.22 | 1.225 | 223.197 | 3199.487 | 117.808 | 1.496 | 0.485 | 30.205 | pass | pass |
| sky130_fd_sc_hd__dfstp_2 | extracted | master | 50.781 | 50.538899 ps | 74.044 | 74.040 | 0.01 | 0.263 | 326.675 | 20688.694 | 87.189 | 1.178 | 0.100 | 27.488 | pass | pass |
| sky130_fd_sc_hd__sdfxtp_1 | extracted | master | 102.051 | 102.013540 ps | 72.076 | 72.288 | 0.30 | 1.663 | 117.284 | 1352.194 | 110.123 | 1.523 | 0.675 | 29.081 | MISS | pass |
| sky130_fd_sc_hd__dlxtn_1 | extracted | latch | 151.367 | 151.148698 ps | 69.057 | 69.300 | 0.35 | 0.898 | -149.298 | 58.227 | 87.021 | 1.256 | 0.509 | 29.823 | pass | pass |
| sky130_fd_sc_hdll__dfrtp_4 | extracted | master | 57.617 | 57.453519 ps | 97.896 | 98.010 | 0.12 | 1.450 | 253.890 | 1587.198 | 148.175 | 1.512 | 0.649 | 35.316 | MISS | pass |
| sky130_fd_sc_hdll__dfstp_2 | extracted | master | 52.734 | 52.302792 ps | 87.091 | 87.101 | 0.01 | 0.330 | 374.744 | 12791.014 | 102.629 | 1.178 | 0.097 | 30.685 | pass | pass |
| sky130_fd_sc_hdll__sdfxtp_1 | extracted | master | 104.004 | 103.985099 ps | 91.455 | 91.603 | 0.16 | 2.083 | 132.566 | 725.126 | 144.065 | 1.573 | 0.930 | 34.722 | MISS | pass |
| sky130_fd_sc_hdll__dlxtn_1 | extracted | latch | 188.965 | 188.528352 ps | 84.429 | 84.580 | 0.18 | 8.280 | -150.523 | 61.741 | 109.875 | 1.299 | 2.268 | 35.140 | MISS | pass |
| sky130_fd_sc_hd__dfxtp_1 | extracted | slave |  | 8.368399e-07 V | 70.414 | 70.450 | 0.05 | 0.188 |  |  | 89.120 | 1.265 | 0.047 | 32.706 | pass | pass |
| sky130_fd_sc_hd__dfrtp_4 | extracted | slave |  | 3.589783e-07 V | 163.226 | 163.141 | 0.05 | 0.507 |  |  | 197.896 | 1.212 | 0.124 | 73.036 | pass | pass |
| sky130_fd_sc_hd__dfstp_2 | extracted | slave |  | -1.823436e-07 V | 74.652 | 74.583 | 0.09 | 0.380 |  |  | 87.647 | 1.174 | 0.090 | 34.650 | pass | pass |
| sky130_fd_sc_hd__sdfxtp_1 | extracted | slave |  | 8.366909e-07 V | 69.531 | 69.502 | 0.04 | 0.162 |  |  | 88.050 | 1.266 | 0.042 | 33.806 | pass | pass |
| sky130_fd_sc_hdll__dfrtp_4 | extracted | slave |  | 4.127156e-07 V | 201.527 | 201.671 | 0.07 | 0.761 |  |  | 254.500 | 1.262 | 0.173 | 89.660 | pass | pass |
| sky130_fd_sc_hdll__dfstp_2 | extracted | slave |  | 3.983174e-07 V | 90.556 | 90.500 | 0.06 | 0.321 |  |  | 107.022 | 1.182 | 0.076 | 41.814 | pass | pass |
| sky130_fd_sc_hdll__sdfxtp_1 | extracted | slave |  | -7.666368e-07 V | 85.594 | 85.511 | 0.10 | 0.458 |  |  | 113.508 | 1.326 | 0.111 | 39.406 | pass | pass |

Misses:

- tau fit MISS: sky130_fd_sc_hdll__sdfxtp_1 plain master pair late at 1e-13 s: residual -2.032 ps over 2 ps
- tau small-signal MISS: sky130_fd_sc_hdll__sdfxtp_1 plain master pair small-signal 77.909 ps against fitted 50.598 ps, ratio 1.540 outside 0.667 to 1.5
- tau small-signal MISS: sky130_fd_sc_hd__dfxtp_1 extracted master pair small-signal 111.575 ps against fitted 72.432 ps, ratio 1.540 outside 0.667 to 1.5
- tau small-signal MISS: sky130_fd_sc_hd__sdfxtp_1 extracted master pair small-signal 110.123 ps against fitted 72.288 ps, ratio 1.523 outside 0.667 to 1.5
- tau small-signal MISS: sky130_fd_sc_hdll__dfrtp_4 extracted master pair small-signal 148.175 ps against fitted 98.010 ps, ratio 1.512 outside 0.667 to 1.5
- tau fit MISS: sky130_fd_sc_hdll__sdfxtp_1 extracted master pair late at 1e-13 s: residual -2.083 ps over 2 ps
- tau small-signal MISS: sky130_fd_sc_hdll__sdfxtp_1 extracted master pair small-signal 144.065 ps against fitted 91.603 ps, ratio 1.573 outside 0.667 to 1.5
- tau fit MISS: sky130_fd_sc_hdll__dlxtn_1 extracted latch pair early at 1e-13 s: residual 3.098 ps over 2 ps
- tau fit MISS: sky130_fd_sc_hdll__dlxtn_1 extracted latch pair early at 1e-15 s: residual -8.280 ps over 2 ps
- tau fit MISS: sky130_fd_sc_hdll__dlxtn_1 extracted latch pair late at 3.16e-15 s: residual -2.236 ps over 2 ps
- tau fit MISS: sky130_fd_sc_hdll__dlxtn_1 extracted latch pair late at 3.16e-16 s: residual 6.245 ps over 2 ps

## sky130_fd_sc_hdll beside sky130_fd_sc_hd

### Plain view

| cell | hd master tau, fit (ps) | hd master tau, small-signal (ps) | hd slave tau, fit (ps) | hd slave tau, small-signal (ps) | hd T_w (ps) | hdll master tau, fit (ps) | hdll master tau, small-signal (ps) | hdll slave tau, fit (ps) | hdll slave tau, small-signal (ps) | hdll T_w (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_4 | 46.045 | 62.877 | 106.514 | 127.729 | 3288.9 | 50.368 | 70.599 | 117.042 | 144.800 | 2926.6 |
| dfstp_2 | 41.993 | 55.152 | 44.207 | 58.640 | 47250.0 | 45.255 | 59.749 | 48.589 | 67.151 | 40337.6 |
| dfxtp_1 | 46.303 | 66.541 | 48.143 | 61.753 | 809.8 | missing (sky130_fd_sc_hdll__dfxtp_1) |  |  |  |  |
| dlxtn_1 | 48.113 | 61.753 | latch |  | 22.3 | 53.481 | 71.182 | latch |  | 19.6 |
| sdfxtp_1 | 46.293 | 66.541 | 48.143 | 61.753 | 889.4 | 50.598 | 77.909 | 53.576 | 71.182 | 929.3 |

### Extracted view

| cell | hd master tau, fit (ps) | hd master tau, small-signal (ps) | hd slave tau, fit (ps) | hd slave tau, small-signal (ps) | hd T_w (ps) | hdll master tau, fit (ps) | hdll master tau, small-signal (ps) | hdll slave tau, fit (ps) | hdll slave tau, small-signal (ps) | hdll T_w (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_4 | 78.769 | 117.808 | 163.226 | 197.896 | 3199.5 | 98.010 | 148.175 | 201.671 | 254.500 | 1587.2 |
| dfstp_2 | 74.044 | 87.189 | 74.652 | 87.647 | 20688.7 | 87.101 | 102.629 | 90.556 | 107.022 | 12791.0 |
| dfxtp_1 | 72.432 | 111.575 | 70.450 | 89.120 | 1207.1 | missing (sky130_fd_sc_hdll__dfxtp_1) |  |  |  |  |
| dlxtn_1 | 69.300 | 87.021 | latch |  | 58.2 | 84.580 | 109.875 | latch |  | 61.7 |
| sdfxtp_1 | 72.288 | 110.123 | 69.531 | 88.050 | 1352.2 | 91.603 | 144.065 | 85.594 | 113.508 | 725.1 |

## Extracted over plain

The extracted view carries the layout's wiring and junction capacitance, which the plain netlist lacks. A synchronizer signed off on the plain view's tau is signed off on too small a capacitance.

| cell | pair | tau, plain (ps) | tau, extracted (ps) | extracted over plain |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | master | 46.303 | 72.432 | 1.564 |
| sky130_fd_sc_hd__dfrtp_4 | master | 46.045 | 78.769 | 1.711 |
| sky130_fd_sc_hd__dfstp_2 | master | 41.993 | 74.044 | 1.763 |
| sky130_fd_sc_hd__sdfxtp_1 | master | 46.293 | 72.288 | 1.562 |
| sky130_fd_sc_hd__dlxtn_1 | latch | 48.113 | 69.300 | 1.440 |
| sky130_fd_sc_hdll__dfrtp_4 | master | 50.368 | 98.010 | 1.946 |
| sky130_fd_sc_hdll__dfstp_2 | master | 45.255 | 87.101 | 1.925 |
| sky130_fd_sc_hdll__sdfxtp_1 | master | 50.598 | 91.603 | 1.810 |
| sky130_fd_sc_hdll__dlxtn_1 | latch | 53.481 | 84.580 | 1.581 |
| sky130_fd_sc_hd__dfxtp_1 | slave | 48.143 | 70.450 | 1.463 |
| sky130_fd_sc_hd__dfrtp_4 | slave | 106.514 | 163.226 | 1.532 |
| sky130_fd_sc_hd__dfstp_2 | slave | 44.207 | 74.652 | 1.689 |
| sky130_fd_sc_hd__sdfxtp_1 | slave | 48.143 | 69.531 | 1.444 |
| sky130_fd_sc_hdll__dfrtp_4 | slave | 117.042 | 201.671 | 1.723 |
| sky130_fd_sc_hdll__dfstp_2 | slave | 48.589 | 90.556 | 1.864 |
| sky130_fd_sc_hdll__sdfxtp_1 | slave | 53.576 | 85.594 | 1.598 |

## Across the opening edge

sky130_fd_sc_hd__dfxtp_1, plain view: the clock opens the master 500 ps after it closes, the balance point is searched again with that edge in place (43.892851 ps), and the slave pair's separation is timed at offsets whose master is still undecided when it opens. The model lets the master resolve at its own tau until then and the slave resolve the rest at its own, with the slave's delay behind the master (64.04 ps, at 1e-13 s, where the master separates 286.45 ps after the closing edge).

| offset (s) | slave apart, measured (ps) | model (ps) | error (ps) | bound (ps) | playback |
|---|---|---|---|---|---|
| 1e-16 | 692.515 | 677.637 | 14.878 | 34.626 | pass |
| 1.78e-17 | 781.831 | 760.778 | 21.053 | 39.092 | pass |
| 3.16e-18 | 865.651 | 843.919 | 21.732 | 43.283 | pass |

## MTBF

Each flip-flop or latch as the first stage of a synchronizer whose next stage is the same cell, with data changing at a tenth of the clock rate. t is the clock period less the pair's own pass-fail setup. The paper's form is exp(t / tau) / (2 f) with f the data rate, and the usual form exp(t / tau) / (T_w f_clock f_data). Where the slave pair was fitted, t / tau is the clock's high time over the master's tau plus the rest of t over the slave's. Where it was not, or on a latch, the one tau stands for all of t. MTBF is in years of 365.25 days.

| cell | view | f_clock (MHz) | f_data (MHz) | t (ps) | master tau (ps) | slave tau (ps) | paper's form (years) | usual form (years) | t for 100 years, paper's form (ps) | t for 100 years, usual form (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | plain | 100 | 10 | 9956.055 | 46.303 | 48.143 | 6.38e+76 | 1.58e+78 | 1791.166 | 1642.685 |
| sky130_fd_sc_hd__dfxtp_1 | plain | 200 | 20 | 4956.055 | 46.303 | 48.143 | 3.19e+30 | 3.93e+31 | 1823.261 | 1706.874 |
| sky130_fd_sc_hd__dfxtp_1 | plain | 500 | 50 | 1956.055 | 46.303 | 48.143 | 320 | 1.58e+03 | 1900.101 | 1823.201 |
| sky130_fd_sc_hd__dfrtp_4 | plain | 100 | 10 | 9956.055 | 46.045 | 106.514 | 3.69e+52 | 2.24e+53 | 1781.209 | 1698.088 |
| sky130_fd_sc_hd__dfrtp_4 | plain | 200 | 20 | 4956.055 | 46.045 | 106.514 | 3.11e+18 | 9.45e+18 | 1813.125 | 1761.921 |
| sky130_fd_sc_hd__dfrtp_4 | plain | 500 | 50 | 1956.055 | 46.045 | 106.514 | 0.00678 | 0.00824 | 2978.555 | 2957.705 |
| sky130_fd_sc_hd__dfstp_2 | plain | 100 | 10 | 9962.891 | 41.993 | 44.207 | 4.63e+85 | 1.96e+85 | 1624.447 | 1660.549 |
| sky130_fd_sc_hd__dfstp_2 | plain | 200 | 20 | 4962.891 | 41.993 | 44.207 | 8.9e+34 | 1.88e+34 | 1653.554 | 1718.764 |
| sky130_fd_sc_hd__dfstp_2 | plain | 500 | 50 | 1962.891 | 41.993 | 44.207 | 2.01e+04 | 1.7e+03 | 1728.522 | 1837.676 |
| sky130_fd_sc_hd__sdfxtp_1 | plain | 100 | 10 | 9925.781 | 46.293 | 48.143 | 3.48e+76 | 7.84e+77 | 1790.768 | 1646.663 |
| sky130_fd_sc_hd__sdfxtp_1 | plain | 200 | 20 | 4925.781 | 46.293 | 48.143 | 1.72e+30 | 1.93e+31 | 1822.856 | 1710.839 |
| sky130_fd_sc_hd__sdfxtp_1 | plain | 500 | 50 | 1925.781 | 46.293 | 48.143 | 171 | 770 | 1899.870 | 1827.487 |
| sky130_fd_sc_hd__dlxtn_1 | plain | 100 | 10 | 9880.371 | 48.113 |  | 2.43e+74 | 2.18e+77 | 1861.180 | 1533.999 |
| sky130_fd_sc_hd__dlxtn_1 | plain | 200 | 20 | 4880.371 | 48.113 |  | 8.95e+28 | 4.02e+31 | 1894.529 | 1600.698 |
| sky130_fd_sc_hd__dlxtn_1 | plain | 500 | 50 | 1880.371 | 48.113 |  | 29.8 | 5.35e+03 | 1938.614 | 1688.868 |
| sky130_fd_sc_hdll__dfrtp_4 | plain | 100 | 10 | 9956.543 | 50.368 | 117.042 | 5.06e+46 | 3.46e+47 | 1948.410 | 1851.609 |
| sky130_fd_sc_hdll__dfrtp_4 | plain | 200 | 20 | 4956.543 | 50.368 | 117.042 | 3.72e+15 | 1.27e+16 | 1983.322 | 1921.434 |
| sky130_fd_sc_hdll__dfrtp_4 | plain | 500 | 50 | 1956.543 | 50.368 | 117.042 | 0.000471 | 0.000643 | 3392.243 | 3355.674 |
| sky130_fd_sc_hdll__dfstp_2 | plain | 100 | 10 | 9962.402 | 45.255 | 48.589 | 3.45e+77 | 1.71e+77 | 1750.626 | 1782.374 |
| sky130_fd_sc_hdll__dfstp_2 | plain | 200 | 20 | 4962.402 | 45.255 | 48.589 | 7.94e+30 | 1.97e+30 | 1781.994 | 1845.111 |
| sky130_fd_sc_hdll__dfstp_2 | plain | 500 | 50 | 1962.402 | 45.255 | 48.589 | 501 | 49.7 | 1884.121 | 1996.408 |
| sky130_fd_sc_hdll__sdfxtp_1 | plain | 100 | 10 | 9926.270 | 50.598 | 53.576 | 1.12e+68 | 2.41e+69 | 1957.332 | 1802.043 |
| sky130_fd_sc_hdll__sdfxtp_1 | plain | 200 | 20 | 4926.270 | 50.598 | 53.576 | 1.06e+26 | 1.14e+27 | 1992.404 | 1872.187 |
| sky130_fd_sc_hdll__sdfxtp_1 | plain | 500 | 50 | 1926.270 | 50.598 | 53.576 | 3.91 | 16.8 | 2099.905 | 2021.704 |
| sky130_fd_sc_hdll__dlxtn_1 | plain | 100 | 10 | 9869.141 | 53.481 |  | 2.2e+65 | 2.24e+68 | 2068.861 | 1698.419 |
| sky130_fd_sc_hdll__dlxtn_1 | plain | 200 | 20 | 4869.141 | 53.481 |  | 2.75e+24 | 1.4e+27 | 2105.932 | 1772.560 |
| sky130_fd_sc_hdll__dlxtn_1 | plain | 500 | 50 | 1869.141 | 53.481 |  | 0.478 | 97.4 | 2154.936 | 1870.569 |
| sky130_fd_sc_hd__dfxtp_1 | extracted | 100 | 10 | 9948.730 | 72.432 | 70.450 | 4.86e+45 | 8.05e+46 | 2801.923 | 2598.570 |
| sky130_fd_sc_hd__dfxtp_1 | extracted | 200 | 20 | 4948.730 | 72.432 | 70.450 | 9.64e+14 | 7.99e+15 | 2842.494 | 2693.537 |
| sky130_fd_sc_hd__dfxtp_1 | extracted | 500 | 50 | 1948.730 | 72.432 | 70.450 | 0.000221 | 0.000734 | 2866.005 | 2781.601 |
| sky130_fd_sc_hd__dfrtp_4 | extracted | 100 | 10 | 9943.848 | 78.769 | 163.226 | 8.35e+25 | 5.22e+26 | 3047.064 | 2902.701 |
| sky130_fd_sc_hd__dfrtp_4 | extracted | 200 | 20 | 4943.848 | 78.769 | 163.226 | 1.53e+05 | 4.79e+05 | 3746.775 | 3560.764 |
| sky130_fd_sc_hd__dfrtp_4 | extracted | 500 | 50 | 1943.848 | 78.769 | 163.226 | 3.36e-08 | 4.19e-08 | 5504.666 | 5468.217 |
| sky130_fd_sc_hd__dfstp_2 | extracted | 100 | 10 | 9949.219 | 74.044 | 74.652 | 2.08e+43 | 2.02e+43 | 2864.309 | 2866.816 |
| sky130_fd_sc_hd__dfstp_2 | extracted | 200 | 20 | 4949.219 | 74.044 | 74.652 | 6.47e+13 | 3.13e+13 | 2919.045 | 2973.317 |
| sky130_fd_sc_hd__dfstp_2 | extracted | 500 | 50 | 1949.219 | 74.044 | 74.652 | 7.73e-05 | 1.5e-05 | 2999.762 | 3122.438 |
| sky130_fd_sc_hd__sdfxtp_1 | extracted | 100 | 10 | 9897.949 | 72.288 | 69.531 | 6.79e+45 | 1e+47 | 2796.387 | 2601.642 |
| sky130_fd_sc_hd__sdfxtp_1 | extracted | 200 | 20 | 4897.949 | 72.288 | 69.531 | 7.87e+14 | 5.82e+15 | 2833.279 | 2694.157 |
| sky130_fd_sc_hd__sdfxtp_1 | extracted | 500 | 50 | 1897.949 | 72.288 | 69.531 | 0.000131 | 0.000388 | 2839.780 | 2764.369 |
| sky130_fd_sc_hd__dlxtn_1 | extracted | 100 | 10 | 9848.633 | 69.300 |  | 8.31e+46 | 2.86e+49 | 2680.796 | 2276.141 |
| sky130_fd_sc_hd__dlxtn_1 | extracted | 200 | 20 | 4848.633 | 69.300 |  | 1.93e+15 | 3.31e+17 | 2728.831 | 2372.212 |
| sky130_fd_sc_hd__dlxtn_1 | extracted | 500 | 50 | 1848.633 | 69.300 |  | 0.000122 | 0.00837 | 2792.330 | 2499.210 |
| sky130_fd_sc_hdll__dfrtp_4 | extracted | 100 | 10 | 9942.383 | 98.010 | 201.671 | 9.97e+17 | 1.26e+19 | 3791.409 | 3543.074 |
| sky130_fd_sc_hdll__dfrtp_4 | extracted | 200 | 20 | 4942.383 | 98.010 | 201.671 | 17.2 | 109 | 5297.050 | 4925.852 |
| sky130_fd_sc_hdll__dfrtp_4 | extracted | 500 | 50 | 1942.383 | 98.010 | 201.671 | 9.15e-10 | 2.31e-09 | 7068.306 | 6881.897 |
| sky130_fd_sc_hdll__dfstp_2 | extracted | 100 | 10 | 9947.266 | 87.101 | 90.556 | 7.19e+33 | 1.12e+34 | 3369.393 | 3330.459 |
| sky130_fd_sc_hdll__dfstp_2 | extracted | 200 | 20 | 4947.266 | 87.101 | 90.556 | 1.26e+09 | 9.86e+08 | 3466.645 | 3488.936 |
| sky130_fd_sc_hdll__dfstp_2 | extracted | 500 | 50 | 1947.266 | 87.101 | 90.556 | 1.07e-06 | 3.35e-07 | 3609.116 | 3714.382 |
| sky130_fd_sc_hdll__sdfxtp_1 | extracted | 100 | 10 | 9895.996 | 91.603 | 85.594 | 5.58e+33 | 1.54e+35 | 3543.553 | 3239.692 |
| sky130_fd_sc_hdll__sdfxtp_1 | extracted | 200 | 20 | 4895.996 | 91.603 | 85.594 | 8.1e+08 | 1.12e+10 | 3534.431 | 3309.831 |
| sky130_fd_sc_hdll__sdfxtp_1 | extracted | 500 | 50 | 1895.996 | 91.603 | 85.594 | 6.14e-07 | 3.39e-06 | 3514.468 | 3368.298 |
| sky130_fd_sc_hdll__dlxtn_1 | extracted | 100 | 10 | 9811.035 | 84.580 |  | 3.77e+35 | 1.22e+38 | 3271.868 | 2782.951 |
| sky130_fd_sc_hdll__dlxtn_1 | extracted | 200 | 20 | 4811.035 | 84.580 |  | 4e+09 | 6.48e+11 | 3330.495 | 2900.204 |
| sky130_fd_sc_hdll__dlxtn_1 | extracted | 500 | 50 | 1811.035 | 84.580 |  | 6.31e-07 | 4.09e-05 | 3407.994 | 3055.204 |

## The paper's example

The paper's example takes tau = 30 ps and t = 100 ps, and claims an MTBF of hundreds of years for a two-stage synchronizer at multi-gigahertz frequencies (Metastability in clock-domain crossings, section 2.4). Its own form, exp(t / tau) / (2 f), is recomputed below. The claim is compared and is no pass mark.

| f | MTBF by the paper's form | in years | the paper's claim |
|---|---|---|---|
| 1 GHz | 14.016 ns | 4.44e-16 | hundreds of years |
| 2 GHz | 7.0079 ns | 2.22e-16 | hundreds of years |
| 5 GHz | 2.8032 ns | 8.88e-17 | hundreds of years |

The paper's form gives 4.44e-16 years at 1 GHz, not hundreds of years. At the same tau and rate, 100 years of 365.25 days needs t = 1.2987 ns.
