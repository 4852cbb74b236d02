from dataclasses import dataclass, field


@dataclass(frozen=True)
class ArcKind:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    method: str
    edges: tuple[str, ...] = ("rise", "fall")


@dataclass(frozen=True)
class ConstraintKind:
    pin: str
    related_pin: str
    timing_type: str
    method: str
    edges: tuple[str, ...] = ("rise", "fall")
    # a select pin is searched with each data input holding either level, and the larger
    # value is written
    select: bool = False


@dataclass(frozen=True)
class PulseKind:
    """A pin's minimum pulse width: rise is the high pulse, fall the low one.

    The method names how the written width is found: push_out by 10 percent push-out of the
    delay to Q, pass_fail by the last pulse that still stores. An asynchronous pin pulls Q to
    its rail at the same delay at every width that stores, so its delay never grows and it
    is written by pass-fail.
    """
    pin: str
    edges: tuple[str, ...] = ("rise", "fall")
    method: str = "push_out"


@dataclass(frozen=True)
class Kind:
    base: str
    group: str
    group_attributes: dict[str, str]
    clock: str
    idle: dict[str, int]
    arcs: tuple[ArcKind, ...]
    output: str = "Q"
    function: str = "IQ"
    group_names: tuple[str, str] = ("IQ", "IQ_N")
    clock_pins: tuple[str, ...] = field(default=())
    constraints: tuple[ConstraintKind, ...] = field(default=())
    pulses: tuple[PulseKind, ...] = field(default=())

    @property
    def drive(self) -> int:
        return int(self.base.rsplit("_", 1)[1])


CLOCK_TO_Q = ArcKind("CLK", "rising_edge", "non_unate", "clock_edge")

# the method of a constraint names how its written value is found: push_out by 10 percent
# clock-to-Q push-out (data-to-Q on the latch), glitch by Q staying within 10 percent of its rail
SETUP = ConstraintKind("D", "CLK", "setup_rising", "push_out")
HOLD = ConstraintKind("D", "CLK", "hold_rising", "push_out")
CLOCK_PULSES = PulseKind("CLK")

KINDS = {
    "dfxtp_1": Kind(
        base="dfxtp_1",
        group="ff",
        group_attributes={"clocked_on": "CLK", "next_state": "D"},
        clock="CLK",
        idle={"CLK": 0, "D": 0},
        arcs=(CLOCK_TO_Q,),
        clock_pins=("CLK",),
        constraints=(SETUP, HOLD),
        pulses=(CLOCK_PULSES,),
    ),
    "dfrtp_4": Kind(
        base="dfrtp_4",
        group="ff",
        group_attributes={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        clock="CLK",
        idle={"CLK": 0, "D": 0, "RESET_B": 1},
        arcs=(CLOCK_TO_Q,
              ArcKind("RESET_B", "clear", "positive_unate", "async", ("fall",))),
        clock_pins=("CLK",),
        constraints=(SETUP, HOLD,
                     ConstraintKind("RESET_B", "CLK", "recovery_rising", "push_out", ("rise",)),
                     ConstraintKind("RESET_B", "CLK", "removal_rising", "glitch", ("rise",))),
        pulses=(CLOCK_PULSES, PulseKind("RESET_B", ("fall",), "pass_fail")),
    ),
    "dfstp_2": Kind(
        base="dfstp_2",
        group="ff",
        group_attributes={"clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"},
        clock="CLK",
        idle={"CLK": 0, "D": 0, "SET_B": 1},
        arcs=(CLOCK_TO_Q,
              ArcKind("SET_B", "preset", "negative_unate", "async", ("rise",))),
        clock_pins=("CLK",),
        constraints=(SETUP, HOLD,
                     ConstraintKind("SET_B", "CLK", "recovery_rising", "push_out", ("rise",)),
                     ConstraintKind("SET_B", "CLK", "removal_rising", "glitch", ("rise",))),
        pulses=(CLOCK_PULSES, PulseKind("SET_B", ("fall",), "pass_fail")),
    ),
    "sdfxtp_1": Kind(
        base="sdfxtp_1",
        group="ff",
        group_attributes={"clocked_on": "CLK",
                          "next_state": "(D&!SCE) | (SCD&SCE)"},
        clock="CLK",
        idle={"CLK": 0, "D": 0, "SCD": 0, "SCE": 0},
        arcs=(CLOCK_TO_Q,),
        clock_pins=("CLK",),
        constraints=(SETUP, HOLD,
                     ConstraintKind("SCD", "CLK", "setup_rising", "push_out"),
                     ConstraintKind("SCD", "CLK", "hold_rising", "push_out"),
                     ConstraintKind("SCE", "CLK", "setup_rising", "push_out", select=True),
                     ConstraintKind("SCE", "CLK", "hold_rising", "push_out", select=True)),
        pulses=(CLOCK_PULSES,),
    ),
    "dlxtn_1": Kind(
        base="dlxtn_1",
        group="latch",
        group_attributes={"enable": "!GATE_N", "data_in": "D"},
        clock="GATE_N",
        idle={"GATE_N": 1, "D": 0},
        arcs=(ArcKind("GATE_N", "falling_edge", "non_unate", "clock_edge"),
              ArcKind("D", "combinational", "positive_unate", "latch_data")),
        constraints=(ConstraintKind("D", "GATE_N", "setup_rising", "push_out"),
                     ConstraintKind("D", "GATE_N", "hold_rising", "glitch")),
        pulses=(PulseKind("GATE_N", ("fall",)),),
    ),
}


def split_name(cell: str) -> tuple[str, str]:
    library, separator, base = cell.partition("__")
    if not separator or not library or not base:
        raise KeyError(f"{cell} is not a cell name of the form LIBRARY__BASE")
    return library, base


def base_name(cell: str) -> str:
    return split_name(cell)[1]


def library_of(cell: str) -> str:
    return split_name(cell)[0]


def kind(cell: str) -> Kind:
    base = base_name(cell)
    if base not in KINDS:
        raise KeyError(f"no cell kind for {cell}")
    return KINDS[base]
