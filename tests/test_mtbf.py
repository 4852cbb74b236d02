import math

import numpy as np
import pytest

from uvtau import mtbf, tau

# the MTBF check's bound
HAND = 1e-3


# the paper's example by hand: exp(100 / 30) = 28.0316

@pytest.mark.parametrize("frequency, expected", [(1e9, 14.016e-9), (2e9, 7.0079e-9),
                                                 (5e9, 2.8032e-9)])
def test_paper_form_by_hand(frequency, expected):
    assert mtbf.paper_form(100e-12, 30e-12, frequency) == pytest.approx(expected, rel=HAND)


def test_century_by_hand():
    assert mtbf.YEAR == 31_557_600
    assert mtbf.settling_needed(100 * mtbf.YEAR, 30e-12, 1e9) == pytest.approx(1.2987e-9,
                                                                                rel=HAND)


def test_settling_needed_inverts_the_paper_form():
    needed = mtbf.settling_needed(3600.0, 45e-12, 2e8)
    assert mtbf.paper_form(needed, 45e-12, 2e8) == pytest.approx(3600.0, rel=1e-12)


def test_paper_example_rows():
    rows, needed = mtbf.paper_example()
    assert [f for f, _ in rows] == [1e9, 2e9, 5e9]
    for (_, value), expected in zip(rows, [14.016e-9, 7.0079e-9, 2.8032e-9]):
        assert value == pytest.approx(expected, rel=HAND)
    assert needed == pytest.approx(1.2987e-9, rel=HAND)


def test_example_lines():
    text = "\n".join(mtbf.example_lines())
    assert ("hundreds of years for a two-stage synchronizer at multi-gigahertz frequencies "
            "(Metastability in clock-domain crossings, section 2.4)") in text
    assert "no pass mark" in text
    for row in ["| 1 GHz | 14.016 ns | 4.44e-16 |", "| 2 GHz | 7.0079 ns | 2.22e-16 |",
                "| 5 GHz | 2.8032 ns | 8.88e-17 |"]:
        assert row in text
    assert "t = 1.2987 ns" in text


# the usual form from two sides' intercepts

A_EARLY = -1225e-12
A_LATE = -1322e-12
TAU_EARLY = 45e-12
TAU_LATE = 47e-12
MASTER_TO_Q = 100e-12
SETTLING = 920e-12
F_CLOCK = 1e9
F_DATA = 1e8

# by hand:
# early (A_EARLY + MASTER_TO_Q) / TAU_EARLY = -1125 / 45 = -25, exp(-25) = 1.388794e-11 s
# late  (A_LATE + MASTER_TO_Q) / TAU_LATE   = -1222 / 47 = -26, exp(-26) = 5.109089e-12 s
# T_w = 1.899703e-11 s, and tau is the slower side's, 47 ps
# exp(920 / 47) = exp(19.574468) = 3.170177e8
# MTBF = 3.170177e8 / (1.899703e-11 * 1e9 * 1e8) = 3.170177e8 / 1.899703e6 = 166.877 s
EXPECTED = 166.877


def side(intercept: float, time_constant: float) -> tau.Side:
    offsets = np.logspace(-13, -18, 6)
    return tau.fit_side(offsets, intercept - time_constant * np.log(offsets))


def test_usual_form_by_hand():
    fit = tau.Fit(side(A_EARLY, TAU_EARLY), side(A_LATE, TAU_LATE), MASTER_TO_Q)
    assert fit.tau == pytest.approx(47e-12, rel=1e-9)
    value = mtbf.usual_form(SETTLING, fit.tau, fit.capture_window, F_CLOCK, F_DATA)
    assert value == pytest.approx(EXPECTED, rel=1e-5)


def test_usual_form_swapped_sides():
    # each intercept with the other side's tau gives T_w = exp(-23.94) + exp(-27.16)
    swapped = tau.Fit(side(A_EARLY, TAU_LATE), side(A_LATE, TAU_EARLY), MASTER_TO_Q)
    value = mtbf.usual_form(SETTLING, swapped.tau, swapped.capture_window, F_CLOCK, F_DATA)
    assert value != pytest.approx(EXPECTED, rel=0.1)


def test_usual_form_without_master_to_q():
    # settling timed to the master's nodes overstates MTBF by exp(100 / 45) and exp(100 / 47)
    early = side(A_EARLY, TAU_EARLY)
    late = side(A_LATE, TAU_LATE)
    window = math.exp(early.intercept / early.tau) + math.exp(late.intercept / late.tau)
    value = mtbf.usual_form(SETTLING, 47e-12, window, F_CLOCK, F_DATA)
    assert value > 8 * EXPECTED


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_garbled_inputs(value):
    with pytest.raises(ValueError):
        mtbf.paper_form(100e-12, value, 1e9)
    with pytest.raises(ValueError):
        mtbf.paper_form(100e-12, 30e-12, value)
    with pytest.raises(ValueError):
        mtbf.usual_form(SETTLING, 46e-12, value, F_CLOCK, F_DATA)
    with pytest.raises(ValueError):
        mtbf.usual_form(SETTLING, 46e-12, 1.9e-11, F_CLOCK, value)
    with pytest.raises(ValueError):
        mtbf.settling_needed(value, 30e-12, 1e9)


# the clock's high time at the master's tau, the rest at the slave's (design review 27)

def test_two_taus_by_hand():
    # 500 ps at 45 ps and 500 ps at 60 ps: 11.111111 + 8.333333 = 19.444444, and
    # exp(19.444444) = 2.7837e8, so at 1 GHz and 100 MHz of data the paper's form gives
    # 2.7837e8 / (2 * 100e6) s = 1.3918 s, where 45 ps alone gives exp(22.222222) / 2e8 s =
    # 22.385 s, 16 times more
    taus = mtbf.Resolution(45e-12, 60e-12, 500e-12)
    assert taus.exponent(1e-9) == pytest.approx(19.444444, rel=1e-6)
    assert mtbf.paper_form(1e-9, taus, 100e6) == pytest.approx(1.3918, rel=HAND)
    assert mtbf.paper_form(1e-9, 45e-12, 100e6) == pytest.approx(22.385, rel=HAND)


def test_two_taus_within_the_high_time():
    taus = mtbf.Resolution(45e-12, 60e-12, 500e-12)
    assert taus.exponent(400e-12) == pytest.approx(400 / 45)
    assert taus.time(400 / 45) == pytest.approx(400e-12)


@pytest.mark.parametrize("t", [300e-12, 500e-12, 1.7e-9])
def test_two_taus_time_inverts_the_exponent(t):
    taus = mtbf.Resolution(45e-12, 60e-12, 500e-12)
    assert taus.time(taus.exponent(t)) == pytest.approx(t, rel=1e-12)


def test_two_taus_settling_needed():
    taus = mtbf.Resolution(45e-12, 60e-12, 500e-12)
    needed = mtbf.settling_needed(mtbf.CENTURY, taus, 1e8)
    assert mtbf.paper_form(needed, taus, 1e8) == pytest.approx(mtbf.CENTURY, rel=1e-9)
    # past the high time, so longer than 45 ps alone would need
    assert needed > mtbf.settling_needed(mtbf.CENTURY, 45e-12, 1e8)


@pytest.mark.parametrize("low, high", [(60e-12, None), (None, 500e-12), (-60e-12, 500e-12),
                                       (60e-12, 0.0)])
def test_two_taus_garbled(low, high):
    with pytest.raises(ValueError):
        mtbf.Resolution(45e-12, low, high)
