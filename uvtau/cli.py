import argparse
import shutil
import sys
import time
from pathlib import Path

from . import kit, report
from .characterise import UnseenMiss, characterise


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
    cells = run_cells(cfg, arguments.cells)
    leave_out = {cell: reason for cell, reason in cfg.raw.get("leave_out", {}).items()}

    print(kit.format_twins(kit.twins(cfg, corner)), end="")
    start = time.monotonic()
    try:
        written = characterise(cfg, cells, corner, view, arguments.jobs, leave_out)
    except UnseenMiss as miss:
        print(f"uvtau: unseen-point check missed, arcs left out of the Liberty: {miss}",
              file=sys.stderr)
        return 1
    for cell, reason in leave_out.items():
        if cell in cells:
            print(f"left out of the Liberty: {cell}: {reason}")
    for library, path in written.items():
        print(f"wrote {path}")
        if arguments.sample:
            sample = Path(arguments.sample) / path.relative_to("build/lib")
            sample.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, sample)
            print(f"copied to {sample}")
    print(f"characterised {len(cells)} cells in {time.monotonic() - start:.0f} s")
    return 0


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
    run.add_argument("--sample", help="also copy each written library under this folder")
    run.set_defaults(handler=command_run)

    kit_gap = commands.add_parser("report", help="write the kit gap report from signoff's runs")
    kit_gap.add_argument("--corner")
    kit_gap.add_argument("--run", required=True, help="the run that made the figures, as cited")
    kit_gap.add_argument("--out", default="reports/kit_gap.md")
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
