import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from uvtau import checks, constraints, delays, kit, liberty, pulses, unseen
from uvtau.cells import kind, library_of
from uvtau.characterise import (constraint_label, first_comment, judged_unseen,
                                left_out_by_library, left_out_list, missed_parts)

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "sky130_fd_sc_hdll" / "plain" / "tt.lib"
DFRTP = "sky130_fd_sc_hdll__dfrtp_4"
DLXTN = "sky130_fd_sc_hdll__dlxtn_1"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"


# the comment and its list

def test_nothing_left_out():
    comment = first_comment("plain", "tt", left=[])
    assert comment.splitlines()[0].startswith("written by `uvtau run`")
    assert "No part of the cells in this file is left out" in comment
    assert "Left out" not in comment


def test_whole_cell():
    leave_out = {(DLXTN, None): "nokit reason", (DFRTP, "setup_rising"): "another reason"}
    assert left_out_list([DLXTN], leave_out, {}) == [f"{DLXTN} (whole cell): nokit reason"]
    comment = first_comment("plain", "tt", left=left_out_list([DLXTN], leave_out, {}))
    assert comment.splitlines()[-1].strip() == f"{DLXTN} (whole cell): nokit reason"


def test_timing_types_in_order():
    leave_out = {(DFRTP, "recovery_rising"): "median 102.0 percent against the kit, bound 25",
                 (DLXTN, "hold_rising"): "another cell", (DFRTP, "hold_rising"): "second"}
    assert left_out_list([DFRTP], leave_out, {}) == [
        f"{DFRTP} recovery_rising: median 102.0 percent against the kit, bound 25",
        f"{DFRTP} hold_rising: second"]
    assert left_out_list([DLXTN, DFRTP], leave_out, {})[0] == f"{DLXTN} hold_rising: another cell"
    assert left_out_list([], leave_out, {}) == []


def test_misses_after_entries():
    leave_out = {(DFRTP, "recovery_rising"): "configured"}
    missed = {(DFRTP, "CLK to Q"): "unseen-point check missed", (DLXTN, "D to Q"): "other"}
    assert left_out_list([DFRTP], leave_out, missed) == [
        f"{DFRTP} recovery_rising: configured", f"{DFRTP} CLK to Q: unseen-point check missed"]


# parts that missed their own checks

def job(cell: str) -> SimpleNamespace:
    cell_kind = kind(cell)
    return SimpleNamespace(
        cell=cell, library=library_of(cell), kind=cell_kind,
        plans=[delays.ArcPlan(arc, f"a{number}", [0.01, 1.5], [0.001, 0.1])
               for number, arc in enumerate(cell_kind.arcs)],
        tables=[constraints.Plan(item, f"c{number}", [0.01, 1.5], [0.01, 1.5], 10)
                for number, item in enumerate(cell_kind.constraints)],
        pulse_plans=[pulses.Plan(item, f"p{number}", [0.01, 1.5], 10)
                     for number, item in enumerate(cell_kind.pulses)])


def written(cell: str, arcs: list[tuple[str, str]], parts: list[tuple[str, str]]):
    return SimpleNamespace(
        name=cell, arcs=[SimpleNamespace(related_pin=pin, timing_type=kind_of)
                         for pin, kind_of in arcs],
        constraints=[SimpleNamespace(pin=pin, timing_type=kind_of) for pin, kind_of in parts])


def unseen_miss(label: str, table: str) -> str:
    misses = []
    result = unseen.Result(label, table, 0.25, 0.05, 0.107, 0.100)
    assert not judged_unseen(result, "nowhere", 5, 2, misses)
    return misses[0]


def test_missed_parts():
    planned = job(DFRTP)
    setup = next(item for item in planned.kind.constraints if item.timing_type == "setup_rising")
    misses = [
        unseen_miss(f"{DFRTP} CLK to Q", "cell_rise"),
        unseen_miss(constraint_label(DFRTP, setup), "rise_constraint"),
        f"{DFRTP} recovery_rising: a search deck did not run (nokit deck exited 1)",
        str(checks.pass_fail(f"{DFRTP} CLK min_pulse_width high pulse storing 1 at 0.01 ns",
                             1.0, 1.0)),
    ]
    kept = written(DFRTP, [("RESET_B", "clear")], [("D", "hold_rising"),
                                                    ("RESET_B", "removal_rising")])
    missed = missed_parts([planned], [kept], misses)
    assert missed == {
        (DFRTP, "CLK to Q"): "unseen-point check missed (cell_rise 7.00 ps, 7.00 percent "
                             "between points)",
        (DFRTP, "D setup_rising"): "unseen-point check missed (rise_constraint 7.00 ps, "
                                   "7.00 percent between points)",
        (DFRTP, "RESET_B recovery_rising"): "a search deck did not run",
        (DFRTP, "CLK min_pulse_width"): "pass-fail check missed at the written value",
        (DFRTP, "RESET_B min_pulse_width"): "a check of min_pulse_width on another pin missed "
                                            "at its written value",
    }


def test_check_miss_takes_every_pin():
    planned = job(SDFXTP)
    verdict = checks.push_out(f"{SDFXTP} SCE setup_rising rise against CLK at 0.01 and 0.01 ns",
                              1e-10, 1.3e-10, 1.0, 10)
    parts = [(item.pin, item.timing_type) for item in planned.kind.constraints
             if item.timing_type != "setup_rising"]
    kept = written(SDFXTP, [("CLK", "rising_edge")], parts + [("CLK", "min_pulse_width")])
    missed = missed_parts([planned], [kept], [str(verdict), str(verdict)])
    assert missed[SDFXTP, "SCE setup_rising"] == "push-out check missed at the written value"
    for pin in ("D", "SCD"):
        assert missed[SDFXTP, f"{pin} setup_rising"].startswith("a check of setup_rising on "
                                                                 "another pin")
    assert len(missed) == 3


def test_cell_left_out_whole_has_no_parts():
    assert missed_parts([job(DLXTN)], [], []) == {}


def test_library_with_no_cell_written():
    left = left_out_by_library([job(DLXTN), job(SDFXTP)], {}, {(DLXTN, None): "nokit reason",
                                                               (SDFXTP, None): "another"}, [])
    assert left == {"sky130_fd_sc_hdll": [f"{DLXTN} (whole cell): nokit reason"],
                    "sky130_fd_sc_hd": [f"{SDFXTP} (whole cell): another"]}


def test_unexplained_part():
    planned = job(DLXTN)
    kept = written(DLXTN, [(arc.related_pin, arc.timing_type) for arc in planned.kind.arcs],
                   [("D", "setup_rising")])
    misses = [unseen_miss(f"{DFRTP} D hold_rising against CLK", "rise_constraint")]
    with pytest.raises(ValueError, match=f"{DLXTN} D hold_rising was not written"):
        missed_parts([planned], [kept], misses)


# a reason that would end the comment

@pytest.fixture
def sample(tmp_path):
    reason = "nokit */ reason /* with */ both ends\nand a line break"
    comment = first_comment("plain", "tt", left=[f"{DFRTP} recovery_rising: {reason}"])
    path = liberty.write_library(kit.read_header(SAMPLE), liberty.read_library(SAMPLE),
                                 tmp_path / "tt.lib", comment)
    return path, comment


def test_comment_not_broken(sample):
    path, comment = sample
    assert "*/" not in comment
    text = path.read_text()
    assert text.startswith(f"/* {comment} */\n")
    assert text.index("*/") == len(f"/* {comment} ")
    cells = liberty.read_library(path)
    assert [cell.name for cell in cells] == [DFRTP, DLXTN]
    assert [len(cell.constraints) for cell in cells] == [
        len(cell.constraints) for cell in liberty.read_library(SAMPLE)]


def test_sta_reads_comment(sample, tmp_path):
    path, _ = sample
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
                      f"exit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                          text=True, check=False)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert "cells 2" in said and "Error" not in said and "Warning" not in said


def test_writer_refuses_comment_end(tmp_path):
    with pytest.raises(ValueError, match="would end it"):
        liberty.write_library(kit.read_header(SAMPLE), liberty.read_library(SAMPLE),
                              tmp_path / "tt.lib", "nokit */ comment")
    assert not (tmp_path / "tt.lib").exists()
