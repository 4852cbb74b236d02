from dataclasses import dataclass

import numpy as np

from . import decks
from .cellmodel import Arc, Header, Pin
from .cells import ArcKind, Kind
from .decks import NS, PF, Charge, Point

# the slew at which every pin's charge is taken, as an index into the slew axis
CHARGE_SLEW = 3

# charge is integrated this long past the end of an input ramp
CHARGE_TAIL = 0.2 * NS


@dataclass
class ArcPlan:
    kind: ArcKind
    label: str
    slews: list[float]
    loads: list[float]


def side_states(arc: ArcKind) -> list[tuple[str, tuple[int, int] | None]]:
    """Label suffix and side state of each transient that a table point of the arc needs."""
    if arc.method == "async":
        return [(f"_s{clock}{data}", (clock, data)) for clock, data in decks.SIDE_STATES]
    return [("", None)]


def arc_point(kind: Kind, arc: ArcKind, header: Header, slew: float, load: float,
              sharp: float, side: tuple[int, int] | None = None) -> Point:
    ramp = header.ramp_time(slew * NS)
    load_farad = load * PF
    if arc.method == "clock_edge":
        return decks.clock_edge(kind, ramp, load_farad, sharp)
    if arc.method == "async":
        return decks.asynchronous(kind, arc.related_pin, arc.edges[0], ramp, load_farad, sharp,
                                  side)
    if arc.method == "latch_data":
        return decks.latch_data(kind, ramp, load_farad, sharp)
    raise ValueError(f"unknown arc method {arc.method}")


def charge_windows(point: Point, pin: str, pulse: int) -> list[Charge]:
    leave, back = point.pulses[pin][pulse]
    ramp = point.ramps[pin]
    return [Charge(f"{pin}_leave", pin, leave - 1e-12, leave + ramp + CHARGE_TAIL),
            Charge(f"{pin}_back", pin, back - 1e-12, back + ramp + CHARGE_TAIL)]


def grid_points(kind: Kind, plans: list[ArcPlan], header: Header, sharp_slew: float
                ) -> list[Point]:
    """One transient at every slew and load of each plan."""
    sharp = header.ramp_time(sharp_slew * NS)
    points = []
    for plan in plans:
        for row, slew in enumerate(plan.slews):
            for column, load in enumerate(plan.loads):
                for suffix, side in side_states(plan.kind):
                    point = arc_point(kind, plan.kind, header, slew, load, sharp, side)
                    point.label = f"{plan.label}_{row}_{column}{suffix}"
                    points.append(point)
    return points


def plan_points(kind: Kind, plans: list[ArcPlan], header: Header, sharp_slew: float
                ) -> tuple[list[Point], dict[str, tuple[str, int]]]:
    """Every transient of the nominal deck, and where each pin's charge is taken."""
    sharp = header.ramp_time(sharp_slew * NS)
    points = grid_points(kind, plans, header, sharp_slew)

    # each input's charge comes from the first arc that pulses it, at a middle slew
    sources: dict[str, tuple[str, int]] = {}
    for plan in plans:
        slew = plan.slews[min(CHARGE_SLEW, len(plan.slews) - 1)]
        point = arc_point(kind, plan.kind, header, slew, plan.loads[0], sharp)
        point.label = f"{plan.label}_charge"
        for pin in kind.idle:
            if pin in sources or not point.pulses.get(pin):
                continue
            # a pin's own measured pulse is the one after the initial capture
            pulse = 1 if len(point.pulses[pin]) > 1 else 0
            if point.pulses[pin][pulse][1] > point.stop:
                continue
            point.charges += charge_windows(point, pin, pulse)
            sources[pin] = (point.label, pulse)
        if point.charges:
            points.append(point)

    # inputs that no arc moves (the scan pins) get a pulse of their own
    slew = plans[0].slews[min(CHARGE_SLEW, len(plans[0].slews) - 1)]
    for pin in kind.idle:
        if pin in sources:
            continue
        point = decks.input_pulse(kind, pin, header.ramp_time(slew * NS), plans[0].loads[0],
                                  sharp)
        point.label = f"p_{pin}_charge".lower()
        point.charges += charge_windows(point, pin, 0)
        sources[pin] = (point.label, 0)
        points.append(point)
    return points, sources


def figure(figures: dict[str, float], name: str) -> float:
    if name not in figures:
        raise ValueError(f"figure {name} was not printed")
    return figures[name]


def arc_tables(plan: ArcPlan, output: str, figures: dict[str, float], header: Header) -> Arc:
    rows, columns = len(plan.slews), len(plan.loads)
    arc = Arc(pin=output, related_pin=plan.kind.related_pin, timing_type=plan.kind.timing_type,
              timing_sense=plan.kind.timing_sense, index_1=list(plan.slews),
              index_2=list(plan.loads))
    for edge in plan.kind.edges:
        delay = np.empty((rows, columns))
        transition = np.empty((rows, columns))
        for row in range(rows):
            for column in range(columns):
                # an asynchronous arc writes its slowest side state, and its slowest transition
                delays, slews = [], []
                for suffix, _ in side_states(plan.kind):
                    prefix = f"{plan.label}_{row}_{column}{suffix}_{edge}".lower()
                    delays.append(figure(figures, f"{prefix}_delay"))
                    slews.append(figure(figures, f"{prefix}_slew"))
                delay[row, column] = max(delays) / NS
                transition[row, column] = max(slews) / header.slew_derate_from_library / NS
        if np.any(delay <= 0) or np.any(transition <= 0):
            raise ValueError(f"{plan.kind.related_pin} to {output} {edge}: "
                             "a delay or transition is not positive")
        setattr(arc, f"cell_{edge}", delay)
        setattr(arc, f"{edge}_transition", transition)
    return arc


def pin_capacitances(kind: Kind, sources: dict[str, tuple[str, int]],
                     figures: dict[str, float], vdd: float) -> list[Pin]:
    pins = []
    for pin in kind.idle:
        if pin not in sources:
            raise ValueError(f"no transient pulses input {pin}")
        label, _ = sources[pin]
        idle_high = kind.idle[pin] == 1
        leave = figure(figures, f"{label}_{pin}_leave_charge".lower())
        back = figure(figures, f"{label}_{pin}_back_charge".lower())
        # a source charging its pin delivers negative branch current
        rising, falling = (back, leave) if idle_high else (leave, back)
        rise = -rising / vdd / PF
        fall = falling / vdd / PF
        if rise <= 0 or fall <= 0:
            raise ValueError(f"{pin}: charge of the wrong sign ({rise:.3g}, {fall:.3g} pF)")
        pins.append(Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                        fall_capacitance=fall, clock=pin in kind.clock_pins))
    return pins
