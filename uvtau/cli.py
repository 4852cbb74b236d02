import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import kit, liberty, ngspice, pairs, pulses, report, settling, stages, tau
from .cells import library_of
from .characterise import left_out as characterise_left_out
from .characterise import (VIEWS, Miss, cell_of, characterise, check_index_points,
                           check_point, library_path)

# the committed CI sample, which signoff holds equal to a fresh build, and the committed
# release library of every cell, which CI judges as it stands
SAMPLE = (Path("lib"), Path("reports"))
RELEASE = (Path("lib/release"), Path("reports/release"))
SIGNOFF = Path("signoff")
NETLISTS = Path("build/netlists")


def cells_by_view(cfg: kit.Config, section: str, names: list[str] | None,
                  view: str | None = None) -> dict[str, list[str]]:
    """The cells of each view that a command takes from the [SECTION.cells] table.

    The table names the embedded default's cells by view; --cells gives cells of one view,
    the plain one unless --view names another, and --view alone narrows the default to it.
    """
    if view is not None and view not in VIEWS:
        raise kit.KitError(f"no view {view}: the views are {', '.join(VIEWS)}")
    if names:
        return {view or "plain": list(names)}
    table = cfg.raw.get(section, {}).get("cells", {})
    if not isinstance(table, dict) or not table:
        raise kit.KitError(f"no cells to {SECTION_VERBS[section]}: give --cells or a "
                           f"[{section}.cells] table of cells by view in the configuration")
    for name, cells in table.items():
        if name not in VIEWS:
            raise kit.KitError(f"{section}.cells.{name}: no such view; the views are "
                               f"{', '.join(VIEWS)}")
        if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
            raise kit.KitError(f"{section}.cells.{name} must be a list of cell names")
    if view is not None:
        if view not in table:
            raise kit.KitError(f"{section}.cells has no {view} view")
        return {view: table[view]}
    return {name: cells for name, cells in table.items() if cells}


SECTION_VERBS = {"run": "run", "tau": "fit"}


def run_cells(cfg: kit.Config, names: list[str] | None, view: str | None = None
              ) -> dict[str, list[str]]:
    """The cells of each view that a run characterises."""
    return cells_by_view(cfg, "run", names, view)


def swept_cells(cfg: kit.Config, by_view: dict[str, list[str]], arguments
                ) -> dict[str, list[str]]:
    """The cells of each view whose D is swept.

    The embedded default sweeps the cells of [run]'s sweep key in each view that holds them,
    while --cells and --release sweep every cell that they run, and --no-sweeps none.
    """
    if arguments.no_sweeps:
        return {view: [] for view in by_view}
    if arguments.release or arguments.cells:
        return {view: list(cells) for view, cells in by_view.items()}
    names = cfg.raw.get("run", {}).get("sweep")
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise kit.KitError(f"{cfg.path}: run.sweep must list the cells that the embedded "
                           f"default sweeps (an empty list for none)")
    default = {cell for cells in run_cells(cfg, None).values() for cell in cells}
    unknown = [name for name in names if name not in default]
    if unknown:
        raise kit.KitError(f"run.sweep: {', '.join(unknown)} is not among the cells of "
                           f"[run.cells]")
    return {view: [cell for cell in cells if cell in names] for view, cells in by_view.items()}


def release_settings(cfg: kit.Config) -> dict:
    """The [release] table: every cell of the release library, and its corner and views."""
    settings = cfg.raw.get("release")
    if not isinstance(settings, dict):
        raise kit.KitError(f"{cfg.path}: no [release] table, which names the release's cells")
    cells = settings.get("cells")
    if (not isinstance(cells, list) or not cells
            or not all(isinstance(cell, str) for cell in cells)):
        raise kit.KitError(f"{cfg.path}: release.cells must be a list of cell names")
    if len(set(cells)) != len(cells):
        raise kit.KitError(f"{cfg.path}: release.cells names a cell twice")
    for key in ("corner", "pass_fail"):
        if not isinstance(settings.get(key, ""), str):
            raise kit.KitError(f"{cfg.path}: release.{key} must be a string")
    views = settings.get("views")
    if (not isinstance(views, list) or not views or len(set(views)) != len(views)
            or not all(view in VIEWS for view in views)):
        raise kit.KitError(f"{cfg.path}: release.views must list views of "
                           f"{', '.join(VIEWS)}, each once")
    return settings


def check_copies(arguments) -> None:
    """The release and the CI sample are separate files, and neither is copied over the other."""
    others = SAMPLE if arguments.release else RELEASE
    for given in (arguments.sample, arguments.reports):
        if given and any(Path(given).resolve() == other.resolve() for other in others):
            run = "a release" if arguments.release else "a run other than the release"
            raise kit.KitError(f"{run} is never copied into {given}")


def command_twins(cfg: kit.Config, arguments) -> int:
    print(kit.format_twins(kit.twins(cfg, arguments.corner)), end="")
    return 0


def command_run(cfg: kit.Config, arguments) -> int:
    if arguments.release:
        if arguments.cells or arguments.probe or arguments.pass_fail:
            raise kit.KitError("a release runs every cell of [release] at its pass-fail "
                               "points, with no --cells, --probe or --pass-fail")
        settings = release_settings(cfg)
    else:
        settings = cfg.raw.get("run", {})
    check_copies(arguments)
    corner = arguments.corner or settings.get("corner", cfg.run_corner)
    pass_fail = arguments.pass_fail or settings.get("pass_fail", "first")
    if arguments.release:
        if arguments.view is not None and arguments.view not in settings["views"]:
            raise kit.KitError(f"release.views has no {arguments.view} view")
        by_view = {view: settings["cells"] for view in settings["views"]
                   if arguments.view in (None, view)}
    else:
        by_view = run_cells(cfg, arguments.cells, arguments.view)
    if arguments.probe and (arguments.sample or arguments.reports):
        raise kit.KitError("a probe is never copied over the committed sample or reports")
    for cells in by_view.values():
        for cell in cells:
            cell_of(cfg, cell)
    check_index_points(cfg)
    # the embedded default, which is also the CI sample, leaves out the parts of
    # [[run.leave_out]] as well
    default = not (arguments.release or arguments.probe or arguments.cells)
    leaving = {view: {} if arguments.probe else characterise_left_out(cfg, view)
               for view in by_view}
    if default:
        for view in by_view:
            leaving[view] |= characterise_left_out(cfg, view, "run.leave_out")
    swept = swept_cells(cfg, by_view, arguments)

    print(kit.format_twins(kit.twins(cfg, corner)), end="")
    missed = False
    for view, cells in by_view.items():
        start = time.monotonic()
        leave_out = leaving[view]
        try:
            written = characterise(cfg, cells, corner, view, arguments.jobs, pass_fail,
                                   leave_out, arguments.probe, release=arguments.release,
                                   sweep=swept[view])
        except Miss as miss:
            print(f"uvtau: own checks missed in the {view} view, parts left out of the "
                  f"Liberty: {miss}", file=sys.stderr)
            missed = True
            continue
        for name, path in written.items():
            print(f"wrote {path}")
            if arguments.sample and name != "pass_fail":
                # build/<folder>/<library>/<view>/<corner>.lib
                sample = Path(arguments.sample) / path.relative_to(path.parents[2])
            elif arguments.reports and name == "pass_fail":
                sample = Path(arguments.reports) / path.name
            else:
                continue
            sample.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, sample)
            print(f"copied to {sample}")
        print(f"characterised {len(cells)} cells in the {view} view in "
              f"{time.monotonic() - start:.0f} s")
    return 1 if missed else 0


def tau_cells(cfg: kit.Config, names: list[str] | None, view: str | None) -> dict[str, list[str]]:
    """The cells of each view whose pairs `uvtau tau` fits."""
    return cells_by_view(cfg, "tau", names, view)


def tau_plan(cfg: kit.Config, arguments) -> tuple[dict, dict, tuple[str, str] | None]:
    """The cells of each view whose first pair is fitted, those whose slave pair is fitted
    beside it, and the cell and view played back across the opening edge."""
    settings = cfg.raw.get("tau", {})
    edge = settings.get("edge")
    if edge is not None:
        if (not isinstance(edge, dict) or set(edge) != {"cell", "view"}
                or edge["view"] not in VIEWS):
            raise kit.KitError(f"{cfg.path}: tau.edge must give a cell and one view of "
                               f"{', '.join(VIEWS)}")
        edge = (edge["cell"], edge["view"])
    if arguments.release:
        if arguments.cells or arguments.view:
            raise kit.KitError("a release fits every cell of [release] in its views, with no "
                               "--cells or --view")
        release = release_settings(cfg)
        by_view = {view: list(release["cells"]) for view in release["views"]}
        slaves = {view: [cell for cell in cells if cell_of(cfg, cell)[1].group == "ff"]
                  for view, cells in by_view.items()}
        return by_view, slaves, edge
    by_view = tau_cells(cfg, arguments.cells, arguments.view)
    if arguments.cells:
        return by_view, {}, None
    table = settings.get("slaves", {})
    if not isinstance(table, dict) or not all(
            view in VIEWS and isinstance(cells, list) for view, cells in table.items()):
        raise kit.KitError(f"{cfg.path}: tau.slaves must list cells by view")
    slaves = {view: cells for view, cells in table.items() if view in by_view}
    if edge is not None and edge[0] not in slaves.get(edge[1], []):
        edge = None
    return by_view, slaves, edge


def command_tau(cfg: kit.Config, arguments) -> int:
    corner = arguments.corner or cfg.raw.get("run", {}).get("corner", cfg.run_corner)
    by_view, slaves, edge = tau_plan(cfg, arguments)
    for cells in by_view.values():
        for cell in cells:
            cell_of(cfg, cell)

    found = []
    gate = False
    start = time.monotonic()
    try:
        run = tau.measure(cfg, by_view, corner, arguments.jobs, slaves, edge)
    except (ngspice.RunError, settling.SettlingError, tau.FitError, pairs.PairError,
            stages.StagesError) as error:
        print(f"uvtau: tau did not run: {error}", file=sys.stderr)
        return 1
    for view, results in run.results.items():
        crossing = run.edge if run.edge and run.edge.view == view else None
        for path in tau.write_reports(results, view, corner, edge=crossing):
            print(f"wrote {path}")
        for result in results:
            fit = result.fit
            window = ("" if tau.is_slave(result)
                      else f", T_w {fit.capture_window * 1e12:.1f} ps")
            print(f"{result.where}: tau {fit.early.tau * 1e12:.2f} ps early, "
                  f"{fit.late.tau * 1e12:.2f} ps late{window}, small-signal "
                  f"{result.small_signal.tau * 1e12:.2f} ps ({result.ratio:.3f} of the fit), "
                  f"worst residual {fit.worst_residual * 1e12:.2f} ps, worst playback "
                  f"{tau.worst_playback(result.playback).error * 1e12:.2f} ps")
            for miss in result.misses + result.gate_misses:
                print(miss)
            gate = gate or bool(result.gate_misses)
        found += results
    if run.edge is not None:
        worst = tau.worst_playback(run.edge.playback)
        print(f"{run.edge.where}: worst playback {worst.error * 1e12:.2f} ps of "
              f"{worst.bound * 1e12:.2f} ps")
        for miss in run.edge.misses:
            print(miss)
        gate = gate or bool(run.edge.misses)
    cost = (f"{len(run.decks)} decks ({run.from_cache} of them from the cache of an earlier "
            f"run) with {ngspice.transients(run.decks)} transients as counted in their ngspice "
            f"logs")
    print(f"fitted {len(found)} pairs in {time.monotonic() - start:.0f} s, {cost}")

    if arguments.reports:
        command = ("`uvtau tau --release --reports " if arguments.release
                   else "`uvtau tau --reports ") + arguments.reports + "`"
        views = " and ".join(by_view) + (" views" if len(by_view) > 1 else " view")
        made = (f"({command}, {views}, corner {corner}) from its own ngspice "
                f"runs {tau.commit()} on {time.strftime('%Y-%m-%d')}, in "
                f"{time.monotonic() - start:.0f} s of wall time on "
                f"{arguments.jobs or len(os.sched_getaffinity(0))} cores, {cost}")
        path = Path(arguments.reports) / "tau.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(tau.report_lines(found, made, run.edge)) + "\n")
        print(f"wrote {path}")
    return 1 if gate else 0


def signoff_configurations(folder: Path = SIGNOFF) -> list[Path]:
    found = sorted(path for path in Path(folder).glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not found:
        raise kit.KitError(f"{folder}: no signoff configuration")
    return found


def read_configuration(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise kit.KitError(f"{path}: cannot read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise kit.KitError(f"{path}: not TOML ({error})") from None


def with_variables(path: Path, pattern: str, variables: dict) -> str:
    def value(match):
        name = match.group(1) or match.group(2)
        if name not in variables:
            raise kit.KitError(f"{path}: netlist {pattern} uses ${name}, which [vars] does "
                               f"not give")
        return str(variables[name])

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", value, pattern)


def netlist_paths(path: Path, raw: dict) -> dict[Path, str]:
    """Each netlist file that one signoff configuration reads, with its cell.

    Every cell named gets build/netlists/<cell>.sp, and a cell under a `netlist` key also
    gets the file of that pattern, with {cell}, {corner} and the configuration's [vars].
    """
    library = raw.get("library", {})
    entries = raw.get("cell", [])
    if not isinstance(library, dict) or not isinstance(entries, list):
        raise kit.KitError(f"{path}: [library] must be a table and [[cell]] a list of tables")
    cells = library.get("cells", [])
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise kit.KitError(f"{path}: library.cells must be a list of cell names")
    patterns = {cell: library.get("netlist") for cell in cells}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise kit.KitError(f"{path}: a [[cell]] entry names no cell")
        patterns[entry["name"]] = entry.get("netlist", library.get("netlist"))
    if not patterns:
        raise kit.KitError(f"{path}: names no cell in [library] cells or [[cell]]")

    variables = raw.get("vars", {})
    corners = [corner.get("name") for corner in raw.get("corner", [])
               if isinstance(corner, dict)]
    files = {}
    for cell, pattern in patterns.items():
        files[NETLISTS / f"{cell}.sp"] = cell
        if pattern is None:
            continue
        if not isinstance(pattern, str) or "{cell}" not in pattern:
            raise kit.KitError(f"{path}: netlist of {cell} must be a path pattern with {{cell}}")
        expanded = with_variables(path, pattern, variables)
        if "{corner}" in expanded and (
                not corners or not all(isinstance(name, str) for name in corners)):
            raise kit.KitError(f"{path}: netlist {pattern} needs corners, each with a name")
        for corner in corners if "{corner}" in expanded else [None]:
            netlist = Path(expanded.replace("{cell}", cell).replace("{corner}", corner or ""))
            if netlist.is_absolute() or netlist.parts[0] != "build" or ".." in netlist.parts:
                raise kit.KitError(f"{path}: netlist {netlist} lies outside build/, where "
                                   f"uvtau writes netlists")
            files[netlist] = cell
    return files


def extracted_cells(path: Path, raw: dict) -> list[str]:
    """The cells that one signoff configuration simulates from their extracted layout."""
    library = raw.get("library", {})
    default = library.get("parasitics")
    cells = [cell for cell in library.get("cells", []) if default == "c"]
    for entry in raw.get("cell", []):
        parasitics = entry.get("parasitics", default)
        if parasitics not in (None, "c"):
            raise kit.KitError(f"{path}: {entry['name']} has parasitics {parasitics!r}, and "
                               f"the extracted view is the capacitance-only extraction")
        if parasitics == "c" and entry["name"] not in cells:
            cells.append(entry["name"])
        elif parasitics is None and entry["name"] in cells:
            cells.remove(entry["name"])
    if default not in (None, "c"):
        raise kit.KitError(f"{path}: library.parasitics is {default!r}, and the extracted view "
                           f"is the capacitance-only extraction")
    return cells


def extract(configuration: Path, cells: list[str], folder: Path = kit.EXTRACTED,
            log: Path | None = None) -> list[Path]:
    """The extracted netlists of cells, as `signoff extract` writes them from the kit's layout.

    Each written file must hold its cell with devices; a failed extraction or a missing file
    stops the build.
    """
    if shutil.which("signoff") is None:
        raise kit.KitError("signoff is not on PATH, and `signoff extract` writes the extracted "
                           "netlists")
    log = log or Path("build/extract") / configuration.stem
    command = ["signoff", "extract", str(configuration), *cells, "--to", str(folder),
               "--out", str(log)]
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        said = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise kit.KitError(f"{' '.join(command)} exited with {done.returncode}: "
                           f"{' / '.join(said)}")
    paths = []
    for cell in cells:
        path = kit.extracted_path(cell, folder)
        kit.extracted_subckt(path, cell)
        paths.append(path)
    return paths


def command_netlists(cfg: kit.Config, arguments) -> int:
    paths = ([Path(name) for name in arguments.configurations] if arguments.configurations
             else signoff_configurations())
    files: dict[Path, str] = {}
    named_by: dict[str, Path] = {}
    for path in paths:
        found = netlist_paths(path, read_configuration(path))
        files.update(found)
        for cell in found.values():
            named_by.setdefault(cell, path)

    # every netlist is converted before any is written
    circuits = {}
    for cell, path in sorted(named_by.items()):
        try:
            circuits[cell] = kit.subckt(cfg, library_of(cell), cell)
        except KeyError as error:
            raise kit.KitError(f"{path}: {error.args[0]}") from None
        except kit.KitError as error:
            raise kit.KitError(f"{path}: {cell}: {error}") from None
    for netlist, cell in sorted(files.items()):
        netlist.parent.mkdir(parents=True, exist_ok=True)
        if not netlist.is_file() or netlist.read_text() != circuits[cell].text:
            netlist.write_text(circuits[cell].text)
        print(f"wrote {netlist}")
    print(f"{len(files)} netlists of {len(circuits)} cells for {len(paths)} signoff "
          f"configurations")

    # the extracted view of every cell that a configuration simulates with parasitics = "c"
    extracted: list[str] = []
    for path in paths:
        cells = [cell for cell in extracted_cells(path, read_configuration(path))
                 if cell not in extracted]
        if not cells:
            continue
        start = time.monotonic()
        for netlist in extract(path, cells):
            print(f"wrote {netlist}")
        extracted += cells
        print(f"extracted {len(cells)} cells of {path} in {time.monotonic() - start:.1f} s")
    print(f"{len(extracted)} extracted netlists")
    return 0


def command_check(cfg: kit.Config, arguments) -> int:
    settings = cfg.raw.get("run", {})
    corner = arguments.corner or settings.get("corner", cfg.run_corner)
    view = arguments.view or "plain"
    cell_of(cfg, arguments.cell)
    verdicts = check_point(cfg, arguments.cell, corner, view, arguments.timing_type,
                           arguments.edge and [arguments.edge], *arguments.point,
                           jobs=arguments.jobs, pin=arguments.pin)
    for verdict in verdicts:
        print(verdict)
    return 0 if all(verdict.passed for verdict in verdicts) else 1


# build folders of `uvtau run`, and the committed release library
LIBRARY_FOLDERS = ("lib", "probe", "release", "committed")


def report_library(libdirs: list[str], library: str, view: str, corner: str) -> Path:
    """The Liberty file of a view that signoff judged, from --libdir's FOLDER or VIEW=FOLDER
    entries; a view's own entry wins over one for every view, and lib is the default."""
    chosen = {}
    for entry in libdirs:
        named, _, folder = entry.rpartition("=")
        if named and named not in VIEWS:
            raise report.ReportError(f"--libdir {entry}: no view {named}")
        if folder not in LIBRARY_FOLDERS:
            raise report.ReportError(f"--libdir {entry}: {folder} is none of "
                                     f"{', '.join(LIBRARY_FOLDERS)}")
        chosen[named or None] = folder
    folder = chosen.get(view, chosen.get(None, "lib"))
    if folder == "committed":
        return RELEASE[0] / library / view / f"{corner}.lib"
    return library_path(library, view, corner, folder)


def command_report(cfg: kit.Config, arguments) -> int:
    """The kit gap report: every library in both views, side by side, from signoff's runs."""
    settings = cfg.raw.get("run", {})
    corner = arguments.corner or settings.get("corner", cfg.run_corner)
    by_library: dict[str, dict[str, dict]] = {}
    for entry in cfg.raw.get("report", []):
        if entry.get("view") not in VIEWS:
            raise report.ReportError(f"report entry {entry} names no view of "
                                     f"{', '.join(VIEWS)}")
        if entry["view"] in by_library.get(entry["library"], {}):
            raise report.ReportError(f"report entries name {entry['library']}'s "
                                     f"{entry['view']} view twice")
        by_library.setdefault(entry["library"], {})[entry["view"]] = entry
    if not by_library:
        raise report.ReportError(f"{cfg.path}: no [[report]] entries")
    bounds = {view: cfg.raw["limits"][f"reference_{view}_pct"] for view in VIEWS}

    figures: dict[str, dict[str, tuple[float, float | None]]] = {}
    sections = []
    for library, entries in by_library.items():
        views = {}
        clock_slews = {}
        per_view = []
        figures[library] = {}
        for view in [name for name in VIEWS if name in entries]:
            folder = Path("build/signoff") / entries[view]["signoff"]
            rows = report.read_reference(folder / "models" / f"reference.{corner}.csv")
            median = report.signoff_median(folder / "report.json", corner, view)
            per_view.append(report.kit_gap_section(library, view, corner, rows, median,
                                                   bounds[view]))
            constraint_median = None
            floored = None
            clock_slews[view] = {}
            if report.of_kind(rows, "constraint"):
                constraint_median = report.signoff_constraint_median(folder / "report.json",
                                                                     corner)
                written = report_library(arguments.libdir, library, view, corner)
                try:
                    cells = liberty.read_library(written)
                except ValueError as error:
                    raise report.ReportError(str(error)) from None
                clock_slews[view] = {(cell.name, f"{item.related_pin}-{item.pin}",
                                      item.timing_type): item.index_1
                                     for cell in cells for item in cell.constraints}
                if any(item.timing_type == pulses.TIMING_TYPE
                       for cell in cells for item in cell.constraints):
                    header = kit.read_header(cfg.header_liberty_path(library, corner))
                    floored = pulses.at_floor(cells, header)
            per_view.append(report.constraint_section(library, view, corner, rows,
                                                      constraint_median, bounds[view],
                                                      cfg.raw.get("leave_out", []), floored))
            views[view] = rows
            figures[library][view] = (median, constraint_median)
        sections.append(report.side_by_side_section(library, corner, views, figures[library]))
        sections.append(report.trend_section(library, views, clock_slews))
        sections += per_view
    left = {library: {view: len(report.configured_leave_out(cfg.raw.get("leave_out", []),
                                                             library, view))
                      for view in VIEWS} for library in by_library}
    sections.insert(0, report.conflict_section(figures, bounds, left))
    path = report.write_kit_gap(Path(arguments.out), sections, arguments.run)
    print(f"wrote {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="uvtau")
    parser.add_argument("--config", default="uvtau.toml")
    commands = parser.add_subparsers(dest="command", required=True)

    twins = commands.add_parser("twins", help="list each base name with the libraries that hold it")
    twins.add_argument("--corner")
    twins.set_defaults(handler=command_twins)

    run = commands.add_parser("run", help="characterise cells and write Liberty")
    run.add_argument("--cells", nargs="+")
    run.add_argument("--corner")
    run.add_argument("--view")
    run.add_argument("--jobs", type=int)
    run.add_argument("--pass-fail", choices=("first", "all"),
                     help="constraint points searched by pass-fail too: the first of each table "
                          "or all")
    run.add_argument("--probe", action="store_true",
                     help="search every part, the [[leave_out]] entries too, and write them all "
                          "under build/probe, those whose own checks missed too, to be "
                          "measured against the kit")
    run.add_argument("--release", action="store_true",
                     help="characterise every cell of [release] in the configuration, at every "
                          "pass-fail point, under build/release")
    run.add_argument("--no-sweeps", action="store_true",
                     help="skip the clock-to-Q curve and the setup-hold trade-off, which run "
                          "on the cells of run.sweep, or on every cell with --cells or "
                          "--release")
    run.add_argument("--sample", help="also copy each written library under this folder")
    run.add_argument("--reports", help="also copy the pass-fail report into this folder")
    run.set_defaults(handler=command_run)

    netlists = commands.add_parser("netlists", help="write the ngspice netlist of every cell "
                                                    "that a signoff configuration names")
    netlists.add_argument("configurations", nargs="*",
                          help="signoff configurations (default: every signoff/*.toml but the "
                               "limits files)")
    netlists.set_defaults(handler=command_netlists)

    check = commands.add_parser("check", help="search one constraint point and run its own "
                                               "checks there")
    check.add_argument("--cell", required=True)
    check.add_argument("--timing-type", required=True)
    check.add_argument("--edge", choices=("rise", "fall"))
    check.add_argument("--pin", help="the constrained pin, where a timing type has several")
    check.add_argument("--point", nargs=2, type=int, default=(0, 0), metavar=("ROW", "COLUMN"))
    check.add_argument("--corner")
    check.add_argument("--view")
    check.add_argument("--jobs", type=int)
    check.set_defaults(handler=command_check)

    fit = commands.add_parser("tau", help="fit tau of each cell's storage pairs by their settling "
                                          "time, play the fit back in ngspice, set the "
                                          "small-signal estimate beside it and write MTBF")
    fit.add_argument("--cells", nargs="+")
    fit.add_argument("--view")
    fit.add_argument("--corner")
    fit.add_argument("--jobs", type=int)
    fit.add_argument("--reports", help="also write tau.md of every view run into this folder")
    fit.add_argument("--release", action="store_true",
                     help="every cell of [release] in its views, with every flip-flop's slave "
                          "pair")
    fit.set_defaults(handler=command_tau)

    kit_gap = commands.add_parser("report", help="write the kit gap report from signoff's runs")
    kit_gap.add_argument("--corner")
    kit_gap.add_argument("--run", required=True, help="the run that made the figures, as cited")
    kit_gap.add_argument("--out", default="reports/kit_gap.md")
    kit_gap.add_argument("--libdir", action="append", default=[],
                         metavar="[VIEW=]FOLDER",
                         help="where the Liberty that signoff judged lies: lib, probe or release "
                              "under build/, or committed for lib/release/; VIEW= sets one "
                              "view's (default lib)")
    kit_gap.set_defaults(handler=command_report)

    arguments = parser.parse_args(argv)
    try:
        cfg = kit.load_config(arguments.config)
        return arguments.handler(cfg, arguments)
    except (kit.KitError, report.ReportError) as error:
        print(f"uvtau: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
