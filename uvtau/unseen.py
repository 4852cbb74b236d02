from dataclasses import dataclass

import numpy as np

from .cellmodel import Arc

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class Result:
    arc: str
    table: str
    slew: float
    load: float
    written: float
    simulated: float
    # the fresh search's bracket held no value, so the error is larger than the one given
    beyond: bool = False

    @property
    def error(self) -> float:
        return abs(self.written - self.simulated)

    @property
    def error_pct(self) -> float:
        return self.error / abs(self.simulated) * 100


def centres(index: list[float]) -> list[float]:
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def interval(index: list[float], value: float) -> int:
    """Left end of the index interval holding value; the last interval holds its own end."""
    if value < index[0] or value > index[-1]:
        raise ValueError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    return min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)


def bilinear(index_1: list[float], index_2: list[float], table: np.ndarray,
             first: float, second: float) -> float:
    """Table lookup between points, as an STA tool reads a Liberty table."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table of shape {table.shape} on a {len(index_1)} by {len(index_2)} index")
    row = interval(index_1, first)
    column = interval(index_2, second)
    x = (first - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (second - index_2[column]) / (index_2[column + 1] - index_2[column])
    return float((1 - x) * (1 - y) * table[row, column] + x * (1 - y) * table[row + 1, column]
                 + (1 - x) * y * table[row, column + 1] + x * y * table[row + 1, column + 1])


def paired(label: str, record, fresh, tables: tuple[str, ...]
           ) -> list[tuple[str, np.ndarray, np.ndarray]]:
    """Each table that both sides hold, as its name, the written table and the fresh one; a
    table on one side only is an error."""
    pairs = []
    for table in tables:
        written = getattr(record, table)
        simulated = getattr(fresh, table)
        if written is None and simulated is None:
            continue
        if written is None or simulated is None:
            raise ValueError(f"{label} {table}: present on one side only")
        pairs.append((table, written, simulated))
    return pairs


def outside_of(outside: dict[str, np.ndarray] | None, table: str, shape: tuple) -> np.ndarray:
    """Where a fresh search's bracket held no value: non-zero entries of the table's mask."""
    if outside is None or table not in outside:
        return np.zeros(shape)
    mask = np.asarray(outside[table])
    if mask.shape != shape:
        raise ValueError(f"{table}: a mask of shape {mask.shape} on a table of shape {shape}")
    return mask


def compare(label: str, arc: Arc, fresh: Arc, tables: tuple[str, ...] = TABLES,
            outside: dict[str, np.ndarray] | None = None) -> list[Result]:
    """Each table of arc read at fresh's index, against fresh's own simulated figures.

    A constraint serves as well as an arc, with its own table names. Where outside marks an
    entry, the fresh value is the end of a bracket that held none.
    """
    results = []
    for table, written, simulated in paired(label, arc, fresh, tables):
        mask = outside_of(outside, table, np.shape(simulated))
        for row, slew in enumerate(fresh.index_1):
            for column, load in enumerate(fresh.index_2):
                value = bilinear(arc.index_1, arc.index_2, written, slew, load)
                results.append(Result(label, table, slew, load, value,
                                      float(simulated[row, column]),
                                      bool(mask[row, column])))
    return results


def share(result: Result, percent: float, picoseconds: float) -> float:
    """The error as a share of its own bound."""
    return result.error / max(percent / 100 * abs(result.simulated), picoseconds * 1e-3)


def passes(result: Result, percent: float, picoseconds: float) -> bool:
    return not result.beyond and share(result, percent, picoseconds) <= 1


def worst(results: list[Result], percent: float, picoseconds: float) -> Result:
    """The result furthest past its own bound, as a share of that bound; one whose error is
    only known to lie beyond its bracket comes before any other."""
    if not results:
        raise ValueError("no unseen points to judge")
    return max(results, key=lambda result: (result.beyond, share(result, percent, picoseconds)))


def linear(index: list[float], table: np.ndarray, value: float) -> float:
    """Lookup in a table of one index, as an STA tool reads it."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(index),):
        raise ValueError(f"table of shape {table.shape} on an index of {len(index)} points")
    row = interval(index, value)
    x = (value - index[row]) / (index[row + 1] - index[row])
    return float((1 - x) * table[row] + x * table[row + 1])


def compare_line(label: str, record, fresh, tables: tuple[str, ...],
                 outside: dict[str, np.ndarray] | None = None) -> list[Result]:
    """compare() for tables of one index; each result's load is None."""
    results = []
    for table, written, simulated in paired(label, record, fresh, tables):
        mask = outside_of(outside, table, np.shape(simulated))
        for row, slew in enumerate(fresh.index_1):
            value = linear(record.index_1, written, slew)
            results.append(Result(label, table, slew, None, value, float(simulated[row]),
                                  bool(mask[row])))
    return results
