from dataclasses import dataclass
from itertools import combinations

from .cells import Kind

SUPPLIES = {"VPWR": 1, "VGND": 0}


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    """Two nodes that drive each other through inverting stages while the clock holds.

    nodes[0] is the node that the data reaches through the clocked pass device, and nodes[1]
    the node that nodes[0] drives.
    """
    name: str
    nodes: tuple[str, str]
    clock_level: int


@dataclass(frozen=True)
class Switch:
    gate: str
    conducts_at: int
    ends: tuple[str, str]


def _switches(devices) -> tuple[list[Switch], list[str]]:
    if not devices:
        raise PairError("no devices")
    switches, nodes = [], set()
    for device in devices:
        terminals = (device.d, device.g, device.s)
        if not all(isinstance(node, str) and node for node in terminals):
            raise PairError(f"{device.name} lacks a drain, gate or source node")
        model = device.model.rsplit("__", 1)[-1]
        if "nfet" in model:
            conducts_at = 1
        elif "pfet" in model:
            conducts_at = 0
        else:
            raise PairError(f"{device.name} is a {device.model}, neither an nfet nor a pfet")
        switches.append(Switch(device.g, conducts_at, (device.d, device.s)))
        nodes.update(terminals)
    return switches, sorted(nodes)


def _reached(switches, values, sources, level, weak) -> set[str]:
    """Nodes that a path of conducting switches joins to a source at level.

    A weak path may also pass switches whose gate is unknown. Paths end at sources.
    """
    neighbours: dict[str, list[str]] = {}
    for switch in switches:
        gate = values[switch.gate]
        if gate == switch.conducts_at or (weak and gate is None):
            first, second = switch.ends
            neighbours.setdefault(first, []).append(second)
            neighbours.setdefault(second, []).append(first)
    found = set()
    waiting = [node for node, value in sources.items() if value == level]
    while waiting:
        node = waiting.pop()
        for other in neighbours.get(node, ()):
            if other not in sources and other not in found:
                found.add(other)
                waiting.append(other)
    return found


def _settle(switches, nodes, sources) -> dict[str, int | None]:
    """Three-valued levels of every node with the sources held, None for unknown."""
    values = {node: sources.get(node) for node in nodes}
    while True:
        strong = {level: _reached(switches, values, sources, level, False) for level in (0, 1)}
        weak = {level: _reached(switches, values, sources, level, True) for level in (0, 1)}
        changed = False
        for node in nodes:
            if node in sources:
                continue
            value = None
            for level in (0, 1):
                if node in strong[level] and node not in weak[1 - level]:
                    value = level
            if value != values[node]:
                values[node] = value
                changed = True
        if not changed:
            return values


def _sources(nodes, levels) -> dict[str, int]:
    sources = {**SUPPLIES, **levels}
    for node, level in sources.items():
        if level not in (0, 1):
            raise PairError(f"{node} is at {level}, not 0 or 1")
        if node not in nodes:
            raise PairError(f"no device touches {node}")
    return sources


def _pairs(switches, nodes, sources) -> list[tuple[str, str]]:
    held = _settle(switches, nodes, sources)
    unknown = [node for node in nodes if held[node] is None]

    # B inverts A when A forced low drives B high and A forced high drives B low
    inverted = {}
    for node in unknown:
        low = _settle(switches, nodes, {**sources, node: 0})
        high = _settle(switches, nodes, {**sources, node: 1})
        inverted[node] = {other for other in unknown if low[other] == 1 and high[other] == 0}
    return [(first, second) for first, second in combinations(unknown, 2)
            if second in inverted[first] and first in inverted[second]]


def _shown(levels) -> str:
    if not levels:
        return ""
    return " at " + ", ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))


def find_pair(devices, levels: dict[str, int]) -> tuple[str, str]:
    """The one storage pair with the pins at these levels, its nodes in name order."""
    switches, nodes = _switches(devices)
    found = _pairs(switches, nodes, _sources(nodes, levels))
    if len(found) == 1:
        return found[0]
    if not found:
        raise PairError(f"no storage pair{_shown(levels)}")
    listed = "; ".join(f"{first} and {second}" for first, second in found)
    raise PairError(f"{len(found)} storage pairs{_shown(levels)}: {listed}")


def _ordered(devices, pair, hold, other) -> tuple[str, str]:
    """The pair with the node that the data enters first.

    The data enters through a device that conducts with the clock at its other level and
    not at the hold level.
    """
    switches, nodes = _switches(devices)
    held = _settle(switches, nodes, _sources(nodes, hold))
    opened = _settle(switches, nodes, _sources(nodes, other))
    entries = {node for switch in switches
               if held[switch.gate] == 1 - switch.conducts_at
               and opened[switch.gate] == switch.conducts_at
               for node in switch.ends}
    entered = [node for node in pair if node in entries]
    if len(entered) != 1:
        raise PairError(f"{pair[0]} and {pair[1]}: {len(entered)} of the two nodes take data "
                        f"through a clocked device, not 1")
    return entered[0], next(node for node in pair if node != entered[0])


def storage_pairs(devices, kind: Kind) -> dict[str, Pair]:
    if kind.clock not in kind.idle:
        raise PairError(f"{kind.base} has no idle level for its clock {kind.clock}")

    # the clock idles where a latch is opaque and where a flip-flop's slave holds
    idle = kind.idle[kind.clock]
    if kind.group == "ff":
        holds = {"master": 1 - idle, "slave": idle}
    elif kind.group == "latch":
        holds = {"latch": idle}
    else:
        raise PairError(f"{kind.base} is a {kind.group}, neither ff nor latch")

    pairs = {}
    for name, clock_level in holds.items():
        hold = {**kind.idle, kind.clock: clock_level}
        other = {**kind.idle, kind.clock: 1 - clock_level}
        try:
            pair = find_pair(devices, hold)
            nodes = _ordered(devices, pair, hold, other)
        except PairError as error:
            raise PairError(f"{kind.base} {name}: {error}") from None
        pairs[name] = Pair(name, nodes, clock_level)
    return pairs
