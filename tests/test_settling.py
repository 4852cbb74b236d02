import math
import re
from pathlib import Path

import pytest

from uvtau import characterise, kit, ngspice, settling, tau
from uvtau.decks import NS
from uvtau.models import write_model_include

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hdll__dlxtn_1"


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def models(cfg):
    # the run's own model include, so that the deck below is the one `uvtau tau` runs and
    # caches
    return write_model_include(cfg.models_path, "tt", characterise.BUILD / "models" / "tt.spice")


@pytest.fixture(scope="module")
def flop(cfg, models):
    return tau.bench(cfg, FLOP, "plain", "tt", models)


@pytest.fixture(scope="module")
def latch(cfg, models):
    return tau.bench(cfg, LATCH, "plain", "tt", models)


def figures() -> dict[str, float]:
    """A complete set of tau deck figures: settling growing by 45 ps a natural log."""
    values = {"pass_fail": 30e-12, "balance": 29.5e-12, "balance_width": 7.45e-21}
    for kind, offsets in (("fit", settling.FIT_OFFSETS), ("play", settling.PLAYBACK_OFFSETS)):
        for side in settling.SIDES:
            for index, offset in enumerate(offsets):
                values[settling.figure(kind, side, index)] = -1.1e-9 - 45e-12 * math.log(offset)
    for index in range(len(settling.FIT_OFFSETS)):
        values[settling.master_to_q_figure(index)] = 70e-12
    return values


# the deck

def test_every_figure_printed(flop):
    deck = settling.render(flop)
    printed = set(re.findall(r"^\s*print (.+)$", deck.text, re.M))
    names = {name for line in printed for name in line.split()}
    assert set(deck.expect) <= names
    assert len(deck.expect) == 3 + 2 * (len(settling.FIT_OFFSETS)
                                        + len(settling.PLAYBACK_OFFSETS)) + len(
        settling.FIT_OFFSETS)


def test_offsets_on_both_sides(flop):
    text = settling.render(flop).text
    for offsets in (settling.FIT_OFFSETS, settling.PLAYBACK_OFFSETS):
        for offset in offsets:
            assert f"let at = centre + {offset:.6e}" in text
            assert f"let at = centre - {offset:.6e}" in text


def test_playback_offsets_unseen():
    fitted = [math.log10(offset) for offset in settling.FIT_OFFSETS]
    for offset in settling.PLAYBACK_OFFSETS:
        exponent = math.log10(offset)
        assert min(abs(exponent - seen) for seen in fitted) > 0.2
        assert min(fitted) < exponent < max(fitted)
    assert max(fitted) == pytest.approx(-13) and min(fitted) == pytest.approx(-18)


def test_fine_shift_keeps_every_breakpoint(flop):
    # only levels carry the fine shift; every PWL time of D moves with the coarse one alone
    text = settling.render(flop).text
    source = re.search(r"^vd d 0 pwl\((.*)\)$", text, re.M).group(1)
    values = re.findall(r"\{([^}]*)\}|(\S+)", source)
    times = [first or second for first, second in values][0::2]
    assert all("am" not in time and "af" not in time for time in times)
    assert "{am+af}" in source and "{vdd+am+af}" in source


def test_data_crosses_at_the_setup(flop):
    at = settling.timing(flop)
    text = settling.data_points(flop, at)
    start = float(re.search(r"\{([-+.\de]+)-sc\}", text).group(1))
    crossing = start + flop.data_ramp * flop.header.input_threshold_pct_rise / 100
    assert crossing == pytest.approx(at.clock_at, abs=1e-18)


def test_flop_clock_pulses_then_closes(flop):
    at = settling.timing(flop)
    source = settling.clock_source(flop, at)
    levels = re.findall(r"(\S+) (0|\{vdd\})", source.split("pwl(")[1].rstrip(")"))
    assert [level for _, level in levels] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    start, end = float(levels[-2][0]), float(levels[-1][0])
    assert start + (end - start) * 0.5 == pytest.approx(at.clock_at, abs=1e-18)


def test_latch_opens_then_closes(latch):
    at = settling.timing(latch)
    source = settling.clock_source(latch, at)
    assert source.startswith("vgate_n gate_n 0 pwl(")
    levels = re.findall(r"(\S+) (0|\{vdd\})", source.split("pwl(")[1].rstrip(")"))
    assert [level for _, level in levels] == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]
    # the latch stays open a full nanosecond before D can move
    opened = float(levels[2][0])
    earliest = at.clock_at - 1 * NS - latch.data_ramp
    assert earliest - opened >= 1 * NS - 1e-15


def test_held_inputs(cfg, models):
    reset = tau.bench(cfg, "sky130_fd_sc_hdll__dfrtp_4", "plain", "tt", models)
    text = settling.render(reset).text
    assert re.search(r"^vreset_b reset_b 0 \{vdd\}$", text, re.M)


# its figures

def test_read_complete():
    measured = settling.read(figures(), "here")
    assert len(measured.fit["early"]) == len(settling.FIT_OFFSETS)
    assert len(measured.playback["late"]) == len(settling.PLAYBACK_OFFSETS)
    fit = tau.Fit(tau.fit_side(*zip(*measured.fit["early"])),
                  tau.fit_side(*zip(*measured.fit["late"])), max(measured.master_to_q))
    assert fit.tau == pytest.approx(45e-12, rel=1e-9)


@pytest.mark.parametrize("name", ["pass_fail", "balance_width", "settle_fit_late_10",
                                  "settle_play_early_2", "q_fit_early_4"])
def test_missing_figure_named(name):
    values = figures()
    del values[name]
    with pytest.raises(settling.SettlingError, match=f"here: the tau deck printed no {name}"):
        settling.read(values, "here")


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "nokit"])
def test_garbled_figure_named(garbled):
    values = figures()
    values["settle_fit_early_3"] = garbled
    with pytest.raises(settling.SettlingError, match="settle_fit_early_3 is"):
        settling.read(values, "here")


def test_settling_before_the_clock_fails():
    values = figures()
    values["settle_play_late_1"] = -5e-12
    with pytest.raises(settling.SettlingError, match="settle_play_late_1 is -5e-12"):
        settling.read(values, "here")


def test_balance_just_past_its_resolution_fails():
    resolution = settling.BALANCE_BRACKET / 2 ** settling.BALANCE_HALVINGS
    values = figures()
    values["balance_width"] = resolution * 1.02
    with pytest.raises(settling.SettlingError, match="balance point is known to"):
        settling.read(values, "here")
    values["balance_width"] = resolution
    settling.read(values, "here")


def test_q_ahead_of_the_pair_is_read():
    values = figures()
    values["q_fit_early_0"] = -20e-12
    assert settling.read(values, "here").master_to_q[0] == -20e-12


# in ngspice

@pytest.fixture(scope="module")
def stepped(flop):
    """hd dfxtp_1's tau deck at its own step and at half of it, run side by side."""
    full = settling.render(flop)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(settling, "MAX_STEP", settling.MAX_STEP / 2)
        half = settling.render(flop)
    return ngspice.run_all([full, half], jobs=2)


@pytest.mark.slow
def test_settling_log_linear(flop, stepped):
    """Settling stays log-linear from 1e-13 to 1e-18 s on hd dfxtp_1 (design review 5, 6)."""
    result = tau.judged(flop, stepped[0])
    assert result.fit.worst_residual < tau.RESIDUAL
    assert result.fit.slope_mismatch < tau.SLOPES
    assert result.gate_misses == []
    assert 30e-12 < result.fit.tau < 70e-12


# Halving the step moved hd dfxtp_1's taus by at most 0.009 ps in the plain view, 0.017 ps in
# the extracted view and 0.011 ps on hdll dfrtp_4 (runs of 2026-12-20). Settling below 1e-17 s
# is left out, because the balance point's own resolution of 7.5e-21 s moves it by up to
# tau times 7.5e-21 over the offset, 0.54 ps at 1e-18 s in the extracted view.
STEP_ERROR = 0.25e-12
STEP_DEPTH = 1e-17


@pytest.mark.slow
def test_maximum_step(flop, stepped):
    full, half = stepped
    where = "halving test"
    for figures in (full, half):
        assert tau.judged(flop, figures).gate_misses == []
    taus = [tau.judged(flop, figures).fit for figures in (full, half)]
    for side in settling.SIDES:
        assert abs(getattr(taus[0], side).tau - getattr(taus[1], side).tau) < STEP_ERROR
    measured = [settling.read(figures, where) for figures in (full, half)]
    for side in settling.SIDES:
        for (offset, first), (_, second) in zip(measured[0].fit[side], measured[1].fit[side]):
            if offset >= STEP_DEPTH:
                assert abs(first - second) < STEP_ERROR, (side, offset)


# the slave pair from its metastable point

@pytest.fixture(scope="module")
def slave(cfg, models):
    return tau.bench(cfg, FLOP, "plain", "tt", models, pair="slave")


def slave_figures() -> dict[str, float]:
    values = {"balance": 4.2e-4, "balance_width": 1.86e-11}
    for kind, offsets in (("fit", settling.SLAVE_FIT_OFFSETS),
                          ("play", settling.SLAVE_PLAYBACK_OFFSETS)):
        for side in settling.SIDES:
            for index, offset in enumerate(offsets):
                values[settling.figure(kind, side, index)] = -0.006e-9 - 48e-12 * math.log(offset)
    return values


def test_slave_deck_starts_at_its_point(slave):
    text = settling.render_slave(slave, (0.798226, 0.779101)).text
    assert ("\n.ic v(xdut.a_891_413#)={0.798226+(am+af)/2} "
            "v(xdut.a_1059_315#)={0.779101-(am+af)/2}\n") in text
    # the clock holds the slave and D stays put
    assert re.search(r"^vclk clk 0 0$", text, re.M)
    assert re.search(r"^vd d 0 0$", text, re.M)
    for offsets in (settling.SLAVE_FIT_OFFSETS, settling.SLAVE_PLAYBACK_OFFSETS):
        for offset in offsets:
            assert f"let at = centre + {offset:.6e}" in text
            assert f"let at = centre - {offset:.6e}" in text


def test_slave_offsets_above_the_resolution():
    resolution = settling.SLAVE_BRACKET / 2 ** settling.SLAVE_HALVINGS
    fitted = [math.log10(offset) for offset in settling.SLAVE_FIT_OFFSETS]
    assert max(fitted) == pytest.approx(-4) and min(fitted) == pytest.approx(-9)
    assert min(settling.SLAVE_FIT_OFFSETS) > 50 * resolution
    for offset in settling.SLAVE_PLAYBACK_OFFSETS:
        assert min(abs(math.log10(offset) - seen) for seen in fitted) > 0.2


def test_slave_read_complete():
    measured = settling.read_slave(slave_figures(), "here")
    fit = tau.Fit(tau.fit_side(*zip(*measured.fit["early"])),
                  tau.fit_side(*zip(*measured.fit["late"])), None)
    assert fit.tau == pytest.approx(48e-12, rel=1e-9)


@pytest.mark.parametrize("name", ["balance", "balance_width", "settle_fit_late_10",
                                  "settle_play_early_3"])
def test_slave_missing_figure_named(name):
    values = slave_figures()
    del values[name]
    with pytest.raises(settling.SettlingError, match=f"here: the tau deck printed no {name}"):
        settling.read_slave(values, "here")


@pytest.mark.parametrize("garbled", [math.nan, "nokit", -1e-12])
def test_slave_garbled_figure_named(garbled):
    values = slave_figures()
    values["settle_fit_early_2"] = garbled
    with pytest.raises(settling.SettlingError, match="settle_fit_early_2 is"):
        settling.read_slave(values, "here")


def test_slave_balance_just_past_its_resolution_fails():
    values = slave_figures()
    values["balance_width"] = settling.SLAVE_BRACKET / 2 ** settling.SLAVE_HALVINGS * 1.02
    with pytest.raises(settling.SettlingError, match="balance point is known to"):
        settling.read_slave(values, "here")


def test_slave_bracket_ends_agree(slave, tmp_path):
    # started at a stable state, both ends of the bracket fall the same way
    deck = settling.render_slave(slave, (1.8, 0.0))
    with pytest.raises(ngspice.RunError,
                       match=f"{FLOP} tt plain slave: uvtau: error: balance bracket ends agree"):
        ngspice.run(deck, tmp_path)


# across the opening edge

def test_clock_opens_after_its_closing_edge(flop):
    at = settling.timing(flop)
    source = settling.clock_source(flop, at, 500e-12)
    levels = re.findall(r"(\S+) (0|\{vdd\})", source.split("pwl(")[1].rstrip(")"))
    assert [level for _, level in levels][-4:] == ["0", "{vdd}", "{vdd}", "0"]
    start, end = float(levels[-2][0]), float(levels[-1][0])
    assert start + (end - start) * 0.5 == pytest.approx(at.clock_at + 500e-12, abs=1e-18)


def edge_figures() -> dict[str, float]:
    values = {"pass_fail": 30e-12, "balance": 29.5e-12, "balance_width": 7.45e-21,
              "edge_master_apart": 306e-12, "edge_slave_apart": 380e-12}
    for index, offset in enumerate(settling.EDGE_OFFSETS):
        values[settling.edge_figure(index)] = 700e-12 + index * 60e-12
    return values


def test_edge_deck_measures_the_slave(flop, slave):
    deck = settling.render_edge(flop, slave.pair, settling.OPEN_AFTER)
    assert "v(xdut.a_891_413#) - v(xdut.a_1059_315#)" in deck.text
    assert "let m_end = $s_q - 0.9" in deck.text
    assert set(edge_figures()) == set(deck.expect)


def test_edge_read():
    measured = settling.read_edge(edge_figures(), "here", 500e-12)
    assert measured.slave_apart - measured.master_apart == pytest.approx(74e-12)
    assert [offset for offset, _ in measured.points] == list(settling.EDGE_OFFSETS)


@pytest.mark.parametrize("master, slave_", [(306e-12, 520e-12), (390e-12, 380e-12)])
def test_edge_reference_out_of_order(master, slave_):
    values = edge_figures()
    values["edge_master_apart"], values["edge_slave_apart"] = master, slave_
    with pytest.raises(settling.SettlingError, match="not both before it opens"):
        settling.read_edge(values, "here", 500e-12)


def test_edge_missing_figure():
    values = edge_figures()
    del values[settling.edge_figure(1)]
    with pytest.raises(settling.SettlingError, match="printed no slave_edge_1"):
        settling.read_edge(values, "here", 500e-12)
