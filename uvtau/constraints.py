import math
from dataclasses import dataclass, field

import numpy as np

from . import decks, liberty, ngspice, unseen
from .cellmodel import Constraint, Header
from .cells import ConstraintKind, Kind
from .decks import NS, number, template

# nominal bracket of every search, in seconds of the constraint's own signed offset; removal
# is met well after the clock edge, so its bracket sits later
BRACKET = (-1.0 * NS, 1.0 * NS)
REMOVAL_BRACKET = (-0.5 * NS, 1.5 * NS)

# Near the cell's balance point clock to Q grows by up to 0.05 of its reference a picosecond
# of offset, so the push-out search halves 16 times (0.03 ps) to land within 0.01 of the
# 10 percent point; pass-fail and glitch values are checked 1 ps either side and need 12.
HALVINGS = {"push_out": 16, "pass_fail": 12, "glitch": 12}

# the push-out reference: the constrained edge this far from the clock edge
REFERENCE = 2.0 * NS

# time between the edges that set the starting state and the next edge
GAP = 0.1 * NS

# a starting pulse lasts this long, and the measured edges may follow it this soon where
# their delay is measured; a glitch bound watches Q from then on, so there Q settles first
START = 0.3 * NS

# An asynchronous pin is held asserted, and a latch held open, at least this long before the
# constrained edge can come, even at the bracket's far end. After 0.3 ns the extracted hd
# dfrtp_4's master was half reset and Q rose again ahead of the clock, and the extracted hdll
# dlxtn_1 still held Q at 0 V when D fell (release probe of 2026-12-20).
ASSERTED = 1.0 * NS

# Longest ngspice step in a search transient. Halving 5 ps moved no push-out or reference
# figure at the halving test's points by more than 0.244 ps (hdll dfrtp_4's setup fall at
# 0.255 and 0.01 ns and hold fall at 0.01 and 0.5 ns). Halving 6 ps moved that hold by
# 0.275 ps, and halving 7 ps moved that setup by 0.610 ps (runs of 2026-12-20).
MAX_STEP = 5e-12

# A transient ends this long after Q is read. ngspice can abort a transient a rounding error
# short of its stop (the extracted hdll dfrtp_4's setup at 0.01 and 0.07125 ns), and such an
# abort then comes after the reading.
STOP_AFTER = 0.01 * NS

# after the reference run a push-out transient ends once a capture at the limit would have
# swung to its rail, allowing this many times the reference's swing from threshold to rail
RAIL_ALLOWANCE = 2

# Q counts as at a rail within this share of the supply from it
RAIL_SHARE = 0.1

# the check's offset either side of a pass-fail or glitch value
CHECK_STEP = 1e-12

# a moving edge comes before the clock edge for these, after it for the others
BEFORE_CLOCK = ("setup_rising", "recovery_rising")

# Starting histories of a search. dc starts from the dc operating point, where a node that
# floats in one clock phase keeps a level that the cell never has again once clocked.
# clocked first runs one full clock cycle (a closing and opening on the latch) on the value
# held before the measured edge, each phase a settling allowance long, and running clocks
# the cell once while an asynchronous pin is asserted. The written value is the safest over
# the histories that a part searches. transparent starts the latch open on the held value,
# where a node of its input stack rests at the level that a long transparency leaves.
HISTORIES = {"dc": "", "clocked": "k", "running": "r", "transparent": "t"}

# States of a scan flip-flop's mux besides the plain one: the unselected data input held
# high, and for SCE's hold SCE itself moving before the clock edge to select the captured
# input. The unselected path keeps a level that depends on that state.
MUX = {"": "", "high": "o", "moving": "m"}


@dataclass
class Edge:
    """One input edge: its start, ramp and the level it ends at.

    A late edge starts lead after its start, and a moving one is moved by the offset too.
    """
    start: float
    ramp: float
    level: int
    late: bool = False
    moving: bool = False


@dataclass
class Search:
    label: str
    kind: ConstraintKind
    edge: str
    row: int
    column: int
    clock_slew: float
    data_slew: float
    load: float
    edges: dict[str, list[Edge]]
    sign: int
    bracket: tuple[float, float]
    lead: float
    reference_lead: float
    ready: float
    settled: float
    moved: float
    expect: int
    trigger: tuple[str, str]
    output_edge: str
    idle: dict[str, int]
    stored: int | None = None
    history: str = "dc"
    mux: str = ""

    @property
    def name(self) -> str:
        storing = "" if self.stored is None else f" storing {self.stored}"
        return (f"{self.kind.pin} {self.kind.timing_type} {self.edge}{storing}"
                f"{history_phrase(self.history)}{mux_phrase(self.kind, self.mux)} against "
                f"{self.kind.related_pin} at {self.clock_slew:g} and {self.data_slew:g} ns")


@dataclass
class Bench:
    """What every deck of one cell shares."""
    cell: str
    corner: str
    view: str
    kind: Kind
    header: Header
    ports: list[str]
    models: object
    netlist: object
    vdd: float
    temp: float
    load: float
    sharp_slew: float


@dataclass
class Plan:
    """One constraint table: the grid of searches and where pass-fail runs."""
    kind: ConstraintKind
    label: str
    index_1: list[float]
    index_2: list[float]
    percent: float
    pass_fail: set[tuple[int, int]] = field(default_factory=set)


def history_phrase(history: str) -> str:
    if history not in HISTORIES:
        raise ValueError(f"no starting history {history!r}: the histories are "
                         f"{', '.join(HISTORIES)}")
    return {"dc": "", "clocked": " after a clock cycle", "running": " with the clock running",
            "transparent": " after standing transparent"}[history]


def histories(kind: Kind, constraint: ConstraintKind) -> tuple[str, ...]:
    """The starting histories that a constraint is searched in: an asynchronous pin's with
    the clock both still and running while it is asserted.

    A flip-flop's hold is searched from the dc operating point alone. Its sequence stores
    the held value with a full clock cycle, and a settled cycle ahead of it moved hold by
    -0.09 to +0.09 ps at 160 points of three flip-flops, where it moved setup by up to
    1.65 ps (probes of 2026-12-21).

    The latch is also searched after standing transparent since the operating point, since
    a node of its input stack creeps for microseconds while it is open. The clocked history
    comes last, where the sweeps start from it.
    """
    if forced_level(kind, constraint.pin) is not None:
        return ("dc", "clocked", "running")
    if kind.group == "ff" and constraint.timing_type == "hold_rising":
        return ("dc",)
    if kind.group == "latch":
        return ("dc", "transparent", "clocked")
    return ("dc", "clocked")


def unselected(constraint: ConstraintKind) -> str:
    """The data input that a scan flip-flop's D or SCD constraint leaves unselected."""
    return {"D": "SCD", "SCD": "D"}[constraint.pin]


def mux_states(kind: Kind, constraint: ConstraintKind) -> tuple[str, ...]:
    """The states of a scan flip-flop's mux that a constraint is searched in.

    D and SCD are searched with the other data input low and high, and SCE's hold with the
    captured input moving before the clock edge and with SCE moving, since scan shift
    carries functional data at either level and SCE toggles around the capture clock.
    """
    if "SCE" not in kind.idle:
        return ("",)
    if constraint.select:
        return ("", "moving") if constraint.timing_type == "hold_rising" else ("",)
    return ("", "high")


def mux_phrase(constraint: ConstraintKind, mux: str) -> str:
    if mux not in MUX:
        raise ValueError(f"no mux state {mux!r}: the states are {', '.join(map(repr, MUX))}")
    if mux == "high":
        return f" with {unselected(constraint)} at 1"
    return " with SCE moving" if mux == "moving" else ""


def degrade(percent: float) -> float:
    return 1 + percent / 100


def crossing(header: Header, edge: str, ramp: float) -> float:
    """Time from the start of a straight ramp to its input threshold."""
    share = getattr(header, f"input_threshold_pct_{edge}") / 100
    return share * ramp if edge == "rise" else (1 - share) * ramp


def direction(level: int) -> str:
    return "rise" if level == 1 else "fall"


def forced_level(kind: Kind, pin: str) -> int | None:
    """The level at which Q is held while pin is asserted, or None for a synchronous pin."""
    for name, level in (("clear", 0), ("preset", 1)):
        if kind.group_attributes.get(name, "").strip("!() ") == pin:
            return level
    return None


def selected(constraint: ConstraintKind, edge: str) -> tuple[str, str]:
    """For a select pin, the data input chosen before its edge and the one chosen after."""
    return ("D", "SCD") if edge == "rise" else ("SCD", "D")


def cycle(move, clock: str, now: float, sharp: float, settle: float) -> float:
    """A clock pulse (an opening of the latch) a settling allowance long; returns the end of
    its second edge."""
    move(clock, now, sharp)
    move(clock, now + sharp + settle, sharp)
    return now + 2 * sharp + settle


def layout(kind: Kind, constraint: ConstraintKind, edge: str, header: Header,
           clock_ramp: float, data_ramp: float, sharp: float, settle: float,
           stored: int | None = None, history: str = "dc", mux: str = ""
           ) -> tuple[dict[str, list[Edge]], float, int, dict[str, int]]:
    """Input edges of one search, with the constrained edge placed at zero offset.

    Returns the edges, the time at which the starting state has settled, the value Q ends
    at in a passing run, and every input's level at the operating point. A select pin's
    search stores the level given as stored.
    """
    history_phrase(history)
    if history == "transparent" and kind.group != "latch":
        raise ValueError(f"{kind.base} is no latch, to stand transparent")
    if mux not in mux_states(kind, constraint):
        raise ValueError(f"{constraint.timing_type} of {constraint.pin}: no mux state "
                         f"{mux!r} on {kind.base}")
    clock, pin = constraint.related_pin, constraint.pin
    edges: dict[str, list[Edge]] = {name: [] for name in kind.idle}
    level = dict(kind.idle)
    starting = dict(level)

    def move(name: str, start: float, ramp: float, late: bool = False, moving: bool = False
             ) -> None:
        level[name] = 1 - level[name]
        edges[name].append(Edge(start, ramp, level[name], late, moving))

    before = constraint.timing_type in BEFORE_CLOCK
    rising = edge == "rise"
    data_crossing = crossing(header, edge, data_ramp)
    clock_crossing = crossing(header, "rise", clock_ramp)
    now = 0.1 * NS
    if constraint.select != (stored is not None):
        raise ValueError(f"{constraint.timing_type} of {pin}: a stored level is given for a "
                         f"select pin and only for one")

    # starting state, set by sharp edges
    hold_off = settle if constraint.method == "glitch" else START
    forced = forced_level(kind, pin)
    if forced is not None:
        # the reset or set that follows D must find the master settled, or it freezes an
        # inner node half way (removal moved 3.4 ps with a 0.1 ns gap)
        expect = 1 - forced if before else forced
        if forced == 0:
            move("D", now, sharp)
        now += sharp + START
        if history == "clocked":
            now = cycle(move, clock, now, sharp, settle) + settle
        move(pin, now, sharp)
        now += sharp
        if history == "running":
            now = cycle(move, clock, now + START, sharp, settle)
        now += max(hold_off, ASSERTED)
    elif kind.group == "latch":
        expect = 1 if rising == before else 0
        held = 1 - expect if before else expect
        if history == "transparent":
            # open on the held value since the operating point, then closed and opened once
            level[clock] = 1 - level[clock]
            level["D"] = held
            starting = dict(level)
            now = cycle(move, clock, now, sharp, settle) + max(hold_off, ASSERTED)
        else:
            if held == 1:
                move("D", now, sharp)
                now += sharp + GAP
            if history == "clocked":
                # a real closing on the held value, so that the nodes that float while the
                # latch is transparent leave their operating-point levels
                now = cycle(move, clock, now, sharp, settle) + settle
            move(clock, now, sharp)
            now += sharp + max(hold_off, ASSERTED)
    else:
        # the data input that is captured, and the levels every input starts from
        start = {}
        if constraint.select and mux == "moving":
            # SCE selects the other input first, and moves to select the stored value after
            # the starting pulse, long before the clock edge
            expect = stored
            other, chosen = selected(constraint, edge)
            start[pin] = int(rising)
            start[other] = expect
            start[chosen] = 1 - expect
            data = pin
        elif constraint.select:
            expect = stored
            other, chosen = selected(constraint, edge)
            start[pin] = 1 - int(rising)
            start[other] = 1 - expect
            start[chosen] = expect if before else 1 - expect
            data = other
        else:
            expect = 1 if rising == before else 0
            start[pin] = 1 - expect
            if "SCE" in kind.idle:
                start["SCE"] = int(pin == "SCD")
                start[unselected(constraint)] = int(mux == "high")
            data = pin
        first = [name for name in kind.idle if start.get(name, level[name]) != level[name]]
        for name in first:
            move(name, now, sharp)
        if first:
            now += sharp + GAP
        if history == "clocked":
            now = cycle(move, clock, now, sharp, settle) + settle
        move(clock, now, sharp)
        move(clock, now + sharp + START, sharp)
        now += 2 * sharp + START + GAP
        if not before:
            # the captured input takes the value to be stored, long before the clock edge
            move(data, now, sharp)
            now += sharp
    ready = now

    # the clock edge and the moving edge start lead after ready, their crossings together at
    # zero offset
    move(clock, ready - clock_crossing, clock_ramp, late=True)
    move(pin, ready - data_crossing, data_ramp, late=True, moving=True)
    if edges[pin][-1].level != int(rising):
        raise ValueError(f"{constraint.timing_type} {edge} of {pin}: the constrained edge "
                         f"goes the wrong way")
    return edges, ready, expect, starting


def leads(before: bool, clock_crossing: float, data_crossing: float,
          bracket: tuple[float, float]) -> tuple[float, float]:
    """How late the clock edge comes in the bracket's runs and in the reference run.

    Every run starts its moving edge after the starting state has settled, and the reference
    run alone needs the constrained edge a whole reference offset ahead of the clock.
    """
    if before:
        return (max(clock_crossing, bracket[1] + data_crossing),
                max(clock_crossing, REFERENCE + data_crossing))
    # the fail end moves D a nanosecond ahead of the clock, so hold's stored value is held
    # longer than that first
    lead = max(clock_crossing, GAP - bracket[0] + data_crossing)
    return lead, lead


def plan_search(label: str, kind: Kind, constraint: ConstraintKind, edge: str, row: int,
                column: int, clock_slew: float, data_slew: float, load: float, header: Header,
                sharp_slew: float, stored: int | None = None, history: str = "dc",
                mux: str = "") -> Search:
    clock_ramp = header.ramp_time(clock_slew * NS)
    data_ramp = header.ramp_time(data_slew * NS)
    sharp = header.ramp_time(sharp_slew * NS)
    settle = decks.settle_time(load, kind.drive)
    bracket = REMOVAL_BRACKET if constraint.timing_type == "removal_rising" else BRACKET
    edges, ready, expect, starting = layout(kind, constraint, edge, header, clock_ramp,
                                            data_ramp, sharp, settle, stored, history, mux)
    clock_crossing = crossing(header, "rise", clock_ramp)
    data_crossing = crossing(header, edge, data_ramp)
    before = constraint.timing_type in BEFORE_CLOCK
    lead, reference_lead = leads(before, clock_crossing, data_crossing, bracket)

    latch = kind.group == "latch"
    trigger = (constraint.pin, edge) if latch else (constraint.related_pin, "rise")
    search = Search(label, constraint, edge, row, column, clock_slew, data_slew, load,
                    edges, -1 if before else 1, bracket, lead, reference_lead, ready,
                    ready + clock_ramp - clock_crossing + settle,
                    ready + data_ramp - data_crossing + settle, expect, trigger,
                    direction(expect), starting, stored, history, mux)
    for offset in bracket:
        pwl_points(search, offset, lead)
    pwl_points(search, REFERENCE, reference_lead)
    return search


def edge_start(search: Search, edge: Edge, offset: float, lead: float) -> float:
    start = edge.start + lead if edge.late else edge.start
    return start + search.sign * offset if edge.moving else start


def pwl_points(search: Search, offset: float, lead: float) -> dict[str, list[float]]:
    """Every source's corner times at one offset and lead; raises where they do not increase."""
    times = {}
    for pin, pin_edges in search.edges.items():
        corners = [0.0]
        for edge in pin_edges:
            start = edge_start(search, edge, offset, lead)
            corners += [start, start + edge.ramp]
        if any(later <= earlier for earlier, later in zip(corners, corners[1:])):
            raise ValueError(f"{search.name}: edges of {pin} overlap at offset "
                             f"{offset / NS:g} ns")
        if pin_edges and pin_edges[-1].moving and corners[-2] < search.ready - 1e-15:
            raise ValueError(f"{search.name}: the moving edge of {pin} starts before the "
                             f"starting state has settled at offset {offset / NS:g} ns")
        times[pin] = corners
    return times


def corners(search: Search, pin: str, idle: int) -> list[tuple[float, bool, bool, int]]:
    """Each corner of a pin's source: its time at zero lead and offset, whether lead and the
    offset move it, and the level it reaches."""
    level = idle
    points = [(0.0, False, False, level)]
    for edge in search.edges[pin]:
        points.append((edge.start, edge.late, edge.moving, level))
        points.append((edge.start + edge.ramp, edge.late, edge.moving, edge.level))
        level = edge.level
    return points


def pwl_source(search: Search, pin: str, idle: int) -> str:
    points = []
    for time, late, moving, level in corners(search, pin, idle):
        shift = "+lead" if late else ""
        if moving:
            shift += "-offset" if search.sign < 0 else "+offset"
        text = f"{{{number(time)}{shift}}}" if shift else number(time)
        points.append(f"{text} {('0', '{vdd}')[level]}")
    return f"v{pin} {pin.lower()} 0 pwl({' '.join(points)})"


def alter_lines(search: Search, vdd: float) -> str:
    """Control lines that move the late corners of every source to the vectors lead and at.

    alter takes effect without a reset, which would load the models again and cost more
    than the transient. Its values pass through six digits, so a corner lands within 5 fs.
    """
    lines = []
    for pin, level in search.idle.items():
        points = corners(search, pin, level)
        if not any(late for _, late, _, _ in points):
            continue
        values = []
        for number_of, (time, late, moving, reached) in enumerate(points):
            if late:
                name = f"m_{pin.lower()}_{number_of}"
                shift = " + lead"
                if moving:
                    shift += " - at" if search.sign < 0 else " + at"
                lines.append(f"let {name} = {number(time)}{shift}")
                values.append(f"$&{name}")
            else:
                values.append(number(time))
            values.append(number(vdd if reached else 0.0))
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(values)} ]")
    return "\n".join(lines)


def thresholds(header: Header, edge: str, vdd: float, kind: str) -> float:
    return getattr(header, f"{kind}_threshold_pct_{edge}") / 100 * vdd


def run_block(search: Search, method: str, output: str, header: Header, vdd: float) -> str:
    """One transient at the offset held in the vector at, leaving stored and verdicts."""
    high = search.expect == 1
    level = number((1 - RAIL_SHARE) * vdd if high else RAIL_SHARE * vdd)
    compare = "gt" if high else "lt"
    verdict = []
    if method == "push_out":
        related, related_edge = search.trigger
        measures = template("push_out.ctl").substitute(
            related=related.lower(), related_level=number(thresholds(header, related_edge, vdd,
                                                                       "input")),
            related_edge=related_edge, start=number(search.ready), output=output.lower(),
            output_level=number(thresholds(header, search.output_edge, vdd, "output")),
            output_edge=search.output_edge, level=level)
        verdict += ["let delay = $delay", "let rail = $rail",
                    "let pushed = stored * (delay le po_limit)"]
    elif method == "pass_fail":
        measures = ""
    else:
        measures = template("glitch.ctl").substitute(
            extreme="min" if high else "max", output=output.lower(), ready=number(search.ready),
            compare=compare, level=level)
        verdict += ["let quiet = $quiet"]
    window = ""
    if method == "push_out":
        # a capture that still passes has settled po_window after the later of its clock
        # and, on a latch, data crossing
        lines = [f"let m_from = lead + {number(search.ready)}"]
        if search.trigger[0] != search.kind.related_pin:
            lines += ["let m_data = m_from - at", "if m_data gt m_from", "  let m_from = m_data",
                      "end"]
        window = "\n".join(lines + ["let m_settled = m_from + po_window"])
    elif method == "glitch" or (method == "pass_fail" and search.kind.method == "glitch"):
        # Q is watched until the moving edge too has settled
        window = "\n".join([f"let m_late = lead + at + {number(search.moved)}",
                            "if m_late gt m_settled", "  let m_settled = m_late", "end"])
    return template("run.ctl").substitute(
        alters=alter_lines(search, vdd), settled=number(search.settled), window=window,
        after=number(STOP_AFTER), step=number(MAX_STEP),
        retry=number(MAX_STEP * decks.RETRY_SHARE), output=output.lower(),
        compare=compare, level=level, measures=measures.rstrip(),
        verdict="\n".join(verdict)).rstrip()


def push_out_window(percent: float) -> list[str]:
    """After the reference run: the push-out limit, and the window that a capture within it
    needs."""
    return [f"let po_limit = delay * {number(degrade(percent))}",
            f"let po_window = po_limit + {number(RAIL_ALLOWANCE)} * rail"]


def full_window(search: Search) -> float:
    """Time from the clock edge's crossing to the end of the settling allowance."""
    return search.settled - search.ready


def flag_name(method: str) -> str:
    return "pushed" if method == "push_out" else "quiet"


def figure_prefix(search: Search) -> str:
    return search.label.lower()


# A later point of a row is searched this far either side of the value that the points
# before it extrapolate to, with this many halvings fewer, which ends at the same
# resolution (2 ns over 2^16 and 64 ps over 2^11 are both 0.03 ps).
NARROW = 32e-12
FEWER = 5


@dataclass
class Window:
    """A fixed bracket of one point's search, and its halvings: an unseen point's, about the
    table's interpolated value. Ends that agree print the point as outside it."""
    low: float
    high: float
    halvings: int


def flag_of(method: str) -> str:
    return {"push_out": "pushed", "glitch": "quiet", "pass_fail": "stored"}[method]


def along(search: Search) -> float:
    """The slew along which a row is ordered: D's on a flip-flop, whose push-out reference
    does not depend on it, and the clock's on the latch, whose reference is D to Q."""
    return search.clock_slew if search.trigger[0] != search.kind.related_pin else search.data_slew


def row_key(search: Search) -> tuple:
    fixed = search.column if search.trigger[0] != search.kind.related_pin else search.row
    return search.edge, search.stored, search.history, search.mux, fixed


def rows_of(searches: list[Search]) -> list[list[Search]]:
    """Searches grouped into rows that share one push-out reference, each in order along the
    other slew."""
    rows: dict[tuple, list[Search]] = {}
    for search in searches:
        rows.setdefault(row_key(search), []).append(search)
    return [sorted(row, key=along) for row in rows.values()]


def centre_lines(earlier: list[tuple[float, str]], value: float, bracket: tuple[float, float],
                 halvings: int) -> list[str]:
    """Control lines that narrow a later point's bracket about the value that the row's
    previous two points extrapolate to, or the previous value after the first point."""
    if not earlier:
        return []
    (last_at, last), previous = earlier[-1], earlier[-2] if len(earlier) > 1 else None
    centre = last
    if previous is not None and last_at != previous[0]:
        ratio = (value - last_at) / (last_at - previous[0])
        centre = f"{last} + ({last} - {previous[1]}) * {number(ratio)}"
    low, high = (number(end) for end in bracket)
    return [f"let s_centre = {centre}",
            f"if s_centre lt {low}", f"  let s_centre = {low}", "end",
            f"if s_centre gt {high}", f"  let s_centre = {high}", "end",
            f"let s_lo = s_centre - {number(NARROW)}",
            f"let s_hi = s_centre + {number(NARROW)}",
            f"if s_lo lt {low}", f"  let s_lo = {low}", "end",
            f"if s_hi gt {high}", f"  let s_hi = {high}", "end",
            "let s_narrow = 1", f"let s_count = {halvings - FEWER}"]


def method_search(label: str, name: str, method: str, run: str, bracket: tuple[float, float],
                  halvings: int, failed: str, start: list[str] | None = None,
                  window: Window | None = None) -> str:
    """One method's bisection of one point: both ends, then the halvings.

    A narrowed bracket whose ends agree is searched again from the full bracket with the
    full count; a full bracket whose ends agree is an error. A window's ends that agree
    leave the point outside it, which the deck prints.
    """
    fail_end, pass_end = bracket
    flag = flag_of(method)
    span = f"from {fail_end / NS:g} to {pass_end / NS:g} ns"
    after = []
    if window is not None:
        start = [f"let s_lo = {number(window.low)}", f"let s_hi = {number(window.high)}",
                 f"let s_count = {window.halvings}", "let s_outside = 0"]
        agree = ["let s_outside = 1 - 2 * s_hiflag", "let s_step = s_count + 2"]
        after = ["if s_outside lt 0", "  let s_hi = s_lo", "end",
                 f"let {name}_outside = s_outside", f"print {name}_outside"]
    else:
        shown = "pass-fail" if method == "pass_fail" else method
        agree = ["if s_narrow",
                 f"  let s_lo = {number(fail_end)}", f"  let s_hi = {number(pass_end)}",
                 f"  let s_count = {halvings}", "  let s_narrow = 0", "  let s_step = -1",
                 "else",
                 f"  {failed} the {shown} bracket {span} does not change verdict",
                 "  let s_step = s_count + 2",
                 "end"]
    return template("search.ctl").substitute(
        label=label, method=method, fail_end=number(fail_end), pass_end=number(pass_end),
        halvings=halvings, start="\n".join(start or []), run=run, flag=flag,
        agree="\n".join(" " * 8 + line for line in agree), name=name,
        after="\n".join(after)).rstrip()


def shared_ends(failed: str, bracket: tuple[float, float]) -> list[str]:
    """Start lines that take pass-fail's ends from the push-out runs just made at the same
    bracket, whose stored verdicts they are."""
    span = f"from {bracket[0] / NS:g} to {bracket[1] / NS:g} ns"
    return ["let s_hiflag = s_histored", "let s_loflag = s_lostored",
            "if s_hiflag eq 0 or s_loflag ne 0",
            f"  {failed} the pass-fail bracket {span} does not change verdict", "end",
            "let s_step = 2"]


def shares_reference(search: Search) -> bool:
    """Whether the points of the search's row share one push-out reference.

    A data input's slew moved the reference of hdll dfrtp_4's setup and hold by at most
    0.094 ps along a row, but the slew of a released RESET_B moved the extracted cell's
    recovery reference by 1.75 ps and its 10 percent value by up to 8.7 ps (runs of
    2026-12-20), so recovery points keep a reference of their own.
    """
    return search.kind.timing_type not in ("recovery_rising", "removal_rising")


def reference_lines(search: Search, prefix: str, failed: str, percent: float, output: str,
                    header: Header, vdd: float) -> list[str]:
    """The push-out reference with the constrained edge 2 ns ahead, which the row shares."""
    return [f"let at = {number(REFERENCE)}", f"let lead = {number(search.reference_lead)}",
            "let po_limit = 1", f"let po_window = {number(full_window(search))}",
            run_block(search, "push_out", output, header, vdd),
            "if stored eq 0",
            f"  {failed} the reference at {REFERENCE / NS:g} ns does not store", "end",
            f"let {prefix}_reference = delay", f"print {prefix}_reference",
            *push_out_window(percent)]


def row_name(searches: list[Search]) -> str:
    first = searches[0]
    storing = "" if first.stored is None else f" storing {first.stored}"
    if first.trigger[0] != first.kind.related_pin:
        fixed = f"{first.kind.pin} slew {first.data_slew:g} ns"
    else:
        fixed = f"{first.kind.related_pin} slew {first.clock_slew:g} ns"
    count = f"{len(searches)} point{'s' if len(searches) > 1 else ''}"
    return (f"{first.kind.pin} {first.kind.timing_type} {first.edge}{storing}"
            f"{history_phrase(first.history)}{mux_phrase(first.kind, first.mux)} against "
            f"{first.kind.related_pin} at {fixed}, {count}")


def row_body(searches: list[Search], pass_fail: set[tuple[int, int]], percent: float,
             output: str, header: Header, vdd: float,
             windows: dict[str, Window] | None = None) -> tuple[str, list[str]]:
    """Control lines of a row's searches, with one push-out reference for all of them.

    The first point searches the full bracket. Each later one searches a narrow bracket
    about the value that the points before it extrapolate to, and falls back to the full
    bracket where its ends agree. With windows every point searches its own fixed bracket,
    and only the constraint's own method.
    """
    first = searches[0]
    method = first.kind.method
    lines = [f"* row: {row_name(searches)}"]
    expect = []
    earlier: dict[str, list[tuple[float, str]]] = {method: [], "pass_fail": []}
    for search in searches:
        prefix = figure_prefix(search)
        failed = f"echo uvtau: error: {search.name}:"
        if method == "push_out" and (search is first or not shares_reference(search)):
            lines += reference_lines(search, prefix, failed, percent, output, header, vdd)
            expect.append(f"{prefix}_reference")
        lines += [f"* {search.label}: {search.name}", f"let lead = {number(search.lead)}"]
        methods = [method]
        if windows is None and (search.row, search.column) in pass_fail:
            methods.append("pass_fail")
        full = not earlier[method]
        for method_of in methods:
            name = f"{prefix}_{method_of}"
            halvings = HALVINGS[method_of]
            run = run_block(search, method_of, output, header, vdd)
            if windows is not None:
                lines.append(method_search(search.label, name, method_of, run, search.bracket,
                                           halvings, failed, window=windows[search.label]))
                expect += [name, f"{name}_outside"]
                continue
            start = centre_lines(earlier[method_of], along(search), search.bracket, halvings)
            if method_of == "pass_fail" and not start and full:
                # both methods start from the full bracket, whose ends serve both
                start = shared_ends(failed, search.bracket)
            lines.append(method_search(search.label, name, method_of, run, search.bracket,
                                       halvings, failed, start))
            earlier[method_of].append((along(search), name))
            expect.append(name)
    return "\n".join(lines), expect


def search_body(search: Search, pass_fail: bool, percent: float, output: str, header: Header,
                vdd: float) -> tuple[str, list[str]]:
    """A row of one point: both methods' bisections from the full bracket."""
    points = {(search.row, search.column)} if pass_fail else set()
    return row_body([search], points, percent, output, header, vdd)


def render(cell: str, corner: str, view: str, kind: Kind, search: Search, body: str,
           measurement: str, ports: list[str], models, netlist, vdd: float, temp: float) -> str:
    sources = "\n".join(pwl_source(search, pin, idle) for pin, idle in search.idle.items())
    return template("nominal.sp").substitute(
        measurement=measurement, cell=cell, corner=corner, view=view, models=models,
        netlist=netlist, temp=number(temp), vdd=number(vdd), load=number(search.load),
        params=f".param offset={number(REFERENCE)} lead={number(search.reference_lead)}",
        sources=sources, ports=decks.port_nodes(ports),
        output=kind.output.lower(), body=body)


def table_name(edge: str) -> str:
    return f"{edge}_constraint"


def grid(plan: Plan, bench: Bench, prefix: str, slews_1: list[float], slews_2: list[float]
         ) -> list[Search]:
    searches = []
    states = [(stored, history, mux) for stored in ((0, 1) if plan.kind.select else (None,))
              for history in histories(bench.kind, plan.kind)
              for mux in mux_states(bench.kind, plan.kind)]
    for edge in plan.kind.edges:
        for stored, history, mux in states:
            variant = (("" if stored is None else f"s{stored}") + HISTORIES[history]
                       + MUX[mux])
            for row, clock_slew in enumerate(slews_1):
                for column, data_slew in enumerate(slews_2):
                    searches.append(plan_search(
                        f"{prefix}{plan.label}{edge[0]}{variant}_{row}_{column}", bench.kind,
                        plan.kind, edge, row, column, clock_slew, data_slew, bench.load,
                        bench.header, bench.sharp_slew, stored, history, mux))
    return searches


def grid_searches(plan: Plan, bench: Bench) -> list[Search]:
    return grid(plan, bench, "", plan.index_1, plan.index_2)


def centre_searches(plan: Plan, bench: Bench) -> list[Search]:
    """Fresh searches at the centre of every table cell, for the unseen-point check."""
    return grid(plan, bench, "u", unseen.centres(plan.index_1), unseen.centres(plan.index_2))


def deck(bench: Bench, search: Search, body: str, expect: list[str], purpose: str,
         name: str | None = None) -> ngspice.Deck:
    name = name or search.name
    text = render(bench.cell, bench.corner, bench.view, bench.kind, search, body,
                  f"{purpose} of {name}", bench.ports, bench.models.path.resolve(),
                  bench.netlist.resolve(), bench.vdd, bench.temp)
    return ngspice.Deck(f"{purpose} {bench.cell} {name} {bench.corner} {bench.view}",
                        text, expect, includes=[bench.netlist],
                        model_files=bench.models.hash_text())


def row_deck(bench: Bench, searches: list[Search], pass_fail: set[tuple[int, int]],
             percent: float, windows: dict[str, Window] | None = None) -> ngspice.Deck:
    body, expect = row_body(searches, pass_fail, percent, bench.kind.output, bench.header,
                            bench.vdd, windows)
    purpose = "constraint search" if windows is None else "unseen constraint search"
    made = deck(bench, searches[0], body, expect, purpose, row_name(searches))
    made.points = points_of(searches, expect)
    return made


def points_of(searches: list, expect: list[str]) -> dict[str, str]:
    """Each figure of a row deck with the name of the point that prints it."""
    points = {}
    for search in searches:
        prefix = f"{search.label.lower()}_"
        points.update({name: search.name for name in expect if name.startswith(prefix)})
    return points


def search_deck(bench: Bench, search: Search, pass_fail: bool, percent: float) -> ngspice.Deck:
    return row_deck(bench, [search], {(search.row, search.column)} if pass_fail else set(),
                    percent)


def value(figures: dict[str, float], name: str) -> float:
    if name not in figures:
        raise ValueError(f"figure {name} was not printed")
    return figures[name]


def written(seconds: float) -> float:
    """A value in seconds as the Liberty file gives it back."""
    return float(liberty.number(seconds / NS)) * NS


def constraint_tables(plan: Plan, searches: list[Search], figures: dict[str, float],
                      shape: tuple[int, int], method: str | None = None
                      ) -> dict[str, np.ndarray]:
    """The plan's tables in ns, from one method's figures of a grid of searches."""
    method = method or plan.kind.method
    tables = {}
    for edge in plan.kind.edges:
        table = np.full(shape, np.nan)
        for search in searches:
            if search.edge == edge:
                # a select pin's either stored level: the larger value is the harder to meet
                found = value(figures, f"{figure_prefix(search)}_{method}") / NS
                table[search.row, search.column] = np.fmax(table[search.row, search.column],
                                                           found)
        if np.isnan(table).any():
            raise ValueError(f"{plan.kind.timing_type} {edge}: the grid of searches is not whole")
        tables[table_name(edge)] = table
    return tables


def centre_tables(plan: Plan, searches: list[Search], figures: dict[str, float],
                  shape: tuple[int, int]) -> tuple[dict[str, np.ndarray], dict[str, np.ndarray]]:
    """The tables in ns of unseen searches in fixed windows, and where a window held no value.

    A select pin's larger stored level is the one written: an entry is outside its window
    where either level lay above it, or both below it.
    """
    method = plan.kind.method
    found: dict[tuple[str, int, int], list[tuple[float, float]]] = {}
    for search in searches:
        found.setdefault((search.edge, search.row, search.column), []).append(
            windowed(figures, f"{figure_prefix(search)}_{method}"))
    tables, masks = {}, {}
    for edge in plan.kind.edges:
        table, mask = np.full(shape, np.nan), np.zeros(shape)
        for (found_edge, row, column), entries in found.items():
            if found_edge == edge:
                table[row, column], mask[row, column] = combined(entries)
        if np.isnan(table).any():
            raise ValueError(f"{plan.kind.timing_type} {edge}: the grid of searches is not whole")
        tables[table_name(edge)], masks[table_name(edge)] = table, mask
    return tables, masks


def windowed(figures: dict[str, float], name: str) -> tuple[float, float]:
    """An unseen search's value in ns and its window's verdict (-1 below, 0 inside, 1 above)."""
    outside = value(figures, f"{name}_outside")
    if outside not in (-1, 0, 1):
        raise ValueError(f"{name}_outside is {outside}, not -1, 0 or 1")
    return value(figures, name) / NS, outside


def combined(entries: list[tuple[float, float]]) -> tuple[float, float]:
    """The larger of a point's values, each with its window's verdict (-1 below, 1 above)."""
    above = [found for found, outside in entries if outside > 0]
    if above:
        return max(above), 1
    inside = [found for found, outside in entries if outside == 0]
    if inside:
        return max(inside), 0
    return max(found for found, _ in entries), -1


def window(centre: float, bracket: tuple[float, float], resolution: float, percent: float,
           picoseconds: float) -> Window:
    """An unseen search's bracket: the interpolated value plus and minus twice its bound, within
    the full bracket, with the halvings that reach the full search's resolution."""
    bound = max(percent / 100 * abs(centre), picoseconds * 1e-12)
    low = max(centre - 2 * bound, bracket[0])
    high = min(centre + 2 * bound, bracket[1])
    if not low < high:
        raise ValueError(f"an unseen value of {centre / NS:g} ns lies outside the bracket from "
                         f"{bracket[0] / NS:g} to {bracket[1] / NS:g} ns")
    return Window(low, high, max(1, math.ceil(math.log2((high - low) / resolution))))


def windows(plan: Plan, searches: list[Search], model: Constraint, percent: float,
            picoseconds: float) -> dict[str, Window]:
    """Each unseen search's window about the written table read at its slews."""
    made = {}
    for search in searches:
        table = getattr(model, table_name(search.edge))
        centre = unseen.bilinear(model.index_1, model.index_2, table, search.clock_slew,
                                 search.data_slew) * NS
        resolution = (search.bracket[1] - search.bracket[0]) / 2 ** HALVINGS[plan.kind.method]
        made[search.label] = window(centre, search.bracket, resolution, percent, picoseconds)
    return made


def grid_shape(plan: Plan) -> tuple[int, int]:
    return len(plan.index_1), len(plan.index_2)


def centre_shape(plan: Plan) -> tuple[int, int]:
    return len(plan.index_1) - 1, len(plan.index_2) - 1


def constraint_model(plan: Plan, tables: dict[str, np.ndarray]) -> Constraint:
    return Constraint(plan.kind.pin, plan.kind.related_pin, plan.kind.timing_type,
                      list(plan.index_1), list(plan.index_2),
                      rise_constraint=tables.get("rise_constraint"),
                      fall_constraint=tables.get("fall_constraint"),
                      violation_delay_degrade_pct=(plan.percent if plan.kind.method == "push_out"
                                                   else None))


def check_body(search: Search, method: str, at: float, pass_fail_at: float | None, output: str,
               header: Header, vdd: float, percent: float, reference: str | None = None
               ) -> tuple[str, list[str]]:
    """Control lines that simulate a search at its written values and either side of them,
    in the search's own windows. A later point of a row takes the push-out reference that
    the row's first point simulated, named by reference."""
    prefix = figure_prefix(search)
    lines = [f"* {search.label}: checks of {search.name}"]
    if reference is None:
        lines += ["let po_limit = 1", f"let po_window = {number(full_window(search))}"]
    expect = []

    def simulate(offset: float, kind: str, names: dict[str, str]) -> None:
        lead = search.reference_lead if offset == REFERENCE else search.lead
        lines.extend([f"let at = {number(offset)}", f"let lead = {number(lead)}",
                      run_block(search, kind, output, header, vdd)])
        for figure, vector in names.items():
            lines.extend([f"let {prefix}_{figure} = {vector}", f"print {prefix}_{figure}"])
            expect.append(f"{prefix}_{figure}")

    if method == "push_out":
        if reference is None:
            simulate(REFERENCE, "push_out", {"check_reference": "delay"})
            lines.extend(push_out_window(percent))
        else:
            lines += [f"let {prefix}_check_reference = {reference}",
                      f"print {prefix}_check_reference"]
            expect.append(f"{prefix}_check_reference")
        simulate(at, "push_out", {"check_delay": "delay", "check_stored": "stored"})
    else:
        simulate(at, "glitch", {"safe_quiet": "quiet"})
        simulate(at - CHECK_STEP, "glitch", {"unsafe_quiet": "quiet"})
    if pass_fail_at is not None:
        simulate(pass_fail_at + CHECK_STEP, "pass_fail", {"safe_stored": "stored"})
        simulate(pass_fail_at - CHECK_STEP, "pass_fail", {"unsafe_stored": "stored"})
    return "\n".join(lines), expect


def check_row_deck(bench: Bench, points: list[tuple[Search, float, float | None]],
                   percent: float) -> ngspice.Deck:
    """Checks of a row's points at their written values, with the row's one reference."""
    bodies, expect = [], []
    searches = [search for search, _, _ in points]
    reference = None
    for search, at, pass_fail_at in points:
        offsets = [at, at - CHECK_STEP]
        if pass_fail_at is not None:
            offsets += [pass_fail_at - CHECK_STEP, pass_fail_at + CHECK_STEP]
        for offset in offsets:
            pwl_points(search, offset, search.lead)
        body, names = check_body(search, search.kind.method, at, pass_fail_at,
                                 bench.kind.output, bench.header, bench.vdd, percent, reference)
        bodies.append(body)
        expect += names
        if search.kind.method == "push_out" and shares_reference(search) and reference is None:
            reference = f"{figure_prefix(search)}_check_reference"
    made = deck(bench, searches[0], "\n".join(bodies), expect, "constraint check",
                row_name(searches))
    made.points = points_of(searches, expect)
    return made


def check_deck(bench: Bench, search: Search, at: float, pass_fail_at: float | None,
               percent: float) -> ngspice.Deck:
    return check_row_deck(bench, [(search, at, pass_fail_at)], percent)
