import math
from types import SimpleNamespace
from pathlib import Path

import pytest

from uvtau import characterise, cli, kit, ngspice, pairs, settling, tau

ROOT = Path(__file__).resolve().parents[1]


def one_error(capsys, argv: list[str]) -> str:
    assert cli.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith("uvtau: ")
    return lines[0]


@pytest.fixture(autouse=True)
def in_project(monkeypatch):
    monkeypatch.chdir(ROOT)


def replaced(tmp_path, header: str, table: str) -> Path:
    """The project's configuration with the cells table under header replaced by table."""
    text = (ROOT / "uvtau.toml").read_text()
    start = text.index(header)
    end = text.index("\n]\n", text.index("extracted = [", start)) + 3
    config = tmp_path / "nokit.toml"
    config.write_text(f"{text[:start]}{text[end:]}\n{table}\n")
    return config


@pytest.mark.parametrize("argv", [
    ["run", "--cells", "nokit_x"],
    ["run", "--cells", "sky130_fd_sc_hd__dfxtp_1", "nokit_x"],
    ["check", "--cell", "nokit_x", "--timing-type", "setup_rising"],
])
def test_unknown_cell(capsys, argv):
    assert "nokit_x" in one_error(capsys, argv)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__nokit_x", "nokit__dfxtp_1"])
def test_unknown_kind_or_library(capsys, cell):
    assert cell in one_error(capsys, ["run", "--cells", cell])
    assert cell in one_error(capsys, ["check", "--cell", cell, "--timing-type", "setup_rising"])


def test_missing_config(capsys, tmp_path):
    missing = tmp_path / "nokit.toml"
    assert str(missing) in one_error(capsys, ["--config", str(missing), "run", "--cells",
                                              "sky130_fd_sc_hd__dfxtp_1"])


def no_run(*arguments, **options):
    pytest.fail("uvtau run simulated despite a garbled configuration")


@pytest.mark.parametrize("entry, named", [
    ('cell = "nokit_x"\nreason = "nokit reason"', "nokit_x"),
    ('cell = "sky130_fd_sc_hd__dfxtp_1"\ntiming_type = "recovery_rising"\n'
     'reason = "nokit reason"', "recovery_rising"),
    ('cell = "sky130_fd_sc_hd__dfxtp_1"\nreason = ""', "leave_out"),
])
def test_garbled_leave_out(capsys, monkeypatch, tmp_path, entry, named):
    monkeypatch.setattr(cli, "characterise", no_run)
    config = tmp_path / "nokit.toml"
    config.write_text(f"{(ROOT / 'uvtau.toml').read_text()}\n[[leave_out]]\n{entry}\n")
    assert named in one_error(capsys, ["--config", str(config), "run", "--cells",
                                       "sky130_fd_sc_hd__dfxtp_1"])


@pytest.mark.parametrize("copy", [["--sample", "lib"], ["--reports", "reports"]])
def test_probe_never_copied(capsys, monkeypatch, copy):
    monkeypatch.setattr(cli, "characterise", no_run)
    assert "probe" in one_error(capsys, ["run", "--probe", *copy])


def test_probe_searches_every_part(monkeypatch):
    seen = {}

    def record(cfg, cells, corner, view, jobs, pass_fail, leave_out, probe, release=False,
               sweep=True):
        seen[view] = dict(leave_out=leave_out, probe=probe, sweep=sweep)
        return {}

    monkeypatch.setattr(cli, "characterise", record)
    assert cli.main(["run", "--probe"]) == 0
    every = {"leave_out": {}, "probe": True, "sweep": ["sky130_fd_sc_hd__dfxtp_1"]}
    assert seen == {"plain": every, "extracted": every}

    assert cli.main(["run"]) == 0
    assert seen["plain"]["probe"] is False and seen["plain"]["leave_out"]

    # the embedded default leaves out the parts of [[run.leave_out]] too, and a run of named
    # cells or the release does not
    cfg = kit.load_config(ROOT / "uvtau.toml")
    default = set(characterise.left_out(cfg, "plain", "run.leave_out"))
    assert default and default <= set(seen["plain"]["leave_out"])
    for argv in (["run", "--cells", "sky130_fd_sc_hdll__dlxtn_1"], ["run", "--release"]):
        assert cli.main(argv) == 0
        assert not default & set(seen["plain"]["leave_out"]), argv
        assert set(characterise.left_out(cfg, "plain")) <= set(seen["plain"]["leave_out"])

    assert cli.main(["run", "--no-sweeps"]) == 0
    assert seen["plain"]["sweep"] == [] and seen["extracted"]["sweep"] == []


def record_sweeps(monkeypatch) -> dict:
    seen = {}

    def record(cfg, cells, corner, view, jobs, pass_fail, leave_out, probe, release=False,
               sweep=()):
        seen[view] = sweep
        return {}

    monkeypatch.setattr(cli, "characterise", record)
    return seen


DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hdll__dfrtp_4"
RELEASE = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfstp_2",
           "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hdll__dfrtp_4",
           "sky130_fd_sc_hdll__dfstp_2", "sky130_fd_sc_hdll__sdfxtp_1",
           "sky130_fd_sc_hdll__dlxtn_1"]


@pytest.mark.parametrize("argv, swept", [
    ([], {"plain": [DFXTP], "extracted": [DFXTP]}),
    (["--view", "extracted"], {"extracted": [DFXTP]}),
    (["--cells", DFRTP, DFXTP], {"plain": [DFRTP, DFXTP]}),
    (["--release"], {"plain": RELEASE, "extracted": RELEASE}),
    (["--release", "--no-sweeps"], {"plain": [], "extracted": []}),
    (["--cells", DFRTP, "--no-sweeps"], {"plain": []}),
])
def test_sweep_selection(monkeypatch, argv, swept):
    seen = record_sweeps(monkeypatch)
    assert cli.main(["run", *argv]) == 0
    assert seen == swept


def with_sweep(tmp_path, line: str) -> Path:
    text = (ROOT / "uvtau.toml").read_text()
    default = 'sweep = ["sky130_fd_sc_hd__dfxtp_1"]\n'
    assert text.count(default) == 1
    config = tmp_path / "nokit.toml"
    config.write_text(text.replace(default, line))
    return config


def test_sweep_in_one_view(monkeypatch, tmp_path):
    seen = record_sweeps(monkeypatch)
    config = with_sweep(tmp_path, f'sweep = ["{DFRTP}"]\n')
    assert cli.main(["--config", str(config), "run"]) == 0
    assert seen == {"plain": [DFRTP], "extracted": []}


@pytest.mark.parametrize("line, named", [
    ('sweep = ["sky130_fd_sc_hdll__dfstp_2"]\n', "sky130_fd_sc_hdll__dfstp_2 is not among"),
    ('sweep = ["sky130_fd_sc_hd__dfxtp_1", "nokit_x"]\n', "nokit_x is not among"),
    ('sweep = "sky130_fd_sc_hd__dfxtp_1"\n', "run.sweep"),
    ("", "run.sweep"),
])
def test_sweep_refused(capsys, monkeypatch, tmp_path, line, named):
    monkeypatch.setattr(cli, "characterise", no_run)
    config = with_sweep(tmp_path, line)
    assert named in one_error(capsys, ["--config", str(config), "run"])


@pytest.mark.parametrize("argv, named", [
    (["--view", "nokit"], "no view nokit"),
    (["--view", "nokit", "--cells", "sky130_fd_sc_hd__dfxtp_1"], "no view nokit"),
])
def test_run_unknown_view(capsys, monkeypatch, argv, named):
    monkeypatch.setattr(cli, "characterise", no_run)
    assert named in one_error(capsys, ["run", *argv])


def test_run_cells_by_view():
    cfg = kit.load_config(ROOT / "uvtau.toml")
    assert cli.run_cells(cfg, None, "extracted") == {"extracted": ["sky130_fd_sc_hd__dfxtp_1"]}
    assert cli.run_cells(cfg, ["sky130_fd_sc_hdll__dfrtp_4"], "extracted") == {
        "extracted": ["sky130_fd_sc_hdll__dfrtp_4"]}
    assert cli.run_cells(cfg, ["sky130_fd_sc_hdll__dfrtp_4"], None) == {
        "plain": ["sky130_fd_sc_hdll__dfrtp_4"]}


@pytest.mark.parametrize("table, named", [
    ('[run]\ncells = ["sky130_fd_sc_hd__dfxtp_1"]', "run.cells"),
    ("[run]\n[run.cells]\nnokit = []", "run.cells.nokit"),
    ('[run]\n[run.cells]\nplain = "sky130_fd_sc_hd__dfxtp_1"', "run.cells.plain"),
    ("[run]\ncorner = \"tt\"", "run.cells"),
])
def test_garbled_run_table(capsys, monkeypatch, tmp_path, table, named):
    monkeypatch.setattr(cli, "characterise", no_run)
    config = replaced(tmp_path, "[run]\n", table)
    assert named in one_error(capsys, ["--config", str(config), "run"])


# uvtau tau

def test_tau_cells_by_view():
    cfg = kit.load_config(ROOT / "uvtau.toml")
    assert cli.tau_cells(cfg, None, None) == {
        "plain": ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hdll__dfrtp_4"],
        "extracted": ["sky130_fd_sc_hd__dfxtp_1"]}
    assert cli.tau_cells(cfg, None, "extracted") == {"extracted": ["sky130_fd_sc_hd__dfxtp_1"]}
    assert cli.tau_cells(cfg, ["sky130_fd_sc_hdll__dlxtn_1"], None) == {
        "plain": ["sky130_fd_sc_hdll__dlxtn_1"]}


@pytest.mark.parametrize("table, named", [
    ("", "[tau.cells]"),
    ("[tau.cells]\nnokit = []", "tau.cells.nokit"),
    ('[tau.cells]\nplain = "sky130_fd_sc_hd__dfxtp_1"', "tau.cells.plain"),
])
def test_garbled_tau_table(capsys, monkeypatch, tmp_path, table, named):
    monkeypatch.setattr(tau, "measure", lambda *args: pytest.fail("a deck was run"))
    config = replaced(tmp_path, "[tau.cells]\n", table)
    assert named in one_error(capsys, ["--config", str(config), "tau"])


def test_tau_unknown_cell(capsys):
    assert "nokit_x" in one_error(capsys, ["tau", "--cells", "nokit_x"])


def fitted(playback_error: float, residual: float = 0.0) -> tau.Result:
    """A result of hd dfxtp_1's master pair whose playback misses by the error given."""
    offsets = [10 ** (-13 - step / 2) for step in range(11)]
    wobble = [residual * (-1) ** step for step in range(11)]
    times = [-1.1e-9 - 45e-12 * math.log(offset) + extra
             for offset, extra in zip(offsets, wobble)]
    side = tau.fit_side(offsets, times)
    fit = tau.Fit(side, side, 70e-12)
    measured = tau.settling_time(side, 10 ** -15.25) + playback_error
    played = tau.playback(fit, {"early": [(10 ** -15.25, measured)],
                                "late": [(10 ** -15.25, measured)]})
    where = "sky130_fd_sc_hd__dfxtp_1 plain master pair"
    measured_figures = settling.Settling(30e-12, 29.5e-12, 7.45e-21, {}, {}, [70e-12])
    return tau.Result("sky130_fd_sc_hd__dfxtp_1", "plain", "tt", pairs.Pair(
        "master", ("a", "b"), 1), measured_figures, fit, played, tau.fit_misses(fit, where),
        tau.playback_misses(played, where), small_signal=SimpleNamespace(tau=40e-12))


@pytest.mark.parametrize("error, residual, status", [
    (0.0, 0.0, 0),
    (40e-12, 0.0, 1),
    (0.0, 2.5e-12, 0),
])
def test_tau_exit_status(capsys, monkeypatch, tmp_path, error, residual, status):
    monkeypatch.setattr(tau, "measure",
                        lambda *args: tau.Run({"plain": [fitted(error, residual)]}, None))
    monkeypatch.setattr(tau, "write_reports", lambda *args, **keywords: ())
    monkeypatch.setattr(ngspice, "transients", lambda decks: 74 * len(decks))
    assert cli.main(["tau", "--cells", "sky130_fd_sc_hd__dfxtp_1"]) == status
    out, _ = capsys.readouterr()
    assert ("tau playback MISS: sky130_fd_sc_hd__dfxtp_1 plain master pair" in out) == bool(error)
    assert ("tau fit MISS: sky130_fd_sc_hd__dfxtp_1 plain master pair" in out) == bool(residual)


@pytest.mark.parametrize("misses, status", [([], 0), (["tau playback MISS: across"], 1)])
def test_tau_edge_exit_status(capsys, monkeypatch, misses, status):
    offset = settling.EDGE_OFFSETS[0]
    played = [tau.Playback("across the opening edge", offset, 700e-12, 690e-12)]
    crossing = tau.EdgeResult("sky130_fd_sc_hd__dfxtp_1", "plain", None, played, misses)
    monkeypatch.setattr(tau, "measure",
                        lambda *args: tau.Run({"plain": [fitted(0.0)]}, crossing))
    monkeypatch.setattr(tau, "write_reports", lambda *args, **keywords: ())
    monkeypatch.setattr(ngspice, "transients", lambda decks: 74 * len(decks))
    assert cli.main(["tau", "--cells", "sky130_fd_sc_hd__dfxtp_1"]) == status
    out, _ = capsys.readouterr()
    assert "sky130_fd_sc_hd__dfxtp_1 plain across the opening edge: worst playback 10.00 ps" in out


def test_tau_plan_of_the_default():
    cfg = kit.load_config(ROOT / "uvtau.toml")
    arguments = SimpleNamespace(release=False, cells=None, view=None)
    by_view, slaves, edge = cli.tau_plan(cfg, arguments)
    assert slaves == {"plain": ["sky130_fd_sc_hd__dfxtp_1"]}
    assert edge == ("sky130_fd_sc_hd__dfxtp_1", "plain")
    # the extracted view alone fits no slave, so nothing crosses the edge
    arguments.view = "extracted"
    assert cli.tau_plan(cfg, arguments)[1:] == ({}, None)
    arguments.view, arguments.cells = None, ["sky130_fd_sc_hd__dfxtp_1"]
    assert cli.tau_plan(cfg, arguments)[1:] == ({}, None)


def test_tau_plan_of_the_release():
    cfg = kit.load_config(ROOT / "uvtau.toml")
    arguments = SimpleNamespace(release=True, cells=None, view=None)
    by_view, slaves, edge = cli.tau_plan(cfg, arguments)
    assert set(by_view) == {"plain", "extracted"} and len(by_view["plain"]) == 9
    # every flip-flop's slave, never the latches'
    assert len(slaves["extracted"]) == 7
    assert not any("dlxtn" in cell for cell in slaves["plain"])
    arguments.cells = ["sky130_fd_sc_hd__dfxtp_1"]
    with pytest.raises(kit.KitError, match="no --cells or --view"):
        cli.tau_plan(cfg, arguments)


@pytest.mark.parametrize("old, new", [
    ('[tau.edge]\ncell = "sky130_fd_sc_hd__dfxtp_1"\nview = "plain"',
     '[tau.edge]\ncell = "sky130_fd_sc_hd__dfxtp_1"\nview = "nokit"'),
    ('[tau.edge]\ncell = "sky130_fd_sc_hd__dfxtp_1"\n', '[tau.edge]\n'),
    ('[tau.slaves]\nplain = ["sky130_fd_sc_hd__dfxtp_1"]',
     '[tau.slaves]\nplain = "sky130_fd_sc_hd__dfxtp_1"'),
])
def test_garbled_tau_plan(capsys, monkeypatch, tmp_path, old, new):
    monkeypatch.setattr(tau, "measure", lambda *args: pytest.fail("a deck was run"))
    text = (ROOT / "uvtau.toml").read_text()
    assert old in text
    config = tmp_path / "nokit.toml"
    config.write_text(text.replace(old, new))
    assert "tau." in one_error(capsys, ["--config", str(config), "tau"])


def test_tau_deck_that_fails(capsys, monkeypatch):
    def broken(*args):
        raise ngspice.RunError("tau sky130_fd_sc_hd__dfxtp_1 tt plain master: ngspice exited 1")
    monkeypatch.setattr(tau, "measure", broken)
    assert cli.main(["tau", "--cells", "sky130_fd_sc_hd__dfxtp_1"]) == 1
    _, err = capsys.readouterr()
    assert "did not run" in err and "ngspice exited 1" in err
