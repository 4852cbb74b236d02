import os
import re
import subprocess
from pathlib import Path
from string import Template

import pytest

from uvtau.models import write_model_include

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"
COMBINED = KIT / "libs.tech/combined/sky130.lib.spice"
CONTINUOUS = COMBINED.parent / "continuous"
CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# D is stored low on the first edge so that Q rises on the second
CLOCK_TO_Q = Template("""\
dfxtp_1 clock to q
$models
$cell
.temp 25
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vd d 0 pwl(0 0 1.5n 0 1.55n 1.8)
vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0 3n 0 3.05n 1.8)
xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cload q 0 5f
.control
set num_threads=1
set numdgt=15
tran 1p 4n 0 1p
meas tran clock_to_q trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1
print clock_to_q
.endc
.end
""")

OPERATING_POINT = Template("""\
dfxtp_1 operating point
.option seed=1000
$models
$cell
.temp 25
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vd d 0 1.8
vclk clk 0 0
xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
set numdgt=15
op
print i(vpwr)
.endc
.end
""")


def subckt(netlist: Path, name: str) -> str:
    match = re.search(
        rf"^\.subckt {name} .*?^\.ends\b", netlist.read_text(), re.MULTILINE | re.DOTALL
    )
    assert match, f"no {name} in {netlist}"
    return match.group(0)


def simulate(folder: Path, deck: str) -> str:
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"error", log, re.IGNORECASE), log
    return log


def figure(log: str, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
    assert found, f"{name} not printed:\n{log}"
    return float(found[-1])


def test_subset_matches_full_library(tmp_path):
    models = write_model_include(COMBINED, "tt", tmp_path / "models/tt.spice")
    cell = subckt(CELLS, "sky130_fd_sc_hd__dfxtp_1")

    subset = CLOCK_TO_Q.substitute(models=f'.include "{models.path}"', cell=cell)
    full = CLOCK_TO_Q.substitute(models=f'.lib "{COMBINED}" tt', cell=cell)
    subset_delay = figure(simulate(tmp_path / "subset", subset), "clock_to_q")
    full_delay = figure(simulate(tmp_path / "full", full), "clock_to_q")

    assert subset_delay == pytest.approx(full_delay, rel=1e-6)


def test_kept_files(tmp_path):
    models = write_model_include(COMBINED, "tt", tmp_path / "tt.spice")

    assert [file.path.name for file in models.files] == [
        "parameters_fet_tt.spice",
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "models_global.spice",
        "models_fet.spice",
        "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice",
        "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
        "sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice",
        "sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice",
    ]
    assert all(file.path.is_absolute() for file in models.files)
    assert models.path.read_text() == models.text


def test_hash_text(tmp_path):
    first = write_model_include(COMBINED, "tt", tmp_path / "first/tt.spice")
    second = write_model_include(COMBINED, "tt", tmp_path / "second/tt.spice")
    mismatch = write_model_include(COMBINED, "tt_mm", tmp_path / "tt_mm.spice")

    assert first.hash_text() == second.hash_text()
    assert mismatch.hash_text() != first.hash_text()
    assert f"models_fet.spice {(CONTINUOUS / 'models_fet.spice').stat().st_size} " in (
        first.hash_text()
    )


def test_mismatch_section_loads(tmp_path):
    cell = subckt(CELLS, "sky130_fd_sc_hd__dfxtp_1")
    currents = {}
    for section in ("tt", "tt_mm"):
        models = write_model_include(COMBINED, section, tmp_path / f"{section}.spice")
        deck = OPERATING_POINT.substitute(models=f'.include "{models.path}"', cell=cell)
        currents[section] = figure(simulate(tmp_path / section, deck), "i(vpwr)")

    assert currents["tt"] < 0
    assert currents["tt_mm"] < 0
    assert currents["tt_mm"] != currents["tt"]


def test_missing_section(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        write_model_include(COMBINED, "nokit", tmp_path / "nokit.spice")
    assert not (tmp_path / "nokit.spice").exists()


def test_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        write_model_include(
            tmp_path / "nokit/sky130.lib.spice", "tt", tmp_path / "tt.spice"
        )


PARAMETERS = f"""\
.param MC_MM_SWITCH=0
.include "{CONTINUOUS}/parameters_fet_tt.spice"
.include "{CONTINUOUS}/models_global.spice"
.include "{CONTINUOUS}/models_fet.spice"
"""


@pytest.mark.parametrize(
    "section, error, match",
    [
        (PARAMETERS, ValueError, "special_nfet_01v8"),
        (
            PARAMETERS + f'.include "{CONTINUOUS}/nokit.spice"\n',
            FileNotFoundError,
            "nokit",
        ),
        (PARAMETERS + ".option scale=1u\n", ValueError, "unexpected"),
    ],
    ids=["no special fets", "missing include", "foreign statement"],
)
def test_garbled_section(tmp_path, section, error, match):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(f".lib tt\n{section}.endl tt\n")

    with pytest.raises(error, match=match):
        write_model_include(library, "tt", tmp_path / "tt.spice")


def test_section_without_end(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(f".lib tt\n{PARAMETERS}")

    with pytest.raises(ValueError, match="endl"):
        write_model_include(library, "tt", tmp_path / "tt.spice")
