# ---------------------------------------------------------------------------
# engine.py: ngspice runs of benches at the locked corners
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

from . import spec as specfile

LIBRARIES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerRES.lib", "res_{res}"),
             ("cornerCAP.lib", "cap_{cap}"), ("cornerHBT.lib", "hbt_{hbt}"))
CORNER_KEYS = ("name", "process", "res", "cap", "hbt", "vdd", "temp")

# Any line that starts with a name and an equals sign is taken as a figure,
# so that an empty or garbled value fails instead of dropping out.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")

# The resource report that closes a batch run with an analysis card holds one
# line of that form, which is no figure.
REPORT = re.compile(r"^\s*Stack\s*=\s*\d+\s*bytes\.\s*$")

# ngspice carries on with exit code 0 past an instance line it can't read and
# past a control command it doesn't know, so those messages fail a run too.
FAILURE = re.compile(r"^\s*error|is not a valid .* line, ignored|no such command available", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def kit_folder():
    try:
        root = specfile.kits_root()
    except ValueError as error:
        raise SimulationError(f"can't find the kit: {error}") from None
    return root / "ihp-sg13g2" / "libs.tech" / "ngspice"


# ---------------------------------------------------------------------------
# Corners and decks
# ---------------------------------------------------------------------------
def corners(limits_path):
    """The corners of a limits file, by name."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{limits_path}: can't read the corners: {error}") from None
    entries = data.get("corner", [])
    if not entries:
        raise SimulationError(f"{limits_path}: no [[corner]] entries")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SimulationError(f"{limits_path}: corner must be an array of tables")

    found = {}
    for index, entry in enumerate(entries):
        missing = [key for key in CORNER_KEYS if key not in entry]
        if missing:
            raise SimulationError(f"{limits_path}: corner {index + 1} has no {', '.join(missing)}")
        if entry["name"] in found:
            raise SimulationError(f"{limits_path}: corner {entry['name']} is given twice")
        found[entry["name"]] = entry
    return found


def deck(body, corner, includes):
    """A bench body with the corner's models, temperature and parameters."""
    lines = body.splitlines()
    if not any(line.strip() for line in lines[1:]):
        raise SimulationError("empty deck, with no line after its title")
    header = [f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C"]
    models = kit_folder() / "models"
    for library, section in LIBRARIES:
        header.append(f".lib {models / library} {section.format(**corner)}")
    header.append(f".temp {corner['temp']}")
    header.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        header.append(f".param {name}={value}")
    header += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(header + lines[1:]) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def parse(output, names=()):
    """The name = value lines of an ngspice run. A garbled, repeated, missing
    or non-finite figure fails."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or REPORT.match(line):
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {text} is not finite")
        if name in figures:
            raise SimulationError(f"{name} is printed twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not printed")
    return figures


def failures(output):
    """Error lines of an ngspice run. ngspice prints the line and the reason
    of an "Error on line" below it, so those two lines are joined to it."""
    lines = output.splitlines()
    found = []
    for index, line in enumerate(lines):
        if FAILURE.search(line):
            following = lines[index + 1:index + 3] if line.rstrip().endswith(":") else []
            found.append(" ".join(part.strip() for part in [line, *following]))
    return found


def run(text, folder=None, names=()):
    """Runs one deck in batch mode in its own folder and returns its figures,
    which must include names."""
    if not text.strip():
        raise SimulationError("empty deck")
    kit = kit_folder()
    folder = Path(folder or tempfile.mkdtemp(prefix="khoret-"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    except OSError as error:
        raise SimulationError(f"can't find the kit: {error}") from None
    (folder / "run.sp").write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parents[2]), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except OSError as error:
        raise SimulationError(f"can't start ngspice: {error}") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)

    reasons = [f"exit code {result.returncode}"] if result.returncode != 0 else []
    reasons += failures(output)[:3]
    if reasons:
        raise SimulationError(f"ngspice failed in {folder}: {'; '.join(reasons)}")
    return parse(output, names)


def run_bench(bench, corner, includes, folder=None, names=()):
    try:
        body = Path(bench).read_text()
    except OSError as error:
        raise SimulationError(f"can't read the bench: {error}") from None
    return run(deck(body, corner, includes), folder, names)
