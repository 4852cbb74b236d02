# uvtau

uvtau characterises how close to the clock a flip-flop or latch of the SkyWater sky130 kit can be driven, and how fast it escapes metastability. It simulates the kit's transistor netlists of the sky130_fd_sc_hd and sky130_fd_sc_hdll libraries in ngspice and writes Liberty that OpenSTA and Yosys read. Every number in its output comes from its own ngspice runs. uvtau reads the kit's shipped Liberty only for its header, cell names, table indices and `violation_delay_degrade_pct`, and signoff compares the written tables with the kit's. The present build covers two netlist views at tt: the plain view, the kit's own netlists, and the extracted view, the kit's layout of each cell extracted by Magic (capacitance only, with junction areas), which `signoff extract` writes. The kit's tables describe the extracted layout, so the two views are held to different medians against them (25 percent plain, 10 percent extracted), and `reports/kit_gap.md` sets them side by side. For every cell it writes the delay and transition tables, the pin capacitance, and the setup, hold, recovery, removal and minimum pulse width tables that pass uvtau's own checks and keep each library's constraint median within its view's bound against the kit. A Liberty constraint has no `when`, so each point is searched in the starting histories that the cell meets in use (after a full clock cycle on the held value, recovery and removal also with the clock cycling while the pin is held, the latch's setup and hold also after standing transparent since the operating point, and from the dc operating point), on sdfxtp_1 also with the unselected data input at both levels and SCE's hold with SCE moving, and the largest value is written. The release library (`lib/release/<library>/<view>/`) holds all nine cells in both views (five hd, and four hdll, which has no dfxtp_1), and the CI sample (`lib/`) holds hd dfxtp_1, hdll dfrtp_4 and hdll dlxtn_1 in the plain view and hd dfxtp_1 in the extracted view. The parts that miss the kit median or their own checks are left out and stand in `signoff/pending` with their errors, and every written Liberty file names the parts that it leaves out in its first comment, because OpenSTA reports nothing for a missing constraint. `uvtau tau` fits tau of each storage pair by its settling time (the master and slave pairs of a flip-flop, the latch's own pair), plays the fit back in ngspice at offsets that it never saw, sets beside it the small-signal estimate from each stage's g_m, g_o and the nodes' capacitances at the metastable point, plays the model back across the clock edge that opens the master again, and writes the MTBF constants in the paper's form and the usual form with the clock's high and low times each at its own tau. `reports/tau.md` gives every pair of the release in both views, each hdll cell beside its hd twin. For D at the smallest slews, `uvtau run` also plots clock to Q against the data-to-clock offset and, on the flip-flops, the setup-hold trade-off, on hd dfxtp_1 in the CI sample and on every cell in the release. Everything else of the specification stands in `signoff/pending` until it is built.

The reference manual and the project's design review table are under `doc/`.

## Machine

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reads the written Liberty |
| Yosys | reads the written Liberty |
| sky130 kit at `$PDK_ROOT` | `sky130A` (device models, hd library) and `sky130_fd_sc_hdll` |
| `signoff` | judges the written Liberty |
| Python 3.11, make | the virtual environment and the commands below |

The Python packages (numpy, scipy, pandas, matplotlib, joblib, liberty-parser and pytest) come from PyPI. `make` installs them into `build/venv`.

## Commands

| command | what it does |
|---|---|
| `make netlists` | creates `build/venv` with the Python packages, then writes the converted hdll netlists under `build/netlists/` and, with `signoff extract`, the extracted netlist `build/extracted/<cell>.spice` of every cell that a signoff configuration simulates with `parasitics = "c"` (seconds, no simulation) |
| `make run` | `make netlists`, then runs `uvtau run` and `uvtau tau`. The first characterises the embedded default (the corner of `[run]` and the cells of each view in `[run.cells]` in `uvtau.toml`) and writes `build/lib/<library>/<view>/<corner>.lib`, the pass-fail report `build/reports/pass_fail_<view>_<corner>.md`, and the clock-to-Q curve and setup-hold trade-off of each cell named by `sweep` in `[run]` (hd dfxtp_1, in both views) as `build/reports/clock_to_q_<cell>_<view>_<corner>` and `tradeoff_<cell>_<view>_<corner>` (`.csv` and `.png`). The second fits the first pairs of `[tau.cells]` (hd dfxtp_1 in both views, hdll dfrtp_4 in the plain view), the slave pair of hd dfxtp_1 in the plain view, and the playback across the opening edge, and writes `build/reports/tau_<view>_<corner>.md` and `.csv` |
| `make test` | the same set-up, then runs pytest |
| `make sample` | as `make run`, and copies the written Liberty over the committed sample under `lib/` and the pass-fail report into `reports/` |
| `make release` | characterises every cell of `[release]` in `uvtau.toml` in both views with pass-fail at every constraint point, writes `build/release/<library>/<view>/<corner>.lib` and `build/release/reports/`, and copies them to the committed release library `lib/release/<library>/<view>/<corner>.lib` and to `reports/release/`, then fits tau of every pair of those cells in both views into `reports/tau.md`; not timed from an empty run cache since every point is searched in its starting histories (the release of 2026-12-20, with the dc sequence alone, took 65 minutes on five cores for both views' Liberty and counted 62,054 and 46,111 transients in the plain and extracted views, where the committed one of 2026-12-21 counts 111,905 and 135,984), and 20 minutes on three cores for tau |
| `build/venv/bin/uvtau check --cell CELL --timing-type TYPE` | searches one constraint point by both methods and runs its own checks there, as signoff's fault entries do |
| `signoff run signoff/hd.toml` | judges the hd Liberty, with the 1 percent push-out fault and the tau fit's log10 fault (the plain view's one run of each); its Liberty holds no constraint, so it has no constraint goal |
| `signoff run signoff/hdll.toml` | judges the hdll Liberty, with the constraints' kit median goal |
| `signoff run signoff/hd_release.toml` | judges the committed hd release library, with the constraints' kit median goal (`-D libdir=build/release` judges a fresh `make release` before it is copied) |
| `signoff run signoff/hdll_release.toml` | the same for the hdll release library, on the netlists that `uvtau netlists` writes |
| `signoff run signoff/hd_extracted.toml` | judges the extracted view of the CI sample (hd dfxtp_1) on the netlist that `signoff extract` wrote, with the push-out and log10 faults (the extracted view's one run of each) |
| `signoff run signoff/hd_extracted_release.toml` | judges the committed extracted hd release library, with the constraints' kit median goal at 10 percent |
| `signoff run signoff/hdll_extracted_release.toml` | the same for the extracted hdll release library |
| `.ci/run` | the CI entry, which installs, writes the netlists and tests, characterises the sample afresh, and runs every signoff configuration, printing each step's time |

On a fresh machine:

```
make test
make run
signoff run signoff/hd.toml
signoff run signoff/hdll.toml
signoff run signoff/hd_extracted.toml
signoff run signoff/hd_release.toml
signoff run signoff/hdll_release.toml
signoff run signoff/hd_extracted_release.toml
signoff run signoff/hdll_extracted_release.toml
```

The CI sample and the release library are separate files. signoff holds the committed sample equal to a fresh build, while the release library is judged as committed, because no CI run rebuilds all nine cells. hdll has no dfxtp_1, so the release holds five hd cells and four hdll cells in each view. The release library was last rebuilt in both views on 2026-12-21 with the decks of dcc3f8f, every point in its starting histories, on a fresh machine with an empty run cache. `uvtau run --release` first ran both views side by side with the decks of 5a8b916 for about 45 minutes (`--view extracted --jobs 5` and `--view plain --jobs 3`), beside the CI sample and `uvtau run --cells` of the latches, and was then stopped. Both views were then run again with the decks of dcc3f8f from that cache, side by side on the eight cores with `--jobs 8` each: the plain view's Liberty in 2336 s of wall time (111,905 transients in 1,253 decks, 474 of them from the cache) and the extracted view's in 3710 s (135,984 transients in 1,291 decks, 98 from the cache), each with its sweeps after it. Every own check passed in both views (3,052 and 3,566 constraint points checked at their written values, none missed). The parts that `[[leave_out]]` names are not searched by a release, and they were not probed again in the starting histories: their medians and errors on the pending list are those of the probe of 2026-12-20, which searched the dc sequence alone, from the run cache of that day: 945 new decks (97,747 transients) in 1 hour 26 minutes on three cores for the plain view, and 1,192 new decks (121,905 transients) in 1 hour 21 minutes on five cores for the extracted view. The tau decks of every pair of the release (`uvtau tau --release`, 65 decks with 2,376 transients) ran on three cores in two starts, the first of which stopped after about 14 minutes on a slave deck whose 3 ns window was too short, and the second in 370 s with 51 decks from the first's cache; `reports/tau.md` was then written from the cache at the final commit.

The extracted view is each cell's layout from the kit, extracted by Magic through `signoff extract` (capacitance only, with junction areas); `make netlists` writes all nine in about 7 s. Its delays and slews lie 5.4 percent (hd) and 5.8 percent (hdll) from the kit's tables at the median, against 19.6 and 24.6 percent for the plain view, and its written constraints 9.0 and 8.2 percent in the release of 2026-12-21 (signoff 1.6c, `--only reference,goals`), within the specification's 10 percent for the extracted view after 12 hd and 10 hdll parts are left out (`signoff/pending`; `reports/kit_gap.md` holds the probe of 2026-12-20). The plain view's written constraints pool at 21.7 and 23.1 percent, within 25.

A signoff run takes minutes, and its report is written to `build/signoff/<name>/`. Only a last line of `SIGNOFF PASS` is signed off. `signoff` is a tool that the project needs and does not ship.

## Subcommands

The `uvtau` command is installed in `build/venv/bin`. Every subcommand reads `uvtau.toml` (another file with `--config`).

| subcommand | what it does |
|---|---|
| `uvtau twins` | prints each base name with the libraries that hold it, and names a missing twin |
| `uvtau run` | characterises cells, writes one Liberty file a library and view, the pass-fail report and the sweeps of D (`--release` for every cell of `[release]` in each of its views under `build/release`, `--cells` for cells of one view, `--corner`, `--view` for one view, `plain` or `extracted`, `--jobs`, `--pass-fail first` or `all`, `--sample FOLDER`, `--reports FOLDER`, `--no-sweeps`, which skips the sweeps that otherwise run on the cells of `sweep` in `[run]`, or on every cell with `--cells` or `--release`, and `--probe`, which writes every part, those left out and those that missed their own checks, under `build/probe` to be measured against the kit) |
| `uvtau netlists` | writes the ngspice netlist `build/netlists/<cell>.sp` of every cell that a signoff configuration names (every `signoff/*.toml` but the limits files, or the files given), and the file of each `netlist` key, without simulating, and runs `signoff extract` for the cells of every configuration with `parasitics = "c"` |
| `uvtau check` | searches one point of one constraint table by both methods, or with `--timing-type min_pulse_width` one slew of every pulse width of the cell, and prints the verdicts of its own checks (`--cell`, `--timing-type`, `--pin`, `--edge`, `--point ROW COLUMN`, `--corner`, `--view`, `--jobs`) |
| `uvtau tau` | fits tau of each cell's master pair (the latch's own pair on a latch) by its settling time, plays the fit back in ngspice, and writes the figures and MTBF to `build/reports/tau_<view>_<corner>.md` and `.csv` (`--cells` for cells of one view, `--view`, `--corner`, `--jobs`, and `--reports FOLDER`, which also writes `tau.md` of every view run there) |
| `uvtau report --run NAME` | writes `reports/kit_gap.md` from signoff's reference figures for delays and constraints in both views, side by side, citing the run that made them (`--libdir probe` after a probe) |

`uvtau run` and `uvtau check` exit with 1 when an own check misses (unseen points of a delay, constraint or pulse-width table, or a constraint or pulse-width check at its written value), and with 2 on a kit or configuration error, such as a cell name that no library holds. `uvtau run` still writes the Liberty without the parts that missed. `uvtau tau` exits with 1 when a playback misses or a tau deck does not run, and prints a fit that misses its residual or slope bound, which then stands on `signoff/pending`.

## CI

`.ci/run` installs what it uses, writes the netlists and runs pytest with an empty `HOME` (`make test`), characterises the CI sample afresh in both views, fits tau of its master pairs and of hd dfxtp_1's slave pair with their small-signal estimates and the playback across the opening edge, prints `signoff/pending` and runs `signoff run` on every configuration. Pinned to two cores (`taskset -c 0,1`) on a clean clone of 14b6707 on 2026-12-21, with nothing else running, it took 1250 s (20.8 minutes): `make test` 318 s, the CI sample 690 s plain and 68 s extracted, tau 88 s and signoff 86 s. The same run of 5a8b916 took 1108 s right after it. Earlier that day the same code (cdba791) had taken 2633 s (43.9 minutes) on a host 2.4 times slower, where this commit would be over the 35-minute budget, which `signoff/pending` keeps as `uvtau:ci:step2_cost`. Since every point is searched in its starting histories, the CI sample searches one constraint part of each kind (hdll dfrtp_4's hold and removal, hdll dlxtn_1's setup and GATE_N pulse width) and leaves the rest of its cells' constraints to the release library. The reference manual's CI section gives every step, and the cost of the plain CI sample at 0760875 beside that of e65b431, kind by kind.

## Pending list

`signoff/pending` is the one list of figures not met and parts not built. CI prints it and fails when an accuracy gate (kit median, unseen points, timed paths) stands on it. No release is cut while it holds a row.
