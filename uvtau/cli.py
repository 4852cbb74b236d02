import argparse
import shutil
import sys
import time
from pathlib import Path

from . import kit, liberty, pulses, report
from .characterise import left_out as characterise_left_out
from .characterise import (Miss, cell_of, characterise, check_index_points, check_point,
                           library_path)


def run_cells(cfg: kit.Config, names: list[str] | None) -> list[str]:
    settings = cfg.raw.get("run", {})
    cells = names or settings.get("cells", [])
    if not cells:
        raise kit.KitError("no cells to run: give --cells or [run] cells in the configuration")
    return cells


def command_twins(cfg: kit.Config, arguments) -> int:
    print(kit.format_twins(kit.twins(cfg, arguments.corner)), end="")
    return 0


def command_run(cfg: kit.Config, arguments) -> int:
    settings = cfg.raw.get("run", {})
    corner = arguments.corner or settings.get("corner", cfg.run_corner)
    view = arguments.view or settings.get("view", "plain")
    pass_fail = arguments.pass_fail or settings.get("pass_fail", "first")
    cells = run_cells(cfg, arguments.cells)
    if arguments.probe and (arguments.sample or arguments.reports):
        raise kit.KitError("a probe is never copied over the committed sample or reports")
    for cell in cells:
        cell_of(cfg, cell)
    check_index_points(cfg)
    leave_out = {} if arguments.probe else characterise_left_out(cfg)

    print(kit.format_twins(kit.twins(cfg, corner)), end="")
    start = time.monotonic()
    try:
        written = characterise(cfg, cells, corner, view, arguments.jobs, pass_fail, leave_out,
                               arguments.probe)
    except Miss as miss:
        print(f"uvtau: own checks missed, parts left out of the Liberty: {miss}", file=sys.stderr)
        return 1
    for (cell, timing_type), reason in leave_out.items():
        if cell in cells:
            print(f"left out of the Liberty: {cell} {timing_type or 'whole cell'}: {reason}")
    for name, path in written.items():
        print(f"wrote {path}")
        if arguments.sample and name != "pass_fail":
            sample = Path(arguments.sample) / path.relative_to("build/lib")
        elif arguments.reports and name == "pass_fail":
            sample = Path(arguments.reports) / path.name
        else:
            continue
        sample.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, sample)
        print(f"copied to {sample}")
    print(f"characterised {len(cells)} cells in {time.monotonic() - start:.0f} s")
    return 0


def command_check(cfg: kit.Config, arguments) -> int:
    settings = cfg.raw.get("run", {})
    corner = arguments.corner or settings.get("corner", cfg.run_corner)
    view = arguments.view or settings.get("view", "plain")
    cell_of(cfg, arguments.cell)
    verdicts = check_point(cfg, arguments.cell, corner, view, arguments.timing_type,
                           arguments.edge and [arguments.edge], *arguments.point,
                           jobs=arguments.jobs)
    for verdict in verdicts:
        print(verdict)
    return 0 if all(verdict.passed for verdict in verdicts) else 1


def command_report(cfg: kit.Config, arguments) -> int:
    settings = cfg.raw.get("run", {})
    corner = arguments.corner or settings.get("corner", cfg.run_corner)
    sections = []
    for entry in cfg.raw.get("report", []):
        folder = Path("build/signoff") / entry["signoff"]
        rows = report.read_reference(folder / "models" / f"reference.{corner}.csv")
        median = report.signoff_median(folder / "report.json", corner, entry["view"])
        bound = cfg.raw["limits"][f"reference_{entry['view']}_pct"]
        sections.append(report.kit_gap_section(entry["library"], entry["view"], corner, rows,
                                               median, bound))

        constraint_median = None
        clock_slews = {}
        floored = None
        if report.of_kind(rows, "constraint"):
            constraint_median = report.signoff_constraint_median(folder / "report.json", corner)
            written = library_path(entry["library"], entry["view"], corner, arguments.libdir)
            try:
                cells = liberty.read_library(written)
            except ValueError as error:
                raise report.ReportError(str(error)) from None
            clock_slews = {(cell.name, item.timing_type): item.index_1
                           for cell in cells for item in cell.constraints}
            if any(item.timing_type == pulses.TIMING_TYPE
                   for cell in cells for item in cell.constraints):
                header = kit.read_header(cfg.header_liberty_path(entry["library"], corner))
                floored = pulses.at_floor(cells, header)
        sections.append(report.constraint_section(entry["library"], entry["view"], corner, rows,
                                                  constraint_median, bound,
                                                  cfg.raw.get("leave_out", []), clock_slews,
                                                  floored))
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
    run.add_argument("--sample", help="also copy each written library under this folder")
    run.add_argument("--reports", help="also copy the pass-fail report into this folder")
    run.set_defaults(handler=command_run)

    check = commands.add_parser("check", help="search one constraint point and run its own "
                                               "checks there")
    check.add_argument("--cell", required=True)
    check.add_argument("--timing-type", required=True)
    check.add_argument("--edge", choices=("rise", "fall"))
    check.add_argument("--point", nargs=2, type=int, default=(0, 0), metavar=("ROW", "COLUMN"))
    check.add_argument("--corner")
    check.add_argument("--view")
    check.add_argument("--jobs", type=int)
    check.set_defaults(handler=command_check)

    kit_gap = commands.add_parser("report", help="write the kit gap report from signoff's runs")
    kit_gap.add_argument("--corner")
    kit_gap.add_argument("--run", required=True, help="the run that made the figures, as cited")
    kit_gap.add_argument("--out", default="reports/kit_gap.md")
    kit_gap.add_argument("--libdir", default="lib", choices=("lib", "probe"),
                         help="the build folder of the Liberty that signoff judged")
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
