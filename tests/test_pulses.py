import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest
from joblib import Parallel, delayed

from uvtau import characterise, checks, constraints, kit, liberty, ngspice, pulses, unseen
from uvtau.cellmodel import Cell, Constraint, Pin
from uvtau.cells import KINDS, PulseKind
from uvtau.constraints import GAP, START, Bench, Edge
from uvtau.decks import NS, PF, number

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
PS = 1e-12
VDD = 1.8

SHARP = 0.01
LOAD = 0.0005 * PF

CLOCK = PulseKind("CLK")

PULSES = [(base, pulse, edge) for base, kind in sorted(KINDS.items()) for pulse in kind.pulses
          for edge in pulse.edges]


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def headers(cfg):
    return {library: kit.read_header(cfg.header_liberty_path(library, "tt"))
            for library in (HD, HDLL)}


def plan(header, base: str = "dfxtp_1", pulse: PulseKind = CLOCK, edge: str = "rise",
         stored: int = 1, slew: float = 0.5) -> pulses.Pulse:
    return pulses.plan_pulse("p0r1_0", KINDS[base], pulse, edge, stored, 0, slew, LOAD, header,
                             SHARP)


def crossings(points: list[tuple[float, float]], level: float) -> list[float]:
    """Times at which a piecewise-linear waveform passes level."""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return times


def pulse_points(pulse: pulses.Pulse, width: float) -> list[tuple[float, float]]:
    points = pulses.pwl_points(pulse, pulse.kind.pin, width, VDD)
    start = [time for time, _ in points].index(pulse.ready)
    return points[start:]


def measured_width(pulse: pulses.Pulse, header, width: float) -> float:
    points = pulse_points(pulse, width)
    first, second = ("rise", "fall") if pulse.edge == "rise" else ("fall", "rise")
    one = crossings(points, getattr(header, f"input_threshold_pct_{first}") / 100 * VDD)
    two = crossings(points, getattr(header, f"input_threshold_pct_{second}") / 100 * VDD)
    return two[-1] - one[0]


# pulse shape

def test_partial_swing(headers):
    header = headers[HD]
    pulse = plan(header)

    # hd: a 0.5 ns slew is a 0.8333 ns ramp; a 0.3 ns pulse at 50 percent thresholds turns at
    # (0.3 / 0.8333 + 1) / 2 = 0.68 of the supply, 1.224 V, after 0.5667 ns of ramp
    ramp = 0.5 * NS / 0.6
    assert pulse.ramp == pytest.approx(ramp, rel=1e-12)
    points = pulse_points(pulse, 0.3 * NS)
    swing = ((0.3 * NS - pulses.TOP) / ramp + 1) / 2
    assert swing == pytest.approx(0.68, rel=1e-5)
    assert [level for _, level in points] == pytest.approx([0, 1.224, 1.224, 0], abs=2e-6)
    assert points[1][1] == pytest.approx(swing * VDD, rel=1e-12)
    ready = pulse.ready
    expected = [ready, ready + swing * ramp, ready + swing * ramp + pulses.TOP,
                ready + 2 * swing * ramp + pulses.TOP]
    assert [time for time, _ in points] == pytest.approx(expected, abs=1e-19)

    # a 1 fs top, and the width between the two 50 percent crossings
    assert points[2][0] - points[1][0] == pytest.approx(1e-15, abs=1e-21)
    assert measured_width(pulse, header, 0.3 * NS) == pytest.approx(0.3 * NS, abs=1e-18)


def test_full_swing(headers):
    header = headers[HD]
    pulse = plan(header)
    ramp = pulse.ramp
    points = pulse_points(pulse, 1.5 * NS)
    assert [level for _, level in points] == [0, VDD, VDD, 0]
    # the top is the width less one ramp, each edge crossing at half its ramp
    assert points[2][0] - points[1][0] == pytest.approx(1.5 * NS - ramp, abs=1e-18)
    assert measured_width(pulse, header, 1.5 * NS) == pytest.approx(1.5 * NS, abs=1e-18)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_continuity_at_full_swing(headers, edge):
    header = headers[HDLL]
    pulse = plan(header, edge=edge, stored=1)
    full = pulses.full_swing(pulse.ramp, pulse.first, pulse.second)
    assert full == pytest.approx(pulse.ramp + pulses.TOP, rel=1e-12)
    swing, top = pulses.shape(full, pulse.ramp, pulse.first, pulse.second)
    assert (swing, top) == (1.0, pytest.approx(pulses.TOP, abs=1e-24))
    below = pulse_points(pulse, full - 1e-18)
    above = pulse_points(pulse, full + 1e-18)
    at = pulse_points(pulse, full)
    for near in (below, above):
        assert [time for time, _ in near] == pytest.approx([time for time, _ in at], abs=1e-17)
        assert [level for _, level in near] == pytest.approx([level for _, level in at], abs=1e-8)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("rise, fall", [(50, 50), (40, 60), (65, 35)])
def test_width_between_thresholds(headers, edge, rise, fall):
    header = dataclasses.replace(headers[HD], input_threshold_pct_rise=rise,
                                 input_threshold_pct_fall=fall)
    pulse = plan(header, edge=edge)
    for width in (pulse.bracket[0], 0.4 * NS, 0.6 * NS, 0.9 * NS, pulse.bracket[1]):
        assert measured_width(pulse, header, width) == pytest.approx(width, abs=1e-18), width
        times = [time for time, _ in pulses.pwl_points(pulse, "CLK", width)]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_low_pulse_mirrors(headers):
    header = headers[HD]
    high = plan(header, edge="rise")
    low = plan(header, edge="fall")
    assert low.base == 1 and high.base == 0
    levels = [level for _, level in pulse_points(low, 0.3 * NS)]
    assert levels == pytest.approx([VDD, VDD - 1.224, VDD - 1.224, VDD], abs=2e-6)


@pytest.mark.parametrize("width", [0.0, -1e-12, math.nan, math.inf, pulses.TOP / 2])
def test_shape_garbled(headers, width):
    pulse = plan(headers[HD])
    with pytest.raises(ValueError):
        pulses.pwl_points(pulse, "CLK", width)


def test_shape_misses_threshold(headers):
    # 40 and 60 percent thresholds need a pulse of a fifth of the ramp before both are crossed
    header = dataclasses.replace(headers[HD], input_threshold_pct_rise=40,
                                 input_threshold_pct_fall=60)
    pulse = plan(header)
    with pytest.raises(ValueError, match="does not cross both thresholds"):
        pulses.shape(0.1 * pulse.ramp, pulse.ramp, pulse.first, pulse.second)
    assert pulse.bracket[0] == pytest.approx(0.2 * pulse.ramp + pulses.TOP + pulses.SHORTEST)


def evaluate(lines: str, at: float, vector: dict[str, list[float]]) -> dict[str, list[float]]:
    """The control lines of corner_vector and alter_lines, run as ngspice would run them."""
    names = {"at": at}
    skipping = False
    altered = {}
    for line in lines.splitlines():
        line = line.strip()
        if line.startswith("if "):
            left, operator, right = line[3:].split()
            assert operator == "gt"
            skipping = not names[left] > float(right)
            continue
        if line == "end":
            skipping = False
            continue
        if skipping:
            continue
        if line.startswith("alter "):
            match = re.fullmatch(r"alter @v(\w+)\[pwl\] = (\w+)", line)
            altered[match.group(1)] = list(vector[match.group(2)])
            continue
        target, expression = line[4:].split(" = ")
        expression = re.sub(r"(\w+)\[(\d+)\]", r"vector['\1'][\2]", expression)
        value = eval(expression.replace("vector(", "[0.0] * int("), {"vector": vector},
                     dict(names))
        item = re.fullmatch(r"(\w+)\[(\d+)\]", target)
        if item:
            vector[item.group(1)][int(item.group(2))] = value
        elif isinstance(value, list):
            vector[target] = value
        else:
            names[target] = value
    return altered


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("width", [0.02, 0.3, 0.8334, 2.0])
def test_alter_matches_corners(headers, edge, width):
    header = headers[HD]
    pulse = plan(header, edge=edge)
    vector: dict[str, list[float]] = {}
    fixed = "\n".join(pulses.corner_vector(pulse, VDD))
    assert "$&" not in fixed and "$&" not in pulses.alter_lines(pulse, VDD)
    evaluate(fixed, 0.0, vector)
    altered = evaluate(pulses.alter_lines(pulse, VDD), width * NS, vector)
    expected = [value for point in pulses.pwl_points(pulse, "CLK", width * NS, VDD)
                for value in point]
    # times to an attosecond; levels pass through the ramp's ten digits
    assert altered["clk"][0::2] == pytest.approx(expected[0::2], abs=1e-18)
    assert altered["clk"][1::2] == pytest.approx(expected[1::2], abs=1e-9)

    # the netlist source holds the same number of corners, at the reference width
    source = pulses.pwl_source(pulse, "CLK", VDD)
    assert len(source.split("pwl(")[1].rstrip(")").split()) == len(expected)


# starting state of every pulse

@pytest.mark.parametrize("library", [HD, HDLL])
@pytest.mark.parametrize("case", PULSES, ids=lambda case: f"{case[0]}-{case[1].pin}-{case[2]}")
def test_pulse_layout(headers, library, case):
    base, pulse_kind, edge = case
    kind = KINDS[base]
    header = headers[library]
    for stored in pulses.values(kind, pulse_kind):
        for slew in (0.01, 0.5, 1.5):
            pulse = plan(header, base, pulse_kind, edge, stored, slew)
            assert pulse.expect == stored
            assert pulse.output_edge == ("rise" if stored else "fall")

            # every fixed edge is sharp and ends before the pulse starts
            for pin, edges in pulse.edges.items():
                for item in edges:
                    assert item.ramp == pytest.approx(header.ramp_time(SHARP * NS))
                    assert item.start + item.ramp < pulse.ready
            levels = {pin: (edges[-1].level if edges else kind.idle[pin])
                      for pin, edges in pulse.edges.items()}
            assert levels[pulse_kind.pin] == pulse.base

            # D already holds the stored value, and the pin that forces one forces it
            forced = pulses.clears(kind, pulse_kind.pin)
            if forced is None:
                assert levels["D"] == stored
            else:
                assert stored == forced and pulse_kind.pin != kind.clock
            trigger_edge = "rise" if pulse_kind.pin == kind.clock and kind.group == "ff" else "fall"
            assert pulse.trigger == (pulse_kind.pin, trigger_edge)

            # both bracket ends and the reference make increasing corners
            for width in (*pulse.bracket, pulse.reference):
                pulses.pwl_points(pulse, pulse_kind.pin, width)
            assert pulse.bracket[1] < pulse.reference


def test_values(headers):
    assert pulses.values(KINDS["dfxtp_1"], CLOCK) == (0, 1)
    assert pulses.values(KINDS["dlxtn_1"], PulseKind("GATE_N", ("fall",))) == (0, 1)
    assert pulses.values(KINDS["dfrtp_4"], PulseKind("RESET_B", ("fall",))) == (0,)
    assert pulses.values(KINDS["dfstp_2"], PulseKind("SET_B", ("fall",))) == (1,)
    with pytest.raises(ValueError, match="forces 0"):
        plan(headers[HD], "dfrtp_4", PulseKind("RESET_B", ("fall",)), "fall", 1)


def same_edges(pulse: pulses.Pulse, expected: dict[str, list[Edge]]) -> None:
    assert list(pulse.edges) == list(expected)
    for pin, edges in expected.items():
        got = pulse.edges[pin]
        assert [item.level for item in got] == [item.level for item in edges], pin
        assert [value for item in got for value in (item.start, item.ramp)] == pytest.approx(
            [value for item in edges for value in (item.start, item.ramp)], abs=1e-18), pin


def test_hand_worked_clock_pulses(headers):
    header = headers[HD]
    sharp = SHARP * NS / 0.6
    now = 0.1 * NS

    # storing 1 by a high pulse: a clock pulse stores 0, D rises, the pulse waits DATA_WAIT
    high = plan(header, edge="rise", stored=1, slew=0.01)
    fall = now + sharp + START
    rise_d = fall + sharp + GAP
    same_edges(high, {"CLK": [Edge(now, sharp, 1), Edge(fall, sharp, 0)],
                      "D": [Edge(rise_d, sharp, 1)]})
    assert high.ready == pytest.approx(rise_d + sharp + pulses.DATA_WAIT, abs=1e-18)

    # storing 0 by a low pulse: D rises first, the clock rises to store 1, D falls while it
    # is high
    low = plan(header, edge="fall", stored=0, slew=0.01)
    clock = now + sharp + GAP
    fall_d = clock + sharp + START
    same_edges(low, {"CLK": [Edge(clock, sharp, 1)],
                     "D": [Edge(now, sharp, 1), Edge(fall_d, sharp, 0)]})
    assert low.ready == pytest.approx(fall_d + sharp + START, abs=1e-18)

    # in figures: 16.67 ps ramps, the high pulse ready at 0.85 ns; brackets from 1 ps to
    # 1.0167 ns of width, the reference at 2.0167 ns
    assert high.ready == pytest.approx(0.85 * NS, rel=1e-9)
    assert high.bracket == pytest.approx((1e-12 + 1e-15, 1.0166677 * NS), rel=1e-6)
    assert high.reference == pytest.approx(2.0166677 * NS, rel=1e-6)
    assert high.halvings == {"push_out": 19, "pass_fail": 12}


def test_halvings():
    # one more for each doubling of a bracket past 2 ns
    assert pulses.halvings(1.0 * NS) == {"push_out": 19, "pass_fail": 12}
    assert pulses.halvings(2.0 * NS) == {"push_out": 19, "pass_fail": 12}
    assert pulses.halvings(3.5 * NS) == {"push_out": 20, "pass_fail": 13}
    assert pulses.halvings(4.5 * NS) == {"push_out": 21, "pass_fail": 14}


# deck bodies

def test_search_body(headers):
    header = headers[HD]
    pulse = plan(header, slew=1.5)
    body, expect = pulses.search_body(pulse, True, 10.0, "Q", header, VDD)
    assert expect == ["p0r1_0_reference", "p0r1_0_push_out", "p0r1_0_pass_fail"]
    widths = re.findall(r"^let at = (\S+)$", body, re.M)
    assert widths == [number(pulse.reference)]
    assert re.findall(r"^let s_(lo|hi) = (\S+)$", body, re.M)[:2] == [
        ("lo", number(pulse.bracket[0])), ("hi", number(pulse.bracket[1]))]
    # the 3.5 ns bracket of a 2.5 ns ramp halves once more than a 2 ns one
    assert re.findall(r"^let s_count = (\d+)$", body, re.M) == ["20", "13"]
    assert "let po_limit = delay * 1.1" in body
    assert re.findall(r"^alter @vclk\[pwl\] = p_clk$", body, re.M)
    # no source moves through six digits, and the stop time is the read time less the width
    assert "[ " not in body
    windows = re.findall(r"^let m_settled = lead \+ (\S+)$", body, re.M)
    assert set(windows) == {number(pulses.settled(pulse))}
    errors = re.findall(r"echo uvtau: error: (.*)$", body, re.M)
    assert errors == [f"{pulse.name}: the reference of {pulse.reference / NS:g} ns does not store",
                      f"{pulse.name}: the push_out bracket from {pulse.bracket[0] / NS:g} to "
                      f"{pulse.bracket[1] / NS:g} ns does not change verdict",
                      f"{pulse.name}: the pass-fail bracket from {pulse.bracket[0] / NS:g} to "
                      f"{pulse.bracket[1] / NS:g} ns does not change verdict",
                      f"{pulse.name}: the pass-fail bracket from {pulse.bracket[0] / NS:g} to "
                      f"{pulse.bracket[1] / NS:g} ns does not change verdict"]


def test_delay_from_the_right_edge(headers):
    header = headers[HD]
    for edge, stored in (("rise", 1), ("fall", 0)):
        body, _ = pulses.search_body(plan(header, edge=edge, stored=stored), False, 10.0, "Q",
                                     header, VDD)
        measures = set(re.findall(r"meas tran m_delay trig v\((\w+)\) val=\S+ td=\S+ (\w+)=1 "
                                  r"targ v\(q\) val=\S+ td=\S+ (\w+)=1", body))
        assert measures == {("clk", "rise", "rise" if stored else "fall")}
    reset = plan(headers[HDLL], "dfrtp_4", PulseKind("RESET_B", ("fall",)), "fall", 0)
    body, _ = pulses.search_body(reset, False, 10.0, "Q", headers[HDLL], VDD)
    assert set(re.findall(r"trig v\((\w+)\) val=\S+ td=\S+ (\w+)=1 targ", body)) == {
        ("reset_b", "fall"), ("q", "fall")}


def test_check_body(headers):
    header = headers[HD]
    pulse = plan(header)
    body, expect = pulses.check_body(pulse, 0.2 * NS, 0.18 * NS, "Q", header, VDD, 10.0)
    assert expect == ["p0r1_0_check_reference", "p0r1_0_check_delay", "p0r1_0_check_stored",
                      "p0r1_0_safe_stored", "p0r1_0_unsafe_stored"]
    assert re.findall(r"^let at = (\S+)$", body, re.M) == [
        number(pulse.reference), number(0.2 * NS), number(0.181 * NS), number(0.179 * NS)]
    body, expect = pulses.check_body(pulse, None, 0.18 * NS, "Q", header, VDD, 10.0)
    assert expect == ["p0r1_0_safe_stored", "p0r1_0_unsafe_stored"]
    with pytest.raises(ValueError, match="no width"):
        pulses.check_body(pulse, None, None, "Q", header, VDD, 10.0)


# tables, the floor and the checks

INDEX = [0.01, 0.5, 1.5]


@pytest.fixture(scope="module")
def bench(headers):
    return Bench("nokit__dfxtp_1", "tt", "plain", KINDS["dfxtp_1"], headers[HD], [], None, None,
                 VDD, 25.0, LOAD, SHARP)


@pytest.fixture(scope="module")
def line(bench):
    plan_of = pulses.Plan(CLOCK, "p0", INDEX, 10.0, {0})
    return plan_of, pulses.grid_pulses(plan_of, bench)


def widths(searched, larger: int, method: str = "push_out", longer: str = "clocked"
           ) -> dict[str, float]:
    """Unequal widths, the stored value larger taking the longer pulse at every point, and
    the history longer 3 ps more."""
    figures = {}
    for pulse in searched:
        value = (100 + 50 * pulse.row + (20 if pulse.edge == "fall" else 0)) * PS
        if pulse.expect == larger:
            value += 7 * PS
        if pulse.history == longer:
            value += 3 * PS
        figures[f"{pulses.figure_prefix(pulse)}_{method}"] = value
    return figures


@pytest.mark.parametrize("longer", ["dc", "clocked"])
@pytest.mark.parametrize("larger", [0, 1])
def test_measured_tables_take_the_longer_value(line, larger, longer):
    plan_of, searched = line
    # both edges, both stored values and both histories at three slews
    assert len(searched) == 2 * 2 * 2 * 3
    assert {pulse.history for pulse in searched} == {"dc", "clocked"}
    figures = widths(searched, larger, longer=longer)
    for order in (searched, searched[::-1]):
        tables = pulses.measured_tables(plan_of, order, figures, 3)
        assert tables["rise_constraint"] == pytest.approx([0.110, 0.160, 0.210], rel=1e-12)
        assert tables["fall_constraint"] == pytest.approx([0.130, 0.180, 0.230], rel=1e-12)
        chosen = pulses.widest(order, figures)
        assert {(pulse.expect, pulse.history) for pulse in chosen.values()} == {
            (larger, longer)}


@pytest.mark.parametrize("missing", [0, 5, 11])
def test_measured_tables_missing_figure(line, missing):
    plan_of, searched = line
    figures = widths(searched, 1)
    del figures[f"{pulses.figure_prefix(searched[missing])}_push_out"]
    with pytest.raises(ValueError, match="not printed"):
        pulses.measured_tables(plan_of, searched, figures, 3)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_measured_tables_garbled_figure(line, value):
    plan_of, searched = line
    figures = widths(searched, 1)
    for pulse in searched:
        if pulse.row == 2:
            figures[f"{pulses.figure_prefix(pulse)}_push_out"] = value
    with pytest.raises(ValueError, match="not whole"):
        pulses.measured_tables(plan_of, searched, figures, 3)


def test_measured_tables_missing_row(line):
    plan_of, searched = line
    kept = [pulse for pulse in searched if pulse.row != 2]
    with pytest.raises(ValueError, match="not whole"):
        pulses.measured_tables(plan_of, kept, widths(searched, 1), 3)


def test_floor(headers):
    header = headers[HD]
    # hd at 0.5 ns: a measured 0.1855 ns stands below the 0.8333 ns ramp and is floored;
    # at 0.01 ns the 0.0966 ns measured stands above the 0.0167 ns ramp and is written as is
    assert pulses.floor(header, 0.5) == pytest.approx(0.5 / 0.6, rel=1e-12)
    assert pulses.floor(header, 0.01) == pytest.approx(0.01 / 0.6, rel=1e-12)
    measured = {"rise_constraint": np.array([0.0966, 0.1855, 0.214])}
    written = pulses.floored(header, INDEX, measured)["rise_constraint"]
    assert written == pytest.approx([0.0966, 0.8333333333, 2.5], rel=1e-9)

    # hdll's derate of 0.75 gives a 0.625 ns ramp at 0.5 ns
    assert pulses.floor(headers[HDLL], 0.5) == pytest.approx(0.625, rel=1e-12)


ARC = "nokit__dfxtp_1 CLK min_pulse_width rise_constraint at 0.5 ns"


@pytest.mark.parametrize("measured, ramp", [(185.5e-12, 833.3e-12), (96.6e-12, 16.7e-12)])
def test_pulse_floor_check_both_orders(measured, ramp):
    larger = max(measured, ramp)
    assert checks.pulse_floor(ARC, measured, ramp, larger).passed
    assert not checks.pulse_floor(ARC, measured, ramp, min(measured, ramp)).passed
    # the written value passes through ten digits; just past that, it misses
    assert checks.pulse_floor(ARC, measured, ramp, larger * (1 + 0.9e-9)).passed
    assert not checks.pulse_floor(ARC, measured, ramp, larger * (1 + 1.1e-9)).passed
    assert not checks.pulse_floor(ARC, measured, ramp, larger * (1 - 1.1e-9)).passed


@pytest.mark.parametrize("garbled", [0.0, -1e-12, math.nan, math.inf])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_pulse_floor_check_garbled(garbled, position):
    figures = [185.5e-12, 833.3e-12, 833.3e-12]
    figures[position] = garbled
    with pytest.raises(ValueError, match="not a positive time"):
        checks.pulse_floor(ARC, *figures)


def pulse_cell(*tables) -> Cell:
    items = [Constraint("CLK", "CLK", pulses.TIMING_TYPE, INDEX, [], rise_constraint=table)
             for table in tables]
    return Cell("nokit__dfxtp_1", 1.0, [Pin("CLK", "input"), Pin("D", "input"),
                                        Pin("Q", "output", function="IQ")],
                "ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"},
                constraints=items)


def test_at_floor(headers):
    header = headers[HD]
    written = pulses.floored(header, INDEX, {"rise_constraint": np.array([0.1, 0.2, 2.6])})
    cell = pulse_cell(written["rise_constraint"])
    assert pulses.at_floor([cell], header) == (1, 3)
    assert pulses.at_floor([cell, cell], header) == (2, 6)
    # a value read back from the file counts as it was written
    back = np.array([float(liberty.number(value)) for value in written["rise_constraint"]])
    assert pulses.at_floor([pulse_cell(back)], header) == (1, 3)
    assert pulses.at_floor([pulse_cell(np.array([0.1, 0.9, 2.6]))], header) == (0, 3)


@pytest.mark.parametrize("table", [np.array([0.1, 0.9]), np.array([0.1, np.nan, 2.6])])
def test_at_floor_garbled(headers, table):
    with pytest.raises(ValueError, match="not a finite line"):
        pulses.at_floor([pulse_cell(table)], headers[HD])


def unseen_result(plan_of, written: list[float], fresh: list[float]) -> unseen.Result:
    model = pulses.pulse_model(plan_of, INDEX, {"rise_constraint": np.array(written)})
    return pulses.check_unseen("nokit", plan_of, model, {"rise_constraint": np.array(fresh)},
                               5, 2)


def test_unseen_interpolates_the_written_line(line):
    plan_of, _ = line
    # centres at 0.255 and 1.0 ns; the written line gives 0.2 and 0.6 ns there
    result = unseen_result(plan_of, [0.1, 0.3, 0.9], [0.2, 0.6])
    assert (result.slew, result.written, result.error) == (0.255, pytest.approx(0.2),
                                                          pytest.approx(0.0, abs=1e-15))
    # 5 percent of 0.2 ns is 10 ps: just inside and just past
    inside = unseen_result(plan_of, [0.1, 0.3, 0.9], [0.2 / 1.0499, 0.6])
    past = unseen_result(plan_of, [0.1, 0.3, 0.9], [0.2 / 1.0501, 0.6])
    assert unseen.passes(inside, 5, 2) and not unseen.passes(past, 5, 2)
    # below 40 ps the 2 ps bound rules
    small = unseen_result(plan_of, [0.01, 0.02, 0.03], [0.015 + 0.00199, 0.025])
    assert unseen.passes(small, 5, 2)
    small = unseen_result(plan_of, [0.01, 0.02, 0.03], [0.015 + 0.00201, 0.025])
    assert not unseen.passes(small, 5, 2)


@pytest.mark.parametrize("order", [0, 1])
def test_unseen_worst_in_both_orders(line, order):
    plan_of, _ = line
    fresh = [[0.21, 0.6], [0.2, 0.66]][order]
    result = unseen_result(plan_of, [0.1, 0.3, 0.9], fresh)
    assert result.slew == [0.255, 1.0][order]


def test_unseen_garbled(line):
    plan_of, _ = line
    model = pulses.pulse_model(plan_of, INDEX, {"rise_constraint": np.array([0.1, 0.3, 0.9])})
    with pytest.raises(ValueError, match="one side only"):
        pulses.check_unseen("nokit", plan_of, model, {"fall_constraint": np.array([0.2, 0.6])},
                            5, 2)
    with pytest.raises(ValueError, match="shape"):
        pulses.check_unseen("nokit", plan_of, pulses.pulse_model(
            plan_of, INDEX, {"rise_constraint": np.array([0.1, 0.3])}),
            {"rise_constraint": np.array([0.2, 0.6])}, 5, 2)


def test_linear():
    assert unseen.linear([0.0, 1.0, 3.0], np.array([1.0, 2.0, 6.0]), 2.0) == pytest.approx(4.0)
    assert unseen.linear([0.0, 1.0, 3.0], np.array([1.0, 2.0, 6.0]), 3.0) == pytest.approx(6.0)
    with pytest.raises(ValueError, match="outside"):
        unseen.linear([0.0, 1.0, 3.0], np.array([1.0, 2.0, 6.0]), 3.5)


def judged(checked: pulses.Checked, figures: dict[str, float]) -> list[checks.Verdict]:
    return pulses.judge(ARC, checked, figures, 10.0)


def check_figures(ratio: float, safe: float = 1.0, unsafe: float = 0.0) -> dict[str, float]:
    return {"p0r1_0_check_reference": 100 * PS, "p0r1_0_check_delay": ratio * 100 * PS,
            "p0r1_0_check_stored": 1.0, "p0r1_0_safe_stored": safe,
            "p0r1_0_unsafe_stored": unsafe}


def test_judge(headers):
    pulse = plan(headers[HD])
    both = pulses.Checked(pulse, True, True)
    assert [verdict.passed for verdict in judged(both, check_figures(1.1))] == [True, True]
    assert [verdict.passed for verdict in judged(both, check_figures(1.1101))] == [False, True]
    assert [verdict.passed for verdict in judged(both, check_figures(1.0899))] == [False, True]
    assert [verdict.passed for verdict in judged(both, check_figures(1.1, 1.0, 1.0))] == [
        True, False]
    only = pulses.Checked(pulse, False, True)
    assert [verdict.check for verdict in judged(only, {"p0r1_0_safe_stored": 1.0,
                                                        "p0r1_0_unsafe_stored": 0.0})] == [
        "pass-fail"]
    with pytest.raises(ValueError, match="not printed"):
        judged(both, {"p0r1_0_check_reference": 100 * PS})
    with pytest.raises(ValueError, match="side"):
        judged(both, check_figures(1.1, 0.5))
    with pytest.raises(ValueError, match="nothing to judge"):
        judged(pulses.Checked(pulse, False, False), {})


# Liberty

def test_liberty_round_trip(tmp_path, headers):
    header = headers[HD]
    rise = np.array([0.0966, 0.8333333333, 2.5])
    fall = np.array([0.1287, 0.8333333333, 2.5])
    cell = pulse_cell(rise)
    cell.constraints[0].fall_constraint = fall
    cell.constraints[0].violation_delay_degrade_pct = 10.0
    path = liberty.write_library(header, [cell], tmp_path / "pulse.lib",
                                 "written by the pulse tests from made-up numbers")
    text = path.read_text()
    template = re.search(r'lu_table_template \("pulse_template_3"\) \{(.*?)\}', text, re.S)
    assert template and "variable_1 : related_pin_transition;" in template.group(1)
    assert "variable_2" not in template.group(1) and "index_2" not in template.group(1)
    assert 'rise_constraint ("pulse_template_3")' in text
    assert "timing_type : min_pulse_width;" in text
    (back,) = liberty.read_library(path)
    (item,) = back.constraints
    assert (item.pin, item.related_pin, item.timing_type) == ("CLK", "CLK", "min_pulse_width")
    assert item.index_1 == INDEX and item.index_2 == []
    assert np.array_equal(item.rise_constraint, rise) and np.array_equal(item.fall_constraint, fall)
    assert item.violation_delay_degrade_pct == 10.0
    characterise.same_as_written(path, [cell])

    # a table that does not read back as written is caught
    changed = pulse_cell(rise + 1e-6)
    with pytest.raises(ValueError, match="reads back otherwise"):
        characterise.same_as_written(path, [changed])


@pytest.mark.parametrize("spoil, message", [
    (lambda item: setattr(item, "related_pin", "D"), "its own pin"),
    (lambda item: setattr(item, "index_2", [0.01, 0.5]), "has an index_2"),
    (lambda item: setattr(item, "rise_constraint", np.zeros((3, 1))), "rise_constraint is"),
    (lambda item: setattr(item, "rise_constraint", np.array([0.1, math.nan, 0.2])), "finite"),
])
def test_liberty_rejects(tmp_path, headers, spoil, message):
    cell = pulse_cell(np.array([0.1, 0.8, 2.5]))
    spoil(cell.constraints[0])
    with pytest.raises(ValueError, match=message):
        liberty.write_library(headers[HD], [cell], tmp_path / "pulse.lib", "nokit")


def test_liberty_garbled_line(tmp_path, headers):
    path = liberty.write_library(headers[HD], [pulse_cell(np.array([0.1, 0.8, 2.5]))],
                                 tmp_path / "pulse.lib", "nokit")
    text = path.read_text()
    two_rows = text.replace('"0.1, 0.8, 2.5" \\', '"0.1, 0.8, 2.5", "0.1, 0.8, 2.5" \\')
    assert two_rows != text
    path.write_text(two_rows)
    with pytest.raises(ValueError, match="of one index has 2 rows"):
        liberty.read_library(path)


# configuration

def test_pulse_plans(cfg):
    cell = f"{HD}__dfxtp_1"
    path = cfg.liberty_path(HD, "tt")
    first = characterise.pulse_plans(cfg, cell, KINDS["dfxtp_1"], path, "first")
    every = characterise.pulse_plans(cfg, cell, KINDS["dfxtp_1"], path, "all")
    (plan_of,) = first
    assert plan_of.kind == CLOCK and plan_of.label == "p0"
    # the kit's 0.01, 0.5 and 1.5 ns with the points of uvtau.toml
    assert plan_of.index[0] == 0.01 and plan_of.index[-2:] == [0.5, 1.5]
    assert plan_of.percent == 10.0
    assert plan_of.pass_fail == {0}
    assert every[0].pass_fail == set(range(len(plan_of.index)))
    with pytest.raises(kit.KitError, match="pass-fail"):
        characterise.pulse_plans(cfg, cell, KINDS["dfxtp_1"], path, "nokit")


def test_asynchronous_pulses_by_pass_fail(cfg):
    cell = f"{HDLL}__dfrtp_4"
    path = cfg.liberty_path(HDLL, "tt")
    clock, reset = characterise.pulse_plans(cfg, cell, KINDS["dfrtp_4"], path, "first")
    assert (clock.kind.method, reset.kind.method) == ("push_out", "pass_fail")
    assert KINDS["dfstp_2"].pulses[1].method == "pass_fail"
    # pass-fail writes the asynchronous pulse, so it runs at every point
    assert clock.pass_fail == {0}
    assert reset.pass_fail == set(range(len(reset.index)))


def test_degrade_default(cfg, tmp_path):
    # a group without violation_delay_degrade_pct takes the default where one is given
    path = cfg.liberty_path(HD, "tt")
    text = path.read_text()
    cell = f'cell ("{HD}__dfxtp_1")'
    start = text.index(cell)
    end = text.index("\n    cell (", start + 1)
    group = text[start:end]
    stripped = group.replace("violation_delay_degrade_pct : 10.000000000;", "")
    assert stripped != group
    copy = tmp_path / "nokit.lib"
    copy.write_text(text[:start] + stripped + text[end:])
    key = (f"{HD}__dfxtp_1", "CLK", "CLK", pulses.TIMING_TYPE)
    assert kit.kit_degrade_pct(copy, *key, default=10) == 10.0
    with pytest.raises(kit.KitError, match="no violation_delay_degrade_pct"):
        kit.kit_degrade_pct(copy, *key)
    assert kit.kit_degrade_pct(path, *key) == 10.0


def config(cfg, **raw) -> kit.Config:
    return kit.Config(raw=cfg.raw | raw, path=cfg.path, paths=cfg.paths)


def test_pulse_index_points(cfg):
    key = (f"{HDLL}__dfrtp_4", "RESET_B", "RESET_B", pulses.TIMING_TYPE)
    entry = dict(zip(("cell", "pin", "related_pin", "timing_type"), key))
    with_points = config(cfg, index_points=[entry | {"index_1": [0.2, 0.3]}])
    characterise.check_index_points(with_points)
    assert characterise.added_points(with_points, key, INDEX, []) == ([0.01, 0.2, 0.3, 0.5, 1.5], [])
    with pytest.raises(kit.KitError, match="has no index_2"):
        characterise.added_points(config(cfg, index_points=[entry | {"index_2": [0.2]}]), key,
                                  INDEX, [])
    # the pulse of another pin, and a pin whose related pin is another
    for garbled in (entry | {"pin": "D", "related_pin": "D"}, entry | {"related_pin": "CLK"}):
        with pytest.raises(kit.KitError, match="index_points"):
            characterise.check_index_points(config(cfg, index_points=[garbled]))


def test_left_out_pulse(cfg):
    entries = [{"cell": f"{HDLL}__dfrtp_4", "timing_type": pulses.TIMING_TYPE,
                "reason": "nokit reason", "view": "plain"}]
    assert characterise.left_out(config(cfg, leave_out=entries)) == {
        (f"{HDLL}__dfrtp_4", pulses.TIMING_TYPE): "nokit reason"}
    assert characterise.left_out_constraints(f"{HDLL}__dfrtp_4", {
        (f"{HDLL}__dfrtp_4", pulses.TIMING_TYPE): "nokit reason"}) == {pulses.TIMING_TYPE}
    kept = characterise.kept_constraints(f"{HDLL}__dfrtp_4", pulse_cell(np.zeros(3)).constraints,
                                         {(f"{HDLL}__dfrtp_4", pulses.TIMING_TYPE): "nokit"})
    assert kept == []


# simulations

FLOP = f"{HD}__dfxtp_1"
CASES = ROOT / "tests" / "cases"

# the second simulation's own timing: a starting clock pulse at 0.6 ns, D's last edge at
# 1.3 ns, Q watched from 1.7 ns, and the measured pulse's first crossing at 2.2 ns
SECOND_SHARP = 10 * PS
SECOND_CLOCK = 2.2 * NS
WATCH = 1.7 * NS
REFERENCE_WIDTH = 2 * NS
WINDOW = 1 * NS
COARSE = 20 * PS
FINE = 1 * PS
RUNS = 80
BOUND = 3 * PS
ROW = re.compile(r"^(phase|at|stored|delay|peak|final|passed) = (\S+)$", re.M)


@dataclasses.dataclass(frozen=True)
class Second:
    edge: str
    stored: int
    slew: float
    method: str
    top: float

    @property
    def name(self) -> str:
        side = "high" if self.edge == "rise" else "low"
        return f"CLK {side} storing {self.stored} at {self.slew:g} ns {self.method}"


# a swapped edge moves the 0.01 ns width by 32 ps, and the 0.5 ns pulse turns below the rail
SECOND = [
    Second("rise", 1, 0.01, "push_out", 0.3 * NS),
    Second("rise", 1, 0.01, "pass_fail", 0.3 * NS),
    Second("fall", 0, 0.01, "push_out", 0.3 * NS),
    Second("rise", 1, 0.5, "push_out", 0.4 * NS),
]


@pytest.fixture(scope="module")
def flop(cfg, build):
    _, models = build
    job = characterise.plan_cell(cfg, FLOP, "tt", "plain", models)
    assert (job.header.input_threshold_pct_rise, job.header.input_threshold_pct_fall) == (50, 50)
    return job


def uvtau_pulse(job, case: Second) -> tuple[pulses.Plan, pulses.Pulse]:
    (plan_of,) = job.pulse_plans
    (pulse,) = [pulse for pulse in job.pulse_searches[plan_of.label]
                if (pulse.edge, pulse.expect, pulse.slew, pulse.history) == (
                    case.edge, case.stored, case.slew, "dc")]
    return plan_of, pulse


def second_deck(job, case: Second) -> str:
    ramp = job.header.ramp_time(case.slew * NS)
    sharp = number(SECOND_SHARP)
    clock_start = (f"0 0 0.6n 0 {{6e-10+{sharp}}} {{vdd}}" if case.edge == "fall" else
                   f"0 0 0.6n 0 {{6e-10+{sharp}}} {{vdd}} 0.9n {{vdd}} {{9e-10+{sharp}}} 0")
    data = (f"0 0 1.3n 0 {{1.3e-9+{sharp}}} {{vdd}}" if case.stored else
            f"0 0 0.1n 0 {{1e-10+{sharp}}} {{vdd}} 1.3n {{vdd}} {{1.3e-9+{sharp}}} 0")
    pushes = case.method == "push_out"
    high = case.stored == 1
    level = (0.9 if high else 0.1) * VDD
    q_edge = "rise" if high else "fall"
    control = (CASES / "second_scan.ctl").read_text()
    control = Template(control).substitute(
        phase=0 if pushes else 1, first=number(REFERENCE_WIDTH if pushes else case.top),
        first_clock=number(SECOND_CLOCK),
        first_stop=number(SECOND_CLOCK + REFERENCE_WIDTH + ramp + WINDOW), runs=RUNS,
        top=number(case.top), clock=number(SECOND_CLOCK),
        stop=number(SECOND_CLOCK + case.top + ramp + WINDOW), bottom=number(5 * PS),
        coarse=number(COARSE), fine=number(FINE), watch=number(WATCH),
        extreme="min" if high else "max", compare="gt" if high else "lt", level=number(level),
        timed=int(pushes), trigger="clk", trigger_edge="rise", trigger_level=number(VDD / 2),
        q_edge=q_edge, q_level=number(VDD / 2), degrade=number(1.1),
        verdict="stored * (delay le limit)" if pushes else "stored")
    return Template((CASES / "second_pulse_dfxtp_1.sp").read_text()).substitute(
        measurement=case.name, cell=FLOP, models=job.bench.models.path.resolve(),
        netlist=job.bench.netlist.resolve(), load=number(job.bench.load),
        clock=number(SECOND_CLOCK), ramp=number(ramp), clock_start=clock_start,
        base=0 if case.edge == "rise" else 1,
        apex="swing" if case.edge == "rise" else "(1 - swing)",
        data=data, control=control)


def run_second(text: str, folder: Path) -> str:
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited {result.returncode} in {folder}"
    return log


def second_value(case: Second, log: str) -> float:
    """The width where the fine scan crosses the criterion, by linear interpolation."""
    assert not re.search(r"error|too small|warning", log, re.I), f"{case.name}: ngspice complained"
    rows, row = [], {}
    for name, value in ROW.findall(log):
        row[name] = float(value)
        if name == "passed":
            rows.append(row)
            row = {}
    reference = [row for row in rows if row["phase"] == 0]
    coarse = [row for row in rows if row["phase"] == 1]
    fine = [row for row in rows if row["phase"] == 2]
    assert coarse and coarse[0]["passed"] and not coarse[-1]["passed"], \
        f"{case.name}: the coarse scan does not cross the criterion"
    assert fine and fine[-1]["passed"] and not any(item["passed"] for item in fine[:-1]), \
        f"{case.name}: the fine scan does not cross the criterion once"
    limit = 1.1 * reference[0]["delay"] if reference else 0.0
    level = (0.9 if case.stored else 0.1) * VDD

    def margin(item: dict[str, float]) -> float:
        if case.method == "push_out":
            assert item["stored"], f"{case.name}: Q fails to store next to the push-out width"
            return limit - item["delay"]
        return item["final"] - level if case.stored else level - item["final"]

    failing = fine[-2] if len(fine) > 1 else coarse[-1]
    passing = fine[-1]
    low, high = margin(failing), margin(passing)
    return failing["at"] + (passing["at"] - failing["at"]) * -low / (high - low)


@pytest.fixture(scope="module")
def simulated(flop, tmp_path_factory):
    """uvtau's search and checks of the CLK high pulse at 0.01 ns, and the second simulation
    of every case, at most two ngspice runs at a time."""
    root = tmp_path_factory.mktemp("pulses")
    pass_fail = {uvtau_pulse(flop, case)[1].label for case in SECOND
                 if case.method == "pass_fail"}
    searched = {}
    for case in SECOND:
        plan_of, pulse = uvtau_pulse(flop, case)
        searched[pulse.label] = (pulse, pulses.search_deck(flop.bench, pulse,
                                                           pulse.label in pass_fail,
                                                           plan_of.percent))
    tasks = [delayed(run_second)(second_deck(flop, case), root / f"second{index}")
             for index, case in enumerate(SECOND)]
    tasks += [delayed(ngspice.run)(deck, root / "runs") for _, deck in searched.values()]
    results = Parallel(n_jobs=2)(tasks)
    figures = dict(zip(searched, results[len(SECOND):]))

    # the checks at the written widths, and 5 ps short of the 10 percent width
    plan_of, pulse = uvtau_pulse(flop, SECOND[0])
    found = figures[pulse.label]
    prefix = pulses.figure_prefix(pulse)
    at = constraints.written(found[f"{prefix}_push_out"])
    written = pulses.check_deck(flop.bench, pulse, at, found[f"{prefix}_pass_fail"],
                                plan_of.percent)
    short = pulses.check_deck(flop.bench, pulse, at - 5 * PS, None, plan_of.percent)
    checked = Parallel(n_jobs=2)(delayed(ngspice.run)(deck, root / "runs")
                                 for deck in (written, short))
    return {"logs": dict(zip(SECOND, results)), "figures": figures, "checked": checked,
            "root": root}


@pytest.mark.slow
def test_search_and_checks(flop, simulated):
    plan_of, pulse = uvtau_pulse(flop, SECOND[0])
    figures = simulated["figures"][pulse.label]
    prefix = pulses.figure_prefix(pulse)
    assert 0 < figures[f"{prefix}_pass_fail"] <= figures[f"{prefix}_push_out"]

    written, short = simulated["checked"]
    arc = f"{FLOP} {pulse.name}"
    verdicts = pulses.judge(arc, pulses.Checked(pulse, True, True), written, plan_of.percent)
    assert [verdict.check for verdict in verdicts] == ["push-out", "pass-fail"]
    assert all(verdict.passed for verdict in verdicts), [str(verdict) for verdict in verdicts]

    # 5 ps shorter, Q comes later than 10 percent and its 0.01 tolerance
    (verdict,) = pulses.judge(arc, pulses.Checked(pulse, True, False), short, plan_of.percent)
    assert not verdict.passed
    assert short[f"{prefix}_check_stored"] == 0.0 or (
        short[f"{prefix}_check_delay"] / short[f"{prefix}_check_reference"] > 1.11), verdict

    # no transient was run twice
    for log in simulated["root"].glob("runs/*/ngspice.log"):
        assert "rerun at" not in log.read_text(), log


@pytest.mark.slow
@pytest.mark.parametrize("case", SECOND, ids=lambda case: case.name)
def test_second_simulation(flop, simulated, case):
    _, pulse = uvtau_pulse(flop, case)
    uvtau = simulated["figures"][pulse.label][f"{pulses.figure_prefix(pulse)}_{case.method}"]
    second = second_value(case, simulated["logs"][case])
    assert abs(uvtau - second) <= BOUND, \
        f"{case.name}: uvtau {uvtau / PS:.2f} ps, second simulation {second / PS:.2f} ps"


def test_plan_cell_pulses(cfg, build):
    _, models = build
    job = characterise.plan_cell(cfg, f"{HDLL}__dfrtp_4", "tt", "plain", models)
    assert [plan_of.kind.pin for plan_of in job.pulse_plans] == ["CLK", "RESET_B"]
    clock, reset = job.pulse_plans
    # CLK's high and low pulses store either value, RESET_B's low pulse its own 0, each from
    # the dc operating point and after a clock cycle
    assert len(job.pulse_searches[clock.label]) == 2 * 2 * 2 * len(clock.index)
    assert len(job.pulse_centres[clock.label]) == 2 * 2 * 2 * (len(clock.index) - 1)
    assert {pulse.expect for pulse in job.pulse_searches[reset.label]} == {0}
    assert {pulse.history for pulse in job.pulse_searches[reset.label]} == {"dc", "clocked"}
    labels = [pulse.label for pulses_of in job.pulse_searches.values() for pulse in pulses_of]
    labels += [pulse.label for pulses_of in job.pulse_centres.values() for pulse in pulses_of]
    assert len(set(labels)) == len(labels)

    # a row deck of each pin, edge, stored value and history joins the constraint searches of
    # the cell
    made = characterise.search_decks(job)
    rows = [row for row, _ in made if isinstance(row[0], pulses.Pulse)]
    assert len(rows) == 2 * (2 * 2 + 1)
    assert sum(len(row) for row in rows) == len(job.pulse_searches[clock.label]) + len(
        job.pulse_searches[reset.label])

    # RESET_B is written by pass-fail, and its checks run either side of its pass-fail width
    # at every point and at no 10 percent width
    reset_decks = [deck for row, deck in made if isinstance(row[0], pulses.Pulse)
                   and row[0].kind.pin == "RESET_B"]
    assert reset_decks and all("_pass_fail" in " ".join(deck.expect) for deck in reset_decks)
    figures = {f"{pulses.figure_prefix(pulse)}_{method}": (250 + pulse.row) * PS
               for pulse in job.pulse_searches[reset.label] for method in ("push_out",
                                                                           "pass_fail")}
    checked = characterise.pulse_check_decks(job, reset, figures)
    # one deck for RESET_B's low pulse storing 0, a point at every slew in order, in the
    # history that needs the longer pulse (equal here, so the first)
    assert len(checked) == 1
    items, deck = checked[0]
    assert {item.pulse.history for item in items} == {"dc"}
    assert [item.pulse.row for item in items] == list(range(len(reset.index)))
    assert all(not item.push_out and item.pass_fail for item in items)
    assert all(deck.points[f"{pulses.figure_prefix(item.pulse)}_safe_stored"] == item.pulse.name
               for item in items)
    model, measured = characterise.pulse_tables(job, reset, figures)
    assert measured["fall_constraint"][0] == pytest.approx(0.250, rel=1e-12)

    # a longer pulse after a clock cycle is written and checked, in both orders
    for order in (1, -1):
        longer = dict(figures)
        searched = job.pulse_searches[reset.label][::order]
        for pulse in searched:
            if pulse.history == "clocked" and pulse.row == 1:
                longer[f"{pulses.figure_prefix(pulse)}_pass_fail"] += 4 * PS
        model, measured = characterise.pulse_tables(job, reset, longer)
        assert measured["fall_constraint"][:2] == pytest.approx([0.250, 0.255], rel=1e-12)
        # one deck a history, since a row deck shares one starting sequence
        checked = characterise.pulse_check_decks(job, reset, longer)
        assert sorted((item.pulse.row, item.pulse.history) for items, _ in checked
                      for item in items) == [(row, "clocked" if row == 1 else "dc")
                                             for row in range(len(reset.index))]
    del figures[f"{pulses.figure_prefix(job.pulse_searches[reset.label][1])}_pass_fail"]
    with pytest.raises(ValueError, match="not printed"):
        characterise.pulse_tables(job, reset, figures)

    left = characterise.plan_cell(cfg, f"{HDLL}__dfrtp_4", "tt", "plain", models,
                                  unsearched=frozenset([pulses.TIMING_TYPE]))
    assert left.pulse_plans == [] and left.pulse_searches == {}


def test_check_point_rejects(cfg, build):
    _, models = build
    job = characterise.plan_cell(cfg, f"{HDLL}__dlxtn_1", "tt", "plain", models)
    with pytest.raises(kit.KitError, match="no column 1"):
        characterise.check_pulse_point(job, None, 0, 1)
    # the latch's gate has a low pulse only
    with pytest.raises(kit.KitError, match="no min_pulse_width at row 0 on edges"):
        characterise.check_pulse_point(job, ["rise"], 0, 0)


# the pulse at the smallest slew with pass-fail, and the steepest partial-swing one
# cell, pin, edge, stored value, slew, whether pass-fail is searched, and the starting
# history; halving 4 ps moved hdll dfrtp_4's RESET_B reference at 0.01 ns by 0.281 ps and its
# 10 percent width by 0.309 ps
STEP_CASES = [(FLOP, "CLK", "rise", 1, 0.01, True, "dc"),
              (FLOP, "CLK", "fall", 1, 1.5, False, "clocked"),
              (f"{HDLL}__dfrtp_4", "RESET_B", "fall", 0, 0.01, True, "dc")]


@pytest.fixture(scope="module")
def halved(cfg, build, flop, tmp_path_factory):
    """Each step case searched at the maximum step and at half of it."""
    _, models = build
    root = tmp_path_factory.mktemp("halved")
    jobs = {FLOP: flop}
    cases = []
    for cell, pin, edge, stored, slew, pass_fail, history in STEP_CASES:
        if cell not in jobs:
            jobs[cell] = characterise.plan_cell(cfg, cell, "tt", "plain", models)
        (plan_of,) = [plan_of for plan_of in jobs[cell].pulse_plans if plan_of.kind.pin == pin]
        (pulse,) = [pulse for pulse in jobs[cell].pulse_searches[plan_of.label]
                    if (pulse.edge, pulse.expect, pulse.slew, pulse.history) == (
                        edge, stored, slew, history)]
        cases.append((jobs[cell].bench, plan_of, pulse, pass_fail))
    rendered = [pulses.search_deck(bench, pulse, pass_fail, plan_of.percent)
                for bench, plan_of, pulse, pass_fail in cases]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pulses, "MAX_STEP", pulses.MAX_STEP / 2)
        halves = [pulses.search_deck(bench, pulse, pass_fail, plan_of.percent)
                  for bench, plan_of, pulse, pass_fail in cases]
    results = Parallel(n_jobs=2)(delayed(ngspice.run)(deck, root) for deck in rendered + halves)
    return [(pulse, results[index], results[len(cases) + index])
            for index, (_, _, pulse, _) in enumerate(cases)]


@pytest.mark.slow
@pytest.mark.parametrize("index", range(len(STEP_CASES)),
                         ids=[f"{pin} {edge} {stored} {slew} {history}"
                              for _, pin, edge, stored, slew, _, history in STEP_CASES])
def test_maximum_step(halved, index):
    pulse, rendered, half = halved[index]
    assert rendered.keys() == half.keys()
    for name, value in rendered.items():
        bound = 0.25 * PS
        if name.endswith("_pass_fail"):
            # a bisection gives the pass end of its last step
            bound += (pulse.bracket[1] - pulse.bracket[0]) / 2 ** pulse.halvings["pass_fail"]
        assert abs(half[name] - value) <= bound, (
            f"{name}: {value / PS:.3f} ps at the maximum step, {half[name] / PS:.3f} ps at half "
            f"of it")
