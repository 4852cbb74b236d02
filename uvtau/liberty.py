from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, Define, EscapedString, Group

from uvtau.cellmodel import Arc, Cell, Constraint, Header, Pin

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_TYPES = ("rising_edge", "falling_edge", "clear", "preset", "combinational")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = tuple(
    f"{check}_{edge}"
    for check in ("setup", "hold", "recovery", "removal")
    for edge in ("rising", "falling")
)
# a pulse width has one index, its own pin's transition, which Liberty names as the related
# pin's since the pin is its own related pin
PULSE_TYPES = ("min_pulse_width",)
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "pulse": ("related_pin_transition",),
}
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output", "inout")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
STORAGE_REQUIRED = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
STORAGE_OPTIONAL = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def number(value: float) -> str:
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"number {value} is not finite")
    return format(value, ".10g")


def quotable(text: str) -> str:
    if any(character in text for character in '"\\\n'):
        raise ValueError(f"string {text!r} cannot be quoted in Liberty")
    return text


# a plain quoted string keeps a complex attribute on one line, while a list of
# EscapedString entries is broken by liberty-parser into one line per entry
def quote(text: str) -> str:
    return f'"{quotable(text)}"'


def escaped(text: str) -> EscapedString:
    return EscapedString(quotable(text))


def plain(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def describe(group: Group) -> str:
    return " ".join([group.group_name, *(plain(value) for value in group.args)])


def template_name(shape: tuple[int, ...], kind: str = "delay") -> str:
    return f"{kind}_template_{'x'.join(map(str, shape))}"


def table_shape(record: Arc | Constraint) -> tuple[int, ...]:
    if isinstance(record, Constraint) and record.timing_type in PULSE_TYPES:
        return (len(record.index_1),)
    return (len(record.index_1), len(record.index_2))


def arc_label(cell: Cell, arc: Arc | Constraint) -> str:
    label = f"{cell.name} {arc.related_pin} to {arc.pin} {arc.timing_type}"
    return f"{label} when {arc.when}" if arc.when else label


def check_index(label: str, name: str, index: list[float]) -> None:
    values = np.asarray(index, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{label}: {name} is empty or not a list")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{label}: {name} is not finite and strictly increasing")


def check_tables(label: str, record: Arc | Constraint, names: tuple[str, ...]) -> None:
    check_index(label, "index_1", record.index_1)
    if len(table_shape(record)) == 1:
        if record.index_2:
            raise ValueError(f"{label}: a table of one index has an index_2")
    else:
        check_index(label, "index_2", record.index_2)
    tables = {name: getattr(record, name) for name in names if getattr(record, name) is not None}
    if not tables:
        raise ValueError(f"{label}: {type(record).__name__.lower()} has no table")
    for name, table in tables.items():
        table = np.asarray(table, dtype=float)
        if table.shape != table_shape(record):
            raise ValueError(f"{label}: {name} is {table.shape}, index is {table_shape(record)}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{label}: {name} holds a number that is not finite")


def check_cell(cell: Cell) -> None:
    # storage group
    if cell.group not in STORAGE_REQUIRED:
        raise ValueError(f"{cell.name}: group {cell.group!r} is neither ff nor latch")
    if len(cell.group_names) != 2:
        raise ValueError(f"{cell.name}: {cell.group} needs two state names")
    required = STORAGE_REQUIRED[cell.group]
    missing = [name for name in required if name not in cell.group_attributes]
    unknown = [name for name in cell.group_attributes if name not in required + STORAGE_OPTIONAL]
    if missing or unknown:
        raise ValueError(f"{cell.name}: {cell.group} lacks {missing} or has unknown {unknown}")

    # supplies and pins
    kinds = list(cell.pg_pins.values())
    if (
        any(kind not in PG_TYPES for kind in kinds)
        or kinds.count("primary_power") != 1
        or kinds.count("primary_ground") != 1
        or kinds.count("nwell") > 1
        or kinds.count("pwell") > 1
    ):
        raise ValueError(
            f"{cell.name}: pg pins {cell.pg_pins} need one of each supply and at most one of each well"
        )

    pins = {}
    for pin in cell.pins:
        if pin.name in pins or pin.name in cell.pg_pins:
            raise ValueError(f"{cell.name}: pin {pin.name} is given twice")
        if pin.direction not in DIRECTIONS:
            raise ValueError(f"{cell.name}: pin {pin.name} has direction {pin.direction!r}")
        pins[pin.name] = pin

    # arcs and their tables
    keys = set()
    for arc in cell.arcs:
        label = arc_label(cell, arc)
        if arc.pin not in pins or pins[arc.pin].direction == "input":
            raise ValueError(f"{label}: {arc.pin} is not an output of the cell")
        if arc.related_pin not in pins or arc.related_pin == arc.pin:
            raise ValueError(f"{label}: {arc.related_pin} is not another pin of the cell")
        if arc.timing_type not in TIMING_TYPES:
            raise ValueError(f"{label}: unknown timing_type")
        if arc.timing_sense is not None and arc.timing_sense not in TIMING_SENSES:
            raise ValueError(f"{label}: unknown timing_sense {arc.timing_sense!r}")
        key = (arc.pin, arc.related_pin, arc.timing_type, arc.when)
        if key in keys:
            raise ValueError(f"{label}: arc is given twice")
        keys.add(key)
        check_tables(label, arc, TABLES)

    # constraints between inputs
    keys = set()
    for constraint in cell.constraints:
        label = arc_label(cell, constraint)
        if constraint.pin not in pins or pins[constraint.pin].direction != "input":
            raise ValueError(f"{label}: {constraint.pin} is not an input of the cell")
        if constraint.timing_type in PULSE_TYPES:
            if constraint.related_pin != constraint.pin:
                raise ValueError(f"{label}: a pulse width's related pin is its own pin")
        elif (
            constraint.related_pin not in pins
            or pins[constraint.related_pin].direction != "input"
            or constraint.related_pin == constraint.pin
        ):
            raise ValueError(f"{label}: {constraint.related_pin} is not another input of the cell")
        if constraint.timing_type not in CONSTRAINT_TYPES + PULSE_TYPES:
            raise ValueError(f"{label}: unknown timing_type")
        degrade = constraint.violation_delay_degrade_pct
        if degrade is not None and not (np.isfinite(degrade) and degrade > 0):
            raise ValueError(f"{label}: violation_delay_degrade_pct {degrade} is not a positive number")
        key = (constraint.pin, constraint.related_pin, constraint.timing_type, constraint.when)
        if key in keys:
            raise ValueError(f"{label}: constraint is given twice")
        keys.add(key)
        check_tables(label, constraint, CONSTRAINT_TABLES)


def check_header(header: Header) -> None:
    # the caller's tables are in ns and pF and are written unconverted
    if header.time_unit != "1ns" or tuple(header.capacitive_load_unit) != (1.0, "pf"):
        raise ValueError(
            f"{header.library_name}: units {header.time_unit} and {header.capacitive_load_unit}"
            " are not 1ns and (1, pf)"
        )
    if header.default_operating_conditions not in header.operating_conditions:
        raise ValueError(
            f"{header.library_name}: default_operating_conditions"
            f" {header.default_operating_conditions} is not among the operating conditions"
        )


def value_attribute(name: str, value: float | str) -> Attribute:
    if isinstance(value, str):
        return Attribute(name, escaped(value))
    return Attribute(name, number(value))


def header_group(header: Header) -> Group:
    scale, unit = header.capacitive_load_unit
    library = Group("library", [escaped(header.library_name)])
    library.attributes = [
        Attribute("technology", [quote("cmos")]),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", escaped(header.time_unit)),
        Attribute("voltage_unit", escaped(header.voltage_unit)),
        Attribute("current_unit", escaped(header.current_unit)),
        Attribute("leakage_power_unit", escaped(header.leakage_power_unit)),
        Attribute("pulling_resistance_unit", escaped(header.pulling_resistance_unit)),
        Attribute("capacitive_load_unit", [number(scale), quote(unit)]),
    ]
    library.attributes += [Attribute(name, number(getattr(header, name))) for name in THRESHOLDS]
    library.attributes += [
        Attribute("nom_process", number(header.nom_process)),
        Attribute("nom_temperature", number(header.nom_temperature)),
        Attribute("nom_voltage", number(header.nom_voltage)),
        Attribute("default_operating_conditions", escaped(header.default_operating_conditions)),
    ]
    library.attributes += [
        Attribute("voltage_map", [quote(name), number(voltage)])
        for name, voltage in header.voltage_map.items()
    ]

    for name, conditions in header.operating_conditions.items():
        attributes = [value_attribute(key, value) for key, value in conditions.items()]
        library.groups.append(Group("operating_conditions", [escaped(name)], attributes))
    return library


def template_group(shape: tuple[int, ...], kind: str = "delay") -> Group:
    variables = TEMPLATE_VARIABLES[kind]
    if len(variables) != len(shape):
        raise ValueError(f"a {kind} template of shape {shape}")
    attributes = [Attribute(f"variable_{number + 1}", name) for number, name in enumerate(variables)]
    attributes += [Attribute(f"index_{number + 1}", [quote(", ".join(str(k + 1) for k in range(size)))])
                   for number, size in enumerate(shape)]
    return Group("lu_table_template", [escaped(template_name(shape, kind))], attributes)


def table_groups(record: Arc | Constraint, names: tuple[str, ...], kind: str) -> list[Group]:
    template = template_name(table_shape(record), kind)
    tables = []
    for name in names:
        table = getattr(record, name)
        if table is None:
            continue
        rows = np.asarray(table, dtype=float)
        indices = [("index_1", record.index_1)]
        if rows.ndim == 2:
            indices.append(("index_2", record.index_2))
        else:
            rows = rows[np.newaxis]
        tables.append(Group(name, [escaped(template)], [
            *(Attribute(attribute, [quote(", ".join(map(number, index)))])
              for attribute, index in indices),
            Attribute("values", [EscapedString(", ".join(map(number, row))) for row in rows]),
        ]))
    return tables


def timing_group(arc: Arc) -> Group:
    attributes = [
        Attribute("related_pin", escaped(arc.related_pin)),
        Attribute("timing_type", arc.timing_type),
    ]
    if arc.timing_sense is not None:
        attributes.append(Attribute("timing_sense", arc.timing_sense))
    if arc.when is not None:
        attributes.append(Attribute("when", escaped(arc.when)))
    if arc.sdf_cond is not None:
        attributes.append(Attribute("sdf_cond", escaped(arc.sdf_cond)))
    return Group("timing", [], attributes, table_groups(arc, TABLES, "delay"))


def constraint_group(constraint: Constraint) -> Group:
    attributes = [
        Attribute("related_pin", escaped(constraint.related_pin)),
        Attribute("timing_type", constraint.timing_type),
    ]
    if constraint.when is not None:
        attributes.append(Attribute("when", escaped(constraint.when)))
    if constraint.violation_delay_degrade_pct is not None:
        attributes.append(
            Attribute("violation_delay_degrade_pct", number(constraint.violation_delay_degrade_pct))
        )
    kind = "pulse" if constraint.timing_type in PULSE_TYPES else "constraint"
    return Group("timing", [], attributes, table_groups(constraint, CONSTRAINT_TABLES, kind))


def pin_group(pin: Pin, cell: Cell, power: str, ground: str) -> Group:
    attributes = [Attribute("direction", pin.direction)]
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if getattr(pin, name) is not None:
            attributes.append(Attribute(name, number(getattr(pin, name))))
    if pin.clock:
        attributes.append(Attribute("clock", "true"))
    if pin.function is not None:
        attributes.append(Attribute("function", escaped(pin.function)))
    attributes += [
        Attribute("related_power_pin", escaped(power)),
        Attribute("related_ground_pin", escaped(ground)),
    ]
    timings = [timing_group(arc) for arc in cell.arcs if arc.pin == pin.name]
    timings += [constraint_group(item) for item in cell.constraints if item.pin == pin.name]
    return Group("pin", [escaped(pin.name)], attributes, timings)


def cell_group(cell: Cell) -> Group:
    group = Group("cell", [escaped(cell.name)], [Attribute("area", number(cell.area))])

    # pg pins, wells biasing the supplies
    supply = {kind: name for name, kind in cell.pg_pins.items()}
    bias = {"primary_ground": supply.get("pwell"), "primary_power": supply.get("nwell")}
    for name, kind in cell.pg_pins.items():
        attributes = [Attribute("pg_type", kind), Attribute("voltage_name", escaped(name))]
        if bias.get(kind) is not None:
            attributes.append(Attribute("related_bias_pin", escaped(bias[kind])))
        if kind in ("nwell", "pwell"):
            attributes.append(Attribute("physical_connection", "device_layer"))
        group.groups.append(Group("pg_pin", [escaped(name)], attributes))

    group.groups.append(Group(
        cell.group,
        [escaped(name) for name in cell.group_names],
        [Attribute(name, escaped(value)) for name, value in cell.group_attributes.items()],
    ))
    group.groups += [
        pin_group(pin, cell, supply["primary_power"], supply["primary_ground"]) for pin in cell.pins
    ]
    return group


def write_library(header: Header, cells: list[Cell], path, comment: str) -> Path:
    """Write the cells to one Liberty file with the header's units and conditions."""
    if "*/" in comment:
        raise ValueError("the file comment must not hold '*/', which would end it")
    check_header(header)
    names = [cell.name for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{header.library_name}: cells given twice: {', '.join(repeated)}")
    for cell in cells:
        check_cell(cell)

    library = header_group(header)
    constraints = [item for cell in cells for item in cell.constraints]
    if any(item.violation_delay_degrade_pct is not None for item in constraints):
        library.defines.append(Define("violation_delay_degrade_pct", "timing", "float"))
    delay_shapes = sorted({table_shape(arc) for cell in cells for arc in cell.arcs})
    library.groups += [template_group(item) for item in delay_shapes]
    constraint_shapes = sorted({table_shape(item) for item in constraints
                                if item.timing_type not in PULSE_TYPES})
    library.groups += [template_group(item, "constraint") for item in constraint_shapes]
    pulse_shapes = sorted({table_shape(item) for item in constraints
                           if item.timing_type in PULSE_TYPES})
    library.groups += [template_group(item, "pulse") for item in pulse_shapes]
    library.groups += [cell_group(cell) for cell in cells]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"/* {comment} */\n{library}\n")
    return path


def read_text(group: Group, name: str, required: bool = True) -> str | None:
    value = group.get_attribute(name)
    if value is None:
        if required:
            raise ValueError(f"{describe(group)} lacks {name}")
        return None
    if isinstance(value, EscapedString):
        return value.value
    if not isinstance(value, str):
        raise ValueError(f"{describe(group)}: {name} is not a string")
    return value


def read_number(group: Group, name: str, required: bool = True) -> float | None:
    value = group.get_attribute(name)
    if value is None:
        if required:
            raise ValueError(f"{describe(group)} lacks {name}")
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{describe(group)}: {name} {value} is not a number")
    return float(value)


def read_rows(group: Group, name: str) -> list[list[float]]:
    value = group.get_attribute(name)
    if not isinstance(value, list) or not value:
        raise ValueError(f"{describe(group)} lacks {name}")
    return [[float(part) for part in plain(entry).split(",")] for entry in value]


def argument(group: Group) -> str:
    if len(group.args) != 1:
        raise ValueError(f"{group.group_name} needs one name, has {group.args}")
    return plain(group.args[0])


def read_tables(record: Arc | Constraint, timing: Group, names: tuple[str, ...]) -> None:
    label = f"{record.pin} from {record.related_pin}"
    kind = type(record).__name__.lower()
    for table in timing.groups:
        if table.group_name not in names:
            raise ValueError(f"{label}: unexpected group {table.group_name}")
        (index_1,) = read_rows(table, "index_1")
        one_index = len(table_shape(record)) == 1
        if one_index and table.get_attribute("index_2") is not None:
            raise ValueError(f"{label}: {table.group_name} of one index has an index_2")
        index_2 = [] if one_index else read_rows(table, "index_2")[0]
        if record.index_1 and (index_1, index_2) != (record.index_1, record.index_2):
            raise ValueError(f"{label}: tables of one {kind} have different indices")
        record.index_1, record.index_2 = index_1, index_2
        rows = read_rows(table, "values")
        if len({len(row) for row in rows}) != 1:
            raise ValueError(f"{label}: {table.group_name} rows differ in length")
        if one_index and len(rows) != 1:
            raise ValueError(f"{label}: {table.group_name} of one index has {len(rows)} rows")
        setattr(record, table.group_name, np.array(rows[0] if one_index else rows))


def read_arc(pin: str, timing: Group) -> Arc:
    arc = Arc(
        pin=pin,
        related_pin=read_text(timing, "related_pin"),
        timing_type=read_text(timing, "timing_type"),
        timing_sense=read_text(timing, "timing_sense", required=False),
        index_1=[],
        index_2=[],
        when=read_text(timing, "when", required=False),
        sdf_cond=read_text(timing, "sdf_cond", required=False),
    )
    read_tables(arc, timing, TABLES)
    return arc


def read_constraint(pin: str, timing: Group) -> Constraint:
    constraint = Constraint(
        pin=pin,
        related_pin=read_text(timing, "related_pin"),
        timing_type=read_text(timing, "timing_type"),
        index_1=[],
        index_2=[],
        violation_delay_degrade_pct=read_number(timing, "violation_delay_degrade_pct", required=False),
        when=read_text(timing, "when", required=False),
    )
    read_tables(constraint, timing, CONSTRAINT_TABLES)
    return constraint


def read_cell(group: Group) -> Cell:
    name = argument(group)
    storage = [child for child in group.groups if child.group_name in STORAGE_REQUIRED]
    if len(storage) != 1:
        raise ValueError(f"{name} has {len(storage)} ff or latch groups")
    (storage,) = storage
    if len(storage.args) != 2:
        raise ValueError(f"{name}: {storage.group_name} needs two state names")

    pins = []
    arcs = []
    constraints = []
    for pin_group in group.get_groups("pin"):
        pin = Pin(
            name=argument(pin_group),
            direction=read_text(pin_group, "direction"),
            capacitance=read_number(pin_group, "capacitance", required=False),
            rise_capacitance=read_number(pin_group, "rise_capacitance", required=False),
            fall_capacitance=read_number(pin_group, "fall_capacitance", required=False),
            function=read_text(pin_group, "function", required=False),
        )
        clock = read_text(pin_group, "clock", required=False)
        if clock not in (None, "true", "false"):
            raise ValueError(f"{name}: pin {pin.name} has clock {clock!r}")
        pin.clock = clock == "true"
        pins.append(pin)
        for timing in pin_group.get_groups("timing"):
            if read_text(timing, "timing_type") in CONSTRAINT_TYPES + PULSE_TYPES:
                constraints.append(read_constraint(pin.name, timing))
            else:
                arcs.append(read_arc(pin.name, timing))

    return Cell(
        name=name,
        area=read_number(group, "area"),
        pins=pins,
        group=storage.group_name,
        group_names=tuple(plain(value) for value in storage.args),
        group_attributes={item.name: read_text(storage, item.name) for item in storage.attributes},
        arcs=arcs,
        constraints=constraints,
        pg_pins={argument(item): read_text(item, "pg_type") for item in group.get_groups("pg_pin")},
    )


def read_library(path) -> list[Cell]:
    """Read back the cells of a Liberty file that write_library wrote."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise ValueError(f"{path}: not readable as Liberty: {error}") from error
    if library.group_name != "library":
        raise ValueError(f"{path}: top group is {library.group_name}, not library")

    cells = []
    for group in library.get_groups("cell"):
        try:
            cell = read_cell(group)
            check_cell(cell)
        except (ValueError, AssertionError) as error:
            raise ValueError(f"{path}: {describe(group)}: {error}") from error
        cells.append(cell)
    return cells
