import argparse
import shutil
import sys
import time
from pathlib import Path

from . import kit
from .characterise import characterise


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
    written = characterise(cfg, cells, corner, view, arguments.jobs, leave_out)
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

    arguments = parser.parse_args(argv)
    try:
        cfg = kit.load_config(arguments.config)
        return arguments.handler(cfg, arguments)
    except kit.KitError as error:
        print(f"uvtau: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
