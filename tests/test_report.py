import shutil
from argparse import Namespace
from pathlib import Path
from types import SimpleNamespace

import pytest

from uvtau.report import (Gap, Part, ReportError, cell_gaps, clock_slew_trend,
                          configured_leave_out, conflict_section, constraint_parts,
                          constraint_section, kind_medians, kit_gap_section, leave_out_order,
                          pooled_median, read_reference, side_by_side_section,
                          signoff_constraint_median, signoff_median, trend_section, worst_table,
                          write_kit_gap)

CASES = Path(__file__).resolve().parent / "cases"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
HDLL = "sky130_fd_sc_hdll"
HDLL_DFRTP = "sky130_fd_sc_hdll__dfrtp_4"
HDLL_DLXTN = "sky130_fd_sc_hdll__dlxtn_1"
LEAVE_OUT = [{"cell": HDLL_DFRTP, "timing_type": "hold_rising", "reason": "made-up hold reason",
              "view": "plain"},
             {"cell": HDLL_DLXTN, "reason": "made-up latch reason", "view": "plain"},
             {"cell": DFXTP, "reason": "another library", "view": "plain"},
             {"cell": HDLL_DFRTP, "timing_type": "setup_rising", "reason": "made-up extracted",
              "view": "extracted"}]


@pytest.fixture(scope="module")
def rows():
    return read_reference(CASES / "reference_two_cells.csv")


@pytest.fixture(scope="module")
def mixed():
    return read_reference(CASES / "reference_constraints.csv")


def part(cell: str, timing_type: str, *errors: float) -> list[dict]:
    return [{"cell": cell, "timing_type": timing_type, "kind": "constraint", "error_pct": error}
            for error in errors]


# reference csv

@pytest.mark.parametrize("name", ["no_such_reference.csv", "reference_wrong_columns.csv",
                                  "reference_garbled.csv", "reference_kit_zero.csv",
                                  "reference_empty.csv", "reference_header_only.csv",
                                  "reference_delay_kit_negative.csv",
                                  "reference_constraint_kit_nan.csv",
                                  "reference_constraint_index_garbled.csv"])
def test_read_reference_rejects(name):
    with pytest.raises(ReportError):
        read_reference(CASES / name)


def test_read_reference_rejects_zero_kit_constraint():
    with pytest.raises(ReportError, match=r"reference_constraint_kit_zero\.csv:3: kit figure 0 "):
        read_reference(CASES / "reference_constraint_kit_zero.csv")


def test_read_reference_rejects_unknown_timing_type():
    match = r"reference_unknown_timing_type\.csv:3: unknown timing type 'skew_rising'"
    with pytest.raises(ReportError, match=match):
        read_reference(CASES / "reference_unknown_timing_type.csv")


def test_read_reference(rows):
    assert len(rows) == 7
    assert [row["error_pct"] for row in rows] == pytest.approx([10, 25, 30, 4, 25, 20, 1])


def test_read_reference_constraints(mixed):
    assert [row["kind"] for row in mixed] == ["delay"] * 3 + ["constraint"] * 10

    # negative kit figures, and a kit hold of 0.01 ps against an own -16 ps
    errors = [row["error_pct"] for row in mixed]
    assert errors == pytest.approx([10, 20, 30, 10, 35, 112, 10, 70, 160100, 5, 4, 5, 50])
    assert [row["point"] for row in mixed[3:6]] == [(0, 0), (1, 0), (2, 0)]


def test_pooled_median_by_kind(mixed):
    # delays 10, 20, 30; constraints 4, 5, 5, 10, 10, 35, 50, 70, 112, 160100
    assert pooled_median(mixed) == pytest.approx(20)
    assert pooled_median(mixed, "delay") == pytest.approx(20)
    assert pooled_median(mixed, "constraint") == pytest.approx(22.5)


def test_pooled_median_rejects_no_entries(rows):
    with pytest.raises(ReportError, match="no constraint entries"):
        pooled_median(rows, "constraint")


def test_cell_gaps(rows):
    gaps = {gap.cell: gap for gap in cell_gaps(rows)}

    # dfxtp_1 errors 10, 25, 4 and 20 percent
    assert gaps[DFXTP].entries == 4
    assert gaps[DFXTP].median_pct == pytest.approx(15)
    assert gaps[DFXTP].tables == pytest.approx({"CLK-Q cell_rise": 17.5, "CLK-Q cell_fall": 12})

    # dfrtp_4 errors 30, 25 and 1 percent
    assert gaps[DFRTP].entries == 3
    assert gaps[DFRTP].median_pct == pytest.approx(25)
    assert gaps[DFRTP].tables == pytest.approx({"CLK-Q cell_rise": 30, "RESET_B-Q cell_fall": 13})


def test_pooled_median(rows):
    # 1, 4, 10, 20, 25, 25, 30
    assert pooled_median(rows) == pytest.approx(20)


def test_worst_table(rows):
    assert worst_table(Gap(DFXTP, 4, 15.0, {"CLK-Q cell_rise": 12.0, "CLK-Q cell_fall": 17.5})) \
        == ("CLK-Q cell_fall", 17.5)
    assert worst_table(Gap(DFXTP, 4, 15.0, {"CLK-Q cell_fall": 17.5, "CLK-Q cell_rise": 12.0})) \
        == ("CLK-Q cell_fall", 17.5)
    worst = {gap.cell: worst_table(gap)[1] for gap in cell_gaps(rows)}
    assert worst == {DFXTP: pytest.approx(17.5), DFRTP: pytest.approx(30.0)}


# signoff report

def test_signoff_median():
    assert signoff_median(CASES / "signoff_report.json", "tt", "plain") == pytest.approx(18.4)
    assert signoff_median(CASES / "signoff_report.json", "tt", "extracted") == pytest.approx(6.3)


def test_signoff_median_rejects():
    with pytest.raises(ReportError, match="no signoff report"):
        signoff_median(CASES / "no_such_report.json", "tt", "plain")
    with pytest.raises(ReportError, match="kit_median_error_nokit_plain_pct"):
        signoff_median(CASES / "signoff_report.json", "nokit", "plain")
    with pytest.raises(ReportError, match="unreadable"):
        signoff_median(CASES / "signoff_report_garbled.json", "tt", "plain")


def test_signoff_constraint_median():
    assert signoff_constraint_median(CASES / "reference_signoff_constraints.json", "tt") \
        == pytest.approx(22.4)
    with pytest.raises(ReportError, match="kit_median_error_tt_constraints_pct"):
        signoff_constraint_median(CASES / "signoff_report.json", "tt")
    with pytest.raises(ReportError, match="unreadable"):
        signoff_constraint_median(CASES / "signoff_report_garbled.json", "tt")


# constraints by cell and timing type

def test_constraint_parts(mixed):
    assert constraint_parts(mixed) == [
        Part(HDLL_DFRTP, "hold_rising", 3, pytest.approx(70)),
        Part(HDLL_DFRTP, "removal_rising", 2, pytest.approx(4.5)),
        Part(HDLL_DFRTP, "setup_rising", 3, pytest.approx(35)),
        Part(HDLL_DLXTN, "setup_falling", 2, pytest.approx(27.5)),
    ]


def test_clock_slew_trend(mixed):
    # only index column 0; removal's 0 1 entry is not part of it
    assert clock_slew_trend(mixed) == {
        (HDLL_DFRTP, "CLK-D", "hold_rising", "fall_constraint"):
            {0: (-18, -20), 1: (-17, -10), 2: (-16, 0.01)},
        (HDLL_DFRTP, "CLK-RESET_B", "removal_rising", "rise_constraint"): {0: (190, 200)},
        (HDLL_DFRTP, "CLK-D", "setup_rising", "rise_constraint"):
            {0: (55, 50), 1: (54, 40), 2: (53, 25)},
        (HDLL_DLXTN, "GATE_N-D", "setup_falling", "rise_constraint"): {0: (84, 80), 1: (-3, -2)},
    }


# leave-out rule

def test_leave_out_order_first_suffices():
    rows = part(HDLL_DFRTP, "setup_rising", 50, 50, 50) + part(HDLL_DFRTP, "hold_rising", 10, 10) \
        + part(HDLL_DLXTN, "setup_falling", 20)
    assert leave_out_order(rows, 25) == [(HDLL_DFRTP, "setup_rising", 50)]


def test_leave_out_order_two_needed():
    # 40 after the first removal, 5 after the second
    rows = part(HDLL_DFRTP, "setup_rising", 60, 60) + part(HDLL_DFRTP, "hold_rising", 40, 40, 40) \
        + part(HDLL_DLXTN, "setup_falling", 5, 5)
    assert leave_out_order(rows, 25) == [(HDLL_DFRTP, "setup_rising", 60),
                                         (HDLL_DFRTP, "hold_rising", 40)]


def test_leave_out_order_none_needed():
    rows = part(HDLL_DFRTP, "setup_rising", 10, 30) + part(HDLL_DLXTN, "setup_falling", 20)
    assert leave_out_order(rows, 25) == []
    assert leave_out_order([], 25) == []


def test_leave_out_order_at_and_just_past_bound():
    rows = part(HDLL_DFRTP, "setup_rising", 90, 90) + part(HDLL_DLXTN, "setup_falling", 1, 1, 25)
    assert leave_out_order(rows, 25) == []
    rows = part(HDLL_DFRTP, "setup_rising", 90, 90) + part(HDLL_DLXTN, "setup_falling", 1, 1, 25.01)
    assert leave_out_order(rows, 25) == [(HDLL_DFRTP, "setup_rising", 90)]


def test_leave_out_order_every_part():
    rows = part(HDLL_DFRTP, "setup_rising", 50) + part(HDLL_DLXTN, "setup_falling", 60)
    assert leave_out_order(rows, 10) == [(HDLL_DLXTN, "setup_falling", 60),
                                         (HDLL_DFRTP, "setup_rising", 50)]


@pytest.mark.parametrize("first", [True, False])
def test_leave_out_order_picks_largest_in_both_orders(first):
    larger = part(HDLL_DFRTP, "hold_rising", 40, 40)
    smaller = part(HDLL_DLXTN, "setup_falling", 30, 30)
    rest = part(HDLL_DFRTP, "removal_rising", 1, 1, 1)

    # either removal brings the rest to 1 percent, so only the order decides
    rows = (larger + smaller if first else smaller + larger) + rest
    assert leave_out_order(rows, 20) == [(HDLL_DFRTP, "hold_rising", 40)]

    # both needed, largest first
    rows = (larger + smaller if first else smaller + larger) + rest[:1]
    assert leave_out_order(rows, 5) == [(HDLL_DFRTP, "hold_rising", 40),
                                        (HDLL_DLXTN, "setup_falling", 30)]


@pytest.mark.parametrize("first", [True, False])
def test_leave_out_order_tie(first):
    # equal medians go by cell, then by timing type
    latch = part(HDLL_DLXTN, "hold_rising", 40, 40)
    setup = part(HDLL_DFRTP, "setup_rising", 40, 40)
    hold = part(HDLL_DFRTP, "hold_rising", 40, 40)
    rest = part(HDLL_DFRTP, "removal_rising", 1, 1, 1)
    tied = latch + setup + hold if first else hold + setup + latch
    assert leave_out_order(tied + rest, 20) == [(HDLL_DFRTP, "hold_rising", 40),
                                                (HDLL_DFRTP, "setup_rising", 40)]
    tied = latch + setup if first else setup + latch
    assert leave_out_order(tied + rest, 20) == [(HDLL_DFRTP, "setup_rising", 40)]


def test_leave_out_order_takes_constraints_only(mixed):
    with pytest.raises(ReportError, match="constraint rows only"):
        leave_out_order(mixed, 25)
    assert leave_out_order([row for row in mixed if row["kind"] == "constraint"], 20) \
        == [(HDLL_DFRTP, "hold_rising", pytest.approx(70))]


# configuration

def test_configured_leave_out():
    assert configured_leave_out(LEAVE_OUT, HDLL) == [
        (HDLL_DFRTP, "hold_rising", "made-up hold reason"),
        (HDLL_DLXTN, None, "made-up latch reason"),
    ]
    assert configured_leave_out(LEAVE_OUT, HDLL, "extracted") == [
        (HDLL_DFRTP, "setup_rising", "made-up extracted")]
    assert configured_leave_out([], HDLL) == []


@pytest.mark.parametrize("entries", [[{"cell": HDLL_DFRTP}], [{"reason": "no cell"}],
                                     [{"cell": HDLL_DFRTP, "reason": "no view"}],
                                     {HDLL_DFRTP: "a table, not a list"}])
def test_configured_leave_out_rejects(entries):
    with pytest.raises(ReportError, match="leave_out"):
        configured_leave_out(entries, HDLL)


# report text

def test_kit_gap_section_pools_delays_only(mixed):
    text = kit_gap_section(HDLL, "plain", "tt", mixed, 20.1, 25)
    assert "Pooled median over 3 entries: 20.0 percent" in text
    assert "signoff's reference figure 20.1 percent" in text
    assert "constraint" not in text


# made-up clock slew indices of the constraints in the mixed case
SLEWS = {(HDLL_DFRTP, "CLK-D", "hold_rising"): [0.01, 0.2, 0.9],
         (HDLL_DFRTP, "CLK-RESET_B", "removal_rising"): [0.03],
         (HDLL_DFRTP, "CLK-D", "setup_rising"): [0.01, 0.4, 1.2],
         (HDLL_DLXTN, "GATE_N-D", "setup_falling"): [0.02, 0.7]}


def test_constraint_section(mixed):
    text = constraint_section(HDLL, "plain", "tt", mixed, 22.4, 25, LEAVE_OUT)
    assert "## sky130_fd_sc_hdll constraints, plain view, tt" in text
    assert "Pooled median over 10 entries: 22.5 percent" in text
    assert "signoff's constraint figure 22.4 percent, bound 25 percent" in text
    assert "leaves out no part" in text

    assert f"| {HDLL_DFRTP} | hold_rising | 3 | 70.0 |" in text
    assert f"| {HDLL_DFRTP} | removal_rising | 2 | 4.5 |" in text
    assert f"| {HDLL_DLXTN} | setup_falling | 2 | 27.5 |" in text

    assert f"| {HDLL_DFRTP} | hold_rising | made-up hold reason |" in text
    assert f"| {HDLL_DLXTN} | whole cell | made-up latch reason |" in text
    assert "another library" not in text and "made-up extracted" not in text

    # the extracted view's leave-outs are its own
    text = constraint_section(HDLL, "extracted", "tt", mixed, 22.4, 10, LEAVE_OUT)
    assert "made-up extracted" in text and "made-up hold reason" not in text


def test_trend_section(mixed):
    # the same rows in a second view, 1 ps later everywhere, on its own index
    later = [dict(row, own_ps=str(float(row["own_ps"]) + 1)) for row in mixed]
    slews = {"plain": SLEWS, "extracted": SLEWS}
    text = trend_section(HDLL, {"plain": mixed, "extracted": later}, slews)
    assert ("| cell | pins | timing type | table | clock slew (ns) | plain (ps) | "
            "extracted (ps) | kit (ps) |") in text
    assert (f"| {HDLL_DFRTP} | CLK-D | setup_rising | rise_constraint | 0.01 | 55.0 | 56.0 | "
            f"50.0 |") in text
    assert (f"| {HDLL_DFRTP} | CLK-D | setup_rising | rise_constraint | 1.2 | 53.0 | 54.0 | "
            f"25.0 |") in text
    assert (f"| {HDLL_DFRTP} | CLK-D | hold_rising | fall_constraint | 0.9 | -16.0 | -15.0 | "
            f"0.0 |") in text
    assert (f"| {HDLL_DLXTN} | GATE_N-D | setup_falling | rise_constraint | 0.7 | -3.0 | -2.0 | "
            f"-2.0 |") in text
    # setup and hold only
    assert "removal_rising" not in text

    # a view whose index differs gets its own rows, blank in the other view
    moved = {"plain": SLEWS, "extracted": SLEWS | {(HDLL_DFRTP, "CLK-D", "setup_rising"):
                                                   [0.01, 0.5, 1.2]}}
    text = trend_section(HDLL, {"plain": mixed, "extracted": later}, moved)
    assert f"| {HDLL_DFRTP} | CLK-D | setup_rising | rise_constraint | 0.4 | 54.0 |  | 40.0 |" in text
    assert f"| {HDLL_DFRTP} | CLK-D | setup_rising | rise_constraint | 0.5 |  | 55.0 | 40.0 |" in text


def test_trend_section_slews_missing_or_short(mixed):
    with pytest.raises(ReportError, match="no clock slew index"):
        trend_section(HDLL, {"plain": mixed}, {"plain": {
            key: value for key, value in SLEWS.items()
            if key != (HDLL_DFRTP, "CLK-D", "hold_rising")}})
    with pytest.raises(ReportError, match="lies past"):
        trend_section(HDLL, {"plain": mixed}, {
            "plain": SLEWS | {(HDLL_DLXTN, "GATE_N-D", "setup_falling"): [0.02]}})


def test_trend_section_kit_differs(mixed):
    other = [dict(row, kit_ps=str(float(row["kit_ps"]) + 1)) for row in mixed]
    with pytest.raises(ReportError, match="kit's figure differs"):
        trend_section(HDLL, {"plain": mixed, "extracted": other},
                      {"plain": SLEWS, "extracted": SLEWS})


def test_kind_medians(mixed):
    medians = kind_medians(mixed)
    assert medians[(HDLL_DFRTP, "setup")] == (3, pytest.approx(35))
    assert medians[(HDLL_DFRTP, "hold")] == (3, pytest.approx(70))
    assert medians[(HDLL_DFRTP, "removal")] == (2, pytest.approx(4.5))
    assert medians[(HDLL_DLXTN, "setup")] == (2, pytest.approx(27.5))
    # cell_rise 10 and cell_fall 20 percent; the latch's one delay 30 percent
    assert medians[(HDLL_DFRTP, "delays")] == (2, pytest.approx(15))
    assert medians[(HDLL_DLXTN, "delays")] == (1, pytest.approx(30))


def test_kind_medians_slews_and_pulses():
    rows = read_reference(CASES / "reference_pulses.csv")
    kinds = {kind for _, kind in kind_medians(rows)}
    assert "pulse width" in kinds


def test_kind_medians_unknown_table():
    row = {"cell": DFXTP, "arc": "CLK-Q", "table": "nokit_table", "kind": "delay",
           "timing_type": "rising_edge", "error_pct": 1.0}
    with pytest.raises(ReportError, match="nokit_table"):
        kind_medians([row])


def test_side_by_side_section(mixed):
    later = [dict(row, error_pct=row["error_pct"] / 2) for row in mixed
             if row["cell"] == HDLL_DFRTP]
    text = side_by_side_section(HDLL, "tt", {"plain": mixed, "extracted": later},
                                {"plain": (20.1, 22.4), "extracted": (7.5, None)})
    assert ("| cell | kind | plain entries | plain median (%) | extracted entries | "
            "extracted median (%) |") in text
    assert f"| {HDLL_DFRTP} | setup | 3 | 35.0 | 3 | 17.5 |" in text
    assert f"| {HDLL_DFRTP} | delays | 2 | 15.0 | 2 | 7.5 |" in text
    # a kind that one view lacks is blank there
    assert f"| {HDLL_DLXTN} | setup | 2 | 27.5 |  |  |" in text
    assert "| all cells, signoff's figure | delays and slews | 3 | 20.1 | 2 | 7.5 |" in text
    assert "| all cells, signoff's figure | constraints | 10 | 22.4 | 8 |  |" in text
    # delays before setup within a cell
    assert text.index(f"| {HDLL_DFRTP} | delays") < text.index(f"| {HDLL_DFRTP} | setup")


def test_conflict_section():
    figures = {HDLL: {"plain": (24.6, 29.4), "extracted": (6.0, 10.5)}}
    text = conflict_section(figures, {"plain": 25, "extracted": 10},
                            {HDLL: {"plain": 6, "extracted": 2}})
    assert "| sky130_fd_sc_hdll | plain | 24.6 | 29.4 | 25 | 6 |" in text
    assert "| sky130_fd_sc_hdll | extracted | 6.0 | 10.5 | 10 | 2 |" in text
    assert "delays and slews pool to 24.6 percent for sky130_fd_sc_hdll (within 25)" in text
    assert "constraints to 29.4 percent for sky130_fd_sc_hdll (over 25)" in text
    assert "pool to 6.0 percent for sky130_fd_sc_hdll (within 10)" in text
    assert "constraints to 10.5 percent for sky130_fd_sc_hdll (over 10)" in text

    # exactly at each bound is within it
    text = conflict_section({HDLL: {"plain": (25.0, 25.0), "extracted": (10.0, None)}},
                            {"plain": 25, "extracted": 10}, {})
    assert "(over" not in text
    # a view without constraints has a blank figure and no parts counted
    assert "| sky130_fd_sc_hdll | extracted | 10.0 |  | 10 | 0 |" in text

    with pytest.raises(ReportError, match="both views"):
        conflict_section({HDLL: {"plain": (24.6, 29.4)}}, {"plain": 25, "extracted": 10}, {})


def test_constraint_section_over_bound(mixed):
    text = constraint_section(HDLL, "plain", "tt", mixed, 22.4, 20, [])
    assert "over the bound" in text
    assert "brings the rest to 10.0 percent" in text
    assert f"| {HDLL_DFRTP} | hold_rising | 70.0 |" in text
    assert "`uvtau.toml` leaves out no part of this library." in text

    text = constraint_section(HDLL, "plain", "tt", mixed, 22.4, 5, [])
    assert "brings the rest to 5.0 percent" in text
    assert f"| {HDLL_DFRTP} | setup_rising | 35.0 |" in text

    text = constraint_section(HDLL, "plain", "tt", mixed, 22.4, 1, [])
    assert "only when every part below is left out" in text


def test_constraint_section_without_constraints(rows):
    text = constraint_section("sky130_fd_sc_hd", "plain", "tt", rows, None, 25, LEAVE_OUT)
    assert "no constraint entries" in text
    assert f"| {DFXTP} | whole cell | another library |" in text


def test_write_kit_gap_names_the_run(tmp_path):
    path = write_kit_gap(tmp_path / "kit_gap.md", ["## a section", ""], "the made-up run of today")
    text = path.read_text()
    assert "report.json of the made-up run of today." in text
    assert text.endswith("## a section\n")


def test_command_report(tmp_path, monkeypatch):
    from uvtau.cli import command_report

    for name, report in (("made_up", "reference_signoff_constraints.json"),
                         ("made_up_extracted", "reference_signoff_extracted.json")):
        models = tmp_path / "build" / "signoff" / name / "models"
        models.mkdir(parents=True)
        shutil.copyfile(CASES / "reference_constraints.csv", models / "reference.tt.csv")
        shutil.copyfile(CASES / report, models.parent / "report.json")
    monkeypatch.chdir(tmp_path)

    cfg = SimpleNamespace(run_corner="tt", path=Path("nokit.toml"), raw={
        "limits": {"reference_plain_pct": 25, "reference_extracted_pct": 10},
        "report": [{"library": HDLL, "view": "plain", "signoff": "made_up"},
                   {"library": HDLL, "view": "extracted", "signoff": "made_up_extracted"}],
        "leave_out": LEAVE_OUT,
    })
    cells = [SimpleNamespace(name=cell, constraints=[
        SimpleNamespace(timing_type=timing_type, index_1=slews, related_pin=arc.split("-")[0],
                        pin=arc.split("-")[1])
        for (owner, arc, timing_type), slews in SLEWS.items() if owner == cell])
        for cell in (HDLL_DFRTP, HDLL_DLXTN)]
    read = []
    monkeypatch.setattr("uvtau.cli.liberty.read_library", lambda path: read.append(path) or cells)
    arguments = Namespace(corner=None, run="the made-up run", out=str(tmp_path / "kit_gap.md"),
                          libdir=["probe"])
    assert command_report(cfg, arguments) == 0
    text = (tmp_path / "kit_gap.md").read_text()
    assert "of the made-up run." in text
    assert "Pooled median over 3 entries: 20.0 percent (signoff's reference figure 20.1" in text
    assert "Pooled median over 10 entries: 22.5 percent (signoff's constraint figure 22.4" in text
    assert "made-up hold reason" in text and "made-up extracted" in text
    assert read == [Path("build/probe") / HDLL / view / "tt.lib"
                    for view in ("plain", "extracted")]

    # both views, side by side, and the conflict in their numbers
    assert "## sky130_fd_sc_hdll, both views side by side, tt" in text
    assert "Pooled median over 3 entries: 20.0 percent (signoff's reference figure 6.1" in text
    assert "constraints to 9.9 percent for sky130_fd_sc_hdll (within 10)" in text
    assert text.index("## The plain view against") < text.index("both views side by side")


@pytest.mark.parametrize("entries, named", [
    ([{"library": HDLL, "view": "nokit", "signoff": "made_up"}], "names no view"),
    ([{"library": HDLL, "view": "plain", "signoff": "made_up"}] * 2, "twice"),
    ([], r"no \[\[report\]\] entries"),
])
def test_command_report_entries_garbled(entries, named):
    from uvtau.cli import command_report

    cfg = SimpleNamespace(run_corner="tt", path=Path("nokit.toml"), raw={
        "limits": {"reference_plain_pct": 25, "reference_extracted_pct": 10},
        "report": entries})
    arguments = Namespace(corner=None, run="the made-up run", out="nokit.md", libdir=["probe"])
    with pytest.raises(ReportError, match=named):
        command_report(cfg, arguments)


# pulse widths, whose tables have one index

def test_read_reference_pulses():
    rows = read_reference(CASES / "reference_pulses.csv")
    pulses = [row for row in rows if row["timing_type"] == "min_pulse_width"]
    assert [row["kind"] for row in pulses] == ["constraint"] * 3
    assert [row["point"] for row in pulses] == [(0, 0), (1, 0), (2, 0)]
    # 0.11, 0.32, 10 and 11.9 percent
    assert pooled_median(rows, "constraint") == pytest.approx((2 / 627 * 100 + 10) / 2)
    parts = constraint_parts(rows)
    assert [(item.timing_type, item.entries) for item in parts] == [("min_pulse_width", 3),
                                                                    ("setup_rising", 1)]


def test_read_reference_pulse_index_garbled():
    # a pulse width's index is one number, a setup's two
    with pytest.raises(ReportError, match=r"reference_pulse_index_garbled\.csv:3: index '1 0'"):
        read_reference(CASES / "reference_pulse_index_garbled.csv")
    with pytest.raises(ReportError, match=r"index '0'"):
        read_reference(CASES / "reference_constraint_index_garbled.csv")


@pytest.mark.parametrize("floored, line", [
    ((2, 3), "2 of the 3 written min_pulse_width entries stand at the pin's full-swing ramp"),
    ((0, 3), "0 of the 3 written min_pulse_width entries"),
])
def test_constraint_section_pulse_floor(floored, line):
    rows = read_reference(CASES / "reference_pulses.csv")
    text = constraint_section(HDLL, "plain", "tt", rows, 10.0, 25, [], floored)
    assert line in text
    assert "min_pulse_width entries" not in constraint_section(HDLL, "plain", "tt", rows, 10.0,
                                                               25, [])


def test_report_library():
    from uvtau.cli import report_library

    lib = "sky130_fd_sc_hdll"
    assert report_library([], lib, "plain", "tt") == Path(f"build/lib/{lib}/plain/tt.lib")
    assert report_library(["probe"], lib, "extracted", "tt") == Path(
        f"build/probe/{lib}/extracted/tt.lib")
    # a view's own folder wins, in either order
    for libdirs in (["probe", "plain=committed"], ["plain=committed", "probe"]):
        assert report_library(libdirs, lib, "plain", "tt") == Path(
            f"lib/release/{lib}/plain/tt.lib")
        assert report_library(libdirs, lib, "extracted", "tt") == Path(
            f"build/probe/{lib}/extracted/tt.lib")
    for garbled in (["nokit"], ["nokit=probe"], ["plain=nokit"], ["plain="]):
        with pytest.raises(ReportError, match="--libdir"):
            report_library(garbled, lib, "plain", "tt")
