# ---------------------------------------------------------------------------
# extract.py: extracted netlist of lna24 from two Magic copies
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL  = "lna24"
PORTS = ("rf_in", "rf_out", "en", "vdd", "vss")

MAGIC     = "build/extracted/magic"
RECORD    = "build/gds/lna24_wiring.json"
SCHEMATIC = "build/cells/lna24.spice"
OUT       = "build/extracted/lna24.spice"

# Magic's wiring styles and the Via1 to Via4 cut resistance of each, in ohm,
# from the kit's extraction rules; the corners select a style by via_cut
STYLES = {"typ": 9, "hrhc": 20, "lrlc": 5}

WIRING    = f"{MAGIC}/typ/lna24_wiring.spice"
WINDINGS  = f"{MAGIC}/typ/lna24_windings.spice"

WINDING_LABELS = ("primary", "secondary")

RF_NETS = ("rf_in", "rf_out", "xcore_e", "xcore_s", "xcore_b", "g", "xcore_sp", "xcore_mid")

# bias nets whose coupling to an RF net counts against the coupling budget
QUIET_NETS = ("vbn",)

# wiring budget per RF net, F to substrate; None is printed only
WIRING_BUDGET = {
    "rf_out":    10e-15,
    "g":         10e-15,
    "xcore_b":   10e-15,
    "xcore_sp":  20e-15,
    "xcore_mid": None,
    "xcore_e":   None,
    "rf_in":     None,
    "xcore_s":   None,
}
COUPLING_BUDGET = 3e-15

# series resistance per RF net at the ss wiring values, ohm
RESISTANCE_BUDGET = {
    "rf_in":     0.5,
    "xcore_e":   1.0,
    "xcore_sp":  3.0,
    "xcore_mid": 3.0,
    "xcore_b":   5.0,
    "xcore_s":   5.0,
    "rf_out":    5.0,
    "g":         10.0,
}

# Metal5 to substrate, from the kit's Magic extraction rules (defaultareacap
# and defaultperimeter of metal5), and the Metal5 plate of the kit's cmim
# PCell, which encloses the MIM by 0.6 um on every side
METAL5_AREA_AF_PER_UM2  = 7.136
METAL5_FRINGE_AF_PER_UM = 27.527
MIM_PLATE_ENCLOSURE_UM  = 0.6

# tile types of Magic's node records that are metal, and the drawn metal of each
METAL_TYPES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
               "m6": "TopMetal1", "m7": "TopMetal2"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class ExtractionError(ValueError):
    pass


# ---------------------------------------------------------------------------
# SPICE numbers and lines
# ---------------------------------------------------------------------------
def number(word):
    """A SPICE number such as 0.19834p, 2u or 1e-15, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not match:
        raise ExtractionError(f"not a number: {word!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ExtractionError(f"not a finite number: {word!r}")
    return value


def logical_lines(text):
    """(line number, line) with continuations joined and comments dropped."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"line {index}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((index, line.strip()))
    return lines


def split_card(words):
    """Nodes, model and parameters of an X card's words after its name."""
    position = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if position < 2:
        raise ExtractionError(f"card without nodes and model: {' '.join(words)}")
    parameters = {}
    for word in words[position:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ExtractionError(f"garbled parameter {word!r}")
        parameters[key.lower()] = value
    return words[:position - 1], words[position - 1], parameters


# ---------------------------------------------------------------------------
# Magic netlists
# ---------------------------------------------------------------------------
@dataclass
class Device:
    name:       str
    nodes:      list
    model:      str
    parameters: dict

    def card(self, name=None):
        words = [name or self.name, *self.nodes, self.model]
        words += [f"{key}={value}" for key, value in self.parameters.items()]
        return " ".join(words)


@dataclass
class Netlist:
    name:       str
    ports:      list
    devices:    list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors:  list = field(default_factory=list)
    blackboxes: dict = field(default_factory=dict)

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for _, a, b, _ in self.capacitors + self.resistors:
            found.update((a, b))
        return found


def read_magic(path, top=None):
    """The top subcircuit of a netlist that Magic's ext2spice wrote, with the ports of its black boxes.

    Every line must be understood. top names the subcircuit to read; without
    it the file must hold one subcircuit that is no black box.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist; make extract writes it")
    return parse_magic(path.read_text(errors="replace"), path, top)


def parse_magic(text, path, top=None):
    """read_magic on text already read; path names it in errors."""
    cells, current = {}, None
    for index, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise ExtractionError(f"{path}:{index}: a nested or nameless .subckt")
            if words[1] in cells:
                raise ExtractionError(f"{path}:{index}: a second .subckt {words[1]}")
            current = Netlist(words[1], words[2:])
            cells[words[1]] = current
            continue
        if current is None:
            raise ExtractionError(f"{path}:{index}: card outside a .subckt: {line[:80]}")
        if head == ".ends":
            current = None
        elif head.startswith("x"):
            nodes, model, parameters = split_card(words[1:])
            current.devices.append(Device(words[0], nodes, model, parameters))
        elif head.startswith("c") and len(words) == 4:
            current.capacitors.append((words[0], words[1], words[2], number(words[3])))
        elif head.startswith("r") and len(words) == 4:
            current.resistors.append((words[0], words[1], words[2], number(words[3])))
        else:
            raise ExtractionError(f"{path}:{index}: unexpected line: {line[:80]}")
    if current is not None:
        raise ExtractionError(f"{path}: the .subckt {current.name} has no .ends")

    boxes = {name: cell.ports for name, cell in cells.items()
             if not cell.devices and not cell.capacitors and not cell.resistors}
    tops = [cell for name, cell in cells.items() if name not in boxes] if top is None else \
        [cells[top]] if top in cells else []
    if len(tops) != 1:
        raise ExtractionError(f"{path}: needs one subcircuit {top or 'besides its black boxes'}, has {len(tops)}")
    netlist = tops[0]
    netlist.blackboxes = boxes
    return netlist


def read_resistance(path):
    """Resistor network of extresist's .res.ext: (the node names, [(a, b, ohm)])."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file; make extract writes it")
    nodes, resistors = set(), []
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] in ("scale", "device"):
            continue
        if words[0] == "rnode" and len(words) == 7:
            nodes.add(words[1].strip('"'))
        elif words[0] == "resist" and len(words) == 4:
            value = number(words[3])
            if value < 0:
                raise ExtractionError(f"{path}:{index}: negative resistance {value:g}")
            resistors.append((words[1].strip('"'), words[2].strip('"'), value))
        else:
            raise ExtractionError(f"{path}:{index}: unexpected line: {line[:80]}")
    for a, b, _ in resistors:
        if a not in nodes or b not in nodes:
            raise ExtractionError(f"{path}: a resistor between {a} and {b} reaches a node that is not listed")
    return nodes, resistors


def read_node_records(path):
    """{node: (tile type, x um, y um)} of the node records of a Magic .ext file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file; make extract writes it")
    text = path.read_text(errors="replace")
    scale = re.search(r"^scale (\S+) (\S+) (\S+)$", text, re.M)
    if not scale:
        raise ExtractionError(f"{path}: no scale line")
    unit = float(scale.group(3)) / 100
    records = {}
    for line in text.splitlines():
        if line.startswith("node "):
            words = line.split()
            if len(words) < 7:
                raise ExtractionError(f"{path}: short node record: {line[:80]}")
            records[words[1].strip('"')] = (words[6], int(words[4]) * unit, int(words[5]) * unit)
    return records


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def read_subcircuits(path):
    """{name: (ports, [(instance, nodes, model, parameters)])} of every .subckt in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such schematic; run make netlists")
    cells, current = {}, None
    for index, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes, model, parameters = split_card(words[1:])
            cells[current][1].append((words[0].lower(), [node.lower() for node in nodes], model, parameters))
        elif current is not None and not head.startswith("."):
            raise ExtractionError(f"{path}:{index}: unexpected schematic line: {line[:80]}")
    return cells


def flatten(cells, top=CELL):
    """Devices of top with flattened net names, x1/n becoming x1_n as signoff names them."""
    if top not in cells:
        raise ExtractionError(f"the schematic has no .subckt {top}")

    def walk(cell, prefix, nets):
        ports, instances = cells[cell]
        devices = []
        for name, nodes, model, parameters in instances:
            outer = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if model.lower() in cells:
                inner = dict(zip(cells[model.lower()][0], outer))
                devices += walk(model.lower(), f"{prefix}{name}_", inner)
            else:
                devices.append(Device(f"{prefix}{name}", outer, model, parameters))
        return devices

    ports = cells[top][0]
    return ports, walk(top, "", {port: port for port in ports})


# ---------------------------------------------------------------------------
# One style of the wiring copy
# ---------------------------------------------------------------------------
def node_name(node):
    """A Magic node name that ngspice and signoff take: xcore_e.n3 becomes xcore_e__n3, a_n8290_n52960# a_n8290_n52960."""
    return re.sub(r"[^\w]", "_", node.rstrip("#").replace(".", "__"))


def is_auto_name(net):
    """Magic's name for a net that carries no label."""
    return re.fullmatch(r"a_n?\d+_n?\d+#?", net) is not None


@dataclass
class Style:
    """The wiring copy in one of Magic's wiring styles, with its stub terminals resolved."""
    name:       str
    devices:    list
    stubs:      dict
    capacitors: list
    resistors:  list
    records:    dict


def read_style(folder, name, record, resistance=True):
    """Magic's netlist, resistor network and node records of the wiring copy in one style folder.

    Without resistance, every terminal sits on its net's one node and the
    netlist carries capacitance only, for comparison.
    """
    folder = Path(folder)
    netlist = read_magic(folder / "lna24_wiring.spice", "lna24_wiring")
    if sorted(netlist.ports) != sorted(PORTS):
        raise ExtractionError(f"the wiring copy's ports are {' '.join(netlist.ports) or 'none'}, "
                              f"expected {' '.join(PORTS)}")
    rnodes, network = read_resistance(folder / "lna24_wiring.res.ext")
    records = read_node_records(folder / "lna24_wiring.ext")

    stubs, devices = {}, []
    known = {stub["cell"]: stub for stub in record["stubs"]}
    for device in netlist.devices:
        if device.model not in netlist.blackboxes:
            devices.append(device)
            continue
        if device.model not in known:
            raise ExtractionError(f"{folder}: the black box {device.model} is no stub of the wiring copy's record")
        pins = netlist.blackboxes[device.model]
        if len(pins) != len(device.nodes):
            raise ExtractionError(f"{folder}: {device.name} has {len(device.nodes)} nets for the pins {' '.join(pins)}")
        instance = device.name[1:]
        nodes = {}
        for pin, net in zip(pins, device.nodes):
            raw = f"{instance}/{pin}"
            suffix = device.model[len("stub_"):]
            nodes[pin] = (net, f"{node_name(net)}__{suffix}_{pin}" if raw in rnodes else node_name(net))
        stubs[device.model] = nodes
    missing = set(known) - set(stubs)
    if missing:
        raise ExtractionError(f"{folder}: Magic's netlist lacks the stubs {', '.join(sorted(missing))}")

    renamed = {}
    for model, nodes in stubs.items():
        instance = next(device.name[1:] for device in netlist.devices if device.model == model)
        for pin, (_, node) in nodes.items():
            renamed[f"{instance}/{pin}"] = node

    def rename(node):
        return renamed.get(node, node_name(node))

    resistors = [(rename(a), rename(b), ohm) for a, b, ohm in network]
    lumped = read_magic(folder / "lna24_wiring_c.spice", "lna24_wiring")
    if [device.model for device in lumped.devices] != [device.model for device in netlist.devices]:
        raise ExtractionError(f"{folder}: the netlists with and without resistance hold other devices")
    capacitors = [(node_name(a), node_name(b), farads) for _, a, b, farads in lumped.capacitors]
    for a, b, farads in capacitors:
        if farads < 0:
            raise ExtractionError(f"{folder}: negative capacitance {farads:g} F between {a} and {b}")
    if not resistance:
        devices = [device for device in lumped.devices if device.model not in lumped.blackboxes]
        stubs = {model: {pin: (net, node_name(net)) for pin, (net, _) in nodes.items()} for model, nodes in stubs.items()}
        resistors = []
    devices = [Device(device.name, [node_name(node) for node in device.nodes], device.model, device.parameters)
               for device in devices]
    return Style(name, devices, stubs, capacitors, resistors, records)


# ---------------------------------------------------------------------------
# Joining the copies
# ---------------------------------------------------------------------------
def base_net(node):
    """The net of a node: xcore_e__n3 and xcore_e__npn13G2_1_e are on xcore_e."""
    return node.split("__", 1)[0]


def repaired_bipolars(style, record, schematic):
    """An npn13G2 card for each stub, matched to the schematic on collector and base, with the drawing's Nx."""
    wanted = [device for device in schematic if device.model.lower() == "npn13g2"]
    drawn = [stub for stub in record["stubs"] if stub["model"] == "npn13G2"]
    if len(drawn) != len(wanted):
        raise ExtractionError(f"the drawing holds {len(drawn)} npn13G2, the schematic {len(wanted)}")
    cards, used = [], set()
    for stub in drawn:
        nodes = style.stubs[stub["cell"]]
        (collector, c), (base, b), (emitter, e) = nodes["c"], nodes["b"], nodes["e"]
        matches = [one for one in wanted if one.nodes[:2] == [collector, base] and one.name not in used]
        if len(matches) != 1:
            raise ExtractionError(f"the npn13G2 drawn as {stub['cell']} on collector {collector} and base {base} "
                                  f"matches {len(matches)} devices of the schematic")
        one = matches[0]
        used.add(one.name)
        if emitter != one.nodes[2]:
            raise ExtractionError(f"the emitter of {one.name} is drawn on {emitter}, the schematic has {one.nodes[2]}")
        parameters = {key: value for key, value in one.parameters.items() if key != "nx"}
        cards.append(Device(one.name, [c, b, e, "vss"], one.model, {"Nx": str(stub["nx"]), **parameters}))
    return cards


def transformer_card(style, schematic):
    """The schematic's inductor3 at extracted=1, on the nodes of the drawn pins LA, LC and LB."""
    transformers = [device for device in schematic if device.model.lower() == "inductor3"]
    if len(transformers) != 1:
        raise ExtractionError(f"the schematic needs one inductor3, found {len(transformers)}")
    device = transformers[0]
    if len(device.nodes) != 4:
        raise ExtractionError(f"{device.name} needs the four nets LA LC LB B, has {device.nodes}")
    wanted = dict(zip(("LA", "LC", "LB", "B"), device.nodes))
    drawn = style.stubs.get("stub_inductor3")
    if drawn is None:
        raise ExtractionError("the wiring copy has no stub of the transformer pins")
    for pin in ("LA", "LC", "LB"):
        if pin not in drawn:
            raise ExtractionError(f"the wiring copy has no transformer pin {pin}")
        if drawn[pin][0] != wanted[pin]:
            raise ExtractionError(f"the transformer pin {pin} is drawn on {drawn[pin][0]}, the schematic has "
                                  f"{wanted[pin]}; a label is missing or a route is cut")
    nodes = [drawn["LA"][1], drawn["LC"][1], drawn["LB"][1], wanted["B"]]
    return Device(device.name, nodes, device.model, dict(device.parameters, extracted="1")), wanted


def winding_capacitances(windings):
    """Each winding's capacitance to substrate and the capacitance between the windings, in F."""
    nodes = windings.nodes()
    missing = [label for label in WINDING_LABELS if label not in nodes]
    if missing:
        raise ExtractionError(f"the windings copy lacks the label {', '.join(missing)}")
    others = nodes - set(WINDING_LABELS)
    if len(others) != 1:
        raise ExtractionError(f"the windings copy needs one substrate node besides the windings, has {sorted(others)}")
    if windings.devices or windings.resistors:
        raise ExtractionError("the windings copy holds devices or resistors; it must be the windings alone")
    substrate = others.pop()
    values = {}
    for _, a, b, farads in windings.capacitors:
        key = frozenset((a, b))
        values[key] = values.get(key, 0.0) + farads
    caps = {"primary":      values.get(frozenset(("primary", substrate)), 0.0),
            "secondary":    values.get(frozenset(("secondary", substrate)), 0.0),
            "interwinding": values.get(frozenset(WINDING_LABELS), 0.0)}
    empty = [name for name, farads in caps.items() if farads <= 0]
    if empty:
        raise ExtractionError(f"the windings copy gives no capacitance for {', '.join(empty)}")
    return caps


def winding_cards(caps, ends):
    """Capacitors of the windings between the inductor3 nodes, placed as the model places its own."""
    la, lc, lb, substrate = ends
    # Each winding's capacitance to substrate goes in halves to its two ends.
    # The interwinding capacitance goes as the model's couter and cinner: one
    # half between the dotted outer ends (LA and the LC end of the secondary),
    # the other between the inner ends (the LC end of the primary and LB).
    cards = [
        ("cprimaryla",   la, substrate, caps["primary"] / 2),
        ("cprimarylc",   lc, substrate, caps["primary"] / 2),
        ("csecondarylc", lc, substrate, caps["secondary"] / 2),
        ("csecondarylb", lb, substrate, caps["secondary"] / 2),
        ("couter",       la, lc,        caps["interwinding"] / 2),
        ("cinner",       lc, lb,        caps["interwinding"] / 2),
    ]
    return [card for card in cards if card[1] != card[2]]


def on_rf_wiring(record, metal, x, y):
    """The RF net whose drawn wiring on metal covers the point, or None."""
    for net, drawn, left, bottom, right, top in record["rf"]:
        if drawn == metal and left <= x <= right and bottom <= y <= top:
            return net
    return None


def floating_nodes(style, wired):
    """Nodes that only capacitors reach, as (node, kind, type, x, y); kind is island for metal."""
    found = []
    loose = {node for a, b, _ in style.capacitors for node in (a, b)} - wired
    records = {node_name(name): value for name, value in style.records.items()}
    for node in sorted(loose):
        if node not in records:
            raise ExtractionError(f"the {style.name} extraction has no node record of the floating node {node}")
        tile, x, y = records[node]
        found.append((node, "island" if tile in METAL_TYPES else "body", tile, x, y))
    return found


def cut_routes(style):
    """Nets that reach a device or stub but carry no label, so a route is cut or a label is lost."""
    found = {}
    for device in style.devices:
        for node in device.nodes:
            if is_auto_name(base_net(node)):
                found.setdefault(base_net(node), []).append(device.name)
    for cell, nodes in style.stubs.items():
        for pin, (net, _) in nodes.items():
            if is_auto_name(net):
                found.setdefault(net, []).append(f"{cell} pin {pin}")
    return found


# Magic's poly contact resistance in each style against typ, from the kit's
# rules (pc 15, 20 and 8 ohm a cut); the rppd model holds its heads' contact
# resistance in its end resistance rz, so these are not wiring
HEAD_CONTACT = {"typ": 1.0, "hrhc": 20 / 15, "lrlc": 8 / 15}
HEAD_TOLERANCE = 0.03


def drop_head_contacts(styles):
    """Each rppd end's own poly contact taken out of the wiring, in every style.

    An end qualifies when it meets exactly one resistor, the same in every
    style, which scales with the styles as a poly contact does. Returns the
    renamed ends {old node: new node}.
    """
    first = styles["typ"]
    merged = {}
    for device in first.devices:
        if device.model.lower() != "rppd":
            continue
        for end in device.nodes[:2]:
            found = {}
            for name, style in styles.items():
                touching = [(a, b, ohm) for a, b, ohm in style.resistors if end in (a, b) and a != b]
                found[name] = touching
            if any(len(touching) != 1 for touching in found.values()):
                continue
            other = {b if a == end else a for touching in found.values() for a, b, _ in touching}
            if len(other) != 1:
                continue
            base = found["typ"][0][2]
            if base <= 0 or any(abs(found[name][0][2] / base / ratio - 1) > HEAD_TOLERANCE
                                for name, ratio in HEAD_CONTACT.items()):
                continue
            merged[end] = other.pop()
    for style in styles.values():
        style.resistors = [(a, b, ohm) for a, b, ohm in style.resistors if a not in merged and b not in merged]
        style.devices = [Device(device.name, [merged.get(node, node) for node in device.nodes], device.model,
                                device.parameters) for device in style.devices]
    return merged


def join(styles, windings, record, schematic_path):
    """Lines of the extracted lna24: devices once, then each style's wiring R and C under .if on via_cut."""
    ports, schematic = flatten(read_subcircuits(schematic_path))
    if tuple(ports) != PORTS:
        raise ExtractionError(f"the schematic's lna24 has the ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    if set(styles) != set(STYLES) or set(windings) != set(STYLES):
        raise ExtractionError(f"the extraction needs the styles {', '.join(STYLES)}")
    first = styles["typ"]
    for name, style in styles.items():
        if [device.card() for device in style.devices] != [device.card() for device in first.devices] or \
                style.stubs != first.stubs:
            raise ExtractionError(f"the {name} extraction holds other devices or terminals than the typ one")

    heads = drop_head_contacts(styles)
    cut = cut_routes(first)
    if cut:
        raise ExtractionError("nets without a label reach devices, so a route is cut or a label is lost: " +
                              "; ".join(f"{net} reaches {', '.join(sorted(names))}" for net, names in sorted(cut.items())))
    bipolars = repaired_bipolars(first, record, schematic)
    transformer, _ = transformer_card(first, schematic)

    wired = {node for device in first.devices + bipolars + [transformer] for node in device.nodes} | set(PORTS)
    wired |= {node for nodes in first.stubs.values() for _, node in nodes.values()}
    for style in styles.values():
        wired |= {node for a, b, _ in style.resistors for node in (a, b)}
    for style in styles.values():
        split = {base_net(node) for node in wired if "__" in node}
        lost = sorted({node for a, b, _ in style.capacitors for node in (a, b)} & split - wired)
        if lost:
            raise ExtractionError(f"the {style.name} extraction splits {', '.join(lost)} by resistance but has no "
                                  "node of that name to hold its capacitance")
    floating = floating_nodes(first, wired)
    islands = [item for item in floating if item[1] == "island"]
    for node, _, tile, x, y in islands:
        net = on_rf_wiring(record, METAL_TYPES[tile], x, y)
        if net is not None:
            raise ExtractionError(f"the metal island {node} at ({x:.2f}, {y:.2f}) um on {METAL_TYPES[tile]} lies on "
                                  f"the drawn wiring of the RF net {net}, so that route is cut")

    lines = [".param wguard={1/((via_cut==" + ")+(via_cut==".join(str(ohm) for ohm in STYLES.values()) + "))}",
             ".param " + " ".join(f"w{name}={{(via_cut=={ohm})*wguard}}" for name, ohm in STYLES.items()),
             "", "* Magic's devices of the wiring copy"]
    lines += [device.card() for device in first.devices]
    lines += ["", "* npn13G2 cards at the drawn terminals, with the drawn emitter count"]
    lines += [device.card() for device in bipolars]
    lines += ["", "* transformer at the drawn pins, its capacitance in the wiring below"]
    lines.append(transformer.card())
    if floating:
        lines += ["", "* DC paths of metal and resistor bodies that only capacitors reach"]
        lines += [f"Rfloat{n} {node} vss 1e15" for n, (node, *_rest) in enumerate(floating)]

    resistors, capacitors, turns = {}, {}, {}
    for name, style in styles.items():
        seen = {}
        for a, b, ohm in style.resistors:
            if a == b:
                continue
            pair = tuple(sorted((a, b)))
            seen[pair] = seen.get(pair, -1) + 1
            resistors.setdefault((*pair, seen[pair]), {})[name] = ohm
        for a, b, farads in style.capacitors:
            if a != b and farads != 0:
                values = capacitors.setdefault(tuple(sorted((a, b))), {})
                values[name] = values.get(name, 0.0) + farads
        for card, a, b, farads in winding_cards(winding_capacitances(windings[name]), transformer.nodes):
            turns.setdefault((card, a, b), {})[name] = farads

    lines += ["", "* wiring R and C, at the typ style's value times the scale of the corner's style"]
    lines += [f"Rw{n} {a} {b} {base:.6g} {scale}" for n, ((a, b, _), base, scale)
              in enumerate(style_cards(resistors, 1e12))]
    lines += [f"Cw{n} {a} {b} {base:.6g} {scale}" for n, ((a, b), base, scale)
              in enumerate(style_cards(capacitors, 0.0))]
    lines += ["", "* winding capacitance of the windings copy"]
    lines += [f"{card} {a} {b} {base:.6g} {scale}" for (card, a, b), base, scale in style_cards(turns, 0.0)]
    return lines, islands, floating, heads


def style_cards(elements, absent):
    """(key, base value, scale) of elements that hold a value for some styles.

    The base is the typ value, or the first style's where typ has none; a
    style that lacks the element scales it by absent, which opens a
    resistor and empties a capacitor.
    """
    cards = []
    for key, values in sorted(elements.items()):
        base = values.get("typ", next(iter(values.values())))
        factors = [f"w{name}*{values[name] / base:.6g}" if name in values else f"w{name}*{absent:g}"
                   for name in STYLES]
        cards.append((key, base, "scale={" + "+".join(factors) + "}"))
    return cards


def write_extracted(magic=MAGIC, record_path=RECORD, schematic_path=SCHEMATIC, out_path=OUT, resistance=True):
    record_path = Path(record_path)
    if not record_path.is_file():
        raise ExtractionError(f"{record_path}: no such record of the wiring copy; make extract writes it")
    record = json.loads(record_path.read_text())
    styles, windings = {}, {}
    for name in STYLES:
        folder = Path(magic) / name
        styles[name] = read_style(folder, name, record, resistance)
        windings[name] = read_magic(folder / "lna24_windings.spice")
    lines, islands, floating, heads = join(styles, windings, record, schematic_path)

    banner = [
        "* " + "-" * 75,
        f"* {Path(out_path).name}: extracted netlist of {CELL}",
        "* " + "-" * 75,
        "* Generated by khoret.extract from the schematic and from Magic's R and C",
        f"* extraction of the two copies, which layout/extract.tcl writes into {magic},",
        f"* and from {record_path}, which layout/copies.py writes.",
        "* Each wiring R and C holds its value in Magic's typ style and a scale that",
        "* gives the value in the corner's style, chosen by via_cut: " +
        ", ".join(f"{name} at {ohm} ohm" for name, ohm in STYLES.items()) + ".",
        "* A via_cut of no style makes every scale undefined, and ngspice stops.",
        f"* The poly contact of {len(heads)} rppd ends is left out of the wiring, because the",
        "* kit's rppd model holds its end resistance.",
    ]
    if not resistance:
        banner.append("* Capacitance only: the wiring resistance is left out, for comparison.")
    if islands:
        banner.append("* Orphaned metal islands, reached only by capacitance:")
        banner += [f"*   {node} on {METAL_TYPES[tile]} at ({x:.2f}, {y:.2f}) um" for node, _, tile, x, y in islands]
    else:
        banner.append("* No orphaned metal island.")
    banner.append(f".subckt {CELL} {' '.join(PORTS)}")
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(banner + lines + [f".ends {CELL}", ""]))
    return out


# ---------------------------------------------------------------------------
# Reading the extracted netlist
# ---------------------------------------------------------------------------
SCALE = re.compile(r"^scale=\{(.*)\}$")
TERM  = re.compile(r"^w(\w+)\*([-+0-9.eE]+)$")


def style_value(words, style, where):
    """The value of an R or C card in one wiring style: its base value times its scale there."""
    value = number(words[3])
    if len(words) == 4:
        return value
    match = SCALE.match(words[4]) if len(words) == 5 else None
    if not match:
        raise ExtractionError(f"{where}: unexpected wiring card: {' '.join(words)[:80]}")
    factors = {}
    for term in match.group(1).split("+"):
        found = TERM.match(term)
        if not found or found.group(1) not in STYLES:
            raise ExtractionError(f"{where}: unexpected scale term {term!r}")
        factors[found.group(1)] = float(found.group(2))
    if set(factors) != set(STYLES):
        raise ExtractionError(f"{where}: the scale names {', '.join(sorted(factors))}, not every style")
    return value * factors[style]


def style_of(path, via_cut):
    """The wiring style that the netlist gives a corner of this via_cut, read from its .param line."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist; make extract writes it")
    found = [name for name, ohm in re.findall(r"\bw(\w+)=\{\(via_cut==([0-9.]+)\)\*wguard\}", path.read_text())
             if float(ohm) == float(via_cut)]
    if len(found) != 1 or found[0] not in STYLES:
        raise ExtractionError(f"{path}: {len(found)} wiring styles for via_cut == {via_cut:g}")
    return found[0]


def read_extracted(path=OUT, style="typ"):
    """The extracted lna24 with the wiring of one style, checked: its ports, one inductor3 at extracted=1."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist; make extract writes it")
    if style not in STYLES:
        raise ExtractionError(f"no wiring style {style}; the styles are {', '.join(STYLES)}")
    kept = []
    for index, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() == ".param":
            continue
        if words[0][0].lower() in "rc" and len(words) >= 4:
            value = style_value(words, style, f"{path}:{index}")
            if words[0][0].lower() == "r" and value > 1e9 and not words[0].lower().startswith("rfloat"):
                continue
            if words[0][0].lower() == "c" and value == 0:
                continue
            words = words[:3] + [f"{value:.9g}"]
        kept.append(" ".join(words))
    netlist = parse_magic("\n".join(kept) + "\n", path)

    if netlist.name.lower() != CELL:
        raise ExtractionError(f"{path}: the subcircuit is {netlist.name}, expected {CELL}")
    if netlist.ports != list(PORTS):
        raise ExtractionError(f"{path}: ports {' '.join(netlist.ports)}, expected {' '.join(PORTS)}")
    transformers = [device for device in netlist.devices if device.model.lower() == "inductor3"]
    if len(transformers) != 1:
        raise ExtractionError(f"{path}: needs one inductor3 instance, has {len(transformers)}")
    if transformers[0].parameters.get("extracted") != "1":
        raise ExtractionError(f"{path}: the inductor3 must carry extracted=1, or its capacitance counts twice")
    others = Netlist(netlist.name, netlist.ports, [device for device in netlist.devices if device is not transformers[0]],
                     netlist.capacitors, netlist.resistors).nodes()
    for net in transformers[0].nodes:
        if net not in others:
            raise ExtractionError(f"{path}: the inductor3 net {net} reaches nothing else")
    return netlist


def net_capacitance(netlist, prefix=""):
    """{net: F} of every capacitor that joins the net to another, of those whose names start with prefix.

    The pieces of a net that the wiring resistance splits count as the net.
    """
    totals = {}
    for name, a, b, farads in netlist.capacitors:
        a, b = base_net(a), base_net(b)
        if a == b or not name.lower().startswith(prefix.lower()):
            continue
        totals[a] = totals.get(a, 0.0) + farads
        totals[b] = totals.get(b, 0.0) + farads
    return totals


# ---------------------------------------------------------------------------
# Wiring budget
# ---------------------------------------------------------------------------
def bottom_plate(width_um, length_um):
    """Capacitance in F to substrate of a cmim's Metal5 bottom plate, from the kit's Magic rules."""
    side_w = width_um + 2 * MIM_PLATE_ENCLOSURE_UM
    side_l = length_um + 2 * MIM_PLATE_ENCLOSURE_UM
    return (side_w * side_l * METAL5_AREA_AF_PER_UM2 + 2 * (side_w + side_l) * METAL5_FRINGE_AF_PER_UM) * 1e-18


def budget(netlist, substrate="vss"):
    """Per RF net: wiring to substrate, MIM bottom plates apart, and the coupling between RF nets
    and from an RF net to a quiet bias net."""
    plates, across = {}, set()
    for device in netlist.devices:
        if device.model.lower() == "cap_cmim":
            width = number(device.parameters["w"]) * 1e6
            length = number(device.parameters["l"]) * 1e6
            bottom = base_net(device.nodes[1])
            plates[bottom] = plates.get(bottom, 0.0) + bottom_plate(width, length)
            across.add(tuple(sorted(base_net(node) for node in device.nodes[:2])))

    to_substrate, coupling = {}, {}
    for name, a, b, farads in netlist.capacitors:
        if not name.lower().startswith("cw"):
            continue
        a, b = base_net(a), base_net(b)
        if substrate in (a, b) and a != b:
            net = b if a == substrate else a
            to_substrate[net] = to_substrate.get(net, 0.0) + farads
        elif {a, b} <= {*RF_NETS, *QUIET_NETS} and {a, b} & set(RF_NETS) and a != b:
            # Fringe between the two plates of one MIM sits beside its
            # picofarads and is no parallel run of wiring.
            key = tuple(sorted((a, b)))
            if key not in across:
                coupling[key] = coupling.get(key, 0.0) + farads

    nets = {}
    for net in RF_NETS:
        plate = plates.get(net, 0.0)
        nets[net] = {"total": to_substrate.get(net, 0.0), "plate": plate,
                     "wiring": to_substrate.get(net, 0.0) - plate, "limit": WIRING_BUDGET[net]}
    return nets, coupling


def budget_misses(nets, coupling):
    misses = [f"{net}: {figures['wiring'] * 1e15:.2f} fF of wiring to substrate, over {figures['limit'] * 1e15:g} fF"
              for net, figures in nets.items() if figures["limit"] is not None and figures["wiring"] > figures["limit"]]
    misses += [f"{a} to {b}: {farads * 1e15:.2f} fF of coupling, over {COUPLING_BUDGET * 1e15:g} fF"
               for (a, b), farads in sorted(coupling.items()) if farads > COUPLING_BUDGET]
    return misses


# ---------------------------------------------------------------------------
# Series resistance
# ---------------------------------------------------------------------------
def effective_resistance(resistors, start, end):
    """Resistance between two nodes of a resistor network, by nodal analysis with start grounded.

    Returns math.inf when no resistive path joins them.
    """
    if start == end:
        return 0.0
    neighbours = {}
    for a, b, ohm in resistors:
        if a == b:
            continue
        if ohm <= 0:
            raise ExtractionError(f"a resistor of {ohm:g} ohm between {a} and {b}")
        neighbours.setdefault(a, []).append((b, 1 / ohm))
        neighbours.setdefault(b, []).append((a, 1 / ohm))
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other, _ in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if end not in reached:
        return math.inf

    unknowns = sorted(reached - {start})
    index = {node: i for i, node in enumerate(unknowns)}
    size = len(unknowns)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for node in unknowns:
        row = matrix[index[node]]
        for other, conductance in neighbours[node]:
            row[index[node]] += conductance
            if other != start:
                row[index[other]] -= conductance
    matrix[index[end]][size] = 1.0

    # Gaussian elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        head = matrix[column][column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / head
            if factor:
                for k in range(column, size + 1):
                    matrix[row][k] -= factor * matrix[column][k]
    voltages = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = matrix[row][size] - sum(matrix[row][k] * voltages[k] for k in range(row + 1, size))
        voltages[row] = total / matrix[row][row]
    return voltages[index[end]]


def terminals(netlist):
    """(device name, model, pin index, node) of every device terminal of the netlist."""
    return [(device.name, device.model.lower(), pin, node)
            for device in netlist.devices for pin, node in enumerate(device.nodes)]


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def device_pin(netlist, node, resistors):
    """A transistor terminal's pin: the node past its contacts, where the kit's PCell has its Metal1.

    Magic puts a MOS terminal on the diffusion or poly under its contacts, so
    that node meets one resistor, the contacts, on its way to Metal1. The
    contacts stay in the netlist; the wiring is held from the far side.
    """
    if not any(device.model.lower() in MOS_MODELS and node in device.nodes[:3] for device in netlist.devices):
        return node
    touching = [(a, b) for a, b, _ in resistors if node in (a, b) and a != b]
    if len(touching) != 1:
        return node
    a, b = touching[0]
    return b if a == node else a


def resistor_ends(netlist, net, far_nets):
    """Nodes on net of the rppd devices whose other end is on one of far_nets."""
    found = set()
    for device in netlist.devices:
        if device.model.lower() != "rppd":
            continue
        first, second = device.nodes[:2]
        for node, far in ((first, second), (second, first)):
            if base_net(node) == net and base_net(far) in far_nets:
                found.add(node)
    return sorted(found)


def start_nodes(netlist, net):
    """The device pin nodes that a net's series resistance is taken from.

    Q1's emitter, base and collector for e, b and rf_out, the gate and
    source side of M1 (the PMOS on rf_out) for g and sp, the transformer's
    LB for s, the port for rf_in, and for mid the end of the half of Rsp
    that leads on to sp.
    """
    if net == "rf_in":
        return ["rf_in"]
    if net == "xcore_mid":
        return resistor_ends(netlist, net, ("xcore_sp",))
    found = terminals(netlist)
    if net in ("xcore_e", "xcore_b", "rf_out"):
        pin = {"rf_out": 0, "xcore_b": 1, "xcore_e": 2}[net]
        q1 = [device for device in netlist.devices if device.model.lower() == "npn13g2"
              and base_net(device.nodes[2]) == "xcore_e"]
        return [q1[0].nodes[pin]] if len(q1) == 1 else []
    if net == "xcore_s":
        return [node for _, model, pin, node in found if model == "inductor3" and pin == 2]
    m1 = {name for name, model, _, node in found if model == "sg13_lv_pmos" and base_net(node) == "rf_out"}
    return sorted({node for name, _, pin, node in found if name in m1 and pin < 3 and base_net(node) == net})


def route_ends(netlist, net, starts):
    """Far ends of the RF route of a net, and its feed ends apart.

    The route reaches MIM plates, the transformer, the HBTs, M1 and the
    port. Resistor ends and other transistors feed DC or hold the net off,
    and their wiring adds to kilohms or to an off device. The stack current
    crosses mid from the half of Rsp on the supply to the half on sp, so
    the end of the first is on the route of mid, and the sense resistor
    feeds it.
    """
    m1 = {name for name, model, _, node in terminals(netlist) if model == "sg13_lv_pmos" and base_net(node) == "rf_out"}
    supplied = set(resistor_ends(netlist, net, ("vdd", "vss"))) if net == "xcore_mid" else set()
    route, feeds = set(), set()
    for name, model, pin, node in terminals(netlist):
        if base_net(node) != net or node in starts:
            continue
        if model in ("cap_cmim", "inductor3", "npn13g2") or name in m1 and pin < 3 or node in supplied:
            route.add(node)
        else:
            feeds.add(node)
    if net in PORTS and net not in starts:
        route.add(net)
    return route, feeds - route


def series_resistance(netlist, net, feeds=False):
    """Greatest resistance from a device pin of the net to the far ends of its route, with the far node.

    With feeds, to the ends that feed it instead.
    """
    starts = start_nodes(netlist, net)
    if not starts:
        raise ExtractionError(f"no device pin to start the series resistance of {net} from")
    route, feed = route_ends(netlist, net, set(starts))
    ends = feed if feeds else route
    if not ends:
        if feeds:
            return 0.0, None
        raise ExtractionError(f"{net} has no terminal besides its start")
    resistors = [(a, b, ohm) for name, a, b, ohm in netlist.resistors
                 if not name.lower().startswith("rfloat") and base_net(a) == net and base_net(b) == net]
    worst = (-1.0, None)
    for start in starts:
        for end in sorted(ends):
            ohm = effective_resistance(resistors, device_pin(netlist, start, resistors),
                                       device_pin(netlist, end, resistors))
            if ohm > worst[0]:
                worst = (ohm, end)
    return worst


def resistance_misses(netlist):
    """{net: (ohm, far node)} of the RF nets, and the misses against the budget."""
    found = {net: series_resistance(netlist, net) for net in RESISTANCE_BUDGET}
    misses = [f"{net}: {ohm:.3g} ohm to {end}, over {RESISTANCE_BUDGET[net]:g} ohm" for net, (ohm, end) in found.items()
              if not ohm <= RESISTANCE_BUDGET[net]]
    return found, misses


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m khoret.extract",
                                     description="join Magic's netlists of the two lna24 copies into one")
    parser.add_argument("--magic", default=MAGIC)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--capacitance-only", action="store_true",
                        help="leave the wiring resistance out, for comparison")
    arguments = parser.parse_args(argv)
    try:
        out = write_extracted(arguments.magic, arguments.record, arguments.schematic, arguments.out,
                              not arguments.capacitance_only)
        for style in STYLES:
            read_extracted(out, style)
    except ExtractionError as error:
        print(f"khoret.extract: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
