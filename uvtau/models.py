import os
import re
from dataclasses import dataclass
from pathlib import Path

# every fet model that the hd and hdll flip-flops and latches instantiate
DEVICES = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
)

# the special fets live in the kit's discrete corner files
SPECIAL_DEVICES = tuple(name for name in DEVICES if "__special_" in name)

CONTINUOUS_MODELS = ("models_global.spice", "models_fet.spice")

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class SourceFile:
    path: Path
    size: int
    mtime_ns: int

    @classmethod
    def stat(cls, path: Path) -> "SourceFile":
        status = path.stat()
        return cls(path, status.st_size, status.st_mtime_ns)


@dataclass(frozen=True)
class ModelInclude:
    path: Path
    section: str
    text: str
    files: list[SourceFile]

    def hash_text(self) -> str:
        lines = [self.text.rstrip("\n")]
        lines += [f"{file.path} {file.size} {file.mtime_ns}" for file in self.files]
        return "\n".join(lines) + "\n"


def statements(text: str) -> list[list[str]]:
    """Logical lines of a SPICE file, with '+' continuations joined."""
    joined: list[list[str]] = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1].append(line)
        else:
            joined.append([line])
    return joined


def keyword(statement: list[str]) -> str:
    return statement[0].split()[0].lower()


def include_target(statement: list[str], base: Path) -> Path:
    fields = statement[0].split(None, 1)
    if len(fields) != 2:
        raise ValueError(f"include without a file: {statement[0].strip()}")
    name = fields[1].strip().strip("\"'")
    return (base / name).resolve(strict=True)


def section_statements(combined_lib: Path, section: str) -> list[list[str]]:
    inside = False
    found: list[list[str]] = []
    names: list[str] = []
    for statement in statements(combined_lib.read_text()):
        fields = statement[0].split()
        word = fields[0].lower()
        if word == ".lib" and not inside:
            if len(fields) != 2:
                continue
            names.append(fields[1])
            inside = fields[1].lower() == section.lower()
            continue
        if word == ".endl":
            if inside:
                return found
            continue
        if inside:
            found.append(statement)
    if inside:
        raise ValueError(f"section {section} of {combined_lib} has no .endl")
    raise ValueError(
        f"no section {section} in {combined_lib} (sections: {' '.join(names)})"
    )


def special_files(corner_file: Path) -> list[Path]:
    kept = []
    for statement in statements(corner_file.read_text()):
        if keyword(statement) not in (".include", ".inc"):
            continue
        target = include_target(statement, corner_file.parent)
        if target.name.startswith(tuple(f"{name}__" for name in SPECIAL_DEVICES)):
            kept.append(target)
    return kept


def read_recursively(path: Path, seen: dict[Path, SourceFile]) -> None:
    if path in seen:
        return
    seen[path] = SourceFile.stat(path)
    for statement in statements(path.read_text(errors="replace")):
        word = keyword(statement)
        if word in (".include", ".inc"):
            read_recursively(include_target(statement, path.parent), seen)
        elif word == ".lib":
            raise ValueError(f"{path} calls a library section, which is not followed")


def write_model_include(combined_lib: Path, section: str, out: Path) -> ModelInclude:
    combined_lib = Path(combined_lib).resolve(strict=True)
    base = combined_lib.parent
    params: list[str] = []
    includes: list[Path] = []

    # keep parameters, continuous fets and the corner's special fets
    for statement in section_statements(combined_lib, section):
        word = keyword(statement)
        if word == ".param":
            params += [line.strip() for line in statement]
        elif word in (".include", ".inc"):
            target = include_target(statement, base)
            if target.parent.name == "continuous" and (
                target.name.startswith("parameters_")
                or target.name in CONTINUOUS_MODELS
            ):
                includes.append(target)
            elif target.parent.name == "corners":
                includes += special_files(target)
        elif word == ".lib":
            raise ValueError(f"section {section} calls another library section")
        else:
            raise ValueError(
                f"unexpected statement in section {section}: {statement[0].strip()}"
            )

    # dropping a file must never drop a device the cells use
    seen: dict[Path, SourceFile] = {}
    for path in includes:
        read_recursively(path, seen)
    defined = set()
    for path in seen:
        defined.update(
            name.lower() for name in SUBCKT.findall(path.read_text(errors="replace"))
        )
    missing = [name for name in DEVICES if name not in defined]
    if missing:
        raise ValueError(
            f"section {section} of {combined_lib} defines no {' '.join(missing)}"
        )

    lines = [f"* {section} fet models from {combined_lib}"]
    lines += params
    lines += [f'.include "{path}"' for path in includes]
    text = "\n".join(lines) + "\n"

    # replace atomically because running decks may read the old file
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, out)
    return ModelInclude(out.resolve(), section, text, list(seen.values()))
