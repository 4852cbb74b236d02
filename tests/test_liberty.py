import dataclasses
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from uvtau.cellmodel import Arc, Cell, Constraint, Header, Pin
from uvtau.liberty import CONSTRAINT_TABLES, TABLES, read_library, write_library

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


def constraint(pin, related_pin, timing_type, start, tables=CONSTRAINT_TABLES, rows=3, **extra):
    index_1 = [(10 + 37 * k * k) / 1000 for k in range(rows)]
    index_2 = [(12 + 29 * k * k) / 1000 for k in range(3)]
    grids = {name: table(start + 1000 * number, rows, 3) for number, name in enumerate(tables)}
    return Constraint(pin, related_pin, timing_type, index_1, index_2, **grids, **extra)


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
        constraints=[
            constraint("D", "CLK", "setup_rising", 1500, violation_delay_degrade_pct=10.0),
            constraint("D", "CLK", "hold_rising", -2900, violation_delay_degrade_pct=10.0),
            constraint("RESET_B", "CLK", "recovery_rising", 3500, rows=4),
            constraint("RESET_B", "CLK", "removal_rising", -4900, tables=("rise_constraint",), rows=4),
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
        constraints=[constraint("D", "GATE_N", "setup_rising", 5500)],
    )
    return [flop, latch]


def assert_same_records(read: list, written: list, kind: type, tables: tuple[str, ...]) -> None:
    assert len(read) == len(written)
    for read_record, written_record in zip(read, written):
        for field in dataclasses.fields(kind):
            got, want = getattr(read_record, field.name), getattr(written_record, field.name)
            if field.name in tables and want is not None:
                assert got is not None and np.array_equal(got, want), field.name
            else:
                assert got == want, field.name


def assert_same(read: Cell, written: Cell) -> None:
    for field in dataclasses.fields(Cell):
        if field.name not in ("arcs", "constraints"):
            assert getattr(read, field.name) == getattr(written, field.name), field.name
    assert_same_records(read.arcs, written.arcs, Arc, TABLES)
    assert_same_records(read.constraints, written.constraints, Constraint, CONSTRAINT_TABLES)


def test_round_trip(tmp_path):
    path = write_library(header(), cells(), tmp_path / "sample.lib", COMMENT)

    assert path.read_text().splitlines()[0] == f"/* {COMMENT} */"
    read = read_library(path)
    assert [cell.name for cell in read] == [cell.name for cell in cells()]
    for read_cell, written_cell in zip(read, cells()):
        assert_same(read_cell, written_cell)


def test_constraint_templates(tmp_path):
    text = write_library(header(), cells(), tmp_path / "sample.lib", COMMENT).read_text()

    library = parse_liberty(text)
    templates = {group.args[0].value: group for group in library.get_groups("lu_table_template")}
    for rows in (3, 4):
        template = templates[f"constraint_template_{rows}x3"]
        assert template["variable_1"] == "related_pin_transition"
        assert template["variable_2"] == "constrained_pin_transition"
        assert template["index_1"][0].value == ", ".join(str(k + 1) for k in range(rows))
        assert template["index_2"][0].value == "1, 2, 3"
    assert 'rise_constraint ("constraint_template_4x3")' in text


def test_degrade_define_only_when_given(tmp_path):
    define = 'define ("violation_delay_degrade_pct", "timing", "float");'
    text = write_library(header(), cells(), tmp_path / "sample.lib", COMMENT).read_text()
    assert text.count(define) == 1
    assert text.index(define) < text.index("technology") < text.index("lu_table_template")

    plain = cells()
    for item in plain[0].constraints:
        item.violation_delay_degrade_pct = None
    text = write_library(header(), plain, tmp_path / "plain.lib", COMMENT).read_text()
    assert "define" not in text and "violation_delay_degrade_pct" not in text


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


def constrain_missing_pin(cell):
    cell.constraints[0].pin = "SET_B"


def constrain_output(cell):
    cell.constraints[0].pin = "Q"


def relate_missing_pin(cell):
    cell.constraints[1].related_pin = "SET_B"


def relate_to_itself(cell):
    cell.constraints[1].related_pin = "D"


def relate_to_output(cell):
    cell.constraints[1].related_pin = "Q"


def give_delay_type(cell):
    cell.constraints[0].timing_type = "rising_edge"


def transpose_constraint(cell):
    cell.constraints[2].rise_constraint = cell.constraints[2].rise_constraint.T


def repeat_constraint_index(cell):
    cell.constraints[2].index_1[3] = cell.constraints[2].index_1[2]


def spoil_constraint_entry(cell):
    cell.constraints[1].fall_constraint[1, 2] = np.inf


def repeat_constraint(cell):
    cell.constraints.append(cell.constraints[1])


def drop_constraint_tables(cell):
    cell.constraints[3].rise_constraint = None


def zero_degrade(cell):
    cell.constraints[0].violation_delay_degrade_pct = 0.0


SPOILS = [
    (grow_table, r"dfrtp_4 CLK to Q rising_edge: cell_rise is \(4, 4\), index is \(3, 4\)"),
    (transpose_table, r"dfrtp_4 CLK to Q rising_edge: cell_fall is \(4, 3\)"),
    (repeat_index, r"dfrtp_4 CLK to Q rising_edge: index_2 is not finite and strictly increasing"),
    (repeat_arc, r"dfrtp_4 CLK to Q rising_edge: arc is given twice"),
    (name_missing_pin, r"dfrtp_4 SET_B to Q clear: SET_B is not another pin"),
    (constrain_missing_pin, r"dfrtp_4 CLK to SET_B setup_rising: SET_B is not an input"),
    (constrain_output, r"dfrtp_4 CLK to Q setup_rising: Q is not an input"),
    (relate_missing_pin, r"dfrtp_4 SET_B to D hold_rising: SET_B is not another input"),
    (relate_to_itself, r"dfrtp_4 D to D hold_rising: D is not another input"),
    (relate_to_output, r"dfrtp_4 Q to D hold_rising: Q is not another input"),
    (give_delay_type, r"dfrtp_4 CLK to D rising_edge: unknown timing_type"),
    (transpose_constraint, r"RESET_B recovery_rising: rise_constraint is \(3, 4\), index is \(4, 3\)"),
    (repeat_constraint_index, r"CLK to RESET_B recovery_rising: index_1 is not finite and strictly"),
    (spoil_constraint_entry, r"D hold_rising: fall_constraint holds a number that is not finite"),
    (repeat_constraint, r"dfrtp_4 CLK to D hold_rising: constraint is given twice"),
    (drop_constraint_tables, r"dfrtp_4 CLK to RESET_B removal_rising: constraint has no table"),
    (zero_degrade, r"CLK to D setup_rising: violation_delay_degrade_pct 0.0 is not a positive number"),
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
    garbled.write_text(text.replace("-0.2893", "-0.28g3", 1))
    with pytest.raises(ValueError, match="dfrtp_4.*-0.28g3"):
        read_library(garbled)

    with pytest.raises(ValueError, match="missing.lib"):
        read_library(tmp_path / "missing.lib")
