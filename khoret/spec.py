# ---------------------------------------------------------------------------
# spec.py: reading and checking spec files
# ---------------------------------------------------------------------------
import math
import os
import tomllib
from pathlib import Path


class SpecError(ValueError):
    """A spec file that can't be used, with the file, key and reason."""

    def __init__(self, path, key, reason):
        self.path, self.key, self.reason = str(path), key, reason
        super().__init__(f"{path}: {key}: {reason}")


# ---------------------------------------------------------------------------
# Schema
# ---------------------------------------------------------------------------
# (type, least, greatest) for every value; lengths in um
CAPACITOR = {"w": (float, 5, 100), "l": (float, 5, 100)}
MOS       = {"w": (float, 0.15, 100), "l": (float, 0.13, 20), "ng": (int, 1, 64)}
RESISTOR  = {"w": (float, 0.5, 20), "l": (float, 0.5, 500), "b": (int, 0, 50)}
BIPOLAR   = {"nx": (int, 1, 10)}

DEVICES = {
    "core": {"CIN": CAPACITOR, "Q1": BIPOLAR, "CB": CAPACITOR, "RB": RESISTOR, "M1": MOS,
             "CSP": CAPACITOR, "RSP": RESISTOR, "CG": CAPACITOR, "RFB": RESISTOR, "RD": RESISTOR,
             "CD": CAPACITOR},
    "bias": {"MIP": MOS, "MIN": MOS, "MN1": MOS, "MN2": MOS, "RREF": RESISTOR, "MP1": MOS,
             "MP2": MOS, "MP3": MOS, "QR": BIPOLAR, "CDEC": CAPACITOR, "MS1": MOS, "MS2": MOS,
             "MS3": MOS, "MS4": MOS, "MC1": MOS, "MC2": MOS, "MEN": MOS, "MPU": MOS},
}

TRANSFORMER = {
    "outer_um":        (float, 50, 1000),
    "width_um":        (float, 2, 30),
    "space_um":        (float, 2, 30),
    "turns_primary":   (int, 1, 10),
    "turns_secondary": (int, 1, 20),
    "k":               (float, 0.3, 0.95),
    "k_source":        (str, None, None),
    "q_primary":       (float, 1, 30),
    "q_secondary":     (float, 1, 30),
    "q_frequency_hz":  (float, 1e8, 2e10),
    "q_source":        (str, None, None),
}

VARIABLE = {
    "min":   (float, None, None),
    "max":   (float, None, None),
    "step":  (float, None, None),
    "seed":  (float, None, None),
    "about": (str, None, None),
}
VARIABLE_OPTIONAL = {"unit": (str, None, None), "point": (str, None, None)}

TOP = {"kit", "cell", "variables", "transformer", "point"}


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
def _value(path, key, value, kind, least, greatest):
    if kind is str:
        if not isinstance(value, str) or not value.strip():
            raise SpecError(path, key, "must be a non-empty string")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(path, key, f"must be a number, not {value!r}")
    if kind is int and (not isinstance(value, int) and not float(value).is_integer()):
        raise SpecError(path, key, f"must be a whole number, not {value!r}")
    if not math.isfinite(value):
        raise SpecError(path, key, "must be finite")
    if least is not None and value < least:
        raise SpecError(path, key, f"{value} is below the least allowed value {least}")
    if greatest is not None and value > greatest:
        raise SpecError(path, key, f"{value} is above the greatest allowed value {greatest}")
    return int(value) if kind is int else float(value)


def _table(path, key, table, schema, optional=None):
    optional = optional or {}
    if not isinstance(table, dict):
        raise SpecError(path, key, "must be a table")
    for name in table:
        if name not in schema and name not in optional:
            raise SpecError(path, f"{key}.{name}", "unknown key")
    checked = {}
    for name, (kind, least, greatest) in schema.items():
        if name not in table:
            raise SpecError(path, f"{key}.{name}", "missing key")
        checked[name] = _value(path, f"{key}.{name}", table[name], kind, least, greatest)
    for name, (kind, least, greatest) in optional.items():
        if name in table:
            checked[name] = _value(path, f"{key}.{name}", table[name], kind, least, greatest)
    return checked


def kits_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------
def _variables(path, table):
    if not isinstance(table, dict) or not table:
        raise SpecError(path, "variables", "must be a table with at least one variable")
    checked = {}
    for name, entry in table.items():
        key = f"variables.{name}"
        variable = _table(path, key, entry, VARIABLE, VARIABLE_OPTIONAL)
        if variable["max"] <= variable["min"]:
            raise SpecError(path, f"{key}.max", "must be greater than min")
        if variable["step"] <= 0:
            raise SpecError(path, f"{key}.step", "must be greater than zero")
        if not variable["min"] <= variable["seed"] <= variable["max"]:
            raise SpecError(path, f"{key}.seed", f"{variable['seed']} is outside {variable['min']} to {variable['max']}")
        steps = (variable["seed"] - variable["min"]) / variable["step"]
        if abs(steps - round(steps)) > 1e-6:
            raise SpecError(path, f"{key}.seed", f"{variable['seed']} is not on the grid of step {variable['step']} from {variable['min']}")
        checked[name] = variable
    return checked


def _point(path, table):
    if not isinstance(table, dict):
        raise SpecError(path, "point", "must be a table")
    for name in table:
        if name not in {"origin", *DEVICES}:
            raise SpecError(path, f"point.{name}", "unknown key")
    if "origin" not in table:
        raise SpecError(path, "point.origin", "missing key")
    point = {"origin": _value(path, "point.origin", table["origin"], str, None, None)}
    for group, devices in DEVICES.items():
        if group not in table:
            raise SpecError(path, f"point.{group}", "missing key")
        entries = table[group]
        if not isinstance(entries, dict):
            raise SpecError(path, f"point.{group}", "must be a table")
        for name in entries:
            if name not in devices:
                raise SpecError(path, f"point.{group}.{name}", "unknown device")
        point[group] = {}
        for name, schema in devices.items():
            if name not in entries:
                raise SpecError(path, f"point.{group}.{name}", "missing device")
            point[group][name] = _table(path, f"point.{group}.{name}", entries[name], schema)
    return point


def _device(point, reference):
    name, _, size = reference.partition(".")
    for group in DEVICES:
        if name in point[group]:
            return point[group][name].get(size)
    return None


def load(path):
    """The checked contents of a spec file, or SpecError naming the key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(path, "(file)", f"can't be read: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(path, "(file)", f"is not valid TOML: {error}") from None

    for name in data:
        if name not in TOP:
            raise SpecError(path, name, "unknown key")
    for name in sorted(TOP):
        if name not in data:
            raise SpecError(path, name, "missing key")

    kit = _value(path, "kit", data["kit"], str, None, None)
    if not (kits_root() / kit).is_dir():
        raise SpecError(path, "kit", f"{kit} is not installed under {kits_root()}")
    cell = _value(path, "cell", data["cell"], str, None, None)
    variables = _variables(path, data["variables"])
    transformer = _table(path, "transformer", data["transformer"], TRANSFORMER)
    if transformer["turns_secondary"] < transformer["turns_primary"]:
        raise SpecError(path, "transformer.turns_secondary", "must not be fewer than turns_primary")
    point = _point(path, data["point"])

    # device sizes that are design variables
    for name, variable in variables.items():
        if "point" not in variable:
            continue
        value = _device(point, variable["point"])
        if value is None:
            raise SpecError(path, f"variables.{name}.point", f"{variable['point']} names no device size")
        if not variable["min"] <= value <= variable["max"]:
            raise SpecError(path, f"point: {variable['point']}", f"{value} is outside the range of variables.{name}")
    if point["core"]["Q1"]["nx"] % 2:
        raise SpecError(path, "point.core.Q1.nx", "must be even, so that it can be halved")

    return {"path": str(path), "kit": kit, "cell": cell, "variables": variables,
            "transformer": transformer, "point": point}
