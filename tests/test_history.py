import os
import re
import subprocess
from dataclasses import dataclass
from functools import cache
from pathlib import Path
from string import Template

import pytest
from joblib import Parallel, delayed

from uvtau import characterise, kit, liberty, unseen

pytestmark = pytest.mark.slow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RELEASE = ROOT / "lib" / "release"
NS = 1e-9
PS = 1e-12

VDD = 1.8
LOAD = 0.0005
SLEW = 0.01
MAX_STEP = 2 * PS
RETRY = 0.75

# the project's bound on a written value, and the push-out that defines the constraints
PERCENT = 5
FLOOR = 2 * PS
PUSH_OUT = 1.10
RAIL_SHARE = 0.1

# offsets and widths of the reference runs
REFERENCE = 2 * NS
WIDER = 2 * NS

# the constrained edge of a run other than the reference comes at most this far ahead of the
# clock edge, which places the clock edge as in the release's own searches
BRACKET = 1 * NS

# the release's dc sequence: the gaps after a starting pulse, after a data edge and before
# a pulse's data is stable, and how long a pin is held asserted or a latch open
START = 0.3 * NS
GAP = 0.1 * NS
DATA_WAIT = 0.3 * NS
ASSERTED = 1 * NS

# ordinary operation: each phase of the history's clock lasts a nanosecond, and the measured
# edges come a nanosecond after the history; a pulse's data settles 1.5 ns ahead of it
CYCLE = 1 * NS
SETTLE = 1 * NS
DATA_AHEAD = 1.5 * NS

# Q is read this long after the last measured edge has ended
WINDOW = 1 * NS

IDLE = {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1, "GATE_N": 1}
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
FORCED = {"RESET_B": 0, "SET_B": 1}

HISTORIES = ("ordinary", "present")

# the latch transparent with D low at the operating point, where a node of its input stack
# rests at the level that a long transparency leaves, then closed once and opened again
TRANSPARENT = "transparent"
RUNS = ("reference", "edge", "written")


class Optimistic(AssertionError):
    """The written value fails in ordinary operation."""


@dataclass(frozen=True)
class Case:
    short: str
    view: str
    base: str
    pin: str
    related_pin: str
    timing_type: str
    slews: tuple[float, ...]

    @property
    def library(self) -> str:
        return f"sky130_fd_sc_{self.short}"

    @property
    def cell(self) -> str:
        return f"{self.library}__{self.base}"

    @property
    def shape(self) -> str:
        return {"recovery_rising": "recovery", "setup_rising": "latch",
                "min_pulse_width": "pulse"}[self.timing_type]

    @property
    def expect(self) -> int:
        """Q's value after a passing run."""
        return 1 - FORCED[self.pin] if self.shape == "recovery" else 1

    @property
    def path(self) -> Path:
        return RELEASE / self.library / self.view / "tt.lib"

    @property
    def name(self) -> str:
        slews = " and ".join(f"{slew:g}" for slew in self.slews)
        return (f"{self.short} {self.base} {self.view} {self.pin} {self.timing_type} rise "
                f"at {slews} ns")


@dataclass
class Run:
    start: float
    end: float
    delay: float | None = None


RESET_FLOP = dict(short="hdll", view="extracted", base="dfrtp_4", pin="RESET_B",
                  related_pin="CLK", timing_type="recovery_rising")
SET_FLOP = dict(short="hd", view="extracted", base="dfstp_2", pin="SET_B", related_pin="CLK",
                timing_type="recovery_rising")
LATCH = dict(base="dlxtn_1", pin="D", related_pin="GATE_N", timing_type="setup_rising")
PULSE = dict(short="hdll", view="extracted", base="dfrtp_4", pin="CLK", related_pin="CLK",
             timing_type="min_pulse_width")

ALL = [
    Case(**RESET_FLOP, slews=(0.01, 0.01)),
    Case(**RESET_FLOP, slews=(0.041, 0.1325)),
    Case(**SET_FLOP, slews=(0.0175, 0.041)),
    Case("hd", "extracted", **LATCH, slews=(0.01, 0.01)),
    Case("hd", "extracted", **LATCH, slews=(1.5, 1.5)),
    Case("hd", "plain", **LATCH, slews=(1.5, 1.5)),
    Case("hdll", "plain", **LATCH, slews=(1.25, 1.0)),
    Case("hdll", "plain", **LATCH, slews=(1.4, 1.0)),
    Case(**PULSE, slews=(0.01,)),
    Case(**PULSE, slews=(0.035,)),
]

ROW = re.compile(r"^(\w+) (?:start (\S+) end (\S+)|delay (\S+))$", re.M)


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


def number(value: float) -> str:
    return f"{value:.10g}"


def level_text(level: int) -> str:
    return "{vdd}" if level else "0"


# the rule for a written value

def unsafe_edge(written: float, percent: float = PERCENT, floor: float = FLOOR) -> float:
    """The largest value L whose tolerance max(percent of |L|, floor) still reaches down to
    the written value."""
    share = percent / 100
    corner = floor / share
    if written >= corner * (1 - share):
        return written / (1 - share)
    if written <= -corner * (1 + share):
        return written / (1 + share)
    return written + floor


def tolerance(value: float) -> float:
    return max(PERCENT / 100 * abs(value), FLOOR)


# the written library

def first_comment(path: Path) -> list[str]:
    """The lines of a Liberty file's first comment; a file that does not open with one fails."""
    text = Path(path).read_text()
    match = re.match(r"/\*(.*?)\*/", text, re.S)
    if not match:
        raise ValueError(f"{path}: no first comment")
    lines = [line.strip() for line in match.group(1).strip().splitlines()]
    if not lines[0].startswith("written by"):
        raise ValueError(f"{path}: the first comment does not say what wrote the file")
    return lines


def left_out(path: Path, cell: str, timing_type: str) -> bool:
    """Whether a library's first comment names the cell's timing type, or the whole cell, as
    left out."""
    lines = first_comment(path)
    if lines[1:] == ["No part of the cells in this file is left out."]:
        return False
    if len(lines) < 3 or not lines[1].startswith("Left out of this file"):
        raise ValueError(f"{path}: the first comment lists no parts left out")
    return any(line.startswith((f"{cell} {timing_type}:", f"{cell} (whole cell):"))
               for line in lines[2:])


@cache
def cells_of(path: Path) -> dict:
    return {cell.name: cell for cell in liberty.read_library(path)}


def written_value(case: Case, path: Path) -> float | None:
    """The written value at the case's slews in seconds, read between points as an STA tool
    does, or None where the library names the part as left out."""
    cell = cells_of(path).get(case.cell)
    tables = [] if cell is None else [
        constraint for constraint in cell.constraints
        if (constraint.pin, constraint.related_pin, constraint.timing_type)
        == (case.pin, case.related_pin, case.timing_type)]
    if not tables:
        if left_out(path, case.cell, case.timing_type):
            return None
        raise LookupError(f"{path}: no {case.timing_type} of {case.cell} {case.pin}, and the "
                          f"first comment does not leave it out")
    (table,) = tables
    if table.rise_constraint is None:
        raise LookupError(f"{path}: {case.name} has no rise_constraint")
    if case.shape == "pulse":
        value = unseen.linear(table.index_1, table.rise_constraint, *case.slews)
    else:
        value = unseen.bilinear(table.index_1, table.index_2, table.rise_constraint, *case.slews)
    return value * NS


# decks

class History:
    """Sharp edges of the inputs ahead of the measured edges."""

    def __init__(self, pins: tuple[str, ...], ramp: float, start: dict[str, int] | None = None):
        self.ramp = ramp
        self.level = {pin: IDLE[pin] for pin in pins} | (start or {})
        self.points = {pin: [(0.0, level)] for pin, level in self.level.items()}

    def edge(self, pin: str, start: float) -> float:
        self.points[pin] += [(start, self.level[pin]), (start + self.ramp, 1 - self.level[pin])]
        self.level[pin] = 1 - self.level[pin]
        return start + self.ramp

    def pwl(self, pin: str) -> str:
        return " ".join(f"{number(time)} {level_text(level)}" for time, level in self.points[pin])


def history(case: Case, kind: str, sharp: float) -> tuple[History, float]:
    """The edges ahead of the measured ones, and the time from which the measured edges may
    start."""
    ordinary = kind == "ordinary"
    if case.shape == "recovery":
        made = History(("CLK", "D", case.pin), sharp)
        now = 0.1 * NS
        if case.expect:
            made.edge("D", now)
        asserted = made.edge(case.pin, now + sharp + START)
        if not ordinary:
            return made, asserted + ASSERTED
        rise = asserted + START
        made.edge("CLK", rise)
        return made, made.edge("CLK", rise + CYCLE) + SETTLE

    if case.shape == "latch":
        if kind == TRANSPARENT:
            made = History(("GATE_N", "D"), sharp, {"GATE_N": 0})
            closed = made.edge("GATE_N", 0.1 * NS)
            return made, made.edge("GATE_N", closed + CYCLE) + ASSERTED
        made = History(("GATE_N", "D"), sharp)
        opened = made.edge("GATE_N", 0.1 * NS)
        if ordinary:
            closed = made.edge("GATE_N", opened + CYCLE)
            opened = made.edge("GATE_N", closed + CYCLE)
        return made, opened + ASSERTED

    made = History(("CLK", "D"), sharp)
    rise = 0.1 * NS
    made.edge("CLK", rise)
    if ordinary:
        ended = made.edge("CLK", rise + CYCLE)
        return made, made.edge("D", ended + SETTLE) + DATA_AHEAD
    ended = made.edge("CLK", rise + sharp + START)
    return made, made.edge("D", ended + GAP) + DATA_WAIT


def subckt_ports(path: Path, cell: str) -> list[str]:
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise LookupError(f"{path}: no subckt {cell}")


def instance(path: Path, cell: str, driven: set[str]) -> str:
    ports = subckt_ports(path, cell)
    inputs = set(ports) - set(SUPPLIES) - {"Q"}
    assert "Q" in ports and inputs <= driven, f"{path}: ports {ports}"
    return f"xdut {' '.join(SUPPLIES.get(port, port.lower()) for port in ports)} {cell}"


@dataclass
class Timing:
    """Ramps and thresholds of one library."""
    derate: float
    span: float
    input_rise: float
    input_fall: float
    output: dict[str, float]

    def ramp(self, slew: float) -> float:
        return slew * NS * self.derate / self.span

    def lead(self, slew: float) -> float:
        """Time from the start of a rising ramp to its input threshold."""
        return self.input_rise * self.ramp(slew)


def timing_of(path: Path) -> Timing:
    header = kit.read_header(path)
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall
    span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    return Timing(header.slew_derate_from_library, span, header.input_threshold_pct_rise / 100,
                  header.input_threshold_pct_fall / 100,
                  {edge: getattr(header, f"output_threshold_pct_{edge}") / 100 * VDD
                   for edge in ("rise", "fall")})


def pulse_end(timing: Timing, slew: float, first: float, width: float) -> float:
    """End of the falling ramp of a high pulse whose first crossing is at first."""
    ramp = timing.ramp(slew)
    shares = timing.input_rise + timing.input_fall
    swing = min(1.0, (width / ramp + shares) / 2)
    flat = max(width - (2 * swing - shares) * ramp, 1e-15)
    return first - timing.input_rise * ramp + 2 * swing * ramp + flat


def placement(case: Case, timing: Timing, ready: float, offset: float) -> tuple[float, float]:
    """The measured clock crossing of a run, or the pulse's first crossing, and the time at
    which Q is read."""
    if case.shape == "pulse":
        (slew,) = case.slews
        clock = ready + timing.lead(slew)
        return clock, pulse_end(timing, slew, clock, offset) + WINDOW
    clock_slew, data_slew = case.slews
    clock = ready + max(timing.lead(clock_slew), max(offset, BRACKET) + timing.lead(data_slew))
    last = max(clock - timing.lead(clock_slew) + timing.ramp(clock_slew),
               clock - offset - timing.lead(data_slew) + timing.ramp(data_slew))
    return clock, last + WINDOW


def runs_text(case: Case, timing: Timing, ready: float, offsets: dict[str, float]) -> str:
    """Control lines of the reference run, the run at L and the run at the written value."""
    text = []
    q_edge = "rise" if case.expect else "fall"
    for label, offset in offsets.items():
        clock, end = placement(case, timing, ready, offset)
        text.append(Template((CASES / "history_run.ctl").read_text()).substitute(
            label=label, clock=number(clock), offset=number(offset), stop=number(end + GAP),
            step=number(MAX_STEP), retry=number(RETRY * MAX_STEP), start=number(ready),
            end=number(end), compare="gt" if case.expect else "lt",
            level=number((1 - RAIL_SHARE) * VDD if case.expect else RAIL_SHARE * VDD),
            trigger="d" if case.shape == "latch" else "clk",
            trigger_level=number(timing.input_rise * VDD), trigger_edge="rise",
            q_level=number(timing.output[q_edge]), q_edge=q_edge))
    return "\n".join(text)


def deck(cfg, models: Path, case: Case, kind: str, written: float) -> str:
    timing = timing_of(case.path)
    first_arc = cells_of(case.path)[case.cell].arcs[0]
    assert first_arc.index_2[0] == LOAD, f"{case.path}: first load {first_arc.index_2[0]} pF"
    sharp = timing.ramp(SLEW)
    made, ready = history(case, kind, sharp)
    netlist, _ = characterise.netlist_file(cfg, case.library, case.cell, case.view)

    pulse = case.shape == "pulse"
    reference = timing.ramp(case.slews[0]) + WIDER if pulse else REFERENCE
    offsets = dict(zip(RUNS, (reference, unsafe_edge(written), written)))
    sequence = {"ordinary": "in ordinary operation", "present": "in the release's dc sequence",
                TRANSPARENT: "after standing transparent since the operating point"}[kind]
    clock, _ = placement(case, timing, ready, reference)
    values = dict(
        title=f"{case.name} {sequence}", models=models.resolve(), netlist=netlist.resolve(),
        load=number(LOAD * 1e-12), clock=number(clock), offset=number(reference),
        runs=runs_text(case, timing, ready, offsets))
    driven = set(made.points)
    if case.shape == "recovery":
        clock_slew, data_slew = case.slews
        values.update(
            node=case.pin.lower(), data_points=made.pwl("D"), clock_points=made.pwl("CLK"),
            pin_points=made.pwl(case.pin), clock_lead=number(timing.lead(clock_slew)),
            clock_ramp=number(timing.ramp(clock_slew)), pin_lead=number(timing.lead(data_slew)),
            pin_ramp=number(timing.ramp(data_slew)))
    elif case.shape == "latch":
        gate_slew, data_slew = case.slews
        values.update(
            gate_points=made.pwl("GATE_N"), gate_lead=number(timing.lead(gate_slew)),
            gate_ramp=number(timing.ramp(gate_slew)), data_lead=number(timing.lead(data_slew)),
            data_ramp=number(timing.ramp(data_slew)))
    else:
        # an asynchronous pin stays released
        others = sorted(set(subckt_ports(netlist, case.cell)) - set(SUPPLIES) - {"Q"} - driven)
        driven |= set(others)
        values.update(
            ramp=number(timing.ramp(case.slews[0])),
            shares=number(timing.input_rise + timing.input_fall),
            rise_share=number(timing.input_rise), clock_points=made.pwl("CLK"),
            data_points=made.pwl("D"),
            idle="\n".join(f"v{pin.lower()} {pin.lower()} 0 {level_text(IDLE[pin])}"
                           for pin in others))
    values["instance"] = instance(netlist, case.cell, driven)
    return Template((CASES / f"history_{case.shape}.sp").read_text()).substitute(values)


def run_deck(text: str, folder: Path) -> str:
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited {result.returncode} in {folder}"
    errors = [line for line in log.splitlines() if re.search("error", line, re.I)]
    assert not errors, f"{folder}: {errors[0]}"
    return log


def parse_runs(log: str) -> dict[str, Run]:
    runs = {}
    for label, start, end, delay in ROW.findall(log):
        if delay:
            runs[label].delay = float(delay)
        else:
            runs[label] = Run(float(start), float(end))
    assert set(runs) == set(RUNS), f"runs {sorted(runs)} in the log"
    return runs


def kinds(case: Case) -> tuple[str, ...]:
    return (*HISTORIES, TRANSPARENT) if case.shape == "latch" else HISTORIES


@pytest.fixture(scope="module")
def simulated(cfg, build, tmp_path_factory):
    """Written value and runs of every case in each of its histories; None where left out."""
    _, models = build
    written = {case: written_value(case, case.path) for case in ALL}
    jobs = [(case, kind) for case in ALL if written[case] is not None for kind in kinds(case)]
    folder = tmp_path_factory.mktemp("history")
    tasks = [delayed(run_deck)(deck(cfg, models.path, case, kind, written[case]),
                               folder / f"deck{number_of}")
             for number_of, (case, kind) in enumerate(jobs)]
    cores = min(len(os.sched_getaffinity(0)), 8)
    logs = Parallel(n_jobs=max(1, min(len(tasks), cores)))(tasks)
    results = {case: (written[case], {}) for case in ALL}
    for (case, kind), log in zip(jobs, logs):
        results[case][1][kind] = parse_runs(log)
    return results


def describe(case: Case, run: Run, reference: float) -> str:
    if run.delay is None:
        return f"Q does not store {case.expect}"
    what = "D to Q" if case.shape == "latch" else "clock to Q"
    return (f"{what} is {run.delay / reference:.2f} times the reference "
            f"({run.delay / PS:.1f} against {reference / PS:.1f} ps)")


def check(case: Case, written: float, runs: dict[str, Run]) -> str:
    """The run at L must store and stay within the push-out of the reference; anything wrong
    with the runs themselves fails plainly."""
    for label, run in runs.items():
        assert abs(run.start - (1 - case.expect) * VDD) < RAIL_SHARE * VDD, \
            f"{case.name}: Q is at {run.start:.3f} V ahead of the {label} run's measured edges"
        assert run.delay is None or run.delay > 0, f"{case.name}: Q moves first in {label}"
    reference = runs["reference"].delay
    assert reference is not None and reference > 0, f"{case.name}: the reference does not store"
    edge = unsafe_edge(written)
    message = (f"{case.name}: written {written / PS:.2f} ps, at L = {edge / PS:.2f} ps "
               f"{describe(case, runs['edge'], reference)}; at the written value "
               f"{describe(case, runs['written'], reference)}")
    delay = runs["edge"].delay
    if delay is None or delay > PUSH_OUT * reference:
        raise Optimistic(message)
    return message


@pytest.mark.parametrize("case", ALL, ids=lambda case: case.name)
def test_ordinary_operation(simulated, case):
    written, runs = simulated[case]
    if written is not None:
        print(check(case, written, runs["ordinary"]))


@pytest.mark.parametrize("case", ALL, ids=lambda case: case.name)
def test_present_sequence(simulated, case):
    """The same decks in the release's own dc sequence pass at L."""
    written, runs = simulated[case]
    if written is not None:
        print(check(case, written, runs["present"]))


@pytest.mark.parametrize("case", [case for case in ALL if case.shape == "latch"],
                         ids=lambda case: case.name)
def test_long_transparency(simulated, case):
    """The latch's setup holds after it has stood transparent on D low since the operating
    point."""
    written, runs = simulated[case]
    if written is not None:
        print(check(case, written, runs[TRANSPARENT]))


# the rule's unsafe edge

@pytest.mark.parametrize("written, edge", [
    (100 * PS, 100 * PS / 0.95),
    (-100 * PS, -100 * PS / 1.05),
    (0.0, 2 * PS),
    (-10 * PS, -8 * PS),
    (38.01 * PS, 38.01 * PS / 0.95),
    (37.99 * PS, 39.99 * PS),
    (-41.99 * PS, -39.99 * PS),
    (-42.01 * PS, -42.01 * PS / 1.05),
])
def test_unsafe_edge(written, edge):
    found = unsafe_edge(written)
    assert found == pytest.approx(edge, abs=1e-18)
    assert found - tolerance(found) == pytest.approx(written, abs=1e-18)
    assert found + 0.01 * PS - tolerance(found + 0.01 * PS) > written


def test_unsafe_edge_continuous():
    for corner in (38 * PS, -42 * PS):
        below, above = unsafe_edge(corner - 1e-18), unsafe_edge(corner + 1e-18)
        assert above - below == pytest.approx(0, abs=1e-16)


def test_rule_matches_config(cfg):
    limits = cfg.raw["limits"]
    assert (limits["arc_error_pct"], limits["arc_error_ps"] * PS) == (PERCENT, FLOOR)


# the first comment

@pytest.mark.parametrize("path", sorted(RELEASE.glob("*/*/tt.lib")),
                         ids=lambda path: f"{path.parts[-3]} {path.parts[-2]}")
def test_left_out_in_release(path):
    """A part that a release library's first comment names by timing type reads as left out
    and has no table there, and a part with a table reads as kept."""
    tables = {(cell.name, constraint.timing_type) for cell in cells_of(path).values()
              for constraint in cell.constraints}
    named = {tuple(line.split(":")[0].split()) for line in first_comment(path)[2:]}
    by_type = {words for words in named if len(words) == 2 and words[1].endswith(
        ("_rising", "_width"))}
    assert by_type
    for cell, timing_type in by_type:
        assert left_out(path, cell, timing_type)
        assert (cell, timing_type) not in tables
    for cell, timing_type in tables:
        assert not left_out(path, cell, timing_type)


def comment_file(tmp_path: Path, comment: str) -> Path:
    path = tmp_path / "tt.lib"
    path.write_text(f"{comment}\nlibrary (\"nokit\") {{\n}}\n")
    return path


def test_left_out_whole_cell(tmp_path):
    path = comment_file(tmp_path, "/* written by `uvtau run` (plain view, corner tt); do not "
                                  "edit.\n   Left out of this file, and so neither timed nor "
                                  "checked by a tool that reads it:\n   nokit__dfrtp_4 (whole "
                                  "cell): nokit reason */")
    assert left_out(path, "nokit__dfrtp_4", "recovery_rising")
    assert not left_out(path, "nokit__dfrtp", "recovery_rising")


def test_nothing_left_out(tmp_path):
    path = comment_file(tmp_path, "/* written by `uvtau run` (plain view, corner tt); do not "
                                  "edit.\n   No part of the cells in this file is left out. */")
    assert not left_out(path, "nokit__dfrtp_4", "recovery_rising")


@pytest.mark.parametrize("comment", [
    "",
    "/* written by `uvtau run` (plain view, corner tt); do not edit.",
    "/* nokit comment */",
    "/* written by `uvtau run` (plain view, corner tt); do not edit. */",
    "/* written by `uvtau run` (plain view, corner tt); do not edit.\n   nokit__dfrtp_4 "
    "recovery_rising: nokit reason */",
])
def test_garbled_comment(tmp_path, comment):
    with pytest.raises(ValueError):
        left_out(comment_file(tmp_path, comment), "nokit__dfrtp_4", "recovery_rising")


def test_garbled_library():
    with pytest.raises(ValueError):
        left_out(CASES / "garbled.lib", "nokit__dfrtp_4", "recovery_rising")


def test_missing_library(tmp_path):
    case = Case(**RESET_FLOP, slews=(0.01, 0.01))
    with pytest.raises(OSError):
        left_out(tmp_path / "tt.lib", case.cell, case.timing_type)
    with pytest.raises(ValueError):
        written_value(case, tmp_path / "tt.lib")


# a written value, or a part that the library leaves out

SAMPLE = ROOT / "lib" / "sky130_fd_sc_hdll" / "plain" / "tt.lib"


def test_written_value():
    case = Case("hdll", "plain", **LATCH, slews=(0.01, 0.01))
    (table,) = [constraint for constraint in cells_of(SAMPLE)[case.cell].constraints
                if (constraint.pin, constraint.timing_type) == ("D", "setup_rising")]
    assert written_value(case, SAMPLE) == pytest.approx(table.rise_constraint[0, 0] * NS)


def test_left_out_part():
    assert written_value(Case(**RESET_FLOP, slews=(0.01, 0.01)), SAMPLE) is None


def test_missing_figure(tmp_path):
    text = SAMPLE.read_text()
    end = text.index("*/")
    path = tmp_path / "tt.lib"
    path.write_text("/* written by `uvtau run` from its own ngspice runs (plain view, corner tt); "
                    "do not edit.\n   No part of the cells in this file is left out. "
                    + text[end:])
    with pytest.raises(LookupError, match="does not leave it out"):
        written_value(Case(**RESET_FLOP, slews=(0.01, 0.01)), path)
