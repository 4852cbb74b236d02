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

# an asynchronous pin is held asserted at least this long before its release, even at the
# bracket's far end; after 0.3 ns the extracted hd dfrtp_4's master was half reset, and Q rose
# again 0.1 ns after RESET_B's release, ahead of the clock (release probe of 2026-12-20)
ASSERTED = 1.0 * NS

# longest ngspice step in a search transient; halving it moved no push-out figure by more
# than 0.25 ps
MAX_STEP = 5e-12

# a transient ends this long after Q is read; its stop passes through six digits, so one
# that ends short of half of this was stopped by ngspice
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

    @property
    def name(self) -> str:
        storing = "" if self.stored is None else f" storing {self.stored}"
        return (f"{self.kind.pin} {self.kind.timing_type} {self.edge}{storing} against "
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


def layout(kind: Kind, constraint: ConstraintKind, edge: str, header: Header,
           clock_ramp: float, data_ramp: float, sharp: float, settle: float,
           stored: int | None = None) -> tuple[dict[str, list[Edge]], float, int]:
    """Input edges of one search, with the constrained edge placed at zero offset.

    Returns the edges, the time at which the starting state has settled, and the value Q
    ends at in a passing run. A select pin's search stores the level given as stored.
    """
    clock, pin = constraint.related_pin, constraint.pin
    edges: dict[str, list[Edge]] = {name: [] for name in kind.idle}
    level = dict(kind.idle)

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
        move(pin, now + sharp + START, sharp)
        now += 2 * sharp + START + max(hold_off, ASSERTED)
    elif kind.group == "latch":
        expect = 1 if rising == before else 0
        if (1 - expect if before else expect) == 1:
            move("D", now, sharp)
            now += sharp + GAP
        move(clock, now, sharp)
        now += sharp + hold_off
    else:
        # the data input that is captured, and the levels every input starts from
        start = {}
        if constraint.select:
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
            data = pin
        first = [name for name in kind.idle if start.get(name, level[name]) != level[name]]
        for name in first:
            move(name, now, sharp)
        if first:
            now += sharp + GAP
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
    return edges, ready, expect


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
                sharp_slew: float, stored: int | None = None) -> Search:
    clock_ramp = header.ramp_time(clock_slew * NS)
    data_ramp = header.ramp_time(data_slew * NS)
    sharp = header.ramp_time(sharp_slew * NS)
    settle = decks.settle_time(load, kind.drive)
    bracket = REMOVAL_BRACKET if constraint.timing_type == "removal_rising" else BRACKET
    edges, ready, expect = layout(kind, constraint, edge, header, clock_ramp, data_ramp,
                                  sharp, settle, stored)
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
                    direction(expect), dict(kind.idle), stored)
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
        alters=alter_lines(search, vdd), settled=number(search.settled), window=window, after=number(STOP_AFTER),
        reached=number(STOP_AFTER / 2), step=number(MAX_STEP),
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


def search_body(search: Search, pass_fail: bool, percent: float, output: str, header: Header,
                vdd: float) -> tuple[str, list[str]]:
    """Control lines of both methods' bisections, with the ends shared."""
    method = search.kind.method
    prefix = figure_prefix(search)
    run = run_block(search, method, output, header, vdd)
    failed = f"echo uvtau: error: {search.name}:"
    flag = flag_name(method)
    fail_end, pass_end = search.bracket
    lines = [f"* {search.label}: {search.name}"]
    expect = [f"{prefix}_{method}"]

    if method == "push_out":
        lines += [f"let at = {number(REFERENCE)}", f"let lead = {number(search.reference_lead)}",
                  "let po_limit = 1", f"let po_window = {number(full_window(search))}", run,
                  "if stored eq 0", f"  {failed} the reference at {REFERENCE / NS:g} ns does not store",
                  "end", f"let {prefix}_reference = delay", f"print {prefix}_reference",
                  *push_out_window(percent)]
        expect.append(f"{prefix}_reference")

    # both ends of the bracket, shared by the two methods
    lines.append(f"let lead = {number(search.lead)}")
    for end, value in (("pass", pass_end), ("fail", fail_end)):
        lines += [f"let at = {number(value)}", run, f"let {end}_stored = stored",
                  f"let {end}_flag = {flag}"]
    lines += ["if pass_flag eq 0 or fail_flag ne 0",
              f"  {failed} the {method} bracket from {fail_end / NS:g} to {pass_end / NS:g} ns "
              f"does not change verdict",
              "end"]
    if pass_fail:
        lines += ["if pass_stored eq 0 or fail_stored ne 0",
                  f"  {failed} the pass-fail bracket from {fail_end / NS:g} to {pass_end / NS:g} ns "
                  f"does not change verdict",
                  "end"]

    bisect = template("bisect.ctl")
    lines.append(bisect.substitute(fail_end=number(fail_end), pass_end=number(pass_end),
                                   halvings=HALVINGS[method], run=run, flag=flag,
                                   name=f"{prefix}_{method}").rstrip())
    if pass_fail:
        lines.append(bisect.substitute(fail_end=number(fail_end), pass_end=number(pass_end),
                                       halvings=HALVINGS["pass_fail"],
                                       run=run_block(search, "pass_fail", output, header, vdd),
                                       flag="stored",
                                       name=f"{prefix}_pass_fail").rstrip())
        expect.append(f"{prefix}_pass_fail")
    return "\n".join(lines), expect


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
    for edge in plan.kind.edges:
        for stored in (0, 1) if plan.kind.select else (None,):
            variant = "" if stored is None else f"s{stored}"
            for row, clock_slew in enumerate(slews_1):
                for column, data_slew in enumerate(slews_2):
                    searches.append(plan_search(
                        f"{prefix}{plan.label}{edge[0]}{variant}_{row}_{column}", bench.kind,
                        plan.kind, edge, row, column, clock_slew, data_slew, bench.load,
                        bench.header, bench.sharp_slew, stored))
    return searches


def grid_searches(plan: Plan, bench: Bench) -> list[Search]:
    return grid(plan, bench, "", plan.index_1, plan.index_2)


def centre_searches(plan: Plan, bench: Bench) -> list[Search]:
    """Fresh searches at the centre of every table cell, for the unseen-point check."""
    return grid(plan, bench, "u", unseen.centres(plan.index_1), unseen.centres(plan.index_2))


def deck(bench: Bench, search: Search, body: str, expect: list[str], purpose: str
         ) -> ngspice.Deck:
    text = render(bench.cell, bench.corner, bench.view, bench.kind, search, body,
                  f"{purpose} of {search.name}", bench.ports, bench.models.path.resolve(),
                  bench.netlist.resolve(), bench.vdd, bench.temp)
    return ngspice.Deck(f"{purpose} {bench.cell} {search.name} {bench.corner} {bench.view}",
                        text, expect, includes=[bench.netlist],
                        model_files=bench.models.hash_text())


def search_deck(bench: Bench, search: Search, pass_fail: bool, percent: float) -> ngspice.Deck:
    body, expect = search_body(search, pass_fail, percent, bench.kind.output, bench.header,
                               bench.vdd)
    return deck(bench, search, body, expect, "constraint search")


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
               header: Header, vdd: float, percent: float) -> tuple[str, list[str]]:
    """Control lines that simulate a search at its written values and either side of them,
    in the search's own windows."""
    prefix = figure_prefix(search)
    lines = [f"* {search.label}: checks of {search.name}", "let po_limit = 1",
             f"let po_window = {number(full_window(search))}"]
    expect = []

    def simulate(offset: float, kind: str, names: dict[str, str]) -> None:
        lead = search.reference_lead if offset == REFERENCE else search.lead
        lines.extend([f"let at = {number(offset)}", f"let lead = {number(lead)}",
                      run_block(search, kind, output, header, vdd)])
        for figure, vector in names.items():
            lines.extend([f"let {prefix}_{figure} = {vector}", f"print {prefix}_{figure}"])
            expect.append(f"{prefix}_{figure}")

    if method == "push_out":
        simulate(REFERENCE, "push_out", {"check_reference": "delay"})
        lines.extend(push_out_window(percent))
        simulate(at, "push_out", {"check_delay": "delay", "check_stored": "stored"})
    else:
        simulate(at, "glitch", {"safe_quiet": "quiet"})
        simulate(at - CHECK_STEP, "glitch", {"unsafe_quiet": "quiet"})
    if pass_fail_at is not None:
        simulate(pass_fail_at + CHECK_STEP, "pass_fail", {"safe_stored": "stored"})
        simulate(pass_fail_at - CHECK_STEP, "pass_fail", {"unsafe_stored": "stored"})
    return "\n".join(lines), expect


def check_deck(bench: Bench, search: Search, at: float, pass_fail_at: float | None,
               percent: float) -> ngspice.Deck:
    for offset in (at, at - CHECK_STEP) if pass_fail_at is None else (
            at, at - CHECK_STEP, pass_fail_at - CHECK_STEP, pass_fail_at + CHECK_STEP):
        pwl_points(search, offset, search.lead)
    body, expect = check_body(search, search.kind.method, at, pass_fail_at, bench.kind.output,
                              bench.header, bench.vdd, percent)
    return deck(bench, search, body, expect, "constraint check")
