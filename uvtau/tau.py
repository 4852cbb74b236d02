import csv
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, kit, mtbf, ngspice, pairs, settling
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
    master_to_q: float

    def __post_init__(self):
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


def playback_misses(results, where: str) -> list[str]:
    results = list(results)
    if not results:
        raise FitError(f"{where}: no playback results")
    return [f"tau playback MISS: {where} {result.side} at {result.offset:.3g} s: measured "
            f"{result.measured * 1e12:.3f} ps, model {result.predicted * 1e12:.3f} ps, error "
            f"{result.error * 1e12:.3f} ps over {result.bound * 1e12:.3f} ps"
            for result in results if result.error > result.bound]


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
    early = fit_side(*zip(*measured.fit["early"]))
    late = fit_side(*zip(*measured.fit["late"]))

    # Q's delay after the pair separates shrinks as the offset does (75.7 to 60.7 ps on hd
    # dfxtp_1), so T_w takes the largest, which gives the shorter MTBF
    fitted = Fit(early, late, max(measured.master_to_q))
    played = playback(fitted, measured.playback)
    return Result(bench_.cell, bench_.view, bench_.corner, bench_.pair, measured, fitted,
                  played, fit_misses(fitted, here), playback_misses(played, here))


def measure(cfg, by_view: dict[str, list[str]], corner: str, jobs: int | None = None
            ) -> dict[str, list[Result]]:
    """The fitted pairs of the cells of each view, their decks all run side by side."""
    settings = cfg.corner(corner)
    models = write_model_include(cfg.models_path, settings["process"],
                                 characterise.BUILD / "models" / f"{settings['process']}.spice")
    benches = [bench(cfg, cell, view, corner, models)
               for view, cells in by_view.items() for cell in cells]
    decks = [settling.render(item) for item in benches]
    found: dict[str, list[Result]] = {view: [] for view in by_view}
    for item, figures, deck in zip(benches, ngspice.run_all(decks, jobs), decks):
        result = judged(item, figures)
        result.deck = deck
        found[item.view].append(result)
    return found


# reports

# clock rates at which the report gives MTBF, with data changing at a tenth of the clock
CLOCK_RATES = (100e6, 200e6, 500e6)
DATA_SHARE = 0.1

WRITER = "`uvtau tau`"

COLUMNS = ("cell", "view", "corner", "pair", "node_a", "node_b", "pass_fail_ps", "balance_ps",
           "tau_early_ps", "tau_late_ps", "tau_ps", "slopes_apart_pct", "worst_residual_ps",
           "master_to_q_ps", "master_to_q_least_ps", "capture_window_ps", "worst_playback_ps",
           "worst_playback_bound_ps", "fit", "playback")


def picoseconds(seconds: float) -> str:
    return f"{seconds * 1e12:.3f}"


def verdict(misses: list[str]) -> str:
    return "MISS" if misses else "pass"


def csv_row(result: Result) -> dict[str, str]:
    fit = result.fit
    worst = worst_playback(result.playback)
    return {
        "cell": result.cell, "view": result.view, "corner": result.corner,
        "pair": result.pair.name, "node_a": result.pair.nodes[0],
        "node_b": result.pair.nodes[1],
        "pass_fail_ps": picoseconds(result.settling.pass_fail),
        "balance_ps": f"{result.settling.balance * 1e12:.6f}",
        "tau_early_ps": picoseconds(fit.early.tau), "tau_late_ps": picoseconds(fit.late.tau),
        "tau_ps": picoseconds(fit.tau), "slopes_apart_pct": f"{fit.slope_mismatch * 100:.2f}",
        "worst_residual_ps": picoseconds(fit.worst_residual),
        "master_to_q_ps": picoseconds(fit.master_to_q),
        "master_to_q_least_ps": picoseconds(min(result.settling.master_to_q)),
        "capture_window_ps": picoseconds(fit.capture_window),
        "worst_playback_ps": picoseconds(worst.error),
        "worst_playback_bound_ps": picoseconds(worst.bound),
        "fit": verdict(result.misses), "playback": verdict(result.gate_misses),
    }


def available(result: Result, clock_rate: float) -> float:
    """t: from the clock edge to the next stage's setup point, a flop of the same cell."""
    return 1 / clock_rate - result.settling.pass_fail


def mtbf_rows(result: Result) -> list[list[str]]:
    fit = result.fit
    rows = []
    for clock_rate in CLOCK_RATES:
        data_rate = clock_rate * DATA_SHARE
        t = available(result, clock_rate)
        paper = mtbf.paper_form(t, fit.tau, data_rate)
        usual = mtbf.usual_form(t, fit.tau, fit.capture_window, clock_rate, data_rate)
        rows.append([result.cell, result.view, result.pair.name, f"{clock_rate / 1e6:g}",
                     f"{data_rate / 1e6:g}", picoseconds(t), f"{paper / mtbf.YEAR:.3g}",
                     f"{usual / mtbf.YEAR:.3g}",
                     picoseconds(mtbf.settling_needed(mtbf.CENTURY, fit.tau, data_rate)),
                     picoseconds(mtbf.usual_settling_needed(mtbf.CENTURY, fit.tau,
                                                            fit.capture_window, clock_rate,
                                                            data_rate))])
    return rows


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(row) + " |" for row in rows])


def report_lines(results: list[Result], run: str) -> list[str]:
    lines = [
        "# Resolution time constants",
        "",
        "tau of each storage pair by the settling-time fit, with its ngspice playback and the "
        f"MTBF constants. Written by {WRITER} {run}; do not edit.",
        "",
        "The settling time runs from the clock's 50 percent point until the pair's two nodes "
        "are half a supply apart, at offsets of D from the balance point over five decades "
        "(1e-13 to 1e-18 s, two points a decade) on each side. Early is the side that "
        "captures. tau is the slower side's, T_w is the sum of both sides' windows with the "
        "largest delay from the pair's separation to Q added, and the playback compares the "
        "fitted model with fresh runs at eight offsets between the fitted ones. A fit passes "
        f"with every residual within {RESIDUAL * 1e12:g} ps and the two taus within "
        f"{SLOPES * 100:g} percent, and the playback with every error within "
        f"{PLAYBACK_PCT:g} percent or {PLAYBACK_S * 1e12:g} ps, whichever is larger.",
        "",
    ]
    header = ["cell", "view", "pair", "pass-fail setup (ps)", "balance (ps)",
              "tau early (ps)", "tau late (ps)", "slopes apart (%)", "worst residual (ps)",
              "master to Q (ps)", "T_w (ps)", "worst playback (ps)", "bound (ps)", "fit",
              "playback"]
    rows = []
    for result in results:
        row = csv_row(result)
        rows.append([row["cell"], row["view"], row["pair"], row["pass_fail_ps"],
                     row["balance_ps"], row["tau_early_ps"], row["tau_late_ps"],
                     row["slopes_apart_pct"], row["worst_residual_ps"], row["master_to_q_ps"],
                     row["capture_window_ps"], row["worst_playback_ps"],
                     row["worst_playback_bound_ps"], row["fit"], row["playback"]])
    lines += table(header, rows)

    misses = [miss for result in results for miss in result.misses + result.gate_misses]
    if misses:
        lines += ["", "Misses:", ""] + [f"- {miss}" for miss in misses]

    lines += [
        "",
        "## MTBF",
        "",
        "Each pair as the first stage of a synchronizer whose next stage is the same cell, "
        "with data changing at a tenth of the clock rate. t is the clock period less the "
        "pair's own pass-fail setup. The paper's form is exp(t / tau) / (2 f) with f the data "
        "rate, and the usual form exp(t / tau) / (T_w f_clock f_data). MTBF is in years of "
        "365.25 days. The pair's tau stands for all of t here. On a flip-flop the slave pair "
        "holds a value still undecided when the clock falls, and its own tau for the clock's "
        "low time is not measured yet (signoff/pending, uvtau:tau:slave_pair).",
        "",
    ]
    lines += table(["cell", "view", "pair", "f_clock (MHz)", "f_data (MHz)", "t (ps)",
                    "paper's form (years)", "usual form (years)",
                    "t for 100 years, paper's form (ps)", "t for 100 years, usual form (ps)"],
                   [row for result in results for row in mtbf_rows(result)])
    lines += ["", "## The paper's example", ""] + mtbf.example_lines()
    return lines


def write_reports(results: list[Result], view: str, corner: str,
                  folder: Path = characterise.BUILD / "reports") -> tuple[Path, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    markdown = folder / f"tau_{view}_{corner}.md"
    markdown.write_text("\n".join(report_lines(results, f"({view} view, corner {corner})"))
                        + "\n")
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
