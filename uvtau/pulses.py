import math
from dataclasses import dataclass, field

import numpy as np

from . import checks, constraints, decks, liberty, ngspice, unseen
from .cellmodel import Cell, Constraint, Header
from .cells import Kind, PulseKind
from .constraints import (CHECK_STEP, GAP, RAIL_SHARE, START, STOP_AFTER, Bench, Edge,
                          thresholds)
from .decks import NS, number, template

TIMING_TYPE = "min_pulse_width"

# a pulse too short to reach its rail keeps a flat top this long, since alter cannot change
# the number of PWL points and a top of zero length makes ngspice warn of non-increasing times
TOP = 1e-15

# the bracket's short end crosses both thresholds by this much of width
SHORTEST = 1e-12

# a long pulse lasts this much longer than its full-swing width: the bracket's long end,
# and the reference of the push-out method
LONG = 1.0 * NS
REFERENCE = 2.0 * NS

# Near its boundary a partial-swing pulse moved clock to Q by 0.02 of the reference in
# 0.01 ps of width (hd dfxtp_1, low clock pulse at 1.5 ns), so push-out halves a 2 ns bracket
# 19 times (0.004 ps) to land within 0.01 of the 10 percent point. A wider bracket gets one
# halving more for every doubling.
HALVINGS = {"push_out": 19, "pass_fail": 12}
SPAN = 2.0 * NS

# Longest ngspice step of a pulse transient. Halving 3 ps moved no reference or 10 percent
# width of hd dfxtp_1's, hdll dfrtp_4's and hdll dlxtn_1's pulses at their smallest slews by
# more than 0.122 ps (RESET_B's width). Halving 4 ps moved RESET_B's reference by 0.281 ps
# and its width by 0.309 ps, and halving 5 ps hd dfxtp_1's high clock pulse at 0.01 ns by
# 0.254 ps (runs of 2026-12-20).
MAX_STEP = 3e-12

# D settles this long before a clock pulse begins, so that setup is met long before the
# capture; moving it to 1 ns moved hd dfxtp_1's references and 10 percent widths of the high
# pulse by at most 0.1 ps at 0.01 and 1.5 ns
DATA_WAIT = START


@dataclass
class Pulse:
    """One pulse search: the pin's starting edges, then one pulse whose width is the vector at.

    Rise is the high pulse and fall the low one. first and second are the distances of the
    pulse's two input thresholds from its base level, as shares of the supply.
    """
    label: str
    kind: PulseKind
    edge: str
    row: int
    slew: float
    load: float
    ramp: float
    edges: dict[str, list[Edge]]
    idle: dict[str, int]
    ready: float
    first: float
    second: float
    settle: float
    bracket: tuple[float, float]
    reference: float
    halvings: dict[str, int]
    expect: int
    trigger: tuple[str, str]
    output_edge: str
    history: str = "dc"

    @property
    def name(self) -> str:
        side = "high" if self.edge == "rise" else "low"
        return (f"{self.kind.pin} {TIMING_TYPE} {side} pulse storing {self.expect}"
                f"{constraints.history_phrase(self.history)} at {self.slew:g} ns")

    @property
    def base(self) -> int:
        """The pin's level before and after the pulse."""
        return 0 if self.edge == "rise" else 1


@dataclass
class Plan:
    """One pin's pulse tables: a search at every slew of the index and where pass-fail runs."""
    kind: PulseKind
    label: str
    index: list[float]
    percent: float
    pass_fail: set[int] = field(default_factory=set)


def shares(header: Header, edge: str) -> tuple[float, float]:
    """Distances of a pulse's first and second input thresholds from its base level."""
    rise = header.input_threshold_pct_rise / 100
    fall = header.input_threshold_pct_fall / 100
    return (rise, fall) if edge == "rise" else (1 - fall, 1 - rise)


def shape(width: float, ramp: float, first: float, second: float) -> tuple[float, float]:
    """Swing, as a share of the supply, and flat top of a pulse of this width.

    The width runs from the first threshold crossing to the second. Both ramps keep the
    table's slope, so a pulse shorter than its full-swing width turns at a lower apex.
    """
    if not math.isfinite(width) or not ramp > 0:
        raise ValueError(f"a pulse of {width} s on a ramp of {ramp} s")
    swing = min(1.0, ((width - TOP) / ramp + first + second) / 2)
    if swing <= max(first, second):
        raise ValueError(f"a pulse of {width / NS:g} ns does not cross both thresholds")
    return swing, width - (2 * swing - first - second) * ramp


def full_swing(ramp: float, first: float, second: float) -> float:
    """The shortest width that reaches the rail."""
    return (2 - first - second) * ramp + TOP


def floor(header: Header, slew: float) -> float:
    """The pin's full-swing ramp in ns, below which no written pulse width goes."""
    return header.ramp_time(slew * NS) / NS


def halvings(width: float) -> dict[str, int]:
    extra = max(0, math.ceil(math.log2(width / SPAN)))
    return {method: count + extra for method, count in HALVINGS.items()}


def clears(kind: Kind, pin: str) -> int | None:
    """The value an asynchronous pin forces Q to, or None for another pin."""
    if kind.group_attributes.get("clear") == f"!{pin}":
        return 0
    if kind.group_attributes.get("preset") == f"!{pin}":
        return 1
    return None


def values(kind: Kind, pulse: PulseKind) -> tuple[int, ...]:
    """The values that a pulse of the pin is searched storing.

    A clock or gate pulse stores either value, and the larger width of the two is written (on
    hd dfxtp_1 at 0.01 ns the high pulse needs 44 ps more to store 1, the low one 36 ps more
    to store 0); an asynchronous pin forces its own.
    """
    forced = clears(kind, pulse.pin)
    return (0, 1) if forced is None else (forced,)


def histories(kind: Kind, pulse: PulseKind) -> tuple[str, ...]:
    """The starting histories that a pin's pulses are searched in: from the dc operating
    point, and after a full clock cycle (a closing and opening of the latch) on the value
    held before the pulse."""
    return ("dc", "clocked")


def layout(kind: Kind, pulse: PulseKind, edge: str, sharp: float, stored: int,
           settle: float = 0.0, history: str = "dc"
           ) -> tuple[dict[str, list[Edge]], float, tuple[str, str]]:
    """Sharp edges that set the starting state before one pulse of pin, which then stores.

    Returns the edges, the time at which the pulse starts, and the pin edge that the delay to
    Q is measured from.
    """
    pin = pulse.pin
    edges: dict[str, list[Edge]] = {name: [] for name in kind.idle}
    level = dict(kind.idle)
    constraints.history_phrase(history)
    if history == "clocked" and not settle > 0:
        raise ValueError(f"{pin} {edge} pulse: a clock cycle of {settle} s")

    def move(name: str, start: float) -> float:
        level[name] = 1 - level[name]
        edges[name].append(Edge(start, sharp, level[name]))
        return start + sharp

    def run_in(now: float) -> float:
        # ordinary operation: a full clock cycle on the value held before the pulse
        if history != "clocked":
            return now
        return move(kind.clock, move(kind.clock, now) + settle) + settle

    now = 0.1 * NS
    forced = clears(kind, pin)
    if forced is not None:
        # a clock edge stores the other value, then the pin forces its own
        if stored != forced:
            raise ValueError(f"{pin} forces {forced}, not {stored}")
        trigger = (pin, "fall")
        if forced == 0:
            now = move("D", now) + GAP
        now = move(kind.clock, run_in(now)) + START
        ready = move(kind.clock, now) + START
        return finish(edges, level, pin, edge, ready, trigger)

    # D holds the other value first
    if stored == 0:
        now = move("D", now) + GAP
    now = run_in(now)
    if kind.group == "latch":
        # the latch opens long enough for Q to follow D, closes, and D changes while it is
        # opaque
        trigger = (pin, "fall")
        now = move(pin, now) + max(START, constraints.ASSERTED)
        now = move(pin, now) + GAP
        ready = move("D", now) + START
    elif edge == "rise":
        # a clock pulse stores the other value, and D changes long before the measured pulse
        trigger = (pin, "rise")
        now = move(pin, now) + START
        now = move(pin, now) + GAP
        ready = move("D", now) + DATA_WAIT
    else:
        # the clock rises and stays high while D changes; the low pulse lets the master take
        # D and its end captures it
        trigger = (pin, "rise")
        now = move(pin, now) + START
        ready = move("D", now) + START
    return finish(edges, level, pin, edge, ready, trigger)


def finish(edges: dict[str, list[Edge]], level: dict[str, int], pin: str, edge: str,
           ready: float, trigger: tuple[str, str]
           ) -> tuple[dict[str, list[Edge]], float, tuple[str, str]]:
    if level[pin] != (0 if edge == "rise" else 1):
        raise ValueError(f"{pin} {edge} pulse: the pin is not at its base level before the pulse")
    return edges, ready, trigger


def plan_pulse(label: str, kind: Kind, pulse: PulseKind, edge: str, expect: int, row: int,
               slew: float, load: float, header: Header, sharp_slew: float,
               history: str = "dc") -> Pulse:
    ramp = header.ramp_time(slew * NS)
    first, second = shares(header, edge)
    settle = decks.settle_time(load, kind.drive)
    edges, ready, trigger = layout(kind, pulse, edge, header.ramp_time(sharp_slew * NS), expect,
                                   settle, history)
    full = full_swing(ramp, first, second)
    bracket = (TOP + abs(first - second) * ramp + SHORTEST, full + LONG)
    made = Pulse(label, pulse, edge, row, slew, load, ramp, edges, dict(kind.idle), ready,
                 first, second, settle, bracket, full + REFERENCE,
                 halvings(bracket[1] - bracket[0]), expect, trigger,
                 constraints.direction(expect), history)
    for width in (*bracket, made.reference):
        pwl_points(made, pulse.pin, width)
    return made


def pwl_points(pulse: Pulse, pin: str, width: float, vdd: float = 1.0
               ) -> list[tuple[float, float]]:
    """Time and level of every corner of a pin's source; raises where times do not increase."""
    level = pulse.idle[pin]
    points = [(0.0, level * vdd)]
    for edge in pulse.edges[pin]:
        points += [(edge.start, level * vdd), (edge.start + edge.ramp, edge.level * vdd)]
        level = edge.level
    if pin == pulse.kind.pin:
        swing, top = shape(width, pulse.ramp, pulse.first, pulse.second)
        apex = (level + (swing if level == 0 else -swing)) * vdd
        rising = pulse.ready + swing * pulse.ramp
        points += [(pulse.ready, level * vdd), (rising, apex), (rising + top, apex),
                   (rising + top + swing * pulse.ramp, level * vdd)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{pulse.name}: corners of {pin} do not increase at width "
                         f"{width / NS:g} ns")
    return points


def pwl_source(pulse: Pulse, pin: str, vdd: float) -> str:
    points = pwl_points(pulse, pin, pulse.reference, vdd)
    return (f"v{pin} {pin.lower()} 0 pwl("
            f"{' '.join(f'{number(time)} {number(level)}' for time, level in points)})")


def vector_name(pin: str) -> str:
    return f"p_{pin.lower()}"


def corner_vector(pulse: Pulse, vdd: float) -> list[str]:
    """Control lines that hold the pulsed pin's fixed corners in a vector of full precision.

    alter takes a vector's values as they are, where a list in brackets passes through six
    digits, which would merge a 1 fs top with its apex.
    """
    pin = pulse.kind.pin
    name = vector_name(pin)
    points = pwl_points(pulse, pin, pulse.reference, vdd)
    lines = [f"let {name} = vector({2 * len(points)})"]
    for number_of, (time, level) in enumerate(points[:-3]):
        lines += [f"let {name}[{2 * number_of}] = {number(time)}",
                  f"let {name}[{2 * number_of + 1}] = {number(level)}"]
    return lines


def alter_lines(pulse: Pulse, vdd: float) -> str:
    """Control lines that set the pulse's apex, top and end from the width in the vector at."""
    pin = pulse.kind.pin
    name = vector_name(pin)
    count = len(pwl_points(pulse, pin, pulse.reference))
    apex = 2 * (count - 3)
    shares_sum = number(pulse.first + pulse.second)
    ramp = number(pulse.ramp)
    base = number(pulse.base * vdd)
    toward = "-" if pulse.base else "+"
    return "\n".join([
        f"let p_swing = ((at - {number(TOP)}) / {ramp} + {shares_sum}) / 2",
        "if p_swing gt 1",
        "  let p_swing = 1",
        "end",
        f"let p_top = at - (2 * p_swing - {shares_sum}) * {ramp}",
        f"let {name}[{apex}] = {number(pulse.ready)} + p_swing * {ramp}",
        f"let {name}[{apex + 1}] = {base} {toward} p_swing * {number(vdd)}",
        f"let {name}[{apex + 2}] = {name}[{apex}] + p_top",
        f"let {name}[{apex + 3}] = {name}[{apex + 1}]",
        f"let {name}[{apex + 4}] = {name}[{apex + 2}] + p_swing * {ramp}",
        f"let {name}[{apex + 5}] = {base}",
        f"alter @v{pin.lower()}[pwl] = {name}",
    ])


def settled(pulse: Pulse) -> float:
    """Time at which Q is read, less the width: the pulse's end at full swing, then settling."""
    return pulse.ready + (pulse.first + pulse.second) * pulse.ramp + pulse.settle


def run_block(pulse: Pulse, method: str, output: str, header: Header, vdd: float) -> str:
    """One transient at the width held in the vector at, leaving stored and verdicts."""
    high = pulse.expect == 1
    level = number((1 - RAIL_SHARE) * vdd if high else RAIL_SHARE * vdd)
    measures = ""
    verdict = []
    if method == "push_out":
        pin, edge = pulse.trigger
        measures = template("push_out.ctl").substitute(
            related=pin.lower(), related_level=number(thresholds(header, edge, vdd, "input")),
            related_edge=edge, start=number(pulse.ready), output=output.lower(),
            output_level=number(thresholds(header, pulse.output_edge, vdd, "output")),
            output_edge=pulse.output_edge, level=level)
        verdict = ["let delay = $delay", "let rail = $rail",
                   "let pushed = stored * (delay le po_limit)"]
    return template("run.ctl").substitute(
        alters=alter_lines(pulse, vdd), settled=number(settled(pulse)),
        window="let m_settled = m_settled + at", after=number(STOP_AFTER), step=number(MAX_STEP),
        retry=number(MAX_STEP * decks.RETRY_SHARE), output=output.lower(),
        compare="gt" if high else "lt", level=level, measures=measures.rstrip(),
        verdict="\n".join(verdict)).rstrip()


def figure_prefix(pulse: Pulse) -> str:
    return pulse.label.lower()


def preamble(pulse: Pulse, vdd: float) -> list[str]:
    # run.ctl's window starts at lead, which no pulse moves
    return ["let lead = 0", *corner_vector(pulse, vdd)]


def row_key(pulse: Pulse) -> tuple[str, str, int, str]:
    return pulse.kind.pin, pulse.edge, pulse.expect, pulse.history


def rows_of(pulses: list[Pulse]) -> list[list[Pulse]]:
    """Pulses of one pin, edge and stored value, each row in order along the slew."""
    rows: dict[tuple, list[Pulse]] = {}
    for pulse in pulses:
        rows.setdefault(row_key(pulse), []).append(pulse)
    return [sorted(row, key=lambda pulse: pulse.slew) for row in rows.values()]


def row_name(pulses: list[Pulse]) -> str:
    first = pulses[0]
    side = "high" if first.edge == "rise" else "low"
    count = f"{len(pulses)} point{'s' if len(pulses) > 1 else ''}"
    return (f"{first.kind.pin} {TIMING_TYPE} {side} pulse storing {first.expect}"
            f"{constraints.history_phrase(first.history)}, {count}")


def row_body(pulses: list[Pulse], pass_fail: set[int], percent: float, output: str,
             header: Header, vdd: float,
             windows: dict[str, constraints.Window] | None = None) -> tuple[str, list[str]]:
    """Control lines of a row of pulse searches along the slew, each with its own reference.

    The first point searches the full bracket and each later one a narrow bracket about the
    value that the points before it extrapolate to, as constraint rows do. With windows
    every point searches its own fixed bracket by the pin's own method alone.
    """
    lines = [f"* row: {row_name(pulses)}"]
    expect = []
    earlier: dict[str, list[tuple[float, str]]] = {"push_out": [], "pass_fail": []}
    for pulse in pulses:
        prefix = figure_prefix(pulse)
        failed = f"echo uvtau: error: {pulse.name}:"
        lines += [f"* {pulse.label}: {pulse.name}", *preamble(pulse, vdd)]
        if windows is None:
            methods = ["push_out"] + ["pass_fail"] * (pulse.row in pass_fail)
        else:
            methods = [pulse.kind.method]
        if "push_out" in methods:
            lines += [f"let at = {number(pulse.reference)}", "let po_limit = 1",
                      run_block(pulse, "push_out", output, header, vdd),
                      "if stored eq 0",
                      f"  {failed} the reference of {pulse.reference / NS:g} ns does not store",
                      "end", f"let {prefix}_reference = delay", f"print {prefix}_reference",
                      f"let po_limit = delay * {number(constraints.degrade(percent))}"]
            expect.append(f"{prefix}_reference")
        full = not earlier["push_out"]
        for method in methods:
            name = f"{prefix}_{method}"
            halvings = pulse.halvings[method]
            run = run_block(pulse, method, output, header, vdd)
            if windows is not None:
                lines.append(constraints.method_search(
                    pulse.label, name, method, run, pulse.bracket, halvings, failed,
                    window=windows[pulse.label]))
                expect += [name, f"{name}_outside"]
                continue
            start = constraints.centre_lines(earlier[method], pulse.slew, pulse.bracket,
                                             halvings)
            if method == "pass_fail" and not start and full:
                # both methods start from the full bracket, whose ends serve both
                start = constraints.shared_ends(failed, pulse.bracket)
            lines.append(constraints.method_search(pulse.label, name, method, run,
                                                   pulse.bracket, halvings, failed, start))
            earlier[method].append((pulse.slew, name))
            expect.append(name)
    return "\n".join(lines), expect


def search_body(pulse: Pulse, pass_fail: bool, percent: float, output: str, header: Header,
                vdd: float) -> tuple[str, list[str]]:
    """A row of one pulse: both methods' bisections of the width from the full bracket."""
    return row_body([pulse], {pulse.row} if pass_fail else set(), percent, output, header,
                    vdd)


def check_body(pulse: Pulse, at: float | None, pass_fail_at: float | None, output: str,
               header: Header, vdd: float, percent: float) -> tuple[str, list[str]]:
    """Control lines that simulate a pulse at its measured 10 percent width and either side of
    its pass-fail width, in the search's own windows."""
    if at is None and pass_fail_at is None:
        raise ValueError(f"{pulse.name}: a check at no width")
    prefix = figure_prefix(pulse)
    lines = [f"* {pulse.label}: checks of {pulse.name}", *preamble(pulse, vdd),
             "let po_limit = 1"]
    expect = []

    def simulate(width: float, method: str, names: dict[str, str]) -> None:
        lines.extend([f"let at = {number(width)}", run_block(pulse, method, output, header, vdd)])
        for figure, vector in names.items():
            lines.extend([f"let {prefix}_{figure} = {vector}", f"print {prefix}_{figure}"])
            expect.append(f"{prefix}_{figure}")

    if at is not None:
        simulate(pulse.reference, "push_out", {"check_reference": "delay"})
        lines.append(f"let po_limit = delay * {number(constraints.degrade(percent))}")
        simulate(at, "push_out", {"check_delay": "delay", "check_stored": "stored"})
    if pass_fail_at is not None:
        simulate(pass_fail_at + CHECK_STEP, "pass_fail", {"safe_stored": "stored"})
        simulate(pass_fail_at - CHECK_STEP, "pass_fail", {"unsafe_stored": "stored"})
    return "\n".join(lines), expect


def render(bench: Bench, pulse: Pulse, body: str, measurement: str) -> str:
    sources = "\n".join(pwl_source(pulse, pin, bench.vdd) for pin in pulse.idle)
    return template("nominal.sp").substitute(
        measurement=measurement, cell=bench.cell, corner=bench.corner, view=bench.view,
        models=bench.models.path.resolve(), netlist=bench.netlist.resolve(),
        temp=number(bench.temp), vdd=number(bench.vdd), load=number(pulse.load), params="",
        sources=sources, ports=decks.port_nodes(bench.ports), output=bench.kind.output.lower(),
        body=body)


def deck(bench: Bench, pulse: Pulse, body: str, expect: list[str], purpose: str,
         name: str | None = None) -> ngspice.Deck:
    name = name or pulse.name
    text = render(bench, pulse, body, f"{purpose} of {name}")
    return ngspice.Deck(f"{purpose} {bench.cell} {name} {bench.corner} {bench.view}",
                        text, expect, includes=[bench.netlist],
                        model_files=bench.models.hash_text())


def row_deck(bench: Bench, pulses: list[Pulse], pass_fail: set[int], percent: float,
             windows: dict[str, constraints.Window] | None = None) -> ngspice.Deck:
    body, expect = row_body(pulses, pass_fail, percent, bench.kind.output, bench.header,
                            bench.vdd, windows)
    purpose = "pulse search" if windows is None else "unseen pulse search"
    made = deck(bench, pulses[0], body, expect, purpose, row_name(pulses))
    made.points = constraints.points_of(pulses, expect)
    return made


def search_deck(bench: Bench, pulse: Pulse, pass_fail: bool, percent: float) -> ngspice.Deck:
    return row_deck(bench, [pulse], {pulse.row} if pass_fail else set(), percent)


def check_row_deck(bench: Bench, points: list[tuple[Pulse, float | None, float | None]],
                   percent: float) -> ngspice.Deck:
    """Checks of a row's pulses, each at its measured 10 percent width, either side of its
    pass-fail width, or both, each pulse with its own reference."""
    bodies, expect = [], []
    for pulse, at, pass_fail_at in points:
        widths = [] if at is None else [at]
        if pass_fail_at is not None:
            widths += [pass_fail_at - CHECK_STEP, pass_fail_at + CHECK_STEP]
        for width in widths:
            pwl_points(pulse, pulse.kind.pin, width)
        body, names = check_body(pulse, at, pass_fail_at, bench.kind.output, bench.header,
                                 bench.vdd, percent)
        bodies.append(body)
        expect += names
    chosen = [pulse for pulse, _, _ in points]
    made = deck(bench, chosen[0], "\n".join(bodies), expect, "pulse check", row_name(chosen))
    made.points = constraints.points_of(chosen, expect)
    return made


def check_deck(bench: Bench, pulse: Pulse, at: float | None, pass_fail_at: float | None,
               percent: float) -> ngspice.Deck:
    return check_row_deck(bench, [(pulse, at, pass_fail_at)], percent)


# tables

def line(plan: Plan, bench: Bench, prefix: str, slews: list[float]) -> list[Pulse]:
    return [plan_pulse(f"{prefix}{plan.label}{edge[0]}{value}"
                       f"{constraints.HISTORIES[history]}_{row}", bench.kind, plan.kind, edge,
                       value, row, slew, bench.load, bench.header, bench.sharp_slew, history)
            for edge in plan.kind.edges for value in values(bench.kind, plan.kind)
            for history in histories(bench.kind, plan.kind) for row, slew in enumerate(slews)]


def grid_pulses(plan: Plan, bench: Bench) -> list[Pulse]:
    return line(plan, bench, "", plan.index)


def centre_pulses(plan: Plan, bench: Bench) -> list[Pulse]:
    """Fresh searches at the centre of every interval, for the unseen-point check."""
    return line(plan, bench, "u", unseen.centres(plan.index))


def widest(pulses: list[Pulse], figures: dict[str, float], method: str = "push_out"
           ) -> dict[tuple[str, int], Pulse]:
    """By edge and row, the search whose stored value and starting history need the longest
    pulse."""
    chosen: dict[tuple[str, int], Pulse] = {}
    for pulse in pulses:
        width = constraints.value(figures, f"{figure_prefix(pulse)}_{method}")
        key = (pulse.edge, pulse.row)
        if key not in chosen or width > constraints.value(
                figures, f"{figure_prefix(chosen[key])}_{method}"):
            chosen[key] = pulse
    return chosen


def measured_tables(plan: Plan, pulses: list[Pulse], figures: dict[str, float], length: int,
                    method: str = "push_out") -> dict[str, np.ndarray]:
    """One method's widths in ns, as measured, by table name: the longer of the two stored
    values."""
    tables = {}
    chosen = widest(pulses, figures, method)
    for edge in plan.kind.edges:
        table = np.full(length, np.nan)
        for (chosen_edge, row), pulse in chosen.items():
            if chosen_edge == edge and 0 <= row < length:
                table[row] = constraints.value(figures, f"{figure_prefix(pulse)}_{method}") / NS
        if not np.isfinite(table).all() or (table <= 0).any():
            raise ValueError(f"{plan.kind.pin} {TIMING_TYPE} {edge}: the line of searches is "
                             f"not whole or holds a width that is not positive")
        tables[constraints.table_name(edge)] = table
    return tables


def floored(header: Header, index: list[float], tables: dict[str, np.ndarray]
            ) -> dict[str, np.ndarray]:
    """The written tables: each measured width, or the full-swing ramp where that is longer."""
    ramps = np.array([floor(header, slew) for slew in index])
    return {name: np.maximum(table, ramps) for name, table in tables.items()}


def pulse_model(plan: Plan, index: list[float], tables: dict[str, np.ndarray]) -> Constraint:
    return Constraint(plan.kind.pin, plan.kind.pin, TIMING_TYPE, list(index), [],
                      rise_constraint=tables.get("rise_constraint"),
                      fall_constraint=tables.get("fall_constraint"),
                      violation_delay_degrade_pct=plan.percent)


def at_floor(cells: list[Cell], header: Header) -> tuple[int, int]:
    """Written pulse-width entries that stand at the full-swing ramp, and all of them."""
    count = total = 0
    for cell in cells:
        for item in cell.constraints:
            if item.timing_type != TIMING_TYPE:
                continue
            ramps = [float(liberty.number(floor(header, slew))) for slew in item.index_1]
            for name in liberty.CONSTRAINT_TABLES:
                table = getattr(item, name)
                if table is None:
                    continue
                if np.shape(table) != (len(ramps),) or not np.isfinite(table).all():
                    raise ValueError(f"{cell.name} {item.pin} {TIMING_TYPE} {name}: not a "
                                     f"finite line on its index")
                count += sum(float(liberty.number(value)) == ramp
                             for value, ramp in zip(table, ramps))
                total += len(ramps)
    return count, total


def windows(plan: Plan, pulses: list[Pulse], model: Constraint, percent: float,
            picoseconds: float) -> dict[str, constraints.Window]:
    """Each unseen search's window about the written (floored) width read at its slew."""
    method = plan.kind.method
    made = {}
    for pulse in pulses:
        centre = unseen.linear(model.index_1, getattr(model, constraints.table_name(pulse.edge)),
                               pulse.slew) * NS
        resolution = (pulse.bracket[1] - pulse.bracket[0]) / 2 ** pulse.halvings[method]
        made[pulse.label] = constraints.window(centre, pulse.bracket, resolution, percent,
                                               picoseconds)
    return made


def centre_tables(plan: Plan, header: Header, pulses: list[Pulse], figures: dict[str, float]
                  ) -> tuple[dict[str, np.ndarray], dict[str, np.ndarray]]:
    """Floored widths in ns of unseen searches in fixed windows, and where a window held none.

    A width below its window is known exactly once floored, where the pin's full-swing ramp
    reaches the window.
    """
    method = plan.kind.method
    centres = unseen.centres(plan.index)
    found: dict[tuple[str, int], list[tuple[float, float]]] = {}
    for pulse in pulses:
        found.setdefault((pulse.edge, pulse.row), []).append(
            constraints.windowed(figures, f"{figure_prefix(pulse)}_{method}"))
    tables, masks = {}, {}
    for edge in plan.kind.edges:
        table, mask = np.full(len(centres), np.nan), np.zeros(len(centres))
        for (found_edge, row), entries in found.items():
            if found_edge == edge and 0 <= row < len(centres):
                width, outside = constraints.combined(entries)
                ramp = floor(header, centres[row])
                if outside < 0 and ramp >= width:
                    outside = 0
                table[row], mask[row] = max(width, ramp), outside
        if not np.isfinite(table).all() or (table <= 0).any():
            raise ValueError(f"{plan.kind.pin} {TIMING_TYPE} {edge}: the line of searches is "
                             f"not whole or holds a width that is not positive")
        tables[constraints.table_name(edge)] = table
        masks[constraints.table_name(edge)] = mask
    return tables, masks


def check_unseen(label: str, plan: Plan, model: Constraint, fresh: dict[str, np.ndarray],
                 percent: float, picoseconds: float,
                 outside: dict[str, np.ndarray] | None = None) -> unseen.Result:
    """The worst centre of the written tables against a fresh, floored search there."""
    fresh_model = pulse_model(plan, unseen.centres(model.index_1), fresh)
    results = unseen.compare_line(label, model, fresh_model, liberty.CONSTRAINT_TABLES, outside)
    return unseen.worst(results, percent, picoseconds)


@dataclass
class Checked:
    """A pulse whose check deck simulates its 10 percent width, its pass-fail width, or both."""
    pulse: Pulse
    push_out: bool
    pass_fail: bool


def judge(arc: str, checked: Checked, figures: dict[str, float], percent: float
          ) -> list[checks.Verdict]:
    prefix = figure_prefix(checked.pulse)

    def figure(name: str) -> float:
        return constraints.value(figures, f"{prefix}_{name}")

    verdicts = []
    if checked.push_out:
        verdicts.append(checks.push_out(arc, figure("check_reference"), figure("check_delay"),
                                        figure("check_stored"), percent))
    if checked.pass_fail:
        verdicts.append(checks.pass_fail(arc, figure("safe_stored"), figure("unsafe_stored")))
    if not verdicts:
        raise ValueError(f"{arc}: nothing to judge")
    return verdicts
