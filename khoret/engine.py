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
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_folder():
    return specfile.kits_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corners(limits_path):
    """The corners of a limits file, by name."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{limits_path}: can't read the corners: {error}") from None
    found = {entry["name"]: entry for entry in data.get("corner", [])}
    if not found:
        raise SimulationError(f"{limits_path}: no [[corner]] entries")
    return found


def deck(body, corner, includes):
    """A bench body with the corner's models, temperature and parameters."""
    lines = body.splitlines()
    if not lines:
        raise SimulationError("empty deck")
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


def parse(output):
    """name = value lines of an ngspice run; anything not finite fails."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise SimulationError(f"{match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def run(text, folder=None):
    """Runs one deck in batch mode in its own folder and returns its figures."""
    folder = Path(folder or tempfile.mkdtemp(prefix="khoret-"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(specfile.kits_root()), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}: exit {result.returncode}; {'; '.join(errors[:3])}")
    return parse(output)


def run_bench(bench, corner, includes, folder=None):
    return run(deck(Path(bench).read_text(), corner, includes), folder)
