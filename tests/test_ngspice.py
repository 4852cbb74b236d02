import json
import subprocess
from pathlib import Path
from string import Template

import pytest

from uvtau import constraints, decks, ngspice
from uvtau.decks import number
from uvtau.ngspice import Deck, RunError, deck_hash, parse_log

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["rc_delay", "rc_slew"]


def case_deck(name: str, expect=FIGURES, may_fail=()) -> Deck:
    return Deck(name, (CASES / f"{name}.sp").read_text(), list(expect), list(may_fail))


@pytest.fixture(scope="module")
def logs(tmp_path_factory) -> dict[str, tuple[str, int]]:
    """Log and exit code of every case deck, with stderr merged as run() merges it."""
    found = {}
    for name in ("rc_figures", "rc_no_crossing", "rc_no_vector", "rc_pwl_back", "nokit_model"):
        folder = tmp_path_factory.mktemp(name)
        (folder / "deck.sp").write_text((CASES / f"{name}.sp").read_text())
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
        found[name] = (result.stdout, result.returncode)
    return found


# parse_log

def test_clean_log(logs):
    log, code = logs["rc_figures"]
    figures = parse_log(case_deck("rc_figures"), log, code)

    assert set(figures) == set(FIGURES)
    # 1 ns rc: ln 2 from the ramp's middle, ln 4 from 20 to 80 percent
    assert figures["rc_delay"] == pytest.approx(0.693e-9, rel=0.01)
    assert figures["rc_slew"] == pytest.approx(1.386e-9, rel=0.01)


def test_nonzero_exit(logs):
    log, _ = logs["rc_figures"]
    with pytest.raises(RunError, match="exited 1"):
        parse_log(case_deck("rc_figures"), log, 1)


def test_error_line(logs):
    log, code = logs["nokit_model"]
    assert code != 0
    deck = case_deck("nokit_model", ["rc_delay"])

    # the error line alone is fatal, whatever the exit code
    with pytest.raises(RunError, match="ngspice error: .*nokit_nfet"):
        parse_log(deck, log, 0)
    with pytest.raises(RunError, match="exited"):
        parse_log(deck, log, code)


def test_listed_measure_failure(logs):
    log, code = logs["rc_no_crossing"]
    assert "Error: measure  m_delay  trig(TARG) : out of interval" in log

    figures = parse_log(case_deck("rc_no_crossing", ["rc_slew"], ["m_delay"]), log, code)
    assert set(figures) == {"rc_slew"}
    with pytest.raises(RunError, match="m_delay"):
        parse_log(case_deck("rc_no_crossing", ["rc_slew"], ["m_slew"]), log, code)
    with pytest.raises(RunError, match="m_delay"):
        parse_log(case_deck("rc_no_crossing", ["rc_slew"]), log, code)


def test_listed_measure_without_vector(logs):
    # a listed measure may miss its crossing, but a node name typo is a broken deck
    log, code = logs["rc_no_vector"]
    assert "no such vector" in log

    with pytest.raises(RunError, match="nokit"):
        parse_log(case_deck("rc_no_vector", ["rc_slew"], ["m_delay"]), log, code)


def test_missing_figure(logs):
    log, code = logs["rc_figures"]
    with pytest.raises(RunError, match="figures not printed: rc_jitter"):
        parse_log(case_deck("rc_figures", [*FIGURES, "rc_jitter"]), log, code)


def test_unexpected_figure(logs):
    log, code = logs["rc_figures"]
    with pytest.raises(RunError, match="unexpected figure rc_slew"):
        parse_log(case_deck("rc_figures", ["rc_delay"]), log, code)


def test_figure_printed_twice(logs):
    log, code = logs["rc_figures"]
    line = next(line for line in log.splitlines() if line.startswith("rc_delay = "))

    with pytest.raises(RunError, match="rc_delay printed twice"):
        parse_log(case_deck("rc_figures"), log + line + "\n", code)


def test_garbled_figure(logs):
    log, code = logs["rc_figures"]
    line = next(line for line in log.splitlines() if line.startswith("rc_delay = "))
    garbled = log.replace(line, "rc_delay = 1.2.3e-10")

    with pytest.raises(RunError, match="1 figures not printed: rc_delay$"):
        parse_log(case_deck("rc_figures"), garbled, code)


def test_pwl_going_back(logs):
    log, code = logs["rc_pwl_back"]
    assert code == 0
    with pytest.raises(RunError, match="PWL warning: .*non-increasing PWL time points"):
        parse_log(case_deck("rc_pwl_back"), log, code)


# run and cache

@pytest.fixture
def counted(monkeypatch) -> list[list[str]]:
    """Every ngspice batch run started through subprocess.run."""
    calls = []
    real = subprocess.run

    def counting(args, *rest, **options):
        if "-b" in args:
            calls.append(list(args))
        return real(args, *rest, **options)

    monkeypatch.setattr(ngspice.subprocess, "run", counting)
    return calls


def test_passing_run_is_cached(tmp_path, counted):
    deck = case_deck("rc_figures")
    first = ngspice.run(deck, tmp_path)
    folder = tmp_path / deck_hash(deck)

    assert json.loads((folder / "figures.json").read_text()) == first
    assert (folder / "deck.sp").read_text() == deck.text
    assert "rc_delay = " in (folder / "ngspice.log").read_text()
    assert ngspice.run(deck, tmp_path) == first
    assert len(counted) == 1


def test_failing_run_is_not_cached(tmp_path, counted):
    deck = case_deck("rc_pwl_back")
    key = deck_hash(deck)

    for attempt in (1, 2):
        with pytest.raises(RunError, match="PWL warning"):
            ngspice.run(deck, tmp_path)
        assert len(counted) == attempt
        assert not (tmp_path / key).exists()
        assert not (tmp_path / f"{key}.tmp" / "figures.json").exists()
        assert (tmp_path / f"{key}.tmp" / "ngspice.log").is_file()


def test_missing_figure_is_not_cached(tmp_path, counted):
    deck = case_deck("rc_figures", [*FIGURES, "rc_jitter"])
    with pytest.raises(RunError, match="rc_jitter"):
        ngspice.run(deck, tmp_path)
    with pytest.raises(RunError, match="rc_jitter"):
        ngspice.run(deck, tmp_path)

    assert len(counted) == 2
    assert not (tmp_path / deck_hash(deck)).exists()


# hash

@pytest.fixture
def home(tmp_path, monkeypatch) -> Path:
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    monkeypatch.setattr(ngspice, "ngspice_version", lambda: "ngspice-45")
    return folder


def netlist_deck(tmp_path: Path, text: str = "* rc\n.end\n", model_files: str = "tt 1 2\n") -> Deck:
    netlist = tmp_path / "cell.sp"
    if not netlist.exists():
        netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    return Deck("rc", text, ["rc_delay"], includes=[netlist], model_files=model_files)


def test_hash_equal_for_equal_inputs(tmp_path, home):
    assert deck_hash(netlist_deck(tmp_path)) == deck_hash(netlist_deck(tmp_path))


def test_hash_follows_deck_text(tmp_path, home):
    assert (deck_hash(netlist_deck(tmp_path))
            != deck_hash(netlist_deck(tmp_path, text="* rc\n.temp 25\n.end\n")))


def test_hash_follows_netlist(tmp_path, home):
    before = deck_hash(netlist_deck(tmp_path))
    (tmp_path / "cell.sp").write_text(".subckt cell a b\nr1 a b 2k\n.ends\n")
    assert deck_hash(netlist_deck(tmp_path)) != before


def test_hash_equal_in_a_copy_of_the_project(tmp_path, home, monkeypatch):
    keys = []
    for copy in ("project", "copy"):
        root = tmp_path / copy
        netlist = root / "build" / "netlists" / "cell.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
        monkeypatch.setattr(ngspice, "PROJECT", root)
        keys.append(deck_hash(Deck("rc", f"* rc\n.include {netlist}\n.end\n", ["rc_delay"],
                                   includes=[netlist], model_files="tt 1 2\n")))
    assert keys[0] == keys[1]

    # the same folders outside the project keep their own paths in the key
    monkeypatch.setattr(ngspice, "PROJECT", tmp_path / "elsewhere")
    outside = [deck_hash(Deck("rc", f"* rc\n.include {netlist}\n.end\n", ["rc_delay"],
                              includes=[netlist], model_files="tt 1 2\n"))
               for netlist in (tmp_path / copy / "build/netlists/cell.sp"
                               for copy in ("project", "copy"))]
    assert outside[0] != outside[1]


def test_hash_follows_model_files(tmp_path, home):
    assert (deck_hash(netlist_deck(tmp_path))
            != deck_hash(netlist_deck(tmp_path, model_files="tt 1 3\n")))


def test_hash_follows_spiceinit(tmp_path, home):
    without = deck_hash(netlist_deck(tmp_path))
    (home / ".spiceinit").write_text("set ngbehavior=hs\n")
    with_one = deck_hash(netlist_deck(tmp_path))
    (home / ".spiceinit").write_text("set ngbehavior=ps\n")
    with_other = deck_hash(netlist_deck(tmp_path))

    assert len({without, with_one, with_other}) == 3


def test_hash_follows_ngspice_version(tmp_path, home, monkeypatch):
    before = deck_hash(netlist_deck(tmp_path))
    monkeypatch.setattr(ngspice, "ngspice_version", lambda: "ngspice-46")
    assert deck_hash(netlist_deck(tmp_path)) != before


def test_hash_follows_seed(tmp_path, home):
    # a Monte Carlo sample's seed lives in its deck text
    text = "* sample\n.option seed={seed}\n.end\n"
    first = netlist_deck(tmp_path, text=text.format(seed=1000))
    second = netlist_deck(tmp_path, text=text.format(seed=1001))

    assert deck_hash(first) != deck_hash(second)
    assert deck_hash(first) == deck_hash(netlist_deck(tmp_path, text=text.format(seed=1000)))


# a failing deck among others

def test_run_all_keeps_going_when_asked(tmp_path):
    decks = [case_deck("rc_figures"), case_deck("rc_pwl_back"), case_deck("nokit_model")]
    failed = {}
    results = ngspice.run_all(decks, jobs=2, root=tmp_path / "runs", failed=failed)
    assert set(results[0]) == set(FIGURES)
    assert results[1] is None and results[2] is None
    assert sorted(failed) == [1, 2]
    assert "PWL warning" in failed[1] and "rc_pwl_back" in failed[1]
    assert "nokit" in failed[2]

    # without the dictionary the first failure stops the run
    with pytest.raises(RunError):
        ngspice.run_all(decks, jobs=2, root=tmp_path / "strict")


# aborted transients

# rc_abort's runaway source stops every transient at this time, at this step and at three
# quarters of it
ABORT = 3e-9
RUNAWAY_STEP = 2e-12

# rc_stop_abort's stop, at which ngspice 45 aborts its transient at the 5 ps step of the
# build that met finding 58
STOP = 2.70078e-9
ABORTING_STEP = 5e-12


def run_case(folder: Path, name: str, body: list[str]) -> tuple[str, int]:
    text = Template((CASES / f"{name}.sp").read_text()).substitute(body="\n".join(body))
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
    return result.stdout, result.returncode


def search_transient(name: str, reading: float, after: float = constraints.STOP_AFTER) -> Deck:
    """One search transient that reads Q at the time given."""
    block = decks.template("run.ctl").substitute(
        alters="", settled=number(reading), window="", after=number(after),
        step=number(ABORTING_STEP),
        retry=number(ABORTING_STEP * decks.RETRY_SHARE), output="q", compare="gt",
        level="0.9", measures="", verdict="")
    body = ["let lead = 0", block.rstrip(), "let rc_stored = stored", "print rc_stored"]
    text = Template((CASES / f"{name}.sp").read_text()).substitute(body="\n".join(body))
    return Deck(f"{name} read at {reading:g}", text, ["rc_stored"])


def delay_transient(reading: float, stop: float) -> Deck:
    """One nominal-deck transient whose last measure reads at the time given."""
    measures = [f"meas tran m_end find v(q) at={number(reading)}", "let rc_end = m_end",
                "print rc_end"]
    block = decks.template("point.ctl").substitute(
        label="rc", load="1e-12", alters="", stop=number(stop), read=number(reading),
        step=number(RUNAWAY_STEP), retry=number(RUNAWAY_STEP * decks.RETRY_SHARE),
        measures="\n".join(measures))
    text = Template((CASES / "rc_abort.sp").read_text()).substitute(body=block.rstrip())
    return Deck(f"rc_abort point read at {reading:g}", text, ["rc_end"])


def test_abort_exit_status(tmp_path):
    """ngspice's status after an aborted transient, on which the templates rely."""
    aborted = f"tran 1p {number(STOP)} 0 {number(ABORTING_STEP)}"
    clean = f"tran 1p {number(STOP)} 0 {number(ABORTING_STEP * decks.RETRY_SHARE)}"

    # finding 58, every figure printed and exit 1 because the last transient aborted
    log, code = run_case(tmp_path, "rc_stop_abort", [aborted, "echo status $sim_status",
                                                     "let rc_end = v(q)[length(time) - 1]",
                                                     "print rc_end"])
    assert code == 1
    assert f"Timestep too small; time = {STOP:g}" in log
    assert "status 1" in log and "rc_end = " in log

    # a later transient that runs clean leaves exit 0 and no error line behind
    log, code = run_case(tmp_path, "rc_stop_abort", [aborted, clean, "echo status $sim_status"])
    assert code == 0
    assert "simulation(s) aborted" in log and "status 0" in log
    assert not ngspice.ERROR.search(log)

    # and so does clearing the status
    log, code = run_case(tmp_path, "rc_stop_abort", [aborted, "set sim_status = 0"])
    assert code == 0


def test_unanswered_abort(tmp_path):
    log, code = run_case(tmp_path, "rc_stop_abort", [
        f"tran 1p {number(STOP)} 0 {number(ABORTING_STEP)}",
        f"tran 1p {number(STOP)} 0 {number(ABORTING_STEP * decks.RETRY_SHARE)}",
        "let rc_end = v(q)[length(time) - 1]", "print rc_end"])
    assert code == 0
    with pytest.raises(RunError, match="aborted 1 transients and the deck answered 0"):
        parse_log(Deck("rc_stop_abort", "", ["rc_end"]), log, code)


def test_answer_without_abort(logs):
    log, code = logs["rc_figures"]
    answer = "uvtau: transient aborted at 6E-09 after its reading at 5.99E-09\n"
    with pytest.raises(RunError, match="aborted 0 transients and the deck answered 1"):
        parse_log(case_deck("rc_figures"), log + answer, code)


def test_abort_at_stop_after_reading(tmp_path):
    # finding 58: the abort comes at the stop, 10 ps after Q was read
    deck = search_transient("rc_stop_abort", STOP - constraints.STOP_AFTER)
    figures = ngspice.run(deck, tmp_path)
    log = (tmp_path / deck_hash(deck) / "ngspice.log").read_text()

    assert figures == {"rc_stored": 0.0}
    assert log.count("simulation(s) aborted") == 1
    assert f"uvtau: transient aborted at {STOP:G} after its reading" in log
    assert "rerun at" not in log


def test_reading_at_stop(tmp_path):
    # even a clean transient ends a rounding error short of its stop, so Q is read before it
    deck = search_transient("rc_stop_abort", STOP, after=0)
    with pytest.raises(RunError, match="before its reading"):
        ngspice.run(deck, tmp_path)

    log = (tmp_path / f"{deck_hash(deck)}.tmp" / "ngspice.log").read_text()
    assert log.count("simulation(s) aborted") == 1
    assert "rerun at" in log


@pytest.mark.parametrize("template", ["run", "point"])
def test_abort_just_after_reading(tmp_path, template):
    reading = ABORT - 1e-12
    if template == "run":
        deck = search_transient("rc_abort", reading)
    else:
        deck = delay_transient(reading, ABORT + 10e-12)
    figures = ngspice.run(deck, tmp_path)
    log = (tmp_path / deck_hash(deck) / "ngspice.log").read_text()

    assert list(figures) == deck.expect
    assert log.count("simulation(s) aborted") == 1
    assert "after its reading at 2.999E-09" in log
    assert "rerun at" not in log


@pytest.mark.parametrize("template", ["run", "point"])
def test_abort_just_before_reading(tmp_path, template):
    reading = ABORT + 1e-12
    if template == "run":
        deck = search_transient("rc_abort", reading)
    else:
        deck = delay_transient(reading, ABORT + 10e-12)
    with pytest.raises(RunError, match="uvtau: error: transient stopped at 3E-09 before its "
                                       "reading at 3.001E-09"):
        ngspice.run(deck, tmp_path)

    log = (tmp_path / f"{deck_hash(deck)}.tmp" / "ngspice.log").read_text()
    assert log.count("simulation(s) aborted") == 2
    assert "rerun at" in log
    assert not (tmp_path / deck_hash(deck)).exists()
