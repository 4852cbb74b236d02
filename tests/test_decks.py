import re
from dataclasses import replace
from pathlib import Path

import pytest

from uvtau import characterise, decks, delays, kit, ngspice
from uvtau.cells import KINDS
from uvtau.decks import NS, PF, PULSES, Point, Timeline, number

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]

# one cell of each method: clock_edge (flip-flop and latch), clear, preset and latch_data
PLANNED = [
    "sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__dfstp_2",
    "sky130_fd_sc_hdll__dlxtn_1",
]

# points of the maximum-step check: the grid's corners and middle, or one corner of an arc
# the corners and middle of a grid, and the smallest load at larger slews, where halving 3 ps
# moved a fall transition by up to 0.271 ps
STEP_POINTS = {
    "sky130_fd_sc_hd__dfxtp_1": ["a0_0_0", "a0_0_6", "a0_6_0", "a0_6_6", "a0_3_3", "a0_1_0"],
    "sky130_fd_sc_hdll__dlxtn_1": ["a0_0_0", "a1_0_0", "a0_3_0", "a0_6_0"],
    "sky130_fd_sc_hdll__dfrtp_4": ["a1_0_0_s01", "a1_0_0_s11"],
}
STEP_ERROR = 0.25e-12


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def headers(cfg):
    return {library: kit.read_header(cfg.header_liberty_path(library, "tt"))
            for library in (HD, HDLL)}


def plan(cfg, models, cell, labels=None):
    """plan_cell's job and its points, kept to the labels given."""
    seen = []
    original = delays.plan_points

    def spy(*args, **options):
        points, sources = original(*args, **options)
        if labels is not None:
            points = [point for point in points if point.label in labels]
        seen.extend(points)
        return points, sources

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(delays, "plan_points", spy)
        job = characterise.plan_cell(cfg, cell, "tt", "plain", models)
    return job, seen


@pytest.fixture(scope="module")
def planned(cfg, build):
    _, models = build
    return {cell: plan(cfg, models, cell) for cell in PLANNED}


# ramps

def test_ramp_time(headers):
    assert headers[HD].ramp_time(0.5 * NS) == pytest.approx(0.833333e-9, rel=1e-6)
    assert headers[HDLL].slew_derate_from_library == 0.75
    assert headers[HDLL].ramp_time(0.5 * NS) == pytest.approx(0.625e-9, rel=1e-6)


@pytest.mark.parametrize("wide", ["rise", "fall"])
def test_ramp_time_per_edge(headers, wide):
    narrow = "fall" if wide == "rise" else "rise"
    header = replace(headers[HD], **{f"slew_lower_threshold_pct_{wide}": 10.0,
                                     f"slew_upper_threshold_pct_{wide}": 90.0})

    assert header.ramp_time(0.5 * NS, wide) == pytest.approx(0.625e-9, rel=1e-6)
    assert header.ramp_time(0.5 * NS, narrow) == pytest.approx(0.833333e-9, rel=1e-6)


# pulses

def hand_point(clock):
    kind = KINDS["dfxtp_1"]
    return Point("a0_0_0", 0.5e-3 * PF, {"CLK": 0.1 * NS, "D": 0.1 * NS},
                 {"CLK": clock, "D": []}, 5 * NS), kind


def test_pulse_values():
    point, kind = hand_point([(1 * NS, 2 * NS), (3 * NS, 4 * NS)])
    values = decks.pulse_values(point, kind)

    assert values["t_CLK_2"] == 3 * NS and values["u_CLK_2"] == 4 * NS
    assert values["r_CLK"] == 0.1 * NS
    # unused pulses sit past the end of the transient
    assert values["t_CLK_3"] > point.stop and values["t_D_1"] > point.stop


@pytest.mark.parametrize("clock", [
    [(1 * NS, 1 * NS + 0.1 * NS)],
    [(2 * NS, 1 * NS)],
    [(1 * NS, 2 * NS), (2 * NS + 0.1 * NS, 3 * NS)],
    [(3 * NS, 4 * NS), (1 * NS, 2 * NS)],
    [(0.0, 1 * NS)],
], ids=["back at ramp end", "back before leave", "leave at ramp end", "second before first",
        "leave at zero"])
def test_pulses_overlap(clock):
    point, kind = hand_point(clock)
    with pytest.raises(ValueError, match="pulses of CLK overlap or go back in time"):
        decks.pulse_values(point, kind)


def test_pulses_just_apart():
    point, kind = hand_point([(1 * NS, 1.1001 * NS), (1.2002 * NS, 2 * NS)])
    assert decks.pulse_values(point, kind)["t_CLK_2"] == 1.2002 * NS


@pytest.mark.parametrize("count", [PULSES, PULSES + 1])
def test_pulse_limit(count):
    line = Timeline(KINDS["dfxtp_1"], {"CLK": 0.1 * NS, "D": 0.1 * NS})
    for _ in range(count):
        line.leave("CLK", line.now + NS)
        line.back("CLK", line.now + NS)

    if count > PULSES:
        with pytest.raises(ValueError, match=f"CLK needs {count} pulses"):
            line.finish(line.now)
    else:
        assert len(line.finish(line.now)["CLK"]) == count


# rendering

@pytest.mark.parametrize("missing", ["D", "Q"])
def test_render_missing_port(headers, missing):
    kind = KINDS["dfxtp_1"]
    point = decks.clock_edge(kind, 0.1 * NS, 0.5e-3 * PF, 0.02 * NS)
    point.label = "a0_0_0"
    ports = [port for port in PORTS if port != missing]

    with pytest.raises(ValueError, match=f"no port {missing}"):
        decks.render("sky130_fd_sc_hd__dfxtp_1", "tt", "plain", kind, headers[HD], [point],
                     ports, Path("tt.spice"), Path("cell.sp"), 1.8, 25)


def block_params(text: str) -> list[tuple[str, dict[str, float]]]:
    """Parameters that each transient of a deck runs with, by its label."""
    defaults = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))
    blocks = []
    for label, body in re.findall(r"^\* (a\w+)\n(.*?)^reset$", text, re.M | re.S):
        values = {**defaults, **dict(re.findall(r"^alterparam (\w+)=(\S+)$", body, re.M))}
        blocks.append((label, {name: float(value) for name, value in values.items()}))
    return blocks


def pwl_times(text: str, pin: str, values: dict[str, float]) -> list[float]:
    source = re.search(rf"^v{pin} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    times = []
    for word in source[0::2]:
        terms = word.strip("{}").split("+")
        times.append(sum(values[term] if term in values else float(term) for term in terms))
    return times


@pytest.mark.parametrize("cell", PLANNED)
def test_pwl_times_increase(planned, cell):
    job, points = planned[cell]
    blocks = block_params(job.deck.text)

    assert [label for label, _ in blocks] == [point.label for point in points]
    for label, values in blocks:
        for pin in job.kind.idle:
            times = pwl_times(job.deck.text, pin, values)
            assert len(times) == 1 + 4 * PULSES
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (label, pin)


def output_events(kind, point: Point) -> list[tuple[float, float]]:
    """Start and ramp of every input edge that can move the output."""
    events = []
    gate = point.pulses.get(kind.clock, [])
    for pin, pulses in point.pulses.items():
        ramp = point.ramps[pin]
        for leave, back in pulses:
            if pin != "D":
                # a clock rise, a latch opening, or a clear or preset asserted
                events.append((leave, ramp))
            elif kind.group == "latch":
                events += [(time, ramp) for time in (leave, back)
                           if any(opened <= time <= closed + point.ramps[kind.clock]
                                  for opened, closed in gate)]
    return sorted(events)


@pytest.mark.parametrize("cell", PLANNED)
def test_edges_start_after_settling(planned, cell):
    job, points = planned[cell]
    for point in points:
        events = output_events(job.kind, point)
        settle = decks.settle_time(point.load, job.kind.drive)
        for edge in point.edges:
            before = [time + ramp + settle for time, ramp in events if time < edge.start]
            after = [time for time, _ in events if time > edge.start]
            assert any(time == edge.start for time, _ in events), (point.label, edge.prefix)
            assert before and max(before) <= edge.start, (point.label, edge.prefix)
            assert not after or edge.settled < min(after), (point.label, edge.prefix)


@pytest.mark.parametrize("cell", PLANNED)
def test_read_before_stop(planned, cell):
    # a transient aborted after its last reading keeps its figures, so that reading is the
    # latest time that any measure of the point reads
    job, points = planned[cell]
    reads = re.findall(r"^let m_read = (\S+)$", job.deck.text, re.M)
    stops = re.findall(r"^tran 1p (\S+) 0 " + re.escape(number(decks.MAX_STEP)) + "$",
                       job.deck.text, re.M)
    assert len(reads) == len(stops) == len(points)
    for point, read, stop in zip(points, reads, stops):
        times = [edge.settled for edge in point.edges] + [charge.stop for charge in point.charges]
        assert (read, stop) == (number(max(times)), number(point.stop)), point.label
        assert float(read) < float(stop), point.label


@pytest.mark.parametrize("edge_at, charge_at", [(1.999e-9, 1.5e-9), (1.5e-9, 1.999e-9)])
def test_read_at_stop(edge_at, charge_at):
    point = Point("a0_0_0", 1e-15, {"CLK": 1e-11}, {"CLK": [(1e-10, 5e-10)]}, 2e-9,
                  [decks.Edge("rise", "CLK", "rise", "rise", 1e-10, edge_at)],
                  [decks.Charge("CLK_leave", "CLK", 1e-10, charge_at)])
    assert decks.last_reading(point) == 1.999e-9

    point.charges.append(decks.Charge("CLK_back", "CLK", 1e-10, 2e-9))
    with pytest.raises(ValueError, match="a0_0_0: a measure reads at 2 ns, not before the stop"):
        decks.last_reading(point)


def test_read_nothing():
    point = Point("a0_0_0", 1e-15, {"CLK": 1e-11}, {"CLK": [(1e-10, 5e-10)]}, 2e-9)
    with pytest.raises(ValueError, match="measures nothing"):
        decks.last_reading(point)


# maximum step

@pytest.mark.slow
def test_maximum_step(cfg, build, monkeypatch, tmp_path):
    _, models = build
    decks_run = []
    for step in (decks.MAX_STEP, decks.MAX_STEP / 2):
        for cell, labels in STEP_POINTS.items():
            monkeypatch.setattr(decks, "MAX_STEP", step)
            job, _ = plan(cfg, models, cell, labels)
            assert len(re.findall(rf"^tran \S+ \S+ 0 {decks.number(step)}$", job.deck.text,
                                  re.M)) == len(labels)
            decks_run.append((step, cell, job.deck))

    results = ngspice.run_all([deck for _, _, deck in decks_run], root=tmp_path / "runs")
    half = len(decks_run) // 2
    for (_, cell, deck), coarse, fine in zip(decks_run, results[:half], results[half:]):
        assert sorted(coarse) == sorted(fine) == sorted(deck.expect)
        moved = {name: abs(coarse[name] - fine[name]) for name in coarse}
        worst = max(moved, key=moved.get)
        assert moved[worst] <= STEP_ERROR, f"{cell} {worst} moved {moved[worst] * 1e12:.3f} ps"


def test_rerun_after_stop(cfg, build, tmp_path, monkeypatch):
    """hdll dlxtn_1's GATE_N point at the largest slew and second load stops at 2 ps, the
    step of the build that met it, and not at the 2.5 ps of today's decks."""
    monkeypatch.setattr(decks, "MAX_STEP", 2e-12)
    _, models = build
    job, points = plan(cfg, models, "sky130_fd_sc_hdll__dlxtn_1", ["a0_6_1"])
    assert [point.label for point in points] == ["a0_6_1"]

    figures = ngspice.run(job.deck, tmp_path / "runs")
    log = next((tmp_path / "runs").glob("*/ngspice.log")).read_text()
    assert "Timestep too small" in log
    assert "uvtau: transient stopped at" in log
    assert sorted(figures) == sorted(job.deck.expect)
    assert figures["a0_6_1_rise_delay"] > 0 and figures["a0_6_1_fall_delay"] > 0
