import os
import re
from dataclasses import replace
from pathlib import Path

import pytest
from joblib import Parallel, delayed

from uvtau import characterise, checks, cli, constraints, kit, ngspice
from uvtau.decks import NS

pytestmark = pytest.mark.slow

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12

FLOP = "sky130_fd_sc_hd__dfxtp_1"
RESET_FLOP = "sky130_fd_sc_hdll__dfrtp_4"
LATCH = "sky130_fd_sc_hdll__dlxtn_1"

# cell, timing type, edge, clock slew and data slew in ns, and the starting history where it
# is not the dc one
SETUP = (FLOP, "setup_rising", "rise", 0.01, 0.01)
STEP_POINTS = [
    SETUP,
    (FLOP, "hold_rising", "fall", 1.5, 1.5),
    (RESET_FLOP, "recovery_rising", "rise", 0.5, 0.5, "running"),
    (LATCH, "hold_rising", "rise", 0.01, 0.5, "clocked"),
    # where halving 6 and 7 ps moved values by 0.275 and 0.610 ps
    (RESET_FLOP, "hold_rising", "fall", 0.01, 0.5),
    (RESET_FLOP, "setup_rising", "fall", 0.255, 0.01),
]
STEP_ERROR = 0.25 * PS

# a check this far on the unsafe side of the push-out value misses
BELOW = 5 * PS


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module")
def jobs(cfg, build):
    _, models = build
    return {cell: characterise.plan_cell(cfg, cell, "tt", "plain", models)
            for cell in (FLOP, RESET_FLOP, LATCH)}


def point(jobs, cell: str, timing_type: str, edge: str, clock_slew: float, data_slew: float,
          history: str = "dc"):
    job = jobs[cell]
    plan, = [plan for plan in job.tables if plan.kind.timing_type == timing_type]
    search, = [search for search in job.searches[plan.label]
               if (search.edge, search.clock_slew, search.data_slew, search.history) == (
                   edge, clock_slew, data_slew, history)]
    return job, plan, search


def attempt(deck: ngspice.Deck, root: Path):
    """A run's figures, or the RunError it raised."""
    try:
        return ngspice.run(deck, root)
    except ngspice.RunError as error:
        return error


def checked(job, plan, search, root: Path):
    """The setup search with pass-fail, then its checks at the written values and below."""
    figures = ngspice.run(constraints.search_deck(job.bench, search, True, plan.percent), root)
    prefix = constraints.figure_prefix(search)
    value = figures[f"{prefix}_push_out"]
    written = constraints.check_deck(job.bench, search, constraints.written(value),
                                     figures[f"{prefix}_pass_fail"], plan.percent)
    below = constraints.check_deck(job.bench, search, value - BELOW, None, plan.percent)
    return figures, ngspice.run(written, root), ngspice.run(below, root)


@pytest.fixture(scope="module")
def searched(jobs, tmp_path_factory):
    root = tmp_path_factory.mktemp("runs")
    job, plan, search = point(jobs, *SETUP)
    points = [point(jobs, *key) for key in STEP_POINTS]

    with pytest.MonkeyPatch.context() as patch:
        # the ends decide; one halving keeps these decks short
        patch.setitem(constraints.HALVINGS, "push_out", 1)
        agreeing = constraints.search_deck(
            job.bench, replace(search, bracket=(0.5 * NS, 1.0 * NS)), False, plan.percent)
        patch.setattr(constraints, "REFERENCE", -2.0 * NS)
        late = constraints.plan_search(search.label, job.kind, plan.kind, search.edge, search.row,
                                       search.column, search.clock_slew, search.data_slew,
                                       search.load, job.header, job.bench.sharp_slew)
        unstored = constraints.search_deck(job.bench, late, False, plan.percent)

    # pass-fail at the setup point alone, whose deck as rendered runs in checked()
    rendered = [constraints.search_deck(job_of.bench, search_of, False, plan_of.percent)
                for job_of, plan_of, search_of in points[1:]]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(constraints, "MAX_STEP", constraints.MAX_STEP / 2)
        halved = [constraints.search_deck(job_of.bench, search_of, search_of is search,
                                          plan_of.percent)
                  for job_of, plan_of, search_of in points]

    # longest first
    tasks = [delayed(ngspice.run)(deck, root) for deck in halved]
    tasks.append(delayed(checked)(job, plan, search, root))
    tasks += [delayed(ngspice.run)(deck, root) for deck in rendered]
    tasks += [delayed(attempt)(deck, root) for deck in (agreeing, unstored)]
    cores = len(os.sched_getaffinity(0))
    results = Parallel(n_jobs=min(len(tasks), cores))(tasks)

    count = len(halved)
    figures, written, below = results[count]
    return {
        "step": list(zip([figures] + results[count + 1:2 * count], results[:count])),
        "written": written,
        "below": below,
        "agreeing": (agreeing, results[-2]),
        "unstored": (late, results[-1]),
        "root": root,
    }


def test_agreeing_bracket(jobs, searched):
    _, _, search = point(jobs, *SETUP)
    deck, error = searched["agreeing"]
    assert isinstance(error, ngspice.RunError), error
    assert re.search(re.escape(f"uvtau: error: {search.name}: the push_out bracket from 0.5 to "
                               f"1 ns does not change verdict"), str(error)), error

    # the failed run stays in its work folder, and nothing is cached
    key = ngspice.deck_hash(deck)
    root = searched["root"]
    assert (root / f"{key}.tmp" / "ngspice.log").is_file()
    assert not (root / f"{key}.tmp" / "figures.json").exists()
    assert not (root / key).exists()


def test_reference_not_stored(searched):
    search, error = searched["unstored"]
    assert isinstance(error, ngspice.RunError), error
    assert re.search(re.escape(f"uvtau: error: {search.name}: the reference at -2 ns does not "
                               f"store"), str(error)), error


@pytest.mark.parametrize("index", range(len(STEP_POINTS)),
                         ids=[" ".join(map(str, key[1:])) for key in STEP_POINTS])
def test_maximum_step(jobs, searched, index):
    _, _, search = point(jobs, *STEP_POINTS[index])
    rendered, halved = searched["step"][index]
    assert rendered.keys() == halved.keys()
    width = search.bracket[1] - search.bracket[0]
    for name, value in rendered.items():
        method = name.removeprefix(f"{constraints.figure_prefix(search)}_")
        bound = STEP_ERROR
        if method in ("pass_fail", "glitch"):
            # the bisection gives the pass end of its last step, so the least move of the
            # boundary may take it one whole step on
            bound += width / 2 ** constraints.HALVINGS[method]
        assert abs(halved[name] - value) <= bound, (
            f"{name}: {value / PS:.3f} ps at the maximum step, {halved[name] / PS:.3f} ps at "
            f"half of it")


def test_checks_at_written_value(jobs, searched):
    job, plan, search = point(jobs, *SETUP)
    prefix = constraints.figure_prefix(search)
    arc = f"{job.cell} {search.name}"

    def push_out(figures):
        return checks.push_out(arc, figures[f"{prefix}_check_reference"],
                               figures[f"{prefix}_check_delay"],
                               figures[f"{prefix}_check_stored"], plan.percent)

    written = searched["written"]
    verdicts = [push_out(written), checks.pass_fail(arc, written[f"{prefix}_safe_stored"],
                                                    written[f"{prefix}_unsafe_stored"])]
    assert all(verdict.passed for verdict in verdicts), [str(verdict) for verdict in verdicts]

    # 5 ps below, Q is later than 10 percent and its 0.01 tolerance, or so late that the
    # push-out window closes before it reaches the rail
    below = searched["below"]
    verdict = push_out(below)
    assert not verdict.passed
    if below[f"{prefix}_check_stored"] == 1.0:
        ratio = below[f"{prefix}_check_delay"] / below[f"{prefix}_check_reference"]
        assert ratio > 1.11, verdict
    else:
        assert "does not store" in verdict.detail


def test_no_reruns(searched):
    # a stop time rounded to six digits once made every transient look aborted
    logs = sorted(searched["root"].glob("*/ngspice.log"))
    assert len(logs) >= 2 * len(STEP_POINTS)
    for log in logs:
        text = log.read_text()
        assert text.count("No. of Data Rows") >= 2, log
        assert "rerun at" not in text, log


# finding 63: a point's value does not depend on the bracket that found it

@pytest.fixture(scope="module")
def narrow_and_full(jobs, tmp_path_factory):
    root = tmp_path_factory.mktemp("narrow")
    job, plan, first = point(jobs, *SETUP)
    row, = [row for row in constraints.rows_of(job.searches[plan.label]) if row[0] is first]
    second = row[1]
    decks = [constraints.row_deck(job.bench, [first, second], set(), plan.percent),
             constraints.row_deck(job.bench, [second], set(), plan.percent)]
    results = Parallel(n_jobs=2)(delayed(ngspice.run)(deck, root) for deck in decks)
    logs = [(root / ngspice.deck_hash(deck) / "ngspice.log").read_text() for deck in decks]
    return second, results, logs


def test_narrow_and_full_bracket_agree(narrow_and_full):
    second, (in_row, alone), logs = narrow_and_full
    name = f"{constraints.figure_prefix(second)}_push_out"
    count = constraints.HALVINGS["push_out"]
    # the row's second point searched its narrow bracket, and the lone point the full one
    assert logs[0].count(ngspice.TRANSIENT_START) == 1 + (2 + count) + (2 + count
                                                                         - constraints.FEWER)
    assert logs[1].count(ngspice.TRANSIENT_START) == 1 + 2 + count
    resolution = max(2 * constraints.NARROW / 2 ** (count - constraints.FEWER),
                     (second.bracket[1] - second.bracket[0]) / 2 ** count)
    assert abs(in_row[name] - alone[name]) <= resolution, (
        f"{in_row[name] / PS:.4f} ps in the row, {alone[name] / PS:.4f} ps alone")


# finding 58: in the extracted view ngspice aborted this search's last pass-fail transient at
# its stop, 10 ps after Q was read, at the 5 ps step of that build
ABORTED = (RESET_FLOP, "setup_rising", "fall", 0.01, 0.07125)


def test_abort_after_reading(cfg, build, tmp_path, monkeypatch):
    _, models = build
    folder = tmp_path / "extracted"
    cli.extract(ROOT / "signoff/hdll_extracted_release.toml", [RESET_FLOP], folder,
                tmp_path / "extract")
    monkeypatch.setattr(kit, "extracted_path", lambda cell: folder / f"{cell}.spice")
    monkeypatch.setattr(constraints, "MAX_STEP", 5e-12)
    extracted = characterise.plan_cell(cfg, RESET_FLOP, "tt", "extracted", models,
                                       pass_fail="all")
    job, plan, search = point({RESET_FLOP: extracted}, *ABORTED)
    deck = constraints.search_deck(job.bench, search, True, plan.percent)

    figures = ngspice.run(deck, tmp_path / "runs")
    log = (tmp_path / "runs" / ngspice.deck_hash(deck) / "ngspice.log").read_text()
    assert sorted(figures) == sorted(deck.expect)
    assert log.count("simulation(s) aborted") == 1
    assert "uvtau: transient aborted at 2.70078E-09 after its reading at 2.69078E-09" in log
    assert "rerun at" not in log
