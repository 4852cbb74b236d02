# Kit gap

Median relative error of this project's delay, transition and constraint tables against the kit's own tables of the same cells and corner, in the plain view (the kit's netlists) and the extracted view (the kit's layout extracted by Magic, capacitance only), read from signoff's reference csv and report.json of signoff 1.6c runs with --only reference,goals of signoff/hd_release.toml, signoff/hdll_release.toml, signoff/hd_extracted_release.toml and signoff/hdll_extracted_release.toml with -D libdir=build/probe, on the probe of every part of the nine cells in each view (`uvtau run --probe --pass-fail all --view VIEW --cells` with the nine cells), run from the cache of the release rebuilt on 2026-12-20 with the decks of commit 20cef0e (`uvtau run --release` from an empty run cache), whose decks the probe took unchanged. Judged whole by the same signoff, the committed release libraries pool their written constraints to 22.2 percent for hd and 24.7 percent for hdll in the plain view, and to 9.6 and 8.1 percent in the extracted view, which was written again from the same cache after its leave-out entries changed. A constraint's error is taken relative to the size of the kit's figure, since constraints may be negative. Written by `uvtau report`; do not edit.

## The plain view against tables of the layout

The specification asks for the kit's plain netlists and a median within 25 percent of the kit's tables, and bounds the extracted view at 10 percent; the kit's tables describe the extracted layout. In this run the plain view's delays and slews pool to 19.6 percent for sky130_fd_sc_hd (within 25) and 24.6 percent for sky130_fd_sc_hdll (within 25), and its constraints to 34.6 percent for sky130_fd_sc_hd (over 25) and 29.4 percent for sky130_fd_sc_hdll (over 25). The extracted view's delays and slews pool to 5.4 percent for sky130_fd_sc_hd (within 10) and 5.8 percent for sky130_fd_sc_hdll (within 10), and its constraints to 13.0 percent for sky130_fd_sc_hd (over 10) and 14.7 percent for sky130_fd_sc_hdll (over 10). Each figure covers the parts in the Liberty that signoff judged, as the opening names it, and the table counts the parts that uvtau.toml leaves out of each view's written Liberty. A plain-view part that misses its bound stays on signoff/pending with its extracted-view figure beside it, since no change to the plain method adds the layout's capacitance.

| library | view | delays and slews (%) | constraints (%) | bound (%) | parts left out |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | plain | 19.6 | 34.6 | 25 | 15 |
| sky130_fd_sc_hd | extracted | 5.4 | 13.0 | 10 | 12 |
| sky130_fd_sc_hdll | plain | 24.6 | 29.4 | 25 | 6 |
| sky130_fd_sc_hdll | extracted | 5.8 | 14.7 | 10 | 10 |

## sky130_fd_sc_hd, both views side by side, tt

| cell | kind | plain entries | plain median (%) | extracted entries | extracted median (%) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | delays | 154 | 24.2 | 154 | 1.6 |
| sky130_fd_sc_hd__dfrtp_4 | slews | 154 | 16.6 | 154 | 4.5 |
| sky130_fd_sc_hd__dfrtp_4 | setup | 144 | 32.2 | 180 | 11.5 |
| sky130_fd_sc_hd__dfrtp_4 | hold | 128 | 37.2 | 128 | 15.7 |
| sky130_fd_sc_hd__dfrtp_4 | recovery | 120 | 109.9 | 143 | 5.8 |
| sky130_fd_sc_hd__dfrtp_4 | removal | 9 | 26.2 | 9 | 2.0 |
| sky130_fd_sc_hd__dfrtp_4 | pulse width | 25 | 40.6 | 25 | 13.5 |
| sky130_fd_sc_hd__dfstp_2 | delays | 147 | 27.4 | 147 | 4.3 |
| sky130_fd_sc_hd__dfstp_2 | slews | 147 | 9.4 | 147 | 9.8 |
| sky130_fd_sc_hd__dfstp_2 | setup | 128 | 44.9 | 128 | 22.9 |
| sky130_fd_sc_hd__dfstp_2 | hold | 128 | 62.7 | 128 | 22.3 |
| sky130_fd_sc_hd__dfstp_2 | recovery | 143 | 49.2 | 143 | 7.8 |
| sky130_fd_sc_hd__dfstp_2 | removal | 36 | 47.5 | 36 | 5.7 |
| sky130_fd_sc_hd__dfstp_2 | pulse width | 24 | 37.4 | 24 | 17.4 |
| sky130_fd_sc_hd__dfxtp_1 | delays | 98 | 33.6 | 98 | 3.3 |
| sky130_fd_sc_hd__dfxtp_1 | slews | 98 | 13.8 | 98 | 8.6 |
| sky130_fd_sc_hd__dfxtp_1 | setup | 98 | 29.1 | 128 | 20.2 |
| sky130_fd_sc_hd__dfxtp_1 | hold | 98 | 38.9 | 128 | 16.1 |
| sky130_fd_sc_hd__dfxtp_1 | pulse width | 14 | 37.6 | 16 | 17.2 |
| sky130_fd_sc_hd__dlxtn_1 | delays | 196 | 21.1 | 196 | 7.7 |
| sky130_fd_sc_hd__dlxtn_1 | slews | 196 | 13.9 | 196 | 7.7 |
| sky130_fd_sc_hd__dlxtn_1 | setup | 128 | 22.1 | 162 | 13.7 |
| sky130_fd_sc_hd__dlxtn_1 | hold | 128 | 21.6 | 128 | 13.7 |
| sky130_fd_sc_hd__dlxtn_1 | pulse width | 10 | 21.6 | 10 | 12.0 |
| sky130_fd_sc_hd__sdfxtp_1 | delays | 98 | 33.7 | 98 | 3.0 |
| sky130_fd_sc_hd__sdfxtp_1 | slews | 98 | 13.9 | 98 | 5.5 |
| sky130_fd_sc_hd__sdfxtp_1 | setup | 344 | 26.9 | 344 | 9.5 |
| sky130_fd_sc_hd__sdfxtp_1 | hold | 362 | 29.0 | 362 | 16.4 |
| sky130_fd_sc_hd__sdfxtp_1 | pulse width | 16 | 41.2 | 16 | 17.0 |
| all cells, signoff's figure | delays and slews | 1386 | 19.6 | 1386 | 5.4 |
| all cells, signoff's figure | constraints | 2083 | 34.6 | 2238 | 13.0 |

Setup and hold of sky130_fd_sc_hd at the smallest constrained pin slew, as the clock slew grows, in each view beside the kit's.

| cell | pins | timing type | table | clock slew (ns) | plain (ps) | extracted (ps) | kit (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.01 | -39.8 | -29.5 | -35.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.07125 | -22.0 | -10.3 | -21.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.1325 | -10.0 | 7.7 | -7.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.255 | 6.6 | 36.7 | 20.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.5 | 25.7 | 74.7 | 75.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.75 | 35.0 | 99.5 | 95.5 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1 | 38.5 | 116.6 | 115.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1.5 | 35.6 | 136.9 | 154.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.01 | -23.0 | -38.1 | -32.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.07125 | -12.4 | -20.4 | -23.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.1325 | -8.0 | -9.0 | -15.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.255 | -4.3 | 5.2 | 1.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.5 | -5.4 | 20.1 | 34.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.75 | -11.8 | 26.9 | 40.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1 | -21.1 | 28.9 | 47.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1.5 | -44.9 | 24.5 | 60.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.01 | 81.0 | 108.4 | 107.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.04062 | 69.3 | 97.4 | 100.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.07125 | 61.2 | 87.8 | 93.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.1325 | 48.7 | 70.6 | 79.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.255 | 32.7 | 43.2 | 51.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.3775 |  | 23.0 | 23.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.5 | 14.9 | 6.6 | -4.7 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.75 | 5.7 | -19.1 | -26.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1 | 2.0 | -37.4 | -47.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1.5 | 4.6 | -60.0 | -90.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.01 | 37.7 | 72.0 | 60.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.04062 | 28.1 | 59.5 | 56.0 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.07125 | 23.0 | 49.0 | 51.4 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.1325 | 17.2 | 34.0 | 42.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.255 | 11.8 | 17.0 | 23.7 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.3775 |  | 7.2 | 5.2 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.5 | 10.3 | 0.6 | -13.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.75 | 14.7 | -6.7 | -21.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1 | 22.3 | -9.3 | -29.9 |
| sky130_fd_sc_hd__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1.5 | 43.7 | -5.8 | -46.6 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.01 | -13.9 | -3.9 | -5.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.07125 | 3.8 | 16.9 | 8.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.1325 | 16.3 | 36.2 | 22.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.255 | 32.7 | 65.0 | 49.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.5 | 50.2 | 101.1 | 103.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.75 | 58.1 | 124.5 | 122.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1 | 60.5 | 140.1 | 140.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1.5 | 55.9 | 157.9 | 176.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.01 | -18.2 | -34.4 | -29.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.07125 | -8.1 | -17.6 | -22.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.1325 | -4.2 | -7.1 | -14.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.255 | -1.3 | 5.6 | 1.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.5 | -3.4 | 18.6 | 31.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.75 | -10.6 | 24.1 | 37.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1 | -20.4 | 25.1 | 43.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1.5 | -44.7 | 19.2 | 54.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.01 | 54.7 | 68.8 | 66.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.07125 | 34.3 | 48.3 | 52.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.1325 | 22.2 | 31.9 | 39.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.255 | 6.5 | 5.1 | 11.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.5 | -11.0 | -31.2 | -43.8 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.75 | -19.4 | -56.0 | -64.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1 | -22.4 | -73.5 | -84.9 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1.5 | -17.9 | -94.5 | -126.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.01 | 29.4 | 49.3 | 52.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.07125 | 17.3 | 31.2 | 43.6 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.1325 | 12.1 | 19.8 | 35.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.255 | 7.2 | 5.4 | 18.2 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.5 | 6.0 | -9.9 | -15.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.75 | 10.6 | -17.2 | -23.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1 | 18.4 | -19.8 | -30.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1.5 | 39.5 | -16.6 | -45.4 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.01 | -37.9 | -33.3 | -46.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.07125 | -20.3 | -14.5 | -33.0 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.1325 | -8.6 | 2.3 | -19.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.255 | 7.6 | 30.2 | 8.4 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.5 | 26.2 | 67.5 | 63.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 1 | 38.2 | 109.3 | 102.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 1.25 |  | 121.3 | 121.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | fall_constraint | 1.5 | 34.5 | 129.6 | 140.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.01 | -20.7 | -31.5 | -28.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.07125 | -10.0 | -14.3 | -20.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.1325 | -5.7 | -3.1 | -12.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.255 | -2.0 | 10.6 | 3.5 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.5 | -3.1 | 24.5 | 35.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 1 | -19.0 | 31.3 | 46.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 1.25 |  | 29.4 | 52.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | hold_rising | rise_constraint | 1.5 | -42.8 | 25.2 | 57.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.01 | 83.0 | 113.5 | 103.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.07125 | 62.2 | 91.7 | 89.1 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.1325 | 49.7 | 73.8 | 74.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.255 | 33.3 | 45.5 | 46.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.5 | 15.1 | 7.3 | -10.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.75 |  | -19.6 | -32.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 1 | 1.9 | -38.9 | -53.7 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | fall_constraint | 1.5 | 5.0 | -63.0 | -96.7 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.01 | 35.8 | 73.1 | 50.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.07125 | 21.4 | 48.9 | 42.2 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.1325 | 15.6 | 33.2 | 33.6 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.255 | 10.3 | 16.1 | 16.3 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.5 | 9.0 | 0.1 | -18.1 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.75 |  | -7.1 | -24.9 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 1 | 21.5 | -9.6 | -31.8 |
| sky130_fd_sc_hd__dfxtp_1 | CLK-D | setup_rising | rise_constraint | 1.5 | 42.9 | -6.2 | -45.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.01 | -74.2 | -108.9 | -96.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.07125 | -63.7 | -92.4 | -91.2 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.1325 | -61.7 | -84.9 | -85.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.255 | -62.7 | -76.9 | -74.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.5 | -69.7 | -72.4 | -51.1 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.75 | -81.4 | -73.8 | -51.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1 | -95.0 | -79.2 | -50.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1.5 | -126.3 | -96.5 | -50.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.01 | -127.0 | -158.2 | -149.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.07125 | -106.0 | -135.2 | -134.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.1325 | -92.0 | -114.2 | -120.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.255 | -73.5 | -85.2 | -91.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.5 | -55.0 | -48.7 | -34.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.75 | -46.6 | -25.0 | -16.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1 | -43.7 | -9.2 | 1.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1.5 | -49.4 | 6.3 | 36.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.01 | 78.8 | 117.5 | 109.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.07125 | 67.8 | 101.0 | 105.1 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.1325 | 67.4 | 95.0 | 100.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.255 | 71.7 | 91.2 | 92.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.5 | 88.7 | 95.3 | 74.6 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.75 | 112.0 | 107.1 | 80.3 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1 | 138.1 | 123.6 | 86.0 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1.25 |  | 142.9 | 91.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1.5 | 194.2 | 164.0 | 97.4 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.01 | 133.0 | 170.4 | 159.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.07125 | 111.8 | 147.6 | 144.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.1325 | 97.6 | 125.7 | 130.3 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.255 | 79.3 | 96.1 | 101.2 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.5 | 60.3 | 59.2 | 42.9 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.75 | 51.5 | 35.1 | 25.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1 | 48.6 | 19.0 | 8.5 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1.25 |  | 8.7 | -8.7 |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1.5 | 54.0 | 2.8 | -25.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.01 | -74.6 | -91.7 | -123.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.07125 | -58.6 | -73.1 | -111.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.1325 | -48.5 | -59.6 | -98.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.255 | -34.3 | -38.0 | -72.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.5 | -18.4 | -7.0 | -21.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.75 | -10.2 | 15.2 | -2.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1 | -7.0 | 31.3 | 16.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1.5 | -10.2 | 51.4 | 55.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.01 | -43.3 | -77.2 | -68.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.07125 | -33.3 | -60.8 | -61.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.1325 | -29.8 | -50.9 | -54.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.255 | -27.3 | -39.0 | -39.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.5 | -29.8 | -27.0 | -10.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.75 | -37.3 | -22.4 | -6.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1 | -47.4 | -22.1 | -1.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1.5 | -72.4 | -29.4 | 7.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.01 | 132.5 | 207.1 | 202.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.07125 | 110.7 | 184.0 | 187.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.1325 | 98.5 | 165.5 | 172.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.255 | 83.1 | 137.0 | 143.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.5 | 65.2 | 99.3 | 84.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.75 | 56.6 | 73.6 | 62.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1 | 53.2 | 55.2 | 40.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1.5 | 56.2 | 31.6 | -2.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.01 | 66.4 | 135.1 | 98.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.07125 | 48.6 | 109.6 | 89.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.1325 | 42.5 | 90.6 | 81.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.255 | 37.7 | 70.8 | 64.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.5 | 37.4 | 55.2 | 29.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.75 | 42.8 | 49.0 | 23.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1 | 51.2 | 47.4 | 17.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1.5 | 73.7 | 52.5 | 5.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.01 | -102.9 | -126.2 | -164.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.07125 | -90.5 | -109.0 | -152.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.255 | -72.5 | -80.9 | -117.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.5 | -60.3 | -56.2 | -71.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1 | -53.5 | -24.9 | -36.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1.5 | -58.8 | -8.3 | -1.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.01 | -63.4 | -103.2 | -94.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.07125 | -53.4 | -86.6 | -87.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.255 | -47.6 | -64.9 | -67.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.5 | -50.3 | -52.7 | -40.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1 | -67.9 | -47.2 | -30.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1.5 | -92.8 | -54.6 | -21.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.01 | 174.4 | 263.7 | 258.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.07125 | 151.6 | 239.8 | 243.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.255 | 127.1 | 194.0 | 199.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.5 | 111.2 | 158.2 | 140.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1 | 101.3 | 116.5 | 98.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1.5 | 106.3 | 95.3 | 55.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.01 | 87.3 | 162.7 | 130.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.07125 | 69.2 | 137.2 | 121.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.255 | 58.3 | 97.8 | 95.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.5 | 58.1 | 81.9 | 61.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1 | 72.0 | 73.9 | 49.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1.5 | 94.4 | 78.7 | 37.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.01 | -80.9 | -99.5 | -144.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.07125 | -66.0 | -80.2 | -131.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.1325 | -55.9 | -66.3 | -118.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.255 | -41.7 | -44.3 | -92.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.3775 | -32.7 | -27.3 | -66.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.5 | -26.2 | -13.2 | -40.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.75 | -18.2 | 9.3 | -20.5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1 | -15.0 | 25.8 | -0.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1.5 | -18.3 | 46.4 | 38.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.01 | -53.0 | -92.0 | -81.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.07125 | -43.1 | -75.8 | -74.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.1325 | -39.7 | -66.6 | -67.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.255 | -37.4 | -55.4 | -53.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.3775 | -38.0 | -48.6 | -40.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.5 | -40.2 | -44.3 | -26.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.75 | -47.7 | -40.2 | -22.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1 | -49.7 | -37.2 | -18.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1.5 | -53.7 | -18.6 | -10.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.01 | 140.2 | 215.5 | 224.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.07125 | 118.4 | 192.4 | 209.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.1325 | 106.2 | 173.8 | 194.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.255 | 90.8 | 146.7 | 164.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.3775 | 80.2 | 136.6 | 134.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.5 | 75.0 | 130.5 | 103.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.75 | 80.3 | 124.0 | 82.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1 | 88.7 | 122.3 | 60.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1.5 | 111.1 | 127.0 | 16.9 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.01 | 173.6 | 275.3 | 259.6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.07125 | 151.9 | 252.2 | 245.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.1325 | 140.2 | 233.8 | 230.4 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.255 | 125.2 | 205.3 | 201.3 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.3775 | 114.8 | 184.6 | 172.1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.5 | 107.5 | 167.9 | 143.0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.75 | 98.9 | 142.6 | 121.8 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1 | 95.6 | 124.6 | 100.7 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1.5 | 99.1 | 101.9 | 58.4 |

## sky130_fd_sc_hd, plain view, tt

Pooled median over 1386 entries: 19.6 percent (signoff's reference figure 19.6 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 308 | 19.8 | CLK-Q cell_rise | 33.3 |
| sky130_fd_sc_hd__dfstp_2 | 294 | 18.7 | CLK-Q cell_fall | 35.0 |
| sky130_fd_sc_hd__dfxtp_1 | 196 | 24.6 | CLK-Q cell_fall | 37.9 |
| sky130_fd_sc_hd__dlxtn_1 | 392 | 17.3 | D-Q cell_rise | 23.8 |
| sky130_fd_sc_hd__sdfxtp_1 | 196 | 25.3 | CLK-Q cell_fall | 37.9 |

## sky130_fd_sc_hd constraints, plain view, tt

Pooled median over 2083 entries: 34.6 percent (signoff's constraint figure 34.6 percent, bound 25 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | 128 | 37.2 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | 25 | 40.6 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | 120 | 109.9 |
| sky130_fd_sc_hd__dfrtp_4 | removal_rising | 9 | 26.2 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | 144 | 32.2 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | 128 | 62.7 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | 24 | 37.4 |
| sky130_fd_sc_hd__dfstp_2 | recovery_rising | 143 | 49.2 |
| sky130_fd_sc_hd__dfstp_2 | removal_rising | 36 | 47.5 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | 128 | 44.9 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 98 | 38.9 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | 14 | 37.6 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 98 | 29.1 |
| sky130_fd_sc_hd__dlxtn_1 | hold_rising | 128 | 21.6 |
| sky130_fd_sc_hd__dlxtn_1 | min_pulse_width | 10 | 21.6 |
| sky130_fd_sc_hd__dlxtn_1 | setup_rising | 128 | 22.1 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | 362 | 29.0 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | 16 | 41.2 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising | 344 | 26.9 |

59 of the 89 written min_pulse_width entries stand at the pin's full-swing ramp, and agree by construction with any kit entry that stands there too.

The pooled median is over the bound. Leaving out the part with the largest median, one at a time, brings the rest to 22.2 percent after the parts below.

| cell | timing type | median error (%) |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | 109.9 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | 62.7 |
| sky130_fd_sc_hd__dfstp_2 | recovery_rising | 49.2 |
| sky130_fd_sc_hd__dfstp_2 | removal_rising | 47.5 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | 44.9 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | 41.2 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | 40.6 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 38.9 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | 37.6 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | 37.4 |
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | 37.2 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | 32.2 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 29.1 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | 29.0 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising | 26.9 |

`uvtau.toml` leaves out these parts.

| cell | timing type | reason |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | median 37.2 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | median 40.6 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | median 109.9 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | median 32.2 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | median 62.7 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | median 37.4 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | recovery_rising | median 49.2 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | removal_rising | median 47.5 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | median 44.9 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | median 38.9 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | median 37.6 percent against the kit, bound 25 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | median 29.1 percent against the kit, bound 25 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | median 29.0 percent against the kit, bound 25 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | median 41.2 percent against the kit, bound 25 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising | median 26.9 percent against the kit, bound 25 |

## sky130_fd_sc_hd, extracted view, tt

Pooled median over 1386 entries: 5.4 percent (signoff's reference figure 5.4 percent, bound 10 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 308 | 2.8 | CLK-Q fall_transition | 8.1 |
| sky130_fd_sc_hd__dfstp_2 | 294 | 5.9 | SET_B-Q rise_transition | 10.8 |
| sky130_fd_sc_hd__dfxtp_1 | 196 | 5.3 | CLK-Q rise_transition | 14.6 |
| sky130_fd_sc_hd__dlxtn_1 | 392 | 7.7 | GATE_N-Q rise_transition | 14.9 |
| sky130_fd_sc_hd__sdfxtp_1 | 196 | 4.5 | CLK-Q rise_transition | 14.3 |

## sky130_fd_sc_hd constraints, extracted view, tt

Pooled median over 2238 entries: 13.0 percent (signoff's constraint figure 13.0 percent, bound 10 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | 128 | 15.7 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | 25 | 13.5 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | 143 | 5.8 |
| sky130_fd_sc_hd__dfrtp_4 | removal_rising | 9 | 2.0 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | 180 | 11.5 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | 128 | 22.3 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | 24 | 17.4 |
| sky130_fd_sc_hd__dfstp_2 | recovery_rising | 143 | 7.8 |
| sky130_fd_sc_hd__dfstp_2 | removal_rising | 36 | 5.7 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | 128 | 22.9 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 128 | 16.1 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | 16 | 17.2 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 128 | 20.2 |
| sky130_fd_sc_hd__dlxtn_1 | hold_rising | 128 | 13.7 |
| sky130_fd_sc_hd__dlxtn_1 | min_pulse_width | 10 | 12.0 |
| sky130_fd_sc_hd__dlxtn_1 | setup_rising | 162 | 13.7 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | 362 | 16.4 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | 16 | 17.0 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising | 344 | 9.5 |

38 of the 91 written min_pulse_width entries stand at the pin's full-swing ramp, and agree by construction with any kit entry that stands there too.

The pooled median is over the bound. Leaving out the part with the largest median, one at a time, brings the rest to 9.9 percent after the parts below.

| cell | timing type | median error (%) |
|---|---|---|
| sky130_fd_sc_hd__dfstp_2 | setup_rising | 22.9 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | 22.3 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | 20.2 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | 17.4 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | 17.2 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | 17.0 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | 16.4 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | 16.1 |

`uvtau.toml` leaves out these parts.

| cell | timing type | reason |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | its unseen-point check misses (2.17 ps, 5.85 percent, at 0.3775 and 0.05593 ns); median 15.7 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width | its unseen-point check misses (31.43 ps, 10.12 percent, at 0.185 ns); median 13.5 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising | its unseen-point check misses (2.22 ps, 10.22 percent, at 0.1938 and 0.9062 ns, after points at 1.25 and 1.375 ns were added for a miss of 2.88 ps there); median 5.8 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfstp_2 | hold_rising | median 22.3 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfstp_2 | min_pulse_width | its unseen-point check misses (more than 37.69 ps, more than 11.11 percent, at 0.185 ns, outside its unseen search's bracket); median 17.4 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfstp_2 | setup_rising | its unseen-point check misses (2.06 ps, 24.24 percent, at 0.3775 and 0.02531 ns); median 22.9 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | its unseen-point check misses (3.57 ps, 7.28 percent, at 0.75 and 0.1019 ns); median 16.1 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width | median 17.2 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | its unseen-point check misses (9.00 ps, 7.36 percent, at 0.875 and 1 ns); median 20.2 percent against the kit, bound 10 |
| sky130_fd_sc_hd__dlxtn_1 | hold_rising | its unseen-point check misses (2.00 ps, 40.29 percent, at 1.25 and 0.02531 ns); median 13.7 percent against the kit, bound 10 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising | median 16.4 percent against the kit, bound 10 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width | its unseen-point check misses (31.87 ps, 9.99 percent, at 0.185 ns); median 17.0 percent against the kit, bound 10 |

## sky130_fd_sc_hdll, both views side by side, tt

| cell | kind | plain entries | plain median (%) | extracted entries | extracted median (%) |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | delays | 147 | 27.1 | 147 | 4.0 |
| sky130_fd_sc_hdll__dfrtp_4 | slews | 147 | 23.0 | 147 | 3.8 |
| sky130_fd_sc_hdll__dfrtp_4 | setup | 128 | 27.9 | 128 | 8.5 |
| sky130_fd_sc_hdll__dfrtp_4 | hold | 128 | 20.4 | 128 | 16.5 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery | 99 | 102.0 | 99 | 6.5 |
| sky130_fd_sc_hdll__dfrtp_4 | removal | 9 | 28.3 | 9 | 1.7 |
| sky130_fd_sc_hdll__dfrtp_4 | pulse width | 21 | 26.5 | 23 | 8.0 |
| sky130_fd_sc_hdll__dfstp_2 | delays | 147 | 30.2 | 147 | 5.9 |
| sky130_fd_sc_hdll__dfstp_2 | slews | 147 | 16.5 | 147 | 4.0 |
| sky130_fd_sc_hdll__dfstp_2 | setup | 128 | 30.9 | 128 | 17.5 |
| sky130_fd_sc_hdll__dfstp_2 | hold | 128 | 32.8 | 128 | 17.4 |
| sky130_fd_sc_hdll__dfstp_2 | recovery | 120 | 48.6 | 120 | 14.0 |
| sky130_fd_sc_hdll__dfstp_2 | removal | 49 | 47.0 | 49 | 10.7 |
| sky130_fd_sc_hdll__dfstp_2 | pulse width | 28 | 25.6 | 28 | 14.6 |
| sky130_fd_sc_hdll__dlxtn_1 | delays | 196 | 23.8 | 196 | 11.3 |
| sky130_fd_sc_hdll__dlxtn_1 | slews | 196 | 14.6 | 196 | 5.2 |
| sky130_fd_sc_hdll__dlxtn_1 | setup | 112 | 19.7 | 112 | 19.2 |
| sky130_fd_sc_hdll__dlxtn_1 | hold | 112 | 17.1 | 112 | 18.4 |
| sky130_fd_sc_hdll__dlxtn_1 | pulse width | 7 | 19.0 | 7 | 6.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | delays | 98 | 32.7 | 98 | 6.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | slews | 98 | 14.1 | 98 | 6.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | setup | 272 | 27.6 | 272 | 12.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | hold | 362 | 28.0 | 362 | 15.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | pulse width | 16 | 38.9 | 18 | 11.0 |
| all cells, signoff's figure | delays and slews | 1176 | 24.6 | 1176 | 5.8 |
| all cells, signoff's figure | constraints | 1719 | 29.4 | 1723 | 14.7 |

Setup and hold of sky130_fd_sc_hdll at the smallest constrained pin slew, as the clock slew grows, in each view beside the kit's.

| cell | pins | timing type | table | clock slew (ns) | plain (ps) | extracted (ps) | kit (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.01 | -37.4 | -30.7 | -39.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.07125 | -22.5 | -15.8 | -28.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.1325 | -10.9 | -1.9 | -16.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.255 | 6.7 | 23.5 | 6.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.5 | 30.7 | 59.8 | 52.2 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 0.75 | 46.9 | 85.4 | 71.4 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1 | 58.1 | 104.1 | 90.6 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | fall_constraint | 1.5 | 71.4 | 129.2 | 129.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.01 | -25.3 | -42.5 | -35.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.07125 | -14.4 | -27.7 | -28.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.1325 | -8.7 | -17.3 | -21.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.255 | -1.9 | -3.7 | -7.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.5 | 4.7 | 11.6 | 21.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 0.75 | 6.8 | 19.8 | 28.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1 | 6.3 | 23.8 | 34.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | hold_rising | rise_constraint | 1.5 | 0.5 | 24.3 | 47.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.01 | 82.5 | 115.4 | 116.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.07125 | 64.1 | 99.2 | 105.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.1325 | 51.5 | 86.2 | 93.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.255 | 33.4 | 62.6 | 70.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.5 | 9.6 | 29.1 | 23.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 0.75 | -6.7 | 4.5 | 4.0 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1 | -18.5 | -14.4 | -15.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | fall_constraint | 1.5 | -33.2 | -40.6 | -55.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.01 | 42.3 | 84.0 | 69.1 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.07125 | 27.4 | 65.0 | 60.7 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.1325 | 20.2 | 50.0 | 52.3 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.255 | 11.8 | 30.7 | 35.5 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.5 | 3.2 | 12.2 | 1.9 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 0.75 | -0.5 | 3.2 | -5.8 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1 | -1.4 | -1.3 | -13.4 |
| sky130_fd_sc_hdll__dfrtp_4 | CLK-D | setup_rising | rise_constraint | 1.5 | 2.0 | -2.1 | -28.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.01 | -13.0 | -8.7 | -12.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.07125 | 1.7 | 6.9 | -1.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.1325 | 14.1 | 22.3 | 10.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.255 | 32.0 | 48.3 | 33.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.5 | 55.1 | 83.4 | 79.1 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 0.75 | 70.0 | 107.5 | 96.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1 | 80.1 | 125.1 | 113.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | fall_constraint | 1.5 | 91.6 | 148.1 | 148.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.01 | -20.6 | -39.2 | -33.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.07125 | -10.3 | -25.0 | -26.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.1325 | -5.1 | -15.3 | -20.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.255 | 0.9 | -3.0 | -7.1 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.5 | 6.3 | 10.5 | 19.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 0.75 | 7.5 | 17.4 | 24.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1 | 6.4 | 20.4 | 29.6 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | hold_rising | rise_constraint | 1.5 | -0.3 | 19.1 | 40.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.01 | 55.0 | 77.6 | 77.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.07125 | 36.8 | 61.1 | 66.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.1325 | 24.4 | 48.5 | 55.1 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.255 | 6.6 | 25.9 | 32.4 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.5 | -17.0 | -7.2 | -12.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 0.75 | -33.3 | -31.3 | -32.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1 | -44.8 | -49.5 | -51.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | fall_constraint | 1.5 | -58.8 | -74.2 | -89.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.01 | 32.2 | 53.7 | 55.7 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.07125 | 20.1 | 38.6 | 48.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.1325 | 13.7 | 28.1 | 41.3 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.255 | 5.8 | 14.5 | 27.0 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.5 | -2.5 | -0.9 | -1.8 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 0.75 | -6.0 | -9.2 | -8.5 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1 | -6.9 | -13.4 | -15.2 |
| sky130_fd_sc_hdll__dfstp_2 | CLK-D | setup_rising | rise_constraint | 1.5 | -3.5 | -14.3 | -28.7 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.01 | -83.5 | -127.4 | -109.1 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.07125 | -71.0 | -112.9 | -103.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.1325 | -67.5 | -105.4 | -98.7 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.255 | -64.5 | -96.9 | -88.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.5 | -63.5 | -90.4 | -67.4 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 0.75 | -66.5 | -89.8 | -66.8 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1 | -71.0 | -92.7 | -66.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | fall_constraint | 1.5 | -83.9 | -104.4 | -65.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.01 | -135.7 | -191.4 | -164.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.07125 | -118.2 | -174.4 | -151.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.1325 | -103.2 | -157.4 | -139.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.255 | -83.2 | -129.9 | -114.5 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.5 | -58.2 | -94.9 | -65.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 0.75 | -42.2 | -70.7 | -47.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1 | -31.2 | -53.5 | -30.8 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | hold_rising | rise_constraint | 1.5 | -18.7 | -31.0 | 3.4 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.01 | 88.9 | 138.0 | 121.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.07125 | 75.5 | 122.2 | 117.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.1325 | 72.4 | 114.9 | 112.7 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.255 | 71.6 | 108.8 | 103.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.5 | 77.1 | 108.1 | 86.1 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 0.75 | 87.5 | 113.7 | 90.4 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1 | 100.9 | 123.4 | 94.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | fall_constraint | 1.5 | 132.0 | 150.4 | 103.2 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.01 | 142.5 | 209.0 | 175.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.07125 | 125.2 | 192.1 | 163.0 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.1325 | 110.3 | 174.7 | 150.6 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.255 | 90.0 | 146.4 | 125.8 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.5 | 64.1 | 110.1 | 76.3 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 0.75 | 47.8 | 85.7 | 58.9 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1 | 36.6 | 67.8 | 41.5 |
| sky130_fd_sc_hdll__dlxtn_1 | GATE_N-D | setup_rising | rise_constraint | 1.5 | 23.8 | 44.4 | 6.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.01 | -78.7 | -110.8 | -144.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.07125 | -64.9 | -96.3 | -133.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.1325 | -54.7 | -85.7 | -123.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.255 | -39.7 | -68.5 | -101.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.5 | -19.2 | -42.2 | -58.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 0.75 | -4.9 | -21.9 | -40.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1 | 5.5 | -5.8 | -22.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 1.5 | 18.2 | 17.2 | 13.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.01 | -48.4 | -83.3 | -72.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.07125 | -37.6 | -68.9 | -66.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.1325 | -32.5 | -59.9 | -59.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.255 | -26.7 | -48.3 | -47.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.5 | -21.5 | -35.8 | -22.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 0.75 | -20.4 | -29.6 | -17.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1 | -21.7 | -27.3 | -11.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 1.5 | -28.6 | -29.6 | -1.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.01 | 146.6 | 249.7 | 232.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.07125 | 126.5 | 231.4 | 220.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.1325 | 113.0 | 216.7 | 207.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.255 | 94.8 | 191.7 | 182.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.5 | 70.2 | 157.0 | 132.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 0.75 | 53.5 | 132.0 | 112.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1 | 41.7 | 113.3 | 91.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 1.5 | 26.6 | 87.2 | 50.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.01 | 74.4 | 152.7 | 105.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.07125 | 57.1 | 133.3 | 98.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.1325 | 48.7 | 115.0 | 90.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.255 | 40.3 | 91.0 | 74.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.5 | 32.7 | 69.9 | 43.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 0.75 | 29.8 | 61.4 | 37.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1 | 29.7 | 58.0 | 31.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 1.5 | 34.2 | 59.1 | 18.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.01 | -108.7 | -146.4 | -186.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.07125 | -97.1 | -132.3 | -176.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.255 | -78.2 | -110.4 | -148.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 0.5 | -61.4 | -90.5 | -111.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1 | -41.5 | -62.5 | -79.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 1.5 | -31.6 | -44.8 | -46.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.01 | -72.4 | -109.0 | -99.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.07125 | -61.5 | -94.8 | -93.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.255 | -50.8 | -74.2 | -74.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 0.5 | -45.8 | -61.7 | -50.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1 | -46.2 | -52.9 | -40.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 1.5 | -53.0 | -54.7 | -30.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.01 | 193.1 | 312.9 | 297.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.07125 | 172.3 | 293.9 | 285.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.255 | 141.2 | 255.0 | 247.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 0.5 | 118.5 | 222.4 | 198.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1 | 92.1 | 181.0 | 157.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 1.5 | 78.6 | 157.0 | 116.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.01 | 99.5 | 181.3 | 137.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.07125 | 82.0 | 162.0 | 129.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.255 | 64.9 | 119.3 | 105.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 0.5 | 57.3 | 97.8 | 73.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1 | 54.4 | 85.6 | 61.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 1.5 | 58.9 | 86.6 | 49.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.01 | -86.7 | -118.1 | -166.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.07125 | -72.8 | -103.2 | -155.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.1325 | -62.6 | -91.9 | -144.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.255 | -47.6 | -74.4 | -122.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.3775 | -36.3 | -60.0 | -100.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.5 | -27.2 | -47.9 | -78.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 0.75 | -13.1 | -27.3 | -59.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1 | -3.0 | -10.9 | -41.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 1.5 | 9.6 | 12.6 | -4.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.01 | -60.1 | -98.6 | -85.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.07125 | -49.3 | -84.4 | -79.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.1325 | -44.3 | -75.9 | -73.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.255 | -38.6 | -64.9 | -61.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.3775 | -35.5 | -58.0 | -49.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.5 | -33.7 | -53.3 | -36.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 0.75 | -32.7 | -47.6 | -32.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1 | -34.1 | -45.7 | -28.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 1.5 | -25.9 | -48.6 | -19.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.01 | 154.8 | 257.6 | 254.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.07125 | 134.7 | 239.3 | 242.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.255 | 103.0 | 199.5 | 204.6 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 0.5 | 78.4 | 164.3 | 154.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1 | 71.0 | 148.6 | 112.3 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 1.5 | 75.5 | 149.4 | 70.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.01 | 189.4 | 329.2 | 296.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.07125 | 169.3 | 310.8 | 283.8 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.255 | 138.0 | 271.4 | 246.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 0.5 | 113.8 | 236.8 | 197.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1 | 85.2 | 193.3 | 157.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 1.5 | 70.5 | 167.8 | 117.8 |

## sky130_fd_sc_hdll, plain view, tt

Pooled median over 1176 entries: 24.6 percent (signoff's reference figure 24.6 percent, bound 25 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 294 | 24.8 | CLK-Q cell_rise | 32.9 |
| sky130_fd_sc_hdll__dfstp_2 | 294 | 26.0 | CLK-Q cell_fall | 32.9 |
| sky130_fd_sc_hdll__dlxtn_1 | 392 | 21.9 | GATE_N-Q cell_rise | 27.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | 196 | 26.6 | CLK-Q cell_fall | 36.6 |

## sky130_fd_sc_hdll constraints, plain view, tt

Pooled median over 1719 entries: 29.4 percent (signoff's constraint figure 29.4 percent, bound 25 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | 128 | 20.4 |
| sky130_fd_sc_hdll__dfrtp_4 | min_pulse_width | 21 | 26.5 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | 99 | 102.0 |
| sky130_fd_sc_hdll__dfrtp_4 | removal_rising | 9 | 28.3 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | 128 | 27.9 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | 128 | 32.8 |
| sky130_fd_sc_hdll__dfstp_2 | min_pulse_width | 28 | 25.6 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | 120 | 48.6 |
| sky130_fd_sc_hdll__dfstp_2 | removal_rising | 49 | 47.0 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | 128 | 30.9 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | 112 | 17.1 |
| sky130_fd_sc_hdll__dlxtn_1 | min_pulse_width | 7 | 19.0 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | 112 | 19.7 |
| sky130_fd_sc_hdll__sdfxtp_1 | hold_rising | 362 | 28.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | 16 | 38.9 |
| sky130_fd_sc_hdll__sdfxtp_1 | setup_rising | 272 | 27.6 |

36 of the 72 written min_pulse_width entries stand at the pin's full-swing ramp, and agree by construction with any kit entry that stands there too.

The pooled median is over the bound. Leaving out the part with the largest median, one at a time, brings the rest to 24.7 percent after the parts below.

| cell | timing type | median error (%) |
|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | 102.0 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | 48.6 |
| sky130_fd_sc_hdll__dfstp_2 | removal_rising | 47.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | 38.9 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | 32.8 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | 30.9 |

`uvtau.toml` leaves out these parts.

| cell | timing type | reason |
|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | median 102.0 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | median 32.8 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | median 48.6 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | removal_rising | median 47.0 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | median 30.9 percent against the kit, bound 25 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | median 38.9 percent against the kit, bound 25 |

## sky130_fd_sc_hdll, extracted view, tt

Pooled median over 1176 entries: 5.8 percent (signoff's reference figure 5.8 percent, bound 10 percent).

| cell | entries | median error (%) | worst table | its median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 294 | 3.9 | CLK-Q cell_fall | 9.2 |
| sky130_fd_sc_hdll__dfstp_2 | 294 | 5.1 | CLK-Q cell_fall | 8.8 |
| sky130_fd_sc_hdll__dlxtn_1 | 392 | 9.3 | GATE_N-Q cell_fall | 13.4 |
| sky130_fd_sc_hdll__sdfxtp_1 | 196 | 6.6 | CLK-Q rise_transition | 12.4 |

## sky130_fd_sc_hdll constraints, extracted view, tt

Pooled median over 1723 entries: 14.7 percent (signoff's constraint figure 14.7 percent, bound 10 percent).

| cell | timing type | entries | median error (%) |
|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | 128 | 16.5 |
| sky130_fd_sc_hdll__dfrtp_4 | min_pulse_width | 23 | 8.0 |
| sky130_fd_sc_hdll__dfrtp_4 | recovery_rising | 99 | 6.5 |
| sky130_fd_sc_hdll__dfrtp_4 | removal_rising | 9 | 1.7 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | 128 | 8.5 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | 128 | 17.4 |
| sky130_fd_sc_hdll__dfstp_2 | min_pulse_width | 28 | 14.6 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | 120 | 14.0 |
| sky130_fd_sc_hdll__dfstp_2 | removal_rising | 49 | 10.7 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | 128 | 17.5 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | 112 | 18.4 |
| sky130_fd_sc_hdll__dlxtn_1 | min_pulse_width | 7 | 6.9 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | 112 | 19.2 |
| sky130_fd_sc_hdll__sdfxtp_1 | hold_rising | 362 | 15.1 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | 18 | 11.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | setup_rising | 272 | 12.9 |

22 of the 76 written min_pulse_width entries stand at the pin's full-swing ramp, and agree by construction with any kit entry that stands there too.

The pooled median is over the bound. Leaving out the part with the largest median, one at a time, brings the rest to 8.2 percent after the parts below.

| cell | timing type | median error (%) |
|---|---|---|
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | 19.2 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | 18.4 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | 17.5 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | 17.4 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | 16.5 |
| sky130_fd_sc_hdll__sdfxtp_1 | hold_rising | 15.1 |
| sky130_fd_sc_hdll__dfstp_2 | min_pulse_width | 14.6 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | 14.0 |
| sky130_fd_sc_hdll__sdfxtp_1 | setup_rising | 12.9 |

`uvtau.toml` leaves out these parts.

| cell | timing type | reason |
|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | median 16.5 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__dfstp_2 | hold_rising | median 17.4 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__dfstp_2 | min_pulse_width | its unseen-point check misses (31.12 ps, 6.64 percent, at 0.375 ns); median 14.6 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__dfstp_2 | recovery_rising | median 14.0 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__dfstp_2 | setup_rising | median 17.5 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__dlxtn_1 | hold_rising | median 18.4 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__dlxtn_1 | setup_rising | median 19.2 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__sdfxtp_1 | hold_rising | median 15.1 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__sdfxtp_1 | min_pulse_width | its unseen-point check misses (16.69 ps, 8.72 percent, at 0.1525 ns, after a point at 0.185 ns was added for a miss of 17.44 ps there); median 11.0 percent against the kit, bound 10 |
| sky130_fd_sc_hdll__sdfxtp_1 | setup_rising | median 12.9 percent against the kit, bound 10 |
