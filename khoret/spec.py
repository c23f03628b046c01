# ---------------------------------------------------------------------------
# spec.py: reading and checking spec files
# ---------------------------------------------------------------------------
import copy
import math
import os
import re
import tomllib
from pathlib import Path


class SpecError(ValueError):
    """A spec file that can't be used, with the file, key and reason."""

    def __init__(self, path, key, reason):
        self.path, self.key, self.reason = str(path), key, reason
        super().__init__(f"{path}: {key}: {reason}")


class KitError(SpecError):
    """PDK_ROOT unset or empty, or a kit that is not under it."""

    def __init__(self, reason):
        self.path, self.key, self.reason = "", "PDK_ROOT", reason
        ValueError.__init__(self, reason)


# ---------------------------------------------------------------------------
# Schema
# ---------------------------------------------------------------------------
# (type, least, greatest) for every value; lengths in um
CAPACITOR = {"w": (float, 5, 100), "l": (float, 5, 100)}
MOS       = {"w": (float, 0.15, 200), "l": (float, 0.13, 10), "ng": (int, 1, 64)}
RESISTOR  = {"w": (float, 0.5, 20), "l": (float, 0.5, 500), "b": (int, 0, 50)}
BIPOLAR   = {"nx": (int, 1, 10)}
MOS_FINGER_UM = 10

DEVICES = {
    "core": {"CIN": CAPACITOR, "Q1": BIPOLAR, "CB": CAPACITOR, "RB": RESISTOR, "M1": MOS,
             "CSP": CAPACITOR, "RSP1": RESISTOR, "RSP2": RESISTOR, "RSEN": RESISTOR, "CG": CAPACITOR,
             "RFB": RESISTOR, "CBG": CAPACITOR, "RDQ": RESISTOR},
    "bias": {"MIP": MOS, "MIN": MOS, "MIN2": MOS, "MP1": MOS, "RREF": RESISTOR, "MP2": MOS, "MN1": MOS,
             "MN2": MOS, "MA1A": MOS, "MA1B": MOS, "MA2A": MOS, "MA2B": MOS, "MA3": MOS, "MA4": MOS, "MA5": MOS, "MA6": MOS, "MA7": MOS,
             "RZ": RESISTOR, "CC": CAPACITOR, "CDEC": CAPACITOR, "MS1": MOS, "MS2": MOS, "MS3": MOS,
             "MS4": MOS, "MFT": MOS, "MSR": MOS, "MSP": MOS, "MSH": MOS, "MC1": MOS, "MC2": MOS, "MC3": MOS,
             "MSO": MOS, "MEN": MOS, "MPU": MOS},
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
VARIABLE_OPTIONAL = {"unit": (str, None, None), "point": (str, None, None), "seed_input": (bool, None, None)}

# DEVICE.size, or COPY.size/UNIT.size for a MOS device drawn as copies of a
# unit, whose SCALED sizes are the unit's times the count and SHARED the unit's
REFERENCE = re.compile(r"([A-Za-z]\w*)\.(\w+)(?:\s*/\s*([A-Za-z]\w*)\.(\w+))?")
SCALED    = ("w", "ng")
SHARED    = ("l",)

TOP = {"kit", "cell", "variables", "transformer", "point"}


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
def _value(path, key, value, kind, least, greatest):
    if kind is bool:
        if not isinstance(value, bool):
            raise SpecError(path, key, f"must be true or false, not {value!r}")
        return value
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


def kits_root(kit="ihp-sg13g2"):
    """The folder PDK_ROOT names, which must hold the kit."""
    root = os.environ.get("PDK_ROOT", "")
    if not root.strip():
        raise KitError(f"PDK_ROOT is unset or empty, and must name the folder that holds {kit}")
    if not (Path(root) / kit).is_dir():
        raise KitError(f"{kit} is not under PDK_ROOT ({root})")
    return Path(root)


def _on_grid(value, variable):
    steps = (value - variable["min"]) / variable["step"]
    return abs(steps - round(steps)) <= 1e-6


# ---------------------------------------------------------------------------
# References from variables to the design point
# ---------------------------------------------------------------------------
def _find(path, key, name):
    for group, devices in DEVICES.items():
        if name in devices:
            return group, name
    raise SpecError(path, key, f"{name} is no device of the design point")


def _reference(path, key, text):
    """The device, size and unit device that a variable's point names."""
    match = REFERENCE.fullmatch(text.strip())
    if not match:
        raise SpecError(path, key, f"{text!r} is neither DEVICE.size nor COPY.size/UNIT.size")
    name, size, unit_name, unit_size = match.groups()
    device = _find(path, key, name)
    schema = DEVICES[device[0]][name]
    if size not in schema:
        raise SpecError(path, key, f"{name} has no size {size}")
    if unit_name is None:
        return {"device": device, "size": size, "unit": None}

    unit = _find(path, key, unit_name)
    if unit_name == name:
        raise SpecError(path, key, f"a ratio needs two devices, not {name} twice")
    if schema is not MOS or DEVICES[unit[0]][unit_name] is not MOS:
        raise SpecError(path, key, f"a ratio compares two MOS devices, and {name} or {unit_name} is not one")
    if unit_size != size:
        raise SpecError(path, key, f"a ratio compares the same size of two devices, not {size} with {unit_size}")
    if size not in SCALED:
        raise SpecError(path, key, f"a ratio is of {' or '.join(SCALED)}, which add up over copies, not of {size}")
    return {"device": device, "size": size, "unit": unit}


def _point_value(point, reference):
    group, name = reference["device"]
    value = point[group][name][reference["size"]]
    if reference["unit"] is not None:
        unit_group, unit_name = reference["unit"]
        value = value / point[unit_group][unit_name][reference["size"]]
    return value


def _check_point(path, variables, point):
    """The design point against the variables that name its sizes."""
    for name, variable in variables.items():
        if "point" not in variable:
            continue
        reference = _reference(path, f"variables.{name}.point", variable["point"])
        group, device = reference["device"]
        key = f"point.{group}.{device}.{reference['size']}"
        value = _point_value(point, reference)
        shown = f"{variable['point']} = {value:g}"
        if not variable["min"] <= value <= variable["max"]:
            raise SpecError(path, key, f"{shown} is outside the range {variable['min']:g} to {variable['max']:g} of variables.{name}")
        if not _on_grid(value, variable):
            raise SpecError(path, key, f"{shown} is not on the grid of variables.{name}, step {variable['step']:g} from {variable['min']:g}")
        if reference["unit"] is None:
            continue

        # copies of the unit device
        unit_group, unit = reference["unit"]
        for size in SCALED + SHARED:
            copies = value if size in SCALED else 1
            expected = copies * point[unit_group][unit][size]
            found = point[group][device][size]
            if abs(found - expected) > 1e-9 * max(1.0, abs(expected)):
                raise SpecError(path, f"point.{group}.{device}.{size}",
                                f"{device}.{size} = {found:g} must be {expected:g}, so that {device} is "
                                f"{value:g} copies of {unit} as variables.{name} makes it")

    # The kit's PSP card holds for fingers up to 10 um wide, and a wider
    # single finger gives about the current of a 10 um one.
    for group, devices in DEVICES.items():
        for name, schema in devices.items():
            if schema is MOS and point[group][name]["w"] / point[group][name]["ng"] > MOS_FINGER_UM + 1e-9:
                raise SpecError(path, f"point.{group}.{name}.ng",
                                f"{name} has fingers {point[group][name]['w'] / point[group][name]['ng']:g} um wide, and must have at most {MOS_FINGER_UM:g} um a finger")

    if point["core"]["Q1"]["nx"] % 2:
        raise SpecError(path, "point.core.Q1.nx", "must be even, so that it can be halved")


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
        if not _on_grid(variable["seed"], variable):
            raise SpecError(path, f"{key}.seed", f"{variable['seed']} is not on the grid of step {variable['step']} from {variable['min']}")
        if variable.get("seed_input") is False:
            raise SpecError(path, f"{key}.seed_input", "must be true where it is given")
        if "point" in variable and "seed_input" in variable:
            raise SpecError(path, key, "names a point and is marked as a seed input, and must be only one of the two")
        if "point" not in variable and "seed_input" not in variable:
            raise SpecError(path, key, "names no point and is not marked as a seed input (seed_input = true)")
        if "point" in variable:
            _reference(path, f"{key}.point", variable["point"])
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
    try:
        kits_root(kit)
    except KitError as error:
        raise SpecError(path, "kit", error.reason) from None
    cell = _value(path, "cell", data["cell"], str, None, None)
    variables = _variables(path, data["variables"])
    transformer = _table(path, "transformer", data["transformer"], TRANSFORMER)
    if transformer["turns_secondary"] < transformer["turns_primary"]:
        raise SpecError(path, "transformer.turns_secondary", "must not be fewer than turns_primary")
    point = _point(path, data["point"])

    _check_point(path, variables, point)

    return {"path": str(path), "kit": kit, "cell": cell, "variables": variables,
            "transformer": transformer, "point": point}


# ---------------------------------------------------------------------------
# Moving a variable
# ---------------------------------------------------------------------------
def set_variable(spec, name, value):
    """A copy of a loaded spec with one variable moved to value, checked again."""
    path, key = spec["path"], f"variables.{name}"
    if name not in spec["variables"]:
        raise SpecError(path, key, "unknown variable")
    variable = spec["variables"][name]
    if "point" not in variable:
        raise SpecError(path, key, "is a seed input and drives no device size")
    value = _value(path, key, value, float, variable["min"], variable["max"])
    if not _on_grid(value, variable):
        raise SpecError(path, key, f"{value:g} is not on the grid of step {variable['step']:g} from {variable['min']:g}")

    # write the sizes
    moved = copy.deepcopy(spec)
    point = moved["point"]
    reference = _reference(path, f"{key}.point", variable["point"])
    group, device = reference["device"]
    sizes = dict(point[group][device])
    if reference["unit"] is None:
        sizes[reference["size"]] = value
    else:
        unit_group, unit = reference["unit"]
        for size in SCALED:
            sizes[size] = round(value * point[unit_group][unit][size], 9)
        for size in SHARED:
            sizes[size] = point[unit_group][unit][size]

    point[group][device] = _table(path, f"point.{group}.{device}", sizes, DEVICES[group][device])
    _check_point(path, moved["variables"], point)
    return moved
