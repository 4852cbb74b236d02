import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest
from joblib import Parallel, delayed

from uvtau import characterise, constraints, kit, ngspice

pytestmark = pytest.mark.slow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NS = 1e-9
PS = 1e-12

# the smallest slews of the kit's index, clock and data alike, in ns
SLEW = 0.01
DERATE = {"sky130_fd_sc_hd": 1.0, "sky130_fd_sc_hdll": 0.75}
VDD = 1.8
TEMP = 25

PUSH_OUT = 1.10
RAIL_SHARE = 0.1

# the second simulation's own timing: Q is watched from the end of the starting edges to a
# window past the clock edge of the reference run or of a scan run
REFERENCE = 2 * NS
WATCH = 1.7 * NS
REFERENCE_CLOCK = 3.8 * NS
CLOCK = 2.2 * NS
WINDOW = 1 * NS

# offsets of the scan, from the passing side down
TOP = 0.4 * NS
BOTTOM = -0.4 * NS
COARSE = 20 * PS
FINE = 1 * PS
RUNS = 80

BOUND = 3 * PS

FLOP = "sky130_fd_sc_hd__dfxtp_1"
RESET_FLOP = "sky130_fd_sc_hdll__dfrtp_4"
LATCH = "sky130_fd_sc_hdll__dlxtn_1"


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    timing_type: str
    edge: str
    method: str

    @property
    def name(self) -> str:
        return f"{self.cell.split('__')[1]} {self.timing_type} {self.edge} {self.method}"

    @property
    def before(self) -> bool:
        """Whether the constrained edge comes before the clock edge."""
        return self.timing_type in ("setup_rising", "recovery_rising")

    @property
    def after(self) -> int:
        return 1 if self.edge == "rise" else 0

    @property
    def expect(self) -> int:
        """Q's value at the end of a passing run."""
        return self.after if self.before else 1 - self.after

    @property
    def key(self) -> tuple[str, str, str]:
        return self.cell, self.timing_type, self.edge


SETUP_RISE = Case(FLOP, "D", "setup_rising", "rise", "push_out")
SETUP_FALL = Case(FLOP, "D", "setup_rising", "fall", "push_out")
HOLD_RISE = Case(FLOP, "D", "hold_rising", "rise", "push_out")
HOLD_FALL = Case(FLOP, "D", "hold_rising", "fall", "push_out")

REMOVAL = Case(RESET_FLOP, "RESET_B", "removal_rising", "rise", "glitch")

COMPARED = [
    SETUP_RISE,
    SETUP_FALL,
    HOLD_RISE,
    HOLD_FALL,
    Case(FLOP, "D", "setup_rising", "rise", "pass_fail"),
    Case(RESET_FLOP, "RESET_B", "recovery_rising", "rise", "push_out"),
    REMOVAL,
    Case(LATCH, "D", "setup_rising", "rise", "push_out"),
    Case(LATCH, "D", "hold_rising", "fall", "glitch"),
]

ROW = re.compile(r"^(phase|at|stored|delay|peak|final|passed) = (\S+)$", re.M)


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


def number(value: float) -> str:
    return f"{value:.10g}"


def template(name: str) -> Template:
    return Template((CASES / name).read_text())


def uvtau_search(job, case: Case):
    for plan in job.tables:
        if plan.kind.timing_type != case.timing_type:
            continue
        for search in job.searches[plan.label]:
            # the second simulation's decks start from the dc operating point
            if (search.edge == case.edge and search.row == search.column == 0
                    and search.history == "dc"):
                assert search.clock_slew == search.data_slew == SLEW
                return plan, search
    raise LookupError(f"no search of {case.name}")


def lead(header, edge: str, ramp: float) -> float:
    """Time from the start of a ramp to its input threshold."""
    share = getattr(header, f"input_threshold_pct_{edge}") / 100
    return share * ramp if edge == "rise" else (1 - share) * ramp


def level(case: Case) -> float:
    return (1 - RAIL_SHARE) * VDD if case.expect else RAIL_SHARE * VDD


def second_deck(job, case: Case) -> str:
    header = job.header
    assert header.slew_derate_from_library == DERATE[job.library]
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall
    span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    ramp = SLEW * NS * header.slew_derate_from_library / span

    pushes = case.method == "push_out"
    latch = job.kind.group == "latch"
    trigger, trigger_edge = ("d", case.edge) if latch else ("clk", "rise")
    q_edge = "rise" if case.expect else "fall"
    first_clock = REFERENCE_CLOCK if pushes else CLOCK
    verdicts = {"push_out": "stored * (delay le limit)", "glitch": "quiet",
                "pass_fail": "stored"}
    control = template("second_scan.ctl").substitute(
        phase=0 if pushes else 1, first=number(REFERENCE if pushes else TOP),
        first_clock=number(first_clock), first_stop=number(first_clock + WINDOW), runs=RUNS,
        top=number(TOP), clock=number(CLOCK), stop=number(CLOCK + WINDOW),
        bottom=number(BOTTOM), coarse=number(COARSE), fine=number(FINE), watch=number(WATCH),
        extreme="min" if case.expect else "max", compare="gt" if case.expect else "lt",
        level=number(level(case)), timed=int(case.method != "glitch"), trigger=trigger,
        trigger_edge=trigger_edge,
        trigger_level=number(getattr(header, f"input_threshold_pct_{trigger_edge}") / 100 * VDD),
        q_edge=q_edge,
        q_level=number(getattr(header, f"output_threshold_pct_{q_edge}") / 100 * VDD),
        degrade=number(PUSH_OUT), verdict=verdicts[case.method])

    return template(f"second_{job.kind.base}.sp").substitute(
        measurement=f"{case.pin} {case.timing_type} {case.edge} {case.method}", cell=job.cell,
        models=job.bench.models.path.resolve(), netlist=job.bench.netlist.resolve(),
        load=number(job.bench.load), clock=number(CLOCK), clock_ramp=number(ramp),
        clock_lead=number(lead(header, "rise", ramp)), data_ramp=number(ramp),
        data_lead=number(lead(header, case.edge, ramp)), toward="-" if case.before else "+",
        before=1 - case.after, after=case.after, start=1 - case.expect, control=control)


def run_second(text: str, folder: Path) -> str:
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited {result.returncode} in {folder}"
    return log


def scan_rows(log: str) -> list[dict[str, float]]:
    rows, row = [], {}
    for name, value in ROW.findall(log):
        row[name] = float(value)
        if name == "passed":
            rows.append(row)
            row = {}
    return rows


def margin(case: Case, row: dict[str, float], limit: float) -> float:
    """How far a run lies on the passing side of its criterion."""
    if case.method == "push_out":
        assert row["stored"], f"{case.name}: Q fails to store next to the push-out value"
        return limit - row["delay"]
    seen = row["peak"] if case.method == "glitch" else row["final"]
    return seen - level(case) if case.expect else level(case) - seen


def second_value(case: Case, log: str) -> float:
    """The offset where the fine scan crosses the criterion, by linear interpolation."""
    assert not re.search(r"error|too small", log, re.I), f"{case.name}: ngspice complained"
    rows = scan_rows(log)
    reference = [row for row in rows if row["phase"] == 0]
    coarse = [row for row in rows if row["phase"] == 1]
    fine = [row for row in rows if row["phase"] == 2]
    assert coarse and coarse[0]["passed"] and not coarse[-1]["passed"], \
        f"{case.name}: the coarse scan does not cross the criterion"
    assert fine and fine[-1]["passed"] and not any(row["passed"] for row in fine[:-1]), \
        f"{case.name}: the fine scan does not cross the criterion once"

    limit = PUSH_OUT * reference[0]["delay"] if reference else 0.0
    failing = fine[-2] if len(fine) > 1 else coarse[-1]
    passing = fine[-1]
    low, high = margin(case, failing, limit), margin(case, passing, limit)
    return failing["at"] + (passing["at"] - failing["at"]) * -low / (high - low)


@pytest.fixture(scope="module")
def measured(cfg, build, tmp_path_factory):
    """uvtau's figures and the second simulation's log of every case."""
    _, models = build
    jobs = {cell: characterise.plan_cell(cfg, cell, "tt", "plain", models)
            for cell in dict.fromkeys(case.cell for case in COMPARED)}
    for job in jobs.values():
        assert job.bench.vdd == VDD and job.bench.temp == TEMP

    pass_fail = {case.key for case in COMPARED if case.method == "pass_fail"}
    searched = {}
    for case in COMPARED:
        if case.key not in searched:
            plan, search = uvtau_search(jobs[case.cell], case)
            deck = constraints.search_deck(jobs[case.cell].bench, search, case.key in pass_fail,
                                           plan.percent)
            searched[case.key] = (search, deck)

    folder = tmp_path_factory.mktemp("second")
    tasks = [delayed(run_second)(second_deck(jobs[case.cell], case), folder / f"deck{index}")
             for index, case in enumerate(COMPARED)]
    tasks += [delayed(ngspice.run)(deck, folder / "runs") for _, deck in searched.values()]
    cores = len(os.sched_getaffinity(0))
    results = Parallel(n_jobs=min(len(tasks), cores))(tasks)

    logs = dict(zip(COMPARED, results))
    figures = dict(zip(searched, results[len(COMPARED):]))
    measured = {}
    for case in COMPARED:
        search, _ = searched[case.key]
        name = f"{constraints.figure_prefix(search)}_{case.method}"
        measured[case] = (constraints.value(figures[case.key], name), logs[case])
    return measured


@pytest.mark.parametrize("case", COMPARED, ids=lambda case: case.name)
def test_second_simulation(measured, case):
    uvtau, log = measured[case]
    second = second_value(case, log)
    assert abs(uvtau - second) <= BOUND, \
        f"{case.name}: uvtau {uvtau / PS:.2f} ps, second simulation {second / PS:.2f} ps"


def test_cases_distinct(measured):
    """A swap of edge or of setup and hold moves a value by more than twice the bound."""
    values = {case: second_value(case, measured[case][1])
              for case in (SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL)}
    for first, value in values.items():
        for second, other in values.items():
            if first != second:
                assert abs(value - other) > 2 * BOUND, (first.name, second.name)
