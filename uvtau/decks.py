from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .cellmodel import Header
from .cells import Kind

DECKS = Path(__file__).resolve().parent.parent / "decks"
NS = 1e-9
PF = 1e-12

# Longest ngspice step in any transient of the nominal deck. Halving 2.5 ps moved no delay or
# transition by more than 0.166 ps on every grid point of hd dfxtp_1, hdll dfrtp_4 and hdll
# dlxtn_1; halving 3 ps moved hdll dlxtn_1's fall transition at the smallest load by 0.271 ps
# (runs of 2026-12-20).
MAX_STEP = 2.5e-12

# A transient that stops with "timestep too small" where a source's corner lands a rounding
# error away from a step is run once more at this share of the step, which moves the steps
# off the corner.
RETRY_SHARE = 0.75

# pulses each input source can make inside one transient
PULSES = 3

# time left after an edge for the output to settle: a fixed part and one per load,
# the latter for a cell of drive strength 1 and divided by the drive of others
SETTLE_FIXED = 1.0 * NS
SETTLE_PER_FARAD = 20.0 * NS / PF

# data stays put this long around a clock edge in a delay measurement
MARGIN = 1.0 * NS


def template(name: str) -> Template:
    return Template((DECKS / name).read_text())


def number(value: float) -> str:
    return f"{value:.10g}"


@dataclass
class Edge:
    """One output edge to measure: its related pin's edge and where to look."""
    prefix: str
    related: str
    related_edge: str
    output_edge: str
    start: float
    settled: float


@dataclass
class Charge:
    prefix: str
    pin: str
    start: float
    stop: float


# an input pulse for charge alone stays at each level this long
CHARGE_HOLD = 0.3 * NS

# the side state's edges follow each other and the store this far apart
SIDE_GAP = 0.3 * NS


@dataclass
class Point:
    label: str
    load: float
    ramps: dict[str, float]
    pulses: dict[str, list[tuple[float, float]]]
    stop: float
    edges: list[Edge] = field(default_factory=list)
    charges: list[Charge] = field(default_factory=list)


class Timeline:
    """Input pulses laid out one after another in a transient."""

    def __init__(self, kind: Kind, ramps: dict[str, float]):
        self.kind = kind
        self.ramps = ramps
        self.pulses: dict[str, list[tuple[float, float]]] = {pin: [] for pin in kind.idle}
        self.now = 0.1 * NS

    def leave(self, pin: str, at: float | None = None) -> float:
        """Start a pulse on pin (move it away from its idle level)."""
        at = self.now if at is None else at
        self.pulses[pin].append((at, None))
        self.now = at + self.ramps[pin]
        return at

    def back(self, pin: str, at: float) -> float:
        start, _ = self.pulses[pin][-1]
        self.pulses[pin][-1] = (start, at)
        self.now = at + self.ramps[pin]
        return at

    def finish(self, stop: float) -> dict[str, list[tuple[float, float]]]:
        for pin, pulses in self.pulses.items():
            if pulses and pulses[-1][1] is None:
                pulses[-1] = (pulses[-1][0], stop + 1 * NS)
            if len(pulses) > PULSES:
                raise ValueError(f"{pin} needs {len(pulses)} pulses, the deck has {PULSES}")
        return self.pulses


def settle_time(load: float, drive: int = 1) -> float:
    return SETTLE_FIXED + SETTLE_PER_FARAD * load / drive


def clock_edge(kind: Kind, ramp: float, load: float, sharp: float) -> Point:
    """Clock or enable to Q: store 0, then launch a rising and a falling Q.

    The clock pulses away from its idle level, so a flip-flop's clock rises and a latch's
    active-low enable falls to open it.
    """
    clock = kind.clock
    leading = "rise" if kind.idle[clock] == 0 else "fall"
    ramps = {pin: sharp for pin in kind.idle}
    ramps[clock] = ramp
    line = Timeline(kind, ramps)
    width = ramp + settle_time(load, kind.drive)
    edges = []

    line.leave(clock)
    line.back(clock, line.now + width)
    for output_edge in ("rise", "fall"):
        data_at = line.now + 0.3 * NS
        if output_edge == "rise":
            line.leave("D", data_at)
        else:
            line.back("D", data_at)
        start = line.leave(clock, line.now + MARGIN)
        line.back(clock, start + width)
        edges.append(Edge(output_edge, clock, leading, output_edge, start, start + width - 1e-12))
    stop = line.now
    return Point("", load, ramps, line.finish(stop), stop, edges)


# the clock and D levels under which an asynchronous pin is pulsed, every one of them, since
# the written delay is that of the slowest
SIDE_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def asynchronous(kind: Kind, pin: str, output_edge: str, ramp: float, load: float,
                 sharp: float, side: tuple[int, int] | None = None) -> Point:
    """Clear or preset to Q: store the opposite value by a clock edge, then pulse pin.

    side gives the clock and D levels while pin pulses; without it they stay where the store
    left them (clock low, D at the stored value).
    """
    clock = kind.clock
    ramps = {name: sharp for name in kind.idle}
    ramps[pin] = ramp
    line = Timeline(kind, ramps)
    settle = settle_time(load, kind.drive)
    stored = 1 if output_edge == "fall" else 0
    if stored:
        line.leave("D")
    start = line.leave(clock, line.now + MARGIN)
    line.back(clock, start + sharp + settle)
    wait = 0.3 * NS
    if side is not None:
        # the clock rises again on the stored value, and only then may D move
        clock_level, data_level = side
        if clock_level:
            line.leave(clock, line.now + SIDE_GAP)
            wait = max(wait, settle)
        if data_level != stored:
            if stored:
                line.back("D", line.now + SIDE_GAP)
            else:
                line.leave("D", line.now + SIDE_GAP)
            wait = max(wait, settle)
    start = line.leave(pin, line.now + wait)
    settled = start + ramp + settle
    line.back(pin, settled)
    stop = line.now + 0.3 * NS
    edge = Edge(output_edge, pin, "fall", output_edge, start, settled - 1e-12)
    return Point("", load, ramps, line.finish(stop), stop, [edge])


def latch_data(kind: Kind, ramp: float, load: float, sharp: float) -> Point:
    """Latch D to Q while transparent."""
    gate = kind.clock
    ramps = {pin: sharp for pin in kind.idle}
    ramps["D"] = ramp
    line = Timeline(kind, ramps)
    settle = ramp + settle_time(load, kind.drive)
    line.leave(gate)
    edges = []

    # opening the gate can move Q, so D waits until Q has settled
    start = line.leave("D", line.now + settle_time(load, kind.drive))
    edges.append(Edge("rise", "D", "rise", "rise", start, start + settle - 1e-12))
    start = line.back("D", start + settle)
    stop = start + settle
    edges.append(Edge("fall", "D", "fall", "fall", start, stop - 1e-12))
    return Point("", load, ramps, line.finish(stop), stop, edges)


def input_pulse(kind: Kind, pin: str, ramp: float, load: float, sharp: float) -> Point:
    """A pulse on an input that no arc moves, for its charge alone; Q stays where it is."""
    ramps = {name: sharp for name in kind.idle}
    ramps[pin] = ramp
    line = Timeline(kind, ramps)
    start = line.leave(pin, line.now + MARGIN)
    line.back(pin, start + ramp + CHARGE_HOLD)
    stop = line.now + CHARGE_HOLD
    return Point("", load, ramps, line.finish(stop), stop)


def pwl_source(pin: str, idle: int, count: int) -> str:
    low, high = ("0", "{vdd}") if idle == 0 else ("{vdd}", "0")
    points = [f"0 {low}"]
    for index in range(1, count + 1):
        leave = f"t_{pin}_{index}"
        back = f"u_{pin}_{index}"
        ramp = f"r_{pin}"
        points += [f"{{{leave}}} {low}", f"{{{leave}+{ramp}}} {high}",
                   f"{{{back}}} {high}", f"{{{back}+{ramp}}} {low}"]
    return f"v{pin} {pin.lower()} 0 pwl({' '.join(points)})"


def pulse_values(point: Point, kind: Kind) -> dict[str, float]:
    values = {}
    for pin in kind.idle:
        pulses = list(point.pulses.get(pin, []))
        ramp = point.ramps[pin]
        # unused pulses sit past the end of the transient, in order
        later = point.stop + 2 * NS
        while len(pulses) < PULSES:
            pulses.append((later, later + ramp + 1 * NS))
            later += ramp + 2 * NS + ramp
        previous = 0.0
        for index, (leave, back) in enumerate(pulses, start=1):
            if leave <= previous or back <= leave + ramp:
                raise ValueError(f"{point.label}: pulses of {pin} overlap or go back in time")
            previous = back + ramp
            values[f"t_{pin}_{index}"] = leave
            values[f"u_{pin}_{index}"] = back
        values[f"r_{pin}"] = ramp
    return values


def edge_measures(edge: Edge, output: str, header: Header, vdd: float, prefix: str) -> str:
    rising = edge.output_edge == "rise"
    lower = getattr(header, f"slew_lower_threshold_pct_{edge.output_edge}") / 100 * vdd
    upper = getattr(header, f"slew_upper_threshold_pct_{edge.output_edge}") / 100 * vdd
    related = getattr(header, f"input_threshold_pct_{edge.related_edge}") / 100 * vdd
    outputs = getattr(header, f"output_threshold_pct_{edge.output_edge}") / 100 * vdd
    return template("edge.ctl").substitute(
        output=output.lower(),
        settled=number(edge.settled),
        compare=">" if rising else "<",
        level=number(0.9 * vdd if rising else 0.1 * vdd),
        related=edge.related.lower(),
        related_level=number(related),
        related_edge=edge.related_edge,
        start=number(edge.start),
        output_level=number(outputs),
        output_edge=edge.output_edge,
        slew_first=number(lower if rising else upper),
        slew_second=number(upper if rising else lower),
        prefix=prefix,
    )


def charge_measures(charge: Charge, prefix: str) -> str:
    return template("charge.ctl").substitute(
        pin=charge.pin, start=number(charge.start), stop=number(charge.stop), prefix=prefix)


def point_block(point: Point, kind: Kind, header: Header, vdd: float) -> tuple[str, list[str]]:
    alters = "\n".join(f"alterparam {name}={number(value)}"
                       for name, value in pulse_values(point, kind).items())
    measures = []
    names = []
    for edge in point.edges:
        prefix = f"{point.label}_{edge.prefix}".lower()
        measures.append(edge_measures(edge, kind.output, header, vdd, prefix))
        names += [f"{prefix}_delay", f"{prefix}_slew"]
    for charge in point.charges:
        prefix = f"{point.label}_{charge.prefix}".lower()
        measures.append(charge_measures(charge, prefix))
        names.append(f"{prefix}_charge")
    block = template("point.ctl").substitute(
        label=point.label, load=number(point.load), alters=alters, stop=number(point.stop),
        read=number(last_reading(point)), step=number(MAX_STEP),
        retry=number(MAX_STEP * RETRY_SHARE), measures="\n".join(measures).rstrip())
    return block, names


def last_reading(point: Point) -> float:
    """The latest time that any measure of the point reads.

    Even a clean transient ends a rounding error short of its stop, so the reading must come
    before it.
    """
    times = [edge.settled for edge in point.edges] + [charge.stop for charge in point.charges]
    if not times:
        raise ValueError(f"{point.label}: a point that measures nothing")
    if max(times) >= point.stop:
        raise ValueError(f"{point.label}: a measure reads at {max(times) / NS:g} ns, not before "
                         f"the stop at {point.stop / NS:g} ns")
    return max(times)


def port_nodes(ports: list[str]) -> str:
    """The cell's ports as the deck's nodes, with the wells on their supplies."""
    nodes = []
    for port in ports:
        if port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB"):
            nodes.append("vgnd")
        else:
            nodes.append(port.lower())
    return " ".join(nodes)


def render(cell: str, corner: str, view: str, kind: Kind, header: Header, points: list[Point],
           ports: list[str], models: Path, netlist: Path, vdd: float, temp: float,
           measurement: str = "nominal delay, transition and pin charge"
           ) -> tuple[str, list[str]]:
    missing = [pin for pin in [*kind.idle, kind.output] if pin not in ports]
    if missing:
        raise ValueError(f"{cell}: netlist has no port {', '.join(missing)}")

    first = pulse_values(points[0], kind)
    params = "\n".join(f".param {name}={number(value)}" for name, value in first.items())
    sources = "\n".join(pwl_source(pin, idle, PULSES) for pin, idle in kind.idle.items())

    blocks = []
    expect = []
    for point in points:
        block, names = point_block(point, kind, header, vdd)
        blocks.append(block)
        expect += names

    text = template("nominal.sp").substitute(
        measurement=measurement, cell=cell, corner=corner, view=view,
        models=Path(models).resolve(),
        netlist=Path(netlist).resolve(), temp=number(temp),
        vdd=number(vdd), load=number(points[0].load), params=params, sources=sources,
        ports=port_nodes(ports), output=kind.output.lower(), body="\n".join(blocks))
    return text, expect
