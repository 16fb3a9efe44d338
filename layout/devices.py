# devices ready
"""SKY130 device and wiring primitives drawn directly with klayout.db (no PCells)."""

import math

import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# text and pin purposes of the routing layers
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut size, cut space, enclosure below, enclosure above (um)
# Enclosures take the larger one-direction value on every side, so any cut array passes.
CUTS = {
    ("poly", "li"): ("licon", 0.17, 0.17, 0.08, 0.08),
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.085),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.09),
}

MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "poly": 0.15}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "poly": 0.0}

# MOS rules used below (um)
SD_LENGTH = 0.29          # contacted source/drain between two gates
ENDCAP = 0.13
BAR_HEIGHT = 0.33         # poly gate bar: licon plus 0.08 on both sides
BAR_OFFSET = 0.34         # diffusion edge to bar, clear of the other fingers' endcaps
TIE_OFFSET = 0.85         # same, when tied gate heads sit on that side
TIE_CONTACT = 0.27        # diffusion edge to a tied head's licon
STRIP_METAL = 0.26        # met1 strip on each source/drain, wide enough for via1
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.2

# res_high_po rules (um)
RES_WIDTH = 0.35
RES_SPACE = 0.48
RES_HEAD = 2.08           # head poly: 0.08 plus the 2 um contact
RES_CONTACT = (0.19, 2.0)


def snap(value):
    """Round microns to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def dbu(value):
    return int(round(snap(value) / DBU))


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    if purpose is not None:
        datatype = purpose
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    """Draw a rectangle in um and return it as a DBox."""
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    shape = db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def wire(cell, name, start, end, width):
    """Straight horizontal or vertical wire between two points, ends extended by half the width."""
    (xa, ya), (xb, yb) = start, end
    half = width / 2
    if abs(ya - yb) < 1e-9:
        return rect(cell, name, min(xa, xb) - half, ya - half, max(xa, xb) + half, ya + half)
    if abs(xa - xb) < 1e-9:
        return rect(cell, name, xa - half, min(ya, yb) - half, xa + half, max(ya, yb) + half)
    raise ValueError("wire from %s to %s is not straight" % (start, end))


def path(cell, name, points, width):
    """Chain of straight wires through the given corner points."""
    return [wire(cell, name, a, b, width) for a, b in zip(points, points[1:])]


def label(cell, name, text, box):
    """Port label: pin shape and text on a metal, over drawn metal of the same net."""
    layout = cell.layout()
    if isinstance(box, tuple):
        x, y = box
        box = db.DBox(x - 0.005, y - 0.005, x + 0.005, y + 0.005)
    cell.shapes(layer(layout, name, PIN_PURPOSE)).insert(
        db.Box(dbu(box.left), dbu(box.bottom), dbu(box.right), dbu(box.top)))
    center = box.center()
    text_shape = db.Text(text, db.Trans(dbu(center.x), dbu(center.y)))
    cell.shapes(layer(layout, name, LABEL_PURPOSE)).insert(text_shape)


def cut_array(cell, cut, size, space, x0, y0, x1, y1):
    """Centred array of square cuts inside a box; returns the cut count."""
    pitch = size + space
    columns = int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1
    rows = int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1
    if columns < 1 or rows < 1:
        raise ValueError("no room for a %s in %.3f x %.3f" % (cut, x1 - x0, y1 - y0))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def _grow_to_minimum(name, x0, y0, x1, y1):
    """Grow a box about its centre, on the grid, to the layer's minimum width and area."""
    width = max(x1 - x0, MIN_WIDTH.get(name, 0.0))
    height = max(y1 - y0, MIN_WIDTH.get(name, 0.0))
    if width * height < MIN_AREA.get(name, 0.0):
        if width >= height:
            height = MIN_AREA[name] / width
        else:
            width = MIN_AREA[name] / height
    grow_x = math.ceil((width - (x1 - x0)) / 2 / GRID - 1e-6) * GRID
    grow_y = math.ceil((height - (y1 - y0)) / 2 / GRID - 1e-6) * GRID
    return x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Contacts from one conductor up to another over a box (poly, li, met1 ... met4).

    Every metal in between is drawn over the whole box, so the box must hold at
    least one cut of each level with its enclosures. Returns the boxes drawn,
    keyed by layer.
    """
    order = ["poly"] + METALS
    low, high = order.index(bottom), order.index(top)
    if high <= low:
        raise ValueError("via stack must go up: %s to %s" % (bottom, top))
    drawn = {}
    for level in range(low, high + 1):
        name = order[level]
        if name == "poly" and level == low:
            continue
        box = _grow_to_minimum(name, x0, y0, x1, y1)
        drawn[name] = rect(cell, name, *box)
    for level in range(low, high):
        lower, upper = order[level], order[level + 1]
        cut, size, space, below, above = CUTS[(lower, upper)]
        margin = max(below, above)
        cut_array(cell, cut, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        if lower == "poly":
            rect(cell, "npc", x0 + margin - 0.1, y0 + margin - 0.1, x1 - margin + 0.1, y1 - margin + 0.1)
    return drawn


def via_size(bottom, top):
    """Smallest square box that via_stack accepts for this pair of layers."""
    order = ["poly"] + METALS
    size = 0.0
    for level in range(order.index(bottom), order.index(top)):
        _, cut, _, below, above = CUTS[(order[level], order[level + 1])]
        size = max(size, cut + 2 * max(below, above))
    for name in order[order.index(bottom):order.index(top) + 1]:
        size = max(size, MIN_WIDTH.get(name, 0.0), math.sqrt(MIN_AREA.get(name, 0.0)))
    return snap(size + GRID / 2)


class Device:
    """A drawn device cell and its terminals: net name to a list of (layer, DBox)."""

    def __init__(self, cell):
        self.cell = cell
        self.pins = {}

    def add_pin(self, net, name, box):
        self.pins.setdefault(net, []).append((name, box))

    def pin(self, net, name=None, index=0):
        boxes = [box for layer_name, box in self.pins[net] if name is None or layer_name == name]
        return boxes[index]

    def bbox(self):
        return self.cell.dbbox()


class Placed:
    """A device instance in a parent cell, with its terminals in the parent's coordinates."""

    def __init__(self, device, trans):
        self.device = device
        self.trans = trans
        self.pins = {net: [(name, trans * box) for name, box in boxes]
                     for net, boxes in device.pins.items()}

    def pin(self, net, name=None, index=0):
        boxes = [box for layer_name, box in self.pins[net] if name is None or layer_name == name]
        return boxes[index]

    def bbox(self):
        return self.trans * self.device.cell.dbbox()


def place(parent, device, x, y, mirror_x=False, rotation=0):
    """Instantiate a device; mirror_x flips it about the x axis before the rotation (degrees)."""
    trans = db.DCplxTrans(1.0, rotation, mirror_x, snap(x), snap(y))
    parent.insert(db.DCellInstArray(device.cell.cell_index(), trans))
    return Placed(device, trans)


def new_cell(layout, base):
    name = base
    count = 1
    while layout.has_cell(name):
        name = "%s_%d" % (base, count)
        count += 1
    return layout.create_cell(name)


def _licon_column(cell, x_center, y0, y1, enclosure=0.06):
    """Licons along a source/drain strip; returns the y extent they cover."""
    size, pitch = 0.17, 0.34
    count = int(math.floor((y1 - y0 - 2 * enclosure - size) / pitch + 1e-6)) + 1
    if count < 1:
        raise ValueError("diffusion too narrow for a contact")
    span = count * size + (count - 1) * 0.17
    bottom = snap((y0 + y1 - span) / 2)
    for index in range(count):
        y = bottom + index * pitch
        rect(cell, "licon", x_center - 0.085, y, x_center + 0.085, y + size)
    return bottom, snap(bottom + span)


def _mcon_column(cell, x_center, y0, y1):
    size, pitch = 0.17, 0.36
    count = int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1
    span = count * size + (count - 1) * 0.19
    bottom = snap((y0 + y1 - span) / 2)
    for index in range(count):
        y = bottom + index * pitch
        rect(cell, "mcon", x_center - 0.085, y, x_center + 0.085, y + size)
    return bottom, snap(bottom + span)


def _tap_row(cell, kind, x0, x1, y0):
    """Substrate (p+) or well (n+) tap row from x0 to x1 above y0; returns its met1 bar."""
    height = 0.41
    rect(cell, "tap", x0, y0, x1, y0 + height)
    implant = "psdm" if kind == "nfet" else "nsdm"
    rect(cell, implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
         x1 + IMPLANT_ENCLOSURE, y0 + height + IMPLANT_ENCLOSURE)
    contact_bottom = y0 + 0.12
    count = int(math.floor((x1 - x0 - 0.24 - 0.17) / 0.34 + 1e-6)) + 1
    span = count * 0.17 + (count - 1) * 0.17
    left = snap((x0 + x1 - span) / 2)
    for index in range(count):
        x = left + index * 0.34
        rect(cell, "licon", x, contact_bottom, x + 0.17, contact_bottom + 0.17)
    rect(cell, "li", left - 0.08, contact_bottom - 0.08, left + span + 0.08, contact_bottom + 0.25)
    count = int(math.floor((span + 0.16 - 0.17) / 0.36 + 1e-6)) + 1
    mspan = count * 0.17 + (count - 1) * 0.19
    mleft = snap((x0 + x1 - mspan) / 2)
    for index in range(count):
        x = mleft + index * 0.36
        rect(cell, "mcon", x, contact_bottom, x + 0.17, contact_bottom + 0.17)
    return rect(cell, "met1", min(left - 0.08, mleft - 0.06), contact_bottom - 0.08,
                max(left + span + 0.08, mleft + mspan + 0.06), contact_bottom + 0.25)


def tap_strip(layout, kind, length, net, name=None):
    """Stand-alone tap row of the given length: p+ for the substrate ("nfet"), n+ in its own nwell ("pfet")."""
    cell = new_cell(layout, name or "tap_%s" % kind)
    device = Device(cell)
    bar = _tap_row(cell, kind, 0.0, length, 0.0)
    if kind == "pfet":
        rect(cell, "nwell", -WELL_ENCLOSURE, -WELL_ENCLOSURE,
             length + WELL_ENCLOSURE, 0.41 + WELL_ENCLOSURE)
    device.add_pin(net, "met1", bar)
    return device


def mos_row(layout, kind, w, l, strips, gates, top=(), tap=None, tap_side="bottom",
            bus_width=0.4, name=None):
    """A row of fingers on one diffusion.

    kind is "nfet" or "pfet", w the width of each finger and l its length (um).
    strips names the net of every source/drain strip from left to right (one more
    than the fingers), gates the net of every finger. Each strip net gets a met2
    bus above the row if it is in top, below otherwise, and its strips reach the
    bus in met1. Gate nets get a poly bar (first net above, second below) ending
    in a met1 pad at each end. A finger whose gate net only ever sits next to a
    strip of the same net is tied to that strip locally (dummies, diodes), and
    then needs no bar. tap is the body net: a tap row outside the buses on
    tap_side, joined to a bus of the same net on that side. A pfet row sits in
    its own nwell. Pins are keyed by net.
    """
    return _draw_row(layout, kind, w, l, strips, gates, top, tap, tap_side, bus_width, name, None)


def mos_row_bars(layout, kind, w, l, strips, gates, bar_sides, top=(), tap=None, tap_side="bottom",
                 bus_width=0.4, name=None):
    """mos_row with the side of each gate bar chosen: bar_sides maps a gate net to "top" or "bottom".

    Putting the gate bar on the source side keeps the drain strips from crossing
    it, which takes the gate-drain coupling of the bar out of the wiring.
    """
    return _draw_row(layout, kind, w, l, strips, gates, top, tap, tap_side, bus_width, name, bar_sides)


def _draw_row(layout, kind, w, l, strips, gates, top, tap, tap_side, bus_width, name, bar_sides):
    if kind not in ("nfet", "pfet"):
        raise ValueError("kind must be nfet or pfet")
    fingers = len(gates)
    if len(strips) != fingers + 1:
        raise ValueError("need one strip more than fingers")
    if w < 0.42 or l < 0.15:
        raise ValueError("finger %.3f/%.3f below the model bins" % (w, l))
    w, l = snap(w), snap(l)

    cell = new_cell(layout, name or "%s_w%g_l%g" % (kind, w, l))
    device = Device(cell)
    pitch = snap(l + SD_LENGTH)
    width = snap(fingers * pitch + SD_LENGTH)

    def strip_x(index):
        return snap(SD_LENGTH / 2 + index * pitch)

    def gate_x(index):
        return snap(SD_LENGTH + index * pitch)

    def outward(side, distance):
        """y of a point at a distance beyond the diffusion edge of a side."""
        return snap(w + distance) if side == "top" else snap(-distance)

    def span(side, near, far):
        return sorted((outward(side, near), outward(side, far)))

    # which gates are tied locally and which need bars
    candidates = {}
    for index, net in enumerate(gates):
        if strips[index] == net:
            candidates[index] = index
        elif strips[index + 1] == net:
            candidates[index] = index + 1
    bar_nets = []
    for index, net in enumerate(gates):
        if index not in candidates and net not in bar_nets:
            bar_nets.append(net)
    tied = {index: strip for index, strip in candidates.items() if gates[index] not in bar_nets}
    if len(bar_nets) > 2:
        raise ValueError("at most two gate nets need bars in one row")
    bar_side = {net: ("top" if position == 0 else "bottom") for position, net in enumerate(bar_nets)}
    if bar_sides:
        bar_side = {net: bar_sides[net] for net in bar_nets}
        if len(set(bar_side.values())) != len(bar_side):
            raise ValueError("two gate bars on one side")
    tie_side = "top" if ("bottom" in bar_side.values() and "top" not in bar_side.values()) else "bottom"

    # reach of everything drawn beyond each diffusion edge
    reach = {"top": 0.0, "bottom": 0.0}

    # diffusion and implant
    rect(cell, "diff", 0, 0, width, w)
    implant = "nsdm" if kind == "nfet" else "psdm"
    rect(cell, implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
         width + IMPLANT_ENCLOSURE, w + IMPLANT_ENCLOSURE)

    # source/drain strips: licons, li and mcons
    strip_extent = []
    for index in range(fingers + 1):
        x = strip_x(index)
        bottom, top_ = _licon_column(cell, x, 0, w)
        li_bottom, li_top = snap(bottom - 0.08), snap(top_ + 0.08)
        rect(cell, "li", x - 0.085, li_bottom, x + 0.085, li_top)
        mbottom, mtop = _mcon_column(cell, x, li_bottom, li_top)
        strip_extent.append((li_bottom, li_top, snap(mbottom - 0.06), snap(mtop + 0.06)))

    # gate bars with a met1 pad at each end
    pad = 0.33
    first_metal = snap(strip_x(0) - STRIP_METAL / 2)
    last_metal = snap(strip_x(fingers) + STRIP_METAL / 2)
    bar_boxes = {}
    for net, side in bar_side.items():
        near = TIE_OFFSET if (tied and tie_side == side) else BAR_OFFSET
        y0, y1 = span(side, near, near + BAR_HEIGHT)
        members = [index for index, n in enumerate(gates) if n == net]
        x0 = gate_x(members[0])
        x1 = snap(gate_x(members[-1]) + l)
        rect(cell, "poly", x0, y0, x1, y1)
        cut_array(cell, "licon", 0.17, 0.17, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
        rect(cell, "npc", x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02)
        left_pad = snap(first_metal - 0.14 - pad)
        right_pad = snap(last_metal + 0.14)
        rect(cell, "li", left_pad, y0 + 0.08, right_pad + pad, y1 - 0.08)
        yc = snap((y0 + y1) / 2 - pad / 2)
        for px in (left_pad, right_pad):
            rect(cell, "li", px, yc, px + pad, yc + pad)
            cut_array(cell, "mcon", 0.17, 0.19, px, yc, px + pad, yc + pad)
            device.add_pin(net, "met1", rect(cell, "met1", px, yc, px + pad, yc + pad))
        bar_boxes[net] = (y0, y1)
        reach[side] = max(reach[side], near + BAR_HEIGHT)

    # fingers
    head_far = TIE_CONTACT + 0.17 + 0.08
    for index in range(fingers):
        x0, x1 = gate_x(index), snap(gate_x(index) + l)
        y0, y1 = -ENDCAP, snap(w + ENDCAP)
        if index in tied:
            if tie_side == "bottom":
                y0 = outward("bottom", head_far)
            else:
                y1 = outward("top", head_far)
        else:
            by0, by1 = bar_boxes[gates[index]]
            if bar_side[gates[index]] == "top":
                y1 = by0 + 0.01
            else:
                y0 = by1 - 0.01
        rect(cell, "poly", x0, y0, x1, y1)

    # local ties: a poly head with a licon, li over to the strip
    for index, strip in tied.items():
        xc = snap(gate_x(index) + l / 2)
        c0, c1 = span(tie_side, TIE_CONTACT, TIE_CONTACT + 0.17)
        head = max(l, 0.27)
        rect(cell, "poly", xc - head / 2, c0 - 0.08, xc + head / 2, c1 + 0.08)
        rect(cell, "licon", xc - 0.085, c0, xc + 0.085, c1)
        rect(cell, "npc", xc - 0.185, c0 - 0.1, xc + 0.185, c1 + 0.1)
        sx = strip_x(strip)
        rect(cell, "li", min(sx, xc) - 0.085, c0 - 0.08, max(sx, xc) + 0.085, c1 + 0.08)
        li_bottom, li_top = strip_extent[strip][:2]
        rect(cell, "li", sx - 0.085, min(c0 - 0.08, li_bottom), sx + 0.085, max(c1 + 0.08, li_top))
        reach[tie_side] = max(reach[tie_side], TIE_CONTACT + 0.17 + 0.1)

    # met2 buses, one for each strip net
    bus_nets = {"top": [], "bottom": []}
    for net in strips:
        side = "top" if net in top else "bottom"
        if net not in bus_nets[side]:
            bus_nets[side].append(net)
    if tap is not None and tap in bus_nets[tap_side]:
        bus_nets[tap_side].remove(tap)
        bus_nets[tap_side].append(tap)
    bus_boxes = {}
    for side in ("top", "bottom"):
        start = snap(reach[side] + 0.3)
        for net in bus_nets[side]:
            y0, y1 = span(side, start, start + bus_width)
            bus_boxes[net] = rect(cell, "met2", first_metal, y0, last_metal, y1)
            device.add_pin(net, "met2", bus_boxes[net])
            reach[side] = snap(start + bus_width)
            start = snap(start + bus_width + 0.3)

    # a gate bar whose net also has a bus: risers from its pads, with the bus widened over them
    for net, side in bar_side.items():
        if net not in bus_boxes:
            continue
        bus = bus_boxes[net]
        bus_side = "top" if bus.bottom > w else "bottom"
        if bus_side != side and len(bar_side) > 1:
            continue
        for box in device.pins[net]:
            name_, pad_box = box
            if name_ != "met1":
                continue
            rect(cell, "met1", pad_box.left, min(pad_box.bottom, bus.bottom),
                 pad_box.right, max(pad_box.top, bus.top))
            rect(cell, "met2", min(pad_box.left, bus.left), bus.bottom, max(pad_box.right, bus.right), bus.top)
            cut_array(cell, "via1", 0.15, 0.17, pad_box.left + 0.085, bus.bottom + 0.085,
                      pad_box.right - 0.085, bus.top - 0.085)

    # met1 strips up or down to their bus
    for index, net in enumerate(strips):
        x = strip_x(index)
        bus = bus_boxes[net]
        _, _, m0, m1 = strip_extent[index]
        rect(cell, "met1", x - STRIP_METAL / 2, min(m0, bus.bottom), x + STRIP_METAL / 2, max(m1, bus.top))
        cut_array(cell, "via1", 0.15, 0.17, x - 0.075, bus.bottom + 0.085, x + 0.075, bus.top - 0.085)

    # body tap
    if tap is not None:
        tap_y0, tap_y1 = span(tap_side, reach[tap_side] + 0.4, reach[tap_side] + 0.81)
        bar = _tap_row(cell, kind, 0.0, width, tap_y0)
        device.add_pin(tap, "met1", bar)
        if tap in bus_boxes:
            bus = bus_boxes[tap]
            rect(cell, "met2", first_metal, min(bus.bottom, bar.bottom), last_metal, max(bus.top, bar.top))
            cut_array(cell, "via1", 0.15, 0.17, bar.left + 0.085, bar.bottom + 0.085,
                      bar.right - 0.085, bar.top - 0.085)

    if kind == "pfet":
        box = cell.dbbox_per_layer(layer(layout, "diff")) + cell.dbbox_per_layer(layer(layout, "tap"))
        rect(cell, "nwell", box.left - WELL_ENCLOSURE, box.bottom - WELL_ENCLOSURE,
             box.right + WELL_ENCLOSURE, box.top + WELL_ENCLOSURE)
    return device


def mos(layout, kind, w, l, fingers, drain="d", gate="g", source="s", body=None,
        dummies=False, dummy_net=None, tap=False, bus_width=0.4, name=None):
    """Multi-finger MOS, w per finger, sources at the even strips.

    With dummies, one extra finger at each end has its gate and outer strip on
    dummy_net (by default the net of the strip it sits against, which makes it a
    shorted dummy that LVS drops). With tap, a body tap row on body sits below
    the source bus, joined to it when body equals source. The drain bus is
    above the row, the source bus below, and the gate bar above with a met1 pad
    at each end.
    """
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    gates = [gate] * fingers
    if dummies:
        left = dummy_net or strips[0]
        right = dummy_net or strips[-1]
        strips = [left] + strips + [right]
        gates = [left] + gates + [right]
    top = [drain]
    return mos_row(layout, kind, w, l, strips, gates, top=top,
                   tap=body if tap else None, bus_width=bus_width, name=name)


def resistor(layout, length, legs, a="a", b="b", leg_space=RES_SPACE, name=None):
    """Serpentine res_high_po of 0.35 um with its contact heads.

    length is the body length between the heads along the centre line. The body
    is split into vertical legs of equal height joined by bends at alternate
    ends. Head a sits at the bottom of the first leg, head b at the free end of
    the last. Pins a and b are met1 over the heads.
    """
    cell = new_cell(layout, name or "res_high_po_l%g" % length)
    device = Device(cell)
    pitch = snap(RES_WIDTH + leg_space)
    # Magic reads each bend as one width shorter than its centre line, so the
    # legs are drawn that much longer and the extracted l equals length.
    bends = legs - 1
    height = snap((length + bends * (RES_WIDTH - leg_space) + 2 * RES_HEAD) / legs)
    if height < 2 * RES_HEAD + RES_WIDTH:
        raise ValueError("legs too short for the heads: use fewer legs")

    # poly: legs, bends and heads
    poly = db.Region()
    for index in range(legs):
        x = index * pitch
        poly.insert(db.Box(dbu(x), 0, dbu(x + RES_WIDTH), dbu(height)))
        if index < legs - 1:
            y = height - RES_WIDTH if index % 2 == 0 else 0.0
            poly.insert(db.Box(dbu(x), dbu(y), dbu(x + pitch + RES_WIDTH), dbu(y + RES_WIDTH)))
    poly.merge()
    cell.shapes(layer(layout, "poly")).insert(poly)

    last_x = snap((legs - 1) * pitch)
    last_at_top = (legs - 1) % 2 == 0
    heads = [(0.0, 0.0, a)]
    heads.append((last_x, snap(height - RES_HEAD), b) if last_at_top else (last_x, 0.0, b))
    head_region = db.Region()
    for hx, hy, net in heads:
        head_region.insert(db.Box(dbu(hx), dbu(hy), dbu(hx + RES_WIDTH), dbu(hy + RES_HEAD)))
        cw, ch = RES_CONTACT
        cx0 = snap(hx + (RES_WIDTH - cw) / 2)
        c0 = snap(hy + 0.08) if hy == 0.0 else hy
        rect(cell, "licon", cx0, c0, cx0 + cw, c0 + ch)
        rect(cell, "li", hx, c0 - 0.08, hx + RES_WIDTH, c0 + ch + 0.08)
        _mcon_column(cell, hx + RES_WIDTH / 2, c0 - 0.08, c0 + ch + 0.08)
        device.add_pin(net, "met1", rect(cell, "met1", hx, c0 - 0.05, hx + RES_WIDTH, c0 + ch + 0.05))
    cell.shapes(layer(layout, "polyres")).insert(poly - head_region)

    # implants and marker
    outline = cell.dbbox_per_layer(layer(layout, "poly"))
    spread = max(0.2, (1.27 - outline.width()) / 2 + GRID)
    rect(cell, "rpm", outline.left - spread, outline.bottom - 0.2, outline.right + spread, outline.top + 0.2)
    rect(cell, "psdm", outline.left - 0.11, outline.bottom - 0.11, outline.right + 0.11, outline.top + 0.11)
    rect(cell, "npc", outline.left - 0.095, outline.bottom - 0.095, outline.right + 0.095, outline.top + 0.095)
    return device


def mim(layout, w, l, top="top", bottom="bottom", name=None):
    """One cap_mim_m3_1 unit, w by l of capm. The top plate is met4 over the capm;
    the bottom plate is met3, brought up to a met4 strip on the right."""
    cell = new_cell(layout, name or "cap_mim_w%g_l%g" % (w, l))
    device = Device(cell)
    rect(cell, "capm", 0, 0, w, l)
    plate = rect(cell, "met3", -0.2, -0.2, w + 1.66, l + 0.2)
    cut_array(cell, "via3", 0.2, 0.2, 0.3, 0.3, w - 0.3, l - 0.3)
    device.add_pin(top, "met4", rect(cell, "met4", 0.195, 0.195, w - 0.195, l - 0.195))
    cut_array(cell, "via3", 0.2, 0.2, w + 1.3, 0.1, w + 1.5, l - 0.1)
    device.add_pin(bottom, "met4", rect(cell, "met4", w + 1.16, -0.14, w + 1.64, l + 0.14))
    device.add_pin(bottom, "met3", plate)
    return device
