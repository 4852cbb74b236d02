import dataclasses
import re

import numpy as np
import pytest

from uvtau.cellmodel import Arc, Cell, Header, Pin
from uvtau.liberty import TABLES, read_library, write_library

COMMENT = "written by the liberty tests from made-up numbers"


def header(**changes) -> Header:
    values = dict(
        library_name="sky130_fd_sc_hd__tt_025C_1v80",
        time_unit="1ns",
        voltage_unit="1V",
        current_unit="1mA",
        leakage_power_unit="1nW",
        pulling_resistance_unit="1kohm",
        capacitive_load_unit=(1.0, "pf"),
        input_threshold_pct_rise=50.0,
        input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0,
        slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0,
        slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0,
        nom_process=1.0,
        nom_temperature=25.0,
        nom_voltage=1.8,
        default_operating_conditions="tt_025C_1v80",
        operating_conditions={"tt_025C_1v80": {
            "voltage": 1.8, "process": 1.0, "temperature": 25.0, "tree_type": "balanced_tree",
        }},
        voltage_map={"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0},
    )
    values.update(changes)
    return Header(**values)


# integers over 10000 read back as the same doubles, and no two entries are equal
def table(start: int, rows: int, columns: int) -> np.ndarray:
    return (start + 7 * np.arange(rows * columns).reshape(rows, columns)) / 10000


def arc(pin, related_pin, timing_type, timing_sense, start, tables=TABLES, rows=3, columns=4, **extra):
    index_1 = [(10 + 37 * k * k) / 1000 for k in range(rows)]
    index_2 = [(5 + 11 * k * k) / 10000 for k in range(columns)]
    grids = {name: table(start + 1000 * number, rows, columns) for number, name in enumerate(tables)}
    return Arc(pin, related_pin, timing_type, timing_sense, index_1, index_2, **grids, **extra)


def cells() -> list[Cell]:
    flop = Cell(
        name="sky130_fd_sc_hd__dfrtp_4",
        area=25.0192,
        pins=[
            Pin("CLK", "input", 0.00171, 0.00175, 0.00168, clock=True),
            Pin("D", "input", 0.00183, 0.00186, 0.00181),
            Pin("RESET_B", "input", 0.00342, 0.00347, 0.00339),
            Pin("Q", "output", function="IQ"),
        ],
        group="ff",
        group_names=("IQ", "IQ_N"),
        group_attributes={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        arcs=[
            arc("Q", "CLK", "rising_edge", "non_unate", 2000),
            arc("Q", "RESET_B", "clear", "positive_unate", 7000,
                tables=("cell_fall", "fall_transition"), rows=2, columns=3),
        ],
    )
    latch = Cell(
        name="sky130_fd_sc_hd__dlxtn_1",
        area=13.7632,
        pins=[
            Pin("D", "input", 0.00172),
            Pin("GATE_N", "input", 0.00158, clock=True),
            Pin("Q", "output", function="IQ"),
        ],
        group="latch",
        group_names=("IQ", "IQ_N"),
        group_attributes={"enable": "!GATE_N", "data_in": "D"},
        arcs=[
            arc("Q", "D", "combinational", "positive_unate", 11000),
            arc("Q", "GATE_N", "falling_edge", "negative_unate", 16000,
                tables=("cell_rise", "rise_transition"), when="D", sdf_cond="D==1'b1"),
            arc("Q", "GATE_N", "falling_edge", "positive_unate", 19000,
                tables=("cell_fall", "fall_transition"), when="!D", sdf_cond="D==1'b0"),
        ],
    )
    return [flop, latch]


def assert_same(read: Cell, written: Cell) -> None:
    for field in dataclasses.fields(Cell):
        if field.name != "arcs":
            assert getattr(read, field.name) == getattr(written, field.name), field.name
    assert len(read.arcs) == len(written.arcs)
    for read_arc, written_arc in zip(read.arcs, written.arcs):
        for field in dataclasses.fields(Arc):
            got, want = getattr(read_arc, field.name), getattr(written_arc, field.name)
            if field.name in TABLES and want is not None:
                assert got is not None and np.array_equal(got, want), field.name
            else:
                assert got == want, field.name


def test_round_trip(tmp_path):
    path = write_library(header(), cells(), tmp_path / "sample.lib", COMMENT)

    assert path.read_text().splitlines()[0] == f"/* {COMMENT} */"
    read = read_library(path)
    assert [cell.name for cell in read] == [cell.name for cell in cells()]
    for read_cell, written_cell in zip(read, cells()):
        assert_same(read_cell, written_cell)


def grow_table(cell):
    cell.arcs[0].cell_rise = np.vstack([cell.arcs[0].cell_rise, cell.arcs[0].cell_rise[:1] + 1])


def transpose_table(cell):
    cell.arcs[0].cell_fall = cell.arcs[0].cell_fall.T


def repeat_index(cell):
    cell.arcs[0].index_2[2] = cell.arcs[0].index_2[1]


def repeat_arc(cell):
    cell.arcs.append(cell.arcs[0])


def name_missing_pin(cell):
    cell.arcs[1].related_pin = "SET_B"


SPOILS = [
    (grow_table, r"dfrtp_4 CLK to Q rising_edge: cell_rise is \(4, 4\), index is \(3, 4\)"),
    (transpose_table, r"dfrtp_4 CLK to Q rising_edge: cell_fall is \(4, 3\)"),
    (repeat_index, r"dfrtp_4 CLK to Q rising_edge: index_2 is not finite and strictly increasing"),
    (repeat_arc, r"dfrtp_4 CLK to Q rising_edge: arc is given twice"),
    (name_missing_pin, r"dfrtp_4 SET_B to Q clear: SET_B is not another pin"),
]


@pytest.mark.parametrize("spoil, message", SPOILS)
def test_bad_cell_raises(tmp_path, spoil, message):
    bad = cells()
    spoil(bad[0])
    with pytest.raises(ValueError, match=message):
        write_library(header(), bad, tmp_path / "bad.lib", COMMENT)
    assert not (tmp_path / "bad.lib").exists()


def test_other_units_raise(tmp_path):
    with pytest.raises(ValueError, match="units"):
        write_library(header(time_unit="1ps"), cells(), tmp_path / "bad.lib", COMMENT)
    with pytest.raises(ValueError, match="units"):
        write_library(header(capacitive_load_unit=(1.0, "ff")), cells(), tmp_path / "bad.lib", COMMENT)


def test_garbled_file_raises(tmp_path):
    text = write_library(header(), cells(), tmp_path / "sample.lib", COMMENT).read_text()

    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="truncated.lib"):
        read_library(truncated)

    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("0.2007", "0.2O07", 1))
    with pytest.raises(ValueError, match="dfrtp_4.*0.2O07"):
        read_library(garbled)

    with pytest.raises(ValueError, match="missing.lib"):
        read_library(tmp_path / "missing.lib")
