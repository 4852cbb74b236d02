import csv
import random
import re
from pathlib import Path

import numpy as np
import pytest

from uvtau import characterise, checks, constraints, decks, kit, ngspice, sweeps
from uvtau.cells import KINDS, library_of
from uvtau.constraints import BRACKET, REFERENCE, Bench, Edge
from uvtau.decks import NS, PF
from uvtau.sweeps import PS, Sweep

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
SEARCHED_FLOP = "sky130_fd_sc_hdll__dfrtp_4"
LOAD = 0.0005 * PF
SHARP = 0.01

# hd dfxtp_1 D rise at the smallest slews, as measured: pass-fail and 10 percent setup
PASS_FAIL = 29.7852 * PS
TEN_PERCENT = 35.7666 * PS


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def header(cfg):
    return kit.read_header(cfg.header_liberty_path(HD, "tt"))


@pytest.fixture(scope="module")
def sweep(header):
    bench = Bench("nokit__dfxtp_1", "tt", "plain", KINDS["dfxtp_1"], header, [], None, None,
                  1.8, 25.0, LOAD, SHARP)
    setup = constraints.plan_search("c0r_0_0", bench.kind, KINDS["dfxtp_1"].constraints[0],
                                    "rise", 0, 0, 0.01, 0.01, LOAD, header, SHARP)
    return Sweep(bench.cell, bench, setup, 10.0)


# offsets of the curve

def test_curve_offsets():
    offsets = sweeps.curve_offsets(PASS_FAIL, TEN_PERCENT)
    assert offsets[0] == REFERENCE and offsets[-1] == PASS_FAIL
    assert all(later < earlier for earlier, later in zip(offsets, offsets[1:]))

    # either side of the 10 percent setup, never on it
    around = [TEN_PERCENT + sign * step for step in sweeps.AROUND for sign in (-1, 1)]
    for offset in around:
        assert min(abs(np.array(offsets) - offset)) < 1e-18
    assert min(abs(np.array(offsets) - TEN_PERCENT)) > 0.1 * PS

    # the rest geometric in the distance from the pass-fail setup, densest at the steep end
    geometric = [offset - PASS_FAIL for offset in offsets
                 if offset != PASS_FAIL and min(abs(np.array(around) - offset)) > 1e-18]
    assert len(geometric) == sweeps.CURVE_POINTS
    assert geometric[-1] == pytest.approx(sweeps.NEAREST, rel=1e-9)
    ratios = [earlier / later for earlier, later in zip(geometric, geometric[1:])]
    assert ratios == pytest.approx([ratios[0]] * len(ratios), rel=1e-6)
    assert 1.5 < ratios[0] < 1.7
    gaps = np.diff(sorted(offsets))
    assert gaps[0] < 0.3 * PS and gaps[-1] > 500 * PS
    assert len(offsets) == sweeps.CURVE_POINTS + 1 + len(around)


def test_curve_offsets_near_pass_fail():
    # the points below a 10 percent setup 1.5 ps above pass-fail would fall under it
    offsets = sweeps.curve_offsets(PASS_FAIL, PASS_FAIL + 1.5 * PS)
    assert min(offsets) == PASS_FAIL
    distances = np.array(offsets) - PASS_FAIL
    for distance in (0.5 * PS, 2.5 * PS, 3.5 * PS):
        assert min(abs(distances - distance)) < 1e-18
    assert min(abs(distances + 0.5 * PS)) > 0.1 * PS
    assert len(offsets) == sweeps.CURVE_POINTS + 1 + 3


def test_curve_offsets_no_room():
    with pytest.raises(ValueError, match="no curve"):
        sweeps.curve_offsets(REFERENCE, REFERENCE)


def test_setup_values():
    values = sweeps.setup_values(PASS_FAIL)
    assert len(values) == sweeps.SETUPS
    assert values[0] == PASS_FAIL and values[-1] == REFERENCE
    distances = [value - PASS_FAIL for value in values[1:]]
    assert distances[0] == pytest.approx(sweeps.FIRST_STEP, rel=1e-9)
    ratios = [later / earlier for earlier, later in zip(distances, distances[1:])]
    assert ratios == pytest.approx([ratios[0]] * len(ratios), rel=1e-6)
    with pytest.raises(ValueError, match="no setups"):
        sweeps.setup_values(REFERENCE - 0.5 * PS)


# the 10 percent point of a curve

# unequal spacing and unequal delays, reference 100 ps, limit 110 ps: the crossing lies
# between 37 ps (113 ps) and 40 ps (108 ps), at 37 + 3 * 3 / 5 ps
CURVE = [(2000, 100.0), (500, 99.5), (100, 101.0), (50, 105.0), (40, 108.0), (37, 113.0),
         (33, 130.0), (30, 150.0)]
CROSSING = 38.8 * PS


@pytest.mark.parametrize("order", ["descending", "ascending", "shuffled"])
def test_ten_percent_point(order):
    points = list(CURVE)
    if order == "ascending":
        points.reverse()
    elif order == "shuffled":
        random.Random(7).shuffle(points)
    offsets = [offset * PS for offset, _ in points]
    delays = [delay * PS for _, delay in points]
    assert sweeps.ten_percent_point(offsets, delays, 100 * PS, 10.0) == pytest.approx(
        CROSSING, abs=1e-18)


def test_ten_percent_point_dip():
    # a curve that dips under its reference before it rises crosses once
    offsets = [2000 * PS, 150 * PS, 90 * PS, 80 * PS]
    delays = [150 * PS, 149 * PS, 160 * PS, 170 * PS]
    limit = 165 * PS
    expected = 80 * PS + (170 - 165) / (170 - 160) * 10 * PS
    assert sweeps.ten_percent_point(offsets, delays, 150 * PS, 10.0) == pytest.approx(
        expected, abs=1e-18)
    assert limit == pytest.approx(150 * PS * 1.1)


@pytest.mark.parametrize("offsets, delays, match", [
    ([2000, 100, 50], [100, 105, 109], "stays within"),
    ([2000, 100, 50], [111, 105, 120], "largest offset"),
    ([2000, 50, 50], [100, 105, 120], "repeats"),
    ([2000, 100, 50], [100, float("nan"), 120], "not finite"),
    ([2000, 100], [100, 105, 120], "two or more"),
    ([2000], [100], "two or more"),
])
def test_ten_percent_point_garbled(offsets, delays, match):
    with pytest.raises(ValueError, match=match):
        sweeps.ten_percent_point([value * PS for value in offsets],
                                 [value * PS for value in delays], 100 * PS, 10.0)


@pytest.mark.parametrize("reference, percent", [(0.0, 10.0), (float("nan"), 10.0),
                                                (100 * PS, 0.0)])
def test_ten_percent_point_bad_reference(reference, percent):
    with pytest.raises(ValueError, match="reference"):
        sweeps.ten_percent_point([2000 * PS, 30 * PS], [100 * PS, 150 * PS], reference, percent)


@pytest.mark.parametrize("apart, passed", [(0.49, True), (0.51, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement(apart, passed, sign):
    verdict = sweeps.agreement("nokit arc", TEN_PERCENT + sign * apart * PS, TEN_PERCENT)
    assert verdict.passed is passed
    assert "nokit arc" in str(verdict) and f"{apart:.3f} ps apart" in verdict.detail


# figures read back

def curve_figures(count: int) -> dict[str, float]:
    figures = {}
    for number_of in range(count):
        figures[f"qr_{number_of}_delay"] = (150 + number_of) * PS
        figures[f"qr_{number_of}_stored"] = 1.0
    return figures


def test_read_curve(sweep):
    offsets = sweeps.curve_offsets(PASS_FAIL, TEN_PERCENT)
    read, delays = sweeps.read_curve(sweep, curve_figures(len(offsets)), offsets)
    assert list(read) == offsets
    assert list(delays) == [(150 + number_of) * PS for number_of in range(len(offsets))]


@pytest.mark.parametrize("name, value, match", [
    ("qr_3_delay", None, "not printed"),
    ("qr_3_stored", None, "not printed"),
    ("qr_3_stored", 0.5, "not 0 or 1"),
    ("qr_3_stored", 0.0, "does not store"),
    ("qr_3_delay", -1e-12, "not a positive time"),
    ("qr_3_delay", float("nan"), "not a positive time"),
])
def test_read_curve_garbled(sweep, name, value, match):
    offsets = sweeps.curve_offsets(PASS_FAIL, TEN_PERCENT)
    figures = curve_figures(len(offsets))
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ValueError, match=match):
        sweeps.read_curve(sweep, figures, offsets)


BEYOND = [False] * 3 + [True] * 7


def tradeoff_figures() -> dict[str, float]:
    figures = {"tr_reference": 168 * PS}
    for number_of, beyond in enumerate(BEYOND):
        figures[f"tr_{number_of}_pass_fail"] = (12 - 8 * number_of) * PS
        if beyond:
            figures[f"tr_{number_of}_push_out"] = (20 - 7 * number_of) * PS
    return figures


def test_read_tradeoff(sweep):
    setups = sweeps.setup_values(PASS_FAIL)
    holds, pushed = sweeps.read_tradeoff(sweep, tradeoff_figures(), setups, BEYOND)
    assert holds == [(12 - 8 * number_of) * PS for number_of in range(10)]
    assert pushed == [None] * 3 + [(20 - 7 * number_of) * PS for number_of in range(3, 10)]


@pytest.mark.parametrize("name, value, match", [
    ("tr_reference", None, "not printed"),
    ("tr_reference", 0.0, "not a positive time"),
    ("tr_0_pass_fail", None, "not printed"),
    ("tr_9_push_out", None, "not printed"),
    ("tr_5_pass_fail", float("nan"), "is nan"),
    ("tr_5_push_out", float("inf"), "is inf"),
])
def test_read_tradeoff_garbled(sweep, name, value, match):
    figures = tradeoff_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ValueError, match=match):
        sweeps.read_tradeoff(sweep, figures, sweeps.setup_values(PASS_FAIL), BEYOND)


def test_read_tradeoff_blank_below(sweep):
    # a push-out hold printed at or below the written setup is never taken
    figures = tradeoff_figures() | {"tr_0_push_out": 30 * PS}
    _, pushed = sweeps.read_tradeoff(sweep, figures, sweeps.setup_values(PASS_FAIL), BEYOND)
    assert pushed[0] is None


SEARCHED = {"c0r_0_0_pass_fail": PASS_FAIL, "c0r_0_0_push_out": TEN_PERCENT,
            "c0r_0_0_reference": 168 * PS}


def test_searched(sweep):
    pass_fail, ten_percent, reference = sweeps.searched(sweep, SEARCHED)
    assert (pass_fail, reference) == (PASS_FAIL, 168 * PS)
    assert ten_percent == constraints.written(TEN_PERCENT)


@pytest.mark.parametrize("name, value, match", [
    ("c0r_0_0_pass_fail", None, "not printed"),
    ("c0r_0_0_push_out", None, "not printed"),
    ("c0r_0_0_reference", None, "not printed"),
    ("c0r_0_0_pass_fail", float("nan"), "outside"),
    ("c0r_0_0_pass_fail", 1.0 * NS, "outside"),
    ("c0r_0_0_push_out", 20 * PS, "below the pass-fail"),
    ("c0r_0_0_reference", -1.0, "not a positive time"),
])
def test_searched_garbled(sweep, name, value, match):
    figures = dict(SEARCHED)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ValueError, match=match):
        sweeps.searched(sweep, figures)


# files

def test_write_csv(tmp_path):
    curve = sweeps.Curve(np.array([2000 * PS, 40 * PS]), np.array([150 * PS, 165.5 * PS]),
                         150 * PS, 30 * PS, 38 * PS, 38.2 * PS)
    tradeoff = sweeps.Tradeoff([30 * PS, 2000 * PS], [12.5 * PS, -54.6875 * PS],
                               [None, -38.08594 * PS], 38 * PS)
    columns = sweeps.curve_columns(KINDS["dfxtp_1"])
    path = sweeps.write_csv(tmp_path / "clock_to_q.csv", columns,
                            sweeps.curve_rows("rise", curve))
    assert path.read_text() == ("d_edge,offset_ps,clock_to_q_ps,clock_to_q_over_reference\n"
                                "rise,2000.0000,150.0000,1.000000\n"
                                "rise,40.0000,165.5000,1.103333\n")
    path = sweeps.write_csv(tmp_path / "tradeoff.csv", sweeps.TRADEOFF_COLUMNS,
                            sweeps.tradeoff_rows("rise", "fall", tradeoff))
    with open(path) as handle:
        rows = list(csv.reader(handle))
    assert rows == [["setup_d_edge", "hold_d_edge", "setup_ps", "hold_pass_fail_ps",
                     "hold_10_percent_ps"],
                    ["rise", "fall", "30.0000", "12.5000", ""],
                    ["rise", "fall", "2000.0000", "-54.6875", "-38.0859"]]
    assert sweeps.curve_columns(KINDS["dlxtn_1"])[2] == "d_to_q_ps"


def test_write_csv_garbled(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        sweeps.write_csv(tmp_path / "short.csv", ["a_ps", "b_ps"], [["1"]])
    with pytest.raises(ValueError, match="not finite"):
        sweeps.picoseconds(float("nan"))
    assert sweeps.picoseconds(None) == ""
    assert not (tmp_path / "short.csv").exists()


# searches of the trade-off

def test_tradeoff_search(sweep, header):
    setup = sweep.setup
    ramp = 0.01 * NS / 0.6
    half = 0.5 * ramp
    for setup_offset in (PASS_FAIL, 0.5 * NS, 1.5 * NS, REFERENCE):
        search = sweeps.tradeoff_search(setup, header, setup_offset)
        clock = setup.edges["CLK"]

        # D rises setup_offset before the clock's crossing and falls at the hold offset
        assert search.edges["CLK"] == clock
        assert [(edge.level, edge.late, edge.moving) for edge in search.edges["D"]] == [
            (1, True, False), (0, True, True)]
        assert [value for edge in search.edges["D"] for value in (edge.start, edge.ramp)] == (
            pytest.approx([setup.ready - half - setup_offset, ramp, setup.ready - half, ramp],
                          abs=1e-18))
        assert (search.sign, search.edge, search.expect) == (1, "fall", 1)
        assert search.kind.timing_type == "hold_rising"
        assert search.lead == search.reference_lead == (
            setup.lead if setup_offset <= 1.0 * NS else setup.reference_lead)

        # the fail end is the narrowest pulse, 1 ps between its ramps, or -1 ns
        fail_end = max(BRACKET[0], -setup_offset + ramp + sweeps.PULSE_GAP)
        assert search.bracket == (pytest.approx(fail_end, abs=1e-18), BRACKET[1])
        corners = constraints.pwl_points(search, search.bracket[0], search.lead)["D"]
        if fail_end > BRACKET[0]:
            assert corners[3] - corners[2] == pytest.approx(sweeps.PULSE_GAP, abs=1e-18)
        for offset in (*search.bracket, REFERENCE):
            corners = constraints.pwl_points(search, offset, search.lead)
            clock_crossing = corners["CLK"][-2] + half
            assert corners["D"][-4] + half == pytest.approx(clock_crossing - setup_offset,
                                                            abs=1e-18)
            assert corners["D"][-2] + half == pytest.approx(clock_crossing + offset, abs=1e-18)
            assert corners["D"][1] >= setup.ready - 1e-18


def test_tradeoff_alter_lines(sweep, header):
    # each late corner's expression, evaluated, lands on pwl_points' corners
    search = sweeps.tradeoff_search(sweep.setup, header, 80 * PS)
    lines = constraints.alter_lines(search, 1.8).splitlines()
    for at in (*search.bracket, REFERENCE):
        values = {}
        for line in lines:
            if line.startswith("let "):
                name, expression = line[4:].split(" = ")
                values[name] = eval(expression, {"lead": search.lead, "at": at})
        expected = constraints.pwl_points(search, at, search.lead)
        for line in lines:
            if line.startswith("alter "):
                pin = line.split("@v")[1].split("[")[0].upper()
                words = line.split("[ ")[1].rstrip(" ]").split()
                times = [values[word[2:]] if word.startswith("$&") else float(word)
                         for word in words[0::2]]
                assert times == pytest.approx(expected[pin], abs=1e-18), pin


def test_tradeoff_body(sweep):
    setups = sweeps.setup_values(PASS_FAIL)
    beyond = [setup > TEN_PERCENT for setup in setups]
    body, expect = sweeps.tradeoff_body(sweep, setups, beyond)
    assert expect == ["tr_reference"] + [
        name for number_of, exists in enumerate(beyond)
        for name in [f"tr_{number_of}_pass_fail"] + ([f"tr_{number_of}_push_out"] if exists
                                                     else [])]
    assert 0 < sum(beyond) < len(beyond)

    # one reference, then each method's two ends and its bisection at every setup
    runs = body.count("let m_stop = ")
    assert runs == 1 + sum(3 * (1 + exists) for exists in beyond)
    assert body.count("while n < 12") == len(setups)
    assert body.count("while n < 16") == sum(beyond)
    assert sweeps.tradeoff_transients(beyond) == 1 + 14 * len(setups) + 18 * sum(beyond)
    assert body.index("let po_limit = delay * 1.1") > body.index("print tr_reference")
    assert "reset" not in body.split()


def test_curve_body(sweep):
    offsets = sweeps.curve_offsets(PASS_FAIL, TEN_PERCENT)
    body, expect = sweeps.curve_body(sweep, offsets)
    assert expect == [f"qr_{number_of}_{name}" for number_of in range(len(offsets))
                      for name in ("delay", "stored")]
    composed = {line.split()[1]: [float(word) for word in line.split()[3:]]
                for line in body.splitlines() if line.startswith("compose ")}
    assert composed["sw_at"] == pytest.approx(offsets, rel=1e-9)
    assert composed["sw_lead"] == pytest.approx(
        [sweep.setup.reference_lead if offset > 1.0 * NS else sweep.setup.lead
         for offset in offsets], rel=1e-9)
    assert sum(offset > 1.0 * NS for offset in offsets) == 2
    assert body.count("let m_stop = ") == 1
    assert "let po_limit = 1" in body and "reset" not in body.split()


def test_setup_search_shared(cfg, build):
    # the sweeps' setup search is the first point of the run's own row deck, whose figures
    # serve the sweeps
    _, models = build
    job = characterise.plan_cell(cfg, SEARCHED_FLOP, "tt", "plain", models)
    planned = sweeps.sweeps_of(job.bench, cfg.liberty_path(library_of(SEARCHED_FLOP), "tt"))
    plan, = [plan for plan in job.tables if plan.kind.timing_type == "setup_rising"]
    assert (0, 0) in plan.pass_fail
    rows = constraints.rows_of(job.searches[plan.label])
    for item in planned:
        # the sweeps start from the history that clocks the cell first
        own, = [search for search in job.searches[plan.label]
                if (search.edge, search.row, search.column, search.history) == (
                    item.edge, 0, 0, "clocked")]
        assert item.setup == own and item.percent == plan.percent
        row, = [row for row in rows if row[0] is own]
        deck = constraints.row_deck(job.bench, row, plan.pass_fail, plan.percent)
        prefix = constraints.figure_prefix(own)
        assert {f"{prefix}_{name}" for name in ("reference", "push_out", "pass_fail")} <= set(
            deck.expect)


# real runs of hd dfxtp_1

@pytest.fixture(scope="module")
def swept(cfg, build, tmp_path_factory):
    folder, models = build
    root = tmp_path_factory.mktemp("runs")
    job = characterise.plan_cell(cfg, FLOP, "tt", "plain", models)
    paths = sweeps.sweep_cells(cfg, [job.bench], "tt", folder / "reports", root=root)
    planned = {item.edge: item for item in sweeps.sweeps_of(
        job.bench, cfg.liberty_path(library_of(FLOP), "tt"))}
    return job, planned, paths, root


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_curve_ten_percent_point(swept, edge):
    _, planned, _, root = swept
    item = planned[edge]

    # the value uvtau would write, from the constraint search at this point
    found = ngspice.run(constraints.search_deck(item.bench, item.setup, True, item.percent),
                        root)
    setup = constraints.written(found[f"{constraints.figure_prefix(item.setup)}_push_out"])
    pass_fail, ten_percent, reference = sweeps.searched(item, found)
    assert ten_percent == setup

    offsets = sweeps.curve_offsets(pass_fail, ten_percent)
    offsets, delays = sweeps.read_curve(item, ngspice.run(sweeps.curve_deck(item, offsets),
                                                          root), offsets)
    assert delays[0] == reference
    crossing = sweeps.ten_percent_point(offsets, delays, delays[0], item.percent)
    verdict = sweeps.agreement(f"{FLOP} {item.setup.name}", crossing, setup)
    assert verdict.passed, str(verdict)


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tradeoff_long_setup(swept, edge):
    # at 2 ns of setup the trade-off's pass-fail hold is the hold search's, whose bracket
    # and grid it shares, and the 10 percent hold lies within the curve's bound of the hold
    # search's, whose reference holds D from the starting state
    job, planned, _, root = swept
    item = planned[edge]
    pass_fail, ten_percent, _ = sweeps.searched(item, ngspice.run(
        constraints.search_deck(item.bench, item.setup, True, item.percent), root))
    setups = sweeps.setup_values(pass_fail)
    beyond = [setup > ten_percent for setup in setups]
    deck = sweeps.tradeoff_deck(item, setups, beyond)
    holds, pushed = sweeps.read_tradeoff(item, ngspice.run(deck, root), setups, beyond)
    log = (root / ngspice.deck_hash(deck) / "ngspice.log").read_text()
    assert log.count("No. of Data Rows") == sweeps.tradeoff_transients(beyond)

    plan, = [plan for plan in job.tables if plan.kind.timing_type == "hold_rising"]
    # a flip-flop's hold is searched in the dc history alone, which a settled clock cycle
    # moved by less than 0.1 ps in the probes behind constraints.histories
    hold, = [search for search in job.searches[plan.label]
             if (search.edge, search.row, search.column) == (
                 "fall" if edge == "rise" else "rise", 0, 0)]
    found = ngspice.run(constraints.search_deck(job.bench, hold, True, plan.percent), root)
    prefix = constraints.figure_prefix(hold)
    step = (BRACKET[1] - BRACKET[0]) / 2 ** constraints.HALVINGS["pass_fail"]
    assert abs(holds[-1] - found[f"{prefix}_pass_fail"]) <= step
    assert abs(pushed[-1] - found[f"{prefix}_push_out"]) <= sweeps.AGREEMENT

    # blank exactly at and below the written 10 percent setup; the push-out hold is never
    # shorter than the pass-fail hold by more than one pass-fail step
    assert [value is None for value in pushed] == [not exists for exists in beyond]
    for pass_fail_hold, push_out_hold in zip(holds, pushed):
        if push_out_hold is not None:
            assert push_out_hold >= pass_fail_hold - step


@pytest.mark.slow
def test_sweep_files(swept):
    _, _, paths, _ = swept
    names = sorted(path.name for path in paths)
    assert names == [f"clock_to_q_{FLOP}_plain_tt.csv", f"clock_to_q_{FLOP}_plain_tt.png",
                     f"tradeoff_{FLOP}_plain_tt.csv", f"tradeoff_{FLOP}_plain_tt.png"]
    for path in paths:
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
            continue
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        assert {row[next(iter(row))] for row in rows} == {"rise", "fall"}
        if path.name.startswith("tradeoff"):
            assert len(rows) == 2 * sweeps.SETUPS
            assert all(row["hold_pass_fail_ps"] for row in rows)
            assert any(not row["hold_10_percent_ps"] for row in rows)
        else:
            assert all(re.fullmatch(r"-?\d+\.\d{4}", row["clock_to_q_ps"]) for row in rows)


def test_failed_setup_search_is_not_swept(cfg, build, monkeypatch, tmp_path, capsys):
    # every setup search of the sweeps fails, as the extracted hdll dlxtn_1's did (finding 59)
    _, models = build
    job = characterise.plan_cell(cfg, FLOP, "tt", "plain", models)
    calls = []

    def failing(decks, jobs=None, root=None, failed=None):
        calls.append(len(decks))
        if not calls[1:]:
            assert failed is not None, "the sweeps' setup searches must not stop the run"
            failed.update({index: f"nokit failure {index}" for index in range(len(decks))})
        return [None] * len(decks)

    monkeypatch.setattr(sweeps.ngspice, "run_all", failing)
    paths = sweeps.sweep_cells(cfg, [job.bench], "tt", tmp_path / "reports", root=tmp_path)
    assert paths == []
    out = capsys.readouterr().out
    assert out.count("sweeps MISS") == 2 and "nokit failure 1" in out
    # the curve and trade-off decks of no sweep are run
    assert calls == [2, 0]
