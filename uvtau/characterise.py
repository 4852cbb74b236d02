from dataclasses import dataclass
from pathlib import Path

from . import decks, delays, kit, liberty, ngspice
from .cellmodel import Cell, Header, Pin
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


def plan_cell(cfg: kit.Config, cell: str, corner: str, view: str, models) -> Job:
    library = library_of(cell)
    cell_kind = kind(cell)
    settings = cfg.corner(corner)
    header = kit.read_header(cfg.header_liberty_path(library, corner))
    kit_liberty = cfg.liberty_path(library, corner)
    netlist, ports = netlist_file(cfg, library, cell, view)

    plans = []
    for number, arc in enumerate(cell_kind.arcs):
        slews, loads = kit.kit_index(kit_liberty, cell, cell_kind.output, arc.related_pin,
                                     arc.timing_type)
        plans.append(delays.ArcPlan(arc, f"a{number}", slews, loads))
    sharp = min(plan.slews[0] for plan in plans)
    points, sources = delays.plan_points(cell_kind, plans, header, sharp)
    text, expect = decks.render(cell, corner, view, cell_kind, header, points, ports,
                                models.path, netlist, settings["vdd"], settings["temp"])
    deck = ngspice.Deck(f"nominal {cell} {corner} {view}", text, expect, includes=[netlist],
                        model_files=models.hash_text())
    area = kit.cell_area(cfg.lef_path(library), cell)
    return Job(cell, library, cell_kind, header, plans, sources, deck, area)


def cell_model(job: Job, figures: dict[str, float], vdd: float) -> Cell:
    pins: list[Pin] = delays.pin_capacitances(job.kind, job.sources, figures, vdd)
    pins.append(Pin(job.kind.output, "output", function=job.kind.function))
    arcs = [delays.arc_tables(plan, job.kind.output, figures, job.header) for plan in job.plans]
    return Cell(name=job.cell, area=job.area, pins=pins, group=job.kind.group,
                group_names=job.kind.group_names,
                group_attributes=dict(job.kind.group_attributes), arcs=arcs)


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
    results = ngspice.run_all([job.deck for job in planned], jobs)

    leave_out = leave_out or {}
    by_library: dict[str, list[Cell]] = {}
    headers: dict[str, Header] = {}
    for job, figures in zip(planned, results):
        model = cell_model(job, figures, settings["vdd"])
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
    return written
