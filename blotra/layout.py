import json
import pathlib

import klayout.db as db

from blotra import magic, template as templates

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)
DEVICE_LAYERS = (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL)
# Magic grows each Via1 cut by 0.11 um when it reads a GDS and merges cuts that then touch, so two cuts at V1.b's
# least space of 0.22 um become one contact. Cuts of two nets must stand further apart, or LVS finds them shorted.
MAGIC_VIA_MERGE = 0.22


class LayoutError(Exception):
    pass


def nmos(w, nf=1, l=0.13):
    return magic.Variant("nmos", w, l, nf)


def pmos(w, nf=1, l=0.13):
    return magic.Variant("pmos", w, l, nf)


class Strip:
    """One Magic device of nf fingers, placed in its ring, with a net on every column and gate.

    Columns are the diffusions between fingers, numbered from the left. A column whose net is
    given as (net, False) keeps no contact, which is how series devices share an inner node."""

    def __init__(self, cell, variant, x, columns, gates):
        if len(columns) != variant.nf + 1 or len(gates) != variant.nf:
            raise LayoutError(f"{cell.name}: a {variant.nf}-finger {variant.kind} needs {variant.nf + 1} column "
                              f"nets and {variant.nf} gate nets")
        self.cell, self.variant, self.kind = cell, variant, variant.kind
        t = cell.template
        limit = t.nmos.max_finger if self.kind == "nmos" else t.pmos.max_finger
        if variant.w > limit + 1e-9:
            raise LayoutError(f"{cell.name}: {self.kind} finger {variant.w} um is over the row's {limit} um")
        self.nets, self.contacted = [], []
        for column in columns:
            net, contacted = column if isinstance(column, tuple) else (column, True)
            self.nets.append(net)
            self.contacted.append(contacted)
        self.gate_nets = list(gates)

        device = db.Layout()
        device.dbu = 0.001
        gds = variant.gds(cell.devices)
        if not gds.is_file():
            raise LayoutError(f"{cell.name}: no device GDS {gds}; draw it with blotra.magic first")
        device.read(str(gds))
        top = device.top_cell()
        # Regions read from a layout stay tied to it, so the layout is kept with the strip.
        self.device = device
        self.local = {layer: db.Region(top.begin_shapes_rec(device.layer(*layer))) for layer in DEVICE_LAYERS}
        activ = self.local[ACTIV].bbox()
        fingers = sorted((piece.bbox() for piece in (self.local[GATPOLY] & self.local[ACTIV]).each()),
                         key=lambda box: box.left)
        if len(fingers) != variant.nf:
            raise LayoutError(f"{variant.name}: found {len(fingers)} gates, expected {variant.nf}")
        edges = [activ.left] + [edge for finger in fingers for edge in (finger.left, finger.right)] + [activ.right]
        local_columns = [(edges[2 * i], edges[2 * i + 1]) for i in range(variant.nf + 1)]

        # Place column 0 on x, NMOS top-aligned and PMOS bottom-aligned to the row's device lines.
        first = self.local[CONT].interacting(db.Region(db.Box(local_columns[0][0], activ.bottom,
                                                              local_columns[0][1], activ.top)))
        if first.is_empty():
            raise LayoutError(f"{variant.name}: the first column has no contact")
        x_nm = cell.nm(x) - first.bbox().center().x
        if self.kind == "nmos":
            y_nm = cell.nm(t.nmos.top) - activ.top
        else:
            y_nm = cell.nm(t.pmos.bottom) - activ.bottom
        self.move = db.Trans(db.Vector(x_nm, y_nm))
        self.activ = self.move * activ
        self.fingers = [self.move * finger for finger in fingers]
        self.column_spans = [(left + x_nm, right + x_nm) for left, right in local_columns]
        metal = self.local[METAL1].transformed(self.move)
        contacts = self.local[CONT].transformed(self.move)
        self.column_boxes, self.centres = [], []
        for left, right in self.column_spans:
            span = db.Region(db.Box(left, self.activ.bottom, right, self.activ.top))
            found = metal.interacting(span)
            self.column_boxes.append(found.bbox() if not found.is_empty() else None)
            cut = contacts.interacting(span)
            self.centres.append(cut.bbox().center().x if not cut.is_empty() else (left + right) // 2)
        self.check_fit()

    def check_fit(self):
        t, name = self.cell.template, self.cell.name
        clearance = self.cell.nm(t.rings.device_clearance)
        inner = self.cell.ring_hole_x()
        if self.activ.left < inner[0] + clearance or self.activ.right > inner[1] - clearance:
            raise LayoutError(f"{name}: {self.variant.name} at x {self.activ.left / 1000}..{self.activ.right / 1000} "
                              f"is closer than {t.rings.device_clearance} um to the ring")

    def column(self, index):
        """Centre x of a column's contacts, in um."""
        return self.centres[index] / 1000

    def gate(self, index):
        finger = self.fingers[index]
        return (finger.left + finger.right) / 2000

    def shapes(self):
        """The device's shapes in cell coordinates, without contacts and metal on uncontacted columns."""
        drop = db.Region()
        for (left, right), contacted in zip(self.column_spans, self.contacted):
            if not contacted:
                drop.insert(db.Box(left, self.activ.bottom - 1000, right, self.activ.top + 1000))
        placed = {}
        for layer, region in self.local.items():
            region = region.transformed(self.move)
            if layer in (CONT, METAL1):
                region = region.not_interacting(drop) if layer == CONT else region - drop
            placed[layer] = region
        return placed

    def diffusions(self):
        """(net, kind, box) for each source or drain area of the strip."""
        return [(net, self.kind, db.Box(left, self.activ.bottom, right, self.activ.top))
                for net, (left, right) in zip(self.nets, self.column_spans)]

    def column_metal(self, index):
        """The y range of a contacted column's metal, in um."""
        box = self.column_boxes[index]
        if box is None or not self.contacted[index]:
            raise LayoutError(f"{self.cell.name}: column {index} of {self.variant.name} has no metal")
        return box.bottom / 1000, box.top / 1000


class Cell:
    def __init__(self, name, sites, path=None, template=None, devices=magic.DEVICES):
        self.name = name
        self.devices = pathlib.Path(devices)
        self.template = template or templates.load()
        self.sites = sites
        self.width = round(sites * self.template.row.site_width, 3)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.strips = []
        self.metal = []          # (net, box) of every Metal1 piece the generator draws
        self.metal2 = []         # (net, box) of every Metal2 piece
        self.vias = []           # (net, box) of every Via1
        self.poly = []
        self.contacts = []
        self.labels = []         # (net, x, y, is_port)
        self.pins = {}
        self.path = pathlib.Path(path) if path else GDS / f"{name}.gds"

    # UNITS
    def nm(self, value):
        grid = self.template.nm(self.template.row.grid)
        units = round(value * 1000)
        if units % grid:
            raise LayoutError(f"{self.name}: {value} um is off the {self.template.row.grid} um grid")
        return units

    def box(self, x0, y0, x1, y1):
        return db.Box(self.nm(min(x0, x1)), self.nm(min(y0, y1)), self.nm(max(x0, x1)), self.nm(max(y0, y1)))

    def ring_hole_x(self):
        inner = self.nm(self.template.rings.outer_width / 2)
        return inner, self.nm(self.width) - inner

    # DEVICES
    def place(self, variant, x, columns, gates):
        strip = Strip(self, variant, x, columns, gates)
        self.strips.append(strip)
        return strip

    def variants(self):
        return sorted({strip.variant for strip in self.strips})

    def strap(self, strip, fingers, x):
        """Join fingers on a poly strap on the channel side of the ring band, with one gate contact at x.

        Returns the contact centre. The strap lies above an NMOS and below a PMOS."""
        nets = {strip.gate_nets[index] for index in fingers}
        if len(nets) != 1:
            raise LayoutError(f"{self.name}: fingers {fingers} carry gates {sorted(nets)}, not one net")
        net = nets.pop()
        t = self.template
        half = self.nm(t.rings.contact / 2)
        enclosure = (self.nm(t.gate.strap_width) - 2 * half) // 2
        gap, width = self.nm(t.gate.strap_gap), self.nm(t.gate.strap_width)
        if strip.kind == "nmos":
            y0 = strip.activ.top + gap
            contact_y = strip.activ.top + self.nm(t.gate.contact_offset) + half
        else:
            y0 = strip.activ.bottom - gap - width
            contact_y = strip.activ.bottom - self.nm(t.gate.contact_offset) - half
        cx = self.nm(x)
        left = min([strip.fingers[i].left for i in fingers] + [cx - half - enclosure])
        right = max([strip.fingers[i].right for i in fingers] + [cx + half + enclosure])
        self.poly.append(db.Box(left, y0, right, y0 + width))
        self.contacts.append(db.Box(cx - half, contact_y - half, cx + half, contact_y + half))
        cap = self.nm(t.metal1.endcap)
        self.metal.append((net, db.Box(cx - half - cap, contact_y - half, cx + half + cap, contact_y + half)))
        return x, contact_y / 1000

    def ties(self, x, ys):
        """Contacts on the tie blocks of a cell with no devices."""
        if self.strips:
            raise LayoutError(f"{self.name}: tie contacts belong in cells with no devices")
        half = self.nm(self.template.rings.contact / 2)
        for y in ys:
            self.contacts.append(db.Box(self.nm(x) - half, self.nm(y) - half, self.nm(x) + half, self.nm(y) + half))

    # WIRES
    def wire(self, net, points, width=None, metal=1):
        """A Manhattan path through points in um, on Metal1 or with metal=2 on Metal2.

        Its two ends stop flush at the first and last point."""
        layer = {1: (self.metal, self.template.metal1), 2: (self.metal2, self.template.metal2)}.get(metal)
        if layer is None:
            raise LayoutError(f"{self.name}: a wire of {net} on Metal{metal}, which the library does not draw")
        shapes, rules = layer
        half = self.nm(width or rules.width) // 2
        points = [(self.nm(px), self.nm(py)) for px, py in points]
        if len(points) < 2:
            raise LayoutError(f"{self.name}: a wire of {net} needs two points")
        last = len(points) - 2
        for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{self.name}: wire of {net} from {(x0, y0)} to {(x1, y1)} is not Manhattan")
            start = half if index > 0 else 0
            end = half if index < last else 0
            if x0 == x1:
                low, high = (y0 - start, y1 + end) if y1 >= y0 else (y1 - end, y0 + start)
                shapes.append((net, db.Box(x0 - half, low, x0 + half, high)))
            else:
                low, high = (x0 - start, x1 + end) if x1 >= x0 else (x1 - end, x0 + start)
                shapes.append((net, db.Box(low, y0 - half, high, y0 + half)))

    def via(self, net, x, y, along="y"):
        """A Via1 at (x, y) with a pad of Metal1 and of Metal2 around it.

        Both pads reach an endcap beyond the cut along the given axis, "x" or "y". Across it the Metal1 pad keeps
        its least enclosure and the Metal2 pad is one Metal2 width."""
        if along not in ("x", "y"):
            raise LayoutError(f"{self.name}: a via runs along x or y, not {along!r}")
        rules = self.template.metal2
        half = self.nm(rules.via) // 2
        long = half + self.nm(rules.endcap)
        cx, cy = self.nm(x), self.nm(y)
        self.vias.append((net, db.Box(cx - half, cy - half, cx + half, cy + half)))
        for shapes, across in ((self.metal, half + self.nm(rules.metal1_enclosure)),
                               (self.metal2, self.nm(rules.width) // 2)):
            if along == "y":
                shapes.append((net, db.Box(cx - across, cy - long, cx + across, cy + long)))
            else:
                shapes.append((net, db.Box(cx - long, cy - across, cx + long, cy + across)))
        return x, y

    def rect(self, net, x0, y0, x1, y1):
        self.metal.append((net, self.box(x0, y0, x1, y1)))

    def riser(self, strip, index, y, width=None):
        """Extend a contacted column's metal vertically to y."""
        if not strip.contacted[index]:
            raise LayoutError(f"{self.name}: column {index} of {strip.variant.name} has no contact")
        bottom, top = strip.column_metal(index)
        half = (width or self.template.metal1.width) / 2
        x = strip.column(index)
        low, high = min(bottom, y), max(top, y)
        self.rect(strip.nets[index], x - half, low, x + half, high)

    def to_rail(self, strip, index):
        rail = 0.0 if strip.nets[index] == "VSS" else self.template.row.height
        if strip.nets[index] not in ("VSS", "VDD"):
            raise LayoutError(f"{self.name}: column {index} carries {strip.nets[index]}, not a supply")
        self.riser(strip, index, rail)

    def pin(self, net, x, y, width=None, height=None):
        """A port: a label and a pin box on the Metal1 at (x, y)."""
        w = width or self.template.metal1.width
        h = height or self.template.metal1.width
        self.labels.append((net, x, y, True))
        self.pins.setdefault(net, []).append(self.box(x - w / 2, y - h / 2, x + w / 2, y + h / 2))

    def probe(self, net, x, y):
        """A label for an inner net that a bench probes."""
        self.labels.append((net, x, y, False))

    # ROW
    def row_shapes(self):
        t, width = self.template, self.nm(self.width)
        height, outer = self.nm(t.row.height), self.nm(t.rings.outer_width / 2)
        hole_left, hole_right = self.ring_hole_x()
        shapes = {layer: db.Region() for layer in (ACTIV, PSD, NWELL, CONT, METAL1)}

        # Rings, or solid tie blocks in a cell with no devices, whose hole would be too narrow.
        ptap = db.Region(db.Box(-outer, -outer, width + outer, self.nm(t.rings.ptap_inner_top)))
        ntap = db.Region(db.Box(-outer, self.nm(t.rings.ntap_inner_bottom), width + outer, height + outer))
        if self.strips:
            ptap -= db.Region(db.Box(hole_left, outer, hole_right, self.nm(t.rings.ptap_inner_bottom)))
            ntap -= db.Region(db.Box(hole_left, self.nm(t.rings.ntap_inner_top), hole_right, height - outer))
        shapes[ACTIV] += ptap + ntap
        shapes[PSD] += ptap.sized(self.nm(t.rings.psd_enclosure))
        enclosure = self.nm(t.nwell.enclosure)
        shapes[NWELL].insert(db.Box(-outer - enclosure, self.nm(t.nwell.bottom),
                                    width + outer + enclosure, height + outer + enclosure))

        # Ring contacts under the rails, on site centres
        half, pitch = self.nm(t.rings.contact / 2), self.nm(t.rings.contact_pitch)
        for k in range(round(width / pitch)):
            x = pitch // 2 + k * pitch
            for y in (0, height):
                shapes[CONT].insert(db.Box(x - half, y - half, x + half, y + half))

        rail = self.nm(t.rails.width / 2)
        self.metal.append(("VSS", db.Box(0, -rail, width, rail)))
        self.metal.append(("VDD", db.Box(0, height - rail, width, height + rail)))
        return shapes

    def finish(self):
        shapes = self.row_shapes()
        for strip in self.strips:
            for layer, region in strip.shapes().items():
                shapes.setdefault(layer, db.Region())
                shapes[layer] += region
        # Each PMOS strip brings its own pSD, with notches between strips that pSD.b refuses.
        # One box over all of them keeps pSD.d1 to the ring, because every strip keeps its clearance.
        pmos_psd = db.Region()
        for strip in self.strips:
            if strip.kind == "pmos":
                pmos_psd += strip.shapes()[PSD]
        if not pmos_psd.is_empty():
            shapes[PSD] += db.Region(pmos_psd.bbox())
        shapes.setdefault(GATPOLY, db.Region())
        for box in self.poly:
            shapes[GATPOLY].insert(box)
        for box in self.contacts:
            shapes[CONT].insert(box)
        for _, box in self.metal:
            shapes[METAL1].insert(box)
        for layer, owned in ((METAL2, self.metal2), (VIA1, self.vias)):
            for _, box in owned:
                shapes.setdefault(layer, db.Region()).insert(box)
        self.check_shorts(shapes[METAL1], self.metal + [(net, box) for strip in self.strips for net, box, contacted
                                                         in zip(strip.nets, strip.column_boxes, strip.contacted)
                                                         if contacted and box is not None])
        if self.metal2:
            self.check_shorts(shapes[METAL2], self.metal2, layer="Metal2")
        self.check_cuts()

        for layer, region in sorted(shapes.items()):
            index = self.layout.layer(*layer)
            self.top.shapes(index).insert(region.merged())
        pin_layer = self.layout.layer(*METAL1_PIN)
        for boxes in self.pins.values():
            for box in boxes:
                self.top.shapes(pin_layer).insert(box)
        text_layer = self.layout.layer(*METAL1_TEXT)
        for net, x, y, _ in self.labels:
            self.top.shapes(text_layer).insert(db.Text(net, db.Trans(db.Vector(self.nm(x), self.nm(y)))))
        boundary = self.layout.layer(*BOUNDARY)
        self.top.shapes(boundary).insert(db.Box(0, 0, self.nm(self.width), self.nm(self.template.row.height)))
        return self

    def check_cuts(self):
        """Via1 cuts of two nets must not come within MAGIC_VIA_MERGE of each other."""
        reach = self.nm(MAGIC_VIA_MERGE / 2)
        for index, (net, box) in enumerate(self.vias):
            for other, near in self.vias[index + 1:]:
                if other != net and box.enlarged(reach, reach).touches(near.enlarged(reach, reach)):
                    raise LayoutError(f"{self.name}: Via1 cuts of {net} at {box} and {other} at {near} stand within "
                                      f"{MAGIC_VIA_MERGE} um, which Magic reads as one contact")

    def check_shorts(self, metal, owned, layer="Metal1"):
        """Pieces of two nets must not touch, and every pin and label must sit on its own net's Metal1."""
        pieces = list(metal.merged().each())
        owner = {}
        for net, box in owned:
            for index, piece in enumerate(pieces):
                if piece.touches(box):
                    owner.setdefault(index, set()).add(net)
        for index, nets in owner.items():
            if len(nets) > 1:
                raise LayoutError(f"{self.name}: {layer} shorts {' and '.join(sorted(nets))} at {pieces[index].bbox()}")
        if layer != "Metal1":
            return
        for net, boxes in self.pins.items():
            for box in boxes:
                inside = [index for index, piece in enumerate(pieces) if (db.Region(box) - db.Region(piece)).is_empty()]
                if not inside or owner.get(inside[0]) != {net}:
                    raise LayoutError(f"{self.name}: pin box of {net} at {box} is not wholly on {net}'s Metal1")
        for net, x, y, _ in self.labels:
            point = db.Point(self.nm(x), self.nm(y))
            under = [index for index, piece in enumerate(pieces) if piece.inside(point)]
            if not under or owner.get(under[0]) != {net}:
                raise LayoutError(f"{self.name}: label {net} at ({x}, {y}) is not on {net}'s Metal1")

    def diffusion_map(self):
        """{net: [[kind, x0, y0, x1, y1], ...]} of every source and drain area, in um."""
        owners = {}
        for strip in self.strips:
            for net, kind, box in strip.diffusions():
                owners.setdefault(net, []).append([kind, box.left / 1000, box.bottom / 1000,
                                                   box.right / 1000, box.top / 1000])
        return {net: sorted(areas) for net, areas in sorted(owners.items())}

    def write(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(self.path), options)
        owners = self.path.with_suffix(".diffusion.json")
        lines = [f'  "{net}": [' + ", ".join(json.dumps(area) for area in areas) + "]"
                 for net, areas in self.diffusion_map().items()]
        owners.write_text('{"cell": "%s", "nets": {\n%s\n}}\n' % (self.name, ",\n".join(lines)))
        return self.path


# RING CHECK
def ring_report(path, name=None):
    """Check that each ring of a drawn cell is closed around the devices of its kind.

    Returns {"ptap": holes, "ntap": holes}. Raises LayoutError for an open ring or a device outside its ring."""
    path = pathlib.Path(path)
    name = name or path.stem
    if not path.is_file():
        raise LayoutError(f"no layout {path}")
    drawn = db.Layout()
    try:
        drawn.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read the layout ({error})") from None
    cell = drawn.cell(name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {name}")

    def region(layer):
        index = drawn.find_layer(*layer)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    activ, poly, nwell = region(ACTIV), region(GATPOLY), region(NWELL)
    boundary = region(BOUNDARY)
    if boundary.is_empty():
        raise LayoutError(f"{name}: no cell boundary")
    devices = activ.interacting(poly & activ)
    top = boundary.bbox().top
    report = {}
    # The rings pass under the rails at the lower left and upper left corners of the boundary.
    for kind, anchor, inside in (("ptap", db.Point(0, 0), devices.not_interacting(nwell)),
                                 ("ntap", db.Point(0, top), devices.interacting(nwell))):
        ring = [piece for piece in activ.each() if piece.inside(anchor)]
        if not ring:
            raise LayoutError(f"{name}: no {kind} ring at the cell edge")
        holes = ring[0].holes()
        if inside.is_empty():
            report[kind] = holes
            continue
        if holes != 1:
            raise LayoutError(f"{name}: the {kind} ring has {holes} holes, so it is not closed around the devices")
        hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
        outside = inside - hole
        if not outside.is_empty():
            raise LayoutError(f"{name}: a device at {outside.bbox()} lies outside the {kind} ring")
        report[kind] = holes
    return report
