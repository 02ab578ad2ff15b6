"""Charge pump layout"""

from devices import Canvas, Box

PITCH = 3.0
GAP = 0.6
TRACK = 0.55

# switch row, left to right: name, w, l, vt
SWITCHES = [
    ("enn", 0.42, 0.5, ""), ("dirn", 0.42, 0.35, ""), ("dd1", 2, 1, "lvt"), ("du1", 1, 0.15, ""),
    ("sw1", 1, 0.15, ""), ("sw2", 1, 0.15, ""), ("du2", 1, 0.15, ""), ("rst", 1, 0.15, ""),
]
# met2 tracks over the switch row, bottom up, with the source or drain strips on each
STRIPS = {
    "ramp": [("sw1", 1), ("sw2", 0), ("rst", 1)], "up": [("du1", 1), ("sw1", 0)],
    "down": [("sw2", 1), ("du2", 0)], "dumpn": [("dd1", 1), ("du1", 0)], "dumpp": [("du2", 1)],
    "enb": [("enn", 1)], "dirb": [("dirn", 1)],
}
# met2 tracks under the switch row, bottom up, with the gates on each
GATES = {"EN": ["enn"], "enb": ["rst"], "dir": ["dirn", "du1", "sw2"], "dirb": ["sw1", "du2"]}


def drop(canvas, strip, y):
    """Carry a met1 strip or pad to y and via up to met2 there."""
    x = strip.cx
    canvas.rect("met1", x - 0.115, min(strip.cy, y - 0.16), x + 0.115, max(strip.cy, y + 0.16))
    canvas.via("met1", "met2", Box(x - 0.115, y - 0.16, x + 0.115, y + 0.16))
    return x


def riser(canvas, x, ys):
    """A met3 riser at x joining the met2 tracks at ys."""
    for y in ys:
        canvas.via("met2", "met3", Box(x - 0.185, y - 0.185, x + 0.185, y + 0.185))
    canvas.rect("met3", x - 0.15, min(ys), x + 0.15, max(ys))


def implant(canvas, layer, devices):
    """One implant box over a row, closing the gaps between the devices' own."""
    boxes = [device["diff"].grown(0.125) for device in devices]
    canvas.rect(layer, min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def stack(canvas, kind, y_base, y_cascode, base_l, cascode_l):
    """Six units and their cascodes in two rows, the outer two shorted as dummies."""
    below = y_base < y_cascode
    # each cascode sits to the right of its unit so that its source strip lands on the unit's drain strip
    shift = base_l + 0.29
    bases, cascodes, links = [], [], []
    for unit in range(6):
        x = 0.9 + unit * PITCH
        base = canvas.mos(x, y_base, kind, 2, base_l, gate="bottom" if below else "top")
        cascode = canvas.mos(x + shift, y_cascode, kind, 2, cascode_l, gate="top" if below else "bottom")
        drain, source = base["sd"][1], cascode["sd"][0]
        links.append(canvas.rect("met1", drain.x0, min(drain.y0, source.y0), drain.x1, max(drain.y1, source.y1)))
        bases.append(base)
        cascodes.append(cascode)
    implant(canvas, {"n": "nsdm", "p": "psdm"}[kind], bases + cascodes)

    # short the dummies under met1 plates
    plates = []
    for device in (bases[0], cascodes[0], bases[5], cascodes[5]):
        strips = device["sd"] + [device["gate"]]
        plates.append(canvas.rect("met1", strips[0].x0, min(s.y0 for s in strips),
                                  strips[1].x1, max(s.y1 for s in strips)))

    # join the unit gates
    lines = []
    for row in (bases, cascodes):
        first, last = row[1]["gate"], row[4]["gate"]
        lines.append(canvas.rect("met1", first.x0, first.y0, last.x1, last.y1))
    return bases, cascodes, links, plates, lines


def draw(layout):
    canvas = Canvas(layout, "trng_pump")
    tracks = {}

    def connect(strip, y):
        tracks.setdefault(round(y, 3), []).append(drop(canvas, strip, y))

    def tie_dummies(left, right, y_base, y_cascode, plates):
        """Join the end dummies' plates to the ring sides and the ring to the rail track."""
        canvas.rect("met1", left.x0, y_base, plates[0].x0, y_base + 2)
        canvas.rect("met1", plates[3].x1, y_cascode, right.x1, y_cascode + 2)
        for side in (left, right):
            connect(side, y_base + 1)

    def rise(x, ys):
        riser(canvas, x, ys)
        for y in ys:
            tracks.setdefault(round(y, 3), []).append(x)

    # size both rings to the NMOS cascode row, the widest
    right = 0.9 + 5 * PITCH + 2.29 + 1.58 + GAP + 0.29
    nbottom, ntop, nleft, nright = canvas.tap_ring(Box(0, 0, right, 15.0), "p")
    pbottom, ptop, pleft, pright = canvas.tap_ring(Box(0, 16.0, right, 28.76), "n")

    # draw I_S2, units below and cascodes above
    y_a, y_b = 1.5, 4.1
    bases, cascodes, links, plates, lines = stack(canvas, "n", y_a, y_b, 2, 1)
    tie_dummies(nleft, nright, y_a, y_b, plates)
    for unit in range(1, 5):
        connect(bases[unit]["sd"][0], y_a + 1)
        connect(cascodes[unit]["sd"][1], y_b + 1)
    canvas.label("met1", "vbn", lines[0].cx, lines[0].cy)
    canvas.label("met1", "vbnc", lines[1].cx, lines[1].cy)

    # draw I_S1, cascodes below and units above
    y_p1, y_p2 = 22.7, 25.3
    bases, cascodes, links, plates, lines = stack(canvas, "p", y_p2, y_p1, 1, 0.5)
    tie_dummies(pleft, pright, y_p2, y_p1, plates)
    for unit in range(1, 5):
        connect(bases[unit]["sd"][0], y_p2 + 1)
        connect(links[unit], y_p1 + 2.3)
        connect(cascodes[unit]["sd"][1], y_p1 + 1)
    canvas.label("met1", "vbp", lines[0].cx, lines[0].cy)
    canvas.label("met1", "vbpc", lines[1].cx, lines[1].cy)

    # place the switch row against the capacitor side
    y_c = 9.55
    x = nright.x0 - GAP - sum(0.58 + l for _, _, l, _ in SWITCHES) - GAP * (len(SWITCHES) - 1)
    switch = {}
    for name, w, l, vt in SWITCHES:
        switch[name] = canvas.mos(x, y_c, "n", w, l, vt=vt, gate="bottom")
        x += 0.58 + l + GAP
    implant(canvas, "nsdm", switch.values())

    # tie the switch row sources to the ring
    for name in ("enn", "dirn", "dd1", "rst"):
        strip = switch[name]["sd"][0]
        canvas.rect("met1", strip.x0, strip.y0, strip.x1, ntop.y0 + 0.1)

    # wire the dump diode
    gate, drain = switch["dd1"]["gate"], switch["dd1"]["sd"][1]
    canvas.rect("met1", gate.x1 - 0.2, gate.y0, drain.x1, drain.y0 + 0.3)

    # route the switch row
    upper = {net: y_c + 1.35 + number * TRACK for number, net in enumerate(STRIPS)}
    lower = {net: 7.0 + number * TRACK for number, net in enumerate(GATES)}
    for net, strips in STRIPS.items():
        for name, index in strips:
            connect(switch[name]["sd"][index], upper[net])
    for net, names in GATES.items():
        for name in names:
            connect(switch[name]["gate"], lower[net])

    # place the PMOS inverters and dump diode under I_S1
    y_p0 = 18.35
    x_up = switch["du1"]["sd"][1].cx + 0.445
    x_down = switch["sw2"]["sd"][1].cx + 0.445
    x_dump = switch["du2"]["sd"][1].cx + 0.445
    inverters = {
        "enp": canvas.mos(1.0, y_p0, "p", 0.42, 0.5, gate="top"),
        "dirp": canvas.mos(2.9, y_p0, "p", 0.84, 0.35, vt="hvt", gate="top"),
        "dd2": canvas.mos(x_dump - 1.6, y_p0, "p", 2, 0.5, gate="top"),
    }
    for device in inverters.values():
        strip = device["sd"][0]
        canvas.rect("met1", strip.x0, pbottom.y1 - 0.1, strip.x1, strip.y1)
    gate, drain = inverters["dd2"]["gate"], inverters["dd2"]["sd"][1]
    canvas.rect("met1", gate.x1 - 0.2, drain.y1 - 0.3, drain.x1, gate.y1)
    below = {"enb": 16.75, "dirb": 17.3, "dumpp": 17.85}
    above = {"EN": 21.25, "dir": 21.8}
    connect(inverters["enp"]["sd"][1], below["enb"])
    connect(inverters["dirp"]["sd"][1], below["dirb"])
    connect(inverters["dd2"]["sd"][1], below["dumpp"])
    connect(inverters["enp"]["gate"], above["EN"])
    connect(inverters["dirp"]["gate"], above["dir"])

    # run the risers between the rings
    rise(4.5, [above["EN"], lower["EN"]])
    rise(5.3, [above["dir"], lower["dir"]])
    rise(6.1, [below["enb"], upper["enb"], lower["enb"]])
    rise(6.9, [below["dirb"], upper["dirb"], lower["dirb"]])
    rise(x_up, [y_p1 + 1, upper["up"]])
    rise(x_down, [y_b + 1, upper["down"]])
    rise(x_dump, [below["dumpp"], upper["dumpp"]])
    canvas.label("met2", "EN", 4.5, lower["EN"])
    canvas.label("met2", "dir", 5.3, lower["dir"])

    # place C1 beside the rings
    capm = Box(right + 1.6, 0.2, right + 33.2, 31.8)
    bottom, top = canvas.mim(capm.x0, capm.y0, 31.6, 31.6)
    canvas.label("met4", "ramp", top.cx, top.cy)

    # join the ramp track to the top plate
    x_ramp = nright.x0 - 0.25
    y = upper["ramp"]
    tracks[round(y, 3)].append(x_ramp)
    canvas.via("met2", "met4", Box(x_ramp - 0.25, y - 0.25, x_ramp + 0.25, y + 0.25))
    canvas.rect("met4", x_ramp - 0.25, y - 0.4, top.x0 + 1.0, y + 0.4)

    # join the bottom plate to the substrate ring
    tie = canvas.via("met1", "met3", Box(nright.cx - 0.185, 0.6, nright.cx + 0.185, 1.4))
    canvas.rect("met3", tie.x0, tie.y0, bottom.x0 + 0.5, tie.y1)

    # draw the met2 tracks
    for y, xs in tracks.items():
        canvas.rect("met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    canvas.label("met1", "VSSA", nbottom.cx, nbottom.cy)
    canvas.label("met1", "VDDA", ptop.cx, ptop.cy)
    return canvas
