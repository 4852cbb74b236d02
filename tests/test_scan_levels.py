import os
from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest
from joblib import Parallel, delayed

from test_history import (CASES, CYCLE, GAP, LOAD, MAX_STEP, NS, PS, PUSH_OUT, RAIL_SHARE,
                          REFERENCE, RELEASE, RETRY, ROOT, RUNS, SETTLE, SLEW, VDD, WINDOW, Run,
                          Timing, cells_of, instance, level_text, number, parse_runs, run_deck,
                          timing_of, unsafe_edge, written_value)
from uvtau import characterise, kit

pytestmark = pytest.mark.slow


# the input that sets up the stored value crosses this long ahead of the measured clock edge
AHEAD = 2 * NS

PINS = ("CLK", "D", "SCD", "SCE")
STATES = ("untried", "present")


class Unselected(AssertionError):
    """The written hold fails in a mux state that the release did not search."""


@dataclass(frozen=True)
class Case:
    pin: str
    stored: int
    slews: tuple[float, float]

    library = "sky130_fd_sc_hdll"
    view = "plain"
    related_pin = "CLK"
    timing_type = "hold_rising"
    shape = "hold"

    @property
    def cell(self) -> str:
        return f"{self.library}__sdfxtp_1"

    @property
    def expect(self) -> int:
        return self.stored

    @property
    def path(self) -> Path:
        return RELEASE / self.library / self.view / "tt.lib"

    @property
    def name(self) -> str:
        slews = " and ".join(f"{slew:g}" for slew in self.slews)
        return (f"hdll sdfxtp_1 {self.view} {self.pin} {self.timing_type} rise storing "
                f"{self.stored} at {slews} ns")


ALL = [
    *[Case("SCD", 0, (slew, slew)) for slew in (0.01, 0.041, 1.5, 0.3775, 1.25)],
    *[Case("SCE", 0, (slew, slew)) for slew in (0.041, 0.01)],
]


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


# decks

def levels(case: Case, state: str) -> tuple[dict[str, int], str]:
    """The levels that the first clock cycle stores from, and the input that moves before the
    measured clock edge to set up the stored value."""
    stored = case.stored
    if case.pin == "SCD":
        held = 1 - stored if state == "untried" else stored
        return {"D": held, "SCD": 1 - stored, "SCE": 1}, "SCD"
    if state == "untried":
        return {"D": stored, "SCD": 1 - stored, "SCE": 1}, "SCE"
    return {"D": 1 - stored, "SCD": 1 - stored, "SCE": 0}, "D"


class Sequence:
    """Sharp edges of the inputs ahead of the measured ones."""

    def __init__(self, ramp: float):
        self.ramp = ramp
        self.level = {pin: 0 for pin in PINS}
        self.points = {pin: [(0.0, 0)] for pin in PINS}

    def edge(self, pin: str, start: float) -> float:
        self.points[pin] += [(start, self.level[pin]), (start + self.ramp, 1 - self.level[pin])]
        self.level[pin] = 1 - self.level[pin]
        return start + self.ramp

    def pwl(self, pin: str) -> str:
        return " ".join(f"{number(time)} {level_text(level)}" for time, level in self.points[pin])


def sequence(case: Case, state: str, sharp: float) -> tuple[Sequence, float]:
    """The edges ahead of the measured ones, and the end of the last of them."""
    start, mover = levels(case, state)
    made = Sequence(sharp)
    now = 0.1 * NS
    for pin, level in start.items():
        if level:
            made.edge(pin, now)
    rise = now + sharp + GAP
    made.edge("CLK", rise)
    fall = made.edge("CLK", rise + CYCLE)
    ended = made.edge(mover, fall + CYCLE)
    assert made.level[case.pin] == 0 and made.level["CLK"] == 0
    return made, ended


def runs_text(case: Case, timing: Timing, ready: float, clock: float,
              offsets: dict[str, float]) -> str:
    """Control lines of the reference run, the run at L and the run at the written value."""
    text = []
    q_edge = "rise" if case.expect else "fall"
    clock_slew, data_slew = case.slews
    for label, offset in offsets.items():
        last = max(clock - timing.lead(clock_slew) + timing.ramp(clock_slew),
                   clock + offset - timing.lead(data_slew) + timing.ramp(data_slew))
        end = last + WINDOW
        text.append(Template((CASES / "history_run.ctl").read_text()).substitute(
            label=label, clock=number(clock), offset=number(offset), stop=number(end + GAP),
            step=number(MAX_STEP), retry=number(RETRY * MAX_STEP), start=number(ready),
            end=number(end), compare="gt" if case.expect else "lt",
            level=number((1 - RAIL_SHARE) * VDD if case.expect else RAIL_SHARE * VDD),
            trigger="clk", trigger_level=number(timing.input_rise * VDD), trigger_edge="rise",
            q_level=number(timing.output[q_edge]), q_edge=q_edge))
    return "\n".join(text)


def deck(cfg, models: Path, case: Case, state: str, written: float) -> str:
    timing = timing_of(case.path)
    first_arc = cells_of(case.path)[case.cell].arcs[0]
    assert first_arc.index_2[0] == LOAD, f"{case.path}: first load {first_arc.index_2[0]} pF"
    sharp = timing.ramp(SLEW)
    made, ended = sequence(case, state, sharp)
    netlist, _ = characterise.netlist_file(cfg, case.library, case.cell, case.view)
    offsets = dict(zip(RUNS, (REFERENCE, unsafe_edge(written), written)))

    # every measured ramp starts at least SETTLE after the last edge of the sequence, which
    # holds the clock edge back beyond AHEAD at the widest slews
    clock_slew, data_slew = case.slews
    earliest = max(timing.lead(clock_slew), timing.lead(data_slew) - min(offsets.values()))
    ready = ended + SETTLE
    clock = max(ended - sharp + timing.lead(SLEW) + AHEAD, ready + earliest)

    sequence_name = "in the untried state" if state == "untried" else "in the release's state"
    steady = [pin for pin in PINS if pin not in ("CLK", case.pin)]
    values = dict(
        title=f"{case.name} {sequence_name}", models=models.resolve(),
        netlist=netlist.resolve(), load=number(LOAD * 1e-12), clock=number(clock),
        offset=number(REFERENCE), clock_points=made.pwl("CLK"),
        clock_lead=number(timing.lead(clock_slew)), clock_ramp=number(timing.ramp(clock_slew)),
        node=case.pin.lower(), pin_points=made.pwl(case.pin),
        pin_lead=number(timing.lead(data_slew)), pin_ramp=number(timing.ramp(data_slew)),
        steady="\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl({made.pwl(pin)})"
                         for pin in steady),
        instance=instance(netlist, case.cell, set(PINS)),
        runs=runs_text(case, timing, ready, clock, offsets))
    return Template((CASES / "scan_hold.sp").read_text()).substitute(values)


@pytest.fixture(scope="module")
def simulated(cfg, build, tmp_path_factory):
    """Written value and runs of every case in both states; None where left out."""
    _, models = build
    written = {case: written_value(case, case.path) for case in ALL}
    jobs = [(case, state) for case in ALL if written[case] is not None for state in STATES]
    folder = tmp_path_factory.mktemp("scan")
    tasks = [delayed(run_deck)(deck(cfg, models.path, case, state, written[case]),
                               folder / f"deck{number_of}")
             for number_of, (case, state) in enumerate(jobs)]
    cores = min(len(os.sched_getaffinity(0)), 8)
    logs = Parallel(n_jobs=max(1, min(len(tasks), cores)))(tasks)
    results = {case: (written[case], {}) for case in ALL}
    for (case, state), log in zip(jobs, logs):
        results[case][1][state] = parse_runs(log)
    return results


def describe(case: Case, run: Run, reference: float) -> str:
    if run.delay is None:
        return f"Q does not store {case.expect}"
    return (f"clock to Q is {run.delay / reference:.3f} times the reference "
            f"({run.delay / PS:.2f} against {reference / PS:.2f} ps)")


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
        raise Unselected(message)
    return message


@pytest.mark.parametrize("case", ALL, ids=lambda case: case.name)
def test_untried_state(simulated, case):
    written, runs = simulated[case]
    if written is not None:
        print(check(case, written, runs["untried"]))


@pytest.mark.parametrize("case", ALL, ids=lambda case: case.name)
def test_present_state(simulated, case):
    """The same decks in the release's own mux state pass at L."""
    written, runs = simulated[case]
    if written is not None:
        print(check(case, written, runs["present"]))
