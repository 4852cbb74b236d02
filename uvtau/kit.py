import gzip
import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from .cellmodel import Header


class KitError(Exception):
    pass


# config

MODEL_PREFIX = "sky130_fd_pr__"
NETLIST_FORMATS = ("spice", "cdl")
LIBRARY_KEYS = ("short", "netlist", "netlist_format", "liberty", "lef")
CORNER_KEYS = ("name", "liberty", "process", "vdd", "temp")
CORNER_NAME = re.compile(r"^([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)$")


def _expand(value, key, base):
    expanded = os.path.expandvars(str(value))
    unset = re.search(r"\$\{?(\w+)", expanded)
    if unset:
        raise KitError(f"{key}: {value} uses {unset.group(1)}, which is not set in the environment")
    path = Path(expanded)
    return path if path.is_absolute() else base / path


@dataclass
class Config:
    raw: dict
    path: Path
    paths: dict[str, Path] = field(default_factory=dict)

    @property
    def libraries(self) -> list[str]:
        return list(self.raw["library"])

    @property
    def corners(self) -> list[str]:
        return [corner["name"] for corner in self.raw["corner"]]

    @property
    def base_names(self) -> list[str]:
        return list(self.raw["cells"]["base"])

    @property
    def models_path(self) -> Path:
        return self.paths["models.combined"]

    @property
    def run_corner(self) -> str:
        return self.raw.get("run", {}).get("corner", self.corners[0])

    def _library(self, library):
        if library not in self.raw["library"]:
            raise KitError(f"{self.path}: no library {library}")
        return self.raw["library"][library]

    def short(self, library) -> str:
        return self._library(library)["short"]

    def netlist_format(self, library) -> str:
        return self._library(library)["netlist_format"]

    def netlist_path(self, library) -> Path:
        self._library(library)
        return self.paths[f"library.{library}.netlist"]

    def lef_path(self, library) -> Path:
        self._library(library)
        return self.paths[f"library.{library}.lef"]

    def cell_name(self, library, cell) -> str:
        self._library(library)
        return cell if cell.startswith(f"{library}__") else f"{library}__{cell}"

    def corner(self, name) -> dict:
        for corner in self.raw["corner"]:
            if corner["name"] == name:
                return dict(corner)
        raise KitError(f"{self.path}: no corner {name}")

    def liberty_path(self, library, corner) -> Path:
        self._library(library)
        pattern = str(self.paths[f"library.{library}.liberty"])
        return Path(pattern.replace("{corner}", self.corner(corner)["liberty"]))

    def header_liberty_path(self, library, corner) -> Path:
        own = self.liberty_path(library, corner)
        if own.is_file():
            return own

        # the kit ships few corners of some libraries (hdll has ss only at 1.44 V), and units,
        # thresholds and derate do not change between the files of one library, so the nearest
        # file of the same process supplies the header while the corner keeps its own supply
        # and temperature
        settings = self.corner(corner)
        pattern = str(self.paths[f"library.{library}.liberty"])
        prefix, suffix = pattern.split("{corner}")
        folder, start = Path(prefix).parent, Path(prefix).name
        candidates = []
        for path in sorted(folder.glob(f"{start}*{suffix}")) if folder.is_dir() else []:
            middle = path.name[len(start):len(path.name) - len(suffix)]
            match = CORNER_NAME.match(middle)
            if not match or match.group(1) != settings["process"]:
                continue
            temp = int(match.group(3)) * (-1 if match.group(2) else 1)
            vdd = float(f"{match.group(4)}.{match.group(5)}")
            candidates.append((round(abs(vdd - settings["vdd"]), 6), abs(temp - settings["temp"]), path.name, path))
        if not candidates:
            raise KitError(
                f"library.{library}.liberty: {own} does not exist and no {settings['process']} file "
                f"of {library} can stand in for corner {corner}")
        return min(candidates)[3]


def load_config(path="uvtau.toml") -> Config:
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error})") from error
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not TOML ({error})") from error

    def need(table, key, name):
        if not isinstance(table, dict) or key not in table:
            raise KitError(f"{path}: missing key {name}")
        return table[key]

    base = path.resolve().parent
    paths = {"models.combined": _expand(need(need(raw, "models", "models"), "combined", "models.combined"),
                                        "models.combined", base)}
    libraries = need(raw, "library", "library")
    if not libraries:
        raise KitError(f"{path}: no library")
    for library, settings in libraries.items():
        for key in LIBRARY_KEYS:
            need(settings, key, f"library.{library}.{key}")
        if settings["netlist_format"] not in NETLIST_FORMATS:
            raise KitError(f"{path}: library.{library}.netlist_format is {settings['netlist_format']}, "
                           f"not one of {', '.join(NETLIST_FORMATS)}")
        if "{corner}" not in settings["liberty"]:
            raise KitError(f"{path}: library.{library}.liberty has no {{corner}}")
        for key in ("netlist", "liberty", "lef"):
            paths[f"library.{library}.{key}"] = _expand(settings[key], f"library.{library}.{key}", base)
    corners = need(raw, "corner", "corner")
    if not corners:
        raise KitError(f"{path}: no corner")
    for number, corner in enumerate(corners):
        for key in CORNER_KEYS:
            need(corner, key, f"corner[{number}].{key}")
    need(need(raw, "cells", "cells"), "base", "cells.base")

    config = Config(raw=raw, path=path, paths=paths)
    if "run" in raw:
        config.corner(config.run_corner)

    # every kit file at every corner
    for key, kit_path in paths.items():
        if not key.endswith(".liberty") and not kit_path.is_file():
            raise KitError(f"{key}: {kit_path} does not exist")
    for library in config.libraries:
        for corner in config.corners:
            config.header_liberty_path(library, corner)
    return config


# netlists

@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    m: int
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    text: str


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.I)

# parameters that the sky130 FET subcircuits take, and the CDL's layout annotations
FET_PARAMS = {"w", "l", "m", "mult", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}
CDL_DROPPED = {"topography", "area", "perim"}
SMALLEST_NFET = 0.42


def spice_number(text) -> float:
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _whole(text, what):
    value = spice_number(text)
    if value != int(value) or value < 1:
        raise ValueError(f"{what}={text} is not a positive whole number")
    return int(value)


@lru_cache(maxsize=8)
def _subckt_blocks(path, stamp):
    blocks = {}
    name = None
    with open(path, encoding="utf-8", errors="strict") as handle:
        for line in handle:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                if name is not None:
                    raise KitError(f"{path}: {name} has no .ends")
                if len(words) < 2:
                    raise KitError(f"{path}: .subckt without a name")
                name = words[1]
                blocks[name] = [line.rstrip("\n")]
            elif name is not None:
                blocks[name].append(line.rstrip("\n"))
                if keyword == ".ends":
                    name = None
    if name is not None:
        raise KitError(f"{path}: {name} has no .ends")
    return blocks


def _netlist_blocks(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such netlist")
    try:
        return _subckt_blocks(str(path), path.stat().st_mtime_ns)
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: unreadable ({error})") from error


def _logical_lines(lines):
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise KitError(f"continuation with nothing to continue: {stripped}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def _split_element(line):
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    params = {}
    for word in words[first:]:
        key, equals, value = word.partition("=")
        if not key or not value:
            raise ValueError(f"malformed parameter {word}")
        params[key.lower()] = value
    return words[0], words[1:first - 1], words[first - 1], params


def _device(name, nodes, model, params):
    if len(nodes) != 4:
        raise ValueError(f"{name} has {len(nodes)} nodes, not 4")
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"{name} has no {key}")
    return Device(name=name, model=model, d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3],
                  w=spice_number(params["w"]), l=spice_number(params["l"]),
                  m=_whole(params.get("m", "1"), "m"), params=params)


def _sky130_device(line, otherwise=""):
    """The sky130 device of an X line, or ValueError that names the element."""
    element, nodes, model, params = _split_element(line)
    if element[0].upper() != "X" or not model.startswith(MODEL_PREFIX):
        raise ValueError(f"{element} is not a sky130 device{otherwise}")
    return _device(element, nodes, model, params)


def _spice_subckt(name, lines, path):
    header, *body, _ = _logical_lines(lines)
    devices = []
    for line in body:
        try:
            devices.append(_sky130_device(line))
        except ValueError as error:
            raise KitError(f"{path}: {name}: {error}") from error
    return Subckt(name=name, ports=header.split()[2:], devices=devices, text="\n".join(lines) + "\n")


def _cdl_subckt(name, lines, path):
    header, *body, _ = _logical_lines(lines)
    ports = header.split()[2:]
    devices = []
    for line in body:
        try:
            element, nodes, model, params = _split_element(line)
            if element[0].upper() != "M":
                raise ValueError(f"{element} is not a MOSFET")
            unknown = sorted(set(params) - FET_PARAMS - CDL_DROPPED)
            if unknown:
                raise ValueError(f"{element} has {', '.join(unknown)}, which the sky130 models do not take")
            kept = {key: value for key, value in params.items() if key not in CDL_DROPPED}

            # mult follows m because the kit's mismatch term divides by sqrt(mult) and the CDL
            # writes four fingers as m=4 mult=1
            kept["mult"] = str(_whole(kept.get("m", "1"), "m"))
            kept.setdefault("m", kept["mult"])

            # no nfet_01v8 bin is narrower than 0.42 um, and the hd netlists use
            # special_nfet_01v8 for the same pass gates
            if model == "nfet_01v8" and spice_number(kept["w"]) < SMALLEST_NFET - 1e-9:
                model = "special_nfet_01v8"
            if not model.startswith(MODEL_PREFIX):
                model = MODEL_PREFIX + model

            devices.append(_device("X" + element[1:], nodes, model, kept))
        except (ValueError, KeyError) as error:
            raise KitError(f"{path}: {name}: {error}") from error

    text = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        settings = " ".join(f"{key}={value}" for key, value in device.params.items())
        text.append(f"{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} {settings}")
    text.append(f".ends {name}")
    return Subckt(name=name, ports=ports, devices=devices, text="\n".join(text) + "\n")


def subckt(cfg, library, cell) -> Subckt:
    name = cfg.cell_name(library, cell)
    path = cfg.netlist_path(library)
    blocks = _netlist_blocks(path)
    if name not in blocks:
        raise KitError(f"{path}: no subckt {name}")
    if cfg.netlist_format(library) == "cdl":
        return _cdl_subckt(name, blocks[name], path)
    return _spice_subckt(name, blocks[name], path)


EXTRACTED = Path("build/extracted")


@dataclass
class Extracted:
    """A cell of the extracted view: its devices and the wiring capacitors between its nets."""
    name: str
    ports: list[str]
    devices: list[Device]
    capacitors: list[tuple[str, str, str, float]]
    path: Path


def extracted_path(cell, folder=EXTRACTED) -> Path:
    return Path(folder) / f"{cell}.spice"


def extracted_subckt(path, name) -> Extracted:
    """Read a netlist that `signoff extract` wrote: sky130 devices and wiring capacitors.

    Names of devices and inner nodes are this view's own and are never assumed to match the
    plain view's; only the ports are the schematic's.
    """
    path = Path(path)
    blocks = _netlist_blocks(path)
    if name not in blocks:
        raise KitError(f"{path}: no subckt {name}")
    header, *body, _ = _logical_lines(blocks[name])
    devices, capacitors = [], []
    for line in body:
        try:
            element = line.split()[0]
            if element[0].upper() == "C":
                words = line.split()
                if len(words) != 4:
                    raise ValueError(f"{element} is not a capacitor between two nets")
                capacitors.append((element, words[1], words[2], spice_number(words[3])))
                continue
            devices.append(_sky130_device(line, " nor a capacitor between two nets"))
        except ValueError as error:
            raise KitError(f"{path}: {name}: {error}") from error
    if not devices:
        raise KitError(f"{path}: {name} has no devices")
    return Extracted(name=name, ports=header.split()[2:], devices=devices,
                     capacitors=capacitors, path=path)


def width_by_model(devices) -> dict[str, float]:
    """Total device width of each model in um, fingers and multipliers counted."""
    totals: dict[str, float] = {}
    for device in devices:
        totals[device.model] = totals.get(device.model, 0.0) + device.w * device.m
    return totals


def write_netlists(cfg, library, cells, out_dir="build/netlists") -> list[Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        circuit = subckt(cfg, library, cell)
        path = out_dir / f"{circuit.name}.sp"
        path.write_text(circuit.text)
        written.append(path)
    return written


# liberty

HEADER_STRINGS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                  "pulling_resistance_unit", "default_operating_conditions")
HEADER_NUMBERS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")
CONDITION_NUMBERS = ("process", "temperature", "voltage")
FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.M)
LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)


def _open_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    with open(path, "rb") as handle:
        packed = handle.read(2) == b"\x1f\x8b"
    if packed:
        return gzip.open(path, "rt", encoding="utf-8")
    return open(path, encoding="utf-8")


@lru_cache(maxsize=4)
def _cached_text(path, stamp):
    with _open_text(path) as handle:
        return handle.read()


def _kit_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    try:
        return _cached_text(str(path), path.stat().st_mtime_ns)
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: unreadable ({error})") from error


def _plain(value):
    return getattr(value, "value", value)


def _number(value, path, name):
    try:
        return float(_plain(value))
    except (TypeError, ValueError):
        raise KitError(f"{path}: {name} is {value}, not a number") from None


def _single(group, name, path):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{path}: no {name}")
    if len(values) > 1:
        raise KitError(f"{path}: {name} is given {len(values)} times")
    return values[0]


def read_header(path) -> Header:
    path = Path(path)

    # the whole kit file takes liberty-parser about 16 s, so only the text ahead of the
    # first cell group is read, and the library group is closed here
    lines = []
    try:
        with _open_text(path) as handle:
            for line in handle:
                if FIRST_CELL.match(line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: unreadable ({error})") from error
    try:
        library = parse_liberty("".join(lines))
    except Exception as error:
        raise KitError(f"{path}: not Liberty ({error})") from error
    if library.group_name != "library" or not library.args:
        raise KitError(f"{path}: not Liberty (top group is {library.group_name})")

    values = {name: str(_plain(_single(library, name, path))) for name in HEADER_STRINGS}
    values.update({name: _number(_single(library, name, path), path, name) for name in HEADER_NUMBERS})

    load_unit = _single(library, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: capacitive_load_unit is {load_unit}, not (value, unit)")
    load_unit = (_number(load_unit[0], path, "capacitive_load_unit"), str(_plain(load_unit[1])))

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{path}: voltage_map entry {entry} is not (name, voltage)")
        voltage_map[str(_plain(entry[0]))] = _number(entry[1], path, f"voltage_map {entry[0]}")
    if not voltage_map:
        raise KitError(f"{path}: no voltage_map")

    conditions = {}
    for group in library.get_groups("operating_conditions"):
        name = str(_plain(group.args[0])) if group.args else ""
        settings = {key: _plain(group[key]) for key in (attribute.name for attribute in group.attributes)}
        for key in CONDITION_NUMBERS:
            if key not in settings:
                raise KitError(f"{path}: operating_conditions {name} has no {key}")
            settings[key] = _number(settings[key], path, f"operating_conditions {name} {key}")
        conditions[name] = settings
    if not conditions:
        raise KitError(f"{path}: no operating_conditions")
    if values["default_operating_conditions"] not in conditions:
        raise KitError(f"{path}: default_operating_conditions {values['default_operating_conditions']} "
                       f"names no operating_conditions group")

    return Header(library_name=str(_plain(library.args[0])), capacitive_load_unit=load_unit,
                  operating_conditions=conditions, voltage_map=voltage_map, source=str(path), **values)


@lru_cache(maxsize=4)
def _liberty_cell_names(path, stamp):
    pattern = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
    return frozenset(pattern.findall(_kit_text(path)))


def liberty_cells(path) -> frozenset[str]:
    path = Path(path)
    _kit_text(path)
    return _liberty_cell_names(str(path), path.stat().st_mtime_ns)


@lru_cache(maxsize=64)
def _cell_group(path, stamp, cell):
    text = _kit_text(path)
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not start:
        raise KitError(f"{path}: no cell {cell}")
    depth = 0
    for token in LIBERTY_TOKEN.finditer(text, start.end() - 1):
        depth += {"{": 1, "}": -1}.get(token.group(), 0)
        if depth == 0:
            break
    else:
        raise KitError(f"{path}: cell {cell} is not closed")

    # liberty-parser takes only whole libraries, and one cell parses in well under a second
    try:
        library = parse_liberty("library (cell) {\n" + text[start.start():token.end()] + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: cell {cell} is not Liberty ({error})") from error
    return library.groups[0]


def _index(table, name):
    if name not in table:
        return []
    return [float(value) for value in str(_plain(table[name][0])).split(",")]


def _arc_index(path, cell, pin, related_pin, timing_type, kinds):
    path = Path(path)
    _kit_text(path)
    group = _cell_group(str(path), path.stat().st_mtime_ns, cell)
    pins = [item for item in group.get_groups("pin") if str(_plain(item.args[0])) == pin]
    if not pins:
        raise KitError(f"{path}: cell {cell} has no pin {pin}")
    timings = [timing for timing in pins[0].get_groups("timing")
               if str(_plain(timing["related_pin"])) == related_pin
               and (timing_type is None or str(_plain(timing["timing_type"])) == timing_type)]
    arc = f"{cell} {related_pin} to {pin}" + (f" ({timing_type})" if timing_type else "")
    for kind in kinds:
        tables = [table for timing in timings for table in timing.get_groups(kind)]
        if tables:
            break
    else:
        raise KitError(f"{path}: no {' or '.join(kinds)} table for {arc}")
    indices = {(tuple(_index(table, "index_1")), tuple(_index(table, "index_2"))) for table in tables}
    if len(indices) > 1:
        raise KitError(f"{path}: the {kind} tables of {arc} have {len(indices)} different indices")
    index_1, index_2 = indices.pop()
    if not index_1:
        raise KitError(f"{path}: the {kind} table of {arc} has no index_1")
    return list(index_1), list(index_2)


def kit_index(path, cell, pin, related_pin, timing_type=None) -> tuple[list[float], list[float]]:
    # an arc that only falls (clear) has no cell_rise table
    return _arc_index(path, cell, pin, related_pin, timing_type, ("cell_rise", "cell_fall"))


def kit_constraint_index(path, cell, pin, related_pin, timing_type=None) -> tuple[list[float], list[float]]:
    return _arc_index(path, cell, pin, related_pin, timing_type, ("rise_constraint", "fall_constraint"))


def kit_degrade_pct(path, cell, pin, related_pin, timing_type, default=None) -> float:
    """The push-out that the kit's own constraint of this kind was taken at, in percent.

    A group without the attribute gives default where one is given.
    """
    path = Path(path)
    _kit_text(path)
    group = _cell_group(str(path), path.stat().st_mtime_ns, cell)
    arc = f"{cell} {related_pin} to {pin} ({timing_type})"
    values = set()
    for item in group.get_groups("pin"):
        if str(_plain(item.args[0])) != pin:
            continue
        for timing in item.get_groups("timing"):
            if (str(_plain(timing["related_pin"])) != related_pin
                    or str(_plain(timing["timing_type"])) != timing_type):
                continue
            if "violation_delay_degrade_pct" not in timing and default is not None:
                values.add(float(default))
                continue
            if "violation_delay_degrade_pct" not in timing:
                raise KitError(f"{path}: {arc} has no violation_delay_degrade_pct")
            values.add(_number(timing["violation_delay_degrade_pct"], path,
                               f"{arc} violation_delay_degrade_pct"))
    if not values:
        raise KitError(f"{path}: no {arc}")
    if len(values) > 1:
        raise KitError(f"{path}: {arc} has violation_delay_degrade_pct {sorted(values)}")
    percent = values.pop()
    if not 0 < percent < 100:
        raise KitError(f"{path}: {arc} violation_delay_degrade_pct {percent} is not a percentage")
    return percent


# lef

def cell_area(lef_path, cell) -> float:
    text = _kit_text(lef_path)
    name = re.escape(cell)
    macro = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
    if not macro:
        raise KitError(f"{lef_path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"{lef_path}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise KitError(f"{lef_path}: MACRO {cell} SIZE {size.group(1)} BY {size.group(2)} is not a size") from None
    return round(width * height, 6)


# twins

def twins(cfg, corner=None) -> list[tuple[str, dict[str, bool]]]:
    corner = corner or cfg.run_corner
    rows = []
    for base in cfg.base_names:
        present = {}
        for library in cfg.libraries:
            name = cfg.cell_name(library, base)
            in_netlist = name in _netlist_blocks(cfg.netlist_path(library))
            in_liberty = name in liberty_cells(cfg.header_liberty_path(library, corner))
            present[library] = in_netlist and in_liberty
        rows.append((base, present))

    orphans = [base for base, present in rows if not any(present.values())]
    if orphans:
        raise KitError(f"no library ({', '.join(cfg.libraries)}) holds {', '.join(orphans)}")
    return rows


def format_twins(rows) -> str:
    libraries = list(rows[0][1]) if rows else []
    table = [["base name", *libraries]]
    for base, present in rows:
        table.append([base, *("present" if present[library] else f"missing ({library}__{base})"
                              for library in libraries)])
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in table) + "\n"
