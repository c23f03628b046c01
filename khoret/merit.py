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


def read_values(path):
    """Nominal figures by corner from the values.csv of a signoff run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error.strerror}") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ValueError(f"{path}: no rows with the columns row, where, value and unit")

    found = {}
    for row in rows:
        if "sample" in row["where"]:
            continue
        for key, (name, unit) in ROWS.items():
            if row["row"] != name:
                continue
            if row["unit"] != unit:
                raise ValueError(f"{path}: {name} at {row['where']} is in {row['unit']!r}, not {unit}")
            try:
                value = float(row["value"])
            except ValueError:
                raise ValueError(f"{path}: {name} at {row['where']} is not a number") from None
            found.setdefault(row["where"], {})[key] = value
    return found


def corner_figures(values_path, limits_path):
    """FOM of each corner of the limits file, with the figures it rests on."""
    corners = tomllib.loads(Path(limits_path).read_text()).get("corner", [])
    values = read_values(values_path)
    table = []
    for corner in corners:
        figures = values.get(corner["name"], {})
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
