"""The extracted view: netlists that `signoff extract` writes from the kit's layout."""
import subprocess
import tomllib
from pathlib import Path

import pytest

from uvtau import characterise, cli, kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
FLOP = f"{HD}__dfxtp_1"


@pytest.fixture(autouse=True)
def in_project(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """hd dfxtp_1 and hdll dfrtp_4 as `signoff extract` writes them, in a folder of the test."""
    folder = tmp_path_factory.mktemp("extracted")
    paths = cli.extract(ROOT / "signoff/hd_extracted.toml", [FLOP], folder, folder / "hd")
    paths += cli.extract(ROOT / "signoff/hdll_extracted_release.toml", [f"{HDLL}__dfrtp_4"],
                         folder, folder / "hdll")
    return {path.stem: path for path in paths}


# finding 26: the same transistors under other names
def test_extracted_matches_plain(cfg, extracted):
    plain = kit.subckt(cfg, HD, FLOP)
    view = kit.extracted_subckt(extracted[FLOP], FLOP)
    assert view.ports == plain.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert {device.model for device in view.devices} == {device.model for device in plain.devices}
    widths, plain_widths = kit.width_by_model(view.devices), kit.width_by_model(plain.devices)
    assert widths.keys() == plain_widths.keys()
    for model, width in plain_widths.items():
        assert widths[model] == pytest.approx(width, rel=1e-9), model
    assert kit.width_by_model(view.devices)["sky130_fd_pr__special_nfet_01v8"] == \
        pytest.approx(4 * 0.36)

    # names are each view's own: X7 is a master nfet in one and an output pfet in the other
    by_name = {device.name: device for device in plain.devices}
    extracted_by_name = {device.name: device for device in view.devices}
    assert by_name["X7"].model != extracted_by_name["X7"].model

    # wiring capacitance is what the extracted view adds
    assert view.capacitors and all(value > 0 for *_, value in view.capacitors)
    assert not hasattr(plain, "capacitors")


def test_extracted_fingers_of_hdll(cfg, extracted):
    """The CDL's four fingers as m=4 are four devices in the layout, of the same total width."""
    cell = f"{HDLL}__dfrtp_4"
    plain = kit.subckt(cfg, HDLL, cell)
    view = kit.extracted_subckt(extracted[cell], cell)
    assert view.ports == plain.ports
    assert len(view.devices) > len(plain.devices)
    widths, plain_widths = kit.width_by_model(view.devices), kit.width_by_model(plain.devices)
    assert widths.keys() == plain_widths.keys()
    for model, width in plain_widths.items():
        assert widths[model] == pytest.approx(width, rel=1e-9), model


def test_width_by_model_counts_multipliers():
    devices = [kit.Device("X1", "sky130_fd_pr__nfet_01v8", "a", "b", "c", "d", 0.5, 0.15, 4, {}),
               kit.Device("X2", "sky130_fd_pr__nfet_01v8", "a", "b", "c", "d", 0.42, 0.15, 1, {}),
               kit.Device("X3", "sky130_fd_pr__pfet_01v8_hvt", "a", "b", "c", "d", 1.0, 0.15, 1,
                          {})]
    assert kit.width_by_model(devices) == {"sky130_fd_pr__nfet_01v8": pytest.approx(2.42),
                                           "sky130_fd_pr__pfet_01v8_hvt": 1.0}


def test_extracted_netlist_runs(cfg, extracted, tmp_path):
    """The extracted netlist has an operating point with Q at the rail that D set."""
    corner = cfg.corner("tt")
    ports = kit.extracted_subckt(extracted[FLOP], FLOP).ports
    levels = {"VPWR": "vpwr", "VPB": "vpwr", "CLK": "vpwr", "D": "0", "Q": "q"}
    deck = [f"* extracted {FLOP} operating point",
            f".lib {cfg.models_path} {corner['process']}",
            f".include {extracted[FLOP]}",
            f"vpwr vpwr 0 {corner['vdd']}",
            f"x1 {' '.join(levels.get(port, '0') for port in ports)} {FLOP}",
            ".nodeset v(q)=0", ".control", "set num_threads=1", "op", "print v(q)", ".endc",
            ".end"]
    (tmp_path / "op.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    value = float(run.stdout.split("v(q) = ")[1].split()[0])
    assert min(abs(value), abs(value - corner["vdd"])) < 0.05


SUBCKT = f""".subckt {FLOP} CLK D VGND VNB VPB VPWR Q
X0 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 CLK VGND 1.946e-17
.ends {FLOP}
"""


def test_extracted_reader(tmp_path):
    path = tmp_path / f"{FLOP}.spice"
    path.write_text(SUBCKT)
    view = kit.extracted_subckt(path, FLOP)
    assert view.ports[-1] == "Q" and view.devices[0].w == 0.65
    assert view.capacitors == [("Cw0", "CLK", "VGND", pytest.approx(1.946e-17))]


@pytest.mark.parametrize("line, message", [
    ("Cw1 CLK VGND", "not a capacitor"),
    ("Cw1 CLK VGND 1e-17 m=2", "not a capacitor"),
    ("Cw1 CLK VGND 1e-17x", "not a number"),
    ("R1 CLK VGND 100", "not a sky130 device nor a capacitor"),
    ("X1 Q n1 VGND VNB nokit_nfet w=0.65 l=0.15", "not a sky130 device nor a capacitor"),
    ("X1 Q n1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "nodes"),
    ("X1 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15", "no w"),
])
def test_extracted_reader_garbled(tmp_path, line, message):
    path = tmp_path / f"{FLOP}.spice"
    path.write_text(SUBCKT.replace(".ends", f"{line}\n.ends"))
    with pytest.raises(kit.KitError, match=message):
        kit.extracted_subckt(path, FLOP)


def test_extracted_reader_missing(tmp_path):
    with pytest.raises(kit.KitError, match="no such netlist"):
        kit.extracted_subckt(tmp_path / "nokit.spice", FLOP)
    path = tmp_path / f"{FLOP}.spice"
    path.write_text(SUBCKT)
    with pytest.raises(kit.KitError, match="no subckt nokit_x"):
        kit.extracted_subckt(path, "nokit_x")
    path.write_text(f".subckt {FLOP} CLK Q\nCw0 CLK Q 1e-17\n.ends {FLOP}\n")
    with pytest.raises(kit.KitError, match="no devices"):
        kit.extracted_subckt(path, FLOP)
    path.write_text(f".subckt {FLOP} CLK Q\nX0 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(kit.KitError, match="no .ends"):
        kit.extracted_subckt(path, FLOP)


def test_netlist_file_of_each_view(cfg, monkeypatch, tmp_path, extracted):
    monkeypatch.setattr(kit, "EXTRACTED", tmp_path)
    monkeypatch.setattr(kit, "extracted_path",
                        lambda cell, folder=None: extracted.get(cell, tmp_path / f"{cell}.spice"))
    path, ports = characterise.netlist_file(cfg, HD, FLOP, "extracted")
    assert path == extracted[FLOP] and ports[0] == "CLK"
    with pytest.raises(kit.KitError, match="signoff extract"):
        characterise.netlist_file(cfg, HD, f"{HD}__dlxtn_1", "extracted")
    with pytest.raises(kit.KitError, match="no view nokit"):
        characterise.netlist_file(cfg, HD, FLOP, "nokit")


@pytest.mark.parametrize("text, cells", [
    ('[library]\nparasitics = "c"\ncells = ["a", "b"]', ["a", "b"]),
    ('[library]\ncells = ["a", "b"]', []),
    ('[library]\ncells = ["a"]\n[[cell]]\nname = "b"\nparasitics = "c"', ["b"]),
    ('[library]\nparasitics = "c"\ncells = ["a"]\n[[cell]]\nname = "b"', ["a", "b"]),
])
def test_extracted_cells(text, cells):
    assert cli.extracted_cells(Path("nokit.toml"), tomllib.loads(text)) == cells


@pytest.mark.parametrize("text", [
    '[library]\nparasitics = "rc"\ncells = ["a"]',
    '[library]\ncells = ["a"]\n[[cell]]\nname = "b"\nparasitics = "rc"',
])
def test_extracted_cells_not_capacitance_only(text):
    with pytest.raises(kit.KitError, match="capacitance-only"):
        cli.extracted_cells(Path("nokit.toml"), tomllib.loads(text))


def test_extract_fails_loudly(tmp_path):
    configuration = tmp_path / "nokit.toml"
    configuration.write_text('kind = "models"\nkit = "nokit"\n')
    with pytest.raises(kit.KitError, match="exited with"):
        cli.extract(configuration, [FLOP], tmp_path, tmp_path / "log")


def test_extract_needs_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="signoff is not on PATH"):
        cli.extract(ROOT / "signoff/hd_extracted.toml", [FLOP], tmp_path)
