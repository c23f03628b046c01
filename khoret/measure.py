# ---------------------------------------------------------------------------
# measure.py: post scripts of the transient benches
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

# The ton bench takes its step from the trapezoidal rule's frequency warping.
# A fixed step h maps a simulated tone at f to the circuit's response at
# tan(pi f h)/(pi h), so with h = tan(pi/N)/(pi fcenter) a tone with N steps
# a period sees the circuit exactly as the .ac analysis does at fcenter, even
# at 12 steps a period. The edge and the stop time are whole periods.
TON = {
    "samples_per_period": 12,
    "periods_per_block":  4,
    "edge_periods":       24,
    "rise_steps":         3,
    "stop_periods":       4800,
    "tone_volts":         2e-3,
    "within_db":          1.0,
    "settled_db":         0.1,
    "off_db":             20.0,
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None


def read_columns(path, count):
    """Rows of a wrdata file, each with count finite numbers."""
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise MeasureError(f"{path} line {number}: {len(words)} columns, expected {count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


def read_figure(path, name):
    """The one value that a run printed as 'name = number'."""
    values = []
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise MeasureError(f"{path}: {name} printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number ({values[0]!r})") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def waves(rows):
    """Time, input and output of the rows of 'wrdata FILE v(a) v(b)', which
    repeats the time before each vector. The step must be uniform."""
    times = [row[0] for row in rows]
    if any(row[2] != row[0] for row in rows):
        raise MeasureError("the two vectors are not on the same time points")
    if len(times) < 3:
        raise MeasureError(f"only {len(times)} time points")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time step is not uniform; the deck must linearize its vectors")
    return times, [row[1] for row in rows], [row[3] for row in rows], step


# ---------------------------------------------------------------------------
# Envelope
# ---------------------------------------------------------------------------
def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                factor = rows[index][column] / rows[column][column]
                rows[index] = [left - factor * right for left, right in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def tone_projector(length, cycles):
    """Two rows that take the cosine and sine amplitude of a tone with the
    given whole cycles from a block of samples, fitted together with an offset
    and a ramp, so that a bias still moving does not leak into the tone."""
    basis = [[1.0] * length,
             [index / length - 0.5 for index in range(length)],
             [math.cos(2 * math.pi * cycles * index / length) for index in range(length)],
             [math.sin(2 * math.pi * cycles * index / length) for index in range(length)]]
    gram = [[sum(a * b for a, b in zip(left, right)) for right in basis] for left in basis]
    inverse = [solve(gram, [1.0 if row == column else 0.0 for row in range(4)]) for column in range(4)]
    return [[sum(inverse[column][row] * basis[row][index] for row in range(4)) for index in range(length)]
            for column in (2, 3)]


def amplitude(projector, samples):
    cosine, sine = (sum(weight * value for weight, value in zip(row, samples)) for row in projector)
    return math.hypot(cosine, sine)


def envelope(times, inputs, outputs, samples_per_period, periods_per_block):
    """Gain in dB of each whole block of the output over the input, with the
    time at the block's end."""
    length = samples_per_period * periods_per_block
    projector = tone_projector(length, periods_per_block)
    found = []
    for start in range(0, len(times) - length + 1, length):
        source = amplitude(projector, inputs[start:start + length])
        result = amplitude(projector, outputs[start:start + length])
        if source <= 0:
            raise MeasureError(f"no tone at the input at {times[start] * 1e9:.3f} ns")
        gain_db = 20 * math.log10(result / source) if result > 0 else -math.inf
        found.append((times[start + length - 1], gain_db))
    if not found:
        raise MeasureError(f"fewer than {length} samples")
    return found


# ---------------------------------------------------------------------------
# Turn-on
# ---------------------------------------------------------------------------
def turn_on(blocks, final_db, edge, settings=TON):
    """Time from the edge after which the envelope stays within within_db of
    the final gain. The envelope before the edge must lie at least off_db
    below it, and the last block within settled_db of it."""
    before = [gain for end, gain in blocks if end <= edge]
    after = [(end, gain) for end, gain in blocks if end > edge]
    if not before:
        raise MeasureError("no whole block of the envelope before the edge")
    if not after:
        raise MeasureError("no block of the envelope after the edge")

    off = max(before) - final_db
    if off > -settings["off_db"]:
        raise MeasureError(f"the envelope before the edge is only {-off:.2f} dB below the final gain, "
                           f"so the block was not off (at least {settings['off_db']:g} dB)")
    settled = blocks[-1][1] - final_db
    if abs(settled) > settings["settled_db"]:
        raise MeasureError(f"the envelope at the end of the window is {settled:+.3f} dB from the final gain "
                           f"(at most {settings['settled_db']:g} dB), so the window is too short to judge")

    # the end of the last block outside the tolerance, or else the edge's
    # first block
    start = after[0][0]
    for end, gain in blocks:
        if abs(gain - final_db) > settings["within_db"] and end > start:
            start = end
    return {"ton_us": (start - edge) * 1e6, "ton_settled_db": settled, "ton_off_db": off}


def measure_ton(folder, settings=TON):
    folder = Path(folder)
    times, inputs, outputs, step = waves(read_columns(folder / "ton.txt", 4))
    final_db = read_figure(folder / "run.log", "final_gain_db")
    period = settings["samples_per_period"]
    edge = (settings["edge_periods"] * period + settings["rise_steps"] / 2) * step
    if times[0] != 0:
        raise MeasureError(f"the data start at {times[0]:g} s, not at 0")
    blocks = envelope(times, inputs, outputs, period, settings["periods_per_block"])
    return turn_on(blocks, final_db, edge, settings)


def settings():
    """The constants that the bench templates share with their measures."""
    from . import twotone
    return {"ton": TON, "iip3": twotone.SETTINGS}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    from . import twotone
    benches = {"ton": measure_ton, "iip3": twotone.measure_iip3}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m khoret.measure {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure {argv[0]}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = benches[argv[0]](folder)
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
