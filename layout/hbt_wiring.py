"""Wiring resistance at the npn13G2 terminals from the GDS, spliced into Magic's extraction.

Magic joins every npn13G2 terminal at its net's root node. This script extracts the resistance
network of every net that holds a live HBT terminal with KLayout's R extractor and the kit's
ITF values, and replaces Magic's resistors on those nets by it (layout/README.md, HBT wiring).

usage: python3 hbt_wiring.py --gds G --cell C --itf ITF --lyp LYP --report OUT.tsv
                             [--magic MAGIC.spice --netlist OUT.spice]
"""

import argparse
import re
import sys

import numpy as np

import klayout.db as db
import klayout.pex as pex

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# layers that mark a resistor's body: a contact over them is inside the resistor
BODY_LAYERS = ["RES", "SalBlock", "PolyRes"]
KIT_NPN = "npn13G2"
TERMINALS = ["C", "B", "E"]
# kit model of each device cell family that layout/devices.tcl names
FAMILIES = {"rsil": "rsil", "rppd": "rppd", "rhigh": "rhigh", "cmim": "cap_cmim",
            "pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}
# Magic writes these with postsim=1, which takes the head contacts out of the kit's model, so
# the network carries each head's cuts from its Metal1 to the device's node
RESISTORS = ["rsil", "rppd", "rhigh"]
# pins that are the substrate or the body, not a metal terminal
SUBSTRATE_PINS = {"rsil": [2], "rppd": [2], "rhigh": [2], "sg13_lv_pmos": [3], "sg13_lv_nmos": [3],
                  "npn13g2": [3]}
# conductances below this are dropped from the reduced network (a path of more than 1 Mohm)
LEAST_SIEMENS = 1e-6


class WiringError(Exception):
    pass


def fail(message):
    raise WiringError(message)


# kit files

def read_itf(path):
    """Conductors {name: ohm per square} and vias {name: (from, to, area um2, ohm per cut)}."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read the ITF file {path}: {error.strerror}")
    conductors, vias = {}, {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        try:
            if kind == "CONDUCTOR":
                conductors[name] = float(fields["RPSQ"])
            else:
                vias[name] = (fields["FROM"], fields["TO"], float(fields["AREA"]), float(fields["RPV"]))
        except (KeyError, ValueError):
            fail(f"{path}: {kind} {name} has no readable {'RPSQ' if kind == 'CONDUCTOR' else 'FROM, TO, AREA and RPV'}")
    return conductors, vias


def read_lyp(path):
    """{'Metal1.drawing': (8, 0), ...} from the kit's KLayout layer properties."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read the layer properties {path}: {error.strerror}")
    layers = {}
    for name, layer, datatype in re.findall(
            r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text):
        layers[name] = (int(layer), int(datatype))
    return layers


def technology(itf, lyp):
    """The conductors and vias from Metal1 up, with their GDS layers and values."""
    conductors, vias = read_itf(itf)
    layers = read_lyp(lyp)

    def pair(name):
        if name not in layers:
            fail(f"the layer {name} is missing from {lyp}")
        return layers[name]

    stack = []
    for name in STACK:
        if name not in conductors:
            fail(f"the conductor {name} is missing from {itf}")
        stack.append({"name": name, "rpsq": conductors[name],
                      "layers": [pair(name + ".drawing"), pair(name + ".pin")],
                      "text": pair(name + ".text")})
    cuts = []
    for lower, upper in zip(STACK, STACK[1:]):
        found = [(name, value) for name, value in vias.items() if value[0] == lower and value[1] == upper]
        if len(found) != 1:
            fail(f"{itf} has {len(found)} vias from {lower} to {upper}, not one")
        name, (_, _, area, rpv) = found[0]
        cuts.append({"name": name, "lower": lower, "upper": upper, "area": area, "rpv": rpv,
                     "layers": [pair(name + ".drawing")]})
    found = [value for value in vias.values() if value[0] == "GatPoly" and value[1] == STACK[0]]
    if len(found) != 1:
        fail(f"{itf} has {len(found)} contacts from GatPoly to {STACK[0]}, not one")
    _, _, area, rpv = found[0]
    contact = {"area": area, "rpv": rpv}
    marks = {name: pair(name + ".drawing") for name in ["Cont", "GatPoly", "MIM"] + BODY_LAYERS}
    return {"stack": stack, "cuts": cuts, "contact": contact, "marks": marks}


# layout

def read_gds(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read the GDS {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"{path} has no cell {cell_name}")
    return layout, cell


def layer_index(layout, pair):
    return layout.find_layer(*pair)


def flat_region(layout, cell, pairs):
    region = db.Region()
    for pair in pairs:
        index = layer_index(layout, pair)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def device_family(cell_name):
    prefix = cell_name.split("_")[0]
    return FAMILIES.get(prefix)


def leaf_instances(layout, cell):
    """(path name, cell, transformation in um) of every device cell under cell, kit npn included."""
    found = []

    def walk(parent, trans, prefix):
        for inst in parent.each_inst():
            if inst.is_regular_array():
                fail(f"the instance of {inst.cell.name} in {parent.name} is an array")
            child = inst.cell
            path = prefix + [inst.property(61) or f"{child.name}@{inst.dcplx_trans.disp}"]
            full = trans * inst.dcplx_trans
            if child.name == KIT_NPN or device_family(child.name):
                found.append(("/".join(path), child, full))
            else:
                walk(child, full, path)

    walk(cell, db.DCplxTrans(), [])
    return found


def npn_pins(layout, kit, tech):
    """{terminal: (conductor name, box in the kit cell's um)} from the kit cell's pin shapes
    and its terminal texts."""
    texts = {}
    pins = []
    for index in layout.layer_indexes():
        for shape in kit.shapes(index).each():
            if shape.is_text() and shape.text.string in TERMINALS:
                texts[shape.text.string] = shape.text.trans.disp.to_dtype(layout.dbu)
    for conductor in tech["stack"]:
        index = layer_index(layout, conductor["layers"][1])
        if index is None:
            continue
        iterator = kit.begin_shapes_rec(index)
        while not iterator.at_end():
            box = iterator.shape().dbbox().transformed(iterator.dtrans())
            pins.append((conductor["name"], box))
            iterator.next()
    result = {}
    for terminal in TERMINALS:
        if terminal not in texts:
            fail(f"the kit cell {KIT_NPN} has no text {terminal}")
        point = texts[terminal]
        owners = [(name, box) for name, box in pins if box.contains(point)]
        if len(owners) != 1:
            fail(f"the kit cell {KIT_NPN} has {len(owners)} pin shapes at its text {terminal}")
        result[terminal] = owners[0]
    return result


class Extraction:
    """Connectivity and geometry of a cell, flat, on the conductors and vias of tech."""

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        self.regions = {}
        for conductor in tech["stack"]:
            region = db.Region()
            for pair in conductor["layers"]:
                index = layer_index(layout, pair)
                if index is not None:
                    region += db.Region(cell.begin_shapes_rec(index))
            self.regions[conductor["name"]] = region.merged()
        for cut in tech["cuts"]:
            index = layer_index(layout, cut["layers"][0])
            self.regions[cut["name"]] = (db.Region(cell.begin_shapes_rec(index)) if index is not None
                                         else db.Region()).merged()
        if all(self.regions[c["name"]].is_empty() for c in tech["stack"]):
            fail(f"the cell {cell.name} has no shape on any conductor from Metal1 up")
        self.layers = {}
        for name, region in self.regions.items():
            self.l2n.register(region, name)
            self.layers[name] = region
        names = [c["name"] for c in tech["stack"]]
        for name in names:
            self.l2n.connect(self.layers[name])
        for cut in tech["cuts"]:
            self.l2n.connect(self.layers[cut["lower"]], self.layers[cut["name"]])
            self.l2n.connect(self.layers[cut["name"]], self.layers[cut["upper"]])
        self.l2n.extract_netlist()
        self.marks = {name: flat_region(layout, cell, [pair]) for name, pair in tech["marks"].items()}
        self.labels = self.top_labels()

    def net_at(self, conductor, point):
        """The net of conductor at a point in um, or None."""
        return self.l2n.probe_net(self.layers[conductor], db.DPoint(point.x, point.y))

    def top_labels(self):
        """[(text, conductor, point um)] of the labels drawn in the top cell."""
        labels = []
        for conductor in self.tech["stack"]:
            index = layer_index(self.layout, conductor["text"])
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    labels.append((shape.text.string, conductor["name"],
                                   shape.text.trans.disp.to_dtype(self.dbu)))
        return labels

    def net_shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True)


# ports

def dbox(box_um, dbu):
    return db.Box(int(round(box_um.left / dbu)), int(round(box_um.bottom / dbu)),
                  int(round(box_um.right / dbu)), int(round(box_um.top / dbu)))


def device_ports(extraction, devices, tech):
    """{device path: [(conductor, box um, kind, siemens)]} of every device terminal, in the top
    cell's um: the Metal1 over each contact of a resistor head or MOS strip, a capacitor's plates.
    siemens is a resistor head cut's own conductance at the ITF's contact value, else None."""
    layout = extraction.layout
    ports = {}
    cont = layer_index(layout, tech["marks"]["Cont"])
    poly = layer_index(layout, tech["marks"]["GatPoly"])
    mim = layer_index(layout, tech["marks"]["MIM"])
    contact = tech["contact"]
    body = db.Region()
    for name in BODY_LAYERS:
        body += extraction.marks[name]
    body.merge()
    for path, cell, trans in devices:
        if cell.name == KIT_NPN:
            continue
        family = device_family(cell.name)
        found = []
        if family == "cap_cmim":
            if mim is None:
                fail("the GDS has no MIM layer under a cmim cell")
            plates = db.Region(cell.begin_shapes_rec(mim)).bbox().to_dtype(layout.dbu)
            for conductor in ("Metal5", "TopMetal1"):
                pair = next(c for c in tech["stack"] if c["name"] == conductor)["layers"][0]
                index = layer_index(layout, pair)
                if index is None:
                    continue
                box = db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
                if box.empty():
                    continue
                inner = box & plates
                found.append((conductor, inner.transformed(trans), "plate", None))
        else:
            if cont is None:
                fail(f"the GDS has no Cont layer under the device {path}")
            cuts = db.Region(cell.begin_shapes_rec(cont)).merged()
            heads = db.Region(cell.begin_shapes_rec(poly)) if poly is not None else db.Region()
            for cut in cuts.each():
                box = cut.bbox().to_dtype(layout.dbu).transformed(trans)
                siemens = None
                if family in RESISTORS:
                    if heads.interacting(db.Region(cut)).is_empty():
                        fail(f"a contact of {path} at ({box.center().x:.3f}, {box.center().y:.3f}) um "
                             "has no GatPoly under it")
                    siemens = cut.area() * layout.dbu ** 2 / (contact["rpv"] * contact["area"])
                found.append(("Metal1", box, "contact", siemens))
        ports[path] = found
    # a contact inside a resistor's body: the walk would reach into the resistor
    for path, found in ports.items():
        for conductor, box, kind, siemens in found:
            if kind == "contact" and not (body & db.Region(dbox(box, layout.dbu))).is_empty():
                fail(f"a contact of {path} at ({box.center().x:.3f}, {box.center().y:.3f}) um lies "
                     "inside a resistor's body: the walk would reach into the resistor")
    return ports


# one net

def extract_net(extraction, net, ports, vertices):
    """Reduced network of a net among its ports.

    ports: [(key, conductor, box um)] polygon ports, several boxes may share a key.
    vertices: [(key, conductor, point um)] vertex ports.
    Returns (keys, Y) with Y the conductance matrix among the keys."""
    tech = extraction.tech
    dbu = extraction.dbu
    ids = {}
    rtech = pex.RExtractorTech()
    geometry = {}
    for number, conductor in enumerate(tech["stack"]):
        ids[conductor["name"]] = number
        item = pex.RExtractorTechConductor()
        item.layer = number
        item.resistance = conductor["rpsq"]
        rtech.add_conductor(item)
        geometry[number] = extraction.net_shapes(net, conductor["name"])
    for number, cut in enumerate(tech["cuts"], start=len(tech["stack"])):
        ids[cut["name"]] = number
        item = pex.RExtractorTechVia()
        item.cut_layer = number
        item.bottom_conductor = ids[cut["lower"]]
        item.top_conductor = ids[cut["upper"]]
        item.resistance = cut["rpv"] * cut["area"]
        rtech.add_via(item)
        geometry[number] = extraction.net_shapes(net, cut["name"])

    # The extractor reaches a polygon port at its centre, so a port's own area is cut out of
    # the conductor and the port becomes a band 10 nm wide round the hole. The metal under a
    # cut inside the hole stays as an island that is part of the port, so the cut still counts.
    band = int(round(0.01 / dbu))
    holes = {}
    for key, conductor, box in ports:
        layer = ids[conductor]
        hole = geometry[layer] & db.Region(dbox(box, dbu))
        if not hole.is_empty():
            holes.setdefault(layer, []).append((key, hole))
    polygon_ports = {}
    polygon_keys = {}

    def add_port(layer, key, region):
        for polygon in region.each():
            polygon_ports.setdefault(layer, []).append(polygon)
            polygon_keys.setdefault(layer, []).append(key)

    removed = {layer: db.Region() for layer in holes}
    for layer, found in holes.items():
        for key, hole in found:
            removed[layer] += hole
    cuts_of = {}
    for cut in tech["cuts"]:
        cuts_of.setdefault(ids[cut["lower"]], []).append((ids[cut["name"]], ids[cut["upper"]]))
        cuts_of.setdefault(ids[cut["upper"]], []).append((ids[cut["name"]], ids[cut["lower"]]))
    islands = {layer: db.Region() for layer in holes}
    for layer, found in holes.items():
        remaining = geometry[layer] - removed[layer]
        for key, hole in found:
            frame = hole.sized(band) - hole
            for piece in frame.decompose_trapezoids_to_region().each():
                add_port(layer, key, remaining & db.Region(piece))
            for cut_layer, other in cuts_of.get(layer, []):
                inside = geometry[cut_layer] & hole
                if not inside.is_empty():
                    islands[layer] += inside
                    add_port(layer, key, inside)
        geometry[layer] = remaining + islands[layer]
    vertex_ports = {}
    vertex_keys = {}
    aliases = []
    for key, conductor, point in vertices:
        layer = ids[conductor]
        spot = db.Point(int(round(point.x / dbu)), int(round(point.y / dbu)))
        owner = next((k for k, hole in holes.get(layer, [])
                      if hole.interacting(db.Region(db.Box(spot, spot).enlarged(1))).count()), None)
        if owner is not None:
            aliases.append((key, owner))
            continue
        vertex_ports.setdefault(layer, []).append(spot)
        vertex_keys.setdefault(layer, []).append(key)

    network = pex.RNetExtractor(dbu).extract(rtech, geometry, vertex_ports, polygon_ports)

    keys = sorted(set(k for values in polygon_keys.values() for k in values) |
                  set(k for values in vertex_keys.values() for k in values), key=str)
    keys += [key for key, owner in aliases if key not in keys]
    index = {key: number for number, key in enumerate(keys)}
    node_index = {}
    internal = []

    def node_number(node):
        identity = node.object_id()
        if identity in node_index:
            return node_index[identity]
        kind = node.type()
        if kind == pex.RNode.VertexPort:
            number = index[vertex_keys[node.layer()][node.port_index()]]
        elif kind == pex.RNode.PolygonPort:
            number = index[polygon_keys[node.layer()][node.port_index()]]
        else:
            number = len(keys) + len(internal)
            internal.append(identity)
        node_index[identity] = number
        return number

    branches = []
    for element in network.each_element():
        a = node_number(element.a())
        b = node_number(element.b())
        if a != b:
            branches.append((a, b, element.resistance()))
    # a label on a port's own metal stands a milliohm from that port
    for key, owner in aliases:
        if owner not in index:
            fail(f"the label {key[1]} lies on a port that reaches no wire")
        branches.append((index[key], index[owner], 1e-3))
    size = len(keys) + len(internal)
    y = np.zeros((size, size))
    for a, b, ohms in branches:
        if ohms < 0:
            fail(f"the extractor gave a branch of {ohms} ohm")
        # the extractor joins touching pieces with 0 ohm; a milliohm keeps them apart
        g = 1.0 / max(ohms, 1e-3)
        y[a, a] += g
        y[b, b] += g
        y[a, b] -= g
        y[b, a] -= g
    return keys, reduce(y, len(keys))


def reduce(y, ports):
    """Conductance matrix among the first `ports` nodes, the others eliminated."""
    if y.shape[0] == ports:
        return y
    a = y[:ports, :ports]
    b = y[:ports, ports:]
    d = y[ports:, ports:]
    try:
        return a - b @ np.linalg.solve(d, b.T)
    except np.linalg.LinAlgError:
        fail("an inner node of the wiring is floating")


def add_contacts(keys, y, contacts):
    """The network with each key of contacts moved behind its conductance: the key's port
    becomes the head's Metal1, an inner node that is eliminated, and the key stands at the
    device's node on the far side of the cuts."""
    metal = [keys.index(key) for key in contacts]
    if not metal:
        return keys, y
    size = len(keys)
    full = np.zeros((size + len(metal), size + len(metal)))
    full[:size, :size] = y
    for offset, (key, siemens) in enumerate(contacts.items()):
        a, b = keys.index(key), size + offset
        full[a, a] += siemens
        full[b, b] += siemens
        full[a, b] -= siemens
        full[b, a] -= siemens
    order = [k for k in range(size) if k not in metal] + list(range(size, size + len(metal))) + metal
    new_keys = [keys[k] for k in range(size) if k not in metal] + list(contacts)
    return new_keys, reduce(full[np.ix_(order, order)], len(new_keys))


def resistance_to(y, source, sinks):
    """Resistance from port source to the ports sinks joined, the other ports left open."""
    sinks = list(sinks)
    if not sinks:
        return None
    rest = [k for k in range(y.shape[0]) if k not in sinks]
    g = y[np.ix_(rest, rest)]
    current = np.zeros(len(rest))
    current[rest.index(source)] = 1.0
    try:
        v = np.linalg.solve(g, current)
    except np.linalg.LinAlgError:
        return float("inf")
    return float(v[rest.index(source)])


# whole cell

def analyse(gds, cell_name, itf, lyp):
    tech = technology(itf, lyp)
    layout, cell = read_gds(gds, cell_name)
    kit = layout.cell(KIT_NPN)
    extraction = Extraction(layout, cell, tech)
    devices = leaf_instances(layout, cell)
    pins = npn_pins(layout, kit, tech) if kit is not None else {}
    dports = device_ports(extraction, devices, tech)

    label_names = {}
    label_points = {}
    for text, conductor, point in extraction.labels:
        net = extraction.net_at(conductor, point)
        if net is None:
            continue
        label_names.setdefault(net.cluster_id, set()).add(text)
        label_points.setdefault(net.cluster_id, []).append((conductor, point))

    def net_name(net):
        names = label_names.get(net.cluster_id)
        if not names:
            return None
        if len(names) > 1:
            fail(f"one net carries the labels {', '.join(sorted(names))}")
        return next(iter(names))

    # every HBT terminal and its net
    hbts = []
    nets = {}
    for path, child, trans in devices:
        if child.name != KIT_NPN:
            continue
        terminals = {}
        for terminal, (conductor, box) in pins.items():
            placed = box.transformed(trans)
            net = extraction.net_at(conductor, placed.center())
            if net is None:
                fail(f"the {terminal} pin of {path} touches no wire")
            terminals[terminal] = (conductor, placed, net)
        keys = {t: terminals[t][2].cluster_id for t in TERMINALS}
        live = len(set(keys.values())) > 1
        hbts.append({"path": path, "terminals": terminals, "live": live,
                     "names": {t: net_name(terminals[t][2]) or "?" for t in TERMINALS}})
        if live:
            for terminal, (conductor, placed, net) in terminals.items():
                nets.setdefault(net.cluster_id, net)

    # device terminals on those nets
    results = []
    for key, net in nets.items():
        name = net_name(net)
        if name is None:
            members = [f"{h['path']}.{t}" for h in hbts if h["live"]
                       for t, value in h["terminals"].items() if value[2].cluster_id == key]
            fail(f"the net of {', '.join(members[:4])} has no label in the top cell {cell_name}")
        ports = []
        hbt_keys = []
        for hbt in hbts:
            if not hbt["live"]:
                continue
            for terminal, (conductor, placed, pnet) in hbt["terminals"].items():
                if pnet.cluster_id == key:
                    port_key = ("hbt", hbt["path"], terminal)
                    ports.append((port_key, conductor, placed))
                    hbt_keys.append(port_key)
        device_keys = []
        contacts = {}
        for path, found in dports.items():
            for conductor, box, kind, siemens in found:
                pnet = extraction.net_at(conductor, box.center())
                if pnet is not None and pnet.cluster_id == key:
                    port_key = ("device", path, name)
                    ports.append((port_key, conductor, box))
                    if port_key not in device_keys:
                        device_keys.append(port_key)
                    if siemens is not None:
                        contacts[port_key] = contacts.get(port_key, 0.0) + siemens
        vertices = [(("label", name), conductor, point) for conductor, point in label_points[key]]
        keys, y = extract_net(extraction, net, ports, vertices)
        missing = [k for k in hbt_keys if k not in keys]
        if missing:
            fail(f"the pin of {missing[0][1]}.{missing[0][2]} is not on the metal of net {name}")
        keys, y = add_contacts(keys, y, {k: g for k, g in contacts.items() if k in keys})
        results.append({"name": name, "keys": keys, "y": y, "hbt": hbt_keys,
                        "devices": [k for k in device_keys if k in keys]})
    # other nets of each device, by name, for matching against the netlist
    device_nets = {}
    for path, found in dports.items():
        names = set()
        for conductor, box, kind, siemens in found:
            pnet = extraction.net_at(conductor, box.center())
            if pnet is not None:
                names.add(net_name(pnet) or "?")
        device_nets[path] = names
    families = {path: (KIT_NPN.lower() if child.name == KIT_NPN else device_family(child.name))
                for path, child, trans in devices}
    return {"hbts": hbts, "nets": results, "device_nets": device_nets, "families": families,
            "least_ohm": min(conductor["rpsq"] for conductor in tech["stack"])}


def destinations(net, port):
    """Port numbers that the terminal port's wiring runs to: the device terminals of the net,
    else the other kind of HBT terminal (input collectors to cascode emitters), else the labels."""
    keys = net["keys"]
    devices = [keys.index(k) for k in net["devices"]]
    if devices:
        return devices, "device"
    terminal = port[2]
    others = [keys.index(k) for k in net["hbt"] if k[2] != terminal]
    if others:
        return others, "hbt"
    labels = [n for n, k in enumerate(keys) if k[0] == "label"]
    return labels, "label"


def terminal_report(analysis):
    rows = []
    for net in analysis["nets"]:
        for port in net["hbt"]:
            source = net["keys"].index(port)
            sinks, kind = destinations(net, port)
            ohms = resistance_to(net["y"], source, sinks)
            rows.append((port[1], port[2], net["name"], kind, ohms))
    return rows


# netlist

def read_netlist(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read the extracted netlist {path}: {error.strerror}")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def root(node):
    return node.split("__")[0]


def element(line):
    """(name, nodes, model, params) of an X line, (name, nodes, None, value) of an R or C line."""
    words = line.split()
    if not words or words[0][0].upper() not in "XRC":
        return None
    if words[0][0].upper() == "X":
        model_at = next((k for k, w in enumerate(words) if k > 0 and "=" in w), len(words)) - 1
        return words[0], words[1:model_at], words[model_at].lower(), words[model_at + 1:]
    return words[0], words[1:3], None, words[3:]


def splice(analysis, magic_path, out_path):
    lines = read_netlist(magic_path)
    names = {net["name"] for net in analysis["nets"]}
    parsed = [(line, element(line)) for line in lines]

    # HBT lines by their collector, base and emitter nets
    hbt_lines = {}
    for number, (line, item) in enumerate(parsed):
        if item and item[2] == KIT_NPN.lower():
            signature = tuple(root(n) for n in item[1][:3])
            hbt_lines.setdefault(signature, []).append(number)
    node_of = {}   # port key -> node name in the new netlist
    renamed = {}   # line number -> {pin index: node}
    for hbt in analysis["hbts"]:
        if not hbt["live"]:
            continue
        signature = tuple(hbt["names"][t] for t in TERMINALS)
        candidates = hbt_lines.get(signature, [])
        if not candidates:
            fail(f"the netlist has no npn13G2 on {' '.join(signature)} for {hbt['path']}")
        number = candidates.pop(0)
        line_name = parsed[number][1][0]
        for pin, terminal in enumerate(TERMINALS):
            # the net stays the part before "__", as in Magic's names of a net's pieces
            node = f"{hbt['names'][terminal]}__{line_name.lower()}_{terminal.lower()}"
            node_of[("hbt", hbt["path"], terminal)] = node
            renamed.setdefault(number, {})[pin] = node

    # device terminals: each device takes a netlist line of its family on the same nets, the
    # devices with the most named nets first and the line with the fewest other nets, and each
    # of its ports on a rewired net takes that line's node on the net
    assigned = {}
    taken = set()
    wanted_paths = sorted({key[1] for net in analysis["nets"] for key in net["devices"]},
                          key=lambda p: (-len(analysis["device_nets"][p] - {"?"}), p))
    for path in wanted_paths:
        family = analysis["families"][path]
        substrate = SUBSTRATE_PINS.get(family, [])
        wanted = analysis["device_nets"][path] - {"?"}
        best = None
        for number, (line, item) in enumerate(parsed):
            if number in taken or not item or item[2] != family:
                continue
            roots = {root(n) for k, n in enumerate(item[1]) if k not in substrate}
            if wanted <= roots and (best is None or len(roots) < best[0]):
                best = (len(roots), number)
        if best is None:
            fail(f"the netlist has no {family} on {', '.join(sorted(wanted))} for {path}")
        taken.add(best[1])
        assigned[path] = best[1]
    for net in analysis["nets"]:
        for key in net["devices"]:
            path = key[1]
            family = analysis["families"][path]
            substrate = SUBSTRATE_PINS.get(family, [])
            item = parsed[assigned[path]][1]
            on_net = [n for k, n in enumerate(item[1]) if root(n) == net["name"] and k not in substrate]
            if not on_net:
                fail(f"the netlist line {item[0]} for {path} has no pin on {net['name']}")
            node_of[key] = on_net[0]
            # a second pin of the same device on the net (a diode) joins the first
            for other in on_net[1:]:
                node_of.setdefault(("alias", other), on_net[0])
    for net in analysis["nets"]:
        node_of[("label", net["name"])] = net["name"]

    mapped = {node for key, node in node_of.items() if key[0] != "alias"}
    aliases = {key[1]: node for key, node in node_of.items() if key[0] == "alias"}

    def moved(node):
        """Where a node of a rewired net now stands: its own device port, else the root."""
        if root(node) not in names:
            return node
        if node in mapped:
            return node
        return aliases.get(node, root(node))

    out = []
    dropped = 0
    for number, (line, item) in enumerate(parsed):
        if item is None:
            out.append(line)
            continue
        name, nodes, model, rest = item
        if model is None and name[0].upper() == "R" and all(root(n) in names for n in nodes) \
                and root(nodes[0]) == root(nodes[1]):
            dropped += 1
            continue
        new_nodes = []
        for pin, node in enumerate(nodes):
            if number in renamed and pin in renamed[number]:
                new_nodes.append(renamed[number][pin])
            else:
                new_nodes.append(moved(node))
        if model is None and name[0].upper() == "C" and new_nodes[0] == new_nodes[1]:
            dropped += 1
            continue
        if model is None:
            out.append(" ".join([name] + new_nodes + rest))
        else:
            out.append(" ".join([name] + new_nodes + [model] + rest))
    # Branches between the same two nodes are joined, and none is written below one square of
    # the stack's least sheet resistance: the shared plate of a capacitor bank gives branches of
    # a fraction of a milliohm, beside which KLU's operating point of the p1db bench failed in
    # one instance order in eight (bin/op-orderings on the slow_hot run).
    siemens = {}
    for net in analysis["nets"]:
        keys, y = net["keys"], net["y"]
        for a in range(len(keys)):
            for b in range(a + 1, len(keys)):
                g = -y[a, b]
                if g < LEAST_SIEMENS:
                    continue
                pair = tuple(sorted((node_of[keys[a]], node_of[keys[b]])))
                if pair[0] != pair[1]:
                    siemens[pair] = siemens.get(pair, 0.0) + g
    added = [f"Rhw{count} {a} {b} {max(1.0 / g, analysis['least_ohm']):.6g}"
             for count, ((a, b), g) in enumerate(siemens.items())]
    count = len(added)
    ends = [k for k, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends:
        fail(f"{magic_path} has no .ends")
    out[ends[-1]:ends[-1]] = ["* wiring at the npn13G2 terminals, written by layout/hbt_wiring.py"] + added
    header = ["* " + line for line in [
        f"written by layout/hbt_wiring.py from {magic_path}:",
        "Magic's resistors of every net that holds a live npn13G2 terminal are replaced",
        "by the reduced network that KLayout's R extractor gives for the GDS; do not edit"]]
    with open(out_path, "w") as handle:
        handle.write("\n".join(header + out) + "\n")
    return dropped, count


# main

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--itf", required=True)
    parser.add_argument("--lyp", required=True)
    parser.add_argument("--magic")
    parser.add_argument("--netlist")
    parser.add_argument("--report", required=True)
    options = parser.parse_args(argv)
    if (options.magic is None) != (options.netlist is None):
        fail("--magic and --netlist go together")
    analysis = analyse(options.gds, options.cell, options.itf, options.lyp)
    rows = terminal_report(analysis)
    with open(options.report, "w") as handle:
        handle.write("# wiring resistance of each live npn13G2 terminal to its destination, "
                     "written by layout/hbt_wiring.py\n")
        handle.write("device\tterminal\tnet\tto\tohm\n")
        for path, terminal, net, kind, ohms in sorted(rows):
            handle.write(f"{path}\t{terminal}\t{net}\t{kind}\t{ohms:.4f}\n")
    for terminal in TERMINALS:
        mine = [r for r in rows if r[1] == terminal]
        if mine:
            worst = max(mine, key=lambda r: r[4])
            print(f"hbt_wiring: largest {terminal} wiring {worst[4]:.3f} ohm ({worst[0]}, net {worst[2]}, "
                  f"to {worst[3]})")
    if options.magic:
        dropped, added = splice(analysis, options.magic, options.netlist)
        print(f"hbt_wiring: {len(analysis['nets'])} nets rewired, {dropped} Magic elements replaced, "
              f"{added} resistors added, wrote {options.netlist}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except WiringError as error:
        print(f"hbt_wiring: {error}", file=sys.stderr)
        sys.exit(1)
