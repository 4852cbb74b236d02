import math
import re
import subprocess

import numpy as np
import pytest

from uvtau import constraints, ngspice, pulses, unseen
from uvtau.cellmodel import Constraint
from uvtau.cells import KINDS
from uvtau.constraints import FEWER, HALVINGS, NARROW, Plan, Window, centre_lines, method_search
from uvtau.decks import NS

PS = 1e-12
FULL = (-1.0 * NS, 1.0 * NS)
COUNT = HALVINGS["push_out"]
RESOLUTION = (FULL[1] - FULL[0]) / 2 ** COUNT
NARROW_RESOLUTION = 2 * NARROW / 2 ** (COUNT - FEWER)


def boundary_run(vector: str) -> str:
    """A stand-in for a transient: it passes at or above the boundary held in vector, and
    counts itself."""
    return "\n".join([f"let stored = at ge {vector}", "let pushed = stored",
                      "let s_runs = s_runs + 1"])


def simulate(lines: list[str], tmp_path) -> tuple[dict[str, float], str, int]:
    """Control lines run in ngspice on a resistor, with every printed figure."""
    text = "\n".join(["* uvtau row control test", "v1 a 0 1", "r1 a 0 1", ".control",
                      "set numdgt=15", "op", "let s_runs = 0", *lines, ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout, result.returncode


def row(boundaries: list[float], slews: list[float], tmp_path):
    """A row of push-out searches along the slews, each with its own boundary; the value and
    the runs of each point."""
    lines = []
    earlier = []
    for number, (boundary, slew) in enumerate(zip(boundaries, slews)):
        name = f"p{number}_push_out"
        lines += [f"let b{number} = {boundary!r}",
                  method_search(f"p{number}", name, "push_out", boundary_run(f"b{number}"), FULL,
                                COUNT, "echo uvtau: error: p:",
                                centre_lines(earlier, slew, FULL, COUNT)),
                  f"let r{number} = s_runs", f"print r{number}"]
        earlier.append((slew, name))
    figures, log, code = simulate(lines, tmp_path)
    assert code == 0 and "error" not in log.lower(), log
    runs = [figures[f"r{number}"] for number in range(len(boundaries))]
    return ([figures[f"p{number}_push_out"] for number in range(len(boundaries))],
            [int(later - earlier) for earlier, later in zip([0] + runs, runs)])


# rows along the slew

@pytest.mark.parametrize("boundaries", [[35.7e-12, 46.5e-12, 55.7e-12, 71.7e-12],
                                        [146.1e-12, 120.0e-12, 93.9e-12, 71.7e-12]],
                         ids=["rising", "falling"])
def test_row(tmp_path, boundaries):
    slews = [0.01, 0.04, 0.07, 0.13]
    values, runs = row(boundaries, slews, tmp_path)
    for value, boundary in zip(values, boundaries):
        assert 0 <= value - boundary <= NARROW_RESOLUTION
    # the first point's two ends and full count, then narrow brackets five halvings shorter
    assert runs == [2 + COUNT] + [2 + COUNT - FEWER] * 3


def test_row_of_one_point(tmp_path):
    values, runs = row([-12.3e-12], [0.5], tmp_path)
    assert 0 <= values[0] + 12.3e-12 <= RESOLUTION
    assert runs == [2 + COUNT]


@pytest.mark.parametrize("previous", [(100e-12, 130e-12), (130e-12, 100e-12)],
                         ids=["rising", "falling"])
def test_extrapolated_centre(tmp_path, previous):
    lines = ["let v0 = %r" % previous[0], "let v1 = %r" % previous[1],
             *centre_lines([(0.01, "v0"), (0.5, "v1")], 1.5, FULL, COUNT),
             "print s_centre s_lo s_hi s_count"]
    figures, log, _ = simulate(lines, tmp_path)
    centre = previous[1] + (previous[1] - previous[0]) * (1.5 - 0.5) / (0.5 - 0.01)
    assert figures["s_centre"] == pytest.approx(centre, rel=1e-9)
    assert figures["s_lo"] == pytest.approx(centre - NARROW, rel=1e-9)
    assert figures["s_hi"] == pytest.approx(centre + NARROW, rel=1e-9)
    assert figures["s_count"] == COUNT - FEWER

    # after the first point the centre is the previous value
    figures, _, _ = simulate(["let v0 = %r" % previous[0],
                              *centre_lines([(0.01, "v0")], 0.5, FULL, COUNT),
                              "print s_centre"], tmp_path)
    assert figures["s_centre"] == pytest.approx(previous[0], rel=1e-12)
    assert centre_lines([], 0.01, FULL, COUNT) == []


def test_centre_kept_inside_the_bracket(tmp_path):
    lines = ["let v0 = 0.5e-9", "let v1 = 0.9e-9",
             *centre_lines([(0.01, "v0"), (0.5, "v1")], 1.5, FULL, COUNT),
             "print s_lo s_hi"]
    figures, _, _ = simulate(lines, tmp_path)
    assert figures["s_hi"] == pytest.approx(FULL[1], rel=1e-12)
    assert figures["s_lo"] == pytest.approx(FULL[1] - NARROW, rel=1e-9)


@pytest.mark.parametrize("beyond, fallback", [(NARROW - 0.5 * PS, False),
                                              (NARROW + 0.5 * PS, True),
                                              (-NARROW + 0.5 * PS, False),
                                              (-NARROW - 0.5 * PS, True)],
                         ids=["inside above", "past above", "inside below", "past below"])
def test_narrow_bracket_falls_back(tmp_path, beyond, fallback):
    # the second point's centre is the first point's value
    first = 50e-12
    values, runs = row([first, first + beyond], [0.01, 0.5], tmp_path)
    assert 0 <= values[1] - (first + beyond) <= (RESOLUTION if fallback else NARROW_RESOLUTION) + 1e-18
    # a fallback simulates the narrow ends, then the full ends and the full count
    assert runs[1] == (2 + 2 + COUNT if fallback else 2 + COUNT - FEWER)


def test_full_bracket_that_agrees_is_an_error(tmp_path):
    lines = ["let b0 = 1.5e-9",
             method_search("p0", "p0_push_out", "push_out", boundary_run("b0"), FULL, COUNT,
                           "echo uvtau: error: point p0:"),
             "print s_runs"]
    figures, log, _ = simulate(lines, tmp_path)
    assert "uvtau: error: point p0: the push_out bracket from -1 to 1 ns does not change " \
           "verdict" in log
    # the search stops at its ends
    assert figures["s_runs"] == 2


# unseen windows

@pytest.mark.parametrize("boundary, outside", [(95e-12, 0), (89e-12, -1), (111e-12, 1)])
def test_unseen_window(tmp_path, boundary, outside):
    window = Window(90e-12, 110e-12, 10)
    lines = [f"let b0 = {boundary!r}",
             method_search("u0", "u0_push_out", "push_out", boundary_run("b0"), FULL, COUNT,
                           "echo uvtau: error: u0:", window=window),
             "print s_runs"]
    figures, log, _ = simulate(lines, tmp_path)
    assert "error" not in log.lower()
    assert figures["u0_push_out_outside"] == outside
    if outside == 0:
        assert 0 <= figures["u0_push_out"] - boundary <= (110 - 90) * PS / 2 ** 10
        assert figures["s_runs"] == 2 + 10
    else:
        # the window's end on the side of the value, after its two ends alone
        assert figures["u0_push_out"] == pytest.approx(
            window.low if outside < 0 else window.high, rel=1e-12)
        assert figures["s_runs"] == 2


def test_window():
    resolution = RESOLUTION
    # 5 percent of 300 ps is the bound, twice it either side
    made = constraints.window(300 * PS, FULL, resolution, 5, 2)
    assert (made.low, made.high) == pytest.approx((270 * PS, 330 * PS), rel=1e-12)
    assert (made.high - made.low) / 2 ** made.halvings <= resolution
    assert (made.high - made.low) / 2 ** (made.halvings - 1) > resolution
    # near zero the 2 ps term is the larger
    made = constraints.window(-10 * PS, FULL, resolution, 5, 2)
    assert (made.low, made.high) == pytest.approx((-14 * PS, -6 * PS), rel=1e-12)
    # kept inside the full bracket
    made = constraints.window(FULL[1] - 10 * PS, FULL, resolution, 5, 2)
    assert made.high == FULL[1]
    with pytest.raises(ValueError, match="outside the bracket"):
        constraints.window(FULL[1] + 200 * PS, FULL, resolution, 5, 2)


def test_combined():
    # the larger stored level is written, and a value above its window wins in either order
    for entries in ([(0.1, 0), (0.2, 0)], [(0.2, 0), (0.1, 0)]):
        assert constraints.combined(entries) == (0.2, 0)
    for entries in ([(0.1, 0), (0.3, 1)], [(0.3, 1), (0.1, 0)]):
        assert constraints.combined(entries) == (0.3, 1)
    for entries in ([(0.05, -1), (0.1, 0)], [(0.1, 0), (0.05, -1)]):
        assert constraints.combined(entries) == (0.1, 0)
    assert constraints.combined([(0.05, -1), (0.06, -1)]) == (0.06, -1)


SETUP = KINDS["dfxtp_1"].constraints[0]


def unseen_grid(outside: int):
    """A written 3 by 3 table whose corners all differ, and centre searches that found it
    exactly but for one point outside its window."""
    plan = Plan(SETUP, "c0", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], 10.0)
    written = np.array([[0.050, 0.060, 0.080], [0.040, 0.052, 0.070], [0.030, 0.041, 0.062]])
    model = Constraint("D", "CLK", "setup_rising", plan.index_1, plan.index_2,
                       rise_constraint=written, fall_constraint=written + 0.01)
    centres = unseen.centres(plan.index_1), unseen.centres(plan.index_2)
    from types import SimpleNamespace
    searches, figures = [], {}
    for edge in ("rise", "fall"):
        for row, first in enumerate(centres[0]):
            for column, second in enumerate(centres[1]):
                label = f"u{edge[0]}_{row}_{column}"
                searches.append(SimpleNamespace(label=label, edge=edge, row=row, column=column))
                table = getattr(model, f"{edge}_constraint")
                value = unseen.bilinear(plan.index_1, plan.index_2, table, first, second)
                figures[f"{label}_push_out"] = value * NS
                figures[f"{label}_push_out_outside"] = 0
    figures["ur_1_0_push_out_outside"] = outside
    return plan, model, searches, figures


@pytest.mark.parametrize("outside", [-1, 1])
def test_unseen_outside_is_a_miss(outside):
    plan, model, searches, figures = unseen_grid(outside)
    tables, masks = constraints.centre_tables(plan, searches, figures, (2, 2))
    fresh = Constraint("D", "CLK", "setup_rising", unseen.centres(plan.index_1),
                       unseen.centres(plan.index_2), **tables)
    results = unseen.compare("nokit", model, fresh, ("rise_constraint", "fall_constraint"),
                             masks)
    worst = unseen.worst(results, 5, 2)
    assert worst.beyond and (worst.table, worst.slew, worst.load) == (
        "rise_constraint", 1.0, 0.255)
    assert not unseen.passes(worst, 5, 2)

    # the same figures inside their windows pass
    figures["ur_1_0_push_out_outside"] = 0
    tables, masks = constraints.centre_tables(plan, searches, figures, (2, 2))
    fresh = Constraint("D", "CLK", "setup_rising", unseen.centres(plan.index_1),
                       unseen.centres(plan.index_2), **tables)
    results = unseen.compare("nokit", model, fresh, ("rise_constraint", "fall_constraint"),
                             masks)
    assert all(unseen.passes(result, 5, 2) for result in results)


@pytest.mark.parametrize("garble", ["missing", "garbled", "not a verdict"])
def test_unseen_figures_garbled(garble):
    plan, model, searches, figures = unseen_grid(0)
    if garble == "missing":
        del figures["uf_0_1_push_out_outside"]
    elif garble == "garbled":
        figures["uf_0_1_push_out"] = math.nan
    else:
        figures["uf_0_1_push_out_outside"] = 0.5
    with pytest.raises(ValueError):
        constraints.centre_tables(plan, searches, figures, (2, 2))


def test_unseen_worst_beyond_first():
    near = unseen.Result("nokit", "rise_constraint", 0.1, 0.1, 0.1, 0.0999)
    far = unseen.Result("nokit", "rise_constraint", 0.2, 0.2, 0.1, 0.2)
    beyond = unseen.Result("nokit", "rise_constraint", 0.3, 0.3, 0.1, 0.104, beyond=True)
    for order in ([near, far, beyond], [beyond, far, near]):
        assert unseen.worst(order, 5, 2) is beyond
    assert not unseen.passes(beyond, 5, 2)


# a row deck's figures

def test_row_deck_names_its_point():
    deck = ngspice.Deck("constraint search nokit row", "", ["c0r_0_0_reference",
                                                            "c0r_0_0_push_out",
                                                            "c0r_0_1_push_out",
                                                            "c0r_0_10_push_out"])
    searches = [type("S", (), {"label": f"c0r_0_{column}",
                               "name": f"D setup_rising rise at 0.01 and {column} ns"})()
                for column in (0, 1, 10)]
    deck.points = constraints.points_of(searches, deck.expect)
    assert deck.points["c0r_0_1_push_out"] == "D setup_rising rise at 0.01 and 1 ns"
    assert deck.points["c0r_0_10_push_out"] == "D setup_rising rise at 0.01 and 10 ns"
    log = "\n".join(["c0r_0_0_reference = 1.68e-10", "c0r_0_0_push_out = 3.5e-11",
                     "c0r_0_1_push_out = 4.6.5e-11", "c0r_0_10_push_out = 5.5e-11"])
    with pytest.raises(ngspice.RunError,
                       match=r"1 figures not printed: c0r_0_1_push_out \(D setup_rising rise "
                             r"at 0.01 and 1 ns\)"):
        ngspice.parse_log(deck, log, 0)
    with pytest.raises(ngspice.RunError, match=r"c0r_0_10_push_out \(D setup_rising rise at "
                                               r"0.01 and 10 ns\)"):
        ngspice.parse_log(deck, log.replace("c0r_0_10_push_out = 5.5e-11", ""), 0)


def test_pulse_rows():
    kind = KINDS["dfxtp_1"]
    from types import SimpleNamespace
    made = [SimpleNamespace(kind=kind.pulses[0], edge=edge, expect=stored, slew=slew,
                            history=history)
            for slew in (1.5, 0.01, 0.5) for edge in ("rise", "fall") for stored in (0, 1)
            for history in ("dc", "clocked")]
    rows = pulses.rows_of(made)
    assert len(rows) == 8
    assert all(len({pulse.history for pulse in found}) == 1 for found in rows)
    assert all([pulse.slew for pulse in found] == [0.01, 0.5, 1.5] for found in rows)
