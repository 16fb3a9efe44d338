"""Squarer layout: coupling MIM, feedback serpentine and one row of identical inverter units."""

import devices as dv

# inverter unit (um, unit origin at the lower left of the nfet diffusion)
UNIT_PITCH = 1.9
NFET_W = 0.42
PFET_W = 0.7
GATE_L = 0.15
GATE_SPACE = 0.21
NFET_GATES = 3
PFET_GATES = 2
PFET_BOTTOM = 0.97
CONTACT_END = 0.29
TAP_GAP = 0.3
TAP_HEIGHT = 0.41

# poly bar joining the gates, with the input contact at its right end
BAR_BOTTOM = 0.53
BAR_TOP = 0.86
INPUT_CONTACT_X = 1.25
INPUT_CONTACT_Y = 0.61

# met1 stubs of a unit, and the met2 tracks that cross the row
STUB_BOTTOM = -0.19
STUB_TOP = 1.86
OUT_STUB_X = 0.145
IN_STUB_X = 1.335
STUB_WIDTH = 0.26
TRACK_HEIGHT = 0.32
TRACKS = {"low": -0.15, "middle": 0.61, "high": 1.37}

# stages from input to output: input net, output net, track of each, units, mirrored
# The second stage's unit is mirrored so that it turns its input stub towards the first stage
# and its output stub towards the third. Unmirrored, out2 faced the gate node and clk_raw faced
# out1 across the stage boundaries, and those two sub-fF couplings closed a ringing loop through
# the three stages, which all sit at their trip point with no input.
STAGES = [
    ("in", "middle", "out1", "high", 6, False),
    ("out1", "high", "out2", "low", 1, True),
    ("out2", "low", "clk_raw", "middle", 2, False),
]

RESISTOR_LENGTH = 1000.0
RESISTOR_LEGS = 30
MIM_SIDE = 22.0


def gate_x(index):
    return dv.snap(CONTACT_END + index * (GATE_L + GATE_SPACE))


def contact(cell, x0, y0):
    dv.rect(cell, "licon", x0, y0, x0 + 0.17, y0 + 0.17)


def series_stack(cell, width, gates, y0):
    """Diffusion of a series stack, contacted only at its two ends; returns its length.

    devices.py has no series stack, so it is drawn here. The inner diffusions
    stay uncontacted at the minimum poly space, as the cell's ad and as assume.
    """
    length = dv.snap(2 * CONTACT_END + gates * GATE_L + (gates - 1) * GATE_SPACE)
    dv.rect(cell, "diff", 0, y0, length, y0 + width)
    return length


def column_contacts(cell, x_center, y0, width):
    """Licons down the middle of a contacted end; returns the bottom and top of the column."""
    count = int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = count * 0.17 + (count - 1) * 0.17
    bottom = dv.snap(y0 + (width - span) / 2)
    for index in range(count):
        contact(cell, x_center - 0.085, bottom + index * 0.34)
    return bottom, dv.snap(bottom + span)


def draw_unit(layout):
    """Inverter unit: three stacked 0.42/0.15 nfets against two stacked 0.7/0.15 pfets."""
    cell = layout.create_cell("squarer_unit")
    unit = dv.Device(cell)

    # diffusions and implants
    nfet_length = series_stack(cell, NFET_W, NFET_GATES, 0.0)
    pfet_top = dv.snap(PFET_BOTTOM + PFET_W)
    pfet_length = series_stack(cell, PFET_W, PFET_GATES, PFET_BOTTOM)
    # Implants run to the unit edges so that neighbouring units share one region.
    dv.rect(cell, "nsdm", -0.2, -TAP_GAP + 0.125, UNIT_PITCH - 0.2, NFET_W + 0.125)
    dv.rect(cell, "psdm", -0.2, PFET_BOTTOM - 0.125, UNIT_PITCH - 0.2, pfet_top + TAP_GAP - 0.125)
    dv.rect(cell, "nwell", -0.18, PFET_BOTTOM - 0.18, UNIT_PITCH - 0.18, pfet_top + 0.18)

    # gates and the bar that joins them
    for index in range(NFET_GATES):
        x = gate_x(index)
        dv.rect(cell, "poly", x, -0.13, x + GATE_L, BAR_BOTTOM + 0.01)
    for index in range(PFET_GATES):
        x = gate_x(index)
        dv.rect(cell, "poly", x, BAR_TOP - 0.01, x + GATE_L, pfet_top + 0.13)
    bar_right = dv.snap(INPUT_CONTACT_X + 0.17 + 0.08)
    dv.rect(cell, "poly", gate_x(0), BAR_BOTTOM, bar_right, BAR_TOP)

    # input contact on the bar
    contact(cell, INPUT_CONTACT_X, INPUT_CONTACT_Y)
    dv.rect(cell, "npc", INPUT_CONTACT_X - 0.1, INPUT_CONTACT_Y - 0.1,
            INPUT_CONTACT_X + 0.27, INPUT_CONTACT_Y + 0.27)
    dv.rect(cell, "li", INPUT_CONTACT_X - 0.09, INPUT_CONTACT_Y, INPUT_CONTACT_X + 0.26,
            INPUT_CONTACT_Y + 0.17)
    dv.rect(cell, "mcon", INPUT_CONTACT_X, INPUT_CONTACT_Y, INPUT_CONTACT_X + 0.17,
            INPUT_CONTACT_Y + 0.17)

    # output: both drains joined in li, met1 stub over it
    n_bottom, _ = column_contacts(cell, OUT_STUB_X, 0.0, NFET_W)
    _, p_top = column_contacts(cell, OUT_STUB_X, PFET_BOTTOM, PFET_W)
    dv.rect(cell, "li", OUT_STUB_X - 0.085, n_bottom - 0.08, OUT_STUB_X + 0.085, p_top + 0.08)
    dv.rect(cell, "mcon", OUT_STUB_X - 0.085, INPUT_CONTACT_Y, OUT_STUB_X + 0.085, INPUT_CONTACT_Y + 0.17)

    # sources: li straight down to the substrate tap and up to the well tap
    vss_x = dv.snap(nfet_length - CONTACT_END / 2)
    _, n_top = column_contacts(cell, vss_x, 0.0, NFET_W)
    dv.rect(cell, "li", vss_x - 0.085, -TAP_GAP - 0.2, vss_x + 0.085, n_top + 0.08)
    vdd_x = dv.snap(pfet_length - CONTACT_END / 2)
    p_bottom, _ = column_contacts(cell, vdd_x, PFET_BOTTOM, PFET_W)
    dv.rect(cell, "li", vdd_x - 0.085, p_bottom - 0.08, vdd_x + 0.085, pfet_top + TAP_GAP + 0.2)

    # met1 stubs, reached from the tracks by vias placed in the parent
    for net, x in (("out", OUT_STUB_X), ("in", IN_STUB_X)):
        half = STUB_WIDTH / 2
        unit.add_pin(net, "met1", dv.rect(cell, "met1", x - half, STUB_BOTTOM, x + half, STUB_TOP))
    return unit


def via1(cell, x, y):
    dv.rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw(layout):
    top = layout.create_cell("squarer")

    # coupling MIM at the lower left: bottom plate on xin, top plate on the gate node
    mim_device = dv.mim(layout, MIM_SIDE, MIM_SIDE, top="in", bottom="xin", name="xcouple")
    mim = dv.place(top, mim_device, 0, 0)
    plate = mim.pin("xin", "met3")

    # inverter row to the right of the MIM, rails on taps along both sides
    unit_device = draw_unit(layout)
    row_x = dv.snap(plate.right + 1.7)
    row_y = 1.0
    count = sum(stage[4] for stage in STAGES)
    row_right = row_x + count * UNIT_PITCH
    # A mirrored unit is placed so that its implants cover the same slot as an unmirrored one.
    mirrors = [stage[5] for stage in STAGES for _ in range(stage[4])]
    units = []
    for index, mirrored in enumerate(mirrors):
        x = row_x + index * UNIT_PITCH
        if mirrored:
            units.append(dv.place(top, unit_device, x + UNIT_PITCH - 0.4, row_y, mirror_x=True,
                                  rotation=180))
        else:
            units.append(dv.place(top, unit_device, x, row_y))
    tap_length = dv.snap(row_right - 0.2 - (row_x - 0.2))
    vss_tap = dv.tap_strip(layout, "nfet", tap_length, "vss", name="squarer_vss_tap")
    vss_rail = dv.place(top, vss_tap, row_x - 0.2, row_y - TAP_GAP - TAP_HEIGHT)
    pfet_top = PFET_BOTTOM + PFET_W
    vdd_tap = dv.tap_strip(layout, "pfet", tap_length, "vdd_sw", name="squarer_vdd_tap")
    vdd_rail = dv.place(top, vdd_tap, row_x - 0.2, row_y + pfet_top + TAP_GAP)
    dv.rect(top, "nwell", row_x - 0.4, row_y + PFET_BOTTOM - 0.18, row_right,
            row_y + pfet_top + TAP_GAP + TAP_HEIGHT + 0.2)

    # tracks: each stage's units tapped onto its input and output tracks
    spans = {}
    index = 0
    for in_net, in_track, out_net, out_track, units_in_stage, _ in STAGES:
        for _ in range(units_in_stage):
            placed = units[index]
            for net, pin, name in ((in_net, "in", in_track), (out_net, "out", out_track)):
                stub = placed.pin(pin)
                x = (stub.left + stub.right) / 2
                via1(top, x, row_y + TRACKS[name] + TRACK_HEIGHT / 2)
                low, high = spans.get((net, name), (x, x))
                spans[(net, name)] = (min(low, x), max(high, x))
            index += 1
    tracks = {}
    for (net, name), (low, high) in spans.items():
        y = row_y + TRACKS[name]
        tracks[net] = dv.rect(top, "met2", low - 0.16, y, high + 0.16, y + TRACK_HEIGHT)

    # feedback serpentine above the MIM and the row, both heads along its bottom, its out1 head
    # over the gap between the second first-stage unit's stubs
    resistor_device = dv.resistor(layout, RESISTOR_LENGTH, RESISTOR_LEGS, a="in", b="out1",
                                  name="xfeedback")
    resistor_y = dv.snap(plate.top + 2.5)
    head_offset = resistor_device.pin("out1").center().x
    resistor_x = dv.snap(row_x + UNIT_PITCH + (OUT_STUB_X + IN_STUB_X) / 2 - head_offset)
    resistor = dv.place(top, resistor_device, resistor_x, resistor_y)

    # out1: straight up from its track to the resistor head, so that it never runs over the
    # later stages
    head = resistor.pin("out1")
    out1 = tracks["out1"]
    dv.rect(top, "met2", head.left, out1.bottom, head.right, head.top)
    dv.cut_array(top, "via1", 0.15, 0.17, head.left + 0.085, head.bottom + 0.3,
                 head.right - 0.085, head.top - 0.3)

    # in: its track out to the left, up between the MIM and the row, over to the
    # resistor head and down into the MIM's top plate
    gate_track = tracks["in"]
    riser_x = dv.snap(plate.right + 0.7)
    in_y = dv.snap(plate.top + 1.25)
    dv.rect(top, "met2", riser_x, gate_track.bottom, gate_track.right, gate_track.top)
    dv.rect(top, "met2", riser_x, gate_track.bottom, riser_x + 0.4, in_y + 0.4)
    gate_head = resistor.pin("in")
    # The drop to met4 sits 1.25 um above the bottom plate, clear of the met3 space to it.
    drop_x = 2.0
    size = dv.via_size("met2", "met4")
    dv.rect(top, "met2", min(gate_head.left, drop_x - size / 2), in_y, riser_x + 0.4, in_y + 0.4)
    dv.rect(top, "met2", gate_head.left, in_y, gate_head.right, gate_head.top)
    dv.cut_array(top, "via1", 0.15, 0.17, gate_head.left + 0.085, gate_head.bottom + 0.3,
                 gate_head.right - 0.085, gate_head.top - 0.3)
    dv.via_stack(top, "met2", "met4", drop_x - size / 2, in_y + 0.2 - size / 2,
                 drop_x + size / 2, in_y + 0.2 + size / 2)
    top_plate = mim.pin("in", "met4")
    dv.rect(top, "met4", drop_x - size / 2, top_plate.top - 1.0, drop_x + size / 2, in_y + 0.2 + size / 2)

    # clk_raw: the output track a short way past the row's end
    clock = tracks["clk_raw"]
    clock_end = dv.rect(top, "met2", clock.right - 0.1, clock.bottom, row_right + 0.6, clock.top)

    # ports
    dv.label(top, "met4", "xin", mim.pin("xin", "met4"))
    dv.label(top, "met2", "clk_raw", clock_end)
    dv.label(top, "met1", "vdd_sw", vdd_rail.pin("vdd_sw"))
    dv.label(top, "met1", "vss", vss_rail.pin("vss"))
    return top
