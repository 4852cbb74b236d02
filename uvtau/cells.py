from dataclasses import dataclass, field


@dataclass(frozen=True)
class ArcKind:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    method: str
    edges: tuple[str, ...] = ("rise", "fall")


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

    @property
    def drive(self) -> int:
        return int(self.base.rsplit("_", 1)[1])


CLOCK_TO_Q = ArcKind("CLK", "rising_edge", "non_unate", "clock_edge")

KINDS = {
    "dfxtp_1": Kind(
        base="dfxtp_1",
        group="ff",
        group_attributes={"clocked_on": "CLK", "next_state": "D"},
        clock="CLK",
        idle={"CLK": 0, "D": 0},
        arcs=(CLOCK_TO_Q,),
        clock_pins=("CLK",),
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
    ),
    "dlxtn_1": Kind(
        base="dlxtn_1",
        group="latch",
        group_attributes={"enable": "!GATE_N", "data_in": "D"},
        clock="GATE_N",
        idle={"GATE_N": 1, "D": 0},
        arcs=(ArcKind("GATE_N", "falling_edge", "non_unate", "clock_edge"),
              ArcKind("D", "combinational", "positive_unate", "latch_data")),
    ),
}


def base_name(cell: str) -> str:
    return cell.split("__", 1)[1]


def library_of(cell: str) -> str:
    return cell.split("__", 1)[0]


def kind(cell: str) -> Kind:
    base = base_name(cell)
    if base not in KINDS:
        raise KeyError(f"no cell kind for {cell}")
    return KINDS[base]
