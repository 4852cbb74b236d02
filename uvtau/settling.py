import math
from dataclasses import dataclass
from pathlib import Path

from . import constraints, decks, ngspice
from .cellmodel import Header
from .cells import Kind
from .decks import NS, number, template
from .pairs import Pair

# offsets from the balance point (s): the fit's, a point each half decade over five decades,
# and the playback's, between them and never seen by the fit
FIT_OFFSETS = tuple(10 ** (-13 - step / 2) for step in range(11))
PLAYBACK_OFFSETS = tuple(10 ** exponent for exponent in (-13.25, -14.75, -16.25, -17.75))
SIDES = {"early": 1, "late": -1}

# The slave pair's start offsets from its balance point (V), over five decades above the
# balance's resolution, with the playback's between them. On the slave, early is the side on
# which the pair's first node starts above the balance.
SLAVE_FIT_OFFSETS = tuple(10 ** (-4 - step / 2) for step in range(11))
SLAVE_PLAYBACK_OFFSETS = tuple(10 ** exponent for exponent in (-4.25, -5.75, -7.25, -8.75))

# The start is bisected from 20 mV about the dc deck's metastable point for 30 halvings, which
# ends at 1.9e-11 V. hd dfrtp_4's slave in the extracted view (tau about 163 ps) took 2.87 ns
# to separate from 1.78e-9 V, so every slave run is read 6 ns after its start.
SLAVE_BRACKET = 20e-3
SLAVE_HALVINGS = 30
SLAVE_WINDOW = 6e-9

# The deck across the opening edge opens the master 500 ps after it closes (a 1 GHz clock),
# times the slave's separation at offsets whose master is still undecided then, and takes the
# slave's delay behind the master at an offset whose master resolves before.
OPEN_AFTER = 500e-12
EDGE_OFFSETS = tuple(10 ** exponent for exponent in (-16.0, -16.75, -17.5))
EDGE_REFERENCE = 1e-13

PASS_FAIL_HALVINGS = constraints.HALVINGS["pass_fail"]

# Clock and D take the point of the kit's clock slew index nearest this table slew (0.1225 ns
# in both libraries). A 0.01 ns clock edge couples through the extracted wiring into the pair
# and scattered the extracted hd dfxtp_1's settling times by up to 13.6 ps at 3.16e-18 s,
# against residuals under 1.6 ps at 0.1225 ns (probes of 2026-12-20).
SLEW = 0.1

# The balance point is bisected from 2 ps about the pass-fail setup (known to 0.49 ps) for 28
# halvings, which ends at 7.5e-21 s.
BALANCE_BRACKET = 2e-12
BALANCE_HALVINGS = 28

# alterparam keeps six digits, so the coarse shift is a multiple of 10 fs and the fine one
# is split into a multiple of a microvolt and the rest
COARSE = 1e-14
MICROVOLT = 1e-6

# Longest step and tolerances of every tau transient. A time shift of D that moves a
# breakpoint changes the steps around it, which scattered settling times on hd dfxtp_1 by up
# to 27 ps at 1e-16 s, so the fine shift is made by D's level (probes of 2026-12-20).
MAX_STEP = 1e-12
RELTOL = 1e-6
VNTOL = 1e-9

# a step of D's level takes this long, so that no PWL corner repeats a time
LEVEL_STEP = 1e-15

# the starting state is set this long into the transient, and the first clock pulse that
# stores it lasts constraints.START
START_AT = 0.1 * NS

# Q is read this long after the clock edge: in a pass-fail run, and in every later run,
# which must see the pair separate at the deepest offset
PASS_FAIL_WINDOW = 1.5 * NS
WINDOW = 3.0 * NS


@dataclass
class Bench:
    cell: str
    corner: str
    view: str
    kind: Kind
    header: Header
    pair: Pair
    ports: list[str]
    models: object
    netlist: Path
    vdd: float
    temp: float
    load: float
    clock_ramp: float
    data_ramp: float


@dataclass
class Timing:
    """Where the tau deck's edges lie: the clock's threshold crossing and the readings."""
    clock_at: float
    pass_fail_read: float
    read: float


def timing(bench: Bench) -> Timing:
    kind = bench.kind
    if kind.idle[kind.clock] == bench.pair.clock_level:
        # the latch is held open from the start and closes at the measured edge
        ready = START_AT + bench.clock_ramp + constraints.ASSERTED
    else:
        ready = START_AT + 2 * bench.clock_ramp + constraints.START + constraints.GAP
    clock_at = ready + constraints.BRACKET[1] + bench.data_ramp
    return Timing(clock_at, clock_at + PASS_FAIL_WINDOW, clock_at + WINDOW)


def threshold(header: Header, edge: str) -> float:
    return getattr(header, f"input_threshold_pct_{edge}") / 100


def lead(header: Header, edge: str, ramp: float) -> float:
    """From the start of an input ramp to its threshold crossing."""
    share = threshold(header, edge)
    return ramp * (share if edge == "rise" else 1 - share)


def clock_source(bench: Bench, at: Timing, open_after: float | None = None) -> str:
    """The clock: a start pulse that stores 0, then the edge that closes the pair.

    With open_after, the clock opens the pair again that long after the closing edge's
    threshold crossing.
    """
    kind = bench.kind
    ramp = bench.clock_ramp
    closing = bench.pair.clock_level
    levels = {0: "0", 1: "{vdd}"}
    edge = "rise" if closing == 1 else "fall"
    start = at.clock_at - lead(bench.header, edge, ramp)
    if kind.idle[kind.clock] == closing:
        points = [(0.0, closing), (START_AT, closing), (START_AT + ramp, 1 - closing)]
    else:
        high = START_AT + ramp + constraints.START
        points = [(0.0, 1 - closing), (START_AT, 1 - closing), (START_AT + ramp, closing),
                  (high, closing), (high + ramp, 1 - closing)]
    points += [(start, 1 - closing), (start + ramp, closing)]
    if open_after is not None:
        opening = at.clock_at + open_after - lead(bench.header,
                                                  "fall" if closing else "rise", ramp)
        points += [(opening, closing), (opening + ramp, 1 - closing)]
    text = " ".join(f"{number(time)} {levels[level]}" for time, level in points)
    return f"v{kind.clock.lower()} {kind.clock.lower()} 0 pwl({text})"


def data_points(bench: Bench, at: Timing) -> str:
    """D rises at the clock's crossing less the setup sc, raised by am + af over its ramp."""
    ramp = bench.data_ramp
    start = f"{number(at.clock_at - ramp * threshold(bench.header, 'rise'))}-sc"
    end = f"{number(at.clock_at + ramp * (1 - threshold(bench.header, 'rise')))}-sc"
    step = number(LEVEL_STEP)
    return (f"0 0 {{{start}}} 0 {{{start}+{step}}} {{am+af}} {{{end}}} {{vdd+am+af}} "
            f"{{{end}+{step}}} {{vdd}}")


def held_sources(kind: Kind) -> list[str]:
    """Every input other than the clock and D, held at its idle level."""
    return [f"v{pin.lower()} {pin.lower()} 0 {'{vdd}' if level else '0'}"
            for pin, level in kind.idle.items() if pin not in (kind.clock, "D")]


def probe(node: str) -> str:
    return f"xdut.{node}"


def run_block(bench: Bench, stop: float, read: float, measures: str = "") -> str:
    node_a, node_b = bench.pair.nodes
    return template("tau_run.ctl").substitute(
        stop=number(stop), step=number(MAX_STEP), read=number(read),
        node_a=probe(node_a), node_b=probe(node_b), output=bench.kind.output.lower(),
        measures=measures.rstrip())


def fine_lines(variable: str) -> str:
    return (f"  let p_a = {variable} * slope\n"
            f"  let p_m = floor(p_a / {number(MICROVOLT)}) * {number(MICROVOLT)}\n"
            f"  let p_f = p_a - p_m")


def figure(kind: str, side: str, index: int) -> str:
    return f"settle_{kind}_{side}_{index}"


def master_to_q_figure(index: int) -> str:
    return f"q_fit_early_{index}"


def offset_block(bench: Bench, title: str, offset: float, read: float,
                 measures: list[str]) -> str:
    """One run at an offset from the balance point, signed, read at read."""
    sign = "+" if offset > 0 else "-"
    return "\n".join([f"* {title}",
                      "setplot const",
                      f"let at = centre {sign} {abs(offset):.6e}",
                      fine_lines("at"),
                      run_block(bench, read + constraints.STOP_AFTER, read, "\n".join(measures))])


def point_block(bench: Bench, at: Timing, kind: str, side: str, index: int, offset: float
                ) -> tuple[str, list[str]]:
    half = number(bench.vdd / 2)
    output_level = number(bench.vdd * bench.header.output_threshold_pct_rise / 100)
    name = figure(kind, side, index)
    measures = [f"  let m_apart_v = abs(m_pair)",
                f"  meas tran m_apart when m_apart_v={half} rise=last",
                f"  let {name} = m_apart - {number(at.clock_at)}",
                f"  print {name}"]
    names = [name]
    if kind == "fit" and side == "early":
        # Q follows the pair on the side that captures
        output = bench.kind.output.lower()
        to_q = master_to_q_figure(index)
        measures += [f"  meas tran m_out when v({output})={output_level} rise=last",
                     f"  let {to_q} = m_out - m_apart",
                     f"  print {to_q}"]
        names.append(to_q)
    block = offset_block(bench, f"{kind} {side} {offset:.4g} s", SIDES[side] * offset, at.read,
                         measures)
    return block, names


def render(bench: Bench) -> ngspice.Deck:
    at = timing(bench)
    expect = ["pass_fail", "balance", "balance_width"]
    points = []
    for kind, offsets in (("fit", FIT_OFFSETS), ("play", PLAYBACK_OFFSETS)):
        for side in SIDES:
            for index, offset in enumerate(offsets):
                block, names = point_block(bench, at, kind, side, index, offset)
                points.append(block)
                expect += names
    return master_deck(bench, at, clock_source(bench, at), points, expect,
                       f"tau {bench.cell} {bench.corner} {bench.view} {bench.pair.name}")


def master_deck(bench: Bench, at: Timing, clock: str, points: list[str], expect: list[str],
                name: str, balance_sign: str = "$s_end") -> ngspice.Deck:
    sources = [clock, *held_sources(bench.kind)]
    text = template("tau.sp").substitute(
        pair=bench.pair.name, cell=bench.cell, corner=bench.corner, view=bench.view,
        models=Path(bench.models.path).resolve(), netlist=Path(bench.netlist).resolve(),
        temp=number(bench.temp), vdd=number(bench.vdd), load=number(bench.load),
        reltol=number(RELTOL), vntol=number(VNTOL), sources="\n".join(sources),
        data_points=data_points(bench, at),
        ports=decks.port_nodes(bench.ports), output=bench.kind.output.lower(),
        slope=number(bench.vdd / bench.data_ramp),
        fail_end=number(constraints.BRACKET[0]), pass_end=number(constraints.BRACKET[1]),
        pass_fail_halvings=PASS_FAIL_HALVINGS, half=number(bench.vdd / 2),
        run=run_block(bench, at.pass_fail_read + constraints.STOP_AFTER, at.pass_fail_read),
        coarse=number(COARSE), half_bracket=number(BALANCE_BRACKET / 2),
        balance_halvings=BALANCE_HALVINGS, fine=fine_lines("at"), balance_sign=balance_sign,
        balance_run=run_block(bench, at.read + constraints.STOP_AFTER, at.read),
        points="\n".join(points))
    return ngspice.Deck(name, text, expect, includes=[Path(bench.netlist)],
                        model_files=bench.models.hash_text())


# across the clock edge that opens the master again

def edge_figure(index: int) -> str:
    return f"slave_edge_{index}"


def render_edge(bench: Bench, slave: Pair, open_after: float) -> ngspice.Deck:
    """The master deck with the clock opening the master open_after its closing edge.

    The balance point is searched again with that edge in place, judged by Q, and the slave
    pair's separation is timed at offsets on the capturing side at which the master is still
    undecided when the clock opens it, so the slave resolves the rest.
    """
    at = timing(bench)
    node_a, node_b = (probe(node) for node in slave.nodes)
    half = number(bench.vdd / 2)
    expect = ["pass_fail", "balance", "balance_width", "edge_master_apart", "edge_slave_apart"]

    # the slave's separation behind the master's, where the master resolves before it opens
    measures = ["  let m_apart_v = abs(m_pair)",
                f"  meas tran m_apart when m_apart_v={half} rise=last",
                f"  let m_slave_v = abs(v({node_a}) - v({node_b}))",
                f"  meas tran m_slave when m_slave_v={half} rise=last",
                f"  let edge_master_apart = m_apart - {number(at.clock_at)}",
                f"  let edge_slave_apart = m_slave - {number(at.clock_at)}",
                "  print edge_master_apart edge_slave_apart"]
    points = [offset_block(bench, f"before the opening edge, early {EDGE_REFERENCE:.4g} s",
                           EDGE_REFERENCE, at.read, measures)]
    for index, offset in enumerate(EDGE_OFFSETS):
        name = edge_figure(index)
        measures = [f"  let m_slave_v = abs(v({node_a}) - v({node_b}))",
                    f"  meas tran m_apart when m_slave_v={half} rise=last",
                    f"  let {name} = m_apart - {number(at.clock_at)}",
                    f"  print {name}"]
        points.append(offset_block(bench, f"across the opening edge, early {offset:.4g} s",
                                   offset, at.read, measures))
        expect.append(name)

    # the master follows D again once open, so the balance is judged by Q
    return master_deck(bench, at, clock_source(bench, at, open_after), points, expect,
                       f"tau across the opening edge {bench.cell} {bench.corner} {bench.view} "
                       f"{bench.pair.name} {open_after * 1e12:g} ps",
                       balance_sign=f"$s_q - {number(bench.vdd / 2)}")


@dataclass
class Edge:
    open_after: float
    balance: float
    master_apart: float
    slave_apart: float
    points: list[tuple[float, float]]


def read_edge(figures: dict[str, float], where: str, open_after: float) -> Edge:
    """The slave's separation after the closing edge at each offset of the deck across the
    opening edge, and at the reference offset the master's and the slave's."""
    value(figures, "pass_fail", where, positive=False)
    balance = value(figures, "balance", where, positive=False)
    balance_width(figures, where, BALANCE_BRACKET, BALANCE_HALVINGS, "s")
    master = value(figures, "edge_master_apart", where)
    slave = value(figures, "edge_slave_apart", where)
    if not master < slave < open_after:
        raise SettlingError(f"{where}: at {EDGE_REFERENCE:.3g} s the master separates "
                            f"{master * 1e12:.1f} ps and the slave {slave * 1e12:.1f} ps after "
                            f"the closing edge, not both before it opens at "
                            f"{open_after * 1e12:g} ps")
    points = [(offset, value(figures, edge_figure(index), where))
              for index, offset in enumerate(EDGE_OFFSETS)]
    return Edge(open_after, balance, master, slave, points)


# the slave pair from its metastable point

def slave_point_block(bench: Bench, kind: str, side: str, index: int, offset: float
                      ) -> tuple[str, str]:
    name = figure(kind, side, index)
    measures = [f"  let m_apart_v = abs(m_pair)",
                f"  meas tran m_apart when m_apart_v={number(bench.vdd / 2)} rise=last",
                f"  let {name} = m_apart",
                f"  print {name}"]
    block = offset_block(bench, f"{kind} {side} {offset:.4g} V", SIDES[side] * offset,
                         SLAVE_WINDOW, measures)
    return block, name


def render_slave(bench: Bench, start: tuple[float, float]) -> ngspice.Deck:
    """The pair started by .ic at start (V), its metastable point, with the clock holding it."""
    kind = bench.kind
    expect = ["balance", "balance_width"]
    points = []
    for kind_, offsets in (("fit", SLAVE_FIT_OFFSETS), ("play", SLAVE_PLAYBACK_OFFSETS)):
        for side in SIDES:
            for index, offset in enumerate(offsets):
                block, name = slave_point_block(bench, kind_, side, index, offset)
                points.append(block)
                expect.append(name)

    level = "{vdd}" if bench.pair.clock_level else "0"
    sources = [f"v{kind.clock.lower()} {kind.clock.lower()} 0 {level}",
               "vd d 0 0", *held_sources(kind)]
    node_a, node_b = bench.pair.nodes
    text = template("slave.sp").substitute(
        pair=bench.pair.name, cell=bench.cell, corner=bench.corner, view=bench.view,
        models=Path(bench.models.path).resolve(), netlist=Path(bench.netlist).resolve(),
        temp=number(bench.temp), vdd=number(bench.vdd), load=number(bench.load),
        reltol=number(RELTOL), vntol=number(VNTOL), sources="\n".join(sources),
        ports=decks.port_nodes(bench.ports), output=kind.output.lower(),
        node_a=probe(node_a), node_b=probe(node_b),
        start_a=f"{start[0]:.6f}", start_b=f"{start[1]:.6f}",
        half_bracket=number(SLAVE_BRACKET / 2), balance_halvings=SLAVE_HALVINGS,
        fine=fine_lines("at"),
        balance_run=run_block(bench, SLAVE_WINDOW + constraints.STOP_AFTER, SLAVE_WINDOW),
        points="\n".join(points))
    return ngspice.Deck(f"tau {bench.cell} {bench.corner} {bench.view} {bench.pair.name}",
                        text, expect, includes=[Path(bench.netlist)],
                        model_files=bench.models.hash_text())


@dataclass
class Settling:
    pass_fail: float
    balance: float
    balance_width: float
    fit: dict[str, list[tuple[float, float]]]
    playback: dict[str, list[tuple[float, float]]]
    master_to_q: list[float]


class SettlingError(ValueError):
    pass


def value(figures: dict[str, float], name: str, where: str, positive: bool = True) -> float:
    if name not in figures:
        raise SettlingError(f"{where}: the tau deck printed no {name}")
    number_ = figures[name]
    if not isinstance(number_, (int, float)) or not math.isfinite(number_):
        raise SettlingError(f"{where}: {name} is {number_!r}, not a number")
    if positive and not number_ > 0:
        raise SettlingError(f"{where}: {name} is {number_:g}, not a positive time")
    return float(number_)


def settling_times(figures: dict[str, float], where: str, kind: str, offsets
                   ) -> dict[str, list[tuple[float, float]]]:
    """Each side's offsets with the settling time printed at each."""
    return {side: [(offset, value(figures, figure(kind, side, index), where))
                   for index, offset in enumerate(offsets)] for side in SIDES}


def balance_width(figures: dict[str, float], where: str, bracket: float, halvings: int,
                  unit: str) -> float:
    """The balance point's final bracket, which must be that of the deck's halvings."""
    width = value(figures, "balance_width", where)
    resolution = bracket / 2 ** halvings
    if width > resolution * 1.01:
        raise SettlingError(f"{where}: the balance point is known to {width:.3g} {unit}, not "
                            f"to the {resolution:.3g} {unit} of {halvings} halvings")
    return width


def read(figures: dict[str, float], where: str) -> Settling:
    """The tau deck's figures, each checked by name."""
    pass_fail = value(figures, "pass_fail", where, positive=False)
    balance = value(figures, "balance", where, positive=False)
    width = balance_width(figures, where, BALANCE_BRACKET, BALANCE_HALVINGS, "s")
    fit = settling_times(figures, where, "fit", FIT_OFFSETS)
    playback = settling_times(figures, where, "play", PLAYBACK_OFFSETS)
    # a latch's Q can cross before its pair is half a supply apart
    master_to_q = [value(figures, master_to_q_figure(index), where, positive=False)
                   for index in range(len(FIT_OFFSETS))]
    return Settling(pass_fail, balance, width, fit, playback, master_to_q)


@dataclass
class SlaveSettling:
    balance: float
    balance_width: float
    fit: dict[str, list[tuple[float, float]]]
    playback: dict[str, list[tuple[float, float]]]


def read_slave(figures: dict[str, float], where: str) -> SlaveSettling:
    """The slave deck's figures: offsets in volts and settling times from the release."""
    balance = value(figures, "balance", where, positive=False)
    width = balance_width(figures, where, SLAVE_BRACKET, SLAVE_HALVINGS, "V")
    fit = settling_times(figures, where, "fit", SLAVE_FIT_OFFSETS)
    playback = settling_times(figures, where, "play", SLAVE_PLAYBACK_OFFSETS)
    return SlaveSettling(balance, width, fit, playback)
