# ---------------------------------------------------------------------------
# twotone.py: two-tone IIP3 measure
# ---------------------------------------------------------------------------
import math
import operator
from pathlib import Path

from .measure import MeasureError, read_columns, solve

# The powers lie more than 30 dB below the intercept at every corner. The
# slope limits pass them with room (fundamental within 0.003 of 1, IM3 within
# 0.05 of 3) and fail -40 and -35 dBm at tt and ff, where the fundamental
# already expands by 0.013 to 0.019 dB a dB. Within the limits the two powers
# give IIP3 values at most 0.28 dB apart.
#
# The deck starts from the operating point. In 600 ns runs at -50 dBm a
# window from 50 ns on reads IIP3 within 0.005 dB of the window from 500 ns
# at tt, ss and ff, so the settling time is twice that. The bias creep
# is fitted with a quadratic, together with the beat of the tones and its
# second harmonic, which the quadratic would otherwise take in part and pass
# on to the products.
SETTINGS = {
    "offset_hz":         20e6,
    "powers_dbm":        (-50, -45),
    "settle_s":          100e-9,
    "window_s":          100e-9,
    "step_s":            10e-12,
    "drift_degree":      2,
    "beat_orders":       (1, 2),
    "fund_slope_within": 0.01,
    "im3_slope_within":  0.1,
    "power_within_db":   1e-3,
    "fraction_within":   1e-6,
}

SOURCE_COLUMNS = ("lower_periods", "upper_periods", "lower_fraction", "upper_fraction", "rsource", "emf", "points")
PRODUCTS = ("im3_lower", "fund_lower", "fund_upper", "im3_upper")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def read_source(path):
    """The tones that one run of the deck applied."""
    rows = read_columns(path, len(SOURCE_COLUMNS))
    if len(rows) != 1:
        raise MeasureError(f"{path} holds {len(rows)} rows, expected one")
    return dict(zip(SOURCE_COLUMNS, rows[0]))


def available_dbm(emf, rsource):
    """Available power of a source of EMF amplitude emf behind rsource."""
    if emf <= 0 or rsource <= 0:
        raise MeasureError(f"a source of {emf:g} V behind {rsource:g} ohm has no available power")
    return 10 * math.log10(emf ** 2 / (8 * rsource) / 1e-3)


def window_steps(settings):
    steps = settings["window_s"] / settings["step_s"]
    if round(steps) < 1 or abs(steps - round(steps)) > 1e-9 * steps:
        raise MeasureError(f"the window of {settings['window_s']:g} s is not a whole number of steps")
    return round(steps)


def tone_bins(source, power, settings):
    """Bins of the lower and upper tone in the window, after the checks that
    the run applied the stated power with a fixed step and whole periods."""
    steps = window_steps(settings)
    if source["points"] != steps + 1:
        raise MeasureError(f"the simulator kept {source['points']:g} points in the window, where a fixed step "
                           f"keeps {steps + 1}, so it cut its step")

    applied = available_dbm(source["emf"], source["rsource"])
    if abs(applied - power) > settings["power_within_db"]:
        raise MeasureError(f"the deck applied {applied:.4f} dBm a tone where the measure takes {power:g} dBm")

    bins = []
    for side in ("lower", "upper"):
        fraction = source[f"{side}_fraction"]
        if abs(fraction) > settings["fraction_within"]:
            raise MeasureError(f"the {side} tone runs {source[f'{side}_periods']:g} periods in the window, "
                               f"{fraction:g} off a whole number")
        bins.append(round(source[f"{side}_periods"]))
    lower, upper = bins

    spacing = settings["offset_hz"] * settings["window_s"]
    if upper - lower != round(spacing) or abs(spacing - round(spacing)) > 1e-9 * spacing:
        raise MeasureError(f"the tones lie {upper - lower} bins apart in the window, "
                           f"not the {spacing:g} of {settings['offset_hz']:g} Hz")
    top = max(settings["beat_orders"]) * (upper - lower)
    if 2 * lower - upper <= top or 2 * (2 * upper - lower) >= steps:
        raise MeasureError(f"the products of tones at bins {lower} and {upper} do not fit between the beat "
                           f"and half of {steps} samples")
    return lower, upper


def window_samples(rows, settings):
    """The samples of one whole window on the fixed grid, without the point
    at its end, which repeats the first."""
    steps = window_steps(settings)
    if len(rows) != steps + 1:
        raise MeasureError(f"{len(rows)} samples, expected {steps + 1} from {settings['settle_s']:g} s "
                           f"in steps of {settings['step_s']:g} s")
    step = settings["step_s"]
    for index, row in enumerate(rows):
        expected = settings["settle_s"] + index * step
        if abs(row[0] - expected) > 1e-3 * step:
            raise MeasureError(f"sample {index + 1} lies at {row[0]:.9g} s, off the grid at {expected:.9g} s")
    return [row[1] for row in rows[:-1]]


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def bin_amplitudes(samples, bins, beats, degree):
    """Amplitudes at whole-period bins of a window, fitted jointly with a
    polynomial of the given degree and with the beat bins."""
    length = len(samples)
    basis = [[(index / length - 0.5) ** power for index in range(length)] for power in range(degree + 1)]
    for cycles in (*beats, *bins):
        # the angle reduced to one period first, so that it stays exact
        angles = [2 * math.pi * (cycles * index % length) / length for index in range(length)]
        basis.append([math.cos(angle) for angle in angles])
        basis.append([math.sin(angle) for angle in angles])

    gram = [[sum(map(operator.mul, left, right)) for right in basis] for left in basis]
    projections = [sum(map(operator.mul, column, samples)) for column in basis]
    weights = solve(gram, projections)

    first = degree + 1 + 2 * len(beats)
    return [math.hypot(weights[first + 2 * index], weights[first + 2 * index + 1]) for index in range(len(bins))]


def product_levels(samples, lower, upper, settings):
    """Output level in dBV of the tones and IM3 products of one window."""
    beats = [order * (upper - lower) for order in settings["beat_orders"]]
    bins = (2 * lower - upper, lower, upper, 2 * upper - lower)
    amplitudes = bin_amplitudes(samples, bins, beats, settings["drift_degree"])
    levels = {}
    for name, cycles, amplitude in zip(PRODUCTS, bins, amplitudes):
        if not amplitude > 0:
            raise MeasureError(f"nothing at bin {cycles} ({name.replace('_', ' ')}) of the output")
        levels[name] = 20 * math.log10(amplitude)
    return levels


# ---------------------------------------------------------------------------
# Intercept
# ---------------------------------------------------------------------------
def intercepts(powers, levels, settings=SETTINGS):
    """IIP3 of each side at the lower power and the slopes between the two
    powers. levels holds the product levels at each power, in dB."""
    if len(powers) != 2 or not powers[1] > powers[0]:
        raise MeasureError(f"the powers {', '.join(f'{power:g}' for power in powers)} dBm are not two rising ones")
    rise = powers[1] - powers[0]

    figures = {}
    for side in ("lower", "upper"):
        fund_slope = (levels[1][f"fund_{side}"] - levels[0][f"fund_{side}"]) / rise
        im3_slope = (levels[1][f"im3_{side}"] - levels[0][f"im3_{side}"]) / rise
        if abs(fund_slope - 1) > settings["fund_slope_within"]:
            raise MeasureError(f"the {side} tone rises {fund_slope:.3f} dB a dB from {powers[0]:g} to {powers[1]:g} "
                               f"dBm, more than {settings['fund_slope_within']:g} off 1, so the block is not "
                               f"weakly nonlinear there")
        if abs(im3_slope - 3) > settings["im3_slope_within"]:
            raise MeasureError(f"the {side} IM3 product rises {im3_slope:.3f} dB a dB from {powers[0]:g} to "
                               f"{powers[1]:g} dBm, more than {settings['im3_slope_within']:g} off 3, so it is "
                               f"compressed, unsettled or at the numerical floor")
        figures[side] = powers[0] + (levels[0][f"fund_{side}"] - levels[0][f"im3_{side}"]) / 2
        figures[f"fund_slope_{side}"] = fund_slope
        figures[f"im3_slope_{side}"] = im3_slope

    return {
        "iip3_dbm":              min(figures["lower"], figures["upper"]),
        "iip3_lower_dbm":        figures["lower"],
        "iip3_upper_dbm":        figures["upper"],
        "iip3_fund_slope_lower": figures["fund_slope_lower"],
        "iip3_fund_slope_upper": figures["fund_slope_upper"],
        "iip3_im3_slope_lower":  figures["im3_slope_lower"],
        "iip3_im3_slope_upper":  figures["im3_slope_upper"],
    }


def measure_iip3(folder, settings=SETTINGS):
    folder = Path(folder)
    levels = []
    for index, power in enumerate(settings["powers_dbm"], 1):
        source = read_source(folder / f"iip3_source_{index}.txt")
        lower, upper = tone_bins(source, power, settings)
        samples = window_samples(read_columns(folder / f"iip3_wave_{index}.txt", 2), settings)
        levels.append(product_levels(samples, lower, upper, settings))
    return intercepts(settings["powers_dbm"], levels, settings)
