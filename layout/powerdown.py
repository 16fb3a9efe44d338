"""Powerdown layout: stop floor and run gate, enable buffer, vdd_sw and vdd_logic headers, off-state clamps, precharge and arm delays."""

import devices as dv

# devices left to right: name, kind, w per finger, l, fingers, drain, gate, source, body
# The clamps and precharge switches sit at the left end, next to the labels of the pins they hold.
# No body means no tap of its own, for an nfet whose neighbours tie the substrate.
ROW = [
    ("xm3", "nfet", 0.42, 1.0, 1, "xin", "enb", "vss", "vss"),
    ("xm13", "nfet", 10.0, 0.15, 2, "xin", "short", "xout", None),
    ("xp13", "pfet", 10.0, 0.15, 2, "xin", "preb", "xout", "vdd"),
    ("xm4", "nfet", 2.0, 0.5, 1, "xout", "enb", "vss", "vss"),
    ("xm14", "nfet", 0.42, 0.5, 1, "vb", "pre", "xin", None),
    ("xp14", "pfet", 10.0, 0.15, 1, "vb", "preb", "xin", "vdd"),
    ("xm5", "nfet", 1.0, 0.5, 1, "vb", "enb", "vss", "vss"),
    ("xp4", "pfet", 2.0, 0.5, 1, "vbp", "enbuf", "vdd", "vdd"),
    ("xp30", "pfet", 1.0, 0.25, 1, "floor_drive", "en", "vdd", "vdd"),
    ("xm30", "nfet", 0.5, 0.25, 1, "floor_drive", "en", "vss", "vss"),
    ("xm31", "nfet", 1.0, 0.25, 1, "floor", "en", "vss", "vss"),
    ("xp31", "pfet", 1.0, 0.5, 1, "hold", "floor", "vdd", "vdd"),
    ("xm32", "nfet", 0.42, 0.5, 1, "hold", "floor", "vss", "vss"),
    ("xp32", "pfet", 2.0, 0.25, 1, "run_up", "clk_ok", "vdd", "vdd"),
    ("xp33", "pfet", 2.0, 0.25, 1, "run_up", "hold", "vdd", "vdd"),
    ("xp1", "pfet", 2.0, 0.25, 1, "enb", "en", "run_up", "vdd"),
    ("xm1", "nfet", 0.5, 0.25, 1, "enb", "en", "vss", "vss"),
    ("xm33", "nfet", 1.0, 0.25, 1, "enb", "clk_ok", "run_down", None),
    ("xm34", "nfet", 1.0, 0.25, 1, "run_down", "hold", "vss", "vss"),
    ("xp2", "pfet", 2.0, 0.25, 1, "enbuf", "enb", "vdd", "vdd"),
    ("xm2", "nfet", 1.0, 0.25, 1, "enbuf", "enb", "vss", "vss"),
    ("xp3", "pfet", 10.0, 0.5, 6, "vdd_sw", "enb", "vdd", "vdd"),
    ("xm22", "nfet", 1.0, 0.5, 1, "vdd_sw", "enb", "vss", "vss"),
    ("xp15", "pfet", 10.0, 0.35, 20, "vdd_logic", "enb", "vdd", "vdd"),
    ("xp6", "pfet", 1.0, 0.15, 1, "preb", "enbuf", "vdd", "vdd"),
    ("xm10", "nfet", 1.0, 0.15, 1, "preb", "enbuf", "stack", None),
    ("xp8", "pfet", 2.0, 0.5, 1, "pre", "preb", "vdd", "vdd"),
    ("xm12", "nfet", 1.0, 0.15, 1, "pre", "preb", "vss", "vss"),
    ("xm8", "nfet", 1.0, 0.15, 1, "delay", "enb", "vss", "vss"),
    ("xp5", "pfet", 8.0, 0.5, 2, "delayb", "delay", "vdd", "vdd"),
    ("xm9", "nfet", 0.42, 4.0, 1, "delayb", "delay", "vss", "vss"),
    ("xp7", "pfet", 1.0, 0.15, 1, "preb", "delayb", "vdd", "vdd"),
    ("xm11", "nfet", 1.0, 0.15, 1, "stack", "delayb", "vss", "vss"),
    ("xp9", "pfet", 1.0, 0.5, 1, "delayed", "delayb", "vdd", "vdd"),
    ("xm15", "nfet", 0.5, 0.15, 1, "delayed", "delayb", "vss", "vss"),
    ("xp16", "pfet", 2.0, 0.15, 1, "short", "delayed", "vdd", "vdd"),
    ("xm19", "nfet", 1.0, 0.5, 1, "short", "delayed", "vss", "vss"),
    ("xm16", "nfet", 1.0, 0.15, 1, "armdelay", "enb", "vss", "vss"),
    ("xp10", "pfet", 8.0, 0.5, 2, "armb", "armdelay", "vdd", "vdd"),
    ("xm17", "nfet", 0.42, 4.0, 1, "armb", "armdelay", "vss", "vss"),
    ("xp11", "pfet", 1.0, 0.5, 1, "arm", "armb", "vdd", "vdd"),
    ("xm18", "nfet", 0.5, 0.15, 1, "arm", "armb", "vss", "vss"),
    ("xm6", "nfet", 1.0, 0.15, 1, "clk_raw", "enb", "vss", "vss"),
    ("xm7", "nfet", 1.0, 0.15, 1, "ready", "enb", "vss", "vss"),
    ("xm20", "nfet", 1.0, 0.15, 1, "clk_out", "enb", "vss", "vss"),
    ("xm21", "nfet", 1.0, 0.15, 1, "clk_ok", "enb", "vss", "vss"),
]

# RC delays above the trunks: resistor, length, legs, first head, last head, capacitor, its side
# An even leg count puts both heads at the bottom, facing the trunks.
DELAYS = [
    ("xr1", 880.0, 24, "enbuf", "delay", "xc1", 39.0),
    ("xr2", 250.0, 8, "delayed", "armdelay", "xc2", 39.0),
    ("xr3", 800.0, 22, "floor_drive", "floor", "xc3", 28.0),
]

# met4 trunks from the bottom up, with their widths
# The inverter outputs delayb and armb set the arm delay at ss_cold (about 6 ns per fF), so
# their trunks are the lowest and their devices are neighbours.
TRUNKS = [
    ("delayb", 0.4), ("armb", 0.4), ("stack", 0.4), ("pre", 0.4), ("preb", 0.4), ("arm", 0.4),
    ("vdd", 1.0), ("en", 0.4), ("floor_drive", 0.4), ("hold", 0.4), ("run_up", 0.4),
    ("run_down", 0.4), ("enb", 0.4), ("vdd_sw", 0.4), ("vdd_logic", 1.0), ("vbp", 0.4),
    ("xin", 0.4), ("xout", 0.4), ("short", 0.4), ("vb", 0.4), ("clk_raw", 0.4), ("ready", 0.4),
    ("clk_out", 0.4), ("clk_ok", 0.4), ("enbuf", 0.4), ("delay", 0.4), ("delayed", 0.4),
    ("armdelay", 0.4), ("floor", 0.4), ("vss", 1.0),
]
TRUNK_SPACE = 0.4

# port labels at the left or right end of their trunk
PORTS = {"xin": "left", "xout": "left", "vb": "left", "vbp": "left", "en": "left",
         "vdd": "left", "vss": "left", "vdd_sw": "right", "vdd_logic": "right", "clk_raw": "right",
         "ready": "right", "arm": "right", "clk_out": "right", "clk_ok": "right"}

RISER = 0.3
LANDING = dv.via_size("met1", "met3")
GAP = 0.4
TAB_X = 1.3
PLATE_X = 0.9


def short_mos(layout, kind, w, l, drain, gate, source, body=None, name=None):
    """Single finger with l under 0.33 um, whose gate bar in devices.mos has no room for a licon.

    The bar is widened over the finger's centre. Pins are as in devices.mos: met1 gate pads at
    both ends of the bar, drain bus above, source bus and body tap below.
    """
    cell = dv.new_cell(layout, name)
    device = dv.Device(cell)
    w, l = dv.snap(w), dv.snap(l)
    sd = dv.SD_LENGTH
    width = dv.snap(2 * sd + l)
    strips = [(dv.snap(sd / 2), source), (dv.snap(sd + l + sd / 2), drain)]

    # diffusion, implant and contacted strips
    dv.rect(cell, "diff", 0, 0, width, w)
    enclosure = dv.IMPLANT_ENCLOSURE
    dv.rect(cell, "nsdm" if kind == "nfet" else "psdm", -enclosure, -enclosure, width + enclosure, w + enclosure)
    extents = []
    for x, _ in strips:
        bottom, top = dv._licon_column(cell, x, 0, w)
        li_bottom, li_top = dv.snap(bottom - 0.08), dv.snap(top + 0.08)
        dv.rect(cell, "li", x - 0.085, li_bottom, x + 0.085, li_top)
        mbottom, mtop = dv._mcon_column(cell, x, li_bottom, li_top)
        extents.append((dv.snap(mbottom - 0.06), dv.snap(mtop + 0.06)))

    # gate finger and widened bar with its pads
    bar_y0 = dv.snap(w + dv.BAR_OFFSET)
    bar_y1 = dv.snap(bar_y0 + dv.BAR_HEIGHT)
    xc = dv.snap(sd + l / 2)
    half = dv.BAR_HEIGHT / 2
    dv.rect(cell, "poly", sd, -dv.ENDCAP, sd + l, bar_y0 + 0.01)
    dv.rect(cell, "poly", xc - half, bar_y0, xc + half, bar_y1)
    dv.rect(cell, "licon", xc - 0.085, bar_y0 + 0.08, xc + 0.085, bar_y0 + 0.25)
    dv.rect(cell, "npc", xc - half - 0.02, bar_y0 - 0.02, xc + half + 0.02, bar_y1 + 0.02)
    pad = 0.33
    first_metal = dv.snap(strips[0][0] - dv.STRIP_METAL / 2)
    last_metal = dv.snap(strips[1][0] + dv.STRIP_METAL / 2)
    pads = (dv.snap(first_metal - 0.14 - pad), dv.snap(last_metal + 0.14))
    dv.rect(cell, "li", pads[0], bar_y0 + 0.08, pads[1] + pad, bar_y1 - 0.08)
    pad_y = dv.snap((bar_y0 + bar_y1) / 2 - pad / 2)
    for px in pads:
        dv.rect(cell, "li", px, pad_y, px + pad, pad_y + pad)
        dv.cut_array(cell, "mcon", 0.17, 0.19, px, pad_y, px + pad, pad_y + pad)
        device.add_pin(gate, "met1", dv.rect(cell, "met1", px, pad_y, px + pad, pad_y + pad))

    # buses and the strips' met1 up or down to them
    bus_width = 0.4
    drain_bottom = dv.snap(bar_y1 + 0.3)
    buses = {drain: dv.rect(cell, "met2", first_metal, drain_bottom, last_metal, drain_bottom + bus_width),
             source: dv.rect(cell, "met2", first_metal, -0.3 - bus_width, last_metal, -0.3)}
    for net, box in buses.items():
        device.add_pin(net, "met2", box)
    for (x, net), (m0, m1) in zip(strips, extents):
        bus = buses[net]
        half_strip = dv.STRIP_METAL / 2
        dv.rect(cell, "met1", x - half_strip, min(m0, bus.bottom), x + half_strip, max(m1, bus.top))
        dv.cut_array(cell, "via1", 0.15, 0.17, x - 0.075, bus.bottom + 0.085, x + 0.075, bus.top - 0.085)

    # body tap, joined to the source bus when they share a net
    if body is not None:
        tap_y0 = dv.snap(-0.3 - bus_width - 0.81)
        bar = dv._tap_row(cell, kind, 0.0, width, tap_y0)
        device.add_pin(body, "met1", bar)
        if body == source:
            bus = buses[source]
            dv.rect(cell, "met2", first_metal, bar.bottom, last_metal, bus.top)
            dv.cut_array(cell, "via1", 0.15, 0.17, bar.left + 0.085, bar.bottom + 0.085,
                         bar.right - 0.085, bar.top - 0.085)
    if kind == "pfet":
        box = cell.dbbox_per_layer(dv.layer(layout, "diff")) + cell.dbbox_per_layer(dv.layer(layout, "tap"))
        enclosure = dv.WELL_ENCLOSURE
        dv.rect(cell, "nwell", box.left - enclosure, box.bottom - enclosure,
                box.right + enclosure, box.top + enclosure)
    return device


def box_at(x, y, size=LANDING):
    half = size / 2
    return (x - half, y - half, x + half, y + half)


def landings(device, drain, gate, source, body):
    """Via stacks up to met3 for one device, in its own coordinates.

    Each is (net, bottom layer, landing box, strap box or None): the gate on its left pad,
    source and a separate body tap further left, the drain to the right of its bus.
    """
    pad = device.pin(gate, "met1", 0)
    gate_box = (pad.right - LANDING, pad.center().y - LANDING / 2, pad.right, pad.center().y + LANDING / 2)
    points = [(gate, "met1", gate_box, None)]

    bus = device.pin(source, "met2")
    right = gate_box[0] - GAP
    source_box = (right - LANDING, bus.center().y - LANDING / 2, right, bus.center().y + LANDING / 2)
    points.append((source, "met2", source_box, (source_box[0], bus.bottom, bus.left, bus.top)))

    if body is not None and body != source:
        bar = device.pin(body, "met1")
        right = source_box[0] - GAP
        tap_box = (right - LANDING, bar.center().y - LANDING / 2, right, bar.center().y + LANDING / 2)
        points.append((body, "met1", tap_box, (tap_box[0], bar.bottom, bar.left, bar.top)))

    bus = device.pin(drain, "met2")
    left = bus.right + GAP
    drain_box = (left, bus.center().y - LANDING / 2, left + LANDING, bus.center().y + LANDING / 2)
    points.append((drain, "met2", drain_box, (bus.right, bus.bottom, drain_box[2], bus.top)))
    return points


def draw(layout):
    top = layout.create_cell("powerdown")

    # resistors and capacitors side by side, drawn first so the device row can keep clear of their risers
    x = 0.0
    parts = {}
    for resistor_name, length, legs, first, last, capacitor_name, side in DELAYS:
        resistor = dv.resistor(layout, length, legs, a=first, b=last, name=resistor_name)
        parts[resistor_name] = (resistor, x)
        x += resistor.bbox().right + 2.5
        mim = dv.mim(layout, side, side, top=last, bottom="vss", name=capacitor_name)
        parts[capacitor_name] = (mim, x + 0.2)
        x += mim.bbox().width() + 2.5

    # The upper risers come down through the trunk band at these x, so no device riser may go up there.
    reserved = []
    for resistor_name, _, _, first, last, capacitor_name, side in DELAYS:
        resistor, rx = parts[resistor_name]
        reserved += [rx + resistor.pin(net).center().x for net in (first, last)]
        _, mx = parts[capacitor_name]
        reserved += [mx + TAB_X, mx + side + PLATE_X]

    # device row, landings topped at y = 0 so that the short devices' risers stay short
    risers = []
    cursor = 0.0
    last_bbox = None
    row_top = 0.0
    for name, kind, w, l, fingers, drain, gate, source, body in ROW:
        if fingers == 1 and l < dv.BAR_HEIGHT:
            device = short_mos(layout, kind, w, l, drain, gate, source, body, name=name)
        else:
            device = dv.mos(layout, kind, w, l, fingers, drain=drain, gate=gate, source=source,
                            body=body or "vss", tap=body is not None, name=name)
        points = landings(device, drain, gate, source, body)
        metal_left = min(point[2][0] for point in points)
        metal_right = max(point[2][2] for point in points)
        cell_box = device.bbox()
        origin = cursor - metal_left
        if last_bbox is not None:
            origin = max(origin, last_bbox + 1.5 - cell_box.left)
        for spot in sorted(reserved):
            if origin + metal_left - 1.0 < spot < origin + metal_right + 1.0:
                origin = spot + 1.0 - metal_left
        origin = dv.snap(origin)
        lift = -dv.snap(max(point[2][3] for point in points))
        placed = dv.place(top, device, origin, lift)
        for net, bottom, box, strap in points:
            shifted = (box[0] + origin, box[1] + lift, box[2] + origin, box[3] + lift)
            dv.via_stack(top, bottom, "met3", *shifted)
            if strap is not None:
                dv.rect(top, bottom, strap[0] + origin, strap[1] + lift, strap[2] + origin, strap[3] + lift)
            risers.append((net, (shifted[0] + shifted[2]) / 2, (shifted[1] + shifted[3]) / 2))
        cursor = origin + metal_right + GAP + 0.3
        last_bbox = placed.bbox().right
        row_top = max(row_top, placed.bbox().top)

    # trunk heights
    trunk_y = {}
    y = row_top + 1.5
    for net, width in TRUNKS:
        trunk_y[net] = dv.snap(y + width / 2)
        y += width + TRUNK_SPACE
    band_top = y

    # resistors and capacitors over the trunks
    upper_y = dv.snap(band_top + 1.5)
    for resistor_name, _, _, first, last, capacitor_name, side in DELAYS:
        resistor, rx = parts[resistor_name]
        placed = dv.place(top, resistor, rx, upper_y)
        for net in (first, last):
            pin = placed.pin(net)
            cx = pin.center().x
            box = (cx - LANDING / 2, pin.bottom, cx + LANDING / 2, pin.bottom + LANDING)
            dv.via_stack(top, "met1", "met3", *box)
            risers.append((net, cx, (box[1] + box[3]) / 2))

        # top plate through a met4 tab below the bottom plate, bottom plate straight down in met3
        mim, mx = parts[capacitor_name]
        my = dv.snap(upper_y + 2.5)
        placed = dv.place(top, mim, mx, my)
        plate = placed.pin(last, "met4")
        tx = mx + TAB_X
        tab_bottom = my - 1.9
        dv.rect(top, "met4", tx - 0.3, tab_bottom, tx + 0.3, plate.bottom + 0.5)
        dv.via_stack(top, "met3", "met4", *box_at(tx, tab_bottom + LANDING / 2))
        risers.append((last, tx, tab_bottom + LANDING / 2))
        risers.append(("vss", mx + side + PLATE_X, placed.pin("vss", "met3").bottom + 0.2))

    # risers up or down to their trunks
    spans = {}
    for net, rx, ry in risers:
        ty = trunk_y[net]
        dv.rect(top, "met3", rx - RISER / 2, min(ry, ty), rx + RISER / 2, max(ry, ty))
        dv.via_stack(top, "met3", "met4", *box_at(rx, ty))
        low, high = spans.get(net, (rx, rx))
        spans[net] = (min(low, rx), max(high, rx))

    # trunks and port labels
    left_edge = min(low for low, _ in spans.values()) - 1.0
    right_edge = max(high for _, high in spans.values()) + 1.0
    widths = dict(TRUNKS)
    for net, (low, high) in spans.items():
        half = widths[net] / 2
        side = PORTS.get(net)
        start = left_edge if side == "left" else low - LANDING / 2
        end = right_edge if side == "right" else high + LANDING / 2
        trunk = dv.rect(top, "met4", start, trunk_y[net] - half, end, trunk_y[net] + half)
        if side == "left":
            dv.label(top, "met4", net, dv.rect(top, "met4", start, trunk.bottom, start + 1.0, trunk.top))
        elif side == "right":
            dv.label(top, "met4", net, dv.rect(top, "met4", end - 1.0, trunk.bottom, end, trunk.top))
    return top
