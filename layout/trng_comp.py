"""Ramp comparator layout"""

from devices import Canvas, Box

# logic row C (PMOS) over row D (NMOS), in um
ROW_C = 8.52
ROW_D = 5.0
DRAIN_C, DRAIN_D = 8.72, 4.8
LINK = 6.8
EN_TRACK = 12.0
ENB_BUS = 1.9
RAIL = (12.31, 12.6)

# pair row B, its tails in row A and the local reference in row A2
ROW_B = 14.4
GATE_LO, GATE_HI = 12.95, 13.45
DRAIN_A, MIDDLE, DRAIN_B = 14.9, 15.4, 15.9
TAIL_TRACK, VDD_TRACK = 19.0, 19.6
ROW_A = 20.1
ROW_A2 = 29.8

N_RING = Box(-12.1, 7.11, 24.4, RAIL[1])
N_UPPER = Box(-2.0, RAIL[0], 14.3, 32.4)
P_RING = Box(-13.02, 0.0, 25.32, 6.41)
RES_BOTTOM = 13.3
STRIP_PITCH = 0.83
D_LENGTH, E_LENGTH = 5.15, 5.6
SIGNAL = 0.2


def stretch(canvas, strip, y):
    canvas.rect("met1", strip.x0, min(strip.y0, y), strip.x1, max(strip.y1, y))


def via(canvas, x, y, top="met2"):
    return canvas.via("met1", top, Box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))


def jump(canvas, x, y0, y1):
    for y in (y0, y1):
        canvas.via("met2", "met3", Box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
    canvas.wire("met3", [(x, y0), (x, y1)], 0.3)


def track(canvas, y, xs, width=0.32):
    canvas.wire("met2", [(min(xs), y), (max(xs), y)], width)


def gate_tap(canvas, gate, x):
    """Extend a gate pad sideways along its own height to x and put a via1 there."""
    canvas.rect("met1", min(gate.x0, x - 0.16), gate.y0, max(gate.x1, x + 0.16), gate.y1)
    via(canvas, x, gate.cy)


def inverter(canvas, x, fingers, wp, wn, lp, ln, vt="", flip=False):
    """PMOS in row C over NMOS in row D, gate via on the input side, drains joined on met2.

    A flipped single finger has its drain on the left and its gate via on the right.
    The gate via sits 0.1 um outside the diffusion.
    """
    p = canvas.mos(x, ROW_C, "p", wp, lp, fingers, vt, "bottom")
    n = canvas.mos(x, ROW_D - wn, "n", wn, ln, fingers, "", "top")
    drains = [0] if flip else list(range(1, fingers + 1, 2))
    for device, rail, level in ((p, RAIL[0], DRAIN_C), (n, 0.2, DRAIN_D)):
        for index, strip in enumerate(device["sd"]):
            if index in drains:
                via(canvas, strip.cx, level)
            else:
                stretch(canvas, strip, rail)
        track(canvas, level, [device["sd"][index].cx for index in drains])
    gate_x = p["diff"].x1 + 0.1 if flip else p["diff"].x0 - 0.1
    gate_tap(canvas, p["gate"], gate_x)
    drain_x = p["sd"][drains[-1]].cx
    canvas.wire("met2", [(drain_x, DRAIN_D), (drain_x, DRAIN_C)], 0.2)
    gate_tap(canvas, n["gate"], gate_x)
    canvas.wire("met2", [(gate_x, p["gate"].cy), (gate_x, n["gate"].cy)], 0.2)
    return gate_x, drain_x


def resistor_chain(canvas, x, length, segments, ring, right_to_left):
    """Two interleaved series chains A and B with a dummy strip at each end.

    Strip 1 is A1 and strip 2 is B1 counting from the block side. The strips
    start 3.07 um above the ring's lower edge, and the chain ends and the
    VSSA ties are at the bottom. Returns the bottom pads of A1 and B1.
    """
    count = 2 * segments + 2
    start = ring.y0 + 3.07
    pads = canvas.resistors(x, start, length, count, STRIP_PITCH)
    if right_to_left:
        pads = pads[::-1]
    top_levels = (start + length + 1.5, start + length + 0.5)
    for side in range(2):
        chain = [pads[2 * k + 1 + side] for k in range(segments)]
        for k in range(segments - 1):
            end = 1 if k % 2 == 0 else 0
            y = top_levels[side] if end else (DRAIN_A, DRAIN_B)[side]
            for pad in chain[k:k + 2]:
                via(canvas, pad[end].cx, y)
            track(canvas, y, [chain[k][end].cx, chain[k + 1][end].cx])
        tie(canvas, chain[-1][0], ring, 0)
    for pad in (pads[0], pads[-1]):
        tie(canvas, pad[0], ring, 0)
        tie(canvas, pad[1], ring, 1)
    canvas.tap_ring(ring, "p")
    return pads[1][0], pads[2][0]


def tie(canvas, pad, ring, top):
    if top:
        canvas.rect("met1", pad.x0, pad.y1 - 0.1, pad.x1, ring.y1 - 0.1)
    else:
        canvas.rect("met1", pad.x0, ring.y0 + 0.1, pad.x1, pad.y0 + 0.1)


def open_ring(canvas, box, width=0.29):
    """An n-tap ring without its lower side, which another ring supplies."""
    sides = [Box(box.x0, box.y1 - width, box.x1, box.y1),
             Box(box.x0, box.y0, box.x0 + width, box.y1), Box(box.x1 - width, box.y0, box.x1, box.y1)]
    for number, side in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            canvas.box(layer, side)
        inner = side.grown(-0.12, -0.06) if number == 0 else side.grown(-0.06, -width - 0.12)
        canvas.cuts("licon", inner, 0)
        canvas.cuts("mcon", inner, 0)
        canvas.box("nsdm", side.grown(0.125))
    canvas.box("nwell", box.grown(0.18))


def chain_row(canvas, x, y, w, l, gates, vt="lvt"):
    """Single-finger devices sharing their diffusion edges, gate bars below.

    Returns the devices and the met1 strips of the regions, left to right.
    """
    devices = [canvas.mos(x + k * (0.29 + l), y, "p", w, l, 1, vt, "bottom") for k in range(gates)]
    strips = [devices[0]["sd"][0]] + [device["sd"][1] for device in devices]
    merge_npc(canvas, devices[0]["gate"], devices[-1]["gate"])
    return devices, strips


def merge_npc(canvas, first, last):
    """One npc box over neighbouring gate bars, whose own boxes are closer than 0.27 um."""
    canvas.rect("npc", first.x0 - 0.1, first.y0 - 0.1, last.x1 + 0.1, last.y1 + 0.1)


def gate_drop(canvas, bar, level):
    """Carry a gate bar down on met1 to a met2 track at level."""
    canvas.rect("met1", bar.x0, level - 0.16, bar.x1, bar.y1)
    canvas.via("met1", "met2", Box(bar.x0, level - 0.16, bar.x1, level + 0.16))


def pair_gates(canvas, devices):
    """Drop the inner units' gates of an A B B A row to GATE_HI and the outer ones' to GATE_LO."""
    outer = [devices[0]["gate"], devices[3]["gate"]]
    inner = [devices[1]["gate"], devices[2]["gate"]]
    for bar in inner:
        gate_drop(canvas, bar, GATE_HI)
    for bar in outer:
        gate_drop(canvas, bar, GATE_LO)
    return inner, outer


def dummy(canvas, x):
    """A shorted lvt unit of the input pair, tied down to the VDDA rail on met1."""
    unit = canvas.mos(x, ROW_B, "p", 4, 0.35, 1, "lvt", "bottom")
    source, drain = unit["sd"]
    for strip in (source, drain):
        stretch(canvas, strip, unit["gate"].y0)
    canvas.rect("met1", source.x0, RAIL[1] - 0.1, drain.x1, unit["gate"].y1)
    return unit


def draw(layout):
    canvas = Canvas(layout, "trng_comp")

    # draw guard rings and the VDDA track of the upper well
    canvas.tap_ring(N_RING, "n")
    open_ring(canvas, N_UPPER)
    canvas.tap_ring(P_RING, "p")
    track(canvas, VDD_TRACK, [N_UPPER.x0 + 0.145, N_UPPER.x1 - 0.145])
    for x in (N_UPPER.x0 + 0.145, N_UPPER.x1 - 0.145):
        via(canvas, x, VDD_TRACK)

    # place the e loads left and the d loads right of the pair row
    # Both arrays have their chain ends at the bottom, level with the drain tracks.
    ring_e = Box(N_UPPER.x0 - 0.7 - 10.32, RES_BOTTOM, N_UPPER.x0 - 0.7, RES_BOTTOM + E_LENGTH + 6.14)
    ring_d = Box(N_UPPER.x1 + 0.7, RES_BOTTOM, N_UPPER.x1 + 11.02, RES_BOTTOM + D_LENGTH + 6.14)
    e1_pad, e2_pad = resistor_chain(canvas, ring_e.x0 + 1.27, E_LENGTH, 4, ring_e, True)
    d1_pad, d2_pad = resistor_chain(canvas, ring_d.x0 + 1.27, D_LENGTH, 4, ring_d, False)

    # tie both load rings down to the substrate ring outside the logic well
    for x in (ring_e.x0, ring_d.x1 - 0.29):
        canvas.rect("met1", x, P_RING.y1 - 0.1, x + 0.29, RES_BOTTOM + 0.1)

    # place the pair row: third stage, second stage, then the input pair between dummies
    # Each pair shares one diffusion. The second stage is A B B A with its e1 drains
    # outside, and the input pair the same with d1 outside.
    q_devices, q_strips = chain_row(canvas, 0.3, ROW_B, 2, 0.35, 2)
    h_devices, h_strips = chain_row(canvas, 3.6, ROW_B, 2, 0.35, 4)
    dummy(canvas, 7.95)
    i_devices, i_strips = chain_row(canvas, 9.3, ROW_B, 4, 0.35, 4)
    last = dummy(canvas, 12.55)

    # bring the tail strips up to the tail track
    sources = {"t3": [q_strips[1]], "t2": [h_strips[1], h_strips[3]], "t1": [i_strips[1], i_strips[3]]}
    for strips in sources.values():
        for strip in strips:
            stretch(canvas, strip, TAIL_TRACK)
            via(canvas, strip.cx, TAIL_TRACK)

    # take the drains onto met2 over the row
    for strip in (h_strips[0], h_strips[4], i_strips[0], i_strips[4]):
        via(canvas, strip.cx, DRAIN_A)
    for strip in (h_strips[2], i_strips[2]):
        via(canvas, strip.cx, DRAIN_B)
    for strip in (q_strips[0], q_strips[2]):
        via(canvas, strip.cx, MIDDLE, "met3")

    # route e1 and e2 from the loads to the second-stage drains and the third-stage gates
    track(canvas, DRAIN_A, [e1_pad.cx, h_strips[4].cx], SIGNAL)
    track(canvas, DRAIN_B, [e2_pad.cx, h_strips[2].cx], SIGNAL)
    via(canvas, e1_pad.cx, DRAIN_A)
    via(canvas, e2_pad.cx, DRAIN_B)
    e1_x, e2_x = 2.4, 3.1
    jump(canvas, e1_x, DRAIN_A, GATE_HI)
    jump(canvas, e2_x, DRAIN_B, GATE_LO)
    q1_bar, q2_bar = q_devices[0]["gate"], q_devices[1]["gate"]
    gate_drop(canvas, q1_bar, GATE_HI)
    gate_drop(canvas, q2_bar, GATE_LO)
    track(canvas, GATE_HI, [q1_bar.cx, e1_x], SIGNAL)
    track(canvas, GATE_LO, [q2_bar.cx, e2_x], SIGNAL)

    # route d1 and d2 from the loads to the input-pair drains and the second-stage gates
    track(canvas, DRAIN_A, [d1_pad.cx, i_strips[0].cx], SIGNAL)
    track(canvas, DRAIN_B, [d2_pad.cx, i_strips[2].cx], SIGNAL)
    via(canvas, d1_pad.cx, DRAIN_A)
    via(canvas, d2_pad.cx, DRAIN_B)
    d1_x, d2_x = 6.85, 7.55
    track(canvas, DRAIN_A, [d1_x, i_strips[0].cx], SIGNAL)
    track(canvas, DRAIN_B, [d2_x, i_strips[2].cx], SIGNAL)
    jump(canvas, d1_x, DRAIN_A, GATE_HI)
    jump(canvas, d2_x, DRAIN_B, GATE_LO)
    inner, outer = pair_gates(canvas, h_devices)
    track(canvas, GATE_HI, [inner[0].cx, d1_x], SIGNAL)
    track(canvas, GATE_LO, [outer[0].cx, d2_x], SIGNAL)

    # join the input gates, inn on the outer units and inp on the inner ones
    inner, outer = pair_gates(canvas, i_devices)
    track(canvas, GATE_HI, [bar.cx for bar in inner])
    track(canvas, GATE_LO, [bar.cx for bar in outer])
    canvas.label("met2", "inp", inner[0].cx, GATE_HI)
    canvas.label("met2", "inn", outer[0].cx, GATE_LO)

    # place the tails and the pb diode in one diffusion, gates on top
    # Regions from the left: pb, VDDA, tail3, VDDA, tail2, VDDA, tail2, VDDA,
    # tail1, VDDA, tail1, VDDA.
    tails = canvas.mos(1.8, ROW_A, "p", 8, 0.5, 11, "", "top")
    strips = tails["sd"]
    for index in (1, 3, 5, 7, 9, 11):
        stretch(canvas, strips[index], VDD_TRACK)
        via(canvas, strips[index].cx, VDD_TRACK)
    # A tail strip that meets a source strip of the row below joins it on met1.
    below = [strip.cx for group in sources.values() for strip in group]
    for index in (2, 4, 6, 8, 10):
        stretch(canvas, strips[index], TAIL_TRACK)
        if min(abs(strips[index].cx - x) for x in below) > 0.4:
            via(canvas, strips[index].cx, TAIL_TRACK)
    for name, indexes in (("t3", [2]), ("t2", [4, 6]), ("t1", [8, 10])):
        track(canvas, TAIL_TRACK, [strip.cx for strip in sources[name]] + [strips[i].cx for i in indexes])

    # join the pb diode to the gates and take pb down on met3 at the left
    pb_bar = tails["gate"]
    pb_x = -0.5
    stretch(canvas, strips[0], pb_bar.y1)
    canvas.rect("met1", pb_x - 0.16, pb_bar.y0, pb_bar.x1, pb_bar.y1)
    via(canvas, pb_x, pb_bar.cy, "met3")

    # place the local reference in row A2, xmrc abutting xmrb on their shared rs region
    xmrb = canvas.mos(1.5, ROW_A2, "p", 2, 1.0, 3, "", "bottom")
    xmrc = canvas.mos(xmrb["sd"][3].cx - 0.145, ROW_A2, "p", 2, 0.5, 3, "", "bottom")
    for strip in xmrb["sd"][::2]:
        stretch(canvas, strip, N_UPPER.y1 - 0.1)
    rs = [xmrb["sd"][1].cx, xmrb["sd"][3].cx, xmrc["sd"][2].cx]
    nb = [xmrc["sd"][1].cx, xmrc["sd"][3].cx]
    for x in rs:
        via(canvas, x, ROW_A2 + 0.5)
    for x in nb:
        via(canvas, x, ROW_A2 + 1.5)
    track(canvas, ROW_A2 + 0.5, rs)
    nb_x = -1.2
    track(canvas, ROW_A2 + 1.5, nb + [nb_x])
    canvas.via("met2", "met3", Box(nb_x - 0.16, ROW_A2 + 1.34, nb_x + 0.16, ROW_A2 + 1.66))
    merge_npc(canvas, xmrb["gate"], xmrc["gate"])
    canvas.label("met1", "vbp", xmrb["gate"].cx, xmrb["gate"].cy)
    canvas.label("met1", "vbpc", xmrc["gate"].cx, xmrc["gate"].cy)

    # place the third-stage diodes and mirrors in row D: m1 side, m2 side, xmbn, clamp
    # xmp2 and xmbp sit over xmx and xmbn, so that x1 and cmp stay short.
    mc = canvas.mos(0.3, ROW_D - 0.42, "n", 0.42, 0.3, 3, "lvt", "top")
    md1 = canvas.mos(3.1, ROW_D - 0.42, "n", 0.42, 0.3, 1, "lvt", "top")
    md2 = canvas.mos(4.4, ROW_D - 0.42, "n", 0.42, 0.3, 1, "lvt", "top")
    mx = canvas.mos(5.7, ROW_D - 0.42, "n", 0.42, 0.3, 3, "lvt", "top")
    mbn = canvas.mos(8.7, ROW_D - 0.42, "n", 0.42, 0.3, 3, "lvt", "top")
    mcmpoff = canvas.mos(11.5, ROW_D - 0.42, "n", 0.42, 0.15, 1, "", "top")
    mp3off = canvas.mos(0.5, ROW_C, "p", 0.42, 0.15, 1, "", "bottom")
    mp = canvas.mos(1.6, ROW_C, "p", 1.5, 0.5, 1, "lvt", "bottom")
    mp2 = canvas.mos(7.0, ROW_C, "p", 1.5, 0.5, 1, "lvt", "bottom")
    mx1off = canvas.mos(8.6, ROW_C, "p", 0.42, 0.15, 1, "", "bottom")
    mbp = canvas.mos(10.0, ROW_C, "p", 1.5, 0.5, 1, "lvt", "bottom")
    for device in (md1, md2, mcmpoff):
        stretch(canvas, device["sd"][0], 0.2)
    for device in (mc, mx, mbn):
        for strip in device["sd"][::2]:
            stretch(canvas, strip, 0.2)
    for device in (mp3off, mp, mp2, mbp):
        stretch(canvas, device["sd"][0], RAIL[0])
    stretch(canvas, mx1off["sd"][1], RAIL[0])

    # wire the diodes and join the mirror gates
    for diode, mirror in ((md1, mc), (md2, mx)):
        stretch(canvas, diode["sd"][1], diode["gate"].y1)
        canvas.rect("met1", min(diode["gate"].x0, mirror["gate"].x0), diode["gate"].y0,
                    max(diode["sd"][1].x1, mirror["gate"].x1), diode["gate"].y1)

    # place the m2 discharge under xmd2, its drain on the diode's, its gate down to enb
    # The source shares xmd2's strip to VSSA, and the gate pad sits below so
    # that the drain strip can rise straight onto m2.
    mm2off = canvas.mos(4.6, 3.3, "n", 0.42, 0.15, 1, "", "bottom")
    stretch(canvas, mm2off["sd"][0], md2["sd"][0].y0)
    stretch(canvas, mm2off["sd"][1], md2["sd"][1].y0)
    via(canvas, mm2off["gate"].cx, mm2off["gate"].cy)
    canvas.wire("met2", [(mm2off["gate"].cx, mm2off["gate"].cy), (mm2off["gate"].cx, ENB_BUS)], 0.2)

    # bring m1 down onto the xmc gates and over to xmbn on met3
    m1_x, m2_x = q_strips[0].cx, q_strips[2].cx
    canvas.rect("met1", m1_x - 0.16, mc["gate"].y0, mc["gate"].x1, mc["gate"].y1)
    via(canvas, m1_x, mc["gate"].cy, "met3")
    m1_land = mbn["diff"].x0 + 0.1
    canvas.rect("met1", m1_land - 0.16, mbn["gate"].y0, mbn["gate"].x1, mbn["gate"].y1)
    via(canvas, m1_land, mbn["gate"].cy, "met3")
    canvas.wire("met3", [(m1_x, MIDDLE), (m1_x, mc["gate"].cy)], 0.3)
    canvas.wire("met3", [(m1_x, 9.8), (m1_land, 9.8), (m1_land, mbn["gate"].cy)], 0.3)

    # bring m2 down onto xmd2, crossing m1 on met2
    m2_land = md2["gate"].cx
    canvas.via("met2", "met3", Box(m2_x - 0.16, 10.34, m2_x + 0.16, 10.66))
    canvas.wire("met3", [(m2_x, MIDDLE), (m2_x, 10.5)], 0.3)
    canvas.wire("met2", [(m2_x, 10.5), (m2_land, 10.5), (m2_land, md2["gate"].cy)], 0.2)
    via(canvas, m2_land, md2["gate"].cy)

    # join x1: the xmx drains, xmp2, the clamp and the xmbp gate
    # The clamp's drain meets xmp2's on met1, its gate goes up to EN on the right.
    x1_x = mx["sd"][3].cx
    for strip in (mx["sd"][1], mx["sd"][3]):
        via(canvas, strip.cx, DRAIN_D)
    track(canvas, DRAIN_D, [mx["sd"][1].cx, mx["sd"][3].cx], SIGNAL)
    via(canvas, mp2["sd"][1].cx, DRAIN_C)
    canvas.rect("met1", mp2["sd"][1].x0, ROW_C, mx1off["sd"][0].x1, ROW_C + 0.42)
    canvas.wire("met2", [(x1_x, DRAIN_D), (x1_x, DRAIN_C)], 0.2)
    bp_gate_x = mbp["diff"].x0 - 0.1
    gate_tap(canvas, mbp["gate"], bp_gate_x)
    canvas.wire("met2", [(bp_gate_x, mbp["gate"].cy), (bp_gate_x, LINK)], 0.2)
    track(canvas, LINK, [x1_x, bp_gate_x], SIGNAL)

    # join p3: the xmc drains, the xmp diode, the xmp2 gate and the clamp
    p3_x = mc["sd"][3].cx
    for strip in (mc["sd"][1], mc["sd"][3]):
        via(canvas, strip.cx, DRAIN_D)
    track(canvas, DRAIN_D, [mc["sd"][1].cx, mc["sd"][3].cx], SIGNAL)
    via(canvas, mp["sd"][1].cx, DRAIN_C)
    via(canvas, mp3off["sd"][1].cx, DRAIN_C)
    track(canvas, DRAIN_C, [mp["sd"][1].cx, mp3off["sd"][1].cx], SIGNAL)
    canvas.wire("met2", [(p3_x, DRAIN_D), (p3_x, DRAIN_C)], 0.2)
    stretch(canvas, mp["sd"][1], mp["gate"].y0)
    canvas.rect("met1", mp["gate"].x0, mp["gate"].y0, mp2["gate"].x1, mp["gate"].y1)

    # join cmp: the xmbp and xmbn drains and the cmp clamp
    cmp_x = mbp["sd"][1].cx
    for strip in (mbn["sd"][1], mbn["sd"][3], mcmpoff["sd"][1]):
        via(canvas, strip.cx, DRAIN_D)
    track(canvas, DRAIN_D, [mbn["sd"][1].cx, mcmpoff["sd"][1].cx], SIGNAL)
    via(canvas, cmp_x, DRAIN_C)
    canvas.wire("met2", [(cmp_x, DRAIN_D), (cmp_x, DRAIN_C)], 0.2)

    # build the buffer chain from cmp to CK_SLOW
    previous = cmp_x
    outputs = []
    for x, fingers, wp, wn, lp, ln in (
            (13.4, 1, 1.68, 0.84, 0.15, 0.15), (14.9, 1, 3.36, 1.68, 0.35, 0.35),
            (16.4, 1, 3.36, 1.68, 0.35, 0.35), (17.9, 2, 3.36, 1.68, 0.35, 0.35)):
        gate_x, drain_x = inverter(canvas, x, fingers, wp, wn, lp, ln, "hvt")
        track(canvas, LINK, [previous, gate_x])
        previous = drain_x
        outputs.append(drain_x)
    canvas.label("met2", "dir", outputs[1], LINK)
    canvas.label("met2", "CK_SLOW", outputs[3], LINK)

    # add the enable inverter, EN on a track above row C and enb on a bus below row D
    en_x, enb_x = inverter(canvas, 20.3, 1, 0.42, 0.42, 0.5, 0.5, flip=True)
    canvas.wire("met2", [(en_x, ROW_C - 0.4), (en_x, EN_TRACK)], 0.2)
    canvas.wire("met2", [(enb_x, DRAIN_D), (enb_x, ENB_BUS)], 0.2)
    canvas.label("met2", "EN", en_x, EN_TRACK)
    off_x = mp3off["diff"].x0 - 0.1
    gate_tap(canvas, mp3off["gate"], off_x)
    canvas.wire("met2", [(off_x, mp3off["gate"].cy), (off_x, EN_TRACK)], 0.2)
    hold_x = mx1off["diff"].x1 + 0.1
    gate_tap(canvas, mx1off["gate"], hold_x)
    canvas.wire("met2", [(hold_x, mx1off["gate"].cy), (hold_x, EN_TRACK)], 0.2)
    clamp_x = mcmpoff["diff"].x1 + 0.32
    gate_tap(canvas, mcmpoff["gate"], clamp_x)
    canvas.wire("met2", [(clamp_x, mcmpoff["gate"].cy), (clamp_x, ENB_BUS)], 0.2)

    # place the off switches and the NMOS reference at the left
    # Regions of the reference from the left: nb, VSSA, pb, VSSA, pb, VSSA.
    moffn = canvas.mos(-11.7, ROW_D - 0.42, "n", 0.42, 0.5, 1, "", "top")
    nbm = canvas.mos(-10.3, ROW_D - 4, "n", 4, 1, 5, "", "top")
    moffp = canvas.mos(-5.0, ROW_C, "p", 0.42, 0.5, 1, "", "bottom")
    stretch(canvas, moffn["sd"][0], 0.2)
    for index in (1, 3, 5):
        stretch(canvas, nbm["sd"][index], 0.2)
    stretch(canvas, moffp["sd"][0], RAIL[0])
    stretch(canvas, nbm["sd"][0], nbm["gate"].y1)
    canvas.rect("met1", nbm["sd"][0].x0, nbm["gate"].y0, nbm["gate"].x0 + 0.1, nbm["gate"].y1)
    canvas.rect("met1", moffn["sd"][1].x0, ROW_D - 0.4, nbm["sd"][0].x1, ROW_D - 0.1)
    switch_x = moffn["diff"].x0 - 0.1
    gate_tap(canvas, moffn["gate"], switch_x)
    canvas.wire("met2", [(switch_x, moffn["gate"].cy), (switch_x, ENB_BUS)], 0.2)
    track(canvas, ENB_BUS, [switch_x, enb_x])
    enable_x = moffp["diff"].x0 - 0.1
    gate_tap(canvas, moffp["gate"], enable_x)
    canvas.wire("met2", [(enable_x, moffp["gate"].cy), (enable_x, EN_TRACK)], 0.2)
    track(canvas, EN_TRACK, [enable_x, en_x])

    # bring pb down to the xmoffp drain and the xmnm drains
    pb_drop = moffp["sd"][1].cx
    via(canvas, pb_drop, DRAIN_C, "met3")
    for index in (2, 4):
        via(canvas, nbm["sd"][index].cx, DRAIN_D)
    track(canvas, DRAIN_D, [nbm["sd"][2].cx, pb_drop])
    canvas.via("met2", "met3", Box(pb_drop - 0.16, DRAIN_D - 0.16, pb_drop + 0.16, DRAIN_D + 0.16))
    canvas.wire("met3", [(pb_x, pb_bar.cy), (pb_x, 10.5), (pb_drop, 10.5), (pb_drop, DRAIN_D)], 0.3)

    # bring nb down to the gates of the NMOS reference
    nb_land = -8.0
    via(canvas, nb_land, nbm["gate"].cy, "met3")
    canvas.wire("met3", [(nb_x, ROW_A2 + 1.5), (nb_x, 11.3), (nb_land, 11.3), (nb_land, nbm["gate"].cy)], 0.3)

    # fill the implants between neighbours, whose own boxes are closer than 0.38 um
    canvas.rect("psdm", q_devices[0]["diff"].x0 - 0.125, ROW_B - 0.125, last["diff"].x1 + 0.125, ROW_B + 4.125)
    canvas.rect("psdm", moffp["diff"].x0 - 0.125, ROW_C - 0.125, en_x + 0.025, ROW_C + 3.485)
    canvas.rect("nsdm", moffn["diff"].x0 - 0.125, nbm["diff"].y0 - 0.125, en_x + 0.025, ROW_D + 0.125)
    canvas.rect("psdm", xmrb["diff"].x0 - 0.125, ROW_A2 - 0.125, xmrc["diff"].x1 + 0.125, ROW_A2 + 2.125)

    # label the supplies
    canvas.label("met1", "VDDA", 6.0, N_UPPER.y1 - 0.145)
    canvas.label("met1", "VSSA", 6.0, P_RING.y0 + 0.145)
    return canvas
