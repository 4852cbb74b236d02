import csv
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, kit, mtbf, ngspice, pairs, settling, stages
from .cells import base_name, library_of
from .decks import NS, PF
from .models import write_model_include

# largest residual of a fitted point (s)
RESIDUAL = 2e-12
# largest mismatch of the two sides' taus, as the larger over the smaller minus one
SLOPES = 0.05
# playback bound, the larger of a percentage of the measured time and a time (s)
PLAYBACK_PCT = 5.0
PLAYBACK_S = 2e-12

SIDES = ("early", "late")


class FitError(ValueError):
    pass


def positive(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} is {value}, not a positive finite number")
    return value


def finite(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}, not a finite number")
    return value


def series(name: str, values) -> np.ndarray:
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} are not numbers: {values!r}") from None
    if values.ndim != 1:
        raise FitError(f"{name} are not one list of numbers")
    bad = ~np.isfinite(values) | (values <= 0)
    if bad.any():
        raise FitError(f"{name} hold {values[bad].tolist()}, not positive finite numbers")
    return values


@dataclass(frozen=True)
class Side:
    tau: float
    intercept: float
    offsets: tuple
    times: tuple
    residuals: tuple


def fit_side(offsets, times) -> Side:
    """Least squares of settling time against the natural log of the offset."""
    offsets = series("offsets", offsets)
    times = series("settling times", times)
    if len(offsets) != len(times):
        raise FitError(f"{len(offsets)} offsets against {len(times)} settling times")
    if len(offsets) < 3:
        raise FitError(f"{len(offsets)} points, and a fit needs at least 3")
    if np.ptp(offsets) == 0:
        raise FitError(f"every offset is {offsets[0]}")

    # the one log of the offsets in the fit
    logs = np.log(offsets)
    matrix = np.column_stack([logs, np.ones_like(logs)])
    (slope, intercept), *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residuals = times - (intercept + slope * logs)

    tau = -float(slope)
    if not tau > 0:
        raise FitError(f"settling time does not grow as the offset shrinks (tau {tau:.4g} s)")
    return Side(tau, float(intercept), tuple(offsets.tolist()), tuple(times.tolist()),
                tuple(residuals.tolist()))


def settling_time(side: Side, offset: float) -> float:
    offset = positive("offset", offset)
    log = math.log(offset)
    return side.intercept - side.tau * log


@dataclass(frozen=True)
class Fit:
    early: Side
    late: Side
    master_to_q: float | None

    def __post_init__(self):
        if self.master_to_q is not None:
            finite("master to Q delay", self.master_to_q)

    @property
    def tau(self) -> float:
        """The slower side's tau, which MTBF takes, since it gives the shorter MTBF."""
        return max(self.early.tau, self.late.tau)

    @property
    def capture_window(self) -> float:
        """T_w in seconds, the sum of each side's offset at which the time to Q is zero.

        Only the master pair has one, because the slave's offsets are voltages.
        """
        if self.master_to_q is None:
            raise FitError("a pair started from its metastable point has no capture window")
        return (math.exp((self.early.intercept + self.master_to_q) / self.early.tau)
                + math.exp((self.late.intercept + self.master_to_q) / self.late.tau))

    @property
    def worst_residual(self) -> float:
        return max(abs(residual) for side in (self.early, self.late)
                   for residual in side.residuals)

    @property
    def slope_mismatch(self) -> float:
        taus = (self.early.tau, self.late.tau)
        return max(taus) / min(taus) - 1


def fit_misses(fit: Fit, where: str) -> list[str]:
    misses = []
    for name in SIDES:
        side = getattr(fit, name)
        for offset, residual in zip(side.offsets, side.residuals):
            if abs(residual) > RESIDUAL:
                misses.append(f"tau fit MISS: {where} {name} at {offset:.3g} s: residual "
                              f"{residual * 1e12:.3f} ps over {RESIDUAL * 1e12:g} ps")
    if fit.slope_mismatch > SLOPES:
        misses.append(f"tau fit MISS: {where} slopes {fit.slope_mismatch * 100:.2f} percent "
                      f"apart, over {SLOPES * 100:g}: tau {fit.early.tau * 1e12:.3f} ps early "
                      f"and {fit.late.tau * 1e12:.3f} ps late")
    return misses


# playback

@dataclass(frozen=True)
class Playback:
    side: str
    offset: float
    measured: float
    predicted: float

    @property
    def error(self) -> float:
        return abs(self.measured - self.predicted)

    @property
    def bound(self) -> float:
        return max(PLAYBACK_PCT / 100 * self.measured, PLAYBACK_S)


def playback(fit: Fit, points: dict[str, list[tuple[float, float]]]) -> list[Playback]:
    """The model's settling time beside each measured one, at offsets that the fit never saw."""
    unknown = sorted(set(points) - set(SIDES))
    if unknown:
        raise FitError(f"playback points on unknown sides {unknown}")
    results = []
    for name in SIDES:
        if not points.get(name):
            raise FitError(f"no playback points on the {name} side")
        side = getattr(fit, name)
        for offset, measured in points[name]:
            offset = positive(f"{name} playback offset", offset)
            measured = positive(f"{name} settling time at {offset:.3g} s", measured)
            if any(math.isclose(offset, seen, rel_tol=1e-9) for seen in side.offsets):
                raise FitError(f"{name} playback at {offset:.3g} s, an offset of the fit")
            results.append(Playback(name, offset, measured, settling_time(side, offset)))
    return results


def worst_playback(results) -> Playback:
    results = list(results)
    if not results:
        raise FitError("no playback results")
    return max(results, key=lambda result: result.error / result.bound)


def playback_misses(results, where: str, unit: str = "s") -> list[str]:
    results = list(results)
    if not results:
        raise FitError(f"{where}: no playback results")
    return [f"tau playback MISS: {where} {result.side} at {result.offset:.3g} {unit}: measured "
            f"{result.measured * 1e12:.3f} ps, model {result.predicted * 1e12:.3f} ps, error "
            f"{result.error * 1e12:.3f} ps over {result.bound * 1e12:.3f} ps"
            for result in results if result.error > result.bound]


def edge_playback(master: Fit, slave_tau: float, edge) -> list[Playback]:
    """The slave's separation across the opening edge beside the two-tau model's.

    The model lets the master resolve at its own tau until the clock opens it, and the slave
    resolve what is left at the slave's tau. Its time is the master's separation without the
    edge plus the slave's delay behind it, with the part after the edge scaled from the
    master's tau to the slave's.
    """
    slave_tau = positive("slave tau", slave_tau)
    delay = edge.slave_apart - edge.master_apart
    results = []
    for offset, measured in edge.points:
        offset = positive("offset across the opening edge", offset)
        measured = positive(f"slave separation at {offset:.3g} s", measured)
        alone = settling_time(master.early, offset) + delay
        if alone <= edge.open_after:
            raise FitError(f"at {offset:.3g} s the model resolves {alone * 1e12:.1f} ps after "
                           f"the closing edge, before the clock opens the master at "
                           f"{edge.open_after * 1e12:g} ps")
        predicted = edge.open_after + slave_tau / master.early.tau * (alone - edge.open_after)
        results.append(Playback("across the opening edge", offset, measured, predicted))
    return results


# the tau decks of a run

@dataclass
class Result:
    cell: str
    view: str
    corner: str
    pair: object
    settling: object
    fit: Fit
    playback: list[Playback]
    misses: list[str]
    gate_misses: list[str]
    deck: object = None
    small_signal: object = None
    dc_deck: object = None

    @property
    def ratio(self) -> float:
        """Small-signal tau over the fitted one."""
        return self.small_signal.tau / self.fit.tau

    @property
    def where(self) -> str:
        return named_pair(self.cell, self.view, self.pair)


def named_pair(cell: str, view: str, pair) -> str:
    return f"{cell} {view} {pair.name} pair"


def cell_devices(cfg, library: str, cell: str, view: str):
    if view == "extracted":
        name = cfg.cell_name(library, cell)
        return kit.extracted_subckt(kit.extracted_path(name), name).devices
    return kit.subckt(cfg, library, cell).devices


def bench(cfg, cell: str, view: str, corner: str, models, pair: str | None = None):
    """The bench of one of a cell's pairs, by default the master (the latch's own on a latch)."""
    library, kind = characterise.cell_of(cfg, cell)
    settings = cfg.corner(corner)
    header = kit.read_header(cfg.header_liberty_path(library, corner))
    kit_liberty = cfg.liberty_path(library, corner)
    netlist, ports = characterise.netlist_file(cfg, library, cell, view)
    found = pairs.storage_pairs(cell_devices(cfg, library, cell, view), kind)
    name = pair or ("latch" if "latch" in found else "master")
    if name not in found:
        raise pairs.PairError(f"{cell} {view} view has no {name} pair, only "
                              f"{', '.join(sorted(found))}")

    # clock and D take the point of the clock's slew index nearest settling.SLEW, and Q the
    # smallest load of its table
    slews, loads = kit.kit_index(kit_liberty, cell, kind.output, kind.clock,
                                 kind.arcs[0].timing_type)
    slew = min(slews, key=lambda value: abs(value - settling.SLEW))
    ramp = header.ramp_time(slew) * NS
    return settling.Bench(cell, corner, view, kind, header, found[name], ports, models,
                          netlist, settings["vdd"], settings["temp"], loads[0] * PF, ramp, ramp)


def judged(bench_, figures: dict[str, float]) -> Result:
    here = named_pair(bench_.cell, bench_.view, bench_.pair)
    measured = settling.read(figures, here)

    # Q's delay after the pair separates shrinks as the offset does (75.7 to 60.7 ps on hd
    # dfxtp_1), so T_w takes the largest, which gives the shorter MTBF
    return fitted_result(bench_, measured, max(measured.master_to_q), "s")


def judged_slave(bench_, figures: dict[str, float]) -> Result:
    measured = settling.read_slave(figures, named_pair(bench_.cell, bench_.view, bench_.pair))
    return fitted_result(bench_, measured, None, "V")


def fitted_result(bench_, measured, master_to_q: float | None, unit: str) -> Result:
    """Both sides fitted and played back, with the misses of each."""
    here = named_pair(bench_.cell, bench_.view, bench_.pair)
    fitted = Fit(fit_side(*zip(*measured.fit["early"])), fit_side(*zip(*measured.fit["late"])),
                 master_to_q)
    played = playback(fitted, measured.playback)
    return Result(bench_.cell, bench_.view, bench_.corner, bench_.pair, measured, fitted,
                  played, fit_misses(fitted, here), playback_misses(played, here, unit))


@dataclass
class EdgeResult:
    cell: str
    view: str
    edge: object
    playback: list[Playback]
    misses: list[str]
    deck: object = None

    @property
    def where(self) -> str:
        return edge_where(self.cell, self.view)


def edge_where(cell: str, view: str) -> str:
    return f"{cell} {view} across the opening edge"


@dataclass
class Run:
    results: dict[str, list[Result]]
    edge: EdgeResult | None
    from_cache: int = 0

    @property
    def decks(self) -> list:
        found = [deck for results in self.results.values() for result in results
                 for deck in (result.deck, result.dc_deck) if deck is not None]
        return found + ([self.edge.deck] if self.edge else [])


def measure(cfg, by_view: dict[str, list[str]], corner: str, jobs: int | None = None,
            slaves: dict[str, list[str]] | None = None, edge: tuple[str, str] | None = None
            ) -> Run:
    """The fitted pairs of the cells of each view, and of the slaves named, with the
    small-signal tau of each and the playback across the opening edge of one cell and view.

    The dc decks run first, since each slave deck starts from its pair's metastable point.
    """
    settings = cfg.corner(corner)
    models = write_model_include(cfg.models_path, settings["process"],
                                 characterise.BUILD / "models" / f"{settings['process']}.spice")
    slaves = slaves or {}
    for view, cells in slaves.items():
        for cell in cells:
            if cell not in by_view.get(view, []):
                raise kit.KitError(f"the slave pair of {cell} is fitted only beside its master "
                                   f"pair, which this run does not fit in the {view} view")
    if edge is not None and edge[0] not in slaves.get(edge[1], []):
        raise kit.KitError(f"the playback across the opening edge of {edge[0]} needs its slave "
                           f"pair fitted in the {edge[1]} view")

    masters = [bench(cfg, cell, view, corner, models)
               for view, cells in by_view.items() for cell in cells]
    followers = [bench(cfg, cell, view, corner, models, pair="slave")
                 for view, cells in slaves.items() for cell in cells]
    benches = masters + followers
    dc_decks = [stages.render(item) for item in benches]
    from_cache = ngspice.cached(dc_decks)
    small = [stages.read(figures, named_pair(item.cell, item.view, item.pair))
             for item, figures in zip(benches, ngspice.run_all(dc_decks, jobs))]

    decks = [settling.render(item) for item in masters]
    decks += [settling.render_slave(item, estimate.point)
              for item, estimate in zip(followers, small[len(masters):])]
    edge_bench = None
    if edge is not None:
        edge_bench = next(item for item in masters if (item.cell, item.view) == edge)
        slave_pair = next(item.pair for item in followers if (item.cell, item.view) == edge)
        decks.append(settling.render_edge(edge_bench, slave_pair, settling.OPEN_AFTER))
    from_cache += ngspice.cached(decks)
    figures = ngspice.run_all(decks, jobs)

    found: dict[str, list[Result]] = {view: [] for view in by_view}
    for index, item in enumerate(benches):
        judge = judged if index < len(masters) else judged_slave
        result = judge(item, figures[index])
        result.deck, result.dc_deck = decks[index], dc_decks[index]
        result.small_signal = small[index]
        result.misses += stages.ratio_misses(small[index].tau, result.fit.tau, result.where)
        found[item.view].append(result)

    crossing = None
    if edge_bench is not None:
        where = edge_where(*edge)
        measured = settling.read_edge(figures[-1], where, settling.OPEN_AFTER)
        master = next(result for result in found[edge[1]]
                      if result.cell == edge[0] and not is_slave(result))
        slave = slave_of(master, found[edge[1]])
        played = edge_playback(master.fit, slave.fit.tau, measured)
        crossing = EdgeResult(edge[0], edge[1], measured, played,
                              playback_misses(played, where), decks[-1])
    return Run(found, crossing, from_cache)


# reports

# clock rates at which the report gives MTBF, with data changing at a tenth of the clock
CLOCK_RATES = (100e6, 200e6, 500e6)
DATA_SHARE = 0.1

WRITER = "`uvtau tau`"

COLUMNS = ("cell", "view", "corner", "pair", "node_a", "node_b", "pass_fail_ps", "balance_ps",
           "balance_v", "tau_early_ps", "tau_late_ps", "tau_ps", "slopes_apart_pct",
           "worst_residual_ps", "master_to_q_ps", "master_to_q_least_ps", "capture_window_ps",
           "small_signal_ps", "small_signal_ratio", "metastable_a_v", "metastable_b_v",
           "g_m_a_us", "g_o_a_us", "g_m_b_us", "g_o_b_us", "c_aa_ff", "c_ab_ff", "c_ba_ff",
           "c_bb_ff", "worst_playback_ps",
           "worst_playback_bound_ps", "fit", "playback")


def picoseconds(seconds: float) -> str:
    return f"{seconds * 1e12:.3f}"


def verdict(misses: list[str]) -> str:
    return "MISS" if misses else "pass"


def is_slave(result: Result) -> bool:
    return result.fit.master_to_q is None


def csv_row(result: Result) -> dict[str, str]:
    fit = result.fit
    worst = worst_playback(result.playback)
    row = dict.fromkeys(COLUMNS, "")
    row.update({
        "cell": result.cell, "view": result.view, "corner": result.corner,
        "pair": result.pair.name, "node_a": result.pair.nodes[0],
        "node_b": result.pair.nodes[1],
        "tau_early_ps": picoseconds(fit.early.tau), "tau_late_ps": picoseconds(fit.late.tau),
        "tau_ps": picoseconds(fit.tau), "slopes_apart_pct": f"{fit.slope_mismatch * 100:.2f}",
        "worst_residual_ps": picoseconds(fit.worst_residual),
        "worst_playback_ps": picoseconds(worst.error),
        "worst_playback_bound_ps": picoseconds(worst.bound),
        "fit": verdict(result.misses), "playback": verdict(result.gate_misses),
    })
    if is_slave(result):
        row["balance_v"] = f"{result.settling.balance:.6e}"
    else:
        row.update({
            "pass_fail_ps": picoseconds(result.settling.pass_fail),
            "balance_ps": f"{result.settling.balance * 1e12:.6f}",
            "master_to_q_ps": picoseconds(fit.master_to_q),
            "master_to_q_least_ps": picoseconds(min(result.settling.master_to_q)),
            "capture_window_ps": picoseconds(fit.capture_window),
        })
    small = result.small_signal
    if small is not None:
        row["small_signal_ps"] = picoseconds(small.tau)
        row["small_signal_ratio"] = f"{result.ratio:.3f}"
        (c_aa, c_ab), (c_ba, c_bb) = small.capacitance
        row.update({
            "metastable_a_v": f"{small.point[0]:.6f}",
            "metastable_b_v": f"{small.point[1]:.6f}",
            "g_m_a_us": f"{small.stages[0].g_m * 1e6:.3f}",
            "g_o_a_us": f"{small.stages[0].g_o * 1e6:.3f}",
            "g_m_b_us": f"{small.stages[1].g_m * 1e6:.3f}",
            "g_o_b_us": f"{small.stages[1].g_o * 1e6:.3f}",
            "c_aa_ff": f"{c_aa * 1e15:.4f}", "c_ab_ff": f"{c_ab * 1e15:.4f}",
            "c_ba_ff": f"{c_ba * 1e15:.4f}", "c_bb_ff": f"{c_bb * 1e15:.4f}"})
    return row


def available(result: Result, clock_rate: float) -> float:
    """t: from the clock edge to the next stage's setup point, a flop of the same cell."""
    return 1 / clock_rate - result.settling.pass_fail


def slave_of(result: Result, results: list[Result]) -> Result | None:
    return next((other for other in results if is_slave(other) and other.cell == result.cell
                 and other.view == result.view and other.corner == result.corner), None)


def resolution(result: Result, results: list[Result], clock_rate: float) -> mtbf.Resolution:
    """The master's tau for the clock's high time and the slave's for the rest, where the
    slave was fitted; a latch's own tau, or a master alone, for all of t."""
    slave = slave_of(result, results)
    if slave is None:
        return mtbf.Resolution(result.fit.tau)
    return mtbf.Resolution(result.fit.tau, slave.fit.tau, 0.5 / clock_rate)


def mtbf_rows(result: Result, results: list[Result]) -> list[list[str]]:
    fit = result.fit
    rows = []
    for clock_rate in CLOCK_RATES:
        data_rate = clock_rate * DATA_SHARE
        t = available(result, clock_rate)
        taus = resolution(result, results, clock_rate)
        paper = mtbf.paper_form(t, taus, data_rate)
        usual = mtbf.usual_form(t, taus, fit.capture_window, clock_rate, data_rate)
        slave = "" if taus.low_tau is None else picoseconds(taus.low_tau)
        rows.append([result.cell, result.view, f"{clock_rate / 1e6:g}", f"{data_rate / 1e6:g}",
                     picoseconds(t), picoseconds(taus.high_tau), slave,
                     f"{paper / mtbf.YEAR:.3g}", f"{usual / mtbf.YEAR:.3g}",
                     picoseconds(mtbf.settling_needed(mtbf.CENTURY, taus, data_rate)),
                     picoseconds(mtbf.usual_settling_needed(mtbf.CENTURY, taus,
                                                            fit.capture_window, clock_rate,
                                                            data_rate))])
    return rows


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(row) + " |" for row in rows])


def pair_rows(results: list[Result]) -> list[list[str]]:
    rows = []
    for result in results:
        row = csv_row(result)
        balance = (f"{row['balance_v']} V" if is_slave(result)
                   else f"{row['balance_ps']} ps")
        rows.append([row["cell"], row["view"], row["pair"], row["pass_fail_ps"], balance,
                     row["tau_early_ps"], row["tau_late_ps"], row["slopes_apart_pct"],
                     row["worst_residual_ps"], row["master_to_q_ps"],
                     row["capture_window_ps"], row["small_signal_ps"],
                     row["small_signal_ratio"], row["worst_playback_ps"],
                     row["worst_playback_bound_ps"], row["fit"], row["playback"]])
    return rows


def edge_lines(edge: EdgeResult) -> list[str]:
    measured = edge.edge
    lines = [
        "",
        "## Across the opening edge",
        "",
        f"{edge.cell}, {edge.view} view: the clock opens the master "
        f"{measured.open_after * 1e12:g} ps after it closes, the balance point is searched "
        f"again with that edge in place ({measured.balance * 1e12:.6f} ps), and the slave "
        "pair's separation is timed at offsets whose master is still undecided when it "
        "opens. The model lets the master resolve at its own tau until then and the slave "
        "resolve the rest at its own, with the slave's delay behind the master "
        f"({(measured.slave_apart - measured.master_apart) * 1e12:.2f} ps, at "
        f"{settling.EDGE_REFERENCE:.3g} s, where the master separates "
        f"{measured.master_apart * 1e12:.2f} ps after the closing edge).",
        "",
    ]
    lines += table(["offset (s)", "slave apart, measured (ps)", "model (ps)", "error (ps)",
                    "bound (ps)", "playback"],
                   [[f"{result.offset:.3g}", picoseconds(result.measured),
                     picoseconds(result.predicted), picoseconds(result.error),
                     picoseconds(result.bound),
                     "MISS" if result.error > result.bound else "pass"]
                    for result in edge.playback])
    return lines


def twin_lines(results: list[Result], libraries: tuple[str, str]) -> list[str]:
    """Each cell of the second library beside its twin of the first, in every view."""
    lines = []
    views = [view for view in ("plain", "extracted")
             if any(result.view == view for result in results)]
    for view in views:
        here = [result for result in results if result.view == view]
        keys = sorted({base_name(result.cell) for result in here})
        rows = []
        for key in keys:
            row = [key]
            for library in libraries:
                cell = f"{library}__{key}"
                pairs_ = [result for result in here if result.cell == cell]
                first = next((result for result in pairs_ if not is_slave(result)), None)
                slave = next((result for result in pairs_ if is_slave(result)), None)
                if first is None:
                    row += [f"missing ({cell})", "", "", "", ""]
                    continue
                row += [picoseconds(first.fit.tau),
                        picoseconds(first.small_signal.tau) if first.small_signal else "",
                        picoseconds(slave.fit.tau) if slave else
                        ("latch" if first.pair.name == "latch" else "not fitted"),
                        picoseconds(slave.small_signal.tau) if slave and slave.small_signal
                        else "",
                        f"{first.fit.capture_window * 1e12:.1f}"]
            rows.append(row)
        lines += ["", f"### {view.capitalize()} view", ""]
        header = ["cell"]
        for library in libraries:
            short = library.rsplit("_", 1)[-1]
            header += [f"{short} master tau, fit (ps)", f"{short} master tau, small-signal (ps)",
                       f"{short} slave tau, fit (ps)", f"{short} slave tau, small-signal (ps)",
                       f"{short} T_w (ps)"]
        lines += table(header, rows)
    return lines


def view_ratio_lines(results: list[Result]) -> list[str]:
    rows = []
    for plain in results:
        if plain.view != "plain":
            continue
        extracted = next((other for other in results if other.view == "extracted"
                          and other.cell == plain.cell and other.pair.name == plain.pair.name
                          and other.corner == plain.corner), None)
        if extracted is None:
            continue
        rows.append([plain.cell, plain.pair.name, picoseconds(plain.fit.tau),
                     picoseconds(extracted.fit.tau), f"{extracted.fit.tau / plain.fit.tau:.3f}"])
    if not rows:
        return []
    return ["", "## Extracted over plain", "",
            "The extracted view carries the layout's wiring and junction capacitance, which "
            "the plain netlist lacks. A synchronizer signed off on the plain view's tau is "
            "signed off on too small a capacitance.", ""] + table(
        ["cell", "pair", "tau, plain (ps)", "tau, extracted (ps)", "extracted over plain"],
        rows)


def report_lines(results: list[Result], run: str, edge: EdgeResult | None = None) -> list[str]:
    lines = [
        "# Resolution time constants",
        "",
        "tau of each storage pair by the settling-time fit, with its ngspice playback, the "
        f"small-signal estimate and the MTBF constants. Written by {WRITER} {run}; do not edit.",
        "",
        "A master or latch pair's settling time runs from the clock's 50 percent point until "
        "the pair's two nodes are half a supply apart, at offsets of D from the balance point "
        "over five decades (1e-13 to 1e-18 s, two points a decade) on each side. Early is the "
        "side that captures. A slave pair is held by the clock and started by `.ic` at its "
        "metastable point, whose differential offset is bisected to the balance point, and its "
        "settling time runs from the start, at offsets over five decades from 1e-4 to 1e-9 V "
        "(early is the side on which its first node starts high). tau is the slower side's, "
        "T_w is the sum of both sides' windows with the largest delay from the pair's "
        "separation to Q added, and the playback compares the fitted model with fresh runs at "
        "eight offsets between the fitted ones. The small-signal tau comes from each stage's "
        "g_m and g_o and the nodes' capacitances at the metastable point of the dc deck. A fit "
        f"passes with every residual within {RESIDUAL * 1e12:g} ps and the two taus within "
        f"{SLOPES * 100:g} percent, the playback with every error within {PLAYBACK_PCT:g} "
        f"percent or {PLAYBACK_S * 1e12:g} ps, whichever is larger, and the small-signal tau "
        f"within the design's factor of {stages.RATIO:g} of the fit.",
        "",
    ]
    lines += table(["cell", "view", "pair", "pass-fail setup (ps)", "balance",
                    "tau early (ps)", "tau late (ps)", "slopes apart (%)",
                    "worst residual (ps)", "master to Q (ps)", "T_w (ps)",
                    "small-signal tau (ps)", "small-signal over fit", "worst playback (ps)",
                    "bound (ps)", "fit", "checks"], pair_rows(results))

    misses = [miss for result in results for miss in result.misses + result.gate_misses]
    misses += edge.misses if edge else []
    if misses:
        lines += ["", "Misses:", ""] + [f"- {miss}" for miss in misses]

    libraries = sorted({library_of(result.cell) for result in results})
    if len(libraries) == 2:
        lines += ["", f"## {libraries[1]} beside {libraries[0]}"]
        lines += twin_lines(results, (libraries[0], libraries[1]))
    lines += view_ratio_lines(results)
    if edge is not None:
        lines += edge_lines(edge)

    firsts = [result for result in results if not is_slave(result)]
    lines += [
        "",
        "## MTBF",
        "",
        "Each flip-flop or latch as the first stage of a synchronizer whose next stage is the "
        "same cell, with data changing at a tenth of the clock rate. t is the clock period less "
        "the pair's own pass-fail setup. The paper's form is exp(t / tau) / (2 f) with f the "
        "data rate, and the usual form exp(t / tau) / (T_w f_clock f_data). Where the slave "
        "pair was fitted, t / tau is the clock's high time over the master's tau plus the rest "
        "of t over the slave's. Where it was not, or on a latch, the one tau stands for all of "
        "t. MTBF is in years of 365.25 days.",
        "",
    ]
    lines += table(["cell", "view", "f_clock (MHz)", "f_data (MHz)", "t (ps)",
                    "master tau (ps)", "slave tau (ps)", "paper's form (years)",
                    "usual form (years)", "t for 100 years, paper's form (ps)",
                    "t for 100 years, usual form (ps)"],
                   [row for result in firsts for row in mtbf_rows(result, results)])
    lines += ["", "## The paper's example", ""] + mtbf.example_lines()
    return lines


def write_reports(results: list[Result], view: str, corner: str,
                  folder: Path = characterise.BUILD / "reports",
                  edge: EdgeResult | None = None) -> tuple[Path, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    markdown = folder / f"tau_{view}_{corner}.md"
    markdown.write_text("\n".join(report_lines(results, f"({view} view, corner {corner})",
                                                edge)) + "\n")
    table_file = folder / f"tau_{view}_{corner}.csv"
    with open(table_file, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for result in results:
            writer.writerow(csv_row(result))
    return markdown, table_file


def commit() -> str:
    """HEAD's short hash, marked when the tree has changes of its own."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"at commit {head}" + (" with uncommitted changes" if changed else "")
