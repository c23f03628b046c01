# ---------------------------------------------------------------------------
# make_cases.py: writes the Magic cases of the extraction tests
# ---------------------------------------------------------------------------
# Run from this folder with python3 make_cases.py; it writes magic/STYLE/ and
# record.json, which are committed. The netlists have the form of Magic's
# ext2spice and extresist output for the small schematic.spice beside them.
# Magic's .res.ext and .ext files are written as .res.txt and .ext.txt, which
# the tests copy back to Magic's names, since no .ext file is committed.
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent

# resistance of each style against typ, as a via-dominated net scales, and
# as a poly contact scales
STYLES  = {"typ": 1.0, "hrhc": 2.0, "lrlc": 0.5}
CONTACT = {"typ": 1.0, "hrhc": 20 / 15, "lrlc": 8 / 15}

STUBS = """
* Black-box entry subcircuit for stub_npn13G2_1 abstract view
.subckt stub_npn13G2_1 c b e
.ends

* Black-box entry subcircuit for stub_npn13G2_2 abstract view
.subckt stub_npn13G2_2 c b e
.ends

* Black-box entry subcircuit for stub_inductor3 abstract view
.subckt stub_inductor3 LA LB LC
.ends
"""

DEVICES = [
    ("X0", "rf_in{t0} xcore_e{t0}", "cap_cmim l=34u w=34u"),
    ("X1", "xcore_s{t0} xcore_b{t0}", "cap_cmim l=25u w=25u"),
    ("X2", "xcore_b{t1} vbn vss", "rppd l=20u w=0.5u"),
    ("X3", "vbn en vss vss", "sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u"),
]

# (a, b, ohm at typ); the last is the poly contact of Rb's head
NETWORK = [
    ("stub_npn13G2_1_0/e", "xcore_e", 0.10),
    ("xcore_e", "xcore_e.n0", 0.20),
    ("xcore_e.n0", "xcore_e.t0", 0.30),
    ("xcore_e.n0", "stub_inductor3_0/LA", 0.05),
    ("stub_npn13G2_1_0/b", "xcore_b", 0.50),
    ("xcore_b", "xcore_b.t0", 1.00),
    ("xcore_b", "xcore_b.n1", 2.00),
    ("xcore_b.n1", "xcore_b.t1", 15.0),
    ("stub_npn13G2_1_0/c", "rf_out", 0.40),
    ("rf_in", "rf_in.t0", 0.02),
    ("stub_inductor3_0/LB", "xcore_s", 0.30),
    ("xcore_s", "xcore_s.t0", 0.60),
]

CAPACITORS = [
    ("rf_out", "xcore_b", "0.5f"),
    ("rf_out", "vss", "12f"),
    ("xcore_b", "vss", "9f"),
    ("xcore_e", "vss", "30f"),
    ("xcore_s", "vss", "20f"),
    ("a_n500_n600#", "vss", "4f"),
    ("a_n500_n600#", "vbn", "0.25f"),
    ("a_n700_n800#", "vss", "1f"),
    ("rf_in", "vss", "2f"),
    ("en", "vdd", "0"),
    ("vdd", "vss", "1.5p"),
]

# node records: floating resistor body and metal island, at points in um
RECORDS = [("a_n500_n600#", "pres", -100.0, -120.0), ("a_n700_n800#", "m5", 40.0, 60.0),
           ("xcore_e", "m1", 0.0, 0.0)]

RECORD = {
    "stubs": [
        {"cell": "stub_npn13G2_1", "model": "npn13G2", "nx": 6,
         "pins": {"c": ["Metal1", 0.0, 1.2], "b": ["Metal1", 0.0, -1.1], "e": ["Metal2", 0.0, 0.0]}},
        {"cell": "stub_npn13G2_2", "model": "npn13G2", "nx": 1,
         "pins": {"c": ["Metal1", 50.0, 1.2], "b": ["Metal1", 50.0, -1.1], "e": ["Metal2", 50.0, 0.0]}},
        {"cell": "stub_inductor3", "model": "inductor3",
         "pins": {"LA": ["TopMetal1", -20.0, 30.0], "LC": ["TopMetal2", 0.0, 30.0], "LB": ["TopMetal1", 20.0, 30.0]}},
    ],
    "labels": {"xcore_e": [-1.0, 0.0], "xcore_b": [1.0, -1.1], "xcore_s": [20.0, 20.0], "vbn": [50.0, 10.0]},
    "ports": ["en", "rf_in", "rf_out", "vdd", "vss"],
    "rf": [["xcore_e", "Metal5", -30.0, -5.0, 5.0, 5.0], ["xcore_b", "Metal5", 0.0, -10.0, 10.0, -2.0]],
}


def node(name, tag):
    return f"{name}.{tag}" if tag else name


def wiring(tagged):
    lines = ["* NGSPICE file created from lna24_wiring.ext - technology: ihp-sg13g2", STUBS,
             ".subckt lna24_wiring rf_in rf_out en vdd vss",
             "Xstub_npn13G2_1_0 rf_out xcore_b xcore_e stub_npn13G2_1",
             "Xstub_npn13G2_2_0 vbn vbn vss stub_npn13G2_2",
             "Xstub_inductor3_0 xcore_e xcore_s vss stub_inductor3"]
    for name, nodes, rest in DEVICES:
        words = []
        for word in nodes.split():
            base, _, tag = word.partition("{")
            words.append(node(base, tag.rstrip("}") if tagged else ""))
        lines.append(f"{name} {' '.join(words)} {rest}")
    return lines


def write_style(style, factor):
    folder = HERE / "magic" / style
    folder.mkdir(parents=True, exist_ok=True)
    spice = wiring(True) + [f"R{n} {a.replace('stub_npn13G2_1_0/', '').replace('stub_inductor3_0/', '')} {b} "
                            f"{ohm * factor + 0.0005:.6g}" for n, (a, b, ohm) in enumerate(NETWORK)]
    (folder / "lna24_wiring.spice").write_text("\n".join(spice + [".ends", ""]))
    lumped = wiring(False) + [f"C{n} {a} {b} {value}" for n, (a, b, value) in enumerate(CAPACITORS)]
    (folder / "lna24_wiring_c.spice").write_text("\n".join(lumped + [".ends", ""]))
    nodes = sorted({name for a, b, _ in NETWORK for name in (a, b)})
    res = ["scale 1000 1 0.5"] + [f'rnode "{name}" 0 1.5 0 0 0' for name in nodes]
    res += [f'resist "{a}" "{b}" {ohm * (CONTACT[style] if ohm == 15.0 else factor):.6g}' for a, b, ohm in NETWORK]
    (folder / "lna24_wiring.res.txt").write_text("\n".join(res + [""]))
    ext = ["timestamp 1", "version 8.3", "tech ihp-sg13g2", f"style ngspice({style})", "scale 1000 1 0.5"]
    ext += [f'node "{name}" 0 1000 {round(x / 0.005)} {round(y / 0.005)} {tile} 0 0' for name, tile, x, y in RECORDS]
    (folder / "lna24_wiring.ext.txt").write_text("\n".join(ext + [""]))
    windings = ["* NGSPICE file created from lna24_windings.ext - technology: ihp-sg13g2", "",
                ".subckt lna24_windings", f"C0 primary secondary {0.2 * factor ** 0.1:.6g}p",
                f"C1 primary sub {0.13 * factor ** 0.1:.6g}p", f"C2 secondary sub {0.18 * factor ** 0.1:.6g}p", ".ends"]
    (folder / "lna24_windings.spice").write_text("\n".join(windings + [""]))


if __name__ == "__main__":
    for style, factor in STYLES.items():
        write_style(style, factor)
    (HERE / "record.json").write_text(json.dumps(RECORD, indent=1) + "\n")
