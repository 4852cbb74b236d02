import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from joblib import Parallel, delayed

FIGURE = re.compile(r"^([A-Za-z]\w*) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
# only a missing crossing may pass, never a missing vector or a bad expression
FAILED_MEASURE = re.compile(r"measure\s+(\w+)\s.*:\s*out of interval\s*$", re.IGNORECASE)
PWL_WARNING = re.compile(r"pwl.*(increas|monoton)|(increas|monoton).*pwl", re.IGNORECASE)
TRANSIENT_START = "Initial Transient Solution"

# An aborted transient sets ngspice's exit status only if no analysis follows it, so the
# deck must answer every abort with a rerun or a reading made before it.
ABORTED = re.compile(r"simulation\(s\) aborted")
ANSWERED = re.compile(r"^uvtau: transient (stopped|aborted) at ")

# the deck's own diagnosis, ahead of the errors that follow from it
DECK_ERROR = re.compile(r"^uvtau: error: .*$", re.MULTILINE)


class RunError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    expect: list[str]
    may_fail: list[str] = field(default_factory=list)
    includes: list[Path] = field(default_factory=list)
    model_files: str = ""
    # the point of a row that each figure belongs to, for messages
    points: dict[str, str] = field(default_factory=dict)


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise RunError("ngspice -v failed; is ngspice on PATH?")
    return result.stdout


def spiceinit_text() -> str:
    home = os.environ.get("HOME")
    if not home:
        return ""
    path = Path(home) / ".spiceinit"
    return path.read_text() if path.is_file() else ""


# the folder that holds the package and its build/
PROJECT = Path(__file__).resolve().parent.parent


def located(text: str) -> str:
    """Text with the project's own folder named as such.

    signoff plants a fault in a copy of the project, whose decks include the copy's files by
    its own absolute path; keyed so, a deck the fault leaves alone finds its result in the
    copied cache.
    """
    return text.replace(f"{PROJECT}{os.sep}", f"$PROJECT{os.sep}")


def deck_hash(deck: Deck) -> str:
    digest = hashlib.sha256()
    digest.update(located(deck.text).encode())
    for path in deck.includes:
        digest.update(located(str(path)).encode())
        digest.update(Path(path).read_bytes())
    digest.update(deck.model_files.encode())
    digest.update(spiceinit_text().encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def parse_log(deck: Deck, log: str, returncode: int) -> dict[str, float]:
    """Figures printed by a deck, or RunError for anything that is not a clean run."""
    diagnosis = DECK_ERROR.search(log)
    if diagnosis:
        raise RunError(f"{deck.name}: {diagnosis.group(0).strip()}")
    if returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited {returncode}")

    figures: dict[str, float] = {}
    aborted = answered = 0
    for line in log.splitlines():
        line = line.strip()
        aborted += bool(ABORTED.search(line))
        answered += bool(ANSWERED.match(line))
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name not in deck.expect:
                raise RunError(f"{deck.name}: unexpected figure {name}")
            if name in figures:
                raise RunError(f"{deck.name}: figure {name} printed twice")
            figures[name] = float(value)
            continue

        if PWL_WARNING.search(line):
            raise RunError(f"{deck.name}: PWL warning: {line}")

        if ERROR.search(line):
            measure = FAILED_MEASURE.search(line)
            if measure and measure.group(1) in deck.may_fail:
                continue
            raise RunError(f"{deck.name}: ngspice error: {line}")

    if aborted != answered:
        raise RunError(f"{deck.name}: ngspice aborted {aborted} transients and the deck answered "
                       f"{answered}")

    missing = [name for name in deck.expect if name not in figures]
    if missing:
        shown = ", ".join(name + (f" ({deck.points[name]})" if name in deck.points else "")
                          for name in missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise RunError(f"{deck.name}: {len(missing)} figures not printed: {shown}")
    return figures


def run(deck: Deck, root: Path = Path("build/runs")) -> dict[str, float]:
    key = deck_hash(deck)
    folder = Path(root) / key
    cached = folder / "figures.json"
    if cached.is_file():
        return json.loads(cached.read_text())

    # a half-written folder from an interrupted run is started afresh
    if folder.exists():
        shutil.rmtree(folder)
    work = folder.with_name(key + ".tmp")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "deck.sp").write_text(deck.text)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(work / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    text = (work / "ngspice.log").read_text(errors="replace")
    try:
        figures = parse_log(deck, text, result.returncode)
    except RunError as error:
        raise RunError(f"{error} (deck and log in {work})") from None

    (work / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
    work.rename(folder)
    return figures


def run_all(decks: list[Deck], jobs: int | None = None, root: Path = Path("build/runs"),
            failed: dict[int, str] | None = None) -> list[dict[str, float] | None]:
    """The figures of every deck, in order.

    A deck that does not run cleanly raises RunError, unless failed is given: then its
    message is kept there under the deck's index, its result is None, and the other decks
    run on, for the caller to leave out what the deck measured.
    """
    jobs = jobs or len(os.sched_getaffinity(0))
    start = time.monotonic()
    total = len(decks)
    results: dict[int, dict[str, float] | None] = {}
    outputs = Parallel(n_jobs=min(jobs, max(total, 1)), return_as="generator_unordered")(
        delayed(_timed_run)(index, deck, root, failed is not None)
        for index, deck in enumerate(decks))
    for count, (index, seconds, figures, error) in enumerate(outputs, start=1):
        state = f"FAILED: {error}" if error else f"{seconds:.1f} s"
        print(f"[{count}/{total}] {decks[index].name} {state} "
              f"(elapsed {time.monotonic() - start:.0f} s)", file=sys.stderr, flush=True)
        if error:
            failed[index] = error
        results[index] = figures
    return [results[index] for index in range(total)]


def _timed_run(index: int, deck: Deck, root: Path, keep_going: bool = False):
    start = time.monotonic()
    try:
        figures = run(deck, root)
    except RunError as error:
        if not keep_going:
            raise
        return index, time.monotonic() - start, None, str(error)
    return index, time.monotonic() - start, figures, None


def cached(decks: list[Deck], root: Path = Path("build/runs")) -> int:
    """How many of the decks already have their figures in the cache."""
    return sum((Path(root) / deck_hash(deck) / "figures.json").is_file() for deck in decks)


def transients(decks: list[Deck], root: Path = Path("build/runs")) -> int:
    """Transients started in the decks' cached logs, a retry at a smaller step included.

    ngspice prints its initial transient solution once at the start of every transient,
    whether it then finishes or not.
    """
    count = 0
    for deck in decks:
        log = Path(root) / deck_hash(deck) / "ngspice.log"
        if not log.is_file():
            raise RunError(f"{deck.name}: no ngspice log at {log} to count its transients")
        found = log.read_text(errors="replace").count(TRANSIENT_START)
        if not found:
            raise RunError(f"{deck.name}: {log} shows no transient")
        count += found
    return count
