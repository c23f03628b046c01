# ---------------------------------------------------------------------------
# merit.py: figure of merit of an LNA
# ---------------------------------------------------------------------------
import csv
import math
import sys
import tomllib
from pathlib import Path


def fom(iip3_dbm, gain_db, nf_db, power_mw):
    """IIP3 (mW) times the voltage gain over (F - 1) times the DC power (mW),
    eq. 4-22 of "High Performance Building Blocks for SAW-Less Transceivers",
    Chapter 4, section 4.9."""
    values = {"iip3_dbm": iip3_dbm, "gain_db": gain_db, "nf_db": nf_db, "power_mw": power_mw}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if nf_db <= 0:
        raise ValueError(f"nf_db must be above 0 dB, not {nf_db}")
    if power_mw <= 0:
        raise ValueError(f"power_mw must be above 0, not {power_mw}")
    return 10 ** (iip3_dbm / 10) * 10 ** (gain_db / 20) / ((10 ** (nf_db / 10) - 1) * power_mw)


# ---------------------------------------------------------------------------
# Figures of a signoff run
# ---------------------------------------------------------------------------
ROWS = {"iip3_dbm": ("iip3", "dBm"), "gain_db": ("gain", "dB"), "nf_db": ("noise_figure", "dB"),
        "supply_ua": ("supply_current", "uA")}
NETLISTS = ("layout", "schematic")


def values_rows(path):
    """(line, row) of each row of the values.csv of a signoff run, whose fields
    must match its header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error.strerror}") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise ValueError(f"{path}: no rows with the columns row, where, value, unit and netlist")
    for line, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise ValueError(f"{path}:{line}: the fields do not match the header")
    return list(enumerate(rows, 2))


def read_values(path):
    """Nominal figures by where, from the extracted rows of the values.csv of a
    signoff run."""
    found = {}
    extracted = False
    for line, row in values_rows(path):
        if not row["where"].split():
            raise ValueError(f"{path}:{line}: {row['row']} has no where")
        if "sample" in row["where"]:
            continue
        for key, (name, unit) in ROWS.items():
            if row["row"] != name:
                continue
            if row["netlist"] not in NETLISTS:
                raise ValueError(f"{path}: {name} at {row['where']} is on netlist {row['netlist']!r}, "
                                 f"not {' or '.join(NETLISTS)}")
            if row["netlist"] != "layout":
                continue
            extracted = True
            if row["unit"] != unit:
                raise ValueError(f"{path}: {name} at {row['where']} is in {row['unit']!r}, not {unit}")
            try:
                value = float(row["value"])
            except ValueError:
                raise ValueError(f"{path}: {name} at {row['where']} is not a number") from None
            figures = found.setdefault(row["where"], {})
            if key in figures:
                raise ValueError(f"{path}: {name} at {row['where']} appears twice on the extracted netlist")
            figures[key] = value
    if not extracted:
        raise ValueError(f"{path}: no {', '.join(name for name, _ in ROWS.values())} on the extracted netlist")
    return found


def own_figures(values, corner, path):
    """Figures of a corner at its own temperature, with nothing else changed."""
    figures, source = {}, {}
    for where, found in values.items():
        name, *changes = where.split()
        if name != corner["name"]:
            continue

        # conditions of the point
        conditions = {}
        for change in changes:
            setting, equals, value = change.partition("=")
            if not equals or not setting or not value:
                raise ValueError(f"{path}: can't read the condition {change!r} of {where!r}")
            conditions[setting] = value
        if "temp" in conditions:
            try:
                temperature = float(conditions["temp"])
            except ValueError:
                raise ValueError(f"{path}: temp of {where!r} is not a number") from None
            if "temp" not in corner or temperature != corner["temp"]:
                continue
            del conditions["temp"]
        if conditions:
            continue

        # Merge the bare corner with the corner at its own temperature: a row
        # without at, such as iip3, is written with no temperature.
        for key, value in found.items():
            if key in figures:
                raise ValueError(f"{path}: {ROWS[key][0]} at {corner['name']} appears twice, "
                                 f"at {source[key]!r} and {where!r}")
            figures[key], source[key] = value, where
    return figures


def corner_figures(values_path, limits_path):
    """FOM of each corner of the limits file at the corner's own temperature,
    with the figures it rests on."""
    corners = tomllib.loads(Path(limits_path).read_text()).get("corner", [])
    values = read_values(values_path)
    table = []
    for corner in corners:
        figures = own_figures(values, corner, values_path)
        missing = [ROWS[key][0] for key in ROWS if key not in figures]
        if missing:
            raise ValueError(f"{values_path}: no {', '.join(missing)} at {corner['name']}")
        power_mw = corner["vdd"] * figures["supply_ua"] * 1e-3
        merit = fom(figures["iip3_dbm"], figures["gain_db"], figures["nf_db"], power_mw)
        table.append((corner["name"], figures, power_mw, merit))
    if not table:
        raise ValueError(f"{limits_path}: no corners")
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m khoret.merit VALUES.csv LIMITS.toml", file=sys.stderr)
        return 2
    try:
        table = corner_figures(*argv)
    except (ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"merit: {error}", file=sys.stderr)
        return 1
    print("| Corner | Gain | NF | IIP3 | Power | FOM |")
    print("|---|---|---|---|---|---|")
    for name, figures, power_mw, merit in table:
        print(f"| {name} | {figures['gain_db']:.2f} dB | {figures['nf_db']:.2f} dB | {figures['iip3_dbm']:.2f} dBm "
              f"| {power_mw * 1e3:.1f} uW | {merit:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
