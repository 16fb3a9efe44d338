"""Regulator layout: PTAT reference, detector and replica, gain stage, law and output mirror."""

import devices as dv

# device row from left to right: name, kind, w per finger, l, strips, gates, top buses, body tap
# Each entry is one diffusion. A net that the gates share with a strip is tied locally.
VDD_SW = "vdd_sw"
ROW = [
    # start-up
    ("xps", "pfet", 0.42, 20.0, [VDD_SW, "pullup", "kick"], ["vss", "vss"], ["pullup", "kick"], VDD_SW),
    ("xns1", "nfet", 10.0, 1.0, ["vss", "kick", "vss"], ["nref", "nref"], ["kick"], "vss"),
    ("xns2", "nfet", 0.42, 8.0, ["vss", "pref"], ["kick"], ["pref"], "vss"),

    # reference: mirror, then four units on each side of the diode
    ("xpr", "pfet", 2.0, 4.0, ["pref", VDD_SW, "nref"], ["pref", "pref"], ["pref", "nref"], VDD_SW),
    ("xnr2_left", "nfet", 10.0, 1.0, ["degen", "pref"] * 4 + ["degen"], ["nref"] * 8, ["pref"], "vss"),
    ("xnr1", "nfet", 10.0, 1.0, ["vss", "nref", "vss"], ["nref", "nref"], ["nref"], "vss"),
    ("xnr2_right", "nfet", 10.0, 1.0, ["degen", "pref"] * 4 + ["degen"], ["nref"] * 8, ["pref"], "vss"),

    # detector's source between the replica's six
    ("xprsrc_left", "pfet", 1.0, 8.0, ["replica", VDD_SW, "replica", VDD_SW], ["pref"] * 3, ["replica"], VDD_SW),
    ("xpdsrc", "pfet", 1.0, 8.0, [VDD_SW, "peak"], ["pref"], ["peak"], VDD_SW),
    ("xprsrc_right", "pfet", 1.0, 8.0, [VDD_SW, "replica", VDD_SW, "replica"], ["pref"] * 3, ["replica"], VDD_SW),

    # detector and replica in common centroid, each half in its own well tied to its source
    ("xpdet_left", "pfet", 10.0, 0.5, ["peak", "vss"] * 2 + ["peak"], ["divided"] * 4, ["vss"], "peak"),
    ("xprep_left", "pfet", 10.0, 0.5, ["replica", "vss"] * 2 + ["replica"], ["vss"] * 4, ["vss"], "replica"),
    ("xprep_right", "pfet", 10.0, 0.5, ["replica", "vss"] * 2 + ["replica"], ["vss"] * 4, ["vss"], "replica"),
    ("xpdet_right", "pfet", 10.0, 0.5, ["peak", "vss"] * 2 + ["peak"], ["divided"] * 4, ["vss"], "peak"),

    # gain stage: loads side by side, pair in common centroid
    ("xpl", "pfet", 2.5, 4.0, ["outa", VDD_SW, "outb"], ["pref", "pref"], ["outa", "outb"], VDD_SW),
    ("xnab", "nfet", 8.0, 1.0, ["outa", "taila", "outb", "taila"] * 2 + ["outa"],
     ["peak", "replica", "replica", "peak"] * 2, ["outa", "outb"], "vss"),
    ("xnta", "nfet", 10.0, 1.0, ["vss", "taila"] * 2 + ["vss"], ["nref"] * 4, ["taila"], "vss"),
    ("xncm", "nfet", 1.0, 2.0, ["vss", "common"], ["common"], ["common"], "vss"),

    # law pair in common centroid and its tail
    ("xnl", "nfet", 10.0, 1.0, [VDD_SW, "tailb", "vbp", "tailb"] * 2 + [VDD_SW],
     ["outa", "outb", "outb", "outa"] * 2, [VDD_SW, "vbp"], "vss"),
    ("xntb", "nfet", 10.0, 1.0, ["vss", "tailb"] * 5 + ["vss"],
     ["nref"] * 10, ["tailb"], "vss"),

    # vbp kick: pull-down, its gate, the sense
    ("xnkick", "nfet", 0.42, 1.5, ["vss", "kfoot", "vbp"], ["spentb", "kgate"], ["vbp"], "vss"),
    ("xnki", "nfet", 0.42, 1.0, ["vss", "kgate"], ["ksense"], ["kgate"], "vss"),
    ("xpki", "pfet", 0.42, 1.0, [VDD_SW, "kgate"], ["ksense"], ["kgate"], VDD_SW),
    ("xnks", "nfet", 1.0, 1.0, ["vss", "ksense"], ["nref"], ["ksense"], "vss"),

    # output mirror
    ("xpmirror", "pfet", 4.0, 1.0, ["vbp", "vdd", "ksense"], ["vbp", "vbp"], ["vbp", "ksense"], "vdd"),

    # kick latch and its sense
    ("xnsl", "nfet", 0.42, 1.0, ["spentb", "vss", "spent"], ["spent", "spentb"], ["spent"], "vss"),
    ("xpsl", "pfet", 0.42, 1.0, ["spentb", VDD_SW, "spent"], ["spent", "spentb"], ["spent"], VDD_SW),
    ("xnset", "nfet", 1.0, 0.5, ["vss", "spentb"], ["kdone"], ["spentb"], "vss"),
    ("xnkd", "nfet", 2.5, 1.0, ["vss", "kdone"], ["nref"], ["kdone"], "vss"),
    ("xnkv", "nfet", 0.42, 16.0, ["vss", "kdone"], ["vbp"], ["kdone"], "vss"),
    ("xpkd", "pfet", 4.0, 1.0, ["vdd", "kmid2", "kdone"], ["vbp", "spent"], ["kdone"], "vdd"),

    # start-up state while vdd_sw is off: its inverter, then the clears
    ("xpoff", "pfet", 0.42, 1.0, ["vdd", "asleep"], [VDD_SW], ["asleep"], "vdd"),
    ("xnoff", "nfet", 0.42, 1.0, ["vss", "asleep"], [VDD_SW], ["asleep"], "vss"),
    ("xnclear_a", "nfet", 0.42, 1.0, ["ksense", "vss", "nref"], ["asleep", "asleep"], ["ksense", "nref"], "vss"),
    ("xnclear_b", "nfet", 0.42, 1.0, ["common", "vss", "spent"], ["asleep", "asleep"], ["common", "spent"], "vss"),
]

# resistors and capacitors above the trunks, left to right
# resistor: name, length, legs, first head, last head; capacitor: name, side, top plate, bottom plate
# An even leg count puts both heads at the bottom, facing the trunks.
UPPER = [
    ("res", "xrdeg", 73.0, 4, "degen", "vss"),
    ("mim", "xctop", 20.0, "divided", "xin"),
    ("mim", "xcbot", 18.0, "divided", "vss"),
    ("res", "xrdiv", 68.0, 4, "divided", "vref"),
    ("mim", "xchold", 18.0, "peak", VDD_SW),
    ("mim", "xcrep", 10.0, "replica", "vss"),
    ("res", "xrla", 280.0, 14, "outa", "common"),
    ("res", "xrlb", 280.0, 14, "outb", "common"),
    ("mim", "xcf", 18.0, "outa", "outb"),
    ("mim", "xcbp", 32.0, "vbp", "vdd"),
    ("mim", "xcclear", 10.0, "spentb", VDD_SW),
]

# met4 trunks from the row upward, with their widths
# The hold and filter nodes sit lowest and the supplies lie between them and xin, vref and vbp.
TRUNKS = [
    ("peak", 0.4), ("replica", 0.4), ("outa", 0.4), ("outb", 0.4), ("divided", 0.4),
    ("taila", 0.4), ("common", 0.4), ("tailb", 0.4), ("degen", 0.4), ("pullup", 0.4),
    ("kick", 0.4), ("nref", 0.4), ("pref", 0.4), ("ksense", 0.4), ("spent", 0.4),
    ("kgate", 0.4), ("kdone", 0.4), ("spentb", 0.4), ("asleep", 0.4),
    ("vss", 1.0), (VDD_SW, 1.0), ("vdd", 1.0), ("vbp", 0.4), ("vref", 0.4), ("xin", 0.4),
]
TRUNK_SPACE = 0.4
PORTS = ["xin", "vref", "vbp", "vdd", "vdd_sw", "vss"]
# nets that stay inside one diffusion, on its met2 bus
LOCAL = ["kfoot", "kmid2"]

RISER = 0.3
PITCH = 1.0
LANDING = dv.via_size("met1", "met3")
BUS_LANDING = dv.via_size("met2", "met3")
CELL_GAP = 1.5
TAB_X = 1.3
PLATE_X = 0.9


def box_at(x, y, size=LANDING):
    half = size / 2
    return (x - half, y - half, x + half, y + half)


def clear(x, taken):
    return all(abs(x - other) >= PITCH - 1e-6 for other in taken)


def contacts(device, gates):
    """Nets to bring up from a device: (net, layer, pin box, fixed x or None).

    Buses come first, then a tap bar, then gate pads for nets with no bus. The
    first such gate lands on its left pad, a second on its right pad.
    """
    points = []
    pads = 0
    for net, boxes in device.pins.items():
        buses = [box for name, box in boxes if name == "met2"]
        if buses:
            points.append((net, "met2", buses[0], None))
            continue
        if net not in gates:
            points.append((net, "met1", boxes[0][1], None))
            continue
        pad = [box for name, box in boxes if name == "met1"][pads]
        x = pad.right - LANDING / 2 if pads == 0 else pad.left + LANDING / 2
        points.append((net, "met1", pad, x))
        pads += 1
    return points


def draw(layout):
    top = layout.create_cell("regulator")

    # upper parts laid out first, so that the row's risers can keep clear of theirs
    parts = []
    x = 0.0
    for entry in UPPER:
        if entry[0] == "res":
            _, name, length, legs, first, last = entry
            device = dv.resistor(layout, length, legs, a=first, b=last, name=name)
            parts.append((entry, device, x))
            x += device.bbox().right + 2.5
        else:
            _, name, side, plate_top, plate_bottom = entry
            device = dv.mim(layout, side, side, top=plate_top, bottom=plate_bottom, name=name)
            parts.append((entry, device, x + 0.2))
            x += device.bbox().width() + 2.5
    reserved = []
    for entry, device, px in parts:
        if entry[0] == "res":
            reserved += [px + device.pin(net).center().x for net in entry[4:6]]
        else:
            reserved += [px + TAB_X, px + entry[2] + PLATE_X]

    # device row, bottoms at y = 0
    risers = []
    cursor = 0.0
    for name, kind, w, l, strips, gates, top_nets, tap in ROW:
        device = dv.mos_row(layout, kind, w, l, strips, gates, top=top_nets, tap=tap, name=name)
        points = [point for point in contacts(device, gates) if point[0] not in LOCAL]
        cell_box = device.bbox()
        fixed_left = min([point[3] - LANDING / 2 for point in points if point[3] is not None] + [cell_box.left])
        origin = dv.snap(cursor - fixed_left)
        while not all(clear(origin + point[3], reserved) for point in points if point[3] is not None):
            origin = dv.snap(origin + 0.5)
        lift = -cell_box.bottom
        placed = dv.place(top, device, origin, lift)

        taken = [origin + point[3] for point in points if point[3] is not None]
        position = dv.snap(origin + fixed_left + 0.6)
        right = placed.bbox().right
        for net, bottom, box, fixed in points:
            pin = placed.trans * box
            if fixed is not None:
                rx = dv.snap(origin + fixed)
            else:
                while not (clear(position, taken) and clear(position, reserved)):
                    position = dv.snap(position + 0.5)
                rx = position
                taken.append(rx)
                if rx > pin.right - 0.3:
                    dv.rect(top, bottom, pin.left, pin.bottom, rx + BUS_LANDING / 2, pin.top)
            ry = pin.center().y
            if bottom == "met2":
                dv.via_stack(top, "met2", "met3", *box_at(rx, ry, BUS_LANDING))
            else:
                dv.via_stack(top, "met1", "met3", *box_at(rx, ry))
            risers.append((net, rx, ry))
            right = max(right, rx + LANDING / 2)
        cursor = dv.snap(right + CELL_GAP)
    row_top = top.dbbox().top

    # trunk heights
    trunk_y = {}
    y = row_top + 1.5
    for net, width in TRUNKS:
        trunk_y[net] = dv.snap(y + width / 2)
        y += width + TRUNK_SPACE
    band_top = y

    # resistors and capacitors over the trunks
    upper_y = dv.snap(band_top + 1.5)
    for entry, device, px in parts:
        if entry[0] == "res":
            placed = dv.place(top, device, px, upper_y)
            for net in entry[4:6]:
                pin = placed.pin(net)
                cx = pin.center().x
                box = (cx - LANDING / 2, pin.bottom, cx + LANDING / 2, pin.bottom + LANDING)
                dv.via_stack(top, "met1", "met3", *box)
                risers.append((net, cx, (box[1] + box[3]) / 2))
            continue

        # top plate through a met4 tab below the bottom plate, bottom plate straight down in met3
        _, name, side, plate_top, plate_bottom = entry
        my = dv.snap(upper_y + 2.5)
        placed = dv.place(top, device, px, my)
        plate = placed.pin(plate_top, "met4")
        tx = px + TAB_X
        tab_bottom = my - 1.9
        dv.rect(top, "met4", tx - 0.3, tab_bottom, tx + 0.3, plate.bottom + 0.5)
        dv.via_stack(top, "met3", "met4", *box_at(tx, tab_bottom + LANDING / 2))
        risers.append((plate_top, tx, tab_bottom + LANDING / 2))
        risers.append((plate_bottom, px + side + PLATE_X, placed.pin(plate_bottom, "met3").bottom + 0.2))

    # risers up or down to their trunks
    spans = {}
    for net, rx, ry in risers:
        ty = trunk_y[net]
        dv.rect(top, "met3", rx - RISER / 2, min(ry, ty), rx + RISER / 2, max(ry, ty))
        dv.via_stack(top, "met3", "met4", *box_at(rx, ty))
        low, high = spans.get(net, (rx, rx))
        spans[net] = (min(low, rx), max(high, rx))

    # trunks, with the ports labelled at their left ends
    left_edge = min(low for low, _ in spans.values()) - 1.0
    widths = dict(TRUNKS)
    for net, (low, high) in spans.items():
        half = widths[net] / 2
        start = left_edge if net in PORTS else low - LANDING / 2
        trunk = dv.rect(top, "met4", start, trunk_y[net] - half, high + LANDING / 2, trunk_y[net] + half)
        if net in PORTS:
            dv.label(top, "met4", net, dv.rect(top, "met4", start, trunk.bottom, start + 1.0, trunk.top))
    return top
