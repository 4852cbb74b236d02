import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uvtau import kit
from uvtau.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
HDLL_CELLS = ["dfrtp_4", "dfstp_2", "sdfxtp_1", "dlxtn_1"]


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def nokit():
    return kit.load_config(CASES / "nokit.toml")


def config_copy(tmp_path, old, new):
    text = (ROOT / "uvtau.toml").read_text()
    assert old in text
    path = tmp_path / "uvtau.toml"
    path.write_text(text.replace(old, new))
    return path


def cdl_mosfets(path, cell):
    # independent reading of the kit's CDL, for comparison with the converter
    text = path.read_text().replace("\n+", " ")
    block = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S | re.I).group(0)
    devices = {}
    for line in block.splitlines():
        if line.startswith("M"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            devices[words[0]] = (words[5], float(params["w"]), float(params["l"]), int(params["m"]))
    return devices


# config

def test_config(cfg):
    assert cfg.libraries == [HD, HDLL]
    assert [cfg.short(library) for library in cfg.libraries] == ["hd", "hdll"]
    assert cfg.corner("tt") == {"name": "tt", "liberty": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
    assert cfg.liberty_path(HDLL, "tt").name == "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
    assert cfg.header_liberty_path(HD, "tt") == cfg.liberty_path(HD, "tt")
    assert str(cfg.netlist_path(HD)).startswith("/") and "$" not in str(cfg.lef_path(HDLL))
    with pytest.raises(KitError, match="nokit"):
        cfg.corner("nokit")


def test_config_missing_file(tmp_path):
    path = config_copy(tmp_path, "[cells]", '[library.nokit]\nshort = "nokit"\nnetlist = "/nokit/nokit.cdl"\n'
                       'netlist_format = "cdl"\nliberty = "/nokit/nokit__{corner}.lib"\nlef = "/nokit/nokit.lef"\n\n[cells]')
    with pytest.raises(KitError, match=r"library\.nokit\.netlist: /nokit/nokit\.cdl"):
        kit.load_config(path)


def test_config_unset_variable(tmp_path, monkeypatch):
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    path = config_copy(tmp_path, "$PDK_ROOT/sky130_fd_sc_hdll/lef", "$NOKIT_ROOT/lef")
    with pytest.raises(KitError, match="NOKIT_ROOT"):
        kit.load_config(path)


def test_header_file_of_same_process(tmp_path):
    for name in ("ss_n40C_1v44", "ss_100C_1v60", "ff_n40C_1v44"):
        shutil.copy(CASES / "nokit__tt_025C_1v80.lib", tmp_path / f"nokit__{name}.lib")
    corners = [("low_hot", 1.44, 100), ("high_cold", 1.60, -40), ("mid_cold", 1.52, -40), ("mid_hot", 1.52, 100)]
    text = (CASES / "nokit.toml").read_text().replace('"nokit__{corner}.lib"', f'"{tmp_path}/nokit__{{corner}}.lib"')
    text = text.replace('"nokit.', f'"{CASES}/nokit.')
    for name, vdd, temp in corners:
        text += f'\n[[corner]]\nname = "{name}"\nliberty = "ss_{name}"\nprocess = "ss"\nvdd = {vdd}\ntemp = {temp}\n'
    (tmp_path / "own.toml").write_text(text.replace("tt_025C_1v80", "ss_100C_1v60"))
    cfg = kit.load_config(tmp_path / "own.toml")
    picked = {name: cfg.header_liberty_path("nokit", name).name for name, *_ in corners}
    assert picked == {"low_hot": "nokit__ss_n40C_1v44.lib", "high_cold": "nokit__ss_100C_1v60.lib",
                      "mid_cold": "nokit__ss_n40C_1v44.lib", "mid_hot": "nokit__ss_100C_1v60.lib"}
    assert cfg.header_liberty_path("nokit", "tt") == tmp_path / "nokit__ss_100C_1v60.lib"

    (tmp_path / "none.toml").write_text(text.replace('process = "tt"', 'process = "fs"'))
    with pytest.raises(KitError, match=r"library\.nokit\.liberty: .*nokit__tt_025C_1v80\.lib"):
        kit.load_config(tmp_path / "none.toml")


# netlists

def test_hd_subckt_verbatim(cfg):
    circuit = kit.subckt(cfg, HD, "dfxtp_1")
    assert circuit.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert circuit.text in cfg.netlist_path(HD).read_text()
    assert circuit.text.startswith(".subckt sky130_fd_sc_hd__dfxtp_1 ")
    assert len(circuit.devices) == len(re.findall(r"^X", circuit.text, re.M))
    first = circuit.devices[0]
    assert first.params["w"] == "420000u" and first.w == pytest.approx(0.42) and first.l == pytest.approx(0.15)
    assert all(device.model.startswith("sky130_fd_pr__") for device in circuit.devices)


@pytest.mark.parametrize("cell", HDLL_CELLS)
def test_hdll_conversion(cfg, cell):
    name = f"{HDLL}__{cell}"
    expected = cdl_mosfets(cfg.netlist_path(HDLL), name)
    circuit = kit.subckt(cfg, HDLL, cell)
    assert len(circuit.devices) == len(expected) > 0
    for device in circuit.devices:
        model, w, l, m = expected["M" + device.name[1:]]
        special = model == "nfet_01v8" and w < 0.42
        assert device.model == "sky130_fd_pr__" + ("special_nfet_01v8" if special else model)
        assert (device.w, device.l, device.m) == (w, l, m)
        assert device.params["mult"] == device.params["m"] == str(m)
        assert not {"topography", "area", "perim"} & set(device.params)
    assert not [device for device in circuit.devices if device.model.endswith("__nfet_01v8") and device.w < 0.42]
    assert "PININFO" not in circuit.text and "\n+" not in circuit.text


def test_hdll_size_in_um(cfg):
    device = kit.subckt(cfg, HDLL, "dfrtp_4").devices[0]
    assert device.params["w"] == "0.42" and device.w == pytest.approx(0.42)


def test_cdl_limits(nokit):
    devices = {device.name: device for device in kit.subckt(nokit, "nokit", "pass").devices}
    assert devices["XN0"].model == "sky130_fd_pr__nfet_01v8"
    assert devices["XN1"].model == "sky130_fd_pr__special_nfet_01v8"
    assert devices["XP0"].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert (devices["XN2"].m, devices["XN2"].params["mult"]) == (3, "3")


@pytest.mark.parametrize("cell, message", [("extra", "MN0 has nokit"), ("resistor", "rI0"), ("half", "m=1.5"),
                                           ("missing", "nokit__missing")])
def test_cdl_garbled(nokit, cell, message):
    with pytest.raises(KitError, match=message):
        kit.subckt(nokit, "nokit", cell)


def test_missing_cell(cfg):
    with pytest.raises(KitError, match=r"sky130_fd_sc_hdll\.cdl: no subckt sky130_fd_sc_hdll__dfxtp_1"):
        kit.subckt(cfg, HDLL, "dfxtp_1")


def test_converted_cells_operating_point(cfg, tmp_path):
    paths = kit.write_netlists(cfg, HDLL, HDLL_CELLS, tmp_path / "netlists")
    assert [path.name for path in paths] == [f"{HDLL}__{cell}.sp" for cell in HDLL_CELLS]
    assert all(path.read_text().rstrip().endswith(f".ends {HDLL}__{cell}") for path, cell in zip(paths, HDLL_CELLS))

    # reset, set and a transparent latch fix Q, and sdfxtp_1 may settle at either rail
    levels = {"VPWR": "vpwr", "VPB": "vpwr", "D": "vpwr", "RESET_B": "0", "SET_B": "0", "GATE_N": "0"}
    expected = {"dfrtp_4": 0.0, "dfstp_2": 1.8, "sdfxtp_1": None, "dlxtn_1": 1.8}
    corner = cfg.corner("tt")
    deck = [f"* {HDLL} converted cells operating point",
            f".lib {cfg.models_path} {corner['process']}",
            *(f".include {path}" for path in paths),
            f".temp {corner['temp']}",
            f"vpwr vpwr 0 {corner['vdd']}"]
    for number, cell in enumerate(HDLL_CELLS):
        ports = kit.subckt(cfg, HDLL, cell).ports
        nodes = [f"q{number}" if port == "Q" else levels.get(port, "0") for port in ports]
        deck.append(f"x{number} {' '.join(nodes)} {HDLL}__{cell}")
    probes = " ".join(f"v(q{number})" for number in range(len(HDLL_CELLS)))
    deck += [".control", "set num_threads=1", "op", f"print {probes}", ".endc", ".end"]
    (tmp_path / "op.sp").write_text("\n".join(deck) + "\n")

    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not [line for line in log.splitlines() if "error" in line.lower()], log
    for number, cell in enumerate(HDLL_CELLS):
        match = re.search(rf"^v\(q{number}\) = (\S+)", run.stdout, re.M)
        assert match, f"no v(q{number}) for {cell}\n{log}"
        value = float(match.group(1))
        rails = [expected[cell]] if expected[cell] is not None else [0.0, 1.8]
        assert min(abs(value - rail) for rail in rails) < 0.05, f"{cell} Q = {value}"


# liberty header

@pytest.mark.parametrize("library, derate", [(HD, 1.0), (HDLL, 0.75)])
def test_kit_header(cfg, library, derate):
    header = kit.read_header(cfg.header_liberty_path(library, "tt"))
    thresholds = {name: getattr(header, name) for name in kit.HEADER_NUMBERS if "threshold" in name}
    print(library, "thresholds", thresholds, "derate", header.slew_derate_from_library)
    assert header.library_name == f"{library}__tt_025C_1v80"
    assert header.slew_derate_from_library == derate
    assert thresholds == {name: 50.0 if "_threshold_pct_" in name and "slew" not in name
                          else 20.0 if "lower" in name else 80.0 for name in thresholds}
    assert (header.time_unit, header.capacitive_load_unit, header.voltage_unit) == ("1ns", (1.0, "pf"), "1V")
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.operating_conditions["tt_025C_1v80"]["voltage"] == 1.8
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0


def test_case_header():
    header = kit.read_header(CASES / "nokit__tt_025C_1v80.lib")
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (51.0, 49.0)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (52.0, 48.0)
    assert (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall) == (21.0, 19.0)
    assert (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (79.0, 81.0)
    assert (header.current_unit, header.leakage_power_unit, header.pulling_resistance_unit) == ("1mA", "1nW", "1kohm")
    assert set(header.operating_conditions) == {"tt_025C_1v80", "tt_025C_1v60"}
    assert header.ramp_time(0.5) == pytest.approx(0.5 * 0.5 / 0.58)


def test_header_missing_and_garbled(tmp_path):
    with pytest.raises(KitError, match="nokit__ss_n40C_1v44.lib: no such file"):
        kit.read_header(CASES / "nokit__ss_n40C_1v44.lib")
    with pytest.raises(KitError, match="garbled.lib: not Liberty"):
        kit.read_header(CASES / "garbled.lib")
    (tmp_path / "nokit.lib.gz").write_bytes(b"\x1f\x8b\x08\x00nokit")
    with pytest.raises(KitError, match="nokit.lib.gz: unreadable"):
        kit.read_header(tmp_path / "nokit.lib.gz")


@pytest.mark.parametrize("attribute", [*kit.HEADER_STRINGS, *kit.HEADER_NUMBERS, "capacitive_load_unit",
                                       "voltage_map", "operating_conditions"])
def test_header_missing_attribute(tmp_path, attribute):
    text = (CASES / "nokit__tt_025C_1v80.lib").read_text()
    if attribute == "operating_conditions":
        text = re.sub(r"^\s*operating_conditions \(.*?\}\n", "", text, flags=re.M | re.S)
    else:
        text = re.sub(rf"^\s*{attribute}\s*[:(].*\n", "", text, flags=re.M)
    assert not re.search(rf"^\s*{attribute}\b", text, re.M)
    path = tmp_path / "nokit__tt_025C_1v80.lib"
    path.write_text(text)
    with pytest.raises(KitError, match=rf"{re.escape(str(path))}: .*{attribute}"):
        kit.read_header(path)


# kit index and area

def test_kit_index(cfg):
    hd, hdll = cfg.liberty_path(HD, "tt"), cfg.liberty_path(HDLL, "tt")
    index_1, index_2 = kit.kit_index(hd, f"{HD}__dfxtp_1", "Q", "CLK", "rising_edge")
    assert len(index_1) == len(index_2) == 7 and index_1[0] == 0.01 and index_1[-1] == 1.5
    assert kit.kit_index(hdll, f"{HDLL}__dfrtp_4", "Q", "RESET_B")[0] == index_1
    assert kit.kit_constraint_index(hd, f"{HD}__dfxtp_1", "D", "CLK", "setup_rising") == ([0.01, 0.5, 1.5],) * 2
    assert kit.kit_constraint_index(hd, f"{HD}__dfxtp_1", "CLK", "CLK", "min_pulse_width") == ([0.01, 0.5, 1.5], [])
    with pytest.raises(KitError, match="no pin nokit"):
        kit.kit_index(hd, f"{HD}__dfxtp_1", "nokit", "CLK")
    with pytest.raises(KitError, match="no cell"):
        kit.kit_index(hdll, f"{HDLL}__dfxtp_1", "Q", "CLK")
    with pytest.raises(KitError, match="no rise_constraint or fall_constraint"):
        kit.kit_constraint_index(hd, f"{HD}__dfxtp_1", "Q", "CLK")


def test_kit_index_disagreement():
    path = CASES / "nokit__tt_025C_1v80.lib"
    assert kit.kit_index(path, "nokit__pass", "Y", "A", "combinational") == ([0.01, 1.5], [0.0005, 0.1])
    assert kit.kit_index(path, "nokit__pass", "Y", "A", "combinational_rise") == ([0.02, 1.5], [0.0005, 0.1])
    with pytest.raises(KitError, match="2 different indices"):
        kit.kit_index(path, "nokit__pass", "Y", "A")


def test_cell_area(cfg):
    lef = CASES / "nokit.lef"
    assert kit.cell_area(lef, "nokit__pass") == pytest.approx(1.38 * 2.72)
    assert kit.cell_area(lef, "nokit__pass_2") == pytest.approx(2.3 * 2.72)
    for cell, message in [("nokit__nosize", "has no SIZE"), ("nokit__badsize", "not a size"), ("nokit", "no MACRO")]:
        with pytest.raises(KitError, match=message):
            kit.cell_area(lef, cell)
    assert kit.cell_area(cfg.lef_path(HD), f"{HD}__dfxtp_1") == pytest.approx(7.36 * 2.72)


# twins

def test_twins(cfg):
    rows = dict(kit.twins(cfg))
    assert rows["dfxtp_1"] == {HD: True, HDLL: False}
    assert all(rows[cell] == {HD: True, HDLL: True} for cell in HDLL_CELLS)
    table = kit.format_twins(kit.twins(cfg))
    print(table)
    assert "missing (sky130_fd_sc_hdll__dfxtp_1)" in table
    assert len(table.splitlines()) == 1 + len(cfg.base_names)


def test_twins_unheld_base(tmp_path):
    path = config_copy(tmp_path, 'base = ["dfxtp_1"', 'base = ["nokit_1", "dfxtp_1"')
    with pytest.raises(KitError, match="holds nokit_1"):
        kit.twins(kit.load_config(path))
