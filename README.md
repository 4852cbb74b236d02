# uvtau

uvtau characterises how close to the clock a flip-flop or latch of the SkyWater sky130 kit can be driven, and how fast it escapes metastability. It simulates the kit's transistor netlists of the sky130_fd_sc_hd and sky130_fd_sc_hdll libraries in ngspice and writes Liberty that OpenSTA and Yosys read. Every number in its output comes from its own ngspice runs. uvtau reads the kit's shipped Liberty only for its header, cell names and table indices, and signoff compares the written tables with the kit's. The present build writes the delay and transition tables and the pin capacitance of the first cells at tt. Everything else of the specification stands in `signoff/pending` until it is built.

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
| `make run` | creates `build/venv` with the Python packages, then characterises the embedded default (the cells and corner of `[run]` in `uvtau.toml`) and writes `build/lib/<library>/<view>/<corner>.lib` |
| `make test` | the same set-up, then runs pytest |
| `make sample` | as `make run`, and copies the written Liberty over the committed sample under `lib/` |
| `signoff run signoff/hd.toml` | judges the hd Liberty |
| `signoff run signoff/hdll.toml` | judges the hdll Liberty |
| `.ci/run` | the CI entry, which installs, tests, characterises afresh and runs both signoff configurations |

On a fresh machine:

```
make test
make run
signoff run signoff/hd.toml
signoff run signoff/hdll.toml
```

A signoff run takes minutes, and its report is written to `build/signoff/<name>/`. Only a last line of `SIGNOFF PASS` is signed off. `signoff` is a tool that the project needs and does not ship.

## Subcommands

The `uvtau` command is installed in `build/venv/bin`. Every subcommand reads `uvtau.toml` (another file with `--config`).

| subcommand | what it does |
|---|---|
| `uvtau twins` | prints each base name with the libraries that hold it, and names a missing twin |
| `uvtau run` | characterises cells and writes one Liberty file a library (`--cells`, `--corner`, `--view`, `--jobs`, `--sample FOLDER`) |
| `uvtau report --run NAME` | writes `reports/kit_gap.md` from signoff's reference figures, citing the run that made them |

`uvtau run` exits with 1 when the unseen-point check misses, and with 2 on a kit or configuration error.

## Pending list

`signoff/pending` is the one list of figures not met and parts not built. CI prints it and fails when an accuracy gate (kit median, unseen points, timed paths) stands on it. No release is cut while it holds a row.
