import re
from pathlib import Path

import numpy as np
import pytest

from uvtau import constraints, decks, kit
from uvtau.cells import KINDS, ConstraintKind
from uvtau.constraints import ASSERTED, GAP, REFERENCE, START, Bench, Edge, Plan, Search
from uvtau.decks import NS, PF, number

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"

# the kit's smallest slew and load, which plan_cell gives every search
SHARP = 0.01
LOAD = 0.0005 * PF

SLEWS = [(0.01, 0.01), (1.5, 1.5), (0.01, 1.5), (1.5, 0.01)]

SEARCHES = [(base, constraint, edge, stored) for base, kind in sorted(KINDS.items())
            for constraint in kind.constraints for edge in constraint.edges
            for stored in ((0, 1) if constraint.select else (None,))]

# the value Q ends at in a passing run
EXPECT = {
    ("ff", "setup_rising", "rise"): 1,
    ("ff", "setup_rising", "fall"): 0,
    ("ff", "hold_rising", "rise"): 0,
    ("ff", "hold_rising", "fall"): 1,
    ("latch", "setup_rising", "rise"): 1,
    ("latch", "setup_rising", "fall"): 0,
    ("latch", "hold_rising", "rise"): 0,
    ("latch", "hold_rising", "fall"): 1,
}

# an asynchronous pin's: the cell's other value once released before the clock, else the
# value it forces
ASYNC_EXPECT = {
    ("clear", "recovery_rising"): 1,
    ("clear", "removal_rising"): 0,
    ("preset", "recovery_rising"): 0,
    ("preset", "removal_rising"): 1,
}

BEFORE = ("setup_rising", "recovery_rising")


def expected(base: str, constraint: ConstraintKind, edge: str, stored: int | None) -> int:
    kind = KINDS[base]
    if constraint.select:
        return stored
    for name in ("clear", "preset"):
        if kind.group_attributes.get(name) == f"!{constraint.pin}":
            return ASYNC_EXPECT[(name, constraint.timing_type)]
    return EXPECT[(kind.group, constraint.timing_type, edge)]

SETUP = ConstraintKind("D", "CLK", "setup_rising", "push_out")


@pytest.fixture(scope="module")
def headers():
    cfg = kit.load_config(ROOT / "uvtau.toml")
    return {library: kit.read_header(cfg.header_liberty_path(library, "tt"))
            for library in (HD, HDLL)}


def ramp_time(header, slew: float) -> float:
    swing = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    return slew * NS * header.slew_derate_from_library / swing


def plan(base: str, constraint: ConstraintKind, edge: str, header, clock_slew: float,
         data_slew: float, stored: int | None = None, mux: str = "") -> Search:
    return constraints.plan_search("c0", KINDS[base], constraint, edge, 0, 0, clock_slew,
                                   data_slew, LOAD, header, SHARP, stored, mux=mux)


def kind_of(base: str, timing_type: str) -> ConstraintKind:
    constraint, = [item for item in KINDS[base].constraints if item.timing_type == timing_type]
    return constraint


def search_id(case) -> str:
    base, constraint, edge, stored = case
    storing = "" if stored is None else f"-{stored}"
    return f"{base}-{constraint.pin}-{constraint.timing_type}-{edge}{storing}"


def runs(search: Search) -> list[tuple[float, float]]:
    """Offset and lead of the bracket's two ends and of the reference run."""
    return [(search.bracket[0], search.lead), (search.bracket[1], search.lead),
            (REFERENCE, search.reference_lead)]


# layout of every search

def test_searches_cover_every_kind():
    with_constraints = {base for base, kind in KINDS.items() if kind.constraints}
    assert {base for base, *_ in SEARCHES} == with_constraints
    assert {(KINDS[base].group, constraint.timing_type, edge)
            for base, constraint, edge, _ in SEARCHES if constraint.pin == "D"} == set(EXPECT)
    assert set(constraints.BEFORE_CLOCK) == set(BEFORE)


@pytest.mark.parametrize("library", [HD, HDLL])
@pytest.mark.parametrize("clock_slew, data_slew", SLEWS)
@pytest.mark.parametrize("case", SEARCHES, ids=search_id)
def test_search_layout(headers, library, clock_slew, data_slew, case):
    base, constraint, edge, stored = case
    header = headers[library]
    kind = KINDS[base]
    before = constraint.timing_type in BEFORE
    search = plan(base, constraint, edge, header, clock_slew, data_slew, stored)

    # one moving edge, the last of the constrained pin, ending at its edge's level
    moving = [pin for pin, edges in search.edges.items() for item in edges if item.moving]
    assert moving == [constraint.pin]
    data = search.edges[constraint.pin][-1]
    assert data.moving and data.late
    assert data.level == (1 if edge == "rise" else 0)
    assert data.ramp == pytest.approx(ramp_time(header, data_slew))

    # the clock's last edge is the clock ramp, rising, and the only other late edge
    clock = search.edges[constraint.related_pin][-1]
    assert clock.late and not clock.moving
    assert clock.level == 1
    assert clock.ramp == pytest.approx(ramp_time(header, clock_slew))
    assert sum(item.late for edges in search.edges.values() for item in edges) == 2

    # at offset 0 both edges cross their thresholds together, lead after ready
    for lead in (search.lead, search.reference_lead):
        clock_crossing = (constraints.edge_start(search, clock, 0.0, lead)
                          + constraints.crossing(header, "rise", clock.ramp))
        data_crossing = (constraints.edge_start(search, data, 0.0, lead)
                         + constraints.crossing(header, edge, data.ramp))
        assert clock_crossing == pytest.approx(search.ready + lead, rel=1e-12)
        assert data_crossing == pytest.approx(clock_crossing, rel=1e-12)

    # no late edge starts before ready, nor a hold or removal edge before GAP after it
    gap = 0.0 if before else GAP
    for offset, lead in runs(search):
        constraints.pwl_points(search, offset, lead)
        assert constraints.edge_start(search, clock, offset, lead) >= search.ready - 1e-18
        assert constraints.edge_start(search, data, offset, lead) >= search.ready + gap - 1e-18

    # and each lead is the least that keeps that
    for lead in {search.lead, search.reference_lead}:
        earliest = min(constraints.edge_start(search, data, offset, run_lead)
                       for offset, run_lead in runs(search) if run_lead == lead)
        assert min(constraints.edge_start(search, clock, 0.0, lead), earliest - gap) == (
            pytest.approx(search.ready, abs=1e-18))

    assert search.sign == (-1 if before else 1)
    assert search.expect == expected(base, constraint, edge, stored)
    assert search.output_edge == constraints.direction(search.expect)
    assert search.trigger == ((constraint.pin, edge) if kind.group == "latch"
                              else (constraint.related_pin, "rise"))

    # Q is read a settling time after the clock edge, or after the moving edge
    settle = decks.settle_time(LOAD, kind.drive)
    assert search.settled == pytest.approx(clock.start + clock.ramp + settle, rel=1e-12)
    assert search.moved == pytest.approx(data.start + data.ramp + settle, rel=1e-12)
    assert search.settled > search.ready


def times(edges: list[Edge]) -> list[float]:
    return [value for item in edges for value in (item.start, item.ramp)]


def levels(edges: list[Edge]) -> list[tuple[int, bool, bool]]:
    return [(item.level, item.late, item.moving) for item in edges]


def same_edges(search: Search, expected: dict[str, list[Edge]]) -> None:
    assert list(search.edges) == list(expected)
    for pin, edges in expected.items():
        got = search.edges[pin]
        assert levels(got) == levels(edges), pin
        assert times(got) == pytest.approx(times(edges), abs=1e-18), pin


def test_hand_worked_setup(headers):
    header = headers[HD]
    search = plan("dfxtp_1", SETUP, "rise", header, 0.01, 0.01)

    # hd: 20 to 80 percent, derate 1, crossing at 50 percent
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise,
            header.slew_derate_from_library, header.input_threshold_pct_rise) == (20, 80, 1, 50)
    ramp = 0.01 * NS * 1.0 / (0.80 - 0.20)
    half = 0.5 * ramp
    settle = decks.settle_time(LOAD, 1)

    # the clock pulses at 0.1 ns to store 0 and falls START after its rise; D stays low
    pulse = 0.1 * NS
    ready = pulse + 2 * ramp + START + GAP
    same_edges(search, {
        "CLK": [Edge(pulse, ramp, 1), Edge(pulse + ramp + START, ramp, 0),
                Edge(ready - half, ramp, 1, late=True)],
        "D": [Edge(ready - half, ramp, 1, late=True, moving=True)],
    })

    # the bracket's pass end starts D at ready itself, and so does the reference
    assert search.lead == pytest.approx(1.0 * NS + half, abs=1e-18)
    assert search.reference_lead == pytest.approx(REFERENCE + half, abs=1e-18)
    data = search.edges["D"][0]
    assert constraints.edge_start(search, data, 1.0 * NS, search.lead) == pytest.approx(
        ready, abs=1e-18)
    assert constraints.edge_start(search, data, REFERENCE, search.reference_lead) == (
        pytest.approx(ready, abs=1e-18))

    assert search.sign == -1
    assert search.bracket == (-1.0 * NS, 1.0 * NS)
    assert search.ready == pytest.approx(ready, abs=1e-18)
    assert search.settled == pytest.approx(ready + half + settle, abs=1e-18)
    assert search.moved == pytest.approx(ready + half + settle, abs=1e-18)
    assert search.expect == 1
    assert search.trigger == ("CLK", "rise")
    assert search.output_edge == "rise"

    # the same in figures: a 16.67 ps ramp, ready at 0.53333 ns, the clock crossing at
    # 2.54167 ns in the reference run, and 1 ns plus 10 ps of settling for 0.5 fF
    assert ramp == pytest.approx(16.6667e-12, rel=1e-5)
    assert search.ready == pytest.approx(0.533333 * NS, rel=1e-6)
    assert search.ready + search.reference_lead == pytest.approx(2.541667 * NS, rel=1e-6)
    assert search.reference_lead + search.settled == pytest.approx(3.56 * NS, rel=1e-9)


# D rises at 0.1 ns and RESET_B falls START after D's ramp; recovery holds it asserted for
# ASSERTED, removal for the settling time of Q where that is longer
@pytest.mark.parametrize("timing_type, sign, expect", [
    ("recovery_rising", -1, 1),
    ("removal_rising", 1, 0),
])
def test_hand_worked_asynchronous(headers, timing_type, sign, expect):
    search = plan("dfrtp_4", kind_of("dfrtp_4", timing_type), "rise", headers[HD], 0.01, 0.01)
    ramp = 0.01 * NS / 0.6
    half = 0.5 * ramp
    settle = decks.settle_time(LOAD, 4)
    pulse = 0.1 * NS
    recovery = timing_type == "recovery_rising"
    ready = pulse + 2 * ramp + START + (ASSERTED if recovery else max(settle, ASSERTED))
    same_edges(search, {
        "CLK": [Edge(ready - half, ramp, 1, late=True)],
        "D": [Edge(pulse, ramp, 1)],
        "RESET_B": [Edge(pulse + ramp + START, ramp, 0),
                    Edge(ready - half, ramp, 1, late=True, moving=True)],
    })

    # recovery as setup; removal's fail end at -0.5 ns starts RESET_B GAP after ready
    if recovery:
        assert search.bracket == (-1.0 * NS, 1.0 * NS)
        assert (search.lead, search.reference_lead) == pytest.approx(
            (1.0 * NS + half, REFERENCE + half), abs=1e-18)
    else:
        assert search.bracket == (-0.5 * NS, 1.5 * NS)
        assert (search.lead, search.reference_lead) == pytest.approx(
            (GAP + 0.5 * NS + half, GAP + 0.5 * NS + half), abs=1e-18)
    assert search.ready == pytest.approx(ready, abs=1e-18)
    assert search.settled == pytest.approx(ready + half + settle, abs=1e-18)
    assert (search.sign, search.expect) == (sign, expect)

    # in figures: recovery ready at 1.43333 ns, removal at 1.43583 ns after 1.0025 ns of
    # settling for 0.5 fF on drive 4
    assert search.ready == pytest.approx((1.433333 if recovery else 1.435833) * NS, rel=1e-6)


@pytest.mark.parametrize("base, timing_type", [
    ("dfrtp_4", "recovery_rising"), ("dfrtp_4", "removal_rising"),
    ("dfstp_2", "recovery_rising"), ("dfstp_2", "removal_rising")])
@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_asserted_before_release(headers, base, timing_type, slew):
    """The asynchronous pin stays asserted for ASSERTED before it is released, at the
    bracket's far end and in the reference run."""
    constraint = kind_of(base, timing_type)
    search = plan(base, constraint, "rise", headers[HD], slew, slew)
    pin = constraint.pin
    for offset, lead in ((search.bracket[1], search.lead), (search.bracket[0], search.lead),
                         (REFERENCE, search.reference_lead)):
        corners = constraints.pwl_points(search, offset, lead)[pin]
        # times of the pin's source: idle, the assertion's ramp, then the release's ramp
        asserted_from, released_at = corners[2], corners[3]
        assert released_at - asserted_from >= ASSERTED - 1e-18


# the clock edge comes lead after ready: the later of its own crossing and what the moving
# edge needs at the bracket's far end, or at the reference for a setup's reference run; hd
# ramps are 1.667 times the slew
@pytest.mark.parametrize("base, timing_type, clock_slew, data_slew, lead, reference_lead", [
    ("dlxtn_1", "hold_rising", 1.5, 0.01, 1.25, 1.25),
    ("dlxtn_1", "hold_rising", 0.01, 1.5, GAP / NS + 1.0 + 1.25, GAP / NS + 1.0 + 1.25),
    ("dfrtp_4", "removal_rising", 1.5, 0.01, 1.25, 1.25),
    ("dfrtp_4", "removal_rising", 0.01, 1.5, GAP / NS + 0.5 + 1.25, GAP / NS + 0.5 + 1.25),
    ("dfxtp_1", "hold_rising", 1.5, 0.01, 1.25, 1.25),
    ("dfxtp_1", "hold_rising", 1.5, 1.5, GAP / NS + 1.0 + 1.25, GAP / NS + 1.0 + 1.25),
    ("dfxtp_1", "setup_rising", 1.5, 0.01, 1.25, 2.0 + 0.01 / 1.2),
    ("dfxtp_1", "setup_rising", 0.01, 1.5, 1.0 + 1.25, 2.0 + 1.25),
    ("dlxtn_1", "setup_rising", 0.01, 0.01, 1.0 + 0.01 / 1.2, 2.0 + 0.01 / 1.2),
    ("dfrtp_4", "recovery_rising", 1.5, 1.5, 1.0 + 1.25, 2.0 + 1.25),
])
def test_leads(headers, base, timing_type, clock_slew, data_slew, lead, reference_lead):
    header = headers[HD]
    constraint = kind_of(base, timing_type)
    search = plan(base, constraint, "rise", header, clock_slew, data_slew)
    clock = search.edges[constraint.related_pin][-1]
    for run_lead, wait in ((search.lead, lead), (search.reference_lead, reference_lead)):
        corners = constraints.pwl_points(search, 0.0, run_lead)[constraint.related_pin]
        crossing = corners[-2] + constraints.crossing(header, "rise", clock.ramp)
        assert crossing - search.ready == pytest.approx(wait * NS, rel=1e-9)


def test_wrong_way_edge(headers):
    constraint = ConstraintKind("RESET_B", "CLK", "recovery_rising", "push_out", ("fall",))
    with pytest.raises(ValueError, match="wrong way"):
        plan("dfrtp_4", constraint, "fall", headers[HD], 0.01, 0.01)


# pwl sources

def test_pwl_source_setup(headers):
    search = plan("dfxtp_1", SETUP, "rise", headers[HD], 0.01, 0.01)
    assert constraints.pwl_source(search, "D", 0) == (
        "vD d 0 pwl(0 0 {5.25e-10+lead-offset} 0 {5.416666667e-10+lead-offset} {vdd})")
    assert constraints.pwl_source(search, "CLK", 0) == (
        "vCLK clk 0 pwl(0 0 1e-10 0 1.166666667e-10 {vdd} 4.166666667e-10 {vdd} "
        "4.333333333e-10 0 {5.25e-10+lead} 0 {5.416666667e-10+lead} {vdd})")


@pytest.mark.parametrize("case", SEARCHES, ids=search_id)
def test_pwl_source_late_edges(headers, case):
    base, constraint, edge, stored = case
    kind = KINDS[base]
    search = plan(base, constraint, edge, headers[HDLL], 0.01, 1.5, stored)
    clock = constraint.related_pin
    text = constraints.pwl_source(search, constraint.pin, kind.idle[constraint.pin])
    sign = "-" if search.sign < 0 else "+"
    moved = re.findall(r"\{([-+.e0-9]+?)\+lead([-+])offset\}", text)
    assert [written_sign for _, written_sign in moved] == [sign, sign]
    clock_text = constraints.pwl_source(search, clock, kind.idle[clock])
    late = re.findall(r"\{([-+.e0-9]+?)\+lead\}", clock_text)
    assert len(late) == 2 and "offset" not in clock_text

    # the written expressions give the corners that pwl_points checked
    for offset, lead in runs(search):
        corners = constraints.pwl_points(search, offset, lead)
        at = [float(start) + lead + search.sign * offset for start, _ in moved]
        assert at == pytest.approx(corners[constraint.pin][-2:], abs=1e-18)
        at = [float(start) + lead for start in late]
        assert at == pytest.approx(corners[clock][-2:], abs=1e-18)

    for pin in kind.idle:
        if pin not in (constraint.pin, clock):
            text = constraints.pwl_source(search, pin, kind.idle[pin])
            assert "lead" not in text and "offset" not in text


def hand_search(edges: dict[str, list[Edge]]) -> Search:
    return Search("c0", SETUP, "rise", 0, 0, 0.01, 0.01, LOAD, edges, sign=-1,
                  bracket=(-1.0 * NS, 1.0 * NS), lead=0.5 * NS, reference_lead=1.5 * NS,
                  ready=1.0 * NS, settled=2.0 * NS, moved=2.0 * NS, expect=1,
                  trigger=("CLK", "rise"), output_edge="rise", idle={"CLK": 0, "D": 0})


def test_pwl_points_overlap():
    # D's fixed edge ends at 1 ns, where the moving edge starts at an offset of 1 ns and a
    # lead of 0.5 ns
    search = hand_search({
        "CLK": [Edge(1.5 * NS, 0.01 * NS, 1, late=True)],
        "D": [Edge(0.99 * NS, 0.01 * NS, 1), Edge(1.5 * NS, 0.01 * NS, 0, late=True,
                                                   moving=True)],
    })
    points = constraints.pwl_points(search, 0.999 * NS, 0.5 * NS)
    assert points["D"] == pytest.approx([0.0, 0.99 * NS, 1.0 * NS, 1.001 * NS, 1.011 * NS],
                                        abs=1e-18)
    assert points["CLK"] == pytest.approx([0.0, 2.0 * NS, 2.01 * NS], abs=1e-18)
    with pytest.raises(ValueError, match="overlap"):
        constraints.pwl_points(search, 1.0 * NS, 0.5 * NS)
    with pytest.raises(ValueError, match="overlap"):
        constraints.pwl_points(search, 1.5 * NS, 0.5 * NS)

    # a longer lead clears it
    points = constraints.pwl_points(search, 1.0 * NS, 0.6 * NS)
    assert points["D"][-2:] == pytest.approx([1.1 * NS, 1.11 * NS], abs=1e-18)
    assert points["CLK"] == pytest.approx([0.0, 2.1 * NS, 2.11 * NS], abs=1e-18)


def test_pwl_points_before_ready():
    # ready at 1 ns, which an offset of 1 ns and a lead of 0.4 ns miss by 0.1 ns
    search = hand_search({"CLK": [], "D": [Edge(1.5 * NS, 0.01 * NS, 1, late=True,
                                                moving=True)]})
    assert constraints.pwl_points(search, 0.5 * NS, 0.0)["D"] == pytest.approx(
        [0.0, 1.0 * NS, 1.01 * NS], abs=1e-18)
    with pytest.raises(ValueError, match="before the starting state has settled"):
        constraints.pwl_points(search, 1.0 * NS, 0.4 * NS)


def test_pwl_points_edge_at_zero():
    search = hand_search({"CLK": [Edge(0.0, 0.01 * NS, 1)], "D": []})
    with pytest.raises(ValueError, match="CLK"):
        constraints.pwl_points(search, 0.0, 0.0)


# deck bodies

def settings(body: str) -> list[tuple[str, str]]:
    """The offset and lead of each run, in order; a bisection's own offsets are indented."""
    return re.findall(r"^let (at|lead) = (\S+)$", body, re.M)


def counts(body: str) -> list[str]:
    """Each bisection's halvings as the deck first sets them."""
    return re.findall(r"^let s_count = (\d+)$", body, re.M)


def test_search_body_push_out(headers):
    header = headers[HD]
    search = plan("dfxtp_1", SETUP, "rise", header, 0.01, 0.01)
    body, expect = constraints.search_body(search, True, 10.0, "Q", header, 1.8)
    assert expect == ["c0_reference", "c0_push_out", "c0_pass_fail"]

    # the reference at its own lead; both bisections at the other, from the full bracket
    assert settings(body) == [("at", number(REFERENCE)), ("lead", number(search.reference_lead)),
                              ("lead", number(search.lead))]
    assert re.findall(r"^let s_(lo|hi) = (\S+)$", body, re.M)[:2] == [
        ("lo", number(-1.0 * NS)), ("hi", number(1.0 * NS))]
    assert counts(body) == ["16", "12"]
    # pass-fail takes its ends from the push-out runs at the same bracket
    assert body.count("let s_hiflag = s_histored") == 1
    steps = re.findall(r"^\s*tran 1p \$&m_stop 0 (\S+)$", body, re.M)
    assert steps == [number(constraints.MAX_STEP),
                     number(constraints.MAX_STEP * decks.RETRY_SHARE)] * 3

    # each error names the search
    errors = re.findall(r"echo uvtau: error: (.*)$", body, re.M)
    assert errors == [f"{search.name}: the reference at 2 ns does not store",
                      f"{search.name}: the push_out bracket from -1 to 1 ns does not change "
                      f"verdict",
                      f"{search.name}: the pass-fail bracket from -1 to 1 ns does not change "
                      f"verdict",
                      f"{search.name}: the pass-fail bracket from -1 to 1 ns does not change "
                      f"verdict"]


@pytest.mark.parametrize("timing_type, shared", [("setup_rising", True),
                                                  ("recovery_rising", False)])
def test_row_references(headers, timing_type, shared):
    # a released RESET_B's slew moves the reference, so recovery points keep their own
    header = headers[HD]
    constraint = kind_of("dfrtp_4", timing_type)
    row = [constraints.plan_search(f"c0r_0_{column}", KINDS["dfrtp_4"], constraint, "rise", 0,
                                   column, 0.01, slew, LOAD, header, SHARP)
           for column, slew in enumerate([0.01, 0.5, 1.5])]
    body, expect = constraints.row_body(row, set(), 10.0, "Q", header, 1.8)
    references = [name for name in expect if name.endswith("_reference")]
    assert references == (["c0r_0_0_reference"] if shared else
                          [f"c0r_0_{column}_reference" for column in range(3)])
    assert body.count(f"let at = {number(REFERENCE)}") == len(references)

    points = [(search, 50e-12, None) for search in row]
    bench = Bench("nokit__dfrtp_4", "tt", "plain", KINDS["dfrtp_4"], header, [], None, None,
                  1.8, 25.0, LOAD, SHARP)
    checked, names = [], []
    for search, at, _ in points:
        body, found = constraints.check_body(search, "push_out", at, None, "Q", header, 1.8,
                                             10.0, None if not checked or not shared
                                             else "c0r_0_0_check_reference")
        checked.append(body)
        names += found
    assert sum(f"let at = {number(REFERENCE)}" in body for body in checked) == (
        1 if shared else 3)
    assert constraints.shares_reference(row[0]) is shared


@pytest.mark.parametrize("pass_fail", [False, True])
def test_search_body_glitch(headers, pass_fail):
    header = headers[HD]
    search = plan("dfrtp_4", kind_of("dfrtp_4", "removal_rising"), "rise", header, 0.01, 0.01)
    body, expect = constraints.search_body(search, pass_fail, 10.0, "Q", header, 1.8)
    assert expect == ["c0_glitch", "c0_pass_fail"][:1 + pass_fail]
    assert settings(body) == [("lead", number(search.lead))]
    assert re.findall(r"^let s_(lo|hi) = (\S+)$", body, re.M)[:2] == [
        ("lo", number(-0.5 * NS)), ("hi", number(1.5 * NS))]
    assert counts(body) == ["12"] * (1 + pass_fail)

    # every run, pass-fail's too, watches Q until the moving edge has settled
    windows = re.findall(r"^\s*let m_late = lead \+ at \+ (\S+)$", body, re.M)
    assert windows == [number(search.moved)] * (1 + pass_fail)


def test_check_body_push_out(headers):
    header = headers[HD]
    search = plan("dfxtp_1", SETUP, "rise", header, 0.01, 0.01)
    at, pass_fail_at = -50e-12, -60e-12
    body, expect = constraints.check_body(search, "push_out", at, pass_fail_at, "Q", header, 1.8,
                                          10.0)
    assert constraints.push_out_window(10.0)[0] in body
    assert expect == ["c0_check_reference", "c0_check_delay", "c0_check_stored",
                      "c0_safe_stored", "c0_unsafe_stored"]
    lead = number(search.lead)
    assert settings(body) == [
        ("at", number(REFERENCE)), ("lead", number(search.reference_lead)),
        ("at", number(at)), ("lead", lead),
        ("at", number(pass_fail_at + constraints.CHECK_STEP)), ("lead", lead),
        ("at", number(pass_fail_at - constraints.CHECK_STEP)), ("lead", lead)]


def test_check_body_glitch(headers):
    header = headers[HD]
    search = plan("dfrtp_4", kind_of("dfrtp_4", "removal_rising"), "rise", header, 0.01, 0.01)
    at = 0.2 * NS
    body, expect = constraints.check_body(search, "glitch", at, None, "Q", header, 1.8, 10.0)
    assert "po_window = po_limit" not in body
    assert expect == ["c0_safe_quiet", "c0_unsafe_quiet"]
    lead = number(search.lead)
    assert settings(body) == [("at", number(at)), ("lead", lead),
                              ("at", number(at - constraints.CHECK_STEP)), ("lead", lead)]


# constraint tables

INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.01, 1.5]


@pytest.fixture(scope="module")
def bench(headers):
    return Bench("nokit__dfxtp_1", "tt", "plain", KINDS["dfxtp_1"], headers[HD], [], None, None,
                 1.8, 25.0, LOAD, SHARP)


@pytest.fixture(scope="module")
def grid(bench):
    """The dc history's searches of a setup table; test_histories_table_takes_the_larger
    takes the larger over histories."""
    plan = Plan(SETUP, "c0", INDEX_1, INDEX_2, 10.0)
    return plan, [search for search in constraints.grid_searches(plan, bench)
                  if search.history == "dc"]


def figure(search: Search) -> float:
    # unequal everywhere, and of opposite sign on the two edges
    value = (100 + 10 * search.row + search.column) * 1e-12
    return value if search.edge == "rise" else -value


def figures(searches: list[Search], method: str = "push_out") -> dict[str, float]:
    return {f"{search.label.lower()}_{method}": figure(search) for search in searches}


def tables(plan: Plan, searches: list[Search], printed: dict[str, float], method=None):
    return constraints.constraint_tables(plan, searches, printed,
                                         constraints.grid_shape(plan), method)


def test_constraint_tables(grid):
    plan, searches = grid
    assert len(searches) == 2 * 3 * 2
    assert constraints.grid_shape(plan) == (3, 2)
    expected = {
        "rise_constraint": np.array([[0.100, 0.101], [0.110, 0.111], [0.120, 0.121]]),
        "fall_constraint": -np.array([[0.100, 0.101], [0.110, 0.111], [0.120, 0.121]]),
    }
    for order in (searches, searches[::-1]):
        made = tables(plan, order, figures(searches))
        assert set(made) == set(expected)
        for name, table in expected.items():
            assert made[name] == pytest.approx(table, rel=1e-12), name


def test_constraint_tables_centres(grid, bench):
    plan, _ = grid
    centres = constraints.centre_searches(plan, bench)
    assert constraints.centre_shape(plan) == (2, 1)
    assert [search.label for search in centres] == [
        "uc0r_0_0", "uc0r_1_0", "uc0rk_0_0", "uc0rk_1_0", "uc0f_0_0", "uc0f_1_0", "uc0fk_0_0",
        "uc0fk_1_0"]
    for order in (centres, centres[::-1]):
        made = constraints.constraint_tables(plan, order, figures(centres),
                                             constraints.centre_shape(plan))
        assert made["rise_constraint"] == pytest.approx(np.array([[0.100], [0.110]]),
                                                        rel=1e-12)
        assert made["fall_constraint"] == pytest.approx(-np.array([[0.100], [0.110]]),
                                                        rel=1e-12)


def test_constraint_tables_by_method(grid):
    plan, searches = grid
    printed = figures(searches) | {name: 0.0 for name in figures(searches, "pass_fail")}
    assert tables(plan, searches, printed)["rise_constraint"][2, 1] == (
        pytest.approx(0.121, rel=1e-12))
    assert tables(plan, searches, printed, "pass_fail")["rise_constraint"][2, 1] == 0.0


@pytest.mark.parametrize("missing", [0, 5, 11])
def test_constraint_tables_missing_figure(grid, missing):
    plan, searches = grid
    printed = figures(searches)
    del printed[f"{searches[missing].label.lower()}_push_out"]
    with pytest.raises(ValueError, match="not printed"):
        tables(plan, searches, printed)


@pytest.mark.parametrize("missing", [0, 5, 11])
def test_constraint_tables_missing_search(grid, missing):
    plan, searches = grid
    kept = searches[:missing] + searches[missing + 1:]
    with pytest.raises(ValueError, match="not whole"):
        tables(plan, kept, figures(searches))


def test_constraint_tables_garbled_figure(grid):
    plan, searches = grid
    printed = figures(searches)
    printed[f"{searches[3].label.lower()}_push_out"] = float("nan")
    with pytest.raises(ValueError, match="not whole"):
        tables(plan, searches, printed)


@pytest.mark.parametrize("axis", ["row", "column"])
def test_constraint_tables_missing_last_line(grid, axis):
    plan, searches = grid
    last = {"row": len(INDEX_1) - 1, "column": len(INDEX_2) - 1}[axis]
    kept = [search for search in searches if getattr(search, axis) != last]
    with pytest.raises(ValueError, match="not whole"):
        tables(plan, kept, figures(searches))


def test_degrade_only_for_push_out(grid):
    plan, searches = grid
    made = tables(plan, searches, figures(searches))
    assert constraints.constraint_model(plan, made).violation_delay_degrade_pct == 10.0
    glitch = Plan(ConstraintKind("D", "GATE_N", "hold_rising", "glitch"), "c1", INDEX_1,
                  INDEX_2, 10.0)
    assert constraints.constraint_model(glitch, made).violation_delay_degrade_pct is None


# sources moved by alter

@pytest.mark.parametrize("base, timing_type, edge", [
    ("dfxtp_1", "setup_rising", "fall"), ("dfxtp_1", "hold_rising", "rise"),
    ("dfrtp_4", "recovery_rising", "rise"), ("dlxtn_1", "hold_rising", "fall")])
def test_alter_matches_corners(headers, base, timing_type, edge):
    search = plan(base, kind_of(base, timing_type), edge, headers[HDLL], 0.5, 1.5)
    lines = constraints.alter_lines(search, 1.8).splitlines()
    assert not any("alterparam" in line or line.strip() == "reset" for line in lines)

    # each late corner's expression, evaluated at a bracket end and at the reference
    for at, lead in ((search.bracket[0], search.lead), (constraints.REFERENCE,
                                                         search.reference_lead)):
        values = {}
        for line in lines:
            if line.startswith("let "):
                name, expression = line[4:].split(" = ")
                values[name] = eval(expression, {"lead": lead, "at": at})
        expected = constraints.pwl_points(search, at, lead)
        for line in lines:
            if not line.startswith("alter "):
                continue
            pin = line.split("@v")[1].split("[")[0].upper()
            words = line.split("[ ")[1].rstrip(" ]").split()
            times = [values[word[2:]] if word.startswith("$&") else float(word)
                     for word in words[0::2]]
            levels = [float(word) for word in words[1::2]]
            assert times == pytest.approx(expected[pin], abs=1e-18), pin
            assert set(levels) <= {0.0, 1.8}
            assert levels[-1] == (1.8 if search.edges[pin][-1].level else 0.0)


# what a flip-flop's searches store, walked through logically

def level_at(search: Search, pin: str, time: float, offset: float, lead: float) -> int:
    """A pin's level at a time, each edge counted from its 50 percent point."""
    level = search.idle[pin]
    for item in search.edges[pin]:
        if constraints.edge_start(search, item, offset, lead) + item.ramp / 2 <= time:
            level = item.level
    return level


def captured(search: Search, time: float, offset: float, lead: float) -> int:
    """The value a flip-flop's data inputs present at a time: D, or SCD while SCE is high."""
    if "SCE" in search.idle and level_at(search, "SCE", time, offset, lead):
        return level_at(search, "SCD", time, offset, lead)
    return level_at(search, "D", time, offset, lead)


SYNCHRONOUS = [case for case in SEARCHES if KINDS[case[0]].group == "ff"
               and case[1].timing_type in ("setup_rising", "hold_rising")]
MUXED = [(case, mux) for case in SYNCHRONOUS
         for mux in constraints.mux_states(KINDS[case[0]], case[1])]


@pytest.mark.parametrize("case, mux", MUXED,
                         ids=[f"{search_id(case)}{'-' + mux if mux else ''}" for case, mux in MUXED])
def test_search_stores_the_new_value(headers, case, mux):
    base, constraint, edge, stored = case
    search = plan(base, constraint, edge, headers[HD], 0.01, 0.01, stored, mux)
    clock = search.edges["CLK"]
    start = clock[0].start + clock[0].ramp / 2
    fail_end, pass_end = search.bracket

    # the starting pulse stores the other value, the late clock edge the expected one
    assert captured(search, start, pass_end, search.lead) == 1 - search.expect
    edge_time = constraints.edge_start(search, clock[-1], 0.0, search.lead) + clock[-1].ramp / 2
    assert captured(search, edge_time, pass_end, search.lead) == search.expect
    if constraint.timing_type == "setup_rising":
        assert captured(search, edge_time, fail_end, search.lead) == 1 - search.expect
    else:
        # the hold edge undoes it, after the clock at the pass end and before it at the fail end
        assert captured(search, edge_time, fail_end, search.lead) == 1 - search.expect
        assert captured(search, edge_time + 2 * NS, pass_end, search.lead) == 1 - search.expect

    # the unselected data input stays high from the start, and a moving SCE leaves both data
    # inputs still while it selects the stored value before the clock edge
    if mux == "high":
        other = constraints.unselected(constraint)
        assert [item.level for item in search.edges[other]] == [1]
        assert search.edges[other][0].start < start
    if mux == "moving":
        assert all(len(search.edges[name]) <= 1 for name in ("D", "SCD"))
        assert [item.level for item in search.edges["SCE"]][-2:] == [
            1 - int(edge == "rise"), int(edge == "rise")]
        moved = search.edges["SCE"][-2]
        assert start < moved.start and moved.start + moved.ramp <= search.ready + 1e-18


def test_mux_states_of_every_kind(headers):
    found = {(base, item.pin, item.timing_type): constraints.mux_states(KINDS[base], item)
             for base, kind in KINDS.items() for item in kind.constraints}
    for (base, pin, timing_type), states in found.items():
        if base != "sdfxtp_1":
            assert states == ("",), (base, pin)
        elif pin == "SCE":
            assert states == (("", "moving") if timing_type == "hold_rising" else ("",))
        else:
            assert states == ("", "high"), (pin, timing_type)
    with pytest.raises(ValueError, match="mux state"):
        plan("dfxtp_1", SETUP, "rise", headers[HD], 0.01, 0.01, mux="high")
    scd = kind_of_pin("sdfxtp_1", "SCD", "setup_rising")
    with pytest.raises(ValueError, match="mux state"):
        plan("sdfxtp_1", scd, "rise", headers[HD], 0.01, 0.01, mux="moving")
    with pytest.raises(ValueError, match="mux state"):
        constraints.mux_phrase(scd, "nokit")
    assert constraints.mux_phrase(scd, "high") == " with D at 1"


def kind_of_pin(base: str, pin: str, timing_type: str) -> ConstraintKind:
    constraint, = [item for item in KINDS[base].constraints
                   if (item.pin, item.timing_type) == (pin, timing_type)]
    return constraint


@pytest.fixture(scope="module")
def scan_grid(headers):
    bench = Bench("nokit__sdfxtp_1", "tt", "plain", KINDS["sdfxtp_1"], headers[HD], [], None,
                  None, 1.8, 25.0, LOAD, SHARP)
    plan_of = Plan(kind_of_pin("sdfxtp_1", "SCD", "hold_rising"), "c3", INDEX_1, INDEX_2, 10.0)
    return plan_of, constraints.grid_searches(plan_of, bench)


@pytest.mark.parametrize("larger", ["", "high"])
def test_mux_table_takes_the_larger(scan_grid, larger):
    from uvtau import characterise

    plan_of, searches = scan_grid
    # SCD's hold: both edges, D low and high, the dc history alone, 3 by 2 points
    assert len(searches) == 2 * 2 * 3 * 2
    assert {search.label.split("_")[0] for search in searches} == {"c3r", "c3ro", "c3f", "c3fo"}
    printed = {f"{search.label.lower()}_push_out": figure(search) + (
        6e-12 if search.mux == larger else 0.0) for search in searches}
    for order in (searches, searches[::-1]):
        made = tables(plan_of, order, printed)
        assert made["rise_constraint"][2, 0] == pytest.approx(0.126, rel=1e-12)
        assert made["fall_constraint"][2, 0] == pytest.approx(-0.114, rel=1e-12)
    model = constraints.constraint_model(plan_of, tables(plan_of, searches, printed))
    for search in searches:
        assert characterise.deciding(plan_of, search, model, printed) == (search.mux == larger)
    # a flip-flop's row is one clock slew
    rows = constraints.rows_of(searches)
    assert len(rows) == 2 * 2 * 3
    assert sum(" with D at 1 " in constraints.row_name(row) for row in rows) == 6


def test_select_searches_store_either_level(headers):
    cases = [case for case in SEARCHES if case[1].select]
    assert {(case[1].timing_type, case[2], case[3]) for case in cases} == {
        (timing_type, edge, stored) for timing_type in ("setup_rising", "hold_rising")
        for edge in ("rise", "fall") for stored in (0, 1)}
    with pytest.raises(ValueError, match="stored level"):
        plan("sdfxtp_1", cases[0][1], "rise", headers[HD], 0.01, 0.01, None)
    with pytest.raises(ValueError, match="stored level"):
        plan("sdfxtp_1", KINDS["sdfxtp_1"].constraints[0], "rise", headers[HD], 0.01, 0.01, 1)


# a select pin writes the larger of its two stored levels' values

@pytest.fixture(scope="module")
def select_grid(headers):
    bench = Bench("nokit__sdfxtp_1", "tt", "plain", KINDS["sdfxtp_1"], headers[HD], [], None,
                  None, 1.8, 25.0, LOAD, SHARP)
    select, = [item for item in KINDS["sdfxtp_1"].constraints
               if item.select and item.timing_type == "setup_rising"]
    plan = Plan(select, "c4", INDEX_1, INDEX_2, 10.0)
    return plan, constraints.grid_searches(plan, bench)


@pytest.mark.parametrize("larger", [0, 1])
def test_select_table_takes_the_larger(select_grid, larger):
    plan, searches = select_grid
    assert len(searches) == 2 * 2 * 2 * 3 * 2
    assert {search.label.split("_")[0] for search in searches} == {
        f"c4{edge}s{stored}{history}" for edge in "rf" for stored in "01" for history in ("", "k")}
    printed = {f"{search.label.lower()}_push_out": figure(search) + (
        5e-12 if search.stored == larger else 0.0) for search in searches}
    for order in (searches, searches[::-1]):
        made = tables(plan, order, printed)
        assert made["rise_constraint"][1, 1] == pytest.approx(0.116, rel=1e-12)
        assert made["fall_constraint"][1, 1] == pytest.approx(-0.106, rel=1e-12)


def test_deciding_search(select_grid):
    from uvtau import characterise

    plan, searches = select_grid
    printed = {f"{search.label.lower()}_push_out": figure(search) + (
        5e-12 if search.stored == 1 else 0.0) for search in searches}
    model = constraints.constraint_model(plan, tables(plan, searches, printed))
    for search in searches:
        assert characterise.deciding(plan, search, model, printed) == (search.stored == 1)
    del printed[f"{searches[0].label.lower()}_push_out"]
    with pytest.raises(ValueError, match="not printed"):
        characterise.deciding(plan, searches[0], model, printed)


def test_forced_level():
    assert constraints.forced_level(KINDS["dfrtp_4"], "RESET_B") == 0
    assert constraints.forced_level(KINDS["dfstp_2"], "SET_B") == 1
    # SET_B is part of RESET_B's name, and D of neither group
    assert constraints.forced_level(KINDS["dfrtp_4"], "SET_B") is None
    assert constraints.forced_level(KINDS["dfstp_2"], "D") is None


# finding 59: the latch's starting state was set by opening the latch 0.3 ns before the
# constrained edge could come, which the extracted hdll dlxtn_1 did not follow in time (Q was
# still at 0 V when D fell, 0.31 ns after GATE_N opened, in the release probe of 2026-12-20)
@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slews", [(0.01, 0.01), (1.5, 1.5)])
def test_latch_open_before_constrained_edge(headers, timing_type, edge, slews):
    constraint = kind_of("dlxtn_1", timing_type)
    search = plan("dlxtn_1", constraint, edge, headers[HD], *slews)
    opened = search.edges[constraint.related_pin][0]
    assert opened.level == 0 and not opened.late
    assert search.ready - (opened.start + opened.ramp) >= ASSERTED - 1e-18

    # the moving edge comes no earlier than ready at either end of the bracket or in the
    # reference run
    for offset, lead in ((search.bracket[0], search.lead), (search.bracket[1], search.lead),
                         (REFERENCE, search.reference_lead)):
        times = constraints.pwl_points(search, offset, lead)
        assert min(times["D"][-2], times["GATE_N"][-2]) >= search.ready - 1e-18


# starting histories

def test_histories_of_every_kind():
    found = {(base, item.pin, item.timing_type): constraints.histories(KINDS[base], item)
             for base, kind in KINDS.items() for item in kind.constraints}
    for (base, pin, timing_type), histories in found.items():
        if pin in ("RESET_B", "SET_B"):
            assert histories == ("dc", "clocked", "running"), (base, pin)
        elif base != "dlxtn_1" and timing_type == "hold_rising":
            assert histories == ("dc",), (base, pin)
        elif base == "dlxtn_1":
            assert histories == ("dc", "transparent", "clocked"), (base, pin)
        else:
            assert histories == ("dc", "clocked"), (base, pin)
    with pytest.raises(ValueError, match="history"):
        constraints.history_phrase("nokit")


def test_dc_history_keeps_its_layout(headers):
    """The dc history is the sequence that the searches had before the others came."""
    for base, constraint, edge, stored in SEARCHES:
        search = plan(base, constraint, edge, headers[HDLL], 0.01, 0.5, stored)
        assert search.history == "dc"
        assert " after a clock cycle" not in search.name and "running" not in search.name


def latch_searches(headers, timing_type: str, edge: str, history: str) -> tuple[Search, Search]:
    """The hd latch's search at 0.01 and 0.01 ns in the dc history and in another."""
    constraint = kind_of("dlxtn_1", timing_type)
    return (plan("dlxtn_1", constraint, edge, headers[HD], 0.01, 0.01),
            constraints.plan_search("c0", KINDS["dlxtn_1"], constraint, edge, 0, 0, 0.01, 0.01,
                                    LOAD, headers[HD], SHARP, history=history))


# the latch closes on the held value and opens again; each phase of the cycle lasts a
# settling allowance
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hand_worked_latch_closing(headers, edge):
    dc, search = latch_searches(headers, "setup_rising", edge, "clocked")
    ramp = 0.01 * NS / 0.6
    half = 0.5 * ramp
    settle = decks.settle_time(LOAD, 1)
    # setup of a rising D holds 0, so D stays low; a falling D first takes 1
    start = 0.1 * NS + (ramp + GAP if edge == "fall" else 0.0)
    opened = start + 2 * ramp + 2 * settle
    ready = opened + ramp + ASSERTED
    expected = {
        "GATE_N": [Edge(start, ramp, 0), Edge(start + ramp + settle, ramp, 1),
                   Edge(opened, ramp, 0), Edge(ready - half, ramp, 1, late=True)],
        "D": ([Edge(0.1 * NS, ramp, 1)] if edge == "fall" else [])
        + [Edge(ready - half, ramp, int(edge == "rise"), late=True, moving=True)],
    }
    same_edges(search, expected)
    assert search.ready == pytest.approx(ready, abs=1e-18)
    assert search.ready - dc.ready == pytest.approx(2 * ramp + 2 * settle, abs=1e-18)
    assert (search.lead, search.reference_lead, search.expect) == (
        dc.lead, dc.reference_lead, dc.expect)
    assert search.name == dc.name.replace(" against", " after a clock cycle against")


# the latch stands open on the held value at the operating point, then closes and opens
# once, each phase a settling allowance long
@pytest.mark.parametrize("timing_type, edge, held", [
    ("setup_rising", "rise", 0), ("setup_rising", "fall", 1),
    ("hold_rising", "rise", 0), ("hold_rising", "fall", 1)])
def test_hand_worked_latch_transparency(headers, timing_type, edge, held):
    dc, search = latch_searches(headers, timing_type, edge, "transparent")
    ramp = 0.01 * NS / 0.6
    half = 0.5 * ramp
    settle = decks.settle_time(LOAD, 1)
    wait = ASSERTED if timing_type == "setup_rising" else max(settle, ASSERTED)
    closed = 0.1 * NS
    ready = closed + 2 * ramp + settle + wait
    same_edges(search, {
        "GATE_N": [Edge(closed, ramp, 1), Edge(closed + ramp + settle, ramp, 0),
                   Edge(ready - half, ramp, 1, late=True)],
        "D": [Edge(ready - half, ramp, int(edge == "rise"), late=True, moving=True)],
    })
    assert search.idle == {"GATE_N": 0, "D": held}
    assert dc.idle == {"GATE_N": 1, "D": 0}
    assert constraints.pwl_source(search, "GATE_N", 0).startswith("vGATE_N gate_n 0 pwl(0 0 ")
    assert f"pwl(0 {('0', '{vdd}')[held]} " in constraints.pwl_source(search, "D", held)
    assert search.ready == pytest.approx(ready, abs=1e-18)
    assert (search.lead, search.reference_lead, search.expect) == (
        dc.lead, dc.reference_lead, dc.expect)
    assert search.name == dc.name.replace(" against", " after standing transparent against")


def test_flip_flop_never_transparent(headers):
    with pytest.raises(ValueError, match="no latch"):
        constraints.plan_search("c0", KINDS["dfxtp_1"], kind_of("dfxtp_1", "setup_rising"),
                                "rise", 0, 0, 0.01, 0.01, LOAD, headers[HD], SHARP,
                                history="transparent")


# the reset of a clocked dfrtp_4 follows a clock cycle that stores D's 1; with the clock
# running, the clock pulses once while RESET_B is held low
@pytest.mark.parametrize("history", ["clocked", "running"])
@pytest.mark.parametrize("timing_type", ["recovery_rising", "removal_rising"])
def test_hand_worked_asynchronous_histories(headers, history, timing_type):
    constraint = kind_of("dfrtp_4", timing_type)
    search = constraints.plan_search("c0", KINDS["dfrtp_4"], constraint, "rise", 0, 0, 0.01,
                                     0.01, LOAD, headers[HD], SHARP, history=history)
    ramp = 0.01 * NS / 0.6
    half = 0.5 * ramp
    settle = decks.settle_time(LOAD, 4)
    wait = ASSERTED if timing_type == "recovery_rising" else max(settle, ASSERTED)
    pulse = 0.1 * NS
    if history == "clocked":
        asserted = pulse + ramp + START + 2 * ramp + 2 * settle
        clock = [Edge(pulse + ramp + START, ramp, 1),
                 Edge(pulse + 2 * ramp + START + settle, ramp, 0)]
        ready = asserted + ramp + wait
    else:
        asserted = pulse + ramp + START
        rise = asserted + ramp + START
        clock = [Edge(rise, ramp, 1), Edge(rise + ramp + settle, ramp, 0)]
        ready = rise + 2 * ramp + settle + wait
    same_edges(search, {
        "CLK": clock + [Edge(ready - half, ramp, 1, late=True)],
        "D": [Edge(pulse, ramp, 1)],
        "RESET_B": [Edge(asserted, ramp, 0),
                    Edge(ready - half, ramp, 1, late=True, moving=True)],
    })
    assert search.ready == pytest.approx(ready, abs=1e-18)
    # the pin is held asserted at least ASSERTED after the last clock edge before the
    # measured one, at either end of the bracket and in the reference
    for offset, lead in ((search.bracket[0], search.lead), (search.bracket[1], search.lead),
                         (REFERENCE, search.reference_lead)):
        times = constraints.pwl_points(search, offset, lead)
        assert times["RESET_B"][3] - times["CLK"][4] >= ASSERTED - 1e-18


@pytest.fixture(scope="module")
def latch_grid(headers):
    bench = Bench("nokit__dlxtn_1", "tt", "plain", KINDS["dlxtn_1"], headers[HD], [], None,
                  None, 1.8, 25.0, LOAD, SHARP)
    plan_of = Plan(kind_of("dlxtn_1", "setup_rising"), "c0", INDEX_1, INDEX_2, 10.0)
    return plan_of, constraints.grid_searches(plan_of, bench)


@pytest.mark.parametrize("larger", ["dc", "transparent", "clocked"])
def test_histories_table_takes_the_larger(latch_grid, larger):
    from uvtau import characterise

    plan_of, searches = latch_grid
    assert len(searches) == 2 * 3 * 3 * 2
    assert {search.label[:4] for search in searches} == {
        "c0r_", "c0rk", "c0rt", "c0f_", "c0fk", "c0ft"}
    assert len({search.label for search in searches}) == len(searches)
    printed = {f"{search.label.lower()}_push_out": figure(search) + (
        3e-12 if search.history == larger else 0.0) for search in searches}
    for order in (searches, searches[::-1]):
        made = tables(plan_of, order, printed)
        assert made["rise_constraint"][1, 1] == pytest.approx(0.114, rel=1e-12)
        assert made["fall_constraint"][1, 1] == pytest.approx(-0.108, rel=1e-12)
    model = constraints.constraint_model(plan_of, tables(plan_of, searches, printed))
    for search in searches:
        assert characterise.deciding(plan_of, search, model, printed) == (
            search.history == larger)

    # each history searches rows of its own, and names itself
    rows = constraints.rows_of(searches)
    assert len(rows) == 2 * 3 * 2
    assert all(len({search.history for search in row}) == 1 for row in rows)
    assert sum("after a clock cycle" in constraints.row_name(row) for row in rows) == 4
    assert sum("after standing transparent" in constraints.row_name(row) for row in rows) == 4
