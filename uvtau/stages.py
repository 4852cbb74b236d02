import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, ngspice, settling
from .decks import number, template
from .pairs import Pair

# The stage-current tables have this many intervals from 0 to vdd on each node. Bicubic
# splines of the 50 mV tables give g_m and g_o at hd dfxtp_1's metastable point within 0.04
# percent of the deck's own (0.2 percent from 100 mV tables).
INTERVALS = 36

# sweeps that refine the metastable point, each over two steps of the sweep before it (V)
REFINE = (1e-3, 1e-5)

# each node is moved this far either way for the conductances and the charges (V)
STEP = 1e-3

# Charge transients. hdll dfrtp_4's master node B takes charge through the open slave with a
# time constant of about 8 ns, so every transient runs until 100 ns.
RAMP_START = 10e-12
RAMP = 50e-12
STOP = 100e-9
PRINT_STEP = 1e-12
MAX_STEP = 1e-9
ABSTOL = 1e-15

# Charge meters. The leak resistor, there for the operating point, loses 1e-5 of the charge
# over STOP. A leak of 1e12 ohm turned femtoamperes of current noise into volts at the
# operating point, which then fell back on source stepping and ended with every source
# 1e-12 short.
METER = 1e-5
METER_LEAK = 1e3

# The point's own error, from its residual currents, may reach this much on either node (V).
# A crossing measured to 7 digits is off by well under a microvolt.
RESIDUAL = 10e-6

# the design's bound on small-signal tau against fitted tau, either way
RATIO = 1.5

NODES = ("a", "b")
MOVES = (("a", "up"), ("a", "down"), ("b", "up"), ("b", "down"))
SIGNS = {"up": 1, "down": -1}

POINT = ("meta_a", "meta_b")
REST = ("rest_a", "rest_b")
CONDUCTANCES = ("go_a", "gm_a", "go_b", "gm_b")
CAPACITANCES = ("c_aa", "c_ab", "c_ba", "c_bb")


class StagesError(ValueError):
    pass


def points() -> int:
    return (INTERVALS + 1) ** 2


def current_figure(node: str, index: int) -> str:
    """The current into node a or b at one grid point, node a's voltage the inner index."""
    return f"current_{node}_{index}"


def figure_names() -> list[str]:
    names = ["supply"]
    names += [current_figure(node, index) for index in range(points()) for node in NODES]
    return names + list(POINT + REST + CONDUCTANCES + CAPACITANCES)


# the deck

def free_nodes(bench: settling.Bench) -> list[str]:
    """The copy's nodes: inputs and supplies shared, outputs its own."""
    driven = {pin.lower() for pin in bench.kind.idle} | {"vpwr", "vgnd"}
    return [node if node in driven else f"{node}_free"
            for node in decks.port_nodes(bench.ports).split()]


def sources(bench: settling.Bench) -> list[str]:
    """The clock at the pair's hold level, D low and every other input idle."""
    clock = bench.kind.clock.lower()
    level = "{vdd}" if bench.pair.clock_level else "0"
    return [f"v{clock} {clock} 0 {level}", "vd d 0 0", *settling.held_sources(bench.kind)]


def refine_lines(grid: float) -> str:
    lines, span = [], grid
    for step in REFINE:
        lines += [f"let m_low = m_cross - {number(span)}",
                  f"let m_high = m_cross + {number(span)}",
                  f"dc vfree $&m_low $&m_high {number(step)}",
                  "meas dc m_cross when i(vfree)=0 rise=1"]
        span = 2 * step
    return "\n".join(lines)


def kept(names: dict[str, str]) -> list[str]:
    """Vectors of the last analysis kept in the const plot under new names."""
    return (["set s_plot = $curplot", "setplot const"]
            + [f"let {name} = {{$s_plot}}.{vector}" for name, vector in names.items()]
            + ["destroy all"])


def neighbour_lines() -> str:
    blocks = [["alter vfa dc = meta_a", "alter vfb dc = meta_b", "op", "let m_a = i(vfa)",
               "let m_b = i(vfb)", *kept({"rest_a": "m_a", "rest_b": "m_b"})]]
    for moved, direction in MOVES:
        shift = f" {'+' if SIGNS[direction] > 0 else '-'} {number(STEP)}"
        blocks.append([f"alter vfa dc = meta_a{shift if moved == 'a' else ''}",
                       f"alter vfb dc = meta_b{shift if moved == 'b' else ''}", "op",
                       "let m_a = i(vfa)", "let m_b = i(vfb)",
                       *kept({f"into_a_{moved}_{direction}": "m_a",
                              f"into_b_{moved}_{direction}": "m_b"})])
    return "\n".join("\n".join(block) for block in blocks)


def charge_lines() -> str:
    blocks = []
    for moved, direction in MOVES:
        step = SIGNS[direction] * STEP
        blocks.append(template("stages_charge.ctl").substitute(
            moved=moved, direction=direction, step_a=number(step if moved == "a" else 0),
            step_b=number(step if moved == "b" else 0), meter=number(METER),
            abstol=number(ABSTOL), print_step=number(PRINT_STEP), stop=number(STOP),
            reached=number(STOP * (1 - 1e-6)), max_step=number(MAX_STEP)).rstrip())
    return "\n".join(blocks)


def deck_text(bench: settling.Bench, measurement: str, control: str) -> str:
    node_a, node_b = bench.pair.nodes
    output = bench.kind.output.lower()
    return template("stages.sp").substitute(
        measurement=measurement, pair=bench.pair.name, cell=bench.cell, corner=bench.corner,
        view=bench.view, models=Path(bench.models.path).resolve(),
        netlist=Path(bench.netlist).resolve(), temp=number(bench.temp), vdd=number(bench.vdd),
        load=number(bench.load), reltol=number(settling.RELTOL),
        vntol=number(settling.VNTOL), abstol=number(ABSTOL),
        sources="\n".join(sources(bench)), ports=decks.port_nodes(bench.ports),
        output=output, node_a=node_a, node_b=node_b, ramp_start=number(RAMP_START),
        ramp_end=number(RAMP_START + RAMP), meter=number(METER),
        meter_leak=number(METER_LEAK), free_ports=" ".join(free_nodes(bench)),
        free_output=f"{output}_free", control=control.rstrip())


def render(bench: settling.Bench) -> ngspice.Deck:
    """The dc deck of one pair: stage-current tables, metastable point, g's and C's."""
    grid = bench.vdd / INTERVALS
    control = template("stages.ctl").substitute(
        vdd=number(bench.vdd), grid=number(grid), points=points(), refine=refine_lines(grid),
        node_b=bench.pair.nodes[1], neighbours=neighbour_lines(), step=number(STEP),
        charges=charge_lines())
    return ngspice.Deck(f"stages {bench.cell} {bench.corner} {bench.view} {bench.pair.name}",
                        deck_text(bench, "stage currents and charges", control),
                        figure_names(), includes=[Path(bench.netlist)],
                        model_files=bench.models.hash_text())


# the admittance at a point, a second simulation of the conductances and capacitances

# low enough that every internal node follows, as it does by the end of a charge transient
FREQUENCY = 1e5

ADMITTANCES = ("ac_go_a", "ac_c_aa", "ac_gm_b", "ac_c_ba",
               "ac_gm_a", "ac_c_ab", "ac_go_b", "ac_c_bb")


def admittance_deck(bench: settling.Bench, point: tuple[float, float]) -> ngspice.Deck:
    control = template("admittance.ctl").substitute(
        point_a=number(point[0]), point_b=number(point[1]), frequency=number(FREQUENCY))
    return ngspice.Deck(f"admittance {bench.cell} {bench.corner} {bench.view} "
                        f"{bench.pair.name}", deck_text(bench, "admittance", control),
                        list(ADMITTANCES), includes=[Path(bench.netlist)],
                        model_files=bench.models.hash_text())


# transfer curves and their crossing

def transfer_curve(voltages: np.ndarray, current: np.ndarray) -> np.ndarray:
    """A stage's output voltage at zero output current against its input, NaN where none.

    current[input][output] is the current into the output node. The output rests where that
    current falls through zero as the output rises; an input with no such point, or with
    more than one, has no value.
    """
    curve = np.full(len(voltages), np.nan)
    for index, row in enumerate(current):
        falls = np.flatnonzero((row[:-1] > 0) & (row[1:] <= 0))
        if len(falls) == 1:
            low = falls[0]
            share = row[low] / (row[low] - row[low + 1])
            curve[index] = voltages[low] + share * (voltages[low + 1] - voltages[low])
    return curve


def segments(curve: np.ndarray) -> list[tuple[np.ndarray, np.ndarray]]:
    """Consecutive pairs of defined points of a curve."""
    return [(curve[index], curve[index + 1]) for index in range(len(curve) - 1)
            if not (np.isnan(curve[index]).any() or np.isnan(curve[index + 1]).any())]


def crossings(voltages: np.ndarray, curve_b: np.ndarray, curve_a: np.ndarray
              ) -> list[tuple[float, float]]:
    """Where the two transfer curves cross with a loop gain above one, as (node a, node b).

    curve_b is node b's voltage against node a's, and curve_a node a's against node b's. Both
    are taken as straight between grid points. The loop gain of a crossing is the product of
    the two curves' slopes there, and the two stable states have one below one.
    """
    line_b = np.column_stack([voltages, curve_b])
    line_a = np.column_stack([curve_a, voltages])
    found = []
    for start_b, end_b in segments(line_b):
        along_b = end_b - start_b
        for start_a, end_a in segments(line_a):
            along_a = end_a - start_a
            determinant = along_b[0] * along_a[1] - along_b[1] * along_a[0]
            if determinant == 0:
                continue
            gap = start_a - start_b
            share_b = (gap[0] * along_a[1] - gap[1] * along_a[0]) / determinant
            share_a = (gap[0] * along_b[1] - gap[1] * along_b[0]) / determinant
            gain = along_b[1] / along_b[0] * along_a[0] / along_a[1]
            if 0 <= share_b < 1 and 0 <= share_a < 1 and gain > 1:
                point = start_b + share_b * along_b
                found.append((float(point[0]), float(point[1])))
    return found


# results

@dataclass(frozen=True)
class Stage:
    """The stage that drives one node of the pair, at the metastable point (S)."""
    g_m: float
    g_o: float


@dataclass
class Tables:
    """Currents into each node over the grid (A), indexed [node b's voltage][node a's]."""
    voltages: np.ndarray
    into_a: np.ndarray
    into_b: np.ndarray

    def transfer_curves(self) -> tuple[np.ndarray, np.ndarray]:
        """Node b's rest against node a, and node a's rest against node b."""
        return (transfer_curve(self.voltages, self.into_b.T),
                transfer_curve(self.voltages, self.into_a))


@dataclass
class Stages:
    """A pair's dc deck read and checked.

    point holds the metastable voltages of the pair's nodes[0] and nodes[1], stages[i] drives
    node i, and capacitance[i][j] is dQ_i/dV_j.
    """
    point: tuple[float, float]
    stages: tuple[Stage, Stage]
    capacitance: tuple[tuple[float, float], tuple[float, float]]
    rest: tuple[float, float]
    tables: Tables
    crossing: tuple[float, float]
    tau: float

    @property
    def conductance(self) -> tuple[tuple[float, float], tuple[float, float]]:
        first, second = self.stages
        return ((first.g_o, first.g_m), (second.g_m, second.g_o))


def starting_point(pair: Pair, measured: Stages) -> dict[str, float]:
    """The metastable voltage of each node of the pair by name, as an .ic start."""
    return dict(zip(pair.nodes, measured.point))


def small_signal_tau(capacitance, conductance) -> float:
    """1 over the positive root s of det(s C + G) = 0."""
    try:
        capacitance = np.asarray(capacitance, dtype=float)
        conductance = np.asarray(conductance, dtype=float)
    except (TypeError, ValueError):
        raise StagesError("C and G must be 2 by 2 matrices of numbers") from None
    if capacitance.shape != (2, 2) or conductance.shape != (2, 2):
        raise StagesError("C and G must be 2 by 2 matrices")
    if not (np.isfinite(capacitance).all() and np.isfinite(conductance).all()):
        raise StagesError("C and G must be finite")
    (c11, c12), (c21, c22) = capacitance
    (g11, g12), (g21, g22) = conductance
    roots = np.roots([c11 * c22 - c12 * c21, c11 * g22 + c22 * g11 - c12 * g21 - c21 * g12,
                      g11 * g22 - g12 * g21])
    growing = [root.real for root in roots if root.imag == 0 and root.real > 0]
    if not growing:
        raise StagesError(f"det(s C + G) has no positive root (roots {roots.tolist()})")
    return 1 / max(growing)


def is_number(item) -> bool:
    return (isinstance(item, (int, float)) and not isinstance(item, bool)
            and math.isfinite(item))


def value(figures: dict[str, float], name: str, where: str) -> float:
    if name not in figures:
        raise StagesError(f"{where}: the dc deck printed no {name}")
    number_ = figures[name]
    if not is_number(number_):
        raise StagesError(f"{where}: {name} is {number_!r}, not a number")
    return float(number_)


def tables(figures: dict[str, float], where: str) -> Tables:
    supply = value(figures, "supply", where)
    if not supply > 0:
        raise StagesError(f"{where}: supply is {supply:g}, not a positive voltage")
    size = INTERVALS + 1
    into = {node: np.array([value(figures, current_figure(node, index), where)
                            for index in range(points())]).reshape(size, size)
            for node in NODES}
    return Tables(np.linspace(0, supply, size), into["a"], into["b"])


def read(figures: dict[str, float], where: str) -> Stages:
    """The dc deck's figures, each checked by name, and the pair's small-signal tau."""
    grid = tables(figures, where)
    point = tuple(value(figures, name, where) for name in POINT)
    rest = tuple(value(figures, name, where) for name in REST)
    go_a, gm_a, go_b, gm_b = (value(figures, name, where) for name in CONDUCTANCES)
    c_aa, c_ab, c_ba, c_bb = (value(figures, name, where) for name in CAPACITANCES)
    stages = (Stage(gm_a, go_a), Stage(gm_b, go_b))
    capacitance = ((c_aa, c_ab), (c_ba, c_bb))

    for node, stage in zip(NODES, stages):
        if not (stage.g_m > 0 and stage.g_o > 0):
            raise StagesError(f"{where}: the stage that drives node {node} is not inverting at "
                              f"the metastable point (g_m {stage.g_m:.4g} S, g_o "
                              f"{stage.g_o:.4g} S)")
    for node, own in zip(NODES, (c_aa, c_bb)):
        if not own > 0:
            raise StagesError(f"{where}: node {node}'s own capacitance is {own:.4g} F")

    found = crossings(grid.voltages, *grid.transfer_curves())
    if not found:
        raise StagesError(f"{where}: the transfer curves have no metastable crossing")
    if len(found) > 1:
        shown = ", ".join(f"({first:.3f}, {second:.3f}) V" for first, second in found)
        raise StagesError(f"{where}: the transfer curves cross {len(found)} times with a loop "
                          f"gain above one, at {shown}")
    crossing = found[0]
    interval = grid.voltages[1]
    if any(abs(deck - table) > interval for deck, table in zip(point, crossing)):
        raise StagesError(f"{where}: the deck's metastable point ({point[0]:.4f}, "
                          f"{point[1]:.4f}) V is not the tables' crossing ({crossing[0]:.4f}, "
                          f"{crossing[1]:.4f}) V")

    conductance = ((go_a, gm_a), (gm_b, go_b))
    try:
        time_constant = small_signal_tau(capacitance, conductance)
    except StagesError as error:
        raise StagesError(f"{where}: {error}") from None

    # the residual currents put the point G^-1 times them away from the true one
    offset = np.abs(np.linalg.solve(np.array(conductance), np.array(rest))).max()
    if offset > RESIDUAL:
        raise StagesError(f"{where}: the residual currents {rest[0]:.3g} and {rest[1]:.3g} A "
                          f"put the metastable point {offset * 1e6:.3g} uV off, over "
                          f"{RESIDUAL * 1e6:g} uV")
    return Stages(point, stages, capacitance, rest, grid, crossing, time_constant)


def ratio_misses(small_signal: float, fitted: float, where: str) -> list[str]:
    """Small-signal tau against fitted tau, within RATIO either way."""
    for name, time in (("small-signal tau", small_signal), ("fitted tau", fitted)):
        if not (is_number(time) and time > 0):
            raise StagesError(f"{where}: {name} is {time!r}, not a positive time")
    ratio = small_signal / fitted
    if 1 / RATIO <= ratio <= RATIO:
        return []
    return [f"tau small-signal MISS: {where} small-signal {small_signal * 1e12:.3f} ps against "
            f"fitted {fitted * 1e12:.3f} ps, ratio {ratio:.3f} outside {1 / RATIO:.3f} to "
            f"{RATIO:g}"]
