import csv
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class ReportError(RuntimeError):
    pass


@dataclass
class Gap:
    cell: str
    entries: int
    median_pct: float
    tables: dict[str, float]


def read_reference(path: Path) -> list[dict]:
    """Rows of signoff's reference csv, each with its relative error in percent."""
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
            if not np.isfinite(own) or not np.isfinite(reference) or reference <= 0:
                raise ReportError(f"{path}:{number}: kit figure {row['kit_ps']} is not a positive time")
            row["error_pct"] = abs(own - reference) / reference * 100
            rows.append(row)
    if not rows:
        raise ReportError(f"{path}: no entries")
    return rows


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


def pooled_median(rows: list[dict]) -> float:
    return float(np.median([row["error_pct"] for row in rows]))


def worst_table(gap: Gap) -> tuple[str, float]:
    """The cell's table with the largest median error."""
    return max(gap.tables.items(), key=lambda item: item[1])


def signoff_median(report: Path, corner: str, view: str) -> float:
    report = Path(report)
    if not report.is_file():
        raise ReportError(f"{report}: no signoff report")
    try:
        document = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{report}: unreadable ({error})") from None
    figures = document.get("figures", {}) if isinstance(document, dict) else {}
    name = f"kit_median_error_{corner}_{view}_pct"
    if name not in figures:
        raise ReportError(f"{report}: no figure {name}")
    try:
        return float(figures[name])
    except (TypeError, ValueError):
        raise ReportError(f"{report}: figure {name} is {figures[name]!r}, not a number") from None


def kit_gap_section(library: str, view: str, corner: str, rows: list[dict], median: float,
                    bound: float) -> str:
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


def write_kit_gap(out: Path, sections: list[str], run: str) -> Path:
    text = ["# Kit gap", "",
            f"Median relative error of this project's delay and transition tables against the "
            f"kit's own tables of the same cells and corner, read from signoff's reference csv "
            f"and report.json of {run}. Written by `uvtau report`; do not edit.", ""]
    text += sections
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
