import fnmatch
import re
from pathlib import Path

from .characterise import VIEWS
from .liberty import CONSTRAINT_TYPES, PULSE_TYPES

ROW = re.compile(r"(?P<key>\S+)\s+(?P<reason>\S.*)")
NAME = re.compile(r"[A-Za-z0-9_*-]+")
CHECK = re.compile(r"[a-z_]+")
WORD = re.compile(r"\w+")
CELL = re.compile(r"[a-z0-9_]+__[a-z0-9_]+")
PAIRS = ("master", "slave", "latch")


class PendingError(ValueError):
    pass


def item_error(name: str, check: str, item: str) -> str | None:
    """What is wrong with a key's item, or None.

    A constraint left out is CELL/TIMING_TYPE/VIEW, a storage pair that misses a tau check
    CELL/PAIR/VIEW, and a cell or corner that signoff's
    liberty check misses is CELL/CORNER/present or CORNER/present, so a reason run into
    the key leaves an item that none of these accepts.
    """
    parts = item.split("/")
    if name == "uvtau" and check == "tau" and len(parts) > 1:
        if (len(parts) != 3 or not CELL.fullmatch(parts[0]) or parts[1] not in PAIRS
                or parts[2] not in VIEWS):
            return (f"{item} is not CELL/PAIR/VIEW with a pair of {', '.join(PAIRS)} and a "
                    f"view of {', '.join(VIEWS)}")
        return None
    if name == "uvtau" and check == "constraint":
        if (len(parts) != 3 or not CELL.fullmatch(parts[0])
                or parts[1] not in CONSTRAINT_TYPES + PULSE_TYPES or parts[2] not in VIEWS):
            return (f"{item} is not CELL/TIMING_TYPE/VIEW with a constraint timing type and "
                    f"a view of {', '.join(VIEWS)}")
        return None
    if name != "uvtau" and check == "liberty":
        if (len(parts) not in (2, 3) or parts[-1] != "present"
                or not all(WORD.fullmatch(part) for part in parts[:-1])):
            return f"{item} is not CELL/CORNER/present or CORNER/present"
        return None
    if name == "uvtau":
        return None if WORD.fullmatch(item) else f"{item} is not one word"
    if not re.fullmatch(r"[\w*./-]+", item):
        return f"{item} holds a character that no item holds"
    return None


def known_name(name: str, configurations: set[str]) -> bool:
    """A signoff key's NAME: a configuration, one of its variants, or a pattern of them."""
    base = name.split("-", 1)[0]
    return any(fnmatch.fnmatchcase(configuration, base) for configuration in configurations)


def read_pending(path: Path, configurations: set[str]) -> list[tuple[str, str]]:
    """Every row of a pending list as its key and reason.

    A key is signoff's NAME:CHECK:ITEM, NAME being one of the signoff configurations, or
    the project's own uvtau:PART:ITEM. A row that is not a key, white space and a reason
    is an error that names its line.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot read ({error})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{number}"
        row = ROW.fullmatch(line)
        if row is None:
            raise PendingError(f"{where}: not a key, white space and a reason: {line!r}")
        key, reason = row["key"], row["reason"].rstrip()
        fields = key.split(":")
        if len(fields) != 3 or not all(fields):
            raise PendingError(f"{where}: key {key} is not NAME:CHECK:ITEM")
        name, check, item = fields
        if not NAME.fullmatch(name) or not CHECK.fullmatch(check):
            raise PendingError(f"{where}: key {key} is not NAME:CHECK:ITEM")
        if name != "uvtau" and not known_name(name, configurations):
            raise PendingError(f"{where}: {name} is neither uvtau nor a signoff "
                               f"configuration ({', '.join(sorted(configurations))})")
        wrong = item_error(name, check, item)
        if wrong:
            raise PendingError(f"{where}: {wrong}")
        rows.append((key, reason))
    return rows
