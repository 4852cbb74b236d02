from pathlib import Path

import pytest

from uvtau.report import (Gap, ReportError, cell_gaps, pooled_median, read_reference,
                          signoff_median, worst_table)

CASES = Path(__file__).resolve().parent / "cases"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture(scope="module")
def rows():
    return read_reference(CASES / "reference_two_cells.csv")


# reference csv

@pytest.mark.parametrize("name", ["no_such_reference.csv", "reference_wrong_columns.csv",
                                  "reference_garbled.csv", "reference_kit_zero.csv",
                                  "reference_empty.csv", "reference_header_only.csv"])
def test_read_reference_rejects(name):
    with pytest.raises(ReportError):
        read_reference(CASES / name)


def test_read_reference(rows):
    assert len(rows) == 7
    assert [row["error_pct"] for row in rows] == pytest.approx([10, 25, 30, 4, 25, 20, 1])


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
