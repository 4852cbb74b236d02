import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from uvtau import characterise, cli, kit, ngspice, stages, tau
from uvtau.models import write_model_include

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sky130_fd_sc_hd__dfxtp_1"
RESET_FLOP = "sky130_fd_sc_hdll__dfrtp_4"
WHERE = f"{FLOP} plain master pair"

SUPPLY = 1.8
FEMTO = 1e-15
MICRO = 1e-6


@pytest.fixture(autouse=True)
def in_project(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def models(cfg):
    return write_model_include(cfg.models_path, "tt", characterise.BUILD / "models" / "tt.spice")


# a pair of logistic inverters for the tables: each stage pulls its node towards
# SUPPLY / (1 + exp((input - threshold) / WIDTH)) through its own conductance

WIDTH = 0.05
THRESHOLDS = {"a": 0.83, "b": 0.87}
PULLS = {"a": 20 * MICRO, "b": 50 * MICRO}


def rest(node: str, input_: np.ndarray) -> np.ndarray:
    return SUPPLY / (1 + np.exp((input_ - THRESHOLDS[node]) / WIDTH))


def crossing() -> tuple[float, float]:
    """The logistic pair's metastable point, by bisection of node a round the loop."""
    low, high = 0.5, 1.2
    for _ in range(200):
        middle = (low + high) / 2
        if rest("a", rest("b", middle)) > middle:
            high = middle
        else:
            low = middle
    return middle, float(rest("b", middle))


def figures(transfer=rest, **changes) -> dict[str, float]:
    """A complete dc deck result: tables of the stages' transfer functions, the logistic
    pair's crossing as the point, and a symmetric pair without Cc."""
    voltages = np.linspace(0, SUPPLY, stages.INTERVALS + 1)
    node_b, node_a = np.meshgrid(voltages, voltages, indexing="ij")
    into = {"a": PULLS["a"] * (transfer("a", node_b) - node_a),
            "b": PULLS["b"] * (transfer("b", node_a) - node_b)}
    values = {"supply": SUPPLY}
    for node in stages.NODES:
        for index, current in enumerate(into[node].ravel()):
            values[stages.current_figure(node, index)] = float(current)
    point = crossing()
    values.update(meta_a=point[0], meta_b=point[1], rest_a=0.0, rest_b=0.0,
                  go_a=10 * MICRO, gm_a=100 * MICRO, go_b=10 * MICRO, gm_b=100 * MICRO,
                  c_aa=3 * FEMTO, c_ab=0.0, c_ba=0.0, c_bb=3 * FEMTO)
    values.update(changes)
    return values


# small-signal tau by hand

def test_every_figure_named():
    assert set(figures()) == set(stages.figure_names())


def test_symmetric_pair_without_cc():
    # C / (g_m - g_o) = 3 fF / 90 uS = 33.333 ps
    assert stages.read(figures(), WHERE).tau == pytest.approx(3e-15 / 90e-6, rel=1e-9)


def test_pair_with_cc():
    # C1 = 2 fF, C2 = 1 fF, Cc = 1 fF, g_o1 = 10 uS, g_o2 = 20 uS, g_m1 = 42 uS, g_m2 = 60 uS.
    # In fF, uS and 1e9/s: (3 s + 10)(2 s + 20) = (42 - s)(60 - s), so
    # 6 s^2 + 80 s + 200 = s^2 - 102 s + 2520 and 5 s^2 + 182 s - 2320 = 0, whose roots are
    # (-182 +- 282) / 10 = 10 and -46.4. tau = 1 / 10e9 s = 100 ps.
    values = figures(go_a=10 * MICRO, gm_a=42 * MICRO, go_b=20 * MICRO, gm_b=60 * MICRO,
                     c_aa=3 * FEMTO, c_ab=-1 * FEMTO, c_ba=-1 * FEMTO, c_bb=2 * FEMTO)
    assert stages.read(values, WHERE).tau == pytest.approx(100e-12, rel=1e-9)


def test_cc_counts_twice():
    # both nodes of a symmetric pair move apart, so Cc adds 2 Cc to C: (3 + 2) fF / 90 uS
    values = figures(c_aa=4 * FEMTO, c_ab=-1 * FEMTO, c_ba=-1 * FEMTO, c_bb=4 * FEMTO)
    assert stages.read(values, WHERE).tau == pytest.approx(5e-15 / 90e-6, rel=1e-9)


def test_unequal_off_diagonal_terms_in_both_orders():
    # with the unequal g_m of the case above, each off-diagonal term counts in its own place
    conductances = dict(go_a=10 * MICRO, gm_a=42 * MICRO, go_b=20 * MICRO, gm_b=60 * MICRO)
    taus = []
    for c_ab, c_ba in ((-0.5, -1.5), (-1.5, -0.5)):
        result = stages.read(figures(c_aa=3 * FEMTO, c_ab=c_ab * FEMTO, c_ba=c_ba * FEMTO,
                                     c_bb=2 * FEMTO, **conductances), WHERE)
        assert result.capacitance[0][1] == c_ab * FEMTO
        assert result.capacitance[1][0] == c_ba * FEMTO
        matrix = np.array(result.capacitance) / result.tau + np.array(result.conductance)
        assert abs(np.linalg.det(matrix)) < 1e-9 * np.abs(matrix).max() ** 2
        taus.append(result.tau)
    assert taus[0] != pytest.approx(taus[1], rel=1e-3)


def test_printed_master_pair_by_hand():
    # hd dfxtp_1's master pair in the plain view as its dc deck printed it (fF and uS):
    # C 2.6730, -1.1315 / -0.6557, 8.8107; g_o 2.0468 and 6.8689; g_m 67.035 and 127.379.
    # det(s C + G) = 22.8091 s^2 + 224.478 s - 8524.80, in 1e9/s, whose positive root is
    # (-224.478 + 910.035) / 45.6182 = 15.0282, so tau = 66.54 ps
    capacitance = [[2.6730e-15, -1.1315e-15], [-0.6557e-15, 8.8107e-15]]
    conductance = [[2.0468e-6, 67.035e-6], [127.379e-6, 6.8689e-6]]
    assert stages.small_signal_tau(capacitance, conductance) == pytest.approx(66.54e-12,
                                                                              rel=1e-3)


def test_loop_gain_below_one_has_no_positive_root():
    with pytest.raises(stages.StagesError, match=f"{WHERE}: det.*no positive root"):
        stages.read(figures(gm_a=5 * MICRO, gm_b=5 * MICRO), WHERE)


# the ratio to the fit

FITTED = 46.2e-12


@pytest.mark.parametrize("ratio", [stages.RATIO * 1.001, 1 / stages.RATIO / 1.001])
def test_ratio_just_past(ratio):
    misses = stages.ratio_misses(FITTED * ratio, FITTED, WHERE)
    assert len(misses) == 1
    assert misses[0].startswith(f"tau small-signal MISS: {WHERE} small-signal ")
    assert f"{FITTED * ratio * 1e12:.3f} ps" in misses[0] and "46.200 ps" in misses[0]


@pytest.mark.parametrize("ratio", [stages.RATIO * 0.999, 1 / stages.RATIO / 0.999])
def test_ratio_just_inside(ratio):
    assert stages.ratio_misses(FITTED * ratio, FITTED, WHERE) == []


def test_ratio_both_orders():
    # the same two taus miss whichever of them is the fit
    assert stages.ratio_misses(70e-12, 46e-12, WHERE)
    assert stages.ratio_misses(46e-12, 70e-12, WHERE)
    assert stages.ratio_misses(60e-12, 46e-12, WHERE) == []
    assert stages.ratio_misses(46e-12, 60e-12, WHERE) == []


@pytest.mark.parametrize("small_signal, fitted", [(0.0, FITTED), (FITTED, -1e-12),
                                                  (math.nan, FITTED), (FITTED, "46 ps")])
def test_ratio_of_a_garbled_tau(small_signal, fitted):
    with pytest.raises(stages.StagesError, match="not a positive time"):
        stages.ratio_misses(small_signal, fitted, WHERE)


# reading the deck's figures

@pytest.mark.parametrize("name", ["current_a_0", stages.current_figure("b", 700), "supply",
                                  "meta_b", "rest_a", "gm_b", "c_ba"])
def test_missing_figure(name):
    values = figures()
    del values[name]
    with pytest.raises(stages.StagesError, match=f"{WHERE}: the dc deck printed no {name}$"):
        stages.read(values, WHERE)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "1.2.3e-6", None, True])
def test_garbled_table_figure(garbled):
    values = figures()
    values[stages.current_figure("a", 400)] = garbled
    with pytest.raises(stages.StagesError, match="current_a_400 is .*, not a number"):
        stages.read(values, WHERE)


@pytest.mark.parametrize("node, name, value", [("a", "gm_a", -20 * MICRO), ("b", "gm_b", 0.0),
                                               ("b", "go_b", -1 * MICRO)])
def test_stage_not_inverting(node, name, value):
    with pytest.raises(stages.StagesError,
                       match=f"{WHERE}: the stage that drives node {node} is not inverting"):
        stages.read(figures(**{name: value}), WHERE)


def test_own_capacitance_not_positive():
    with pytest.raises(stages.StagesError, match="node b's own capacitance is -1e-15 F"):
        stages.read(figures(c_bb=-1 * FEMTO), WHERE)


def test_tables_crossing_found():
    measured = stages.read(figures(), WHERE)
    assert measured.crossing == pytest.approx(crossing(), abs=2e-3)
    assert measured.point == pytest.approx(crossing(), abs=1e-12)


def test_stage_that_never_crosses():
    # node a's stage pushes current in everywhere, so its transfer curve is missing
    values = figures()
    for index in range(stages.points()):
        values[stages.current_figure("a", index)] = 1e-6
    with pytest.raises(stages.StagesError, match="no metastable crossing"):
        stages.read(values, WHERE)


def test_two_metastable_crossings():
    # Steep at 0.3 and 0.7 of the supply, where each passes through the other, and nearly flat
    # about the middle: the loop crosses itself at (0.3, 0.7) and (0.7, 0.3) of the supply
    # with a gain of at least 1.8 squared, and in the middle with 0.2 squared.
    shares = np.linspace(0, 1, 11)
    steps = np.array([1, 1, 1, 0.7, 0.52, 0.5, 0.48, 0.3, 0, 0, 0])
    found = stages.crossings(shares, steps, steps)
    assert found == [pytest.approx((0.3, 0.7)), pytest.approx((0.7, 0.3))]

    def transfer(node, input_):
        return SUPPLY * np.interp(input_ / SUPPLY, shares, steps)

    with pytest.raises(stages.StagesError, match="cross 2 times with a loop gain above one"):
        stages.read(figures(transfer), WHERE)


@pytest.mark.parametrize("node", [0, 1])
def test_point_just_past_one_interval_from_the_crossing(node):
    interval = SUPPLY / stages.INTERVALS
    name = stages.POINT[node]
    table = stages.read(figures(), WHERE).crossing[node]
    for sign in (1, -1):
        with pytest.raises(stages.StagesError, match="is not the tables' crossing"):
            stages.read(figures(**{name: table + sign * interval * 1.01}), WHERE)
        stages.read(figures(**{name: table + sign * interval * 0.99}), WHERE)


@pytest.mark.parametrize("node", [0, 1])
def test_residual_just_past(node):
    # G = [[10, 100], [100, 10]] uS and rest = G times (10 uV, 0) put node a 10 uV off
    for sign in (1, -1):
        for share, fails in ((1.01, True), (0.99, False)):
            offset = np.zeros(2)
            offset[node] = sign * stages.RESIDUAL * share
            currents = np.array([[10, 100], [100, 10]]) * MICRO @ offset
            values = figures(rest_a=float(currents[0]), rest_b=float(currents[1]))
            if fails:
                with pytest.raises(stages.StagesError, match="uV off, over 10 uV"):
                    stages.read(values, WHERE)
            else:
                stages.read(values, WHERE)


# the deck

@pytest.fixture(scope="module")
def flop(cfg, models):
    return tau.bench(cfg, FLOP, "plain", "tt", models)


@pytest.fixture(scope="module")
def slave(cfg, models):
    return tau.bench(cfg, FLOP, "plain", "tt", models, pair="slave")


def test_deck_prints_every_figure(flop):
    deck = stages.render(flop)
    assert deck.text.splitlines()[0] == ("* uvtau stage currents and charges of the master pair "
                                         f"of {FLOP} at tt, plain view")
    assert deck.expect == stages.figure_names()
    printed = {name for line in re.findall(r"^\s*print (.+)$", deck.text, re.M)
               for name in line.split()}
    assert {name for name in deck.expect if not name.startswith("current_")} <= printed
    assert "print current_a_$&k current_b_$&k" in deck.text
    assert f"while k lt {stages.points()}" in deck.text


def test_deck_forces_the_pair(flop, slave):
    for bench, clock in ((flop, "vclk clk 0 {vdd}"), (slave, "vclk clk 0 0")):
        text = stages.render(bench).text
        node_a, node_b = bench.pair.nodes
        assert f"vfa xdut.{node_a} node_a" in text and f"vfb xdut.{node_b} node_b" in text
        assert f"vfree xfree.{node_a} 0 0" in text
        assert clock in text.splitlines() and "vd d 0 0" in text.splitlines()


def test_copy_has_outputs_of_its_own(cfg, models):
    bench = tau.bench(cfg, RESET_FLOP, "plain", "tt", models)
    text = stages.render(bench).text
    assert "xfree clk d reset_b vgnd vgnd vpwr vpwr q_free sky130_fd_sc_hdll__dfrtp_4" in text
    assert "vreset_b reset_b 0 {vdd}" in text


# in ngspice

@pytest.fixture(scope="module")
def extracted_view():
    configuration = ROOT / "signoff" / "hd_extracted_release.toml"
    with open(configuration, "rb") as handle:
        cells = cli.extracted_cells(configuration, tomllib.load(handle))
    if not (ROOT / kit.extracted_path(FLOP)).is_file():
        cli.extract(configuration, cells, ROOT / kit.EXTRACTED,
                    ROOT / "build/extract/hd_extracted_release")


RUNS = [(FLOP, "plain", "master"), (FLOP, "plain", "slave"), (FLOP, "extracted", "master"),
        (RESET_FLOP, "plain", "master")]


@pytest.fixture(scope="module")
def measured(cfg, models, extracted_view):
    """The dc decks of the four pairs, run side by side."""
    benches = [tau.bench(cfg, cell, view, "tt", models, pair=pair) for cell, view, pair in RUNS]
    results = ngspice.run_all([stages.render(bench) for bench in benches], jobs=2)
    return {key: (bench, figures_) for key, bench, figures_ in zip(RUNS, benches, results)}


def shown(result: stages.Stages) -> str:
    (c_aa, c_ab), (c_ba, c_bb) = result.capacitance
    first, second = result.stages
    return (f"point {result.point[0]:.6f} V, {result.point[1]:.6f} V; "
            f"g_m {first.g_m * 1e6:.3f} and {second.g_m * 1e6:.3f} uS, "
            f"g_o {first.g_o * 1e6:.4f} and {second.g_o * 1e6:.4f} uS; "
            f"C {c_aa * 1e15:.4f} {c_ab * 1e15:.4f} / {c_ba * 1e15:.4f} {c_bb * 1e15:.4f} fF; "
            f"tau {result.tau * 1e12:.2f} ps")


@pytest.mark.slow
@pytest.mark.parametrize("key", RUNS, ids=["-".join(key) for key in RUNS])
def test_dc_deck(measured, key):
    bench, figures_ = measured[key]
    result = stages.read(figures_, tau.named_pair(bench.cell, bench.view, bench.pair))
    print(f"\n{' '.join(key)}: {shown(result)}")
    assert all(0 < voltage < bench.vdd for voltage in result.point)
    assert result.tau > 0


# The two simulations agree within 0.011 percent on every g and C of hd dfxtp_1's master pair.
# A factor of 2 is 100 percent, and swapping the nodes changes C_aa against C_bb by a factor of
# 3.3, C_ab against C_ba by 1.7 and g_m by 1.9, so 1 percent lies 90 times above the agreement
# and far below any such fault.
AGREEMENT = 0.01


@pytest.mark.slow
def test_admittance_agrees(measured):
    bench, figures_ = measured[(FLOP, "plain", "master")]
    result = stages.read(figures_, WHERE)
    admittance = ngspice.run(stages.admittance_deck(bench, result.point))
    for name in stages.CONDUCTANCES + stages.CAPACITANCES:
        assert figures_[name] == pytest.approx(admittance[f"ac_{name}"], rel=AGREEMENT), name


# Halving the node step, cutting the ramp to a tenth and the longest time step to a fiftieth
# moved no C of hd dfxtp_1's master pair by more than 0.003 percent.
EXACT = 0.001


@pytest.mark.slow
def test_charges_hold_with_step_and_ramp(measured, flop):
    _, figures_ = measured[(FLOP, "plain", "master")]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(stages, "STEP", stages.STEP / 2)
        patch.setattr(stages, "RAMP", stages.RAMP / 10)
        patch.setattr(stages, "MAX_STEP", stages.MAX_STEP / 50)
        finer = ngspice.run(stages.render(flop))
    for name in stages.CAPACITANCES:
        assert finer[name] == pytest.approx(figures_[name], rel=EXACT), name
