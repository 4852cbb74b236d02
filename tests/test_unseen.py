import numpy as np
import pytest

from uvtau.cellmodel import Arc
from uvtau.unseen import Result, bilinear, centres, compare, interval, passes, worst

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]
TABLE = np.array([[1.0, 2.0, 4.0, 7.0],
                  [3.0, 5.0, 8.0, 12.0],
                  [6.0, 9.0, 13.0, 20.0]])


def result(written: float, simulated: float) -> Result:
    return Result("nokit CLK to Q", "cell_rise", 0.1, 0.01, written, simulated)


# interval and bilinear

def test_interval():
    assert interval(SLEWS, 1.0) == 0
    assert interval(SLEWS, 2.0) == 1
    assert interval(SLEWS, 4.0) == 1
    assert interval(LOADS, 79.9) == 2
    with pytest.raises(ValueError):
        interval(SLEWS, 0.999)
    with pytest.raises(ValueError):
        interval(SLEWS, 4.001)


def test_bilinear_off_grid():
    # first intervals: x = (1.5 - 1) / 1 = 0.5, y = (12.5 - 10) / 10 = 0.25
    # 0.5 * 0.75 * 1 + 0.5 * 0.75 * 3 + 0.5 * 0.25 * 2 + 0.5 * 0.25 * 5
    assert bilinear(SLEWS, LOADS, TABLE, 1.5, 12.5) == pytest.approx(2.375)

    # last intervals: x = (3.5 - 2) / 2 = 0.75, y = (50 - 40) / 40 = 0.25
    # 0.25 * 0.75 * 8 + 0.75 * 0.75 * 13 + 0.25 * 0.25 * 12 + 0.75 * 0.25 * 20
    assert bilinear(SLEWS, LOADS, TABLE, 3.5, 50.0) == pytest.approx(13.3125)

    # first slew interval, last load interval: x = 0.25, y = (60 - 40) / 40 = 0.5
    # 0.75 * 0.5 * 4 + 0.25 * 0.5 * 8 + 0.75 * 0.5 * 7 + 0.25 * 0.5 * 12
    assert bilinear(SLEWS, LOADS, TABLE, 1.25, 60.0) == pytest.approx(6.625)

    # last slew interval, first load interval: x = (3 - 2) / 2 = 0.5, y = 0.2
    # 0.5 * 0.8 * 3 + 0.5 * 0.8 * 6 + 0.5 * 0.2 * 5 + 0.5 * 0.2 * 9
    assert bilinear(SLEWS, LOADS, TABLE, 3.0, 12.0) == pytest.approx(5.0)


def test_bilinear_on_grid():
    assert bilinear(SLEWS, LOADS, TABLE, 2.0, 20.0) == pytest.approx(5.0)
    assert bilinear(SLEWS, LOADS, TABLE, 1.0, 10.0) == pytest.approx(1.0)
    assert bilinear(SLEWS, LOADS, TABLE, 4.0, 80.0) == pytest.approx(20.0)

    # last slew, halfway between 9 and 13
    assert bilinear(SLEWS, LOADS, TABLE, 4.0, 30.0) == pytest.approx(11.0)

    # last load, halfway between 7 and 12
    assert bilinear(SLEWS, LOADS, TABLE, 1.5, 80.0) == pytest.approx(9.5)


def test_bilinear_rejects():
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, TABLE, 4.001, 20.0)
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, TABLE, 2.0, 9.999)
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, TABLE.T, 2.0, 20.0)
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, TABLE[:, :3], 2.0, 20.0)


def test_centres():
    assert centres([0.01, 0.05, 0.2, 1.5]) == pytest.approx([0.03, 0.125, 0.85])
    assert centres(LOADS) == pytest.approx([15.0, 30.0, 60.0])


# pass mark

def test_passes_percent_bound():
    # 100 ps figure, so the bound is 5 ps
    assert passes(result(0.10499, 0.1), 5, 2)
    assert not passes(result(0.10501, 0.1), 5, 2)
    assert passes(result(0.09501, 0.1), 5, 2)
    assert not passes(result(0.09499, 0.1), 5, 2)


def test_passes_picosecond_bound():
    # 20 ps figure, so 5 percent is 1 ps and the bound is 2 ps
    assert passes(result(0.02199, 0.02), 5, 2)
    assert not passes(result(0.02201, 0.02), 5, 2)


def test_passes_negative_figure():
    # 4 ps on -100 ps is inside 5 percent of its size, though past 2 ps
    assert passes(result(-0.104, -0.1), 5, 2)


def test_worst():
    small = result(0.101, 0.1)
    large = result(0.104, 0.1)
    assert worst([small, large], 5, 2) is large
    assert worst([large, small], 5, 2) is large


def test_worst_by_share_of_bound():
    # 3 ps past a 2 ps bound against 4 ps inside a 10 ps bound
    short = result(0.023, 0.02)
    long = result(0.204, 0.2)
    assert worst([short, long], 5, 2) is short
    assert worst([long, short], 5, 2) is short


def test_worst_empty():
    with pytest.raises(ValueError):
        worst([], 5, 2)


# compare

def planar(slews: list[float], loads: list[float]) -> np.ndarray:
    # bilinear in slew and load, so interpolation between points is exact
    slew, load = np.meshgrid(slews, loads, indexing="ij")
    return 0.05 + 0.3 * slew + 2.0 * load + 1.5 * slew * load


def arc(slews: list[float], loads: list[float], **tables) -> Arc:
    return Arc("Q", "CLK", "rising_edge", "non_unate", slews, loads, **tables)


def test_compare_exact():
    slews, loads = [0.01, 0.1, 0.5], [0.0005, 0.005, 0.05, 0.2]
    written = arc(slews, loads, cell_rise=planar(slews, loads),
                  fall_transition=2 * planar(slews, loads))
    fresh_slews, fresh_loads = centres(slews), centres(loads)
    fresh = arc(fresh_slews, fresh_loads, cell_rise=planar(fresh_slews, fresh_loads),
                fall_transition=2 * planar(fresh_slews, fresh_loads))

    results = compare("nokit CLK to Q", written, fresh)

    assert len(results) == 2 * 2 * 3
    assert {item.table for item in results} == {"cell_rise", "fall_transition"}
    assert max(item.error for item in results) == pytest.approx(0, abs=1e-12)


def test_compare_one_side_only():
    slews, loads = [0.01, 0.1, 0.5], [0.0005, 0.005, 0.05, 0.2]
    fresh_slews, fresh_loads = centres(slews), centres(loads)
    both = arc(slews, loads, cell_rise=planar(slews, loads), cell_fall=planar(slews, loads))
    rise_only = arc(fresh_slews, fresh_loads, cell_rise=planar(fresh_slews, fresh_loads))
    with pytest.raises(ValueError, match="cell_fall"):
        compare("nokit CLK to Q", both, rise_only)

    rise_only = arc(slews, loads, cell_rise=planar(slews, loads))
    both = arc(fresh_slews, fresh_loads, cell_rise=planar(fresh_slews, fresh_loads),
               cell_fall=planar(fresh_slews, fresh_loads))
    with pytest.raises(ValueError, match="cell_fall"):
        compare("nokit CLK to Q", rise_only, both)


def test_compare_constraint_tables():
    from uvtau.cellmodel import Constraint
    from uvtau.liberty import CONSTRAINT_TABLES

    written = Constraint("RESET_B", "CLK", "recovery_rising", SLEWS, LOADS, rise_constraint=TABLE)
    fresh = Constraint("RESET_B", "CLK", "recovery_rising", [1.5], [12.5],
                       rise_constraint=np.array([[2.0]]))
    results = compare("nokit RESET_B recovery", written, fresh, CONSTRAINT_TABLES)
    assert [(result.table, result.written, result.simulated) for result in results] == [
        ("rise_constraint", pytest.approx(2.375), 2.0)]

    fresh.fall_constraint = np.array([[1.0]])
    with pytest.raises(ValueError):
        compare("nokit RESET_B recovery", written, fresh, CONSTRAINT_TABLES)
