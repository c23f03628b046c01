# ---------------------------------------------------------------------------
# test_extract.py: the joined R and C extraction of lna24
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from khoret import extract

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "extract"

BUILT        = ROOT / extract.OUT
BUILT_MAGIC  = ROOT / extract.MAGIC
BUILT_RECORD = ROOT / extract.RECORD

UNITS = {"p": 1e-12, "f": 1e-15, "a": 1e-18}


def joined(tmp_path, magic=None, record=CASES / "record.json"):
    out = tmp_path / "lna24.spice"
    extract.write_extracted(magic or case_copy(tmp_path), record, CASES / "schematic.spice", out)
    return out


def cards(path):
    return [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


def case_copy(tmp_path):
    """A copy of the Magic cases, under Magic's own file names, that a test may change."""
    folder = tmp_path / "magic"
    if folder.exists():
        return folder
    shutil.copytree(CASES / "magic", folder)
    for style in extract.STYLES:
        for kept, name in (("lna24_wiring.res.txt", "lna24_wiring.res.ext"), ("lna24_wiring.ext.txt", "lna24_wiring.ext")):
            (folder / style / kept).rename(folder / style / name)
    return folder


def change(folder, name, old, new):
    for style in extract.STYLES:
        path = folder / style / name
        text = path.read_text()
        assert old in text, f"{path} has no {old!r}"
        path.write_text(text.replace(old, new))


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("word, value", [("0.19834p", 0.19834e-12), ("7.86585f", 7.86585e-15), ("0", 0.0),
                                         ("1e15", 1e15), ("2u", 2e-6), ("3meg", 3e6)])
def test_number(word, value):
    assert extract.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "f", "1.2.3f", "nan", "--1"])
def test_number_garbled(word):
    with pytest.raises(extract.ExtractionError):
        extract.number(word)


@pytest.mark.parametrize("node, name", [("xcore_e.n3", "xcore_e__n3"), ("a_n8290_n52960#", "a_n8290_n52960"),
                                        ("vss", "vss")])
def test_node_name(node, name):
    assert extract.node_name(node) == name


# ---------------------------------------------------------------------------
# Joining the copies
# ---------------------------------------------------------------------------
def test_join_cards_at_the_drawn_terminals(tmp_path):
    lines = cards(joined(tmp_path))
    assert lines[0] == [".subckt", "lna24", "rf_in", "rf_out", "en", "vdd", "vss"]
    transformers = [line for line in lines if "inductor3" in line]
    assert transformers == [["xcore_xt1", "xcore_e__inductor3_LA", "vss", "xcore_s__inductor3_LB", "vss",
                             "inductor3", "w=8u", "s=2.5u", "d=313u", "nr_r=2", "extracted=1"]]
    bipolars = sorted(line for line in lines if "npn13G2" in line)
    assert bipolars == [["xbias_xqr", "vbn", "vbn", "vss", "vss", "npn13G2", "Nx=1"],
                        ["xcore_xq1", "rf_out__npn13G2_1_c", "xcore_b__npn13G2_1_b", "xcore_e__npn13G2_1_e", "vss",
                         "npn13G2", "Nx=6"]]
    assert ["X0", "rf_in__t0", "xcore_e__t0", "cap_cmim", "l=34u", "w=34u"] in lines


def test_join_leaves_out_the_head_contact_of_a_resistor(tmp_path):
    lines = cards(joined(tmp_path))
    # Rb's head on xcore_b__t1 met only its 15 ohm poly contact, so it sits on xcore_b__n1
    assert ["X2", "xcore_b__n1", "vbn", "vss", "rppd", "l=20u", "w=0.5u"] in lines
    assert not any("xcore_b__t1" in line for line in lines)
    assert any(line[:3] == ["Rw2", "xcore_b", "xcore_b__n1"] for line in lines)


def test_join_keeps_a_resistor_end_that_scales_as_metal(tmp_path):
    folder = case_copy(tmp_path)
    for style, ohm in (("typ", "15"), ("hrhc", "30"), ("lrlc", "7.5")):
        path = folder / style / "lna24_wiring.res.ext"
        text = re.sub(r'"xcore_b.n1" "xcore_b.t1" \S+', f'"xcore_b.n1" "xcore_b.t1" {ohm}', path.read_text())
        path.write_text(text)
    lines = cards(joined(tmp_path, magic=folder))
    assert ["X2", "xcore_b__t1", "vbn", "vss", "rppd", "l=20u", "w=0.5u"] in lines


def test_join_takes_the_drawn_emitter_count(tmp_path):
    record = json.loads((CASES / "record.json").read_text())
    record["stubs"][0]["nx"] = 4
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    netlist = extract.read_extracted(joined(tmp_path, record=path))
    q1 = next(device for device in netlist.devices if device.name == "xcore_xq1")
    assert q1.parameters["nx"] == "4"


@pytest.mark.parametrize("style, factor", [("typ", 1.0), ("hrhc", 2.0), ("lrlc", 0.5)])
def test_each_style_takes_its_own_wiring(tmp_path, style, factor):
    netlist = extract.read_extracted(joined(tmp_path), style)
    resistors = {(a, b): ohm for _, a, b, ohm in netlist.resistors}
    assert resistors[("xcore_e__n0", "xcore_e__t0")] == pytest.approx(0.3 * factor)
    winding = {name: farads for name, _, _, farads in netlist.capacitors}
    assert winding["couter"] == pytest.approx(0.2e-12 * factor ** 0.1 / 2, rel=1e-5)


def test_join_windings_placed_as_model(tmp_path):
    lines = {line[0]: line[1:4] for line in cards(joined(tmp_path)) if line[0][0] in "cC"}
    # LA, LC, LB and B on their stub nodes; the halves at LC join vss to itself
    assert lines["cprimaryla"] == ["xcore_e__inductor3_LA", "vss", "6.5e-14"]
    assert lines["csecondarylb"] == ["xcore_s__inductor3_LB", "vss", "9e-14"]
    assert lines["couter"] == ["xcore_e__inductor3_LA", "vss", "1e-13"]
    assert lines["cinner"] == ["vss", "xcore_s__inductor3_LB", "1e-13"]
    assert "cprimarylc" not in lines and "csecondarylc" not in lines


def test_floating_metal_and_bodies_get_dc_paths(tmp_path):
    lines = cards(joined(tmp_path))
    assert ["Rfloat0", "a_n500_n600", "vss", "1e15"] in lines
    assert ["Rfloat1", "a_n700_n800", "vss", "1e15"] in lines


def test_banner_names_an_orphaned_island(tmp_path):
    text = joined(tmp_path).read_text()
    assert "*   a_n700_n800 on Metal5 at (40.00, 60.00) um" in text
    assert "a_n500_n600 on" not in text


def test_island_on_rf_wiring_fails(tmp_path):
    record = json.loads((CASES / "record.json").read_text())
    record["rf"].append(["xcore_b", "Metal5", 39.0, 59.0, 41.0, 61.0])
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(extract.ExtractionError, match="a_n700_n800 .* RF net xcore_b, so that route is cut"):
        joined(tmp_path, record=path)


def test_island_beside_rf_wiring_on_another_metal_passes(tmp_path):
    record = json.loads((CASES / "record.json").read_text())
    record["rf"].append(["xcore_b", "TopMetal1", 39.0, 59.0, 41.0, 61.0])
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    assert joined(tmp_path, record=path).is_file()


def test_unlabelled_net_on_a_device_is_a_cut_route(tmp_path):
    folder = case_copy(tmp_path)
    change(folder, "lna24_wiring.spice", "X1 xcore_s.t0 xcore_b.t0", "X1 xcore_s.t0 a_n10_n20#")
    change(folder, "lna24_wiring_c.spice", "X1 xcore_s xcore_b", "X1 xcore_s a_n10_n20#")
    with pytest.raises(extract.ExtractionError, match="a_n10_n20 reaches X1"):
        joined(tmp_path, magic=folder)


@pytest.mark.parametrize("old, new, match", [
    ("Xstub_npn13G2_1_0 rf_out xcore_b xcore_e", "Xstub_npn13G2_1_0 rf_out xcore_b vss", "emitter of xcore_xq1 is drawn on vss"),
    ("Xstub_inductor3_0 xcore_e xcore_s vss", "Xstub_inductor3_0 xcore_e xcore_b vss", "pin LB is drawn on xcore_b"),
], ids=["emitter", "transformer"])
def test_a_pin_drawn_on_another_net_fails(tmp_path, old, new, match):
    folder = case_copy(tmp_path)
    change(folder, "lna24_wiring.spice", old, new)
    with pytest.raises(extract.ExtractionError, match=match):
        joined(tmp_path, magic=folder)


def test_styles_with_other_devices_fail(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / "lrlc" / "lna24_wiring.spice"
    path.write_text(path.read_text().replace("l=34u w=34u", "l=30u w=34u"))
    with pytest.raises(extract.ExtractionError, match="lrlc extraction holds other devices"):
        joined(tmp_path, magic=folder)


@pytest.mark.parametrize("name", ["lna24_wiring.spice", "lna24_wiring_c.spice", "lna24_wiring.res.ext",
                                  "lna24_wiring.ext", "lna24_windings.spice"])
def test_missing_file_of_a_style_fails(tmp_path, name):
    folder = case_copy(tmp_path)
    (folder / "hrhc" / name).unlink()
    with pytest.raises(extract.ExtractionError, match="no such"):
        joined(tmp_path, magic=folder)
    assert not (tmp_path / "lna24.spice").exists()


def test_missing_record_fails_command(tmp_path, capsys):
    code = extract.main(["--magic", str(CASES / "magic"), "--record", str(tmp_path / "absent.json"),
                         "--schematic", str(CASES / "schematic.spice"), "--out", str(tmp_path / "lna24.spice")])
    assert code == 1
    assert "no such record" in capsys.readouterr().err


@pytest.mark.parametrize("line", ['resist "xcore_e" "xcore_e.n0"', 'resist "xcore_e" "nowhere" 0.2',
                                  'rnode "xcore_e" 0 1.5', 'resist "xcore_e" "xcore_e.n0" -0.2'])
def test_garbled_resistance_file_fails(tmp_path, line):
    folder = case_copy(tmp_path)
    path = folder / "typ" / "lna24_wiring.res.ext"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(extract.ExtractionError):
        joined(tmp_path, magic=folder)


def test_extracted_without_inductor3(tmp_path):
    path = joined(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "inductor3 " not in line))
    with pytest.raises(extract.ExtractionError, match="needs one inductor3 instance, has 0"):
        extract.read_extracted(path)


def test_extracted_inductor3_without_extracted_flag(tmp_path):
    path = joined(tmp_path)
    path.write_text(path.read_text().replace(" extracted=1", ""))
    with pytest.raises(extract.ExtractionError, match="extracted=1"):
        extract.read_extracted(path)


def test_extracted_with_a_garbled_scale(tmp_path):
    path = joined(tmp_path)
    path.write_text(path.read_text().replace("+wlrlc*0.5}", "+wnokit*0.5}", 1))
    with pytest.raises(extract.ExtractionError, match="scale term"):
        extract.read_extracted(path)


def test_wiring_copy_with_port_missing(tmp_path):
    folder = case_copy(tmp_path)
    change(folder, "lna24_wiring.spice", "lna24_wiring rf_in rf_out en vdd vss", "lna24_wiring rf_in rf_out vdd vss")
    with pytest.raises(extract.ExtractionError, match="wiring copy's ports"):
        joined(tmp_path, magic=folder)


def test_windings_copy_without_label(tmp_path):
    folder = case_copy(tmp_path)
    change(folder, "lna24_windings.spice", "secondary", "a_n2_n2#")
    with pytest.raises(extract.ExtractionError, match="lacks the label secondary"):
        joined(tmp_path, magic=folder)


def test_npn_without_schematic_match(tmp_path):
    folder = case_copy(tmp_path)
    change(folder, "lna24_wiring.spice", "Xstub_npn13G2_1_0 rf_out xcore_b", "Xstub_npn13G2_1_0 rf_out vbn")
    with pytest.raises(extract.ExtractionError, match="matches 0 devices of the schematic"):
        joined(tmp_path, magic=folder)


@pytest.mark.parametrize("style, said", [("hrhc", "EXTRACTION FAILED: no copy to extract"),
                                         ("nokit", "EXTRACTION FAILED: STYLE must be one of typ hrhc lrlc")])
def test_tcl_refuses(tmp_path, style, said):
    magic = shutil.which("magic")
    if magic is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("magic is not on PATH or PDK_ROOT is not set")
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "extract.tcl")],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            env=dict(os.environ, STYLE=style))
    assert said in result.stdout
    assert "EXTRACTION DONE" not in result.stdout


# ---------------------------------------------------------------------------
# The corner's style in ngspice
# ---------------------------------------------------------------------------
STYLE_DECK = """* wiring of the corner's style
.param via_cut={via_cut}
.subckt wire a b
{header}
{card}
.ends wire
V1 a 0 1
X1 a 0 wire
.control
op
let ohm = -1/i(V1)
echo "ohm = $&ohm"
.endc
.end
"""


@pytest.mark.parametrize("via_cut, ohm", [(9, 2.0), (20, 4.0), (5, 1.0), (7, None), (9.5, None)])
def test_ngspice_takes_the_style_of_via_cut(tmp_path, via_cut, ohm):
    header = [line for line in cards(joined(tmp_path)) if line[0] == ".param"]
    (_, base, scale), = extract.style_cards({("a", "b", 0): {"typ": 2.0, "hrhc": 4.0, "lrlc": 1.0}}, 1e12)
    deck = tmp_path / "style.sp"
    deck.write_text(STYLE_DECK.format(via_cut=via_cut, header="\n".join(" ".join(line) for line in header),
                                      card=f"R1 a b {base:g} {scale}"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.search(r"^ohm = (\S+)$", result.stdout, re.M)
    if ohm is None:
        assert result.returncode != 0 and not found, result.stdout + result.stderr
    else:
        assert found and float(found.group(1)) == pytest.approx(ohm), result.stdout + result.stderr


def test_style_cards_open_a_resistor_that_a_style_lacks():
    (_, base, scale), = extract.style_cards({("a", "b", 0): {"hrhc": 4.0}}, 1e12)
    assert base == 4.0
    assert scale == "scale={wtyp*1e+12+whrhc*1+wlrlc*1e+12}"


def test_kit_via_cut_of_each_style():
    """STYLES against the via1 contact of each variant in the kit's Magic rules, in mohm."""
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    found, variants = {}, []
    for line in tech.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = re.findall(r"\((\w*)\)", line)
        elif words[:2] == ["contact", "via1"]:
            for variant in variants:
                found.setdefault(variant or "typ", int(words[2]) / 1000)
    assert {style: found[style] for style in extract.STYLES} == extract.STYLES


@pytest.mark.parametrize("via_cut, style", [(9, "typ"), (20, "hrhc"), (5, "lrlc")])
def test_style_of_a_via_cut(tmp_path, via_cut, style):
    assert extract.style_of(joined(tmp_path), via_cut) == style


@pytest.mark.parametrize("via_cut", [7, 9.5])
def test_style_of_an_unknown_via_cut_fails(tmp_path, via_cut):
    with pytest.raises(extract.ExtractionError, match="0 wiring styles"):
        extract.style_of(joined(tmp_path), via_cut)


def test_every_locked_corner_takes_a_style():
    import tomllib
    corners = tomllib.loads((ROOT / "signoff" / "lna24.limits.toml").read_text())["corner"]
    assert {corner["params"]["via_cut"] for corner in corners} <= set(extract.STYLES.values())


# ---------------------------------------------------------------------------
# Series resistance
# ---------------------------------------------------------------------------
def test_effective_resistance_of_a_bridge():
    # 1 and 1 ohm in series, 2 ohm across: 2 || 2 = 1 ohm
    resistors = [("a", "m", 1.0), ("m", "b", 1.0), ("a", "b", 2.0)]
    assert extract.effective_resistance(resistors, "a", "b") == pytest.approx(1.0)
    assert extract.effective_resistance(resistors, "b", "a") == pytest.approx(1.0)
    assert extract.effective_resistance(resistors, "a", "a") == 0.0
    assert extract.effective_resistance(resistors, "a", "z") == math.inf


def test_effective_resistance_of_a_ladder():
    # unbalanced bridge, solved by hand with the symmetry V(d) = 1 - V(c): 7/5 ohm
    resistors = [("a", "c", 1.0), ("a", "d", 2.0), ("c", "d", 1.0), ("c", "b", 2.0), ("d", "b", 1.0)]
    assert extract.effective_resistance(resistors, "a", "b") == pytest.approx(1.4)


def test_effective_resistance_refuses_a_short():
    with pytest.raises(extract.ExtractionError, match="a resistor of 0 ohm"):
        extract.effective_resistance([("a", "b", 0.0)], "a", "b")


def case_netlist(tmp_path, style="hrhc"):
    return extract.read_extracted(joined(tmp_path), style)


CASE_NETS = ("xcore_e", "xcore_b", "rf_out", "xcore_s", "rf_in")


def test_series_resistance_of_the_case(tmp_path):
    netlist = case_netlist(tmp_path)
    found = {net: extract.series_resistance(netlist, net) for net in CASE_NETS}
    # hrhc doubles typ: e 0.1 + 0.2 + 0.3 to Cin, b 0.5 + 2 to Rb, rf_out 0.4 to the port
    assert found["xcore_e"] == (pytest.approx(1.2), "xcore_e__t0")
    assert found["xcore_b"] == (pytest.approx(3.0), "xcore_b__t0")
    assert found["rf_out"] == (pytest.approx(0.8), "rf_out")
    assert found["xcore_s"] == (pytest.approx(1.8), "xcore_s__t0")
    assert found["rf_in"] == (pytest.approx(0.04), "rf_in__t0")


def netlist_with(net, ends, starts=None):
    """A small netlist: one start pin of net and far ends at the given ohm."""
    devices, resistors = [], []
    if net in ("xcore_e", "xcore_b", "rf_out"):
        pins = {"rf_out": 0, "xcore_b": 1, "xcore_e": 2}
        nodes = ["rf_out__q", "xcore_b__q", "xcore_e__q", "vss"]
        devices.append(extract.Device("xcore_xq1", nodes, "npn13G2", {"nx": "8"}))
        start = nodes[pins[net]]
    elif net == "xcore_s":
        start = "xcore_s__lb"
        devices.append(extract.Device("xcore_xt1", ["xcore_e__la", "vss", start, "vss"], "inductor3", {"extracted": "1"}))
    elif net == "rf_in":
        start = "rf_in"
    elif net == "xcore_mid":
        start = "xcore_mid__rsp2"
        devices.append(extract.Device("xcore_xrsp2", ["xcore_sp__rsp2", start, "vss"], "rppd", {}))
    else:
        # M1's terminal reaches its Metal1 pin through 20 ohm of contacts
        terminal = f"{net}__m1"
        nodes = ["rf_out__d", terminal, "xcore_sp__s", "xcore_sp__s"] if net == "g" else \
            ["rf_out__d", "g__g", terminal, terminal]
        devices.append(extract.Device("X9", nodes, "sg13_lv_pmos", {}))
        start = f"{net}__metal1"
        resistors.append(("Rwc", terminal, start, 20.0))
    for index, ohm in enumerate(ends):
        end = net if index == 0 and net == "rf_out" else f"{net}__far{index}"
        if net == "xcore_mid":
            devices.append(extract.Device(f"X{index}", ["vdd", end, "vss"], "rppd", {}))
        else:
            devices.append(extract.Device(f"X{index}", [end, "vss"], "cap_cmim", {}))
        resistors.append((f"Rw{index}", start, end, ohm))
    return extract.Netlist("lna24", list(extract.PORTS), devices, [], resistors)


@pytest.mark.parametrize("net", list(extract.RESISTANCE_BUDGET))
@pytest.mark.parametrize("share, missed", [(0.999, False), (1.001, True)])
def test_resistance_budget_just_past_each_limit(net, share, missed):
    limit = extract.RESISTANCE_BUDGET[net]
    ohm, _ = extract.series_resistance(netlist_with(net, [limit * share]), net)
    assert (ohm > limit) is missed


@pytest.mark.parametrize("ends", [[0.2, 0.9], [0.9, 0.2]])
def test_series_resistance_takes_the_farthest_end_in_either_order(ends):
    ohm, end = extract.series_resistance(netlist_with("xcore_e", ends), "xcore_e")
    assert ohm == pytest.approx(0.9)
    assert end == f"xcore_e__far{ends.index(0.9)}"


def test_resistor_ends_feed_the_net_apart_from_its_route(tmp_path):
    netlist = case_netlist(tmp_path)
    # Rb's end: 0.5 + 2 ohm at typ, doubled at hrhc; Cb's plate: 0.5 + 1
    assert extract.series_resistance(netlist, "xcore_b", feeds=True) == (pytest.approx(5.0), "xcore_b__n1")
    assert extract.series_resistance(netlist, "xcore_b") == (pytest.approx(3.0), "xcore_b__t0")
    assert extract.series_resistance(netlist, "xcore_e", feeds=True) == (0.0, None)


def test_mid_runs_between_the_halves_of_rsp_and_the_sense_resistor_feeds_it():
    netlist = netlist_with("xcore_mid", [1.0])
    netlist.devices.append(extract.Device("xcore_xrsen", ["xcore_mid__rsen", "sense", "vss"], "rppd", {}))
    netlist.resistors.append(("Rws", "xcore_mid__rsp2", "xcore_mid__rsen", 4.0))
    assert extract.series_resistance(netlist, "xcore_mid") == (pytest.approx(1.0), "xcore_mid__far0")
    assert extract.series_resistance(netlist, "xcore_mid", feeds=True) == (pytest.approx(4.0), "xcore_mid__rsen")


def test_a_transistor_pin_is_past_its_contacts():
    netlist = netlist_with("xcore_sp", [2.0])
    assert extract.series_resistance(netlist, "xcore_sp") == (pytest.approx(2.0), "xcore_sp__far0")
    # a second resistor on the terminal leaves it where it is
    netlist.resistors.append(("Rwx", "xcore_sp__m1", "xcore_sp__far0", 1e6))
    ohm, _ = extract.series_resistance(netlist, "xcore_sp")
    assert ohm == pytest.approx(1 / (1 / 22.0 + 1e-6))


def test_an_hbt_pin_is_its_own_node():
    netlist = netlist_with("xcore_e", [0.6])
    assert extract.series_resistance(netlist, "xcore_e") == (pytest.approx(0.6), "xcore_e__far0")


def test_netlist_without_resistors_misses_every_budget(tmp_path):
    netlist = case_netlist(tmp_path)
    netlist.resistors = []
    for net in CASE_NETS:
        ohm, _ = extract.series_resistance(netlist, net)
        assert not ohm <= extract.RESISTANCE_BUDGET[net]


def test_series_resistance_without_a_start_pin_fails(tmp_path):
    netlist = case_netlist(tmp_path)
    netlist.devices = [device for device in netlist.devices if device.model != "npn13G2"]
    with pytest.raises(extract.ExtractionError, match="no device pin to start"):
        extract.series_resistance(netlist, "xcore_e")


# ---------------------------------------------------------------------------
# Sum of the copies, on the built extraction
# ---------------------------------------------------------------------------
def magic_capacitors(path):
    """(a, b, F) of a Magic netlist, read apart from khoret.extract."""
    found = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([pfa]?)\s*(\$.*)?$", line)
        if match:
            value = float(match.group(3)) * UNITS.get(match.group(4), 1.0)
            found.append((match.group(1).rstrip("#"), match.group(2).rstrip("#"), value))
    return found


def copy_shares(wiring_path, windings_path):
    """{net: F} that each net takes from the two copies, the windings spread as the model spreads its own."""
    shares = {}

    def add(a, b, farads):
        if a != b:
            shares[a] = shares.get(a, 0.0) + farads
            shares[b] = shares.get(b, 0.0) + farads

    for a, b, farads in magic_capacitors(wiring_path):
        add(a, b, farads)

    ends = {"primary": ("xcore_e", "vss"), "secondary": ("vss", "xcore_s")}
    for a, b, farads in magic_capacitors(windings_path):
        if {a, b} == {"primary", "secondary"}:
            add("xcore_e", "vss", farads / 2)
            add("vss", "xcore_s", farads / 2)
        else:
            winding = a if a in ends else b
            for end in ends[winding]:
                add(end, "vss", farads / 2)
    return shares


def assert_sum_of_copies(netlist, expected):
    found = extract.net_capacitance(netlist)
    differ = [f"{net}: {found.get(net, 0.0) * 1e15:.4f} fF in the netlist, {expected.get(net, 0.0) * 1e15:.4f} fF "
              "in the two copies"
              for net in sorted(set(found) | set(expected))
              if not math.isclose(found.get(net, 0.0), expected.get(net, 0.0), rel_tol=1e-4, abs_tol=1e-20)]
    assert not differ, "net capacitance differs from the sum of the two copies: " + "; ".join(differ)


@pytest.mark.parametrize("style", list(extract.STYLES))
def test_sum_of_copies(style):
    netlist = extract.read_extracted(BUILT, style)
    expected = copy_shares(BUILT_MAGIC / style / "lna24_wiring_c.spice", BUILT_MAGIC / style / "lna24_windings.spice")
    assert expected, "the copies' Magic netlists hold no capacitance"
    assert_sum_of_copies(netlist, expected)


@pytest.mark.parametrize("style", list(extract.STYLES))
def test_case_sum_of_copies(tmp_path, style):
    netlist = extract.read_extracted(joined(tmp_path), style)
    expected = copy_shares(CASES / "magic" / style / "lna24_wiring_c.spice", CASES / "magic" / style / "lna24_windings.spice")
    assert_sum_of_copies(netlist, expected)


def test_sum_of_copies_just_past_tolerance(tmp_path):
    netlist = extract.read_extracted(joined(tmp_path))
    expected = copy_shares(CASES / "magic" / "typ" / "lna24_wiring_c.spice", CASES / "magic" / "typ" / "lna24_windings.spice")
    assert_sum_of_copies(netlist, {net: farads * 1.00009 for net, farads in expected.items()})
    with pytest.raises(AssertionError, match="rf_out"):
        assert_sum_of_copies(netlist, dict(expected, rf_out=expected["rf_out"] * 1.00011))


def test_sum_of_copies_sees_a_lost_copy(tmp_path):
    netlist = extract.read_extracted(joined(tmp_path))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt lna24_wiring rf_in rf_out en vdd vss\n.ends\n")
    with pytest.raises(AssertionError, match="differs from the sum"):
        assert_sum_of_copies(netlist, copy_shares(empty, CASES / "magic" / "typ" / "lna24_windings.spice"))


def test_wiring_carries_resistance():
    netlist = extract.read_extracted(BUILT, "hrhc")
    wires = {extract.base_net(a) for name, a, b, _ in netlist.resistors if not name.lower().startswith("rfloat")}
    missing = [net for net in extract.RF_NETS if net not in wires]
    assert not missing, f"no wiring resistance on {', '.join(missing)}"


# ---------------------------------------------------------------------------
# Resistance budget of the built extraction
# ---------------------------------------------------------------------------
def test_resistance_budget():
    found, misses = extract.resistance_misses(extract.read_extracted(BUILT, "hrhc"))
    typical, _ = extract.resistance_misses(extract.read_extracted(BUILT, "typ"))
    print()
    netlist = extract.read_extracted(BUILT, "hrhc")
    print(f"{'net':<10} {'ss ohm':>9} {'tt ohm':>9} {'budget':>7}  {'feeds ohm':>9}  far end at ss")
    for net, (ohm, end) in found.items():
        feed, _ = extract.series_resistance(netlist, net, feeds=True)
        print(f"{net:<10} {ohm:9.3f} {typical[net][0]:9.3f} {extract.RESISTANCE_BUDGET[net]:7g}  {feed:9.3f}  {end}")
    assert not misses, "series resistance over budget at ss: " + "; ".join(misses)


# ---------------------------------------------------------------------------
# Hand calculation of one net
# ---------------------------------------------------------------------------
# Kit's Magic rules (ihp-sg13g2 extraction style, nominal variant), aF/um2 and aF/um
TM2_AREA, TM2_FRINGE = 3.233, 31.175
TM1_AREA, TM1_FRINGE = 5.649, 37.383

# resistance classes of the node records in Magic's .ext, in the order of the
# kit's resist lines: pwell, hvndiffres, Metal1 to Metal5, TopMetal1, TopMetal2
TM1_CLASS, TM2_CLASS = 7, 8


def node_geometry(ext_path, node):
    """(area um2, perimeter um) of each resistance class of a node in a Magic .ext file."""
    text = Path(ext_path).read_text()
    scale = re.search(r"^scale \S+ \S+ (\S+)", text, re.M)
    record = re.search(rf'^node "{node}" .*$', text, re.M)
    if not scale or not record:
        pytest.fail(f"{ext_path} has no scale line or no node {node}")
    unit = float(scale.group(1)) / 100
    fields = record.group(0).split()[7:]
    pairs = [(int(fields[i]) * unit ** 2, int(fields[i + 1]) * unit) for i in range(0, len(fields) - 1, 2)]
    return pairs


def primary_by_hand(geometry, pairs):
    """Primary winding to substrate: area and fringe of both top metals.

    The outer edge of the outer primary turn, four sides of outer_um, faces
    nothing. Every other TopMetal2 edge of the primary faces a secondary turn
    a space away and keeps the share (2/pi) atan(space / 15.47 um) of its
    fringe, as Magic's side halo gives it. The TopMetal1 underpass takes its
    whole fringe.
    """
    area_tm2, perimeter_tm2 = pairs[TM2_CLASS]
    area_tm1, perimeter_tm1 = pairs[TM1_CLASS]
    free = 4 * geometry["outer_um"]
    kept = 2 / math.pi * math.atan(geometry["space_um"] / 15.47)
    attofarads = (area_tm2 * TM2_AREA + (free + (perimeter_tm2 - free) * kept) * TM2_FRINGE
                  + area_tm1 * TM1_AREA + perimeter_tm1 * TM1_FRINGE)
    return attofarads * 1e-18


def near_hand(hand, magic):
    return abs(hand / magic - 1) <= 0.10


def test_primary_winding_against_hand():
    geometry = json.loads((ROOT / "build" / "cells" / "lna24.json").read_text())["transformer"]
    pairs = node_geometry(BUILT_MAGIC / "typ" / "lna24_windings.ext", "primary")
    hand = primary_by_hand(geometry, pairs)
    magic = extract.winding_capacitances(extract.read_magic(ROOT / extract.WINDINGS))["primary"]
    print(f"primary to substrate: hand {hand * 1e15:.1f} fF (TopMetal2 {pairs[TM2_CLASS][0]:.0f} um2, "
          f"{pairs[TM2_CLASS][1]:.0f} um), Magic {magic * 1e15:.1f} fF")
    assert near_hand(hand, magic)


@pytest.mark.parametrize("ratio, expected", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_hand_tolerance_just_past_limit(ratio, expected):
    assert near_hand(ratio * 130e-15, 130e-15) is expected


# ---------------------------------------------------------------------------
# Wiring capacitance budget
# ---------------------------------------------------------------------------
def test_bottom_plate_hand():
    # 25 um MIM: plate 26.2 um square, 686.44 um2 * 7.136 + 104.8 um * 27.527 aF
    assert extract.bottom_plate(25, 25) == pytest.approx((686.44 * 7.136 + 104.8 * 27.527) * 1e-18)


def budget_netlist(tmp_path, substrate, coupling, extra=""):
    """The joined case netlist with its rf_out and xcore_sp wiring and one RF coupling set."""
    path = joined(tmp_path)
    text, count = re.subn(r"^(Cw\d+ rf_out vss) \S+ ", rf"\g<1> {substrate['rf_out']:.6g} ", path.read_text(),
                          flags=re.M)
    assert count == 1
    text = text.replace(".ends lna24", f"Cw90 xcore_sp vss {substrate['xcore_sp']:.6g}\n"
                                       f"Cw91 g xcore_sp {coupling:.6g}\n"
                                       f"X90 xcore_e xcore_sp__t0 cap_cmim w=36u l=36u\n{extra}.ends lna24")
    path.write_text(text)
    return extract.read_extracted(path)


@pytest.mark.parametrize("rf_out, xcore_sp, coupling, missed", [
    (9.99e-15,  10e-15,    1e-15,    []),
    (10.01e-15, 10e-15,    1e-15,    ["rf_out"]),
    (5e-15,     19.99e-15, 1e-15,    []),
    (5e-15,     20.01e-15, 1e-15,    ["xcore_sp"]),
    (5e-15,     10e-15,    2.99e-15, []),
    (5e-15,     10e-15,    3.01e-15, ["g to xcore_sp"]),
])
def test_budget_just_past_limits(tmp_path, rf_out, xcore_sp, coupling, missed):
    plate = extract.bottom_plate(36, 36)
    netlist = budget_netlist(tmp_path, {"rf_out": rf_out, "xcore_sp": xcore_sp + plate}, coupling)
    nets, couplings = extract.budget(netlist)
    assert nets["xcore_sp"]["plate"] == pytest.approx(plate)
    assert nets["xcore_sp"]["wiring"] == pytest.approx(xcore_sp)
    misses = extract.budget_misses(nets, couplings)
    assert [miss.split(":")[0] for miss in misses] == missed


@pytest.mark.parametrize("pair, missed", [(("rf_out", "vbn"), ["rf_out to vbn"]), (("en", "vbn"), [])])
def test_budget_counts_coupling_to_a_quiet_net(tmp_path, pair, missed):
    netlist = budget_netlist(tmp_path, {"rf_out": 5e-15, "xcore_sp": 10e-15 + extract.bottom_plate(36, 36)}, 1e-15,
                             f"Cw92 {pair[0]} {pair[1]} 3.01e-15\n")
    nets, couplings = extract.budget(netlist)
    assert [miss.split(":")[0] for miss in extract.budget_misses(nets, couplings)] == missed


@pytest.mark.parametrize("plates, missed", [("X91 g xcore_sp cap_cmim w=8u l=8u\n", []), ("", ["g to xcore_sp"])])
def test_budget_leaves_out_coupling_across_a_mim(tmp_path, plates, missed):
    netlist = budget_netlist(tmp_path, {"rf_out": 5e-15, "xcore_sp": 10e-15 + extract.bottom_plate(36, 36)}, 3.01e-15,
                             plates)
    nets, couplings = extract.budget(netlist)
    assert [miss.split(":")[0] for miss in extract.budget_misses(nets, couplings)] == missed


def test_wiring_budget():
    nets, couplings = extract.budget(extract.read_extracted(BUILT))
    print()
    print(f"{'net':<10} {'wiring fF':>10} {'MIM plate fF':>13} {'budget fF':>10}")
    for net, figures in nets.items():
        limit = "printed" if figures["limit"] is None else f"{figures['limit'] * 1e15:g}"
        print(f"{net:<10} {figures['wiring'] * 1e15:10.2f} {figures['plate'] * 1e15:13.2f} {limit:>10}")
    for (a, b), farads in sorted(couplings.items(), key=lambda item: -item[1]):
        print(f"coupling {a} to {b}: {farads * 1e15:.2f} fF")
    misses = extract.budget_misses(nets, couplings)
    assert not misses, "wiring budget missed: " + "; ".join(misses)
