import os
import re
import time
from collections.abc import Collection
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import checks, constraints, decks, delays, kit, liberty, ngspice, pulses, sweeps, unseen
from .cellmodel import Arc, Cell, Constraint, Header, Pin
from .cells import Kind, kind, library_of
from .models import write_model_include

BUILD = Path("build")
RUN_WRITER = "`uvtau run`"
RELEASE_WRITER = "`make release` (`uvtau run --release`)"


@dataclass
class Job:
    cell: str
    library: str
    kind: Kind
    header: Header
    plans: list[delays.ArcPlan]
    sources: dict[str, tuple[str, int]]
    deck: ngspice.Deck
    area: float
    centres: list[delays.ArcPlan]
    unseen_deck: ngspice.Deck
    bench: constraints.Bench
    tables: list[constraints.Plan]
    searches: dict[str, list[constraints.Search]]
    centre_searches: dict[str, list[constraints.Search]]
    pulse_plans: list[pulses.Plan] = field(default_factory=list)
    pulse_searches: dict[str, list[pulses.Pulse]] = field(default_factory=dict)
    pulse_centres: dict[str, list[pulses.Pulse]] = field(default_factory=dict)


VIEWS = ("plain", "extracted")


def netlist_file(cfg: kit.Config, library: str, cell: str, view: str) -> tuple[Path, list[str]]:
    """The netlist that a view's decks include, with the ports in its own order.

    The plain view is the kit's netlist, written under build/netlists; the extracted view is
    the one that `signoff extract` wrote under build/extracted, included as it is.
    """
    if view not in VIEWS:
        raise kit.KitError(f"no view {view}: the views are {', '.join(VIEWS)}")
    if view == "extracted":
        path = kit.extracted_path(cfg.cell_name(library, cell))
        if not path.is_file():
            raise kit.KitError(f"{path}: no extracted netlist; `uvtau netlists` writes it "
                               f"with `signoff extract`")
        return path, kit.extracted_subckt(path, cfg.cell_name(library, cell)).ports
    circuit = kit.subckt(cfg, library, cell)
    folder = BUILD / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{circuit.name}.sp"
    if not path.is_file() or path.read_text() != circuit.text:
        path.write_text(circuit.text)
    return path, circuit.ports


def added_points(cfg: kit.Config, key: tuple[str, str, str, str], index_1: list[float],
                 index_2: list[float], view: str = "plain") -> tuple[list[float], list[float]]:
    """The kit's index with the points that uvtau.toml adds for the unseen-point check.

    An entry is keyed by cell, pin, related pin and timing type, since setup and clock to Q
    share the related pin CLK while their indices mean different things. An entry with a
    view serves that view alone, and one without serves both.
    """
    fields = ("cell", "pin", "related_pin", "timing_type")
    for entry in cfg.raw.get("index_points", []):
        missing = [name for name in fields if name not in entry]
        if missing:
            raise kit.KitError(f"index_points entry {entry} lacks {', '.join(missing)}")
        if entry.get("view", view) not in VIEWS:
            raise kit.KitError(f"index_points entry {entry} names no view of {', '.join(VIEWS)}")
        if tuple(entry[name] for name in fields) != key or entry.get("view", view) != view:
            continue
        label = " ".join(key)
        for name, index in (("index_1", index_1), ("index_2", index_2)):
            values = entry.get(name, [])
            if values and not index:
                raise kit.KitError(f"index_points {label}: the table has no {name}")
            if not isinstance(values, list) or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool)
                    for value in values):
                raise kit.KitError(f"index_points {label}: {name} is not a list of numbers")
            if len(set(values)) != len(values):
                raise kit.KitError(f"index_points {label}: {name} repeats a point")
            for value in values:
                if not index[0] < value < index[-1]:
                    raise kit.KitError(f"index_points {label}: {name} point {value} lies "
                                       f"outside the kit's index")
                if value in index:
                    raise kit.KitError(f"index_points {label}: {value} is already in {name}")
        index_1 = sorted(index_1 + list(entry.get("index_1", [])))
        index_2 = sorted(index_2 + list(entry.get("index_2", [])))
    return index_1, index_2


def cell_of(cfg: kit.Config, cell: str):
    """The library and kind of a cell name, or a KitError that names it."""
    try:
        library, cell_kind = library_of(cell), kind(cell)
    except KeyError as error:
        raise kit.KitError(f"cell {cell}: {error.args[0]}") from None
    if library not in cfg.libraries:
        raise kit.KitError(f"cell {cell}: no library {library} in {cfg.path}")
    if cell_kind.base not in cfg.base_names:
        raise kit.KitError(f"cell {cell}: {cell_kind.base} is not among the cells of {cfg.path}")
    return library, cell_kind


def plan_cell(cfg: kit.Config, cell: str, corner: str, view: str, models,
              pass_fail: str = "first", unsearched: frozenset[str] = frozenset()) -> Job:
    library, cell_kind = cell_of(cfg, cell)
    settings = cfg.corner(corner)
    header = kit.read_header(cfg.header_liberty_path(library, corner))
    # one ramp a pin serves both its edges
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if getattr(header, f"{name}_rise") != getattr(header, f"{name}_fall"):
            raise kit.KitError(f"{header.source}: {name}_rise and _fall differ, which the "
                               f"decks do not support")
    kit_liberty = cfg.liberty_path(library, corner)
    netlist, ports = netlist_file(cfg, library, cell, view)

    plans = []
    for number, arc in enumerate(cell_kind.arcs):
        slews, loads = kit.kit_index(kit_liberty, cell, cell_kind.output, arc.related_pin,
                                     arc.timing_type)
        slews, loads = added_points(cfg, (cell, cell_kind.output, arc.related_pin,
                                          arc.timing_type), slews, loads, view)
        plans.append(delays.ArcPlan(arc, f"a{number}", slews, loads))
    sharp = min(plan.slews[0] for plan in plans)
    points, sources = delays.plan_points(cell_kind, plans, header, sharp)
    text, expect = decks.render(cell, corner, view, cell_kind, header, points, ports,
                                models.path, netlist, settings["vdd"], settings["temp"])
    deck = ngspice.Deck(f"nominal {cell} {corner} {view}", text, expect, includes=[netlist],
                        model_files=models.hash_text())

    # fresh runs at the centre of every table cell, for the unseen-point check
    centres = [delays.ArcPlan(plan.kind, f"u{number}", unseen.centres(plan.slews),
                              unseen.centres(plan.loads))
               for number, plan in enumerate(plans)]
    points = delays.grid_points(cell_kind, centres, header, sharp)
    text, expect = decks.render(cell, corner, view, cell_kind, header, points, ports,
                                models.path, netlist, settings["vdd"], settings["temp"],
                                "unseen-point delay and transition")
    unseen_deck = ngspice.Deck(f"unseen {cell} {corner} {view}", text, expect,
                               includes=[netlist], model_files=models.hash_text())

    # constraint searches load Q with the smallest load of the first delay table
    bench = constraints.Bench(cell, corner, view, cell_kind, header, ports, models, netlist,
                              settings["vdd"], settings["temp"], plans[0].loads[0] * decks.PF,
                              sharp)
    tables = [plan for plan in constraint_plans(cfg, cell, cell_kind, kit_liberty, pass_fail,
                                                view)
              if plan.kind.timing_type not in unsearched]
    searches = {plan.label: constraints.grid_searches(plan, bench) for plan in tables}
    centre_searches = {plan.label: constraints.centre_searches(plan, bench) for plan in tables}

    pulse_tables = []
    if pulses.TIMING_TYPE not in unsearched:
        pulse_tables = pulse_plans(cfg, cell, cell_kind, kit_liberty, pass_fail, view)

    area = kit.cell_area(cfg.lef_path(library), cell)
    return Job(cell, library, cell_kind, header, plans, sources, deck, area, centres, unseen_deck,
               bench, tables, searches, centre_searches, pulse_tables,
               {plan.label: pulses.grid_pulses(plan, bench) for plan in pulse_tables},
               {plan.label: pulses.centre_pulses(plan, bench) for plan in pulse_tables})


def constraint_plans(cfg: kit.Config, cell: str, cell_kind, kit_liberty: Path, pass_fail: str,
                     view: str = "plain") -> list[constraints.Plan]:
    """Each constraint on the kit's index, with pass-fail at the first point or at all."""
    if pass_fail not in ("first", "all"):
        raise kit.KitError(f"pass-fail points {pass_fail!r} are neither first nor all")
    plans = []
    for number, kind_of in enumerate(cell_kind.constraints):
        key = (cell, kind_of.pin, kind_of.related_pin, kind_of.timing_type)
        index_1, index_2 = kit.kit_constraint_index(kit_liberty, *key)
        index_1, index_2 = added_points(cfg, key, index_1, index_2, view)
        percent = kit.kit_degrade_pct(kit_liberty, *key)
        points = {(row, column) for row in range(len(index_1)) for column in range(len(index_2))}
        plans.append(constraints.Plan(kind_of, f"c{number}", index_1, index_2, percent,
                                      {(0, 0)} if pass_fail == "first" else points))
    return plans


def pulse_plans(cfg: kit.Config, cell: str, cell_kind, kit_liberty: Path, pass_fail: str,
                view: str = "plain") -> list[pulses.Plan]:
    """Each pulse-width table on the kit's index of the pin's own transition."""
    if pass_fail not in ("first", "all"):
        raise kit.KitError(f"pass-fail points {pass_fail!r} are neither first nor all")
    plans = []
    for number, kind_of in enumerate(cell_kind.pulses):
        key = (cell, kind_of.pin, kind_of.pin, pulses.TIMING_TYPE)
        index, index_2 = kit.kit_constraint_index(kit_liberty, *key)
        if index_2:
            raise kit.KitError(f"{kit_liberty}: {' '.join(key)} has a second index")
        index, _ = added_points(cfg, key, index, [], view)
        percent = kit.kit_degrade_pct(kit_liberty, *key, default=10)
        every = pass_fail == "all" or kind_of.method == "pass_fail"
        rows = set(range(len(index))) if every else {0}
        plans.append(pulses.Plan(kind_of, f"p{number}", index, percent, rows))
    return plans


def search_decks(job: Job) -> list[tuple[list, ngspice.Deck]]:
    """A deck for every row of every constraint and pulse-width table, with its searches."""
    made = []
    for plan in job.tables:
        for row in constraints.rows_of(job.searches[plan.label]):
            made.append((row, constraints.row_deck(job.bench, row, plan.pass_fail,
                                                   plan.percent)))
    for plan in job.pulse_plans:
        for row in pulses.rows_of(job.pulse_searches[plan.label]):
            made.append((row, pulses.row_deck(job.bench, row, plan.pass_fail, plan.percent)))
    return made


def unseen_decks(job: Job, plan, model: Constraint, percent: float, picoseconds: float
                 ) -> list[tuple[list, ngspice.Deck]]:
    """A deck for every row of a table's unseen searches, each point in its own window about
    the written table."""
    if isinstance(plan, pulses.Plan):
        centres = job.pulse_centres[plan.label]
        windows = pulses.windows(plan, centres, model, percent, picoseconds)
        return [(row, pulses.row_deck(job.bench, row, set(), plan.percent, windows))
                for row in pulses.rows_of(centres)]
    centres = job.centre_searches[plan.label]
    windows = constraints.windows(plan, centres, model, percent, picoseconds)
    return [(row, constraints.row_deck(job.bench, row, set(), plan.percent, windows))
            for row in constraints.rows_of(centres)]


def cell_model(job: Job, figures: dict[str, float], vdd: float, arcs: list[Arc]) -> Cell:
    pins: list[Pin] = delays.pin_capacitances(job.kind, job.sources, figures, vdd)
    pins.append(Pin(job.kind.output, "output", function=job.kind.function))
    return Cell(name=job.cell, area=job.area, pins=pins, group=job.kind.group,
                group_names=job.kind.group_names,
                group_attributes=dict(job.kind.group_attributes), arcs=arcs)


def check_unseen(job: Job, arcs: list[Arc], fresh: dict[str, float], percent: float,
                 picoseconds: float) -> list[tuple[Arc, unseen.Result]]:
    """Each arc with its worst unseen point."""
    judged = []
    for arc, plan in zip(arcs, job.centres):
        fresh_arc = delays.arc_tables(plan, job.kind.output, fresh, job.header)
        label = f"{job.cell} {arc.related_pin} to {arc.pin}"
        results = unseen.compare(label, arc, fresh_arc)
        judged.append((arc, unseen.worst(results, percent, picoseconds)))
    return judged


def judged_unseen(result: unseen.Result, where: str, percent: float, picoseconds: float,
                  misses: list[str]) -> bool:
    """Prints an unseen-point result and notes its miss; whether it passed."""
    passed = unseen.passes(result, percent, picoseconds)
    larger = "more than " if result.beyond else ""
    beyond = ", outside its unseen search's bracket" if result.beyond else ""
    print(f"unseen points {'pass' if passed else 'MISS'}: {result.arc} {result.table} worst "
          f"{larger}{result.error * 1e3:.2f} ps ({larger}{result.error_pct:.2f} %) at "
          f"{where}{beyond}")
    if not passed:
        misses.append(f"{result.arc} {result.table} {larger}{result.error * 1e3:.2f} ps "
                      f"({larger}{result.error_pct:.2f} %) between points{beyond}")
    return passed


def library_path(library: str, view: str, corner: str, folder: str = "lib") -> Path:
    return BUILD / folder / library / view / f"{corner}.lib"


def constraint_label(cell: str, kind_of) -> str:
    return f"{cell} {kind_of.pin} {kind_of.timing_type} against {kind_of.related_pin}"


def check_constraint_unseen(job: Job, plan: constraints.Plan, model: Constraint,
                            figures: dict[str, float], percent: float, picoseconds: float
                            ) -> unseen.Result:
    """The worst centre of the plan's tables against a fresh bisection there."""
    tables, outside = constraints.centre_tables(plan, job.centre_searches[plan.label], figures,
                                                constraints.centre_shape(plan))
    fresh = Constraint(plan.kind.pin, plan.kind.related_pin, plan.kind.timing_type,
                       unseen.centres(plan.index_1), unseen.centres(plan.index_2), **tables)
    results = unseen.compare(constraint_label(job.cell, plan.kind), model, fresh,
                             liberty.CONSTRAINT_TABLES, outside)
    return unseen.worst(results, percent, picoseconds)


def check_decks(job: Job, plan: constraints.Plan, model: Constraint, figures: dict[str, float]
                ) -> list[tuple[list[constraints.Search], ngspice.Deck]]:
    """A deck for each row of the table: every point at its written value, and either side
    of its pass-fail value."""
    made = []
    for row in constraints.rows_of(job.searches[plan.label]):
        points = []
        for search in row:
            table = getattr(model, constraints.table_name(search.edge))
            at = constraints.written(float(table[search.row, search.column]) * decks.NS)
            pass_fail_at = None
            if (search.row, search.column) in plan.pass_fail:
                pass_fail_at = constraints.value(
                    figures, f"{constraints.figure_prefix(search)}_pass_fail")
            points.append((search, at, pass_fail_at))
        made.append((row, constraints.check_row_deck(job.bench, points, plan.percent)))
    return made


def deciding(plan: constraints.Plan, search: constraints.Search, model: Constraint,
             figures: dict[str, float]) -> bool:
    """Whether a search's own value is the written one, which is the larger over a select
    pin's two stored levels and over the starting histories."""
    table = getattr(model, constraints.table_name(search.edge))
    own = constraints.value(figures, f"{constraints.figure_prefix(search)}_{plan.kind.method}")
    return constraints.written(own) == constraints.written(
        float(table[search.row, search.column]) * decks.NS)


def pulse_label(cell: str, kind_of: pulses.PulseKind) -> str:
    return f"{cell} {kind_of.pin} {pulses.TIMING_TYPE}"


def pulse_tables(job: Job, plan: pulses.Plan, figures: dict[str, float]
                 ) -> tuple[Constraint, dict[str, np.ndarray]]:
    """A pin's written pulse widths, and the measured 10 percent widths beneath them."""
    measured = pulses.measured_tables(plan, job.pulse_searches[plan.label], figures,
                                      len(plan.index), plan.kind.method)
    return pulses.pulse_model(plan, plan.index, pulses.floored(job.header, plan.index,
                                                                 measured)), measured


def check_pulse_floor(job: Job, plan: pulses.Plan, model: Constraint,
                      measured: dict[str, np.ndarray]) -> list[checks.Verdict]:
    verdicts = []
    for name, table in measured.items():
        for row, slew in enumerate(plan.index):
            arc = f"{pulse_label(job.cell, plan.kind)} {name} at {slew:g} ns"
            verdicts.append(checks.pulse_floor(arc, table[row] * decks.NS,
                                               pulses.floor(job.header, slew) * decks.NS,
                                               getattr(model, name)[row] * decks.NS))
    return verdicts


def check_pulse_unseen(job: Job, plan: pulses.Plan, model: Constraint,
                       figures: dict[str, float], percent: float, picoseconds: float
                       ) -> unseen.Result:
    """The worst centre of a pin's written pulse widths against a fresh search there."""
    fresh, outside = pulses.centre_tables(plan, job.header, job.pulse_centres[plan.label],
                                          figures)
    return pulses.check_unseen(pulse_label(job.cell, plan.kind), plan, model, fresh, percent,
                               picoseconds, outside)


def pulse_check_decks(job: Job, plan: pulses.Plan, figures: dict[str, float]
                      ) -> list[tuple[list[pulses.Checked], ngspice.Deck]]:
    """Decks at every point's measured 10 percent width, and either side of its pass-fail
    width, each on the stored value that needs the longer pulse, one deck a row of one pin,
    edge and stored value."""
    searched = job.pulse_searches[plan.label]
    chosen = pulses.widest(searched, figures)
    passing = pulses.widest([pulse for pulse in searched if pulse.row in plan.pass_fail],
                            figures, "pass_fail")
    checked = []
    if plan.kind.method == "pass_fail":
        for pulse in passing.values():
            pass_fail_at = constraints.value(figures, f"{pulses.figure_prefix(pulse)}_pass_fail")
            checked.append((pulses.Checked(pulse, False, True), None, pass_fail_at))
    else:
        for key, pulse in chosen.items():
            at = constraints.written(constraints.value(
                figures, f"{pulses.figure_prefix(pulse)}_push_out"))
            other = passing.get(key)
            both = other is pulse
            pass_fail_at = None
            if both:
                pass_fail_at = constraints.value(figures,
                                                 f"{pulses.figure_prefix(pulse)}_pass_fail")
            checked.append((pulses.Checked(pulse, True, both), at, pass_fail_at))
            if other is not None and not both:
                pass_fail_at = constraints.value(figures,
                                                 f"{pulses.figure_prefix(other)}_pass_fail")
                checked.append((pulses.Checked(other, False, True), None, pass_fail_at))

    # the checks of one pin, edge and stored value share a deck, in order along the slew
    rows: dict[tuple, list] = {}
    for item in checked:
        rows.setdefault(pulses.row_key(item[0].pulse), []).append(item)
    made = []
    for items in rows.values():
        items.sort(key=lambda item: item[0].pulse.slew)
        made.append(([item for item, _, _ in items], pulses.check_row_deck(
            job.bench, [(item.pulse, at, pass_fail_at) for item, at, pass_fail_at in items],
            plan.percent)))
    return made


def timing_type(plan) -> str:
    return pulses.TIMING_TYPE if isinstance(plan, pulses.Plan) else plan.kind.timing_type


def judge(job: Job, plan: constraints.Plan, search: constraints.Search,
          figures: dict[str, float], percent: float, decides: bool = True
          ) -> list[checks.Verdict]:
    if isinstance(plan, pulses.Plan):
        return pulses.judge(f"{job.cell} {search.pulse.name}", search, figures, percent)
    prefix = constraints.figure_prefix(search)
    arc = f"{job.cell} {search.name}"

    def figure(name: str) -> float:
        return constraints.value(figures, f"{prefix}_{name}")

    if plan.kind.method == "push_out":
        check = checks.push_out if decides else checks.push_out_margin
        verdicts = [check(arc, figure("check_reference"), figure("check_delay"),
                          figure("check_stored"), percent)]
    elif decides:
        verdicts = [checks.glitch(arc, figure("safe_quiet"), figure("unsafe_quiet"))]
    else:
        verdicts = [checks.glitch_margin(arc, figure("safe_quiet"))]
    if (search.row, search.column) in plan.pass_fail:
        verdicts.append(checks.pass_fail(arc, figure("safe_stored"), figure("unsafe_stored")))
    return verdicts


def left_out(cfg: kit.Config, view: str = "plain", table: str = "leave_out"
             ) -> dict[tuple[str, str | None], str]:
    """Parts that uvtau.toml leaves out of one view's Liberty, by cell and timing type.

    Every entry names its view, since a part that misses the kit in one view may pass in
    the other. The [[leave_out]] entries serve every run, and those of [[run.leave_out]]
    (table "run.leave_out") the embedded default alone.
    """
    if view not in VIEWS:
        raise kit.KitError(f"no view {view}: the views are {', '.join(VIEWS)}")
    parts = {}
    entries = cfg.raw
    for key in table.split("."):
        entries = entries.get(key, []) if isinstance(entries, dict) else []
    if not isinstance(entries, list):
        raise kit.KitError(f"{cfg.path}: {table} must be a list of entries")
    for entry in entries:
        if (not isinstance(entry, dict) or not isinstance(entry.get("cell"), str)
                or not isinstance(entry.get("reason"), str) or not entry["reason"]
                or not isinstance(entry.get("timing_type", ""), str)):
            raise kit.KitError(f"{table} entry {entry} needs a cell and a reason, and a "
                               f"timing type if any, as strings")
        if entry.get("view") not in VIEWS:
            raise kit.KitError(f"{table} entry {entry} names no view of {', '.join(VIEWS)}")
        try:
            _, cell_kind = cell_of(cfg, entry["cell"])
        except kit.KitError as error:
            raise kit.KitError(f"{table}: {error}") from None
        timing_type = entry.get("timing_type")
        known = {constraint.timing_type for constraint in cell_kind.constraints}
        if cell_kind.pulses:
            known.add(pulses.TIMING_TYPE)
        if timing_type is not None and timing_type not in known:
            raise kit.KitError(f"{table} {entry['cell']}: the cell has no {timing_type}")
        if entry["view"] == view:
            parts[(entry["cell"], timing_type)] = entry["reason"]
    return parts


def check_index_points(cfg: kit.Config) -> None:
    """Every added point names an arc or constraint that its cell has."""
    for entry in cfg.raw.get("index_points", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
            raise kit.KitError(f"index_points entry {entry} names no cell")
        try:
            _, cell_kind = cell_of(cfg, entry["cell"])
        except kit.KitError as error:
            raise kit.KitError(f"index_points: {error}") from None
        keys = {(cell_kind.output, arc.related_pin, arc.timing_type) for arc in cell_kind.arcs}
        keys |= {(item.pin, item.related_pin, item.timing_type)
                 for item in cell_kind.constraints}
        keys |= {(item.pin, item.pin, pulses.TIMING_TYPE) for item in cell_kind.pulses}
        key = tuple(entry.get(name) for name in ("pin", "related_pin", "timing_type"))
        if key not in keys:
            raise kit.KitError(f"index_points {entry['cell']}: the cell has no "
                               f"{' '.join(map(str, key))}")


def kept_constraints(cell: str, models: list[Constraint],
                     leave_out: dict[tuple[str, str | None], str]) -> list[Constraint]:
    return [model for model in models if (cell, model.timing_type) not in leave_out]


def pass_fail_rows(job: Job, plan: constraints.Plan, model: Constraint,
                   figures: dict[str, float]) -> list[list[str]]:
    rows = []
    for search in job.searches[plan.label]:
        if (search.row, search.column) not in plan.pass_fail:
            continue
        prefix = constraints.figure_prefix(search)
        table = getattr(model, constraints.table_name(search.edge))
        storing = "" if search.stored is None else f" storing {search.stored}"
        rows.append([job.cell, plan.kind.pin, plan.kind.related_pin,
                     plan.kind.timing_type + storing
                     + constraints.history_phrase(search.history),
                     constraints.table_name(search.edge), f"{search.clock_slew:g}",
                     f"{search.data_slew:g}",
                     f"{constraints.value(figures, prefix + '_pass_fail') * 1e12:.1f}",
                     f"{table[search.row, search.column] * 1e3:.1f}", plan.kind.method])
    return rows


def write_pass_fail(path: Path, rows: list[list[str]], view: str, corner: str,
                    writer: str = RUN_WRITER, pulse_rows: list[list[str]] | None = None
                    ) -> Path:
    lines = ["# Pass-fail constraints", "",
             f"Constraints by pass-fail bisection beside the written values, {view} view, corner "
             f"{corner}. The pass-fail value is the last offset at which Q still takes the new "
             f"value by the end of the window (the last at which it keeps the old one, for hold "
             f"and removal). A part searched in more than one starting history has a row for "
             f"each, and the written value is the largest over them. Written by {writer}; do "
             f"not edit.", "",
             "| cell | pin | related pin | timing type | table | related slew (ns) | "
             "constrained slew (ns) | pass-fail (ps) | written (ps) | written by |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    if pulse_rows is not None:
        lines += ["", "## Minimum pulse width", "",
                  "Pulse widths by both methods beside the pin's full-swing ramp and the written "
                  "value, which is the larger of the 10 percent width and the ramp (of the "
                  "pass-fail width and the ramp for RESET_B and SET_B, whose delay to Q does not "
                  "grow as the pulse shrinks). The pass-fail "
                  "width is the last at which Q still takes and keeps the value, and the 10 percent "
                  "width the last at which its delay has grown by no more than "
                  "violation_delay_degrade_pct. Each is the longest over the two values that a "
                  "clock or gate pulse stores and over the starting histories, and stored names the "
                  "value and history of the 10 percent width. A dash "
                  "stands where pass-fail was not searched.", "",
                  "| cell | pin | table | slew (ns) | stored | pass-fail (ps) | 10 percent (ps) | "
                  "ramp (ps) | written (ps) | at the ramp |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        lines += ["| " + " | ".join(row) + " |" for row in pulse_rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse_rows(job: Job, plan: pulses.Plan, model: Constraint, measured: dict[str, np.ndarray],
               figures: dict[str, float]) -> list[list[str]]:
    searched = job.pulse_searches[plan.label]
    chosen = pulses.widest(searched, figures)
    passing = pulses.widest([pulse for pulse in searched if pulse.row in plan.pass_fail],
                            figures, "pass_fail")
    rows = []
    for (edge, row), pulse in sorted(chosen.items()):
        name = constraints.table_name(edge)
        slew = plan.index[row]
        ramp = pulses.floor(job.header, slew)
        written = getattr(model, name)[row]
        pass_fail = "-"
        if (edge, row) in passing:
            prefix = pulses.figure_prefix(passing[edge, row])
            pass_fail = f"{constraints.value(figures, prefix + '_pass_fail') * 1e12:.1f}"
        ten = constraints.value(figures, f"{pulses.figure_prefix(pulse)}_push_out")
        rows.append([job.cell, plan.kind.pin, name, f"{slew:g}",
                     f"{pulse.expect}{constraints.history_phrase(pulse.history)}", pass_fail,
                     f"{ten * 1e12:.1f}", f"{ramp * 1e3:.1f}",
                     f"{written * 1e3:.1f}", "yes" if ramp > measured[name][row] else "no"])
    return rows


def report_path(view: str, corner: str, folder: str = "reports") -> Path:
    return BUILD / folder / f"pass_fail_{view}_{corner}.md"


def part_of(searches: list) -> str:
    return (pulses.TIMING_TYPE if isinstance(searches[0], pulses.Pulse)
            else searches[0].kind.timing_type)


def broken_parts(planned: list[Job], searches: list[list[tuple[list, ngspice.Deck]]],
                 failed: dict[int, str], first: int) -> dict[tuple[str, str], str]:
    """The parts (cell and timing type) of which a search deck did not run, with the first
    message of each; the search decks follow the cells' own decks from index first on."""
    broken: dict[tuple[str, str], str] = {}
    position = first
    for job, made in zip(planned, searches):
        for row, _ in made:
            if position in failed:
                broken.setdefault((job.cell, part_of(row)), failed[position])
            position += 1
    unknown = [index for index in failed if index >= position]
    if unknown:
        raise ValueError(f"failed decks {unknown} lie past the {position} decks planned")
    return broken


def merged(results: list[dict[str, float]]) -> dict[str, float]:
    figures: dict[str, float] = {}
    for result in results:
        repeated = set(figures) & set(result)
        if repeated:
            raise ValueError(f"figures printed by two decks: {', '.join(sorted(repeated))}")
        figures.update(result)
    return figures


def left_out_constraints(cell: str, leave_out: dict[tuple[str, str | None], str]
                        ) -> frozenset[str]:
    """The constraints of a cell that are left out, which are therefore not searched."""
    if (cell, None) in leave_out:
        return frozenset([item.timing_type for item in kind(cell).constraints]
                         + [pulses.TIMING_TYPE] * bool(kind(cell).pulses))
    return frozenset(timing_type for name, timing_type in leave_out if name == cell)


def characterise(cfg: kit.Config, cells: list[str], corner: str, view: str,
                 jobs: int | None = None, pass_fail: str = "first",
                 leave_out: dict[tuple[str, str | None], str] | None = None,
                 probe: bool = False, release: bool = False, sweep: Collection[str] = ()
                 ) -> dict[str, Path]:
    """Simulate every cell and write one Liberty file a library. Returns the files written.

    A constraint left out is not searched, since it cannot enter the Liberty; a cell left
    out whole is still simulated for its delays and is not written. A probe writes every
    part, those whose own checks missed too, under build/probe, to be measured against the
    kit and never used. A release writes under build/release and names its cost. sweep names
    the cells whose clock-to-Q curve and setup-hold trade-off go beside the pass-fail report.
    """
    start = time.monotonic()
    settings = cfg.corner(corner)
    models = write_model_include(cfg.models_path, settings["process"],
                                 BUILD / "models" / f"{settings['process']}.spice")
    leave_out = left_out(cfg, view) if leave_out is None else leave_out
    planned = [plan_cell(cfg, cell, corner, view, models, pass_fail,
                         left_out_constraints(cell, leave_out)) for cell in cells]
    searches = [search_decks(job) for job in planned]
    decks_to_run = [deck for job in planned for deck in (job.deck, job.unseen_deck)]
    decks_to_run += [deck for made in searches for _, deck in made]
    reused = ngspice.cached(decks_to_run) if release else 0
    failed_decks: dict[int, str] = {}
    results = ngspice.run_all(decks_to_run, jobs, failed=failed_decks)
    percent = cfg.raw["limits"]["arc_error_pct"]
    picoseconds = cfg.raw["limits"]["arc_error_ps"]

    # a cell's own decks must run; a search deck that does not takes its part out
    whole = [message for index, message in failed_decks.items() if index < 2 * len(planned)]
    if whole:
        raise ngspice.RunError("; ".join(whole))
    misses = []
    broken = broken_parts(planned, searches, failed_decks, 2 * len(planned))
    for (cell, part), message in broken.items():
        print(f"search MISS: {cell} {part} is left out, since a deck of it did not run: "
              f"{message}")
        misses.append(f"{cell} {part}: a search deck did not run ({message})")

    # constraint tables from the searches; their unseen searches and their checks at the
    # written values follow in one second set of decks
    position = 2 * len(planned)
    search_figures = []
    for made in searches:
        search_figures.append(merged([result for result in results[position:position + len(made)]
                                      if result is not None]))
        position += len(made)
    tabled = []
    floor_failed = set()
    pulse_table = []
    check_runs = []
    unseen_runs = []
    for job, figures in zip(planned, search_figures):
        for plan in job.tables:
            if (job.cell, timing_type(plan)) in broken:
                continue
            model = constraints.constraint_model(plan, constraints.constraint_tables(
                plan, job.searches[plan.label], figures, constraints.grid_shape(plan)))
            tabled.append((job, plan, model))
            unseen_runs += [(job, plan, deck)
                            for _, deck in unseen_decks(job, plan, model, percent, picoseconds)]
            check_runs += [(job, plan, [(search, deciding(plan, search, model, figures))
                                        for search in row], deck)
                           for row, deck in check_decks(job, plan, model, figures)]

        # pulse widths, floored at the pin's full-swing ramp
        for plan in job.pulse_plans:
            if (job.cell, timing_type(plan)) in broken:
                continue
            model, measured = pulse_tables(job, plan, figures)
            for verdict in check_pulse_floor(job, plan, model, measured):
                if not verdict.passed:
                    print(verdict)
                    misses.append(str(verdict))
                    floor_failed.add((job.cell, timing_type(plan)))
            tabled.append((job, plan, model))
            unseen_runs += [(job, plan, deck)
                            for _, deck in unseen_decks(job, plan, model, percent, picoseconds)]
            check_runs += [(job, plan, [(item, True) for item in checked], deck)
                           for checked, deck in pulse_check_decks(job, plan, figures)]
            pulse_table.extend(pulse_rows(job, plan, model, measured, figures))
    second = [deck for *_, deck in unseen_runs] + [deck for *_, deck in check_runs]
    reused += ngspice.cached(second) if release else 0
    failed_second: dict[int, str] = {}
    done = ngspice.run_all(second, jobs, failed=failed_second)

    # unseen points of every table, from its own unseen decks
    unseen_figures: dict[tuple[str, str], list] = {}
    for number, (job, plan, _) in enumerate(unseen_runs):
        unseen_figures.setdefault((job.cell, plan.label), []).append(
            (done[number], failed_second.get(number)))
    candidates: dict[str, list] = {job.cell: [] for job in planned}
    for job, plan, model in tabled:
        found = unseen_figures.get((job.cell, plan.label), [])
        messages = [message for _, message in found if message is not None]
        if messages or not found:
            message = messages[0] if messages else "no unseen deck was made"
            print(f"unseen points MISS: {job.cell} {timing_type(plan)}: its unseen deck did not "
                  f"run: {message}")
            misses.append(f"{job.cell} {timing_type(plan)}: an unseen deck did not run")
            if not probe:
                continue
        else:
            figures = merged([figures for figures, _ in found])
            if isinstance(plan, pulses.Plan):
                result = check_pulse_unseen(job, plan, model, figures, percent, picoseconds)
                where = f"slew {result.slew:.4g} ns"
            else:
                result = check_constraint_unseen(job, plan, model, figures, percent,
                                                 picoseconds)
                where = (f"related slew {result.slew:.4g} ns, constrained slew "
                         f"{result.load:.4g} ns")
            if not judged_unseen(result, where, percent, picoseconds, misses) and not probe:
                continue
        candidates[job.cell].append((plan, model))

    # checks at the written values; a pulse width whose written value is not its floor
    # is left out as well
    failed = set(floor_failed)
    offset = len(unseen_runs)
    points = 0
    for number, ((job, plan, row, _), figures) in enumerate(zip(check_runs, done[offset:])):
        points += len(row)
        if figures is None:
            print(f"check MISS: {job.cell} {timing_type(plan)}: its check deck did not run: "
                  f"{failed_second[offset + number]}")
            misses.append(f"{job.cell} {timing_type(plan)}: a check deck did not run")
            failed.add((job.cell, timing_type(plan)))
            continue
        for search, decides in row:
            for verdict in judge(job, plan, search, figures, plan.percent, decides):
                if not verdict.passed:
                    print(verdict)
                    misses.append(str(verdict))
                    failed.add((job.cell, timing_type(plan)))
    print(f"constraint checks: {points} points simulated at their written values in "
          f"{len(check_runs)} decks, {len(failed)} constraints missed")

    by_library: dict[str, list[Cell]] = {}
    headers: dict[str, Header] = {}
    pass_fail_table = []
    for number, job in enumerate(planned):
        figures, fresh = results[2 * number], results[2 * number + 1]
        arcs = [delays.arc_tables(plan, job.kind.output, figures, job.header) for plan in job.plans]
        kept = []
        for arc, result in check_unseen(job, arcs, fresh, percent, picoseconds):
            where = f"slew {result.slew:.4g} ns, load {result.load:.4g} pF"
            if judged_unseen(result, where, percent, picoseconds, misses) or probe:
                kept.append(arc)
        model = cell_model(job, figures, settings["vdd"], kept)
        found = [constraint for plan, constraint in candidates[job.cell]
                 if probe or (job.cell, timing_type(plan)) not in failed]
        model.constraints = kept_constraints(job.cell, found, leave_out)
        for plan, constraint in candidates[job.cell]:
            if isinstance(plan, constraints.Plan):
                pass_fail_table += pass_fail_rows(job, plan, constraint, search_figures[number])
        headers[job.library] = job.header
        if (job.cell, None) in leave_out:
            continue
        by_library.setdefault(job.library, []).append(model)

    written = {}
    folder = "probe" if probe else "release" if release else "lib"
    cost = None
    if release:
        ran = [deck for index, deck in enumerate(decks_to_run) if index not in failed_decks]
        ran += [deck for number, deck in enumerate(second) if number not in failed_second]
        cost = run_cost(time.monotonic() - start, jobs or len(os.sched_getaffinity(0)),
                        ngspice.transients(ran), len(ran), reused)
    left = left_out_by_library(planned, by_library, leave_out, misses)
    for library, clauses in left.items():
        for clause in clauses:
            print(f"left out of the {view} {library} Liberty: {clause}")
    for library, models_of_library in by_library.items():
        path = library_path(library, view, corner, folder)
        liberty.write_library(headers[library], models_of_library, path,
                              first_comment(view, corner, probe, cost, left[library]))
        same_as_written(path, models_of_library)
        written[library] = path
    reports = "release/reports" if release else "probe" if probe else "reports"
    written["pass_fail"] = write_pass_fail(report_path(view, corner, reports), pass_fail_table,
                                           view, corner, RELEASE_WRITER if release else RUN_WRITER,
                                           pulse_table)
    for library, models_of_library in by_library.items():
        count, entries = pulses.at_floor(models_of_library, headers[library])
        print(f"pulse widths of {library}: {count} of {entries} written entries stand at the "
              f"full-swing ramp")
    if sweep:
        searched_by_run = {job.cell: figures for job, figures in zip(planned, search_figures)}
        for path in sweeps.sweep_cells(cfg, [job.bench for job in planned if job.cell in sweep],
                                       corner, BUILD / reports, jobs,
                                       searched_by_run=searched_by_run):
            print(f"wrote {path}")
    if misses and not probe:
        raise Miss(misses)
    return written


def run_cost(seconds: float, cores: int, transients: int, decks_run: int, reused: int) -> str:
    """The run's cost as the release Liberty's first comment gives it."""
    cached = f", {reused} of them taken from the cache of an earlier run" if reused else ""
    return (f"in {seconds:.0f} s of wall time on {cores} cores, {transients} transients as "
            f"counted in the ngspice logs of its {decks_run} decks (retries included{cached})")


def first_comment(view: str, corner: str, probe: bool = False, cost: str | None = None,
                  left: list[str] | None = None) -> str:
    """The Liberty file's first comment: what wrote it, a release's cost, and every part left
    out of it, one a line."""
    if probe:
        first = (f"probe of every part against the kit, written by `uvtau run --probe` "
                 f"({view} view, corner {corner}) with parts whose own checks missed; "
                 f"not for use")
    else:
        writer, cost = (RELEASE_WRITER, f" {cost}") if cost else (RUN_WRITER, "")
        first = (f"written by {writer} from its own ngspice runs ({view} view, corner "
                 f"{corner}){cost}; do not edit")
    if not left:
        return f"{first}.\n   No part of the cells in this file is left out."
    lines = [f"{first}.", "Left out of this file, and so neither timed nor checked by a tool "
                          "that reads it:"]
    return "\n   ".join(lines + [comment_text(clause) for clause in left])


def comment_text(text: str) -> str:
    """Text on one line that cannot end the comment holding it."""
    return " ".join(text.split()).replace("*/", "* /")


def left_out_by_library(planned: list[Job], by_library: dict[str, list[Cell]],
                        leave_out: dict[tuple[str, str | None], str], misses: list[str]
                        ) -> dict[str, list[str]]:
    """The parts that each library's file leaves out, a library with no cell to write too."""
    missed = missed_parts(planned, [model for models in by_library.values() for model in models],
                          misses)
    libraries = dict.fromkeys(job.library for job in planned)
    return {library: left_out_list([job.cell for job in planned if job.library == library],
                                   leave_out, missed) for library in libraries}


def left_out_list(cells: list[str], leave_out: dict[tuple[str, str | None], str],
                  missed: dict[tuple[str, str], str]) -> list[str]:
    """Every part of the cells that a file leaves out, as cell, part and reason: whole cells
    and timing types from [[leave_out]], then the parts that missed their own checks."""
    clauses = []
    for cell in cells:
        if (cell, None) in leave_out:
            clauses.append(f"{cell} (whole cell): {leave_out[cell, None]}")
            continue
        clauses += [f"{cell} {part}: {reason}" for (name, part), reason in leave_out.items()
                    if name == cell]
        clauses += [f"{cell} {part}: {reason}" for (name, part), reason in missed.items()
                    if name == cell]
    return clauses


# the misses that name a part, as characterise() and the checks word them
CHECK_MISS = re.compile(r"([\w -]+) check MISS: ")
UNSEEN_MISS = re.compile(r" (\w+) ((?:more than )?[\d.]+) ps \(((?:more than )?[\d.]+) %\) "
                         r"between points(, outside its unseen search's bracket)?$")


def missed_parts(planned: list[Job], written: list[Cell], misses: list[str]
                 ) -> dict[tuple[str, str], str]:
    """Each delay arc or constraint that a run planned and did not write, by cell and part,
    with the reasons of the misses that name it.

    A cell that is not written at all is left out whole and has no parts here. A part that
    no miss explains is an error.
    """
    by_name = {cell.name: cell for cell in written}
    missed = {}
    for job in planned:
        model = by_name.get(job.cell)
        if model is None:
            continue
        cell = re.escape(job.cell)
        arcs = {(arc.related_pin, arc.timing_type) for arc in model.arcs}
        for plan in job.plans:
            if (plan.kind.related_pin, plan.kind.timing_type) in arcs:
                continue
            part = f"{plan.kind.related_pin} to {job.kind.output}"
            reasons = named(misses, rf"{cell} {re.escape(part)} ")
            missed[job.cell, part] = reasons_of(job.cell, part, reasons)
        kept = {(item.pin, item.timing_type) for item in model.constraints}
        for plan in job.tables + job.pulse_plans:
            key = (plan.kind.pin, timing_type(plan))
            if key in kept:
                continue
            part = " ".join(key)
            kind_of = re.escape(key[1])
            reasons = (named(misses, rf"{cell} {re.escape(part)}(?=[\s:]|$)")
                       + named(misses, rf"{cell} {kind_of}:"))
            if not reasons:
                # a check that misses at its written value takes the timing type out on
                # every pin, so the other pins take their reason from it
                reasons = [f"a check of {key[1]} on another pin missed at its written value"
                           for miss in misses if CHECK_MISS.match(miss)
                           and re.search(rf"(?<!\S){cell} \S+ {kind_of}(?=[\s:]|$)", miss)][:1]
            missed[job.cell, part] = reasons_of(job.cell, part, reasons)
    return missed


def named(misses: list[str], pattern: str) -> list[str]:
    """The short reason of every miss whose text names a part, by pattern."""
    return [short_reason(miss) for miss in misses if re.search(rf"(?<!\S){pattern}", miss)]


def short_reason(miss: str) -> str:
    unseen = UNSEEN_MISS.search(miss)
    if unseen:
        return (f"unseen-point check missed ({unseen[1]} {unseen[2]} ps, {unseen[3]} percent "
                f"between points)")
    for deck in ("a search deck did not run", "an unseen deck did not run",
                 "a check deck did not run"):
        if deck in miss:
            return deck
    check = CHECK_MISS.match(miss)
    if check:
        return f"{check[1]} check missed at the written value"
    return miss


def reasons_of(cell: str, part: str, reasons: list[str]) -> str:
    if not reasons:
        raise ValueError(f"{cell} {part} was not written, and no miss of the run names it")
    return ", ".join(dict.fromkeys(reasons))


def same_as_written(path: Path, models: list[Cell]) -> None:
    """The constraint tables read back from the file are the ones that were checked."""
    read = {cell.name: cell for cell in liberty.read_library(path)}
    for model in models:
        back = {(item.pin, item.timing_type): item for item in read[model.name].constraints}
        for constraint in model.constraints:
            item = back.get((constraint.pin, constraint.timing_type))
            for name in ("rise_constraint", "fall_constraint"):
                table = getattr(constraint, name)
                if table is None:
                    continue
                if item is None or getattr(item, name) is None or not np.array_equal(
                        np.vectorize(lambda entry: float(liberty.number(entry)))(table),
                        getattr(item, name)):
                    raise ValueError(f"{path}: {model.name} {constraint.pin} "
                                     f"{constraint.timing_type} {name} reads back otherwise")


class Miss(RuntimeError):
    def __init__(self, misses: list[str]):
        self.misses = misses
        super().__init__("; ".join(misses))


def check_point(cfg: kit.Config, cell: str, corner: str, view: str, timing_type: str,
                edges: list[str] | None, row: int, column: int, jobs: int | None = None,
                pin: str | None = None) -> list[checks.Verdict]:
    """Search one point of one constraint by both methods and run its own checks there."""
    settings = cfg.corner(corner)
    models = write_model_include(cfg.models_path, settings["process"],
                                 BUILD / "models" / f"{settings['process']}.spice")
    job = plan_cell(cfg, cell, corner, view, models)
    if timing_type == pulses.TIMING_TYPE:
        return check_pulse_point(job, edges, row, column, jobs)
    plans = [plan for plan in job.tables if plan.kind.timing_type == timing_type
             and pin in (None, plan.kind.pin)]
    if not plans:
        raise kit.KitError(f"{cell} has no {timing_type} constraint"
                           + (f" on {pin}" if pin else ""))
    plan = plans[0]
    plan.pass_fail = {(row, column)}
    chosen = [search for search in job.searches[plan.label]
              if (search.row, search.column) == (row, column)
              and (edges is None or search.edge in edges)]
    if not chosen:
        raise kit.KitError(f"{cell} {timing_type} has no point {row} {column} "
                           f"on edges {edges}")
    found = ngspice.run_all([constraints.search_deck(job.bench, search, True, plan.percent)
                             for search in chosen], jobs)
    verdicts = []
    runs = []
    for search, figures in zip(chosen, found):
        prefix = constraints.figure_prefix(search)
        at = constraints.written(constraints.value(figures, f"{prefix}_{plan.kind.method}"))
        pass_fail_at = constraints.value(figures, f"{prefix}_pass_fail")
        runs.append((search, constraints.check_deck(job.bench, search, at, pass_fail_at,
                                                    plan.percent)))
    for (search, _), figures in zip(runs, ngspice.run_all([deck for _, deck in runs], jobs)):
        verdicts += judge(job, plan, search, figures, plan.percent)
    return verdicts


def check_pulse_point(job: Job, edges: list[str] | None, row: int, column: int,
                      jobs: int | None = None) -> list[checks.Verdict]:
    """Search one slew of every pulse width of a cell by both methods and check it there."""
    if column != 0:
        raise kit.KitError(f"{job.cell} {pulses.TIMING_TYPE} has one index, so no column "
                           f"{column}")
    verdicts = []
    for plan in job.pulse_plans:
        chosen = [pulse for pulse in job.pulse_searches[plan.label]
                  if pulse.row == row and (edges is None or pulse.edge in edges)]
        if not chosen:
            continue
        found = ngspice.run_all([pulses.search_deck(job.bench, pulse, True, plan.percent)
                                 for pulse in chosen], jobs)
        one = replace(job, pulse_searches={plan.label: chosen})
        runs = pulse_check_decks(one, replace(plan, pass_fail={row}), merged(found))
        for (row_checked, _), figures in zip(runs, ngspice.run_all([deck for _, deck in runs],
                                                                   jobs)):
            for checked in row_checked:
                verdicts += pulses.judge(f"{job.cell} {checked.pulse.name}", checked, figures,
                                         plan.percent)
    if not verdicts:
        raise kit.KitError(f"{job.cell} has no {pulses.TIMING_TYPE} at row {row} on edges "
                           f"{edges}")
    return verdicts
