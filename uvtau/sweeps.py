import csv
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import checks, constraints, kit, ngspice
from .cells import HOLD, Kind, library_of
from .constraints import (BRACKET, HALVINGS, REFERENCE, Bench, Edge, Search, crossing,
                          direction, full_window, push_out_window, run_block, value, written)
from .decks import NS, number, template

PS = 1e-12

# clock-to-Q curve: offsets geometric in their distance from the pass-fail setup, from 2 ns
# down to the nearest, then the pass-fail setup itself
CURVE_POINTS = 20
NEAREST = 0.25 * PS

# Points either side of the 10 percent setup are added, and none on it, so that the curve's
# own crossing is an interpolation that can be compared with the search's value.
AROUND = (1 * PS, 2 * PS)

# points of the curve closer than this to another are dropped
SAME_POINT = 0.05 * PS

# trade-off: hold at this many setups, the pass-fail setup and the rest geometric in their
# distance from it, from the first step to 2 ns
SETUPS = 10
FIRST_STEP = 1 * PS

# the fail end of a trade-off's hold bracket is the narrowest D pulse whose two ramps are
# this far apart
PULSE_GAP = 1 * PS

# the curve's 10 percent point against the push-out search's
AGREEMENT = 0.5 * PS


@dataclass
class Sweep:
    """Both sweeps of one cell and D edge, at the smallest slews of its setup table."""
    cell: str
    bench: Bench
    setup: Search
    percent: float

    @property
    def edge(self) -> str:
        return self.setup.edge

    @property
    def flip_flop(self) -> bool:
        return self.bench.kind.group == "ff"


@dataclass
class Curve:
    offsets: np.ndarray
    delays: np.ndarray
    reference: float
    pass_fail: float
    ten_percent: float
    crossing: float


@dataclass
class Tradeoff:
    setups: list[float]
    pass_fail: list[float]
    push_out: list[float | None]
    ten_percent: float


def delay_name(kind: Kind) -> str:
    return "clock to Q" if kind.group == "ff" else "D to Q"


def setup_searches(bench: Bench, kit_liberty: Path) -> list[tuple[Search, float]]:
    """The setup search of D at the smallest slews on both edges, labelled as the cell's own
    constraint search there, so that a run that searched it already has it cached.

    The sweeps start from the last starting history that setup is searched in, which has
    the cell clocked before the measured edge.
    """
    kind = bench.kind
    found = [(number_of, item) for number_of, item in enumerate(kind.constraints)
             if item.pin == "D" and item.timing_type == "setup_rising"]
    if len(found) != 1 or found[0][1].method != "push_out":
        raise ValueError(f"{bench.cell}: no setup of D by push-out")
    number_of, setup = found[0]
    key = (bench.cell, setup.pin, setup.related_pin, setup.timing_type)
    index_1, index_2 = kit.kit_constraint_index(kit_liberty, *key)
    percent = kit.kit_degrade_pct(kit_liberty, *key)
    history = constraints.histories(kind, setup)[-1]
    variant = constraints.HISTORIES[history]
    return [(constraints.plan_search(f"c{number_of}{edge[0]}{variant}_0_0", kind, setup, edge,
                                     0, 0, index_1[0], index_2[0], bench.load, bench.header,
                                     bench.sharp_slew, history=history), percent)
            for edge in setup.edges]


def lead_at(search: Search, offset: float) -> float:
    """The lead of the setup search's own run at offset: the bracket's up to its pass end,
    the reference's beyond it."""
    return search.lead if offset <= search.bracket[1] else search.reference_lead


def searched(sweep: Sweep, figures: dict[str, float]) -> tuple[float, float, float]:
    """Pass-fail setup, written 10 percent setup and reference delay from the search."""
    prefix = constraints.figure_prefix(sweep.setup)
    pass_fail = value(figures, f"{prefix}_pass_fail")
    ten_percent = written(value(figures, f"{prefix}_push_out"))
    reference = checks.time(f"{prefix}_reference", value(figures, f"{prefix}_reference"))
    for name, figure in (("pass-fail", pass_fail), ("10 percent", ten_percent)):
        if not math.isfinite(figure) or not BRACKET[0] < figure < BRACKET[1]:
            raise ValueError(f"{sweep.cell} {sweep.setup.name}: {name} setup {figure} lies "
                             f"outside the search's bracket")
    if ten_percent < pass_fail:
        raise ValueError(f"{sweep.cell} {sweep.setup.name}: 10 percent setup "
                         f"{ten_percent / PS:.2f} ps lies below the pass-fail setup "
                         f"{pass_fail / PS:.2f} ps")
    return pass_fail, ten_percent, reference


# clock to Q against offset

def curve_offsets(pass_fail: float, ten_percent: float) -> list[float]:
    """Offsets from 2 ns down to the pass-fail setup, densest at the steep end."""
    span = REFERENCE - pass_fail
    if not NEAREST < span:
        raise ValueError(f"pass-fail setup {pass_fail / PS:.2f} ps leaves no curve below 2 ns")
    distances = np.geomspace(span, NEAREST, CURVE_POINTS)
    offsets = [pass_fail + float(distance) for distance in distances]
    offsets[0] = REFERENCE
    offsets.append(pass_fail)
    for step in AROUND:
        for offset in (ten_percent - step, ten_percent + step):
            if pass_fail < offset < REFERENCE and all(
                    abs(offset - other) > SAME_POINT for other in offsets):
                offsets.append(offset)
    return sorted(offsets, reverse=True)


def curve_body(sweep: Sweep, offsets: list[float]) -> tuple[str, list[str]]:
    """Control lines that run the setup search's own transient at every offset."""
    search, bench = sweep.setup, sweep.bench
    prefix = f"q{sweep.edge[0]}"
    run = run_block(search, "push_out", bench.kind.output, bench.header, bench.vdd)
    lines = [f"* {prefix}: delay to Q against offset, {search.name}",
             "let po_limit = 1", f"let po_window = {number(full_window(search))}",
             f"compose sw_at values {' '.join(number(offset) for offset in offsets)}",
             f"compose sw_lead values "
             f"{' '.join(number(lead_at(search, offset)) for offset in offsets)}",
             "let sw_delay = sw_at * 0", "let sw_stored = sw_at * 0", "let sw_n = 0",
             "while sw_n < length(sw_at)", "let at = sw_at[sw_n]", "let lead = sw_lead[sw_n]",
             run, "let sw_delay[sw_n] = delay", "let sw_stored[sw_n] = stored",
             "let sw_n = sw_n + 1", "end"]
    expect = []
    for number_of in range(len(offsets)):
        names = [f"{prefix}_{number_of}_delay", f"{prefix}_{number_of}_stored"]
        lines += [f"let {names[0]} = sw_delay[{number_of}]",
                  f"let {names[1]} = sw_stored[{number_of}]", f"print {' '.join(names)}"]
        expect += names
    return "\n".join(lines), expect


def curve_deck(sweep: Sweep, offsets: list[float]) -> ngspice.Deck:
    body, expect = curve_body(sweep, offsets)
    return constraints.deck(sweep.bench, sweep.setup, body, expect,
                            f"{delay_name(sweep.bench.kind)} against offset")


def read_curve(sweep: Sweep, figures: dict[str, float], offsets: list[float]
               ) -> tuple[np.ndarray, np.ndarray]:
    """The curve's offsets and delays; every offset at or above the pass-fail setup must
    store."""
    prefix = f"q{sweep.edge[0]}"
    delays = []
    for number_of, offset in enumerate(offsets):
        name = f"{sweep.cell} {prefix}_{number_of}"
        if not checks.flag(f"{name}_stored", value(figures, f"{prefix}_{number_of}_stored")):
            raise ValueError(f"{sweep.cell} {sweep.setup.name}: Q does not store at offset "
                             f"{offset / PS:.3f} ps, at or above the pass-fail setup")
        delays.append(checks.time(f"{name}_delay",
                                  value(figures, f"{prefix}_{number_of}_delay")))
    return np.array(offsets), np.array(delays)


def ten_percent_point(offsets, delays, reference: float, percent: float) -> float:
    """Offset at which the delay to Q crosses the reference pushed out by percent.

    The crossing lies between the largest offset whose delay is above the limit and the
    next larger offset, and is interpolated linearly there.
    """
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.shape != delays.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise ValueError("a curve needs two or more offsets, each with one delay")
    if not (np.isfinite(offsets).all() and np.isfinite(delays).all()):
        raise ValueError("a curve holds a figure that is not finite")
    if not math.isfinite(reference) or reference <= 0 or not 0 < percent < 100:
        raise ValueError(f"reference {reference} and push-out {percent} percent")
    order = np.argsort(offsets)
    offsets, delays = offsets[order], delays[order]
    if (np.diff(offsets) <= 0).any():
        raise ValueError("a curve repeats an offset")

    limit = reference * constraints.degrade(percent)
    above = np.flatnonzero(delays > limit)
    if not len(above):
        raise ValueError(f"the curve stays within {percent:g} percent of its reference")
    last = above[-1]
    if last == len(offsets) - 1:
        raise ValueError(f"the curve's largest offset lies beyond {percent:g} percent of its "
                         f"reference")
    low, high = offsets[last], offsets[last + 1]
    slow, fast = delays[last], delays[last + 1]
    return float(low + (slow - limit) * (high - low) / (slow - fast))


def agreement(arc: str, crossing_at: float, setup: float) -> checks.Verdict:
    """The curve's 10 percent point against the push-out search's setup."""
    error = abs(crossing_at - setup)
    return checks.Verdict("offset curve", arc, error <= AGREEMENT,
                          f"10 percent point {crossing_at / PS:.3f} ps on the curve, "
                          f"{setup / PS:.3f} ps by push-out, {error / PS:.3f} ps apart against "
                          f"{AGREEMENT / PS:g} ps")


# setup-hold trade-off

def setup_values(pass_fail: float) -> list[float]:
    """Setups from the pass-fail setup to 2 ns, the first steps smallest."""
    span = REFERENCE - pass_fail
    if not FIRST_STEP < span:
        raise ValueError(f"pass-fail setup {pass_fail / PS:.2f} ps leaves no setups below 2 ns")
    values = [pass_fail] + [pass_fail + float(distance)
                            for distance in np.geomspace(FIRST_STEP, span, SETUPS - 1)]
    values[-1] = REFERENCE
    return values


def shortest_hold(setup: Search, header, setup_offset: float) -> float:
    """Hold of the narrowest D pulse whose return ramp starts after its setup ramp ends."""
    data = setup.edges[setup.kind.pin][-1]
    back = direction(1 - data.level)
    return (-setup_offset - crossing(header, setup.edge, data.ramp) + data.ramp
            + crossing(header, back, data.ramp) + PULSE_GAP)


def tradeoff_search(setup: Search, header, setup_offset: float) -> Search:
    """A hold search with D's edge held at setup_offset ahead of the clock.

    D moves to the captured value setup_offset ahead of the clock edge and back at the hold
    offset after it, which the vector at moves. The lead is the setup search's own at this
    setup.
    """
    data = setup.edges[setup.kind.pin][-1]
    edges = {pin: list(items) for pin, items in setup.edges.items()}
    edges[setup.kind.pin][-1] = replace(data, start=data.start - setup_offset, moving=False)
    back = direction(1 - data.level)
    edges[setup.kind.pin].append(Edge(setup.ready - crossing(header, back, data.ramp), data.ramp,
                                      1 - data.level, late=True, moving=True))
    lead = lead_at(setup, setup_offset)
    fail_end = max(BRACKET[0], shortest_hold(setup, header, setup_offset))
    search = replace(setup, kind=replace(HOLD, pin=setup.kind.pin,
                                         related_pin=setup.kind.related_pin),
                     edge=back, edges=edges, sign=1, bracket=(fail_end, BRACKET[1]), lead=lead,
                     reference_lead=lead)
    for offset in (*search.bracket, REFERENCE):
        constraints.pwl_points(search, offset, lead)
    return search


def tradeoff_body(sweep: Sweep, setups: list[float], beyond: list[bool]
                  ) -> tuple[str, list[str]]:
    """Control lines of the hold searches at each setup.

    D moves to the value to be captured at the setup ahead of the clock edge and back at
    the hold after it. The pass-fail hold is the earliest return at which Q still keeps the
    captured value at the end of the window, and exists at every setup from the pass-fail
    setup on. The 10 percent hold is the earliest return at which clock to Q stays within
    the push-out of the reference with 2 ns of setup and 2 ns of hold. It is searched only
    where beyond is set, at setups past the written 10 percent setup, because at or below
    that setup no hold meets the limit.
    """
    setup, bench = sweep.setup, sweep.bench
    header, vdd, output = bench.header, bench.vdd, bench.kind.output
    prefix = f"t{sweep.edge[0]}"
    bisect = template("bisect.ctl")

    # one reference at 2 ns of setup and of hold for every push-out
    reference = tradeoff_search(setup, header, REFERENCE)
    lines = [f"* {prefix}: hold against setup, D {sweep.edge} then {reference.edge}",
             "let po_limit = 1", f"let po_window = {number(full_window(reference))}",
             f"let at = {number(REFERENCE)}", f"let lead = {number(reference.lead)}",
             run_block(reference, "push_out", output, header, vdd),
             "if stored eq 0",
             f"  echo uvtau: error: {reference.name}: the reference at 2 ns of setup and hold "
             f"does not store",
             "end", f"let {prefix}_reference = delay", f"print {prefix}_reference",
             *push_out_window(sweep.percent)]
    expect = [f"{prefix}_reference"]

    for number_of, (setup_offset, push_out) in enumerate(zip(setups, beyond)):
        search = tradeoff_search(setup, header, setup_offset)
        fail_end, pass_end = search.bracket
        failed = (f"echo uvtau: error: {search.name} at setup {setup_offset / PS:.3f} ps: the "
                  f"bracket from {fail_end / NS:g} to {pass_end / NS:g} ns")
        methods = [("pass_fail", "stored")] + ([("push_out", "pushed")] if push_out else [])
        lines += [f"* {prefix}_{number_of}: setup {number(setup_offset)}",
                  f"let lead = {number(search.lead)}"]
        for method, flag in methods:
            run = run_block(search, method, output, header, vdd)
            name = f"{prefix}_{number_of}_{method}"
            for end, offset in (("pass", pass_end), ("fail", fail_end)):
                lines += [f"let at = {number(offset)}", run, f"let {end}_flag = {flag}"]
            lines += ["if pass_flag eq 0 or fail_flag ne 0",
                      f"  {failed} does not change the {method} verdict", "end",
                      bisect.substitute(fail_end=number(fail_end), pass_end=number(pass_end),
                                        halvings=HALVINGS[method], run=run, flag=flag,
                                        name=name).rstrip()]
            expect.append(name)
    return "\n".join(lines), expect


def tradeoff_transients(beyond: list[bool]) -> int:
    """Transients of a trade-off deck: the reference, and each search's ends and halvings."""
    return 1 + sum(2 + HALVINGS["pass_fail"] + (2 + HALVINGS["push_out"]) * exists
                   for exists in beyond)


def tradeoff_deck(sweep: Sweep, setups: list[float], beyond: list[bool]) -> ngspice.Deck:
    body, expect = tradeoff_body(sweep, setups, beyond)
    reference = tradeoff_search(sweep.setup, sweep.bench.header, REFERENCE)
    return constraints.deck(sweep.bench, reference, body, expect, "setup-hold trade-off")


def read_tradeoff(sweep: Sweep, figures: dict[str, float], setups: list[float],
                  beyond: list[bool]) -> tuple[list[float], list[float | None]]:
    prefix = f"t{sweep.edge[0]}"
    checks.time(f"{prefix}_reference", value(figures, f"{prefix}_reference"))
    pass_fail, push_out = [], []
    for number_of, exists in enumerate(beyond):
        figure = value(figures, f"{prefix}_{number_of}_pass_fail")
        if not math.isfinite(figure):
            raise ValueError(f"{sweep.cell} {prefix}_{number_of}_pass_fail is {figure}")
        pass_fail.append(figure)
        push_out.append(value(figures, f"{prefix}_{number_of}_push_out") if exists else None)
        if exists and not math.isfinite(push_out[-1]):
            raise ValueError(f"{sweep.cell} {prefix}_{number_of}_push_out is {push_out[-1]}")
    return pass_fail, push_out


# outputs

def picoseconds(seconds: float | None) -> str:
    """A time in ps for a CSV cell; None, where a figure does not exist, stays blank."""
    if seconds is None:
        return ""
    if not math.isfinite(seconds):
        raise ValueError(f"figure {seconds} is not finite")
    return f"{seconds / PS:.4f}"


def write_csv(path: Path, columns: list[str], rows: list[list[str]]) -> Path:
    if any(len(row) != len(columns) for row in rows):
        raise ValueError(f"{path}: a row does not have the {len(columns)} columns")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def curve_rows(edge: str, curve: Curve) -> list[list[str]]:
    return [[edge, picoseconds(offset), picoseconds(delay), f"{delay / curve.reference:.6f}"]
            for offset, delay in zip(curve.offsets, curve.delays)]


def tradeoff_rows(edge: str, hold_edge: str, tradeoff: Tradeoff) -> list[list[str]]:
    return [[edge, hold_edge, picoseconds(setup), picoseconds(pass_fail), picoseconds(push_out)]
            for setup, pass_fail, push_out in zip(tradeoff.setups, tradeoff.pass_fail,
                                                   tradeoff.push_out)]


def curve_columns(kind: Kind) -> list[str]:
    delay = delay_name(kind).replace(" ", "_").lower()
    return ["d_edge", "offset_ps", f"{delay}_ps", f"{delay}_over_reference"]


TRADEOFF_COLUMNS = ["setup_d_edge", "hold_d_edge", "setup_ps", "hold_pass_fail_ps",
                    "hold_10_percent_ps"]


def title(sweep: Sweep, what: str) -> str:
    search, bench = sweep.setup, sweep.bench
    return (f"{sweep.cell} {what}\n{bench.corner}, {bench.view} view, "
            f"{search.kind.related_pin} slew {search.clock_slew:g} ns, "
            f"D slew {search.data_slew:g} ns")


def offset_scale(axes, values) -> None:
    if min(values) > 0:
        axes.set_xscale("log")
    else:
        axes.set_xscale("symlog", linthresh=10)


COLOURS = {"rise": "tab:blue", "fall": "tab:red"}


def save(figure: Figure, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    FigureCanvasAgg(figure)
    figure.savefig(path, dpi=120)
    return path


def plot_curves(path: Path, cell_sweeps: list[Sweep], curves: list[Curve]) -> Path:
    figure = Figure(figsize=(7.5, 5), layout="constrained")
    axes = figure.add_subplot()
    delay = delay_name(cell_sweeps[0].bench.kind)
    clock = cell_sweeps[0].setup.kind.related_pin
    for sweep, curve in zip(cell_sweeps, curves):
        colour = COLOURS[sweep.edge]
        axes.plot(curve.offsets / PS, curve.delays / PS, ".-", color=colour,
                  label=f"D {sweep.edge}")
        axes.axhline(curve.reference * constraints.degrade(sweep.percent) / PS, color=colour,
                     linestyle=":", linewidth=0.8)
        axes.axvline(curve.ten_percent / PS, color=colour, linestyle="--", linewidth=0.8,
                     label=f"10 percent setup {curve.ten_percent / PS:.1f} ps")
        axes.axvline(curve.pass_fail / PS, color=colour, linestyle="-.", linewidth=0.8,
                     label=f"pass-fail setup {curve.pass_fail / PS:.1f} ps")
    offset_scale(axes, [offset for curve in curves for offset in curve.offsets / PS])
    axes.set_xlabel(f"D-to-{clock} offset (ps)")
    axes.set_ylabel(f"{delay} (ps)")
    axes.set_title(title(cell_sweeps[0], f"{delay} against D-to-{clock} offset"), fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


def plot_tradeoffs(path: Path, cell_sweeps: list[Sweep], tradeoffs: list[Tradeoff]) -> Path:
    figure = Figure(figsize=(7.5, 5), layout="constrained")
    axes = figure.add_subplot()
    for sweep, tradeoff in zip(cell_sweeps, tradeoffs):
        colour = COLOURS[sweep.edge]
        setups = np.array(tradeoff.setups) / PS
        axes.plot(setups, np.array(tradeoff.pass_fail) / PS, "o-", color=colour,
                  label=f"D {sweep.edge} then back, pass-fail")
        kept = [(setup, hold) for setup, hold in zip(setups, tradeoff.push_out)
                if hold is not None]
        if kept:
            axes.plot([setup for setup, _ in kept], [hold / PS for _, hold in kept], "s--",
                      color=colour, label=f"D {sweep.edge} then back, 10 percent push-out")
        axes.axvline(tradeoff.ten_percent / PS, color=colour, linestyle=":", linewidth=0.8,
                     label=f"10 percent setup {tradeoff.ten_percent / PS:.1f} ps")
    offset_scale(axes, [setup / PS for tradeoff in tradeoffs for setup in tradeoff.setups])
    clock = cell_sweeps[0].setup.kind.related_pin
    axes.set_xlabel(f"setup, D ahead of {clock} (ps)")
    axes.set_ylabel(f"hold, D back after {clock} (ps)")
    axes.set_title(title(cell_sweeps[0], "setup-hold trade-off"), fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


# a run's sweeps

def sweeps_of(bench: Bench, kit_liberty: Path) -> list[Sweep]:
    return [Sweep(bench.cell, bench, search, percent)
            for search, percent in setup_searches(bench, kit_liberty)]


def sweep_cells(cfg: kit.Config, benches: list[Bench], corner: str, folder: Path,
                jobs: int | None = None, root: Path = Path("build/runs"),
                searched_by_run: dict[str, dict[str, float]] | None = None) -> list[Path]:
    """Both sweeps of every flip-flop, and the clock-to-Q curve of every latch, with their
    CSV files and plots under folder. Returns the files written.

    A setup search that the run's own row deck made, as the first point of its row, is
    taken from searched_by_run (figures by cell); any other is searched here.
    """
    every = [sweep for bench in benches
             for sweep in sweeps_of(bench, cfg.liberty_path(library_of(bench.cell), corner))]
    found: list[dict[str, float] | None] = []
    to_search = []
    for sweep in every:
        figures = (searched_by_run or {}).get(sweep.cell, {})
        prefix = constraints.figure_prefix(sweep.setup)
        names = [f"{prefix}_{name}" for name in ("reference", "push_out", "pass_fail")]
        if all(name in figures for name in names):
            found.append({name: figures[name] for name in names})
        else:
            found.append(None)
            to_search.append(len(found) - 1)
    failed_searches: dict[int, str] = {}
    searched_here = ngspice.run_all([constraints.search_deck(every[index].bench,
                                                             every[index].setup, True,
                                                             every[index].percent)
                                     for index in to_search], jobs, root,
                                    failed=failed_searches)
    failed: dict[int, str] = {}
    for number, index in enumerate(to_search):
        found[index] = searched_here[number]
        if number in failed_searches:
            failed[index] = failed_searches[number]

    # a sweep whose setup search did not run is not swept, and says so
    for index, message in sorted(failed.items()):
        print(f"sweeps MISS: {every[index].cell} D {every[index].edge} is not swept, since its "
              f"setup search did not run: {message}")
    every = [sweep for index, sweep in enumerate(every) if index not in failed]
    found = [figures for index, figures in enumerate(found) if index not in failed]

    # both sweeps of every cell and edge, from the search's figures
    planned = []
    decks_to_run = []
    for sweep, figures in zip(every, found):
        pass_fail, ten_percent, _ = searched(sweep, figures)
        offsets = curve_offsets(pass_fail, ten_percent)
        decks_to_run.append(curve_deck(sweep, offsets))
        setups = beyond = None
        if sweep.flip_flop:
            setups = setup_values(pass_fail)
            beyond = [setup > ten_percent for setup in setups]
            decks_to_run.append(tradeoff_deck(sweep, setups, beyond))
        planned.append((sweep, pass_fail, ten_percent, offsets, setups, beyond))
        count = len(offsets) + (tradeoff_transients(beyond) if beyond else 0)
        print(f"sweeps of {sweep.cell} D {sweep.edge}: {count} transients")
    results = iter(ngspice.run_all(decks_to_run, jobs, root))

    by_cell: dict[str, list] = {}
    for sweep, pass_fail, ten_percent, offsets, setups, beyond in planned:
        figures = next(results)
        offsets_read, delays = read_curve(sweep, figures, offsets)
        curve = Curve(offsets_read, delays, delays[0], pass_fail, ten_percent,
                      ten_percent_point(offsets_read, delays, delays[0], sweep.percent))
        print(agreement(f"{sweep.cell} {sweep.setup.name}", curve.crossing, ten_percent))
        tradeoff = None
        if sweep.flip_flop:
            holds, pushed = read_tradeoff(sweep, next(results), setups, beyond)
            tradeoff = Tradeoff(setups, holds, pushed, ten_percent)
        by_cell.setdefault(sweep.cell, []).append((sweep, curve, tradeoff))

    paths = []
    for cell, made in by_cell.items():
        bench = made[0][0].bench
        stem = f"{cell}_{bench.view}_{bench.corner}"
        cell_sweeps = [sweep for sweep, _, _ in made]
        curves = [curve for _, curve, _ in made]
        rows = [row for sweep, curve, _ in made for row in curve_rows(sweep.edge, curve)]
        paths.append(write_csv(folder / f"clock_to_q_{stem}.csv",
                               curve_columns(made[0][0].bench.kind), rows))
        paths.append(plot_curves(folder / f"clock_to_q_{stem}.png", cell_sweeps, curves))
        if not cell_sweeps[0].flip_flop:
            continue
        tradeoffs = [tradeoff for _, _, tradeoff in made]
        rows = [row for sweep, _, tradeoff in made
                for row in tradeoff_rows(sweep.edge, direction(1 - sweep.setup.expect),
                                         tradeoff)]
        paths.append(write_csv(folder / f"tradeoff_{stem}.csv", TRADEOFF_COLUMNS, rows))
        paths.append(plot_tradeoffs(folder / f"tradeoff_{stem}.png", cell_sweeps, tradeoffs))
    return paths
