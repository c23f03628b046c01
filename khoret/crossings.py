# ---------------------------------------------------------------------------
# crossings.py: corner crossings outside the locked corners
# ---------------------------------------------------------------------------
import argparse
import copy
import hashlib
import json
import math
import os
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import engine, merit, render, spec as specfile

LIMITS   = Path("signoff/lna24.limits.toml")
CONFIG   = Path("signoff/lna24.toml")
PENDING  = Path("signoff/pending")
SPEC     = Path("spec/lna24.toml")
NETLIST  = Path("build/extracted/lna24.spice")
MODEL    = Path("build/models/transformer.spice")
OUT      = Path("build/crossings")

CORES    = 3
TIMEOUT  = 1800
BENCHES  = ("dc", "ac", "noise", "sp")
EXTRA    = ("ton", "off")

# corner sections of the kits that the cases are written for
KITS = {
    "ihp-sg13g2": {"process": ("tt", "ss", "ff", "sf", "fs"), "res": ("typ", "bcs", "wcs"),
                   "cap": ("typ", "bcs", "wcs"), "hbt": ("typ", "bcs", "wcs")},
}

# The passives and wiring of a corner: its resistor and capacitor sections
# and the parameters that set the winding loss and the extracted wiring.
PASSIVE_PARAMS = ("tm2_sheet", "via_cut", "metal_sheet")

# figure, column title, format
COLUMNS = (
    ("dc.idd_ua",     "Idd (uA)",  "{:.1f}"),
    ("ac.gain_db",    "Gain (dB)", "{:.2f}"),
    ("noise.nf_db",   "NF (dB)",   "{:.2f}"),
    ("sp.s11_db",     "S11 (dB)",  "{:.1f}"),
    ("sp.k_min",      "K",         "{:.3f}"),
    ("sp.delta_max",  "delta",     "{:.3f}"),
    ("ton.ton_us",    "ton (us)",  "{:.3f}"),
    ("off.ioff_na",   "off (nA)",  "{:.2f}"),
)


class CrossingsError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name:        str
    transistors: str             # locked corner whose MOS and HBT sections are taken
    passives:    str             # locked corner whose res, cap and wiring are taken
    temp:        float
    vdd:         float = None    # the transistor corner's own when None
    hbt:         str = None      # the transistor corner's own when None
    res:         str = None      # the passive corner's own when None
    q:           float = 1.0     # winding Q over the passive corner's
    k:           float = None    # the stated coupling when None
    more:        tuple = ()      # benches beyond dc, ac, noise and sp

    @property
    def benches(self):
        return BENCHES + self.more


CASES = (
    # slow, cold and hot
    Case("ss_cold",                   "ss", "ss", -40, more=("ton",)),
    Case("ss_hot",                    "ss", "ss", 125),

    # fast, hot, low supply
    Case("ff_hot_1v08",               "ff", "ff", 125, vdd=1.08),
    Case("ff_hot_1v14",               "ff", "ff", 125, vdd=1.14),

    # passives and wiring against the transistors
    Case("ss_low_passives_hot",       "ss", "ff", 125),
    Case("ss_low_passives_cold",      "ss", "ff", -40),
    Case("ff_high_passives_hot",      "ff", "ss", 125, more=("off",)),
    Case("ff_high_passives_cold",     "ff", "ss", -40),
    Case("tt_low_passives_hot",       "tt", "ff", 125),
    Case("tt_low_passives_cold",      "tt", "ff", -40),
    Case("tt_high_passives_hot",      "tt", "ss", 125),
    Case("tt_high_passives_cold",     "tt", "ss", -40),

    # HBT against MOS
    Case("ss_fast_hbt_hot",           "ss", "ss", 125, hbt="bcs"),
    Case("ss_fast_hbt_cold",          "ss", "ss", -40, hbt="bcs"),
    Case("ff_slow_hbt_hot",           "ff", "ff", 125, hbt="wcs"),
    Case("ff_slow_hbt_cold",          "ff", "ff", -40, hbt="wcs"),

    # low-loss windings, least damping by Rdq
    Case("ff_cold_high_q_high_rppd",  "ff", "ff", -40, res="wcs", q=1.5),

    # winding Q alone, at the stated coupling
    Case("ff_cold_high_q",            "ff", "ff", -40, q=1.5),
    Case("ss_hot_low_q",              "ss", "ss", 125, q=0.7),

    # stated coupling against winding Q, at the worst corner of each row
    Case("ff_cold_low_k_low_q",       "ff", "ff", -40, k=0.6, q=0.7),
    Case("ff_cold_low_k_high_q",      "ff", "ff", -40, k=0.6, q=1.5),
    Case("ff_cold_high_k_low_q",      "ff", "ff", -40, k=0.8, q=0.7),
    Case("ff_cold_high_k_high_q",     "ff", "ff", -40, k=0.8, q=1.5),
    Case("ss_hot_low_k_low_q",        "ss", "ss", 125, k=0.6, q=0.7),
    Case("ss_hot_low_k_high_q",       "ss", "ss", 125, k=0.6, q=1.5),
    Case("ss_hot_high_k_low_q",       "ss", "ss", 125, k=0.8, q=0.7),
    Case("ss_hot_high_k_high_q",      "ss", "ss", 125, k=0.8, q=1.5),
)


def select(names=None, cases=CASES):
    """The cases of the table by name, all of them when names is empty."""
    if not names:
        return list(cases)
    known = {case.name: case for case in cases}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CrossingsError(f"no case named {', '.join(unknown)}; the cases are {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(names)]


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
def read_limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CrossingsError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path} is not valid TOML: {error}") from None
    kit = data.get("kit")
    if kit not in KITS:
        raise CrossingsError(f"{path}: the crossings are written for {', '.join(KITS)}, not kit {kit!r}")
    return data


def locked_corners(limits):
    corners = {}
    for entry in limits.get("corner", []):
        if not isinstance(entry, dict) or "name" not in entry:
            raise CrossingsError("a [[corner]] of the limits has no name")
        corners[entry["name"]] = entry
    if not corners:
        raise CrossingsError("the limits hold no [[corner]]")
    return corners


def rows_by_figure(limits):
    """The rows without samples that judge each figure, by BENCH.NAME."""
    rows = {}
    for row in limits.get("spec", []):
        if "samples" in row:
            continue
        figure = row.get("figure", "")
        if "." not in figure or "name" not in row:
            raise CrossingsError(f"the row {row.get('name', '(no name)')} has no figure BENCH.NAME")
        if figure in rows:
            raise CrossingsError(f"{figure} is judged by two rows, {rows[figure]['name']} and {row['name']}")
        if "min" not in row and "max" not in row:
            raise CrossingsError(f"the row {row['name']} has neither min nor max")
        rows[figure] = row
    return rows


# ---------------------------------------------------------------------------
# Corners of the cases
# ---------------------------------------------------------------------------
def corner(case, locked, kit):
    """The [[corner]] table of a case, built from the locked corners."""
    if kit not in KITS:
        raise CrossingsError(f"case {case.name}: the crossings are written for {', '.join(KITS)}, not kit {kit!r}")
    for role in ("transistors", "passives"):
        if getattr(case, role) not in locked:
            raise CrossingsError(f"case {case.name}: no locked corner {getattr(case, role)} for its {role}")
    transistors, passives = locked[case.transistors], locked[case.passives]

    params = copy.deepcopy(transistors.get("params", {}))
    for key in PASSIVE_PARAMS:
        if key not in passives.get("params", {}):
            raise CrossingsError(f"case {case.name}: corner {case.passives} has no parameter {key}")
        params[key] = passives["params"][key]
    if not case.q > 0:
        raise CrossingsError(f"case {case.name}: winding Q factor {case.q} is not above 0")
    # The winding resistance follows tm2_sheet, so Q times q is tm2_sheet over q.
    params["tm2_sheet"] = passives["params"]["tm2_sheet"] / case.q

    built = {
        "name":    case.name,
        "process": transistors["process"],
        "res":     case.res or passives["res"],
        "cap":     passives["cap"],
        "hbt":     case.hbt or transistors["hbt"],
        "vdd":     case.vdd if case.vdd is not None else transistors["vdd"],
        "temp":    case.temp,
        "params":  params,
    }
    for section, allowed in KITS[kit].items():
        if built[section] not in allowed:
            raise CrossingsError(f"case {case.name}: {section} {built[section]!r} is not a section of {kit}")
    return built


def conditions(case, built, stated_k):
    """Conditions of a case as table cells."""
    return {
        "MOS":     built["process"],
        "HBT":     built["hbt"],
        "R":       built["res"],
        "C":       built["cap"],
        "Wiring":  case.passives,
        "TM2":     f"{built['params']['tm2_sheet'] * 1e3:.2f}",
        "Q":       f"x {case.q:g}",
        "k":       f"{case.k if case.k is not None else stated_k:g}",
        "T":       f"{built['temp']:g}",
        "Vdd":     f"{built['vdd']:g}",
    }


CONDITION_TITLES = {"TM2": "TM2 (mohm/sq)", "T": "T (C)", "Vdd": "Vdd (V)"}


# ---------------------------------------------------------------------------
# Scratch files
# ---------------------------------------------------------------------------
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise CrossingsError(f"can't write {value} into TOML")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingsError(f"can't write {value!r} into TOML")


def toml_table(header, table):
    width = max((len(key) for key in table), default=0)
    return [header] + [f"{key.ljust(width)} = {toml_value(value)}" for key, value in table.items()] + [""]


def scratch_limits(locked_text, built):
    """The locked limits with the corners of the cases added."""
    lines = [locked_text.rstrip("\n"), "", "# " + "-" * 75, "# Crossings", "# " + "-" * 75]
    for entry in built:
        lines += toml_table("[[corner]]", entry)
    return "\n".join(lines)


def scratch_config(config, limits_path, benches):
    """The sign-off configuration with the scratch limits, the transformer
    model as the variable model, and the benches asked for."""
    model = str(MODEL)
    spice = dict(config.get("spice", {}))
    includes = list(spice.get("include", []))
    if model not in includes:
        raise CrossingsError(f"{CONFIG} does not include {model} in [spice]")
    spice["include"] = ["$model" if path == model else path for path in includes]

    known = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in benches if name not in known]
    if missing:
        raise CrossingsError(f"{CONFIG} has no bench {', '.join(missing)}")

    lines = ["# " + "-" * 75, "# lna24.toml: scratch configuration of the crossings", "# " + "-" * 75,
             f"include = {toml_value(str(limits_path))}", f"name    = {toml_value(config.get('name', 'lna24'))}", ""]
    lines += toml_table("[vars]", {**config.get("vars", {}), "netlist": str(NETLIST), "model": model})
    lines += toml_table("[spice]", spice)
    for cell in config.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    for name in benches:
        lines += toml_table("[[bench]]", known[name])
    return "\n".join(lines)


def design_spec():
    """The design specification and its stated coupling."""
    try:
        spec = specfile.load(SPEC)
    except specfile.SpecError as error:
        raise CrossingsError(str(error)) from None
    return spec, spec["transformer"]["k"]


def model_for(k, spec, folder):
    """The transformer model at another stated k, rendered from a copy of the spec."""
    data = copy.deepcopy(spec)
    data["transformer"]["k"] = k
    render.render_model(data, Path("."), folder)
    return folder / "models" / "transformer.spice"


def fingerprint(paths):
    digest = hashlib.sha256()
    for path in paths:
        try:
            digest.update(Path(path).read_bytes())
        except OSError as error:
            raise CrossingsError(f"can't read {path}: {error.strerror}") from None
    return digest.hexdigest()[:12]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def plan(cases):
    """One signoff sim call for each coupling, temperature and set of benches."""
    groups = {}
    for case in cases:
        groups.setdefault((case.k, case.temp, BENCHES), []).append(case)
        for bench in case.more:
            if bench not in EXTRA:
                raise CrossingsError(f"case {case.name}: no bench {bench} among {', '.join(EXTRA)}")
            groups.setdefault((case.k, case.temp, (bench,)), []).append(case)
    return groups


def label(k, temp, benches):
    coupling = "stated_k" if k is None else f"k{k:g}"
    return f"{coupling}_{temp:g}C_{'_'.join(benches)}"


def simulate(config, benches, cases, temp, model, out):
    """Runs signoff sim once and returns the path of its values.csv, or raises
    CrossingsError when the run can't be read."""
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(case.name for case in cases),
               "--samples", "0", "--at", f"temp={temp:g}", "-j", str(CORES), "--out", str(out),
               "-D", f"model={model}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    values = out / "spec" / "values.csv"
    values.unlink(missing_ok=True)

    # signoff runs ngspice in processes of its own, so a time-out ends the
    # whole group that this call started.
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise CrossingsError("signoff is not installed") from None
    try:
        output, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(" ".join(command) + "\n\n" + output)
        raise CrossingsError(f"signoff sim timed out after {TIMEOUT} s ({log})") from None
    log.write_text(" ".join(command) + "\n\n" + output)

    # signoff sim exits with 1 when a row is missed, which the study judges itself.
    if process.returncode not in (0, 1):
        raise CrossingsError(f"signoff sim exited with {process.returncode} ({log})")
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def read_values(path, temp, names):
    """Figures {(case, row): value} of the values.csv of one run at temp, and
    the reasons {(case, row): reason} of each figure that can't be used."""
    try:
        rows = merit.values_rows(path)
    except ValueError as error:
        raise CrossingsError(str(error)) from None

    values, problems = {}, {}
    for line, row in rows:
        where = row["where"].split()
        if len(where) != 2 or not where[1].startswith("temp="):
            raise CrossingsError(f"{path}:{line}: can't read the point {row['where']!r}")
        name = where[0]
        if name not in names:
            raise CrossingsError(f"{path}:{line}: {name} is no case of this run")
        try:
            at = float(where[1][len("temp="):])
        except ValueError:
            raise CrossingsError(f"{path}:{line}: can't read the temperature of {row['where']!r}") from None
        if at != temp:
            raise CrossingsError(f"{path}:{line}: {name} ran at {at:g} C, not {temp:g} C")

        key = (name, row["row"])
        if key in values or key in problems:
            problems[key] = f"{row['row']} appears twice in {path}"
            values.pop(key, None)
            continue
        if row["netlist"] != "layout":
            problems[key] = f"{row['row']} is on the {row['netlist'] or 'unnamed'} netlist, not the extracted one"
            continue
        try:
            value = float(row["value"])
        except ValueError:
            problems[key] = f"{row['row']} = {row['value']!r} is not a number"
            continue
        if not math.isfinite(value):
            problems[key] = f"{row['row']} = {row['value']} is not finite"
            continue
        values[key] = (value, row["unit"])
    return values, problems


@dataclass
class Result:
    case:       Case
    cells:      dict
    figures:    dict
    failures:   list
    misses:     list


def collect(case, rows, values, problems, reasons=()):
    """The figures of a case from its runs, with every figure that is missing,
    garbled or not finite as a failure."""
    figures, failures = {}, list(reasons)
    for bench in case.benches:
        for figure, row in rows.items():
            if not figure.startswith(bench + "."):
                continue
            key = (case.name, row["name"])
            if key in problems:
                failures.append(problems[key])
            elif key not in values:
                if not reasons:
                    failures.append(f"no {row['name']} ({figure})")
            else:
                value, unit = values[key]
                if unit != row.get("unit", ""):
                    failures.append(f"{row['name']} is in {unit!r}, not {row.get('unit', '')!r}")
                else:
                    figures[figure] = value
    for bench in case.benches:
        if not any(figure.startswith(bench + ".") for figure in rows):
            failures.append(f"no row of the limits judges the {bench} bench")
    return figures, failures


@dataclass(frozen=True)
class Miss:
    row:     str
    text:    str
    stretch: bool


def judge(figures, rows):
    """The rows that the figures miss."""
    misses = []
    for figure, value in figures.items():
        row = rows[figure]
        unit = f" {row['unit']}" if row.get("unit") else ""
        stretch = bool(row.get("stretch"))
        name = f"{row['name']} (stretch)" if stretch else row["name"]
        if "min" in row and value < row["min"]:
            misses.append(Miss(row["name"], f"{name} {value:.4g}{unit}, at least {row['min']:g}", stretch))
        if "max" in row and value > row["max"]:
            misses.append(Miss(row["name"], f"{name} {value:.4g}{unit}, at most {row['max']:g}", stretch))
    return misses


def worst(values, row):
    """The worst of several (value, where) against a row: the least for a
    least limit, the greatest for a greatest limit."""
    values = list(values)
    if not values:
        raise CrossingsError(f"no value of {row['name']} to pick from")
    for value, where in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingsError(f"{row['name']} at {where} is not a finite number: {value!r}")
    if "min" in row:
        return min(values, key=lambda item: item[0])
    return max(values, key=lambda item: item[0])


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------
def listed(path, cases=CASES):
    """Reasons of the rows khoret:crossings:CASE, by case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingsError(f"can't read {path}: {error.strerror}") from None
    known = {case.name for case in cases}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("khoret:crossings:"):
            continue
        key, _, reason = line.partition(" ")
        name = key[len("khoret:crossings:"):]
        if name not in known:
            raise CrossingsError(f"{path}:{number}: no case named {name}")
        if not reason.strip():
            raise CrossingsError(f"{path}:{number}: {key} has no reason")
        found[name] = reason.strip()
    return found


def verdict(results, pending):
    """Lines that fail the study: a failed case, a miss that is not listed and
    a listed case that meets every row. A missed stretch row gates nothing in
    the sign-off, but here it needs its listed row like a binding one."""
    problems = []
    for result in results:
        name = result.case.name
        misses = result.misses
        if result.failures:
            problems.append(f"{name} failed: {', '.join(result.failures)}")
        elif misses and name not in pending:
            problems.append(f"{name} misses {', '.join(miss.row for miss in misses)} "
                            f"and has no row khoret:crossings:{name} in {PENDING}")
        elif not misses and name in pending:
            problems.append(f"{name} meets every row, so its row khoret:crossings:{name} must go")
    return problems


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def simple_table(titles, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(titles, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def row(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, row(titles), rule, *(row(line) for line in lines), rule])


def cell(result, figure, form):
    bench = figure.split(".")[0]
    if bench not in result.case.benches:
        return "--"
    if figure not in result.figures:
        return "failed"
    return form.format(result.figures[figure])


def status(result, pending):
    if result.failures:
        return "FAILED " + ", ".join(result.failures)
    if not result.misses:
        return "none"
    listing = " (listed)" if result.case.name in pending else ""
    return ", ".join(miss.text for miss in result.misses) + listing


def case_table(results, pending):
    conditions = list(results[0].cells)
    titles = ["Case", *(CONDITION_TITLES.get(name, name) for name in conditions),
              *(title for _, title, _ in COLUMNS), "Misses"]
    lines = [[result.case.name, *result.cells.values(), *(cell(result, figure, form) for figure, _, form in COLUMNS),
              status(result, pending)] for result in results]
    return simple_table(titles, lines)


def worst_table(results, rows):
    lines = []
    for figure, row in rows.items():
        found = [(result.figures[figure], result.case.name) for result in results if figure in result.figures]
        if not found:
            continue
        value, where = worst(found, row)
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        lines.append([row["name"], f"{value:.4g}", row.get("unit", ""), where, limit])
    return simple_table(["Row", "Worst", "Unit", "Case", "Limit"], lines)


def report(results, rows, pending, source):
    parts = [source, "", case_table(results, pending), "",
             "The worst figure of each row over the cases that gave it is below.", "",
             worst_table(results, rows), ""]
    return "\n".join(parts)


# ---------------------------------------------------------------------------
# Probes
# ---------------------------------------------------------------------------
# pins of the transformer in the extracted netlist, from the stub cells of
# the wiring copy
PRIMARY   = "xdut.xcore_e__inductor3_LA"
SECONDARY = "xdut.xcore_s__inductor3_LB"

# The sp deck's own .sp analysis holds no node voltages, so an .ac sweep over
# the same points gives the voltage of the secondary over the primary.
PROBE_LINES = f"""
* crossings probe
let at_least_k = rollett le k_min*(1 + 1e-9)
let f_k_min_ghz = 1e-9*vecmax(frequency_hz*at_least_k)
echo "f_k_min_ghz = $&f_k_min_ghz"
let f_first = frequency_hz[0]
let f_last = frequency_hz[length(frequency_hz) - 1]
let points = length(frequency_hz)
ac lin $&points $&f_first $&f_last
let ratio = mag(v({SECONDARY})/v({PRIMARY}))
let ratio_max = vecmax(ratio)
let f_ratio_max_ghz = 1e-9*vecmax(real(frequency)*(ratio ge ratio_max*(1 - 1e-9)))
echo "ratio_max = $&ratio_max"
echo "f_ratio_max_ghz = $&f_ratio_max_ghz"
"""

# Rdq is the one rppd from the secondary to vss. The probe shortens it to
# half its length, which leaves the end resistance of the kit's model, and
# leaves every other resistor at its corner.
RDQ_NETS   = ("xcore_s", "vss")
RDQ_LENGTH = 0.5

# a column is printed when some variant gives its figure
PROBE_COLUMNS = COLUMNS + (
    ("sp.f_k_min_ghz",     "K dip (GHz)",          "{:.2f}"),
    ("sp.f_ratio_max_ghz", "Secondary peak (GHz)", "{:.2f}"),
    ("sp.ratio_max",       "Peak vs/vp",           "{:.2f}"),
    ("off.gate_na",        "MOS gate (nA)",        "{:.2f}"),
)

# The off probe reads the terminal currents of every MOS and HBT of the
# extracted netlist with en at vss, and names each device after the
# schematic's by its type, gate or base, channel ends and length.
SCHEMATIC  = Path("build/cells/lna24.spice")
MOS_TYPES  = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT_TYPES  = ("npn13G2",)
LEAK_SHOWN = 0.5    # nA


def variants(case, locked, stated_k):
    """The case as run and with each of its departures from its transistor
    corner taken back, one at a time."""
    own, passives = locked[case.transistors], locked[case.passives]
    found = [("as run", case)]
    if case.temp != own["temp"]:
        found.append((f"at {own['temp']:g} C", replace(case, temp=own["temp"])))
    if case.vdd is not None and case.vdd != own["vdd"]:
        found.append((f"at {own['vdd']:g} V", replace(case, vdd=None)))
    if case.passives != case.transistors:
        found.append((f"passives of {case.transistors}", replace(case, passives=case.transistors)))
        if own["res"] != passives["res"]:
            found.append((f"res {own['res']} alone", replace(case, res=own["res"])))
    if case.res is not None and case.res != passives["res"]:
        found.append((f"res {passives['res']}", replace(case, res=None)))
    if case.hbt is not None and case.hbt != own["hbt"]:
        found.append((f"hbt {own['hbt']}", replace(case, hbt=None)))
    if case.q != 1:
        found.append(("Q x 1", replace(case, q=1.0)))
    if case.k is not None and case.k != stated_k:
        found.append((f"k {stated_k:g}", replace(case, k=None)))
    return found


def shorter_rdq(text, factor):
    """The netlist with the length of Rdq times factor."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if (len(words) >= 6 and words[0].upper().startswith("X") and words[4] == "rppd"
                and words[1].split("__")[0] == RDQ_NETS[0] and words[2].split("__")[0] == RDQ_NETS[1]):
            found.append(index)
    if len(found) != 1:
        raise CrossingsError(f"{NETLIST} holds {len(found)} rppd from {RDQ_NETS[0]} to {RDQ_NETS[1]}, not one")
    words = lines[found[0]].split()
    lengths = [position for position, word in enumerate(words) if word.lower().startswith("l=")]
    if len(lengths) != 1 or not words[lengths[0]].lower().endswith("u"):
        raise CrossingsError(f"can't read the length of Rdq in: {lines[found[0]]}")
    try:
        length = float(words[lengths[0]][2:-1])
    except ValueError:
        raise CrossingsError(f"can't read the length of Rdq in: {lines[found[0]]}") from None
    words[lengths[0]] = f"l={length * factor:g}u"
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def one_winding_back(text, winding, q):
    """The model with one winding's resistance back at the corner's, while
    tm2_sheet holds the other at Q times q."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [winding]]
    if len(found) != 1 or lines[found[0]].count("r={") != 1:
        raise CrossingsError(f"the model holds no single {winding} with r={{...}}")
    lines[found[0]] = lines[found[0]].replace("r={", f"r={{{q!r}*")
    return "\n".join(lines) + "\n"


def probe_deck(bench, added=PROBE_LINES):
    text = Path(bench).read_text()
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise CrossingsError(f"{bench} has {len(ends)} .endc lines, not one")
    return "\n".join(lines[:ends[0]] + added.strip("\n").splitlines() + lines[ends[0]:]) + "\n"


def length_of(words):
    found = [word for word in words if word.lower().startswith("l=")]
    if len(found) != 1:
        return None
    try:
        return round(float(found[0][2:].rstrip("uU")), 6)
    except ValueError:
        return None


def extracted_devices(text):
    """The MOS and HBT of the extracted netlist as (instance, type, nets, length),
    with the nets in pin order and without their wiring suffixes."""
    devices = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_TYPES + HBT_TYPES:
            nets = tuple(word.split("__")[0] for word in words[1:4])
            devices.append((words[0], words[5], nets, length_of(words) if words[5] in MOS_TYPES else None))
    if not any(device[1] in MOS_TYPES for device in devices):
        raise CrossingsError("the extracted netlist holds no MOS")
    return devices


def device_key(kind, nets, length):
    drain, gate, source = nets
    return kind, gate, frozenset((drain, source)), length


def schematic_names(text):
    """Names of the schematic's MOS and HBT by device_key, with the nets of each
    cell as the top cell names them. A key that two devices share is left out."""
    cells, top, current = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = {"ports": words[2:], "lines": []}
            cells[words[1]] = current
            top = top or words[1]
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    if top is None:
        raise CrossingsError(f"{SCHEMATIC} holds no .subckt")

    names, shared = {}, set()
    for words in cells[top]["lines"]:
        inner = cells.get(words[-1])
        if not words[0].upper().startswith("X") or inner is None:
            continue
        ports = dict(zip(inner["ports"], words[1:-1]))
        for device in inner["lines"]:
            if len(device) < 6 or device[5] not in MOS_TYPES + HBT_TYPES:
                continue
            nets = tuple(ports.get(net, f"{words[0].lower()}_{net}") for net in device[1:4])
            key = device_key(device[5], nets, length_of(device) if device[5] in MOS_TYPES else None)
            if key in names:
                shared.add(key)
            names[key] = device[0][1:]
    return {key: name for key, name in names.items() if key not in shared}


def off_probe_lines(devices):
    """Lines of the off bench that print each device's terminal currents."""
    lines = ["* crossings probe, terminal currents with en at vss", "alter @Ven[dc] = 0", "op"]
    for instance, kind, _, _ in devices:
        name = instance.lower()
        if kind in MOS_TYPES:
            path = f"@n.xdut.{name}.n{kind}"
            reads = (("ig", "ige"), ("ich", "ids"))
        else:
            path = f"@q.xdut.{name}.q{kind.lower()}"
            reads = (("ig", "ib"), ("ich", "ic"))
        for figure, parameter in reads:
            lines += [f"let {figure}_{name} = {path}[{parameter}]", f'echo "{figure}_{name} = $&{figure}_{name}"']
    return "\n".join(lines) + "\n"


def leaks(figures, devices, names):
    """Gate or base current and the magnitude of the channel or collector
    current in nA, summed over the fingers of each schematic device, and the
    gate current by gate net. PSP gives the channel current from its own
    choice of source, so only its magnitude is kept."""
    by_device, by_gate = {}, {}
    for instance, kind, nets, length in devices:
        name = names.get(device_key(kind, nets, length), instance)
        keys = [f"off.{figure}_{instance.lower()}" for figure in ("ig", "ich")]
        missing = [key for key in keys if key not in figures]
        if missing:
            raise CrossingsError(f"the off probe printed no {', '.join(missing)}")
        gate, channel = 1e9 * figures[keys[0]], 1e9 * abs(figures[keys[1]])
        entry = by_device.setdefault(name, {"type": kind, "gate net": nets[1], "gate": 0.0, "channel": 0.0})
        entry["gate"] += gate
        entry["channel"] += channel
        if kind in MOS_TYPES:
            by_gate[nets[1]] = by_gate.get(nets[1], 0.0) + gate
    return by_device, by_gate


def leak_text(figures, devices, names):
    by_device, by_gate = leaks(figures, devices, names)
    shown = sorted((item for item in by_device.items()
                    if max(abs(item[1]["gate"]), abs(item[1]["channel"])) >= LEAK_SHOWN),
                   key=lambda item: -max(abs(item[1]["gate"]), abs(item[1]["channel"])))
    device_lines = [[name, entry["type"], entry["gate net"], f"{entry['gate']:.2f}", f"{entry['channel']:.2f}"]
                    for name, entry in shown]
    gate_lines = [[net, f"{value:.2f}"] for net, value in sorted(by_gate.items(), key=lambda item: -abs(item[1]))
                  if abs(value) >= LEAK_SHOWN]
    total = sum(abs(value) for value in by_gate.values())
    return (f"Terminal currents of the case as run with en at vss, off current {figures['off.ioff_na']:.2f} nA. "
            f"A device is shown when its gate or base current or its channel or collector current is at least "
            f"{LEAK_SHOWN:g} nA, with its fingers summed. A positive gate or base current flows into the "
            f"device, and the channel or collector current is given as its magnitude.\n\n"
            + simple_table(["Device", "Type", "Gate or base", "Gate or base (nA)", "Channel or collector (nA)"],
                           device_lines)
            + f"\n\nThe MOS gate currents by gate net are below. Their magnitudes sum to {total:.2f} nA.\n\n"
            + simple_table(["Gate net", "Gate current (nA)"], gate_lines) + "\n")


def probe(name, out=OUT):
    """Runs a case and each of its variants through khoret's own engine, with
    the frequency of the least K and the secondary's voltage peak, and for a
    case with the off bench the leak of each device."""
    limits = read_limits(LIMITS)
    locked = locked_corners(limits)
    rows = rows_by_figure(limits)
    (case,) = select([name])
    spec, stated_k = design_spec()
    before = fingerprint((NETLIST, MODEL))
    netlist_text = NETLIST.read_text()
    for node in (PRIMARY, SECONDARY):
        if node.split(".", 1)[1] not in netlist_text:
            raise CrossingsError(f"{NETLIST} has no node {node.split('.', 1)[1]}")

    folder = out / "probes" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    decks = {bench: Path("build/benches") / f"{bench}.sp" for bench in case.benches}
    sp_deck = folder / "sp_probe.sp"
    sp_deck.write_text(probe_deck(decks["sp"]))
    decks["sp"] = sp_deck
    if "off" in decks:
        devices = extracted_devices(netlist_text)
        try:
            names = schematic_names(SCHEMATIC.read_text())
        except OSError as error:
            raise CrossingsError(f"can't read {SCHEMATIC}: {error.strerror}") from None
        off_deck = folder / "off_probe.sp"
        off_deck.write_text(probe_deck(decks["off"], off_probe_lines(devices)))
        decks["off"] = off_deck

    shorter = folder / "lna24_rdq.spice"
    shorter.write_text(shorter_rdq(netlist_text, RDQ_LENGTH))
    own_model = MODEL if case.k is None else model_for(case.k, spec, out / f"k{case.k:g}")
    runs = [(title, variant, None, NETLIST) for title, variant in variants(case, locked, stated_k)]
    if case.q != 1:
        for winding in ("rprimary", "rsecondary"):
            path = folder / f"transformer_{winding}.spice"
            path.write_text(one_winding_back(own_model.read_text(), winding, case.q))
            runs.append((f"{winding[1:]} Q x 1", case, path, NETLIST))
    runs.append((f"Rdq length x {RDQ_LENGTH:g}", case, None, shorter))

    found_runs = []
    for title, variant, model, netlist in runs:
        if model is None:
            model = MODEL if variant.k is None else model_for(variant.k, spec, out / f"k{variant.k:g}")
        built = corner(variant, locked, limits["kit"])
        figures = {}
        for bench, deck in decks.items():
            try:
                found = engine.run_bench(deck, built, [model, netlist], folder / f"{len(found_runs)}_{bench}")
            except engine.SimulationError as error:
                raise CrossingsError(f"{case.name}, {title}, {bench}: {error}") from None
            figures.update({f"{bench}.{key}": value for key, value in found.items()})
        if "off" in decks:
            figures["off.gate_na"] = sum(abs(value) for value in leaks(figures, devices, names)[1].values())
        found_runs.append((title, variant, built, figures))
    if fingerprint((NETLIST, MODEL)) != before:
        raise CrossingsError(f"{NETLIST} or {MODEL} changed during the probe; run it again")

    columns = [column for column in PROBE_COLUMNS if any(column[0] in run[3] for run in found_runs)]
    lines = []
    for title, variant, built, figures in found_runs:
        cells = conditions(variant, built, stated_k)
        judged = {key: value for key, value in figures.items() if key in rows}
        misses = ", ".join(f"{miss.row} (stretch)" if miss.stretch else miss.row
                           for miss in judge(judged, rows)) or "none"
        shown = [form.format(figures[figure]) if figure in figures else "--" for figure, _, form in columns]
        lines.append([title, *(cells[key] for key in ("R", "HBT", "TM2", "k", "T", "Vdd")), *shown, misses])
    titles = ["Variant", "R", "HBT", "TM2 (mohm/sq)", "k", "T (C)", "Vdd (V)",
              *(title for _, title, _ in columns), "Misses"]
    text = (f"Probe of {case.name} on {NETLIST} (fingerprint {before}) by "
            f"python -m khoret.crossings --probe {case.name}, through khoret's own engine.\n\n"
            + simple_table(titles, lines) + "\n")
    if "off" in decks:
        text += "\n" + leak_text(found_runs[0][3], devices, names)
    (out / "probes" / f"{case.name}.rst").write_text(text)
    print(text)


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------
def study(names=None, out=OUT):
    started = time.monotonic()
    limits = read_limits(LIMITS)
    locked = locked_corners(limits)
    rows = rows_by_figure(limits)
    cases = select(names)
    built = {case.name: corner(case, locked, limits["kit"]) for case in cases}
    clash = [name for name in built if name in locked]
    if clash:
        raise CrossingsError(f"the case names {', '.join(clash)} are locked corners")
    pending = listed(PENDING)
    for path in (NETLIST, MODEL):
        if not path.is_file():
            raise CrossingsError(f"{path} is missing; run make extract")

    # models and scratch files
    spec, stated_k = design_spec()
    out.mkdir(parents=True, exist_ok=True)
    stated = model_for(stated_k, spec, out / "stated_k")
    if stated.read_text() != MODEL.read_text():
        raise CrossingsError(f"{MODEL} is not the model of {SPEC} at its stated k; run make netlists")
    models = {None: MODEL}
    for k in sorted({case.k for case in cases if case.k is not None}):
        models[k] = model_for(k, spec, out / f"k{k:g}")

    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"can't read {CONFIG}: {error}") from None
    limits_path, config_path = out / "lna24.limits.toml", out / "lna24.toml"
    limits_path.write_text(scratch_limits(LIMITS.read_text(), built.values()))
    benches = [bench for bench in BENCHES + EXTRA if any(bench in case.benches for case in cases)]
    config_path.write_text(scratch_config(config, limits_path, benches))
    check = subprocess.run(["signoff", "validate", str(config_path)], capture_output=True, text=True)
    if check.returncode != 0:
        raise CrossingsError(f"signoff validate {config_path} failed:\n{check.stdout}{check.stderr}")

    # runs
    before = fingerprint((NETLIST, MODEL))
    runs = out / "runs"
    runs.mkdir(exist_ok=True)
    values, problems, reasons = {}, {}, {}
    for (k, temp, group_benches), members in plan(cases).items():
        name = label(k, temp, group_benches)
        print(f"crossings: {name}, {len(members)} case{'s' if len(members) > 1 else ''}", flush=True)
        try:
            path = simulate(config_path, group_benches, members, temp, models[k], runs / name)
            found, trouble = read_values(path, temp, {case.name for case in members})
        except CrossingsError as error:
            for case in members:
                reasons.setdefault(case.name, []).append(f"{'/'.join(group_benches)} run: {error}")
            continue
        values.update(found)
        problems.update(trouble)
    if fingerprint((NETLIST, MODEL)) != before:
        raise CrossingsError(f"{NETLIST} or {MODEL} changed during the run; run the study again")

    # judging
    results = []
    for case in cases:
        figures, failures = collect(case, rows, values, problems, reasons.get(case.name, ()))
        results.append(Result(case, conditions(case, built[case.name], stated_k), figures, failures,
                              judge(figures, rows)))
    minutes = (time.monotonic() - started) / 60
    source = (f"Crossings of lna24 on {NETLIST} (fingerprint {before}) by python -m khoret.crossings, "
              f"{len(cases)} cases in {minutes:.1f} min.")
    text = report(results, rows, pending, source)
    (out / "table.rst").write_text(text)
    print(text)
    return results, verdict(results, pending)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m khoret.crossings",
                                     description="runs the short benches at corner crossings outside the "
                                                 "locked corners")
    parser.add_argument("--case", action="append", help="run this case alone (repeat for more)")
    parser.add_argument("--list", action="store_true", help="print the cases and their corners, and run nothing")
    parser.add_argument("--probe", metavar="CASE", help="run a case and each of its departures taken back, with "
                        "the frequency of the least K, through khoret's own engine")
    arguments = parser.parse_args(argv)
    try:
        if arguments.probe:
            probe(arguments.probe)
            return 0
        if arguments.list:
            limits = read_limits(LIMITS)
            locked = locked_corners(limits)
            _, stated_k = design_spec()
            for case in select(arguments.case):
                cells = conditions(case, corner(case, locked, limits["kit"]), stated_k)
                print(f"{case.name:28s} {' '.join(f'{key}={value}' for key, value in cells.items())} "
                      f"benches={','.join(case.benches)}")
            return 0
        results, problems = study(arguments.case)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    failed = sum(1 for result in results if result.failures)
    missed = sum(1 for result in results if result.misses and not result.failures)
    print(f"crossings: {len(results)} cases, {len(results) - failed - missed} meet every row, "
          f"{missed} miss a row, {failed} failed")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
