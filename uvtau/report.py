import csv
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAY_TYPES = ("rising_edge", "falling_edge", "clear", "preset", "combinational")
CONSTRAINT_TYPES = tuple(f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal")
                         for edge in ("rising", "falling"))
# a pulse width's table has one index, the pin's own slew, and counts as a constraint
PULSE_TYPES = ("min_pulse_width",)


class ReportError(RuntimeError):
    pass


@dataclass
class Gap:
    cell: str
    entries: int
    median_pct: float
    tables: dict[str, float]


@dataclass
class Part:
    cell: str
    timing_type: str
    entries: int
    median_pct: float


def read_reference(path: Path) -> list[dict]:
    """Rows of signoff's reference csv, each with its kind and relative error in percent."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no reference csv (run signoff first)")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != REFERENCE_COLUMNS:
            raise ReportError(f"{path}: columns {reader.fieldnames}, expected {REFERENCE_COLUMNS}")
        for number, row in enumerate(reader, start=2):
            try:
                own = float(row["own_ps"])
                reference = float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: unreadable figure {row}") from None
            if row["timing_type"] in DELAY_TYPES:
                row["kind"] = "delay"
                if not np.isfinite(own) or not np.isfinite(reference) or reference <= 0:
                    raise ReportError(f"{path}:{number}: kit figure {row['kit_ps']} is not a "
                                      f"positive time")
            elif row["timing_type"] in CONSTRAINT_TYPES + PULSE_TYPES:
                row["kind"] = "constraint"
                if not np.isfinite(own) or not np.isfinite(reference) or reference == 0:
                    raise ReportError(f"{path}:{number}: kit figure {row['kit_ps']} is not a "
                                      f"finite nonzero time")
                row["point"] = grid_point(row["index"], f"{path}:{number}",
                                          row["timing_type"] in PULSE_TYPES)
            else:
                raise ReportError(f"{path}:{number}: unknown timing type {row['timing_type']!r}")
            # constraints may be negative, and a kit figure near zero gives a large error
            row["error_pct"] = abs(own - reference) / abs(reference) * 100
            rows.append(row)
    if not rows:
        raise ReportError(f"{path}: no entries")
    return rows


def grid_point(index: str | None, where: str, single: bool = False) -> tuple[int, int]:
    """Row (related pin slew) and column (constrained pin slew) of the kit's grid.

    A table of one index gives its row alone, and column 0.
    """
    try:
        parts = [int(part) for part in (index or "").split()]
        row, column = (*parts, 0) if single else parts
    except ValueError:
        raise ReportError(f"{where}: index {index!r} is not a row and a column") from None
    if row < 0 or column < 0:
        raise ReportError(f"{where}: index {index!r} is negative")
    return row, column


def of_kind(rows: list[dict], kind: str) -> list[dict]:
    return [row for row in rows if row["kind"] == kind]


def cell_gaps(rows: list[dict]) -> list[Gap]:
    gaps = []
    for cell in sorted({row["cell"] for row in rows}):
        own = [row for row in rows if row["cell"] == cell]
        tables = {}
        for table in sorted({f"{row['arc']} {row['table']}" for row in own}):
            errors = [row["error_pct"] for row in own if f"{row['arc']} {row['table']}" == table]
            tables[table] = float(np.median(errors))
        gaps.append(Gap(cell, len(own), float(np.median([row["error_pct"] for row in own])), tables))
    return gaps


def pooled_median(rows: list[dict], kind: str = "delay") -> float:
    errors = [row["error_pct"] for row in of_kind(rows, kind)]
    if not errors:
        raise ReportError(f"no {kind} entries to pool")
    return float(np.median(errors))


def constraint_parts(rows: list[dict]) -> list[Part]:
    """Entries and median error of each cell's constraint timing types."""
    groups = {}
    for row in of_kind(rows, "constraint"):
        groups.setdefault((row["cell"], row["timing_type"]), []).append(row["error_pct"])
    return [Part(cell, timing_type, len(errors), float(np.median(errors)))
            for (cell, timing_type), errors in sorted(groups.items())]


def leave_out_order(rows: list[dict], bound: float) -> list[tuple[str, str, float]]:
    """Parts to leave out, largest median first, until the rest pools to at most the bound."""
    if any(row["kind"] != "constraint" for row in rows):
        raise ReportError("the leave-out rule takes constraint rows only")
    parts = sorted(constraint_parts(rows),
                   key=lambda part: (-part.median_pct, part.cell, part.timing_type))
    left = []
    remaining = list(rows)
    for part in parts:
        if pooled_median(remaining, "constraint") <= bound:
            break
        left.append((part.cell, part.timing_type, part.median_pct))
        remaining = [row for row in remaining
                     if (row["cell"], row["timing_type"]) != (part.cell, part.timing_type)]
    return left


def clock_slew_trend(rows: list[dict]) -> dict[tuple[str, str, str, str],
                                               dict[int, tuple[float, float]]]:
    """Own and kit constraint in ps at the smallest constrained pin slew, by clock slew row,
    keyed by cell, arc (related and constrained pin), timing type and table."""
    trend = {}
    for row in of_kind(rows, "constraint"):
        clock, constrained = row["point"]
        if constrained != 0:
            continue
        values = trend.setdefault((row["cell"], row["arc"], row["timing_type"], row["table"]),
                                  {})
        values[clock] = (float(row["own_ps"]), float(row["kit_ps"]))
    return {key: dict(sorted(values.items())) for key, values in sorted(trend.items())}


def worst_table(gap: Gap) -> tuple[str, float]:
    """The cell's table with the largest median error."""
    return max(gap.tables.items(), key=lambda item: item[1])


def signoff_median(report: Path, corner: str, view: str) -> float:
    return signoff_figure(report, f"kit_median_error_{corner}_{view}_pct")


def signoff_constraint_median(report: Path, corner: str) -> float:
    return signoff_figure(report, f"kit_median_error_{corner}_constraints_pct")


def signoff_figure(report: Path, name: str) -> float:
    report = Path(report)
    if not report.is_file():
        raise ReportError(f"{report}: no signoff report")
    try:
        document = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{report}: unreadable ({error})") from None
    figures = document.get("figures", {}) if isinstance(document, dict) else {}
    if name not in figures:
        raise ReportError(f"{report}: no figure {name}")
    try:
        return float(figures[name])
    except (TypeError, ValueError):
        raise ReportError(f"{report}: figure {name} is {figures[name]!r}, not a number") from None


def kit_gap_section(library: str, view: str, corner: str, rows: list[dict], median: float,
                    bound: float) -> str:
    rows = of_kind(rows, "delay")
    gaps = cell_gaps(rows)
    lines = [f"## {library}, {view} view, {corner}", ""]
    lines.append(f"Pooled median over {len(rows)} entries: {pooled_median(rows):.1f} percent "
                 f"(signoff's reference figure {median:.1f} percent, bound {bound:g} percent).")
    lines += ["", "| cell | entries | median error (%) | worst table | its median (%) |",
              "|---|---|---|---|---|"]
    for gap in gaps:
        table, error = worst_table(gap)
        lines.append(f"| {gap.cell} | {gap.entries} | {gap.median_pct:.1f} | {table} | {error:.1f} |")
    lines.append("")
    return "\n".join(lines)


def configured_leave_out(entries: list, library: str, view: str = "plain"
                         ) -> list[tuple[str, str | None, str]]:
    """Cell, timing type (None for the whole cell) and reason of each [[leave_out]] part of
    one library and view."""
    if not isinstance(entries, list):
        raise ReportError(f"leave_out is {entries!r}, not a list of tables")
    parts = []
    for entry in entries:
        if (not isinstance(entry, dict) or not entry.get("cell") or not entry.get("reason")
                or not entry.get("view")):
            raise ReportError(f"leave_out entry {entry} needs a cell, a view and a reason")
        if entry["cell"].startswith(f"{library}__") and entry["view"] == view:
            parts.append((entry["cell"], entry.get("timing_type"), entry["reason"]))
    return sorted(parts, key=lambda part: (part[0], part[1] or ""))


def constraint_section(library: str, view: str, corner: str, rows: list[dict],
                       median: float | None, bound: float, leave_out: list,
                       floored: tuple[int, int] | None = None) -> str:
    rows = of_kind(rows, "constraint")
    lines = [f"## {library} constraints, {view} view, {corner}", ""]
    if not rows:
        lines += ["Signoff's reference csv holds no constraint entries for this library.", ""]
        lines += leave_out_lines(configured_leave_out(leave_out, library, view))
        return "\n".join(lines)
    pooled = pooled_median(rows, "constraint")
    lines += [f"Pooled median over {len(rows)} entries: {pooled:.1f} percent (signoff's constraint "
              f"figure {median:.1f} percent, bound {bound:g} percent).", "",
              "| cell | timing type | entries | median error (%) |", "|---|---|---|---|"]
    lines += [f"| {part.cell} | {part.timing_type} | {part.entries} | {part.median_pct:.1f} |"
              for part in constraint_parts(rows)]
    lines.append("")
    if floored is not None and floored[1]:
        lines += [f"{floored[0]} of the {floored[1]} written min_pulse_width entries stand at the "
                  f"pin's full-swing ramp, and agree by construction with any kit entry that "
                  f"stands there too.", ""]

    left = leave_out_order(rows, bound)
    if not left:
        lines += ["The pooled median is within the bound, so the leave-out rule leaves out no "
                  "part.", ""]
    else:
        names = {(cell, timing_type) for cell, timing_type, _ in left}
        rest = [row for row in rows if (row["cell"], row["timing_type"]) not in names]
        if rest:
            outcome = (f"Leaving out the part with the largest median, one at a time, brings the "
                       f"rest to {pooled_median(rest, 'constraint'):.1f} percent after the parts "
                       f"below.")
        else:
            outcome = ("Leaving out the part with the largest median, one at a time, brings the "
                       "rest within the bound only when every part below is left out.")
        lines += [f"The pooled median is over the bound. {outcome}", "",
                  "| cell | timing type | median error (%) |", "|---|---|---|"]
        lines += [f"| {cell} | {timing_type} | {error:.1f} |" for cell, timing_type, error in left]
        lines.append("")
    lines += leave_out_lines(configured_leave_out(leave_out, library, view))
    return "\n".join(lines)


KIND_NAMES = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
              "min_pulse_width": "pulse width"}
KIND_ORDER = ("delays", "slews", "setup", "hold", "recovery", "removal", "pulse width")
TREND_CHECKS = ("setup", "hold")


def kind_name(row: dict) -> str:
    """The kind of an entry as the side-by-side table names it: delays, slews, or the
    constraint's check (setup, hold, recovery, removal, pulse width)."""
    if row["kind"] == "delay":
        if row["table"].startswith("cell_"):
            return "delays"
        if row["table"].endswith("_transition"):
            return "slews"
        raise ReportError(f"{row['cell']} {row['arc']}: unknown delay table {row['table']!r}")
    if row["timing_type"] in PULSE_TYPES:
        return KIND_NAMES["min_pulse_width"]
    return KIND_NAMES[row["timing_type"].rsplit("_", 1)[0]]


def kind_medians(rows: list[dict]) -> dict[tuple[str, str], tuple[int, float]]:
    """Entries and median error of each cell's kinds, keyed by cell and kind name."""
    groups: dict[tuple[str, str], list[float]] = {}
    for row in rows:
        groups.setdefault((row["cell"], kind_name(row)), []).append(row["error_pct"])
    return {key: (len(errors), float(np.median(errors))) for key, errors in groups.items()}


def side_by_side_section(library: str, corner: str, views: dict[str, list[dict]],
                         figures: dict[str, tuple[float, float | None]]) -> str:
    """Each cell's median by kind in every view, with signoff's pooled figures of each."""
    names = list(views)
    medians = {view: kind_medians(rows) for view, rows in views.items()}
    keys = sorted({key for found in medians.values() for key in found},
                  key=lambda key: (key[0], KIND_ORDER.index(key[1])))
    header = " | ".join(f"{view} entries | {view} median (%)" for view in names)
    lines = [f"## {library}, both views side by side, {corner}", "",
             f"| cell | kind | {header} |", "|---|---|" + "---|---|" * len(names)]
    for cell, kind in keys:
        cells = []
        for view in names:
            entries, median = medians[view].get((cell, kind), (None, None))
            cells += ["", ""] if entries is None else [str(entries), f"{median:.1f}"]
        lines.append(f"| {cell} | {kind} | {' | '.join(cells)} |")
    for number, what in enumerate(("delays and slews", "constraints")):
        cells = []
        for view in names:
            rows = of_kind(views[view], ("delay", "constraint")[number])
            figure = figures[view][number]
            cells += [str(len(rows)), "" if figure is None else f"{figure:.1f}"]
        lines.append(f"| all cells, signoff's figure | {what} | {' | '.join(cells)} |")
    lines.append("")
    return "\n".join(lines)


def trend_section(library: str, views: dict[str, list[dict]],
                  clock_slews: dict[str, dict[tuple[str, str, str], list[float]]]) -> str:
    """Setup and hold at the smallest constrained pin slew as the clock slew grows, in every
    view beside the kit's, each at its own Liberty's clock slew index."""
    names = list(views)
    merged: dict[tuple[str, str, str, str, float], dict[str, tuple[float, float]]] = {}
    for view, rows in views.items():
        checks = [row for row in of_kind(rows, "constraint")
                  if row["timing_type"] not in PULSE_TYPES
                  and kind_name(row) in TREND_CHECKS]
        for (cell, arc, timing_type, table), values in clock_slew_trend(checks).items():
            slews = clock_slews[view].get((cell, arc, timing_type))
            if slews is None:
                raise ReportError(f"{cell} {arc} {timing_type}: no clock slew index in the "
                                  f"{view} Liberty read")
            for clock, figures in values.items():
                if clock >= len(slews):
                    raise ReportError(f"{cell} {arc} {timing_type}: clock slew row {clock} lies "
                                      f"past the {view} index of {len(slews)} points")
                merged.setdefault((cell, arc, timing_type, table, slews[clock]),
                                  {})[view] = figures
    columns = " | ".join(f"{view} (ps)" for view in names)
    lines = [f"Setup and hold of {library} at the smallest constrained pin slew, as the clock "
             f"slew grows, in each view beside the kit's.", "",
             f"| cell | pins | timing type | table | clock slew (ns) | {columns} | kit (ps) |",
             "|---|---|---|---|---|" + "---|" * len(names) + "---|"]
    for (cell, arc, timing_type, table, slew), found in sorted(merged.items()):
        kits = {round(kit, 3) for _, kit in found.values()}
        if len(kits) != 1:
            raise ReportError(f"{cell} {arc} {timing_type} {table} at {slew:g} ns: the kit's "
                              f"figure differs between the views ({sorted(kits)})")
        own = ["" if view not in found else f"{found[view][0]:.1f}" for view in names]
        lines.append(f"| {cell} | {arc} | {timing_type} | {table} | {slew:g} | "
                     f"{' | '.join(own)} | {kits.pop():.1f} |")
    lines.append("")
    return "\n".join(lines)


def conflict_section(figures: dict[str, dict[str, tuple[float, float | None]]],
                     bounds: dict[str, float], left: dict[str, dict[str, int]]) -> str:
    """The specification's conflict, in this run's numbers: plain netlists held to the kit's
    tables, which describe the extracted layout. left counts the parts that each library's
    view leaves out of its Liberty, which the constraint figures do not hold."""
    if not all({"plain", "extracted"} <= set(by_view) for by_view in figures.values()):
        raise ReportError("the conflict between the views needs both views of every library")

    def said(view: str, number: int) -> str:
        parts = []
        for library, by_view in figures.items():
            figure = by_view[view][number]
            if figure is not None:
                side = "within" if figure <= bounds[view] else "over"
                parts.append(f"{figure:.1f} percent for {library} ({side} {bounds[view]:g})")
        return " and ".join(parts) or "no figure"

    lines = ["## The plain view against tables of the layout", "",
             f"The specification asks for the kit's plain netlists and a median within "
             f"{bounds['plain']:g} percent of the kit's tables, and bounds the extracted view at "
             f"{bounds['extracted']:g} percent; the kit's tables describe the extracted layout. "
             f"In this run the plain view's delays and slews pool to {said('plain', 0)}, and "
             f"its constraints to {said('plain', 1)}. The extracted view's delays and slews pool "
             f"to {said('extracted', 0)}, and its constraints to {said('extracted', 1)}. Each "
             f"figure covers the parts in the Liberty that signoff judged, as the opening "
             f"names it, and the table counts the parts that uvtau.toml leaves out of each "
             f"view's written Liberty. A plain-view part that misses its bound stays on "
             f"signoff/pending with its extracted-view figure beside it, since no change to the "
             f"plain method adds the layout's capacitance.", "",
             "| library | view | delays and slews (%) | constraints (%) | bound (%) | parts left "
             "out |", "|---|---|---|---|---|---|"]
    for library, by_view in figures.items():
        for view in ("plain", "extracted"):
            delays, constraints = by_view[view]
            shown = "" if constraints is None else f"{constraints:.1f}"
            lines.append(f"| {library} | {view} | {delays:.1f} | {shown} | {bounds[view]:g} | "
                         f"{left.get(library, {}).get(view, 0)} |")
    lines.append("")
    return "\n".join(lines)


def leave_out_lines(parts: list[tuple[str, str | None, str]]) -> list[str]:
    if not parts:
        return ["`uvtau.toml` leaves out no part of this library.", ""]
    lines = ["`uvtau.toml` leaves out these parts.", "", "| cell | timing type | reason |",
             "|---|---|---|"]
    lines += [f"| {cell} | {timing_type or 'whole cell'} | {reason} |"
              for cell, timing_type, reason in parts]
    lines.append("")
    return lines


def write_kit_gap(out: Path, sections: list[str], run: str) -> Path:
    text = ["# Kit gap", "",
            f"Median relative error of this project's delay, transition and constraint tables "
            f"against the kit's own tables of the same cells and corner, in the plain view (the "
            f"kit's netlists) and the extracted view (the kit's layout extracted by Magic, "
            f"capacitance only), read from signoff's reference csv and report.json of {run}. A "
            f"constraint's error is taken relative to the size of the kit's figure, since "
            f"constraints may be negative. Written by `uvtau report`; do not edit.", ""]
    text += sections
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
