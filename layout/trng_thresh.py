"""Threshold network layout"""

from devices import Canvas, Box

PITCH = 0.83
R1 = 13.27
R2 = 11.97
UNIT = 0.88
DROP = -2.45
MARGIN = 0.675
LEVELS = {"mid": 0.25, "vth": 0.7, "t0": 1.2, "t1": 1.7, "t2": 2.2, "t3": 2.7}
SWITCH_ROW = [
    ("xmts0", 3, 2, ["t0", "mid", "t0"]), ("xmts1", 3, 2, ["t0", "t1", "t0"]),
    ("xmts2", 3, 2, ["t2", "t1", "t2"]), ("xmts3", 3, 2, ["t2", "t3", "t2"]),
    ("xmdum2", 0.42, 1, ["mid"]), ("xmsw3", 0.84, 1, ["mid", "vth"]), ("xmdum1", 0.42, 1, ["vth"]),
]


def ring(canvas, box, kind):
    """Draw a guard ring and return its box."""
    canvas.tap_ring(box, kind)
    return box


def cut(canvas, lower, upper, x, y):
    """Stack vias from lower up to upper, centred on (x, y)."""
    canvas.via(lower, upper, Box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))


def draw(layout):
    canvas = Canvas(layout, "trng_thresh")

    # draw the resistor array
    # The strips run dummy, R1 f to a, trim units 9 to 1, R2 base and dummy, so that
    # every series join is head to head and vth leaves at the bottom right.
    pads = []
    for start, length, count in ((0, R1, 7), (7, UNIT, 9), (16, R2, 1), (17, R1, 1)):
        pads += canvas.resistors(start * PITCH, 0, length, count, PITCH)
    right = 17 * PITCH + 0.35
    # cover the gaps that the separate calls leave in psdm and rpm
    canvas.rect("psdm", -0.11, -2.19, right + 0.11, R1 + 2.19)
    canvas.rect("rpm", -0.46, -2.28, right + 0.46, R1 + 2.28)
    array_ring = ring(canvas, Box(-0.99, -3.07, right + 0.99, R1 + 3.07), "p")

    # join heads in series
    bottoms = [[0, 1], [2, 3], [4, 5], [6, 7, 8], [9, 10], [11, 12], [13, 14]]
    tops = [[1, 2], [3, 4], [5, 6], [7, 8, 9], [10, 11], [12, 13], [14, 15]]
    for end, groups in ((0, bottoms), (1, tops)):
        for group in groups:
            first, last = pads[group[0]][end], pads[group[-1]][end]
            y = first.y0 if end == 0 else first.y1 - 0.6
            canvas.rect("met1", first.x0, y, last.x1, y + 0.6)

    # tie dummy strips to the ring
    for strip, side in ((0, array_ring.x0 + 0.29), (17, array_ring.x1 - 0.29)):
        for pad in pads[strip]:
            y = pad.y0 if pad.cy < 0 else pad.y1 - 0.6
            canvas.rect("met1", min(side, pad.x0), y, max(side, pad.x1), y + 0.6)

    # bring t3 from the top of the R2 base down the gap beside it to unit 1
    gap = 15 * PITCH + 0.59
    top, bottom = pads[16][1], pads[15][0]
    canvas.rect("met1", gap - 0.07, top.y1 - 0.6, top.x1, top.y1)
    canvas.rect("met1", gap - 0.07, bottom.y0, gap + 0.07, top.y1)
    canvas.rect("met1", bottom.x0, bottom.y0, gap + 0.07, bottom.y0 + 0.6)

    # bring t0 down the gap between units 8 and 7
    columns = {"t0": 8 * PITCH + 0.59}
    canvas.rect("met1", columns["t0"] - 0.07, DROP - 0.16, columns["t0"] + 0.07, pads[9][1].y1)

    # drop the array nodes out of the ring, vth on met2 and the rest on met3
    for node, strip in (("mid", 7), ("t1", 10), ("t2", 12), ("t3", 15), ("vth", 16)):
        pad = pads[strip][0]
        canvas.rect("met1", pad.x0, DROP - 0.16, pad.x1, pad.y0 + 0.1)
        columns[node] = pad.cx
    for node, x in columns.items():
        cut(canvas, "met1", "met2" if node == "vth" else "met3", x, DROP)

    # place the switch row
    base = array_ring.y0 - MARGIN - 3
    nmos_ring = ring(canvas, Box(array_ring.x0, base - 3.11, array_ring.x1, array_ring.y0 + 0.29), "p")
    devices = {}
    x = 4.0
    for name, w, fingers, nets in SWITCH_ROW:
        devices[name] = canvas.mos(x, base, "n", w, 0.15, fingers, gate="bottom")
        x = devices[name]["diff"].x1 + 0.45
    diffs = [device["diff"] for device in devices.values()]
    canvas.rect("nsdm", diffs[0].x0 - 0.125, base - 0.125, diffs[-1].x1 + 0.125, base + 3.125)

    # connect the strips to their met2 tracks
    spans = {node: [x] for node, x in columns.items()}
    for name, w, fingers, nets in SWITCH_ROW:
        device = devices[name]
        if len(nets) == 1:
            # cover a dummy's two strips with one plate
            level = LEVELS[nets[0]]
            canvas.rect("met1", device["sd"][0].x0, base, device["sd"][1].x1, base + max(w, level + 0.16))
            cut(canvas, "met1", "met2", device["diff"].cx, base + level)
            spans[nets[0]].append(device["diff"].cx)
            continue
        for strip, node in zip(device["sd"], nets):
            cut(canvas, "met1", "met2", strip.cx, base + LEVELS[node])
            spans[node].append(strip.cx)

    # run the tracks and bring the array nodes down onto them
    for node, xs in spans.items():
        y = base + LEVELS[node]
        canvas.rect("met2", min(xs) - 0.07, y - 0.07, max(xs) + 0.07, y + 0.07)
        if node == "vth":
            canvas.rect("met2", columns[node] - 0.07, y, columns[node] + 0.07, DROP)
            continue
        # Land on a strip via of the same node where one is close, because two pads side by side leave a notch.
        land = min(xs[1:], key=lambda x: abs(x - columns[node]))
        land = land if abs(land - columns[node]) < 0.6 else columns[node]
        cut(canvas, "met2", "met3", land, y)
        canvas.rect("met3", land - 0.15, y, land + 0.15, DROP)
        canvas.rect("met3", min(land, columns[node]) - 0.17, DROP - 0.17,
                    max(land, columns[node]) + 0.17, DROP + 0.17)

    # run hystb to both dummy gates under the SW3 gate
    bar = base - 0.93
    gates = devices["xmdum2"]["gate"], devices["xmdum1"]["gate"]
    canvas.rect("met1", gates[0].x0, bar, gates[1].x1, bar + 0.2)
    for gate in gates:
        canvas.rect("met1", gate.x0, bar, gate.x1, gate.y1)

    # place the inverters, NMOS in the switch ring and PMOS in a ring of their own below
    low = base - 1.6
    source_x0 = nmos_ring.x1 + 0.8
    inverter_top = nmos_ring.y0 - 0.8
    high = inverter_top - 0.29 - 0.55 - 1.51
    inverters = [(devices[f"xmts{bit}"]["diff"].x0 + 0.1, devices[f"xmts{bit}"]["gate"], f"TRIM{bit}")
                 for bit in range(4)]
    inverters.append((devices["xmsw3"]["diff"].x0 - 0.1, None, "hyst"))
    pmos_ring = ring(canvas, Box(inverters[0][0] - MARGIN - 0.29, high - MARGIN - 0.29,
                                 source_x0 - 0.3, inverter_top), "n")
    for x, target, port in inverters:
        nmos = canvas.mos(x, low, "n", 0.42, 0.35, gate="bottom")
        pmos = canvas.mos(x, high, "p", 0.84, 0.35, vt="hvt", gate="top")

        # tie the sources to the rings
        # The NMOS source steps left to pass its own gate pad.
        canvas.rect("met1", x - 0.25, nmos_ring.y0 + 0.1, x + 0.14, low + 0.2)
        source = pmos["sd"][0]
        canvas.rect("met1", source.x0, pmos_ring.y0 + 0.1, source.x1, source.y0 + 0.1)

        # carry the output to the switch gate or the hystb bar
        drain = nmos["sd"][1]
        canvas.rect("met1", drain.x0, drain.y1 - 0.1, drain.x1, (target.y0 if target else bar) + 0.1)
        cut(canvas, "met1", "met2", x + 0.925, low + 0.21)
        cut(canvas, "met1", "met2", x + 0.925, high + 0.42)
        canvas.rect("met2", x + 0.855, high + 0.42, x + 0.995, low + 0.21)

        # join the two gates on met2, and for hyst the SW3 gate too
        column = nmos["gate"].cx
        ends = [pmos["gate"].cy, nmos["gate"].cy]
        cut(canvas, "met1", "met2", column, pmos["gate"].cy)
        cut(canvas, "met1", "met2", column, nmos["gate"].cy)
        if port == "hyst":
            ends.append(devices["xmsw3"]["gate"].cy)
            cut(canvas, "met1", "met2", column, ends[-1])
        canvas.rect("met2", column - 0.07, min(ends), column + 0.07, max(ends))
        canvas.label("met2", port, column, 0.5 * (nmos_ring.y0 + pmos_ring.y1))

    # place I_S3 as bias and cascode rows of four units, a shorted dummy unit at each end
    cascode_y = base + LEVELS["vth"] - 1.0
    bias_y = cascode_y - 2.6
    bias_x = source_x0 + 0.29 + MARGIN + 1.98
    cascode_x = bias_x + 1.0
    bias = [canvas.mos(x, bias_y, "p", 2, 1, fingers, gate="bottom")
            for x, fingers in ((bias_x - 1.98, 1), (bias_x, 4), (bias_x + 6.33, 1))]
    cascode = [canvas.mos(x, cascode_y, "p", 2, 0.5, fingers, gate="top")
               for x, fingers in ((cascode_x - 1.48, 1), (cascode_x, 4), (cascode_x + 4.33, 1))]
    source_ring = ring(canvas, Box(source_x0, bias_y - 1.51, bias[2]["diff"].x1 + 0.29 + MARGIN,
                                   cascode_y + 3.51), "n")
    canvas.rect("psdm", bias[0]["diff"].x0 - 0.125, bias_y - 0.125,
                bias[2]["diff"].x1 + 0.125, cascode_y + 2.125)

    # join the two n-tap rings and close the nsdm gap between them
    canvas.rect("met1", pmos_ring.x1 - 0.1, source_ring.y0 + 0.05, source_ring.x0 + 0.1, pmos_ring.y1 - 0.05)
    canvas.rect("nsdm", pmos_ring.x1, source_ring.y0 - 0.125, source_ring.x0, pmos_ring.y1 + 0.125)

    # short the dummy units to the ring
    for unit in (bias[0], bias[2], cascode[0], cascode[2]):
        first, last, gate = unit["sd"][0], unit["sd"][1], unit["gate"]
        canvas.rect("met1", first.x0, min(gate.y0, first.y0), last.x1, max(gate.y1, first.y1))
        side = source_ring.x0 + 0.29 if unit in (bias[0], cascode[0]) else source_ring.x1 - 0.29
        canvas.rect("met1", min(side, first.x0), first.cy - 0.5, max(side, last.x1), first.cy + 0.5)

    # join s3 between the rows
    s3_y = bias_y + 2.17
    strips = cascode[1]["sd"]
    canvas.rect("met1", strips[0].x0, s3_y, strips[4].x1, s3_y + 0.24)
    for strip in bias[1]["sd"][1::2]:
        canvas.rect("met1", strip.x0, strip.y1 - 0.1, strip.x1, s3_y + 0.24)
    for strip in strips[0::2]:
        canvas.rect("met1", strip.x0, s3_y, strip.x1, strip.y0 + 0.1)

    # tie the bias sources to VDDA
    y = bias_y + 1.0
    for x in [source_ring.x0 + 0.145, source_ring.x1 - 0.145] + [strip.cx for strip in bias[1]["sd"][0::2]]:
        cut(canvas, "met1", "met2", x, y)
    canvas.rect("met2", source_ring.x0 + 0.145, y - 0.07, source_ring.x1 - 0.145, y + 0.07)

    # run vth from SW3 to the cascode drains
    y = base + LEVELS["vth"]
    for strip in strips[1::2]:
        cut(canvas, "met1", "met2", strip.cx, y)
    canvas.rect("met2", devices["xmsw3"]["sd"][1].cx, y - 0.07, strips[3].cx, y + 0.07)

    # place C_th and bring its top plate down to vth
    bottom_plate, top_plate = canvas.mim(16.6, -2.9, 3.2, 3.2)
    column = nmos_ring.x1 + 0.4
    cut(canvas, "met2", "met4", column, y)
    canvas.rect("met3", column - 0.25, y - 0.25, column + 0.25, y + 0.25)
    canvas.rect("met4", column - 0.15, y, column + 0.15, -2.25)
    canvas.rect("met4", column - 0.15, -2.55, top_plate.x0 + 0.3, -2.25)

    # tie the bottom plate to the array ring
    side = array_ring.x1 - 0.145
    cut(canvas, "met1", "met3", side, -1.4)
    canvas.rect("met3", side - 0.15, -1.6, bottom_plate.x0 + 0.1, -1.2)

    # label the ports
    canvas.label("met1", "VSSA", nmos_ring.x0 + 0.145, base + 1.5)
    canvas.label("met1", "VDDA", source_ring.x1 - 0.145, cascode_y + 1.0)
    canvas.label("met1", "vbp", bias[1]["gate"].cx, bias[1]["gate"].cy)
    canvas.label("met1", "vbpc", cascode[1]["gate"].cx, cascode[1]["gate"].cy)
    canvas.label("met2", "vth", nmos_ring.x1 + 0.15, y)
    return canvas
