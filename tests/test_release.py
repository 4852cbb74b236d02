import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from uvtau import characterise, cli, kit, ngspice
from uvtau.cells import library_of
from uvtau.characterise import (first_comment, left_out_list, library_path, report_path,
                                run_cost)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "uvtau.toml"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
RELEASE_CELLS = [f"{HD}__{base}" for base in ("dfxtp_1", "dfrtp_4", "dfstp_2", "sdfxtp_1",
                                              "dlxtn_1")]
RELEASE_CELLS += [f"{HDLL}__{base}" for base in ("dfrtp_4", "dfstp_2", "sdfxtp_1", "dlxtn_1")]
TRANSIENT = "Initial Transient Solution\n--------------------------\n"


@pytest.fixture(autouse=True)
def in_project(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(CONFIG)


def one_error(capsys, argv: list[str]) -> str:
    assert cli.main(argv) == 2
    out, err = capsys.readouterr()
    assert "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith("uvtau: ")
    return lines[0]


def no_run(*arguments, **options):
    pytest.fail("uvtau run simulated despite a refused release")


def without_release(text: str) -> str:
    stripped = re.sub(r"^\[release\]\n.*?^\]\n", "", text, flags=re.M | re.S)
    assert "[release]" not in stripped and stripped.count("cells = [") == text.count("cells = [") - 1
    return stripped


# release run

def test_release_table():
    with open(CONFIG, "rb") as handle:
        release = tomllib.load(handle)["release"]
    assert release["cells"] == RELEASE_CELLS
    assert release["pass_fail"] == "all"
    assert f"{HDLL}__dfxtp_1" not in release["cells"]


def test_release_runs_the_table(capsys, monkeypatch):
    seen = {}

    def record(cfg, cells, corner, view, jobs, pass_fail, leave_out, probe, release=False,
               sweep=True):
        seen[view] = dict(cells=cells, corner=corner, pass_fail=pass_fail, probe=probe,
                          release=release)
        return {}

    # every cell in both views
    monkeypatch.setattr(cli, "characterise", record)
    assert cli.main(["run", "--release"]) == 0
    every = {"cells": RELEASE_CELLS, "corner": "tt", "pass_fail": "all", "probe": False,
             "release": True}
    assert seen == {"plain": every, "extracted": every}

    # --view narrows the release to one view
    seen.clear()
    assert cli.main(["run", "--release", "--view", "extracted"]) == 0
    assert seen == {"extracted": every}

    # the CI sample: three cells plain, hd dfxtp_1 extracted
    seen.clear()
    assert cli.main(["run"]) == 0
    assert seen["plain"]["release"] is False and seen["plain"]["pass_fail"] == "first"
    assert len(seen["plain"]["cells"]) == 3
    assert seen["extracted"]["cells"] == [f"{HD}__dfxtp_1"]


def test_release_view_unknown(capsys, monkeypatch):
    monkeypatch.setattr(cli, "characterise", no_run)
    assert "nokit" in one_error(capsys, ["run", "--release", "--view", "nokit"])


@pytest.mark.parametrize("argv, named", [
    (["--cells", f"{HD}__dfxtp_1"], "--cells"),
    (["--probe"], "--probe"),
    (["--pass-fail", "first"], "--pass-fail"),
    (["--sample", "lib"], "lib"),
    (["--sample", "lib/"], "lib"),
    (["--reports", "reports"], "reports"),
])
def test_release_refuses(capsys, monkeypatch, argv, named):
    monkeypatch.setattr(cli, "characterise", no_run)
    assert named in one_error(capsys, ["run", "--release", *argv])


@pytest.mark.parametrize("argv", [["--sample", "lib/release"], ["--reports", "reports/release"],
                                  ["--sample", "./lib/release/"]])
def test_only_a_release_is_copied_into_release(capsys, monkeypatch, argv):
    monkeypatch.setattr(cli, "characterise", no_run)
    assert "release" in one_error(capsys, ["run", *argv])


def test_missing_release_table(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(cli, "characterise", no_run)
    config = tmp_path / "nokit.toml"
    config.write_text(without_release(CONFIG.read_text()))
    assert "[release]" in one_error(capsys, ["--config", str(config), "run", "--release"])

    # the CI sample needs no [release] table
    monkeypatch.setattr(cli, "characterise", lambda *arguments, **options: {})
    assert cli.main(["--config", str(config), "run"]) == 0


@pytest.mark.parametrize("table, named", [
    (f'[release]\ncells = "{HD}__dfxtp_1"', "release.cells"),
    ("[release]\ncells = []", "release.cells"),
    ("[release]\ncorner = \"tt\"", "release.cells"),
    (f'[release]\ncells = ["{HD}__dfxtp_1", "{HD}__dfxtp_1"]', "twice"),
    (f'[release]\npass_fail = 1\ncells = ["{HD}__dfxtp_1"]', "release.pass_fail"),
    ('[release]\nviews = ["plain"]\ncells = ["nokit__dfxtp_1"]', "nokit__dfxtp_1"),
    (f'[release]\nviews = ["plain"]\ncells = ["{HD}__nokit_1"]', f"{HD}__nokit_1"),
    (f'[release]\ncells = ["{HD}__dfxtp_1"]', "release.views"),
    (f'[release]\nviews = []\ncells = ["{HD}__dfxtp_1"]', "release.views"),
    (f'[release]\nviews = "plain"\ncells = ["{HD}__dfxtp_1"]', "release.views"),
    (f'[release]\nviews = ["nokit"]\ncells = ["{HD}__dfxtp_1"]', "release.views"),
    (f'[release]\nviews = ["plain", "plain"]\ncells = ["{HD}__dfxtp_1"]', "release.views"),
])
def test_garbled_release_table(capsys, monkeypatch, tmp_path, table, named):
    monkeypatch.setattr(cli, "characterise", no_run)
    config = tmp_path / "nokit.toml"
    config.write_text(f"{without_release(CONFIG.read_text())}\n{table}\n")
    assert named in one_error(capsys, ["--config", str(config), "run", "--release"])


def test_release_not_a_table(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(cli, "characterise", no_run)
    config = tmp_path / "nokit.toml"
    config.write_text(f'release = "nokit"\n{without_release(CONFIG.read_text())}')
    assert "[release]" in one_error(capsys, ["--config", str(config), "run", "--release"])


def test_release_paths():
    assert library_path(HDLL, "plain", "tt", "release") == Path(
        "build/release/sky130_fd_sc_hdll/plain/tt.lib")
    assert report_path("plain", "tt", "release/reports") == Path(
        "build/release/reports/pass_fail_plain_tt.md")


def test_release_report_folder(monkeypatch, tmp_path, cfg):
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    written = characterise.characterise(cfg, [], "tt", "plain", 1, "all", {}, release=True)
    assert written == {"pass_fail": tmp_path / "release/reports/pass_fail_plain_tt.md"}
    assert "Written by `make release` (`uvtau run --release`)" in written["pass_fail"].read_text()


def make_release_arguments() -> list[str]:
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("MAKE")}
    result = subprocess.run(["make", "-n", "release"], cwd=ROOT, capture_output=True, text=True,
                            env=environment, check=True)
    lines = [line for line in result.stdout.splitlines() if "/uvtau run" in line]
    assert len(lines) == 1, result.stdout
    return lines[0].split("/uvtau ", 1)[1].split()


def test_make_release_copies(capsys, monkeypatch, tmp_path):
    arguments = make_release_arguments()
    assert "--release" in arguments

    def record(cfg, cells, corner, view, jobs, pass_fail, leave_out, probe, release=False,
               sweep=True):
        written = {library: library_path(library, view, corner, "release")
                   for library in (HD, HDLL)}
        written["pass_fail"] = report_path(view, corner, "release/reports")
        for name, path in written.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(name)
        return written

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "characterise", record)
    assert cli.main(["--config", str(CONFIG), *arguments]) == 0
    for library in (HD, HDLL):
        assert (tmp_path / "lib/release" / library / "plain/tt.lib").read_text() == library
        assert not (tmp_path / "lib" / library).exists()
    assert (tmp_path / "reports/release/pass_fail_plain_tt.md").read_text() == "pass_fail"
    assert not (tmp_path / "reports/pass_fail_plain_tt.md").exists()


# first comment

def test_release_comment():
    comment = first_comment("plain", "tt", cost=run_cost(3599.6, 8, 51234, 4321, 12))
    first = comment.splitlines()[0]
    assert first.startswith("written by `make release` (`uvtau run --release`)")
    for part in ("3600 s of wall time", "on 8 cores", "51234 transients", "its 4321 decks",
                 "12 of them taken from the cache"):
        assert part in first
    assert "*/" not in comment
    assert "cache" not in run_cost(1, 2, 3, 4, 0)


def test_sample_comment(cfg):
    # the committed CI sample names the configured leave-outs of its own cells, those of
    # the embedded default too, as a run with no miss writes them
    samples = 0
    for view, cells in cli.run_cells(cfg, None).items():
        leave_out = (characterise.left_out(cfg, view)
                     | characterise.left_out(cfg, view, "run.leave_out"))
        for library in sorted({library_of(cell) for cell in cells}):
            own = [cell for cell in cells if library_of(cell) == library]
            comment = first_comment(view, "tt", left=left_out_list(own, leave_out, {}))
            assert "release" not in comment and "wall time" not in comment
            text = (ROOT / "lib" / library / view / "tt.lib").read_text()
            assert text.startswith(f"/* {comment} */\n")
            samples += 1
    assert samples == 3
    assert "not for use" in first_comment("plain", "tt", probe=True)


# transient count

def deck_with_log(root: Path, name: str, log: str | None) -> ngspice.Deck:
    deck = ngspice.Deck(name, f"* {name}\n.end\n", [])
    if log is not None:
        folder = root / ngspice.deck_hash(deck)
        folder.mkdir(parents=True)
        (folder / "ngspice.log").write_text(log)
    return deck


def test_transients_counted(tmp_path):
    three = deck_with_log(tmp_path, "nokit three", TRANSIENT * 3)
    one = deck_with_log(tmp_path, "nokit one", "No. of Data Rows : 511\n" + TRANSIENT)
    assert ngspice.transients([three, one], tmp_path) == 4
    assert ngspice.transients([], tmp_path) == 0


@pytest.mark.parametrize("log, named", [(None, "no ngspice log"),
                                        ("No. of Data Rows : 511\n", "no transient")])
def test_transients_unreadable(tmp_path, log, named):
    deck = deck_with_log(tmp_path, "nokit deck", log)
    with pytest.raises(ngspice.RunError, match=f"nokit deck: .*{named}|nokit deck: {named}"):
        ngspice.transients([deck], tmp_path)


def test_transients_of_a_real_run(tmp_path):
    text = """* three transients of an rc in one control session
v1 a 0 pwl(0 0 1n 0 1.1n 1.8)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
let rc_count = 0
while rc_count < 3
  reset
  tran 10p 3n
  let rc_count = rc_count + 1
end
print rc_count
.endc
.end
"""
    deck = ngspice.Deck("nokit rc", text, ["rc_count"])
    assert ngspice.cached([deck], tmp_path) == 0
    assert ngspice.run(deck, tmp_path) == {"rc_count": 3.0}
    assert ngspice.cached([deck], tmp_path) == 1
    assert ngspice.transients([deck], tmp_path) == 3


# netlists for signoff

def project_copy(tmp_path: Path) -> Path:
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    return tmp_path


def netlist_files(configuration: Path) -> dict[str, list[Path]]:
    """Each cell of a configuration with a netlist key, and the files that the key names."""
    raw = tomllib.loads(configuration.read_text())
    pattern = raw.get("library", {}).get("netlist")
    if pattern is None:
        return {}
    for name, value in raw.get("vars", {}).items():
        pattern = pattern.replace(f"${name}", value)
    return {cell: [Path(pattern.replace("{cell}", cell))] for cell in raw["library"]["cells"]}


def test_netlists_of_every_configuration(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(project_copy(tmp_path))
    assert cli.main(["--config", str(CONFIG), "netlists"]) == 0

    configurations = [path for path in sorted((tmp_path / "signoff").glob("*.toml"))
                      if not path.name.endswith(".limits.toml")]
    named = {}
    for configuration in configurations:
        cells = tomllib.loads(configuration.read_text())["library"]["cells"]
        for cell in cells:
            netlist = tmp_path / "build/netlists" / f"{cell}.sp"
            assert netlist.read_text().startswith(f".subckt {cell} "), configuration.name
        named.update(netlist_files(configuration))
    assert {f"{HDLL}__{base}" for base in ("dfstp_2", "sdfxtp_1")} <= set(named)
    for cell, paths in named.items():
        for path in paths:
            assert (tmp_path / path).read_text().startswith(f".subckt {cell} ")
    out = capsys.readouterr().out
    assert "for 7 signoff configurations" in out

    # the extracted view of every cell that a configuration simulates with parasitics = "c"
    extracted = {cell for configuration in configurations
                 for cell in cli.extracted_cells(configuration,
                                                 tomllib.loads(configuration.read_text()))}
    assert len(extracted) == 9
    for cell in extracted:
        netlist = tmp_path / "build/extracted" / f"{cell}.spice"
        assert kit.extracted_subckt(netlist, cell).devices
    assert "\n9 extracted netlists\n" in out


def test_netlists_per_corner_and_cell(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    configuration = tmp_path / "nokit.toml"
    configuration.write_text(f"""kind = "models"
[vars]
folder = "build/nokit"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[library]
cells = ["{HD}__dfxtp_1"]
[[cell]]
name = "{HDLL}__dlxtn_1"
netlist = "$folder/{{corner}}/{{cell}}.sp"
""")
    assert cli.main(["--config", str(CONFIG), "netlists", str(configuration)]) == 0
    for path in ("build/netlists/sky130_fd_sc_hd__dfxtp_1.sp",
                 "build/netlists/sky130_fd_sc_hdll__dlxtn_1.sp",
                 "build/nokit/tt/sky130_fd_sc_hdll__dlxtn_1.sp",
                 "build/nokit/ss/sky130_fd_sc_hdll__dlxtn_1.sp"):
        assert (tmp_path / path).is_file(), path
    assert not (tmp_path / "build/nokit/tt/sky130_fd_sc_hd__dfxtp_1.sp").exists()


def test_netlists_without_configurations(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/hd.limits.toml").write_text('kind = "models"\n')
    assert "no signoff configuration" in one_error(capsys, ["--config", str(CONFIG), "netlists"])

    missing = tmp_path / "signoff/nokit.toml"
    assert str(missing) in one_error(capsys, ["--config", str(CONFIG), "netlists", str(missing)])
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("text, named", [
    ("[library\ncells = []", "not TOML"),
    ('kind = "models"\n', "names no cell"),
    ('[library]\ncells = "nokit"', "library.cells"),
    ('library = "nokit"', "[library]"),
    ('[[cell]]\nnetlist = "build/{cell}.sp"', "[[cell]]"),
    (f'[library]\nnetlist = "build/nokit.sp"\ncells = ["{HDLL}__dfrtp_4"]', "{cell}"),
    (f'[library]\nnetlist = "build/$nokit/{{cell}}.sp"\ncells = ["{HDLL}__dfrtp_4"]', "$nokit"),
    (f'[library]\nnetlist = "lib/{{cell}}.sp"\ncells = ["{HDLL}__dfrtp_4"]', "outside build/"),
    (f'[library]\nnetlist = "build/../{{cell}}.sp"\ncells = ["{HDLL}__dfrtp_4"]',
     "outside build/"),
    (f'[library]\nnetlist = "build/{{corner}}/{{cell}}.sp"\ncells = ["{HDLL}__dfrtp_4"]\n'
     '[[corner]]\nprocess = "tt"', "corners"),
    (f'[library]\nnetlist = "build/{{corner}}/{{cell}}.sp"\ncells = ["{HDLL}__dfrtp_4"]',
     "corners"),
    ('[library]\ncells = ["nokit__dfxtp_1"]', "nokit"),
    ('[library]\ncells = ["nokit_dfxtp_1"]', "nokit_dfxtp_1"),
    (f'[library]\ncells = ["{HD}__nokit_1"]', f"{HD}__nokit_1"),
])
def test_garbled_configuration(capsys, monkeypatch, tmp_path, text, named):
    monkeypatch.chdir(project_copy(tmp_path))
    garbled = tmp_path / "signoff/nokit.toml"
    garbled.write_text(text + "\n")
    error = one_error(capsys, ["--config", str(CONFIG), "netlists"])
    assert named in error
    assert not (tmp_path / "build").exists()
