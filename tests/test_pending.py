from pathlib import Path

import pytest

from uvtau import cli
from uvtau.pending import PendingError, read_pending

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIGURATIONS = {path.stem for path in cli.signoff_configurations(ROOT / "signoff")}


def test_every_row_parses():
    rows = read_pending(ROOT / "signoff" / "pending", CONFIGURATIONS)
    assert all(key and reason for key, reason in rows)
    keys = [key for key, _ in rows]
    assert "uvtau:constraint:sky130_fd_sc_hd__sdfxtp_1/min_pulse_width/plain" in keys


@pytest.mark.parametrize("case, named", [
    ("pending_run_together", "pending_run_together:3: sky130_fd_sc_hd__sdfxtp_1/min_pulse_width/"
                             "plainleft is not"),
    ("pending_no_reason", "pending_no_reason:3: not a key, white space and a reason"),
])
def test_case_fails(case, named):
    with pytest.raises(PendingError, match=named):
        read_pending(CASES / case, CONFIGURATIONS)


@pytest.mark.parametrize("row", [
    "hd:liberty:sky130_fd_sc_hd__dfxtp_1/tt/present  a cell left out",
    "hd_*:liberty:tt/present  a corner left out",
    "hdll-dense:arcs:sky130_fd_sc_hdll__dfrtp_4  a variant's item",
    "uvtau:corner:ss_n40C\tthe SS and FF corners are for the next release",
    "uvtau:tau:sky130_fd_sc_hd__dfxtp_1/master/extracted  a small-signal ratio",
])
def test_row_accepted(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(f"# heading\n\n{row}\n")
    assert len(read_pending(path, CONFIGURATIONS)) == 1


@pytest.mark.parametrize("row, named", [
    ("hd:liberty:sky130_fd_sc_hd__dfxtp_1/tt/presentleft out  of the library", "present"),
    ("nokit:liberty:tt/present  a corner", "nokit is neither"),
    ("uvtau:tau  a key of two fields", "NAME:CHECK:ITEM"),
    ("uvtau:constraint:sky130_fd_sc_hd__dfxtp_1/setup_rising/nokit  a view", "VIEW"),
    ("uvtau:constraint:sky130_fd_sc_hd__dfxtp_1/nokit_rising/plain  a timing type", "VIEW"),
    ("uvtau:tau:sky130_fd_sc_hd__dfxtp_1/nokit/plain  a pair", "CELL/PAIR/VIEW"),
    ("uvtau:tau:sky130_fd_sc_hd__dfxtp_1/master/nokit  a view", "CELL/PAIR/VIEW"),
    ("uvtau:tau:sky130_fd_sc_hd__dfxtp_1/master  no view", "CELL/PAIR/VIEW"),
    ("uvtau:ci:two_core_time,  a comma", "one word"),
])
def test_row_refused(tmp_path, row, named):
    path = tmp_path / "pending"
    path.write_text(f"{row}\n")
    with pytest.raises(PendingError, match=named):
        read_pending(path, CONFIGURATIONS)


def test_missing_list(tmp_path):
    with pytest.raises(PendingError, match="cannot read"):
        read_pending(tmp_path / "pending", CONFIGURATIONS)
