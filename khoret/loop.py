# ---------------------------------------------------------------------------
# loop.py: stability of the stack-current loop over corners
# ---------------------------------------------------------------------------
import argparse
import math
import sys
import tempfile
from pathlib import Path

from . import engine

LIMITS  = Path("signoff/lna24.limits.toml")
BENCH   = Path("build/benches/loop.sp")
CELLS   = Path("build/cells/lna24.spice")
MODEL   = Path("build/models/transformer.spice")
TEMPS   = (-40, 27, 125)
FIGURES = ("pm_deg", "fu_mhz", "t0_db")

# The design's own targets for the loop, not rows of the specification
LEAST_PHASE_MARGIN_DEG = 45.0
LEAST_LOOP_GAIN_DB     = 30.0


class LoopError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def points(corners, temps=TEMPS):
    """(corner, temperature) pairs, each corner at each temperature."""
    return [(name, temp) for name in corners for temp in temps]


def run(limits=LIMITS, bench=BENCH, cells=CELLS, model=MODEL, temps=TEMPS, folder=None):
    """{(corner, temp): {pm_deg, fu_mhz, t0_db}} of the loop bench on the schematic."""
    corners = engine.corners(limits)
    folder = Path(folder or tempfile.mkdtemp(prefix="khoret-loop-"))
    results = {}
    for name, temp in points(corners, temps):
        corner = dict(corners[name], temp=temp)
        found = engine.run_bench(bench, corner, [model, cells], folder / f"{name}_{temp}", names=FIGURES)
        results[name, temp] = {figure: found[figure] for figure in FIGURES}
    return results


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------
def least(results, figure):
    """The least value of a figure and the point that gives it."""
    if not results:
        raise LoopError("no loop results")
    for point, figures in results.items():
        value = figures.get(figure)
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"{figure} at {point[0]} and {point[1]} C is {value!r}, not a finite number")
    point = min(results, key=lambda key: results[key][figure])
    return results[point][figure], point


def misses(results, phase_margin=LEAST_PHASE_MARGIN_DEG, loop_gain=LEAST_LOOP_GAIN_DB):
    """A line for each point whose phase margin or low-frequency loop gain is short."""
    least(results, "pm_deg")
    least(results, "t0_db")
    found = []
    for (name, temp), figures in results.items():
        if figures["pm_deg"] < phase_margin:
            found.append(f"{name} {temp} C: phase margin {figures['pm_deg']:.1f} degrees (at least {phase_margin:g})")
        if figures["t0_db"] < loop_gain:
            found.append(f"{name} {temp} C: loop gain {figures['t0_db']:.1f} dB (at least {loop_gain:g})")
    return found


def table(results):
    lines = ["| Corner | Temperature (C) | Phase margin (deg) | Unity gain (MHz) | Loop gain (dB) |",
             "|---|---|---|---|---|"]
    for (name, temp), figures in results.items():
        lines.append(f"| {name} | {temp} | {figures['pm_deg']:.1f} | {figures['fu_mhz']:.2f} | {figures['t0_db']:.1f} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m khoret.loop", description="stack-current loop margins")
    parser.add_argument("--out", default="build/loop", help="folder for the runs")
    arguments = parser.parse_args(argv)
    try:
        results = run(folder=arguments.out)
        found = misses(results)
    except (engine.SimulationError, LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(table(results))
    pm, (name, temp) = least(results, "pm_deg")
    print(f"\nleast phase margin {pm:.1f} degrees at {name} and {temp} C")
    for line in found:
        print(f"miss: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
