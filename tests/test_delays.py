import math
import re
from pathlib import Path

import pytest

from uvtau import characterise, delays, kit, ngspice
from uvtau.cells import KINDS
from uvtau.delays import ArcPlan, arc_tables, pin_capacitances
from uvtau.models import write_model_include

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
EPSILON_0 = 8.8541878e-12


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def hdll_header(cfg):
    return kit.read_header(cfg.header_liberty_path(HDLL, "tt"))


# delay tables

SLEWS = [0.01, 0.5]
LOADS = [0.0005, 0.01, 0.1]


def table_figures() -> dict[str, float]:
    figures = {}
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            for edge, offset in (("rise", 0), ("fall", 50)):
                prefix = f"a0_{row}_{column}_{edge}"
                figures[f"{prefix}_delay"] = (100 + offset + 10 * row + column) * 1e-12
                figures[f"{prefix}_slew"] = (30 + offset + 3 * row + column) * 1e-12
    return figures


def table_plan() -> ArcPlan:
    return ArcPlan(KINDS["dfxtp_1"].arcs[0], "a0", SLEWS, LOADS)


def test_arc_tables(hdll_header):
    arc = arc_tables(table_plan(), "Q", table_figures(), hdll_header)

    assert arc.index_1 == SLEWS and arc.index_2 == LOADS
    assert arc.cell_rise.shape == (2, 3)
    assert arc.cell_rise[1, 2] == pytest.approx(0.112)
    assert arc.cell_fall[0, 1] == pytest.approx(0.151)
    # written transitions are the measured 20 to 80 percent time over the derate 0.75
    assert arc.rise_transition[1, 2] == pytest.approx(0.035 / 0.75)
    assert arc.fall_transition[0, 0] == pytest.approx(0.080 / 0.75)


def test_arc_tables_missing_figure(hdll_header):
    figures = table_figures()
    del figures["a0_1_2_fall_slew"]
    with pytest.raises(ValueError, match="figure a0_1_2_fall_slew was not printed"):
        arc_tables(table_plan(), "Q", figures, hdll_header)


@pytest.mark.parametrize("name, value", [
    ("a0_1_0_rise_delay", 0.0),
    ("a0_0_2_fall_delay", -1e-12),
    ("a0_1_1_rise_slew", -1e-12),
])
def test_arc_tables_not_positive(hdll_header, name, value):
    figures = table_figures()
    figures[name] = value
    with pytest.raises(ValueError, match="not positive"):
        arc_tables(table_plan(), "Q", figures, hdll_header)


# pin capacitance

SOURCES = {"CLK": ("a0_charge", 1), "D": ("a0_charge", 0), "RESET_B": ("a1_charge", 0)}


def charges() -> dict[str, float]:
    # 1.8 fC at 1.8 V is 0.001 pF, and a source that charges its pin delivers negative current
    return {
        "a0_charge_clk_leave_charge": -1.8e-15,
        "a0_charge_clk_back_charge": 3.6e-15,
        "a0_charge_d_leave_charge": -1.8e-15,
        "a0_charge_d_back_charge": 1.8e-15,
        "a1_charge_reset_b_leave_charge": 1.8e-15,
        "a1_charge_reset_b_back_charge": -3.6e-15,
    }


def test_pin_capacitances():
    pins = {pin.name: pin for pin in pin_capacitances(KINDS["dfrtp_4"], SOURCES, charges(), 1.8)}

    assert list(pins) == ["CLK", "D", "RESET_B"]
    assert pins["CLK"].rise_capacitance == pytest.approx(0.001)
    assert pins["CLK"].fall_capacitance == pytest.approx(0.002)
    assert pins["CLK"].capacitance == pytest.approx(0.0015)
    assert pins["D"].rise_capacitance == pytest.approx(0.001)
    assert pins["D"].fall_capacitance == pytest.approx(0.001)
    # RESET_B idles high, so its leaving edge is the fall
    assert pins["RESET_B"].rise_capacitance == pytest.approx(0.002)
    assert pins["RESET_B"].fall_capacitance == pytest.approx(0.001)
    assert [pin.clock for pin in pins.values()] == [True, False, False]


@pytest.mark.parametrize("name, value, pin", [
    ("a0_charge_clk_leave_charge", 1.8e-15, "CLK"),
    ("a0_charge_clk_back_charge", -3.6e-15, "CLK"),
    ("a1_charge_reset_b_back_charge", 3.6e-15, "RESET_B"),
    ("a1_charge_reset_b_leave_charge", -1.8e-15, "RESET_B"),
], ids=["clk rise", "clk fall", "reset_b rise", "reset_b fall"])
def test_charge_of_wrong_sign(name, value, pin):
    figures = charges()
    figures[name] = value
    with pytest.raises(ValueError, match=f"{pin}: charge of the wrong sign"):
        pin_capacitances(KINDS["dfrtp_4"], SOURCES, figures, 1.8)


def test_charge_missing():
    figures = charges()
    del figures["a0_charge_d_back_charge"]
    with pytest.raises(ValueError, match="figure a0_charge_d_back_charge was not printed"):
        pin_capacitances(KINDS["dfrtp_4"], SOURCES, figures, 1.8)

    sources = {pin: source for pin, source in SOURCES.items() if pin != "D"}
    with pytest.raises(ValueError, match="no transient pulses input D"):
        pin_capacitances(KINDS["dfrtp_4"], sources, charges(), 1.8)


# clock capacitance against the gate oxide

def model_bin(text: str, device: str, width: float, length: float) -> dict[str, str]:
    """Parameters of the model bin that ngspice picks for a gate of width by length metres."""
    block = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.M | re.S).group(0)
    found = []
    for body in re.findall(r"^\.model\s+\S+\s+[np]mos\s*\n((?:\+.*\n)+)", block, re.M):
        params = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body))
        if (float(params["lmin"]) * (1 - 1e-9) <= length < float(params["lmax"]) * (1 - 1e-9)
                and float(params["wmin"]) * (1 - 1e-9) <= width < float(params["wmax"]) * (1 - 1e-9)):
            found.append(params)
    assert len(found) == 1, f"{len(found)} bins of {device} hold {width} by {length}"
    return found[0]


def model_number(value: str) -> float:
    # the overlap terms are divided by sw_func_tox_lv_ratio, which is 1 at tt
    match = re.fullmatch(r"\{?([-+0-9.eE]+)(?:/sw_func_tox_lv_ratio)?\}?", value)
    assert match, f"not a plain number: {value}"
    return float(match.group(1))


def gate_capacitance(cfg, models, cell: str, pin: str) -> float:
    """Oxide and overlap capacitance of the gates on pin, in pF."""
    fets = next(file.path for file in models.files if file.path.name == "models_fet.spice")
    text = fets.read_text()
    library, base = cell.split("__")
    total = 0.0
    for device in kit.subckt(cfg, library, base).devices:
        if device.g != pin:
            continue
        width, length = device.w * device.m * 1e-6, device.l * 1e-6
        params = model_bin(text, device.model, device.w * 1e-6, length)
        oxide = model_number(params["epsrox"]) * EPSILON_0 / model_number(params["toxe"])
        overlap = model_number(params["cgso"]) + model_number(params["cgdo"])
        total += width * length * oxide + width * overlap
    return total / 1e-12


def test_clock_capacitance(cfg, tmp_path, monkeypatch):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    models = write_model_include(cfg.models_path, "tt", tmp_path / "build/models/tt.spice")

    # keep only the transient that takes the charges
    original = delays.plan_points

    def charge_only(*args, **options):
        points, sources = original(*args, **options)
        return [point for point in points if point.charges], sources

    monkeypatch.setattr(delays, "plan_points", charge_only)
    job = characterise.plan_cell(cfg, cell, "tt", "plain", models)
    figures = ngspice.run(job.deck, tmp_path / "runs")
    clock = next(pin for pin in pin_capacitances(job.kind, job.sources, figures, 1.8)
                 if pin.name == "CLK")

    expected = gate_capacitance(cfg, models, cell, "CLK")
    assert 1.4e-3 < expected < 1.8e-3

    # a factor of 2 from end to end, so a doubled, halved or negative charge is caught
    def agrees(measured):
        return 1 / math.sqrt(2) < measured / expected < math.sqrt(2)

    for measured in (clock.rise_capacitance, clock.fall_capacitance):
        assert agrees(measured), f"{measured:.5f} pF against {expected:.5f} pF"
        assert not any(agrees(wrong) for wrong in (2 * measured, measured / 2, -measured))


# every input's charge, the scan pins' from pulses of their own

@pytest.mark.parametrize("base", sorted(KINDS))
def test_every_input_has_a_charge_source(hdll_header, base):
    kind = KINDS[base]
    plans = [ArcPlan(arc, f"a{number}", [0.01, 0.05, 0.1, 0.5], [0.0005, 0.01])
             for number, arc in enumerate(kind.arcs)]
    points, sources = delays.plan_points(kind, plans, hdll_header, 0.01)
    assert set(sources) == set(kind.idle)
    labels = {point.label: point for point in points}
    for pin, (label, pulse) in sources.items():
        point = labels[label]
        leave, back = point.pulses[pin][pulse]
        assert leave < back < point.stop
        assert {charge.prefix for charge in point.charges} >= {f"{pin}_leave", f"{pin}_back"}
    own = {pin for pin, (label, _) in sources.items() if label.startswith("p_")}
    assert own == ({"SCD", "SCE"} if base == "sdfxtp_1" else set())
    for pin in own:
        point = labels[sources[pin][0]]
        assert not point.edges
        assert [name for name, pulses in point.pulses.items() if pulses] == [pin]


# an asynchronous arc at every side state, written at the slowest

def level_during(point, pin: str, idle: int, time: float) -> int:
    """A pin's level at a time, from its pulses, each edge counted from its start."""
    level = idle
    for leave, back in point.pulses[pin]:
        if leave <= time:
            level = 1 - idle
        if back is not None and back <= time:
            level = idle
    return level


@pytest.mark.parametrize("base, pin", [("dfrtp_4", "RESET_B"), ("dfstp_2", "SET_B")])
@pytest.mark.parametrize("side", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_asynchronous_side_state(hdll_header, base, pin, side):
    from uvtau import decks
    kind = KINDS[base]
    arc = next(item for item in kind.arcs if item.related_pin == pin)
    point = delays.arc_point(kind, arc, hdll_header, 0.5, 0.01, 0.01, side)
    (edge,) = point.edges
    stored = 1 if arc.edges[0] == "fall" else 0

    # the clock and D sit at the side state while the pin is asserted
    for time in (edge.start, edge.settled):
        assert level_during(point, "CLK", 0, time) == side[0]
        assert level_during(point, "D", 0, time) == side[1]

    # every clock rise finds D at the stored value, so the side state never moves Q
    for leave, _ in point.pulses["CLK"]:
        assert level_during(point, "D", 0, leave) == stored
    assert set(decks.SIDE_STATES) == {(0, 0), (0, 1), (1, 0), (1, 1)}


def side_figures(slowest: str) -> dict[str, float]:
    """Unequal delays and slews at every side state, the one named slowest the largest."""
    figures = {}
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            for number, (suffix, _) in enumerate(delays.side_states(KINDS["dfrtp_4"].arcs[1])):
                extra = 40 if suffix == slowest else number
                prefix = f"a1_{row}_{column}{suffix}_fall"
                figures[f"{prefix}_delay"] = (200 + 10 * row + column + extra) * 1e-12
                figures[f"{prefix}_slew"] = (60 + row + column + extra) * 1e-12
    return figures


@pytest.mark.parametrize("slowest", ["_s00", "_s11", "_s01"])
def test_asynchronous_takes_the_slowest(hdll_header, slowest):
    plan = ArcPlan(KINDS["dfrtp_4"].arcs[1], "a1", SLEWS, LOADS)
    assert [suffix for suffix, _ in delays.side_states(plan.kind)] == [
        "_s00", "_s01", "_s10", "_s11"]
    arc = arc_tables(plan, "Q", side_figures(slowest), hdll_header)
    assert arc.cell_fall[1, 2] == pytest.approx(0.252)
    assert arc.fall_transition[0, 1] == pytest.approx(0.101 / 0.75)
    figures = side_figures(slowest)
    del figures[f"a1_0_0{slowest}_fall_delay"]
    with pytest.raises(ValueError, match="not printed"):
        arc_tables(plan, "Q", figures, hdll_header)


def test_clock_arc_has_one_state():
    assert delays.side_states(KINDS["dfxtp_1"].arcs[0]) == [("", None)]
