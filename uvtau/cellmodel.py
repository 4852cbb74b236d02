from dataclasses import dataclass, field

import numpy as np


@dataclass
class Header:
    library_name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_operating_conditions: str
    operating_conditions: dict[str, dict[str, float | str]]
    voltage_map: dict[str, float] = field(default_factory=dict)
    source: str = ""

    def ramp_time(self, slew: float, edge: str = "rise") -> float:
        """0 to 100 percent time of a straight ramp whose table slew is slew."""
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}") / 100.0
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}") / 100.0
        return slew * self.slew_derate_from_library / (upper - lower)


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    function: str | None = None


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    index_1: list[float]
    index_2: list[float]
    cell_rise: np.ndarray | None = None
    rise_transition: np.ndarray | None = None
    cell_fall: np.ndarray | None = None
    fall_transition: np.ndarray | None = None
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class Constraint:
    pin: str
    related_pin: str
    timing_type: str
    index_1: list[float]
    index_2: list[float]
    rise_constraint: np.ndarray | None = None
    fall_constraint: np.ndarray | None = None
    violation_delay_degrade_pct: float | None = None
    when: str | None = None


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    group: str
    group_names: tuple[str, str]
    group_attributes: dict[str, str]
    arcs: list[Arc] = field(default_factory=list)
    constraints: list[Constraint] = field(default_factory=list)
    pg_pins: dict[str, str] = field(default_factory=lambda: {
        "VGND": "primary_ground",
        "VNB": "pwell",
        "VPB": "nwell",
        "VPWR": "primary_power",
    })
