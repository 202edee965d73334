import argparse
import pathlib
import re
import sys

import klayout.db as db

from blotra import layout as drawing

# The transistor models of the extracted netlists, each with the kind of its source and drain.
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
KINDS = ("n", "p")
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
SUBSTRATE = "SUBSTRATE"     # the global net of the NMOS bulk and the ptap diffusion
# Relative tolerance on W and L. Magic and KLayout measure the same drawn gate, and a netlist that differs by
# more is not the netlist of this layout.
TOLERANCE = 0.01
# Magic names a net that neither a label nor the schematic names after a point of its lowest tile, and the
# extraction writes that point as net_X_Y with the decimal point of each coordinate as an underscore, in um:
# net_2_03_0_48 is (2.03, 0.48). How it writes a negative coordinate is not known here, so such a name gives
# no point.
POINT_NAME = re.compile(r"^net_(\d+)_(\d+)_(\d+)_(\d+)$", re.I)


class NetmapError(Exception):
    pass


# SCHEMATIC
class Reader(db.NetlistSpiceReaderDelegate):
    """Turns the X lines of the transistor models into MOS4 devices, keeps no capacitance, and refuses the rest
    of what the map cannot stand for."""

    def __init__(self):
        self.problems = []

    def wants_subcircuit(self, name):
        return name.lower() in MODELS

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "C":
            return True      # wiring capacitance joins no nets
        if element == "R":
            # Magic ties a floating net to ground through 1e15 ohm; any other resistor would split a wire.
            if len(nets) == 2 and "0" in [net.name for net in nets] and value >= 1e12:
                return True
            self.problems.append(f"resistor R{name} between {', '.join(net.name for net in nets)}, which would split a wire")
            return True
        if element != "X" or (model or "").lower() not in MODELS:
            self.problems.append(f"element {element}{name} of {model or 'no model'}, which is not a transistor of "
                                 f"{', '.join(MODELS)}")
            return True
        if len(nets) != 4:
            self.problems.append(f"transistor X{name} with {len(nets)} terminals, not 4 (d g s b)")
            return True
        if "W" not in parameters or "L" not in parameters:
            self.problems.append(f"transistor X{name} without w and l")
            return True
        device = circuit.create_device(device_class(circuit.netlist(), model), name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters["W"] * 1e6)
        device.set_parameter("L", parameters["L"] * 1e6)
        return True


def device_class(netlist, model):
    """The MOS4 class of a model in a netlist, made on first use, with the comparer's tolerance on W and L."""
    name = model.upper()
    found = netlist.device_class_by_name(name)
    if found is None:
        found = db.DeviceClassMOS4Transistor()
        found.name = name
        tolerate(found)
        netlist.add(found)
    return found


def tolerate(device_class):
    """Let the comparer take W and L as equal within TOLERANCE."""
    device_class.equal_parameters = (
        db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 0.0, TOLERANCE)
        + db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 0.0, TOLERANCE))


def spellings(text, cell, path):
    """{NAME: name} of every net of the cell's .subckt as the file spells it; KLayout's reader upper-cases names."""
    found, inside, lines = {}, False, []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            names = words[2:] if inside else []
        elif keyword == ".ends":
            inside = False
            continue
        elif inside and keyword[0] in "xmcr":
            names = [word for word in words[1:] if "=" not in word]
            names = names[:4] if keyword[0] in "xm" else names[:2]
        else:
            continue
        for name in names:
            if found.setdefault(name.upper(), name) != name:
                raise NetmapError(f"{path} spells net {name} also as {found[name.upper()]}")
    if inside:
        raise NetmapError(f"{path}: .subckt {cell} has no .ends")
    return found


def read_schematic(path, cell):
    """(netlist holding the cell's circuit alone, {NAME: spelling}) of an extracted SPICE netlist."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetmapError(f"{path}: cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise NetmapError(f"{path}: not a text netlist") from None
    netlist = db.Netlist()
    netlist.case_sensitive = False
    reader = Reader()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(reader))
    except RuntimeError as error:
        raise NetmapError(f"{path}: cannot read the netlist ({str(error).splitlines()[0]})") from None
    if reader.problems:
        raise NetmapError(f"{path}: {'; '.join(reader.problems)}")
    circuit = circuit_of(netlist, cell)
    if circuit is None:
        raise NetmapError(f"{path} holds no .subckt {cell}")
    for subcircuit in list(circuit.each_subcircuit()):
        raise NetmapError(f"{path}: {cell} calls the subcircuit {subcircuit.circuit_ref().name}; "
                          f"the map reads flat netlists only")
    for other in [other for other in netlist.each_circuit() if other.name != circuit.name]:
        netlist.remove(other)
    netlist.simplify()
    return netlist, spellings(text, cell, path)


def circuit_of(netlist, cell):
    """The circuit of a cell, by its name in any case."""
    found = [circuit for circuit in netlist.each_circuit() if circuit.name.lower() == cell.lower()]
    return found[0] if len(found) == 1 else None


# LAYOUT
def extract(gds, cell):
    """(LayoutToNetlist, {kind: (diffusion, gate)}, [conducting layers but the well]) of a cell, extracted flat.

    The diffusion layer of a kind holds its source and drain and any other island of that implant, such as the
    filler diffusion of a kit filler; source and drain are the pieces that touch a gate."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise NetmapError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise NetmapError(f"{gds}: cannot read the layout ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        raise NetmapError(f"{gds} holds no cell {cell}")
    top = layout.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    activ, poly, cont = layer(drawing.ACTIV, "activ"), layer(drawing.GATPOLY, "poly"), layer(drawing.CONT, "cont")
    metal1, via1, metal2 = layer(drawing.METAL1, "metal1"), layer(drawing.VIA1, "via1"), layer(drawing.METAL2, "metal2")
    psd, nwell = layer(drawing.PSD, "psd"), layer(drawing.NWELL, "nwell")
    metal1_text = l2n.make_text_layer(layout.layer(*METAL1_TEXT), "metal1_text")
    metal2_text = l2n.make_text_layer(layout.layer(*METAL2_TEXT), "metal2_text")
    bulk = l2n.make_polygon_layer(layout.layer(), "bulk")     # the substrate: empty, a global net

    pactiv, nactiv = activ & psd, activ - psd
    derived = {
        # Source and drain: n+ out of the well and p+ in it. The taps are the other two, on the rails.
        "n": (nactiv - nwell) - poly, "p": (pactiv & nwell) - poly,
        "ntap": (nactiv & nwell) - poly, "ptap": (pactiv - nwell) - poly,
        "ngate": (poly & nactiv) - nwell, "pgate": (poly & pactiv) & nwell,
    }
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("SG13_LV_NMOS"),
                        {"SD": derived["n"], "G": derived["ngate"], "P": poly, "W": bulk})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("SG13_LV_PMOS"),
                        {"SD": derived["p"], "G": derived["pgate"], "P": poly, "W": nwell})
    diffusion = [derived[name] for name in ("n", "p", "ntap", "ptap")]
    # The layers on which Magic can name a net after a point; the well is a node of its own to Magic.
    conductors = diffusion + [poly, cont, metal1, via1, metal2]
    for region in conductors + [nwell]:
        l2n.connect(region)
    for region in diffusion + [poly]:
        l2n.connect(region, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, metal1_text)
    l2n.connect(metal2, metal2_text)
    l2n.connect(derived["ntap"], nwell)
    l2n.connect_global(bulk, SUBSTRATE)
    l2n.connect_global(derived["ptap"], SUBSTRATE)
    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry() if entry.severity == db.LogEntryData.Error]
    if errors:
        raise NetmapError(f"{gds}: the extraction of {cell} failed ({'; '.join(errors)})")
    netlist = l2n.netlist()
    netlist.case_sensitive = False
    for device_class in netlist.each_device_class():
        tolerate(device_class)
    if circuit_of(netlist, cell) is None:
        raise NetmapError(f"{gds}: the extraction of {cell} holds no circuit {cell}")
    return l2n, {kind: (derived[kind], derived[kind + "gate"]) for kind in KINDS}, conductors


def terminals(diffusion, gate):
    """The source and drain areas of a diffusion region: its merged pieces that touch a gate."""
    return diffusion.merged().interacting(gate)


def labels(net):
    """The label names that a layout net carries: KLayout names a net after its labels, joined by commas."""
    return {name for name in (net.name or "").split(",") if name}


def point_of(name):
    """The point, in nm, that Magic's name of an unnamed net gives, or None."""
    found = POINT_NAME.match(name)
    if not found:
        return None
    x0, x1, y0, y1 = found.groups()
    return db.Point(round(float(f"{x0}.{x1}") * 1000), round(float(f"{y0}.{y1}") * 1000))


# MATCH
def compare(l2n, conductors, schematic, cell, spelling, hints):
    """{layout net: SPICE name} from KLayout's comparer, and the names that it could not tell apart."""
    extracted = l2n.netlist()
    ours, theirs = circuit_of(extracted, cell), circuit_of(schematic, cell)
    comparer = db.NetlistComparer()
    comparer.same_circuits(ours, theirs)
    if hints:
        for point, name in hints:
            nets = [net for net in ours.each_net() if touches(l2n, net, conductors, point)]
            if len(nets) == 1 and theirs.net_by_name(name) is not None:
                comparer.same_nets(ours, theirs, nets[0], theirs.net_by_name(name))
    cross = db.NetlistCrossReference()
    matched = comparer.compare(extracted, schematic, cross)
    pair = next((pair for pair in cross.each_circuit_pair() if pair.first() is not None
                 and pair.first().name == ours.name), None)
    if not matched or pair is None or pair.status() not in (db.NetlistCrossReference.Match,
                                                             db.NetlistCrossReference.MatchWithWarning):
        return None, []
    names, uncertain = {}, []
    for net_pair in cross.each_net_pair(pair):
        first, second = net_pair.first(), net_pair.second()
        if first is None:
            continue
        if second is None:
            raise NetmapError(f"{cell}: layout net {first.expanded_name()} has no net in the netlist")
        names[first.expanded_name()] = spelling.get(second.name.upper(), second.name)
        if net_pair.status() != db.NetlistCrossReference.Match:
            uncertain.append(names[first.expanded_name()])
    return names, uncertain


def touches(l2n, net, conductors, point):
    """Whether a net's shapes cover the square of one nm up and right of a point, where Magic's tile starts."""
    square = db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))
    return any(not l2n.shapes_of_net(net, layer, True).overlapping(square).is_empty() for layer in conductors)


def diffusions(gds, cell, netlist):
    """{SPICE net name: {"n": Region, "p": Region}} of the source and drain areas of each net of a cell, in nm.

    "n" is n+ source and drain (NMOS), "p" is p+ (PMOS); the taps are left out. The names are spelt as the
    netlist spells them. Raises NetmapError where the layout and the netlist do not match or a net stays
    unnamed, and never returns part of a map."""
    schematic, spelling = read_schematic(netlist, cell)
    l2n, kinds, conductors = extract(gds, cell)
    extracted = l2n.netlist()
    extracted.simplify()    # parallel fingers become one device, as in the schematic
    ours, theirs = circuit_of(extracted, cell), circuit_of(schematic, cell)
    everywhere = {kind: terminals(diffusion, gate) for kind, (diffusion, gate) in kinds.items()}
    if ours is None and theirs is None:
        # A tap or a filler, which simplify empties: no transistor on either side, and so no source or drain.
        if any(not region.is_empty() for region in everywhere.values()):
            raise NetmapError(f"{gds}: {cell} has source or drain diffusion but no transistor")
        return {}
    if ours is None or theirs is None:
        raise NetmapError(f"{gds}: the layout of {cell} does not match {netlist}: "
                          f"{'the layout' if ours is None else 'the netlist'} has no transistor")
    names, uncertain = compare(l2n, conductors, schematic, cell, spelling, [])
    if names is None:
        raise NetmapError(f"{gds}: the layout of {cell} does not match {netlist}")
    if uncertain:
        # Nets that the netlist cannot tell apart, such as the inner nodes of two like stacks: where the
        # netlist names them after a point of the layout, as Magic does, that point settles which is which.
        hints = [(point_of(name), name.upper()) for name in spelling.values() if point_of(name) is not None]
        names, uncertain = compare(l2n, conductors, schematic, cell, spelling, hints)
        if names is None:
            raise NetmapError(f"{gds}: the layout of {cell} does not match {netlist} at the points that its "
                              f"net names give")
        if uncertain:
            raise NetmapError(f"{gds}: {cell}'s nets {', '.join(sorted(uncertain))} cannot be told apart in "
                              f"{netlist}, and no point of the layout names them")
    found = {}
    for net in ours.each_net():
        name = names.get(net.expanded_name())
        if name is None:
            raise NetmapError(f"{gds}: layout net {net.expanded_name()} of {cell} has no name in {netlist}")
        for label in labels(net):
            if label.upper() != name.upper():
                raise NetmapError(f"{gds}: the net labelled {label} in {cell} is {name} in {netlist}")
        if name in found:
            raise NetmapError(f"{gds}: two layout nets of {cell} are {name} in {netlist}")
        found[name] = {kind: terminals(l2n.shapes_of_net(net, diffusion, True), gate)
                       for kind, (diffusion, gate) in kinds.items()}
    for kind in KINDS:
        # Diffusion on a net that simplify dropped, one without a transistor or a pin, would be lost.
        owned = db.Region()
        for regions in found.values():
            owned += regions[kind]
        left = everywhere[kind] - owned
        if not left.is_empty():
            raise NetmapError(f"{gds}: {kind}+ diffusion of {cell} at {left.bbox()} nm is on no net of {netlist}")
    return found


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.netmap",
                                     description="The source and drain areas of each net of a cell, named after "
                                                 "its extracted netlist.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("netlist")
    arguments = parser.parse_args(argv)
    try:
        found = diffusions(arguments.gds, arguments.cell, arguments.netlist)
    except NetmapError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in sorted(found, key=str.lower):
        areas = []
        for kind in KINDS:
            for polygon in found[name][kind].each():
                box = polygon.bbox()
                areas.append(f"{kind} ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; "
                             f"{box.right / 1000:.3f}, {box.top / 1000:.3f})")
        print(f"{name}: {', '.join(areas) if areas else 'no source or drain'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
