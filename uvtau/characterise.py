from dataclasses import dataclass
from pathlib import Path

from . import decks, delays, kit, liberty, ngspice, unseen
from .cellmodel import Arc, Cell, Header, Pin
from .cells import Kind, base_name, kind, library_of
from .models import write_model_include

BUILD = Path("build")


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


def netlist_file(cfg: kit.Config, library: str, cell: str, view: str) -> tuple[Path, list[str]]:
    if view != "plain":
        raise kit.KitError(f"view {view} is not built yet")
    circuit = kit.subckt(cfg, library, cell)
    folder = BUILD / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{circuit.name}.sp"
    if not path.is_file() or path.read_text() != circuit.text:
        path.write_text(circuit.text)
    return path, circuit.ports


def added_points(cfg: kit.Config, cell: str, related_pin: str, slews: list[float],
                 loads: list[float]) -> tuple[list[float], list[float]]:
    """The kit's index with the points that uvtau.toml adds for the unseen-point check."""
    for entry in cfg.raw.get("index_points", []):
        if entry["cell"] != cell or entry["related_pin"] != related_pin:
            continue
        for name, index in (("index_1", slews), ("index_2", loads)):
            for value in entry.get(name, []):
                if not index[0] < value < index[-1]:
                    raise kit.KitError(f"index_points {cell} {related_pin}: {name} point {value} "
                                       f"lies outside the kit's index")
                if value in index:
                    raise kit.KitError(f"index_points {cell} {related_pin}: {value} is already "
                                       f"in {name}")
        slews = sorted(slews + list(entry.get("index_1", [])))
        loads = sorted(loads + list(entry.get("index_2", [])))
    return slews, loads


def plan_cell(cfg: kit.Config, cell: str, corner: str, view: str, models) -> Job:
    library = library_of(cell)
    cell_kind = kind(cell)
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
        slews, loads = added_points(cfg, cell, arc.related_pin, slews, loads)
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

    area = kit.cell_area(cfg.lef_path(library), cell)
    return Job(cell, library, cell_kind, header, plans, sources, deck, area, centres, unseen_deck)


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


def library_path(library: str, view: str, corner: str) -> Path:
    return BUILD / "lib" / library / view / f"{corner}.lib"


def characterise(cfg: kit.Config, cells: list[str], corner: str, view: str,
                 jobs: int | None = None, leave_out: dict[str, str] | None = None
                 ) -> dict[str, Path]:
    """Simulate every cell and write one Liberty file a library. Returns the files written."""
    settings = cfg.corner(corner)
    models = write_model_include(cfg.models_path, settings["process"],
                                 BUILD / "models" / f"{settings['process']}.spice")
    planned = [plan_cell(cfg, cell, corner, view, models) for cell in cells]
    decks_to_run = [deck for job in planned for deck in (job.deck, job.unseen_deck)]
    results = ngspice.run_all(decks_to_run, jobs)
    percent = cfg.raw["limits"]["arc_error_pct"]
    picoseconds = cfg.raw["limits"]["arc_error_ps"]

    leave_out = leave_out or {}
    by_library: dict[str, list[Cell]] = {}
    headers: dict[str, Header] = {}
    misses = []
    for number, job in enumerate(planned):
        figures, fresh = results[2 * number], results[2 * number + 1]
        arcs = [delays.arc_tables(plan, job.kind.output, figures, job.header) for plan in job.plans]
        kept = []
        for arc, result in check_unseen(job, arcs, fresh, percent, picoseconds):
            verdict = "pass" if unseen.passes(result, percent, picoseconds) else "MISS"
            print(f"unseen points {verdict}: {result.arc} {result.table} worst "
                  f"{result.error * 1e3:.2f} ps ({result.error_pct:.2f} %) at slew "
                  f"{result.slew:.4g} ns, load {result.load:.4g} pF")
            if verdict == "pass":
                kept.append(arc)
            else:
                misses.append(result)
        model = cell_model(job, figures, settings["vdd"], kept)
        headers[job.library] = job.header
        if job.cell in leave_out:
            continue
        by_library.setdefault(job.library, []).append(model)

    written = {}
    for library, models_of_library in by_library.items():
        path = library_path(library, view, corner)
        comment = (f"written by `uvtau run` from its own ngspice runs ({view} view, "
                   f"corner {corner}); do not edit")
        liberty.write_library(headers[library], models_of_library, path, comment)
        written[library] = path
    if misses:
        raise UnseenMiss(misses)
    return written


class UnseenMiss(RuntimeError):
    def __init__(self, misses: list[unseen.Result]):
        self.misses = misses
        super().__init__("; ".join(f"{miss.arc} {miss.table} {miss.error * 1e3:.2f} ps "
                                   f"({miss.error_pct:.2f} %)" for miss in misses))
