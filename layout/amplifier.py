"""Amplifier layout: sustaining pair, gate bias and the xout servo."""

import devices as dv

# res_high_po legs of the two resistor groups
RB_LEGS = 14
FIELD = [  # name, length, legs, first head, last head
    ("rs1", 430.0, 18, "xout", "sense1"),
    ("rs2", 430.0, 18, "sense1", "vss"),
    ("rr2", 190.5, 8, "vss", "ref"),
    ("rr1", 669.5, 28, "ref", "vdd_sw"),
    ("rs3", 215.0, 10, "sense1", "sense2"),
]
MIM_SIDE = 22.0


def stack(cell, bottom, top, x, y, size=None):
    """Square via stack centred on a point."""
    size = size or dv.via_size(bottom, top)
    half = size / 2
    return dv.via_stack(cell, bottom, top, x - half, y - half, x + half, y + half)


def draw(layout):
    top = layout.create_cell("amplifier")

    # sustaining pair, xm1 below xm2, each with a dummy at both ends tied to its rail
    # xm1's gate bar sits on the source side, so that no drain strip crosses it.
    xm1_strips = ["vss"] + ["vss" if index % 2 == 0 else "xout" for index in range(31)] + ["vss"]
    xm1_gates = ["vss"] + ["xin"] * 30 + ["vss"]
    xm1_device = dv.mos_row_bars(layout, "nfet", 10.0, 0.5, xm1_strips, xm1_gates, {"xin": "bottom"},
                                 top=["xout"], tap="vss", name="xm1")
    xm1 = dv.place(top, xm1_device, 0, 0)
    xm2_strips = ["vdd"] + ["vdd" if index % 2 == 0 else "xout" for index in range(61)] + ["vdd"]
    xm2_gates = ["vdd"] + ["vbp"] * 60 + ["vdd"]
    xm2_device = dv.mos_row(layout, "pfet", 4.0, 1.0, xm2_strips, xm2_gates, top=["vdd"],
                            tap="vdd", tap_side="top", name="xm2")
    # The two rows' strips must not meet on one bus, so xm2's bus sits just above xm1's.
    xm2_y = xm1.pin("xout").top + 0.14 - xm2_device.pin("xout").bottom
    xm2 = dv.place(top, xm2_device, 0, xm2_y)
    xout_bus = xm1.pin("xout")
    dv.rect(top, "met2", xout_bus.left, xout_bus.bottom, xout_bus.right, xm2.pin("xout").top)

    # gate bias resistor beside xm1, its xin head level with the gate pad
    gate_pad = xm1.pin("xin", index=1)
    rb_device = dv.resistor(layout, 161.0, RB_LEGS, a="xin", b="vb", name="rb")
    rb_x = gate_pad.right + 1.5
    rb_y = gate_pad.bottom - rb_device.pin("xin").bottom
    rb = dv.place(top, rb_device, rb_x, rb_y)
    dv.rect(top, "met1", gate_pad.left, gate_pad.bottom, rb.pin("xin").right, gate_pad.top)

    # servo: nfet mirror, pfet pair flipped above it, tail source beside the pair
    servo_x = rb.bbox().right + 4.0
    # both rows ABBAABBA, four 2/4 fingers a device
    mirror_device = dv.mos_row(layout, "nfet", 2.0, 4.0, ["mirror", "vss", "vb", "vss"] * 2 + ["mirror"],
                               ["mirror"] * 8, top=["mirror", "vb"], tap="vss", name="xm6_xm7")
    mirror_y = xm1.pin("vss", "met2").bottom - mirror_device.pin("vss", "met2").bottom
    mirror = dv.place(top, mirror_device, servo_x, mirror_y)
    pair_device = dv.mos_row(layout, "pfet", 2.0, 4.0, ["mirror", "tail", "vb", "tail"] * 2 + ["mirror"],
                             ["sense2", "ref", "ref", "sense2"] * 2, top=["mirror", "vb"], tap="vdd",
                             name="xp4_xp5")
    pair_y = mirror.pin("vb").bottom + pair_device.pin("vb").top
    pair = dv.place(top, pair_device, servo_x, pair_y, mirror_x=True)
    tail_device = dv.mos(layout, "pfet", 0.5, 1.25, 1, drain="tail", gate="vbp", source="vdd",
                         body="vdd", tap=True, name="xp3")
    tail_x = pair.pin("ref", index=1).right + 1.6
    tail_y = pair.pin("tail").bottom - tail_device.pin("tail").bottom
    tail = dv.place(top, tail_device, tail_x, tail_y)
    nwell = layout.layer(*dv.LAYERS["nwell"])
    pair_well = pair.trans * pair_device.cell.dbbox_per_layer(nwell)
    tail_well = tail.trans * tail_device.cell.dbbox_per_layer(nwell)
    well = pair_well + tail_well
    dv.rect(top, "nwell", well.left, well.bottom, well.right, well.top)

    # vss: xm1's bus over to the mirror row
    vss_bus = xm1.pin("vss", "met2")
    dv.rect(top, "met2", vss_bus.left, vss_bus.bottom, mirror.pin("vss", "met2").right, vss_bus.top)

    # tail: pair bus over to xp3
    tail_bus = pair.pin("tail")
    dv.rect(top, "met2", tail_bus.left, tail_bus.bottom, tail.pin("tail").right, tail_bus.top)

    # mirror: the nfet row's left riser goes on up to the pair's mirror bus
    riser = mirror.pin("mirror", "met1", 0)
    pair_mirror = pair.pin("mirror")
    dv.rect(top, "met1", riser.left, riser.bottom, riser.right, pair_mirror.top)
    dv.rect(top, "met2", riser.left, pair_mirror.bottom, pair_mirror.right, pair_mirror.top)
    dv.cut_array(top, "via1", 0.15, 0.17, riser.left + 0.085, pair_mirror.bottom + 0.085,
                 riser.right - 0.085, pair_mirror.top - 0.085)

    # vb: Rb's head down its last leg and across to the shared vb bus
    vb_head = rb.pin("vb")
    vb_bus = mirror.pin("vb")
    vb_y = (vb_bus.bottom + vb_bus.top) / 2
    dv.rect(top, "met1", vb_head.left, vb_head.bottom, vb_head.right, vb_bus.top)
    dv.rect(top, "met2", vb_head.left, vb_bus.bottom, vb_bus.left, vb_bus.top)
    dv.cut_array(top, "via1", 0.15, 0.17, vb_head.left + 0.085, vb_bus.bottom + 0.085,
                 vb_head.right - 0.085, vb_bus.top - 0.085)

    # resistor field above xm2, one leg pitch throughout, heads along the bottom
    tap_bar = xm2.pin("vdd", "met1")
    channel = [tap_bar.top + 0.7 + 0.7 * index for index in range(3)]  # sense1, ref, sense2 tracks
    track_width = 0.4
    field_y = channel[-1] + track_width + 0.9
    pitch = dv.RES_WIDTH + dv.RES_SPACE
    resistors = {}
    leg = 0
    for name, length, legs, first, last in FIELD:
        device = dv.resistor(layout, length, legs, a=first, b=last, name=name)
        resistors[name] = dv.place(top, device, leg * pitch, field_y)
        leg += legs

    # one implant, NPC and RPM region over the whole field, so no slivers between resistors
    field = resistors["rs1"].bbox()
    for placed in resistors.values():
        field += placed.bbox()
    for name, grow in (("rpm", 0.0), ("psdm", -0.09), ("npc", -0.105)):
        dv.rect(top, name, field.left - grow, field.bottom - grow, field.right + grow, field.top + grow)

    def head(name, net):
        return resistors[name].pin(net)

    def bridge(box_a, box_b):
        dv.rect(top, "met1", box_a.left, box_a.bottom + 0.5, box_b.right, box_a.bottom + 0.9)

    bridge(head("rs1", "sense1"), head("rs2", "sense1"))
    bridge(head("rs2", "vss"), head("rr2", "vss"))
    bridge(head("rr2", "ref"), head("rr1", "ref"))

    def track(index, x0, x1):
        y = channel[index]
        return dv.rect(top, "met2", x0, y, x1, y + track_width)

    def stub(box, track_box):
        dv.rect(top, "met1", box.left, track_box.bottom, box.right, box.top)
        dv.cut_array(top, "via1", 0.15, 0.17, box.left + 0.085, track_box.bottom + 0.085,
                     box.right - 0.085, track_box.top - 0.085)

    # met3 risers over xm2, beside the servo
    sense2_pad = pair.pin("sense2", index=0)
    ref_pad = pair.pin("ref", index=1)
    sense2_x = sense2_pad.left - 0.8
    vb_riser_x = vb_bus.left + 1.5
    ref_x = ref_pad.right + 0.45

    # MIMs over the field: cs1, Cb, cs2 from left to right
    mim_y = field_y + 1.5
    mims = {}
    mim_x = 0.0
    for name, net in (("cs1", "sense1"), ("cb", "vb"), ("cs2", "sense2")):
        device = dv.mim(layout, MIM_SIDE, MIM_SIDE, top=net, bottom="vss", name=name)
        mims[name] = dv.place(top, device, mim_x, mim_y)
        mim_x += MIM_SIDE + 2.5
    plates = [mims[name].pin("vss", "met3") for name in ("cs1", "cb", "cs2")]
    dv.rect(top, "met3", plates[0].left, plates[0].bottom, plates[-1].right, plates[0].top)

    def plate_drop(name, net, x, y):
        """met4 from a MIM's top plate down to a point, via stack to met2 there."""
        plate = mims[name].pin(net, "met4")
        size = dv.via_size("met2", "met4")
        dv.rect(top, "met4", x - size / 2, y - size / 2, x + size / 2, plate.bottom + 1.0)
        stack(top, "met2", "met4", x, y)

    # sense1 track: junction of rs1/rs2, rs3, cs1
    junction = head("rs1", "sense1")
    sense1_track = track(0, junction.left, head("rs3", "sense1").right)
    stub(junction, sense1_track)
    stub(head("rs3", "sense1"), sense1_track)
    plate_drop("cs1", "sense1", junction.right + 1.5, (sense1_track.bottom + sense1_track.top) / 2)

    # ref track: rr2/rr1 junction to the ref riser
    ref_head = head("rr2", "ref")
    ref_track = track(1, ref_head.left, ref_x + 0.3)
    stub(ref_head, ref_track)

    # sense2 track: rs3 to the sense2 riser and cs2
    sense2_head = head("rs3", "sense2")
    sense2_track = track(2, sense2_x - 0.3, sense2_head.right)
    stub(sense2_head, sense2_track)
    plate_drop("cs2", "sense2", sense2_head.left - 1.5, (sense2_track.bottom + sense2_track.top) / 2)

    # vss junction up into the MIM bottom plates, its via2 clear of the capm above
    vss_a, vss_b = head("rs2", "vss"), head("rr2", "vss")
    vss_y = vss_a.bottom + 0.7
    vss_stack = stack(top, "met1", "met3", (vss_a.right + vss_b.left) / 2, vss_y)["met3"]
    dv.rect(top, "met3", vss_stack.left, vss_stack.bottom, vss_stack.right, plates[1].bottom + 0.5)

    # risers: sense2 and ref to the pair gates, vb up to Cb
    def riser_to_pad(pad, x, track_box):
        y = (pad.bottom + pad.top) / 2
        left, right = sorted((pad.left if x < pad.left else pad.right, x))
        dv.rect(top, "met1", left, pad.bottom, right, pad.top)
        stack(top, "met1", "met3", x, y)
        size = dv.via_size("met2", "met3")
        ty = (track_box.bottom + track_box.top) / 2
        dv.rect(top, "met3", x - size / 2, y, x + size / 2, ty)
        stack(top, "met2", "met3", x, ty)

    riser_to_pad(sense2_pad, sense2_x, sense2_track)
    riser_to_pad(ref_pad, ref_x, ref_track)

    # vb turns to met4 well below Cb: other met3 keeps 1.2 um from a bottom plate
    size = dv.via_size("met3", "met4")
    stack(top, "met2", "met3", vb_riser_x, vb_y)
    turn_y = plates[1].bottom - 1.3 - size / 2
    dv.rect(top, "met3", vb_riser_x - size / 2, vb_y, vb_riser_x + size / 2, turn_y)
    stack(top, "met3", "met4", vb_riser_x, turn_y)
    cb_plate = mims["cb"].pin("vb")
    dv.rect(top, "met4", vb_riser_x - size / 2, turn_y - size / 2, vb_riser_x + size / 2, cb_plate.bottom + 1.0)

    # vdd: xm2's bus down to the pair's tap and xp3's source
    half = dv.via_size("met2", "met3") / 2
    pair_tap = pair.pin("vdd")
    tail_vdd = tail.pin("vdd", "met2")
    vdd_x = (tail_vdd.left + tail_vdd.right) / 2 - 0.3
    dv.rect(top, "met1", pair_tap.left, pair_tap.bottom, vdd_x + 0.3, pair_tap.top)
    stack(top, "met1", "met3", vdd_x, (pair_tap.bottom + pair_tap.top) / 2)
    stack(top, "met2", "met3", vdd_x, (tail_vdd.bottom + tail_vdd.top) / 2)
    vdd_bus = xm2.pin("vdd", "met2")
    if vdd_x + half > vdd_bus.right:
        dv.rect(top, "met2", vdd_bus.left, vdd_bus.bottom, vdd_x + half, vdd_bus.top)
    stack(top, "met2", "met3", vdd_x, (vdd_bus.bottom + vdd_bus.top) / 2)
    dv.rect(top, "met3", vdd_x - half, (tail_vdd.bottom + tail_vdd.top) / 2, vdd_x + half,
            (vdd_bus.bottom + vdd_bus.top) / 2)

    # vbp: xm2's gate bar carried on in li past the row's end, then down to xp3's gate
    tail_gate = tail.pin("vbp", index=1)
    vbp_x = tail_gate.right + 0.3
    bar = xm2.pin("vbp", index=1)
    bar_y = (bar.bottom + bar.top) / 2
    dv.rect(top, "li", bar.left, bar.bottom, vbp_x, bar.top)
    stack(top, "li", "met3", vbp_x, bar_y)
    dv.rect(top, "met1", tail_gate.left, tail_gate.bottom, vbp_x, tail_gate.top)
    gate_y = (tail_gate.bottom + tail_gate.top) / 2
    stack(top, "met1", "met3", vbp_x, gate_y)
    dv.rect(top, "met3", vbp_x - half, gate_y, vbp_x + half, bar_y)

    # xout: the shared bus out to the left and up to rs1
    xout_x = -1.5
    rs1_head = head("rs1", "xout")
    dv.rect(top, "met2", xout_x, xout_bus.bottom, xout_bus.left, xout_bus.top)
    dv.rect(top, "met2", xout_x, xout_bus.bottom, xout_x + 0.4, rs1_head.top - 0.2)
    dv.rect(top, "met2", xout_x, rs1_head.top - 0.6, rs1_head.right, rs1_head.top - 0.2)
    dv.cut_array(top, "via1", 0.15, 0.17, rs1_head.left + 0.085, rs1_head.top - 0.515,
                 rs1_head.right - 0.085, rs1_head.top - 0.285)

    # vss: xm1's bus out to the left and up into the MIM plates
    vss_x = -3.5
    dv.rect(top, "met2", vss_x, vss_bus.bottom, vss_bus.left, vss_bus.top)
    stack(top, "met2", "met3", vss_x + half, (vss_bus.bottom + vss_bus.top) / 2)
    dv.rect(top, "met3", vss_x, vss_bus.bottom, vss_x + 2 * half, plates[0].top)
    dv.rect(top, "met3", vss_x, plates[0].bottom, plates[0].left, plates[0].top)

    # ports
    dv.label(top, "met1", "xin", xm1.pin("xin", index=0))
    dv.label(top, "met2", "xout", xout_bus)
    dv.label(top, "met2", "vb", vb_bus)
    dv.label(top, "met1", "vbp", xm2.pin("vbp", index=0))
    dv.label(top, "met2", "vdd", vdd_bus)
    dv.label(top, "met1", "vdd_sw", head("rr1", "vdd_sw"))
    dv.label(top, "met2", "vss", vss_bus)
    return top
