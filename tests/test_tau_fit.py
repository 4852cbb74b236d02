import math
from types import SimpleNamespace

import numpy as np
import pytest

from uvtau import mtbf, tau

WHERE = "sky130_fd_sc_hd__dfxtp_1 plain master"

# six offsets over five decades, the deck's span
OFFSETS = np.logspace(-13, -18, 6)

# residuals of +1, -1, 0, 0, -1, +1 sum to zero and are orthogonal to the equally spaced logs,
# so adding them leaves the fitted line in place
PATTERN = np.array([1.0, -1.0, 0.0, 0.0, -1.0, 1.0])

EARLY_TAU = 45e-12
LATE_TAU = 47e-12

# settling of 300 ps at the largest offset
EARLY_INTERCEPT = 300e-12 + EARLY_TAU * math.log(1e-13)
LATE_INTERCEPT = 300e-12 + LATE_TAU * math.log(1e-13)

MASTER_TO_Q = 100e-12


def times(time_constant: float, intercept: float, offsets=OFFSETS) -> np.ndarray:
    return intercept - time_constant * np.log(offsets)


def side(time_constant: float = EARLY_TAU, intercept: float = EARLY_INTERCEPT,
         residual: float = 0.0) -> tau.Side:
    return tau.fit_side(OFFSETS, times(time_constant, intercept) + residual * PATTERN)


def fit(early: tau.Side | None = None, late: tau.Side | None = None) -> tau.Fit:
    return tau.Fit(early or side(), late or side(LATE_TAU, LATE_INTERCEPT), MASTER_TO_Q)


# fit

def test_fit_known_taus():
    both = fit()
    assert both.early.tau == pytest.approx(EARLY_TAU, rel=1e-6)
    assert both.late.tau == pytest.approx(LATE_TAU, rel=1e-6)
    assert both.early.intercept == pytest.approx(EARLY_INTERCEPT, rel=1e-6)
    assert both.tau == pytest.approx(LATE_TAU, rel=1e-6)
    assert both.worst_residual < 1e-18
    assert len(both.early.residuals) == len(OFFSETS)


def test_slower_side_tau_in_both_orders():
    slower_early = fit(side(LATE_TAU), side(EARLY_TAU, LATE_INTERCEPT))
    slower_late = fit(side(EARLY_TAU), side(LATE_TAU, LATE_INTERCEPT))
    assert slower_early.tau == pytest.approx(LATE_TAU, rel=1e-6)
    assert slower_late.tau == pytest.approx(LATE_TAU, rel=1e-6)


def test_log10_fault_factor():
    # the fault's fit takes log10 of the offsets, which scales the slope by ln 10
    measured = times(EARLY_TAU, EARLY_INTERCEPT)
    natural = tau.fit_side(OFFSETS, measured).tau
    slope, _ = np.polyfit(np.log10(OFFSETS), measured, 1)
    assert -slope / natural == pytest.approx(2.303, rel=1e-3)
    assert -slope / natural == pytest.approx(math.log(10), rel=1e-9)


def test_log10_fault_fails_playback():
    measured = times(EARLY_TAU, EARLY_INTERCEPT)
    slope, intercept = np.polyfit(np.log10(OFFSETS), measured, 1)
    faulty = tau.Side(-slope, intercept, tuple(OFFSETS), tuple(measured), (0.0,) * len(OFFSETS))
    unseen = [3e-14, 3e-16]
    points = {name: [(offset, float(times(EARLY_TAU, EARLY_INTERCEPT, offset)))
                     for offset in unseen] for name in tau.SIDES}
    results = tau.playback(tau.Fit(faulty, faulty, MASTER_TO_Q), points)
    assert len(tau.playback_misses(results, WHERE)) == 4
    assert tau.playback_misses(tau.playback(fit(side(), side()), points), WHERE) == []


# residual bound

def test_residual_just_past():
    both = fit(early=side(residual=2.002e-12))
    assert both.worst_residual == pytest.approx(2.002e-12, rel=1e-6)
    misses = tau.fit_misses(both, WHERE)
    assert len(misses) == 4
    assert all(miss.startswith(f"tau fit MISS: {WHERE} early at ") for miss in misses)
    assert "residual 2.002 ps over 2 ps" in misses[0]
    assert "1e-13 s" in misses[0]


def test_residual_just_under():
    both = fit(late=side(LATE_TAU, LATE_INTERCEPT, residual=1.998e-12))
    assert both.worst_residual == pytest.approx(1.998e-12, rel=1e-6)
    assert tau.fit_misses(both, WHERE) == []


def test_residual_negative_past():
    both = fit(late=side(LATE_TAU, LATE_INTERCEPT, residual=-2.002e-12))
    misses = tau.fit_misses(both, WHERE)
    assert len(misses) == 4
    assert "late at" in misses[0] and "residual -2.002 ps" in misses[0]


# slope agreement

@pytest.mark.parametrize("larger", ["early", "late"])
def test_slopes_just_past(larger):
    wide = side(EARLY_TAU * 1.0501)
    narrow = side(EARLY_TAU)
    both = fit(wide, narrow) if larger == "early" else fit(narrow, wide)
    assert both.slope_mismatch == pytest.approx(0.0501, rel=1e-6)
    misses = tau.fit_misses(both, WHERE)
    assert len(misses) == 1
    assert misses[0].startswith(f"tau fit MISS: {WHERE} slopes 5.01 percent apart")
    taus = (f"{wide.tau * 1e12:.3f}", "45.000")
    early_ps, late_ps = taus if larger == "early" else taus[::-1]
    assert f"tau {early_ps} ps early and {late_ps} ps late" in misses[0]


@pytest.mark.parametrize("larger", ["early", "late"])
def test_slopes_just_under(larger):
    wide = side(EARLY_TAU * 1.0499)
    narrow = side(EARLY_TAU)
    both = fit(wide, narrow) if larger == "early" else fit(narrow, wide)
    assert both.slope_mismatch == pytest.approx(0.0499, rel=1e-6)
    assert tau.fit_misses(both, WHERE) == []


# capture window

def test_capture_window_by_hand():
    # (a + master_to_q) / tau of -25 early and -26 late:
    # T_w = exp(-25) + exp(-26) = 1.38879e-11 + 5.10909e-12 = 1.89970e-11 s
    both = fit(side(45e-12, -1225e-12), side(47e-12, -1322e-12))
    assert both.capture_window == pytest.approx(1.89970e-11, rel=1e-5)


# garbled inputs

@pytest.mark.parametrize("offset", [math.nan, 0.0, -1e-15, math.inf])
def test_garbled_offset(offset):
    offsets = OFFSETS.copy()
    offsets[2] = offset
    with pytest.raises(tau.FitError, match="offsets"):
        tau.fit_side(offsets, times(EARLY_TAU, EARLY_INTERCEPT))


@pytest.mark.parametrize("time", [math.nan, 0.0, -300e-12])
def test_garbled_time(time):
    measured = times(EARLY_TAU, EARLY_INTERCEPT)
    measured[3] = time
    with pytest.raises(tau.FitError, match="settling times"):
        tau.fit_side(OFFSETS, measured)


def test_text_in_place_of_a_number():
    with pytest.raises(tau.FitError, match="not numbers"):
        tau.fit_side(["1e-13", "nokit", "1e-15"], [1e-10, 2e-10, 3e-10])


def test_two_points():
    with pytest.raises(tau.FitError, match="2 points"):
        tau.fit_side(OFFSETS[:2], times(EARLY_TAU, EARLY_INTERCEPT)[:2])


def test_unequal_lengths():
    with pytest.raises(tau.FitError, match="6 offsets against 5"):
        tau.fit_side(OFFSETS, times(EARLY_TAU, EARLY_INTERCEPT)[:5])


def test_equal_offsets():
    with pytest.raises(tau.FitError, match="every offset"):
        tau.fit_side([1e-15] * 4, [1e-10, 2e-10, 3e-10, 4e-10])


def test_settling_that_falls_with_the_offset():
    with pytest.raises(tau.FitError, match="does not grow"):
        tau.fit_side(OFFSETS, times(-EARLY_TAU, 2e-9))


@pytest.mark.parametrize("delay", [math.nan, math.inf, "nokit"])
def test_garbled_master_to_q(delay):
    with pytest.raises(tau.FitError, match="master to Q"):
        tau.Fit(side(), side(), delay)


def test_q_ahead_of_the_pair():
    # a latch's Q inverter switches before its pair is half a supply apart
    ahead = tau.Fit(side(45e-12, -1225e-12), side(47e-12, -1322e-12), -20e-12)
    assert ahead.capture_window == pytest.approx(math.exp(-1245 / 45) + math.exp(-1342 / 47),
                                                 rel=1e-5)


# playback

def model(name: str, offset: float) -> float:
    return tau.settling_time(getattr(fit(), name), offset)


def one_point(name: str, offset: float, measured: float) -> list[tau.Playback]:
    other = "late" if name == "early" else "early"
    points = {name: [(offset, measured)], other: [(3e-16, model(other, 3e-16))]}
    return tau.playback(fit(), points)


def test_settling_of_the_model():
    assert model("early", 1e-13) == pytest.approx(300e-12, rel=1e-9)
    assert model("late", 1e-14) == pytest.approx(300e-12 + LATE_TAU * math.log(10), rel=1e-9)


def percent_governs(measured: float) -> bool:
    return tau.PLAYBACK_PCT / 100 * measured > tau.PLAYBACK_S


# at 3e-15 s the model settles in about 458 ps early and 465 ps late, where 5 percent is the
# larger bound; at 4e-11 s in about 30 ps early and 18 ps late, where 2 ps is
LONG = 3e-15
SHORT = 4e-11


@pytest.mark.parametrize("name", tau.SIDES)
@pytest.mark.parametrize("sign", [1, -1])
def test_playback_percent_just_past(name, sign):
    predicted = model(name, LONG)
    assert percent_governs(predicted)
    results = one_point(name, LONG, predicted / (1 - sign * 0.0501))
    misses = tau.playback_misses(results, WHERE)
    assert len(misses) == 1
    assert misses[0].startswith(f"tau playback MISS: {WHERE} {name} at 3e-15 s: measured ")
    worst = tau.worst_playback(results)
    assert worst.side == name
    assert worst.error / worst.measured == pytest.approx(0.0501, rel=1e-6)


@pytest.mark.parametrize("name", tau.SIDES)
@pytest.mark.parametrize("sign", [1, -1])
def test_playback_percent_just_under(name, sign):
    predicted = model(name, LONG)
    results = one_point(name, LONG, predicted / (1 - sign * 0.0499))
    assert tau.playback_misses(results, WHERE) == []


@pytest.mark.parametrize("name", tau.SIDES)
@pytest.mark.parametrize("sign", [1, -1])
def test_playback_time_just_past(name, sign):
    predicted = model(name, SHORT)
    assert not percent_governs(predicted + 2e-12)
    results = one_point(name, SHORT, predicted + sign * 2.002e-12)
    misses = tau.playback_misses(results, WHERE)
    assert len(misses) == 1
    assert "error 2.002 ps over 2.000 ps" in misses[0]


@pytest.mark.parametrize("name", tau.SIDES)
@pytest.mark.parametrize("sign", [1, -1])
def test_playback_time_just_under(name, sign):
    predicted = model(name, SHORT)
    results = one_point(name, SHORT, predicted + sign * 1.998e-12)
    assert tau.playback_misses(results, WHERE) == []


def test_playback_bound():
    assert tau.Playback("early", LONG, 400e-12, 380e-12).bound == pytest.approx(20e-12)
    assert tau.Playback("early", SHORT, 30e-12, 29e-12).bound == pytest.approx(2e-12)


# the larger error, 10 ps, is half its 20 ps bound; the smaller, 1.5 ps, is 0.75 of its 2 ps
LARGER_ERROR = tau.Playback("early", LONG, 400e-12, 390e-12)
LARGER_RATIO = tau.Playback("late", SHORT, 30e-12, 28.5e-12)


@pytest.mark.parametrize("results", [[LARGER_ERROR, LARGER_RATIO],
                                     [LARGER_RATIO, LARGER_ERROR]])
def test_worst_playback_both_orders(results):
    assert tau.worst_playback(results) is LARGER_RATIO


@pytest.mark.parametrize("order", [1, -1])
def test_worst_playback_unequal_ratios(order):
    smaller = tau.Playback("early", LONG, 400e-12, 395e-12)
    larger = tau.Playback("late", LONG, 400e-12, 388e-12)
    assert tau.worst_playback([smaller, larger][::order]) is larger


def test_playback_at_a_fitted_offset():
    points = {"early": [(1e-15, 400e-12)], "late": [(3e-16, 400e-12)]}
    with pytest.raises(tau.FitError, match="an offset of the fit"):
        tau.playback(fit(), points)


@pytest.mark.parametrize("points", [
    {"early": [(3e-16, 400e-12)]},
    {"early": [(3e-16, 400e-12)], "late": []},
    {"late": [(3e-16, 400e-12)], "early": None},
    {"early": [(3e-16, 400e-12)], "late": [(3e-16, 400e-12)], "middle": [(3e-16, 400e-12)]},
])
def test_playback_missing_side(points):
    with pytest.raises(tau.FitError):
        tau.playback(fit(), points)


@pytest.mark.parametrize("offset, measured", [
    (math.nan, 400e-12), (0.0, 400e-12), (-3e-16, 400e-12),
    (3e-16, math.nan), (3e-16, 0.0), (3e-16, -400e-12), ("nokit", 400e-12),
])
def test_playback_garbled_point(offset, measured):
    points = {"early": [(offset, measured)], "late": [(3e-16, 400e-12)]}
    with pytest.raises(tau.FitError):
        tau.playback(fit(), points)


def test_no_playback_results():
    with pytest.raises(tau.FitError):
        tau.worst_playback([])
    with pytest.raises(tau.FitError):
        tau.playback_misses([], WHERE)


def test_settling_garbled_offset():
    with pytest.raises(tau.FitError):
        tau.settling_time(side(), 0.0)


# report

def reported(playback_error: float = 0.0) -> tau.Result:
    from uvtau import pairs, settling
    both = fit(side(45e-12, -1225e-12), side(47e-12, -1322e-12))
    both = tau.Fit(both.early, both.late, 100e-12)
    offset = 10 ** -15.25
    played = tau.playback(both, {name: [(offset, tau.settling_time(getattr(both, name), offset)
                                         + playback_error)] for name in tau.SIDES})
    measured = settling.Settling(30e-12, 29.5e-12, 7.45e-21, {}, {}, [100e-12, 80e-12])
    return tau.Result("sky130_fd_sc_hd__dfxtp_1", "plain", "tt",
                      pairs.Pair("master", ("a", "b"), 1), measured, both, played, [],
                      tau.playback_misses(played, WHERE))


def test_mtbf_rows_by_hand():
    # at 200 MHz and data at 20 MHz: t = 5000 - 30 = 4970 ps, tau = 47 ps (the slower side),
    # T_w = exp(-1125 / 45) + exp(-1222 / 47) = 1.899703e-11 s, exp(4970 / 47) = 8.401008e45
    # paper's form: 8.401008e45 / (2 * 20e6) s = 6.6553e30 years of 365.25 days
    # usual form: 8.401008e45 / (1.899703e-11 * 200e6 * 20e6) s = 3.5033e33 years
    # t for 100 years: 47 ps * ln(2 * 20e6 * 100 years) = 1850.714 ps, and
    # 47 ps * ln(100 years * 1.899703e-11 * 200e6 * 20e6) = 1556.209 ps
    result = reported()
    row = tau.mtbf_rows(result, [result])[1]
    assert row[2:7] == ["200", "20", "4970.000", "47.000", ""]
    assert float(row[7]) == pytest.approx(6.6553e30, rel=1e-3)
    assert float(row[8]) == pytest.approx(3.5033e33, rel=1e-3)
    assert float(row[9]) == pytest.approx(1850.714, abs=1e-3)
    assert float(row[10]) == pytest.approx(1556.209, abs=1e-3)


def slave_result(slave_tau: float) -> tau.Result:
    from uvtau import pairs, settling
    side_ = side(slave_tau, 10e-12)
    both = tau.Fit(side_, side_, None)
    measured = settling.SlaveSettling(4e-4, 1.9e-11, {}, {})
    return tau.Result("sky130_fd_sc_hd__dfxtp_1", "plain", "tt",
                      pairs.Pair("slave", ("c", "d"), 0), measured, both, [], [], [])


def test_two_tau_mtbf_rows_by_hand():
    # at 200 MHz the master holds 2500 ps at 47 ps and the slave resolves the other 2470 ps
    # at 60 ps: exponent 2500 / 47 + 2470 / 60 = 53.191489 + 41.166667 = 94.358156,
    # exp(94.358156) = 9.5329e40; paper's form 9.5329e40 / (2 * 20e6) s = 7.5520e25 years,
    # usual form 9.5329e40 / (1.899703e-11 * 200e6 * 20e6) s = 3.9754e28 years
    # t for 100 years, paper's form: ln(2 * 20e6 * 100 years) = 39.377 < 2500 / 47, so
    # 47 ps * 39.377 = 1850.714 ps, within the high time, as with one tau
    master = reported()
    slave = slave_result(60e-12)
    row = tau.mtbf_rows(master, [master, slave])[1]
    assert row[2:7] == ["200", "20", "4970.000", "47.000", "60.000"]
    assert row[7:9] == ["7.55e+25", "3.98e+28"]
    taus = tau.resolution(master, [master, slave], 200e6)
    assert mtbf.paper_form(4970e-12, taus, 20e6) / mtbf.YEAR == pytest.approx(7.5520e25,
                                                                              rel=1e-4)
    assert mtbf.usual_form(4970e-12, taus, master.fit.capture_window, 200e6,
                           20e6) / mtbf.YEAR == pytest.approx(3.9754e28, rel=1e-4)
    assert float(row[9]) == pytest.approx(1850.714, abs=1e-3)
    # the slave of another cell is not this cell's
    other = slave_result(60e-12)
    other.cell = "sky130_fd_sc_hd__dfrtp_4"
    assert tau.mtbf_rows(master, [master, other])[1][6] == ""


def test_slave_has_no_capture_window():
    with pytest.raises(tau.FitError, match="no capture window"):
        slave_result(60e-12).fit.capture_window


def test_report_sections():
    lines = tau.report_lines([reported(), reported(40e-12)], "(a test)")
    text = "\n".join(lines)
    for heading in ("# Resolution time constants", "## MTBF", "## The paper's example"):
        assert heading in lines
    assert ("| sky130_fd_sc_hd__dfxtp_1 | plain | master | 30.000 | 29.500000 ps | 45.000 | "
            "47.000 |") in text
    assert text.count("tau playback MISS") == 2
    row = tau.csv_row(reported())
    assert row["tau_ps"] == "47.000" and row["master_to_q_least_ps"] == "80.000"
    assert row["capture_window_ps"] == "18.997"


# across the opening edge

def edge(measured: float, slave_apart: float = 300e-12) -> object:
    from uvtau import settling
    return settling.Edge(500e-12, 30e-12, 230e-12, slave_apart, [(1e-17, measured)])


def test_edge_playback_by_hand():
    # the master alone separates at -1225 - 45 ln(1e-17) = 536.478 ps, the slave 70 ps behind,
    # so 606.478 ps; of that, 106.478 ps after the edge at 500 ps takes 60 / 45 as long at the
    # slave's tau: 500 + 141.970 = 641.970 ps
    master = fit(side(45e-12, -1225e-12), side(47e-12, -1322e-12))
    [result] = tau.edge_playback(master, 60e-12, edge(650e-12))
    assert result.predicted == pytest.approx(641.970e-12, abs=1e-15)
    assert result.error == pytest.approx(8.030e-12, abs=1e-15)
    assert tau.playback_misses([result], WHERE) == []


def test_edge_playback_just_past():
    master = fit(side(45e-12, -1225e-12), side(47e-12, -1322e-12))
    predicted = 641.970e-12
    # 5 percent of the measured time: measured = predicted / 0.95 is on the bound
    [result] = tau.edge_playback(master, 60e-12, edge(predicted / 0.95 * 1.001))
    assert len(tau.playback_misses([result], WHERE)) == 1
    [result] = tau.edge_playback(master, 60e-12, edge(predicted / 0.95 * 0.999))
    assert tau.playback_misses([result], WHERE) == []


def test_edge_playback_resolved_before_the_edge():
    master = fit(side(45e-12, -1225e-12), side(47e-12, -1322e-12))
    with pytest.raises(tau.FitError, match="before the clock opens the master"):
        tau.edge_playback(master, 60e-12, edge(650e-12, slave_apart=230e-12 - 110e-12))


@pytest.mark.parametrize("slave_tau", [0.0, -60e-12, math.nan])
def test_edge_playback_garbled_slave_tau(slave_tau):
    master = fit(side(45e-12, -1225e-12), side(47e-12, -1322e-12))
    with pytest.raises(tau.FitError):
        tau.edge_playback(master, slave_tau, edge(650e-12))


def test_twins_side_by_side():
    from uvtau import pairs
    hd = reported()
    hd.small_signal = SimpleNamespace(tau=60e-12)
    latch = reported()
    latch.cell, latch.pair = "sky130_fd_sc_hdll__dlxtn_1", pairs.Pair("latch", ("a", "b"), 1)
    hd_latch = reported()
    hd_latch.cell, hd_latch.pair = "sky130_fd_sc_hd__dlxtn_1", pairs.Pair("latch", ("a", "b"), 1)
    slave = slave_result(60e-12)
    lines = tau.twin_lines([hd, slave, latch, hd_latch], ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"))
    text = "\n".join(lines)
    assert ("| dfxtp_1 | 47.000 | 60.000 | 60.000 |  | 19.0 | "
            "missing (sky130_fd_sc_hdll__dfxtp_1) |") in text
    assert "| dlxtn_1 | 47.000 |  | latch |" in text


def test_extracted_over_plain():
    plain = reported()
    extracted = reported()
    extracted.view = "extracted"
    extracted.fit = fit(side(70.5e-12, -1225e-12), side(70.5e-12, -1322e-12))
    text = "\n".join(tau.view_ratio_lines([plain, extracted]))
    # 70.5 over the plain pair's slower 47 ps
    assert "| sky130_fd_sc_hd__dfxtp_1 | master | 47.000 | 70.500 | 1.500 |" in text
