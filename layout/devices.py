"""SKY130 devices and wiring drawn from layers"""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5), "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
    "met4.pin": (71, 16),
}

# Cut sizes, spacings and enclosures of the contact and via layers, in um
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIAS = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
# enclosure of the via below and above each metal, the larger of the two one-direction values
ENCLOSE = {
    ("li", "mcon"): 0.0, ("met1", "mcon"): 0.06, ("met1", "via1"): 0.085, ("met2", "via1"): 0.085,
    ("met2", "via2"): 0.085, ("met3", "via2"): 0.065, ("met3", "via3"): 0.09, ("met4", "via3"): 0.065,
}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def cx(self):
        return 0.5 * (self.x0 + self.x1)

    @property
    def cy(self):
        return 0.5 * (self.y0 + self.y1)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


def bound(boxes):
    boxes = list(boxes)
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


class Canvas:
    """One cell of a layout and the shapes drawn into it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = Box(x0, y0, x1, y1)
        self.cell.shapes(self.index[layer]).insert(
            db.Box(round(box.x0 * 1000), round(box.y0 * 1000), round(box.x1 * 1000), round(box.y1 * 1000)))
        return box

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, layer, text, x, y):
        """A port label on the drawing layer and on its pin layer."""
        self.rect(f"{layer}.pin", x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        for purpose in (f"{layer}.label", f"{layer}.pin"):
            self.cell.shapes(self.index[purpose]).insert(
                db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    # --- contacts and vias ---------------------------------------------------

    def cuts(self, cut, box, margin):
        """An array of cuts filling box less margin, at least one, centred."""
        size, space = CUTS[cut]
        pitch = size + space
        width = box.x1 - box.x0 - 2 * margin
        height = box.y1 - box.y0 - 2 * margin
        columns = max(1, int((width - size) / pitch + 1e-6) + 1)
        rows = max(1, int((height - size) / pitch + 1e-6) + 1)
        # snap the array's corner, not each edge, so that every cut keeps its size
        x = snap(box.cx - 0.5 * ((columns - 1) * pitch + size))
        y = snap(box.cy - 0.5 * ((rows - 1) * pitch + size))
        for column in range(columns):
            for row in range(rows):
                self.rect(cut, x + column * pitch, y + row * pitch,
                          x + column * pitch + size, y + row * pitch + size)
        return columns * rows

    def via(self, lower, upper, box):
        """Vias from metal lower up to metal upper over box, each metal grown to enclose them."""
        start, stop = STACK.index(lower), STACK.index(upper)
        if not start < stop:
            raise ValueError(f"no via from {lower} up to {upper}")
        for level in range(start, stop):
            below, above = STACK[level], STACK[level + 1]
            cut = VIAS[below]
            size = CUTS[cut][0]
            inner = box.grown(-max(ENCLOSE[(below, cut)], ENCLOSE[(above, cut)]))
            if inner.x1 - inner.x0 < size or inner.y1 - inner.y0 < size:
                inner = Box(box.cx - size / 2, box.cy - size / 2, box.cx + size / 2, box.cy + size / 2)
            count = self.cuts(cut, inner, 0)
            for metal in (below, above):
                grow = ENCLOSE[(metal, cut)]
                self.box(metal, bound([box, inner.grown(grow)]))
            if count == 0:
                raise ValueError("no cut fits")
        return box

    def wire(self, layer, points, width=None):
        """A path of rectangles through points on one metal, square ended."""
        width = WIDTH[layer] if width is None else width
        half = width / 2
        boxes = []
        for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire segment {xa},{ya} to {xb},{yb} is not straight")
            boxes.append(self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                                   max(xa, xb) + half, max(ya, yb) + half))
        return boxes

    # --- devices -------------------------------------------------------------

    def mos(self, x, y, kind, w, l, fingers=1, vt="", gate="top"):
        """A MOSFET with vertical gates, diffusion starting at (x, y).

        Regions of source and drain alternate from the left, source first, so
        an even finger count puts sources at both ends. Each region gets a
        column of contacts to a met1 strip the height of the diffusion; the
        gates join in a poly bar with a met1 pad above (or below) it.
        Returns a dict: "sd" is the list of met1 strips left to right,
        "gate" the met1 pad, "outline" the implant box.
        """
        if w < 0.42:
            raise ValueError(f"width {w} um under 0.42 um")
        end = 0.29
        inner = 0.45
        sd = []
        diff_x1 = x + 2 * end + fingers * l + (fingers - 1) * inner
        diff = self.rect("diff", x, y, diff_x1, y + w)

        # gates, each 0.13 past the diffusion on the far side
        gates = []
        for finger in range(fingers):
            left = x + end + finger * (l + inner)
            gates.append((left, left + l))
        # the bar keeps 0.17 of li between its contact and the source and drain strips
        bar_gap, bar_height = 0.22, 0.35
        if gate == "top":
            bar = Box(gates[0][0], y + w + bar_gap, gates[-1][1], y + w + bar_gap + bar_height)
            for left, right in gates:
                self.rect("poly", left, y - 0.13, right, bar.y0)
        else:
            bar = Box(gates[0][0], y - bar_gap - bar_height, gates[-1][1], y - bar_gap)
            for left, right in gates:
                self.rect("poly", left, bar.y1, right, y + w + 0.13)
        if bar.x1 - bar.x0 < 0.33:
            bar = Box(bar.cx - 0.165, bar.y0, bar.cx + 0.165, bar.y1)
        self.box("poly", bar)
        self.cuts("licon", bar, 0.08)
        self.box("npc", bar.grown(0.1))
        self.box("li", bar)
        self.cuts("mcon", bar, 0.06)
        gate_pad = self.box("met1", bar)

        # source and drain contacts, one column each
        edges = [x] + [g for pair in gates for g in pair] + [diff_x1]
        for region in range(fingers + 1):
            left, right = edges[2 * region], edges[2 * region + 1]
            centre = 0.5 * (left + right)
            column = Box(centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06)
            self.cuts("licon", column, 0)
            self.box("li", column.grown(0, 0.08))
            self.cuts("mcon", column, 0)
            sd.append(self.box("met1", Box(centre - 0.115, y, centre + 0.115, y + w)))

        # implants and thresholds
        outline = diff.grown(0.125)
        if kind == "n":
            self.box("nsdm", outline)
        elif kind == "p":
            self.box("psdm", outline)
        else:
            raise ValueError(f"kind {kind} is neither n nor p")
        if vt:
            gate_area = Box(gates[0][0], y, gates[-1][1], y + w).grown(0.18)
            gate_area = bound([gate_area, Box(gate_area.cx - 0.19, gate_area.cy - 0.19,
                                              gate_area.cx + 0.19, gate_area.cy + 0.19)])
            self.box({"lvt": "lvtn", "hvt": "hvtp"}[vt], gate_area)
        return {"sd": sd, "gate": gate_pad, "outline": bound([outline, bar.grown(0.1)]), "diff": diff}

    def resistors(self, x, y, length, count=1, pitch=0.83):
        """Vertical res_high_po strips 0.35 um wide, bodies from y to y + length.

        Each strip ends in 2.08 um contact heads, as the kit's 0.35 um cell
        has them. Returns a list of (bottom, top) met1 pads, left to right.
        """
        head = 2.08
        pads = []
        for strip in range(count):
            left = x + strip * pitch
            self.rect("poly", left, y - head, left + 0.35, y + length + head)
            self.rect("polyres", left, y, left + 0.35, y + length)
            self.rect("npc", left - 0.095, y - head - 0.095, left + 0.445, y + length + head + 0.095)
            ends = []
            for start, sign in ((y, -1), (y + length, 1)):
                far = start + sign * head
                self.rect("licon", left + 0.08, start, left + 0.27, start + sign * 2.0)
                self.rect("li", left, start - sign * 0.08, left + 0.35, far)
                self.cuts("mcon", Box(left, start + sign * 0.01, left + 0.35, start + sign * 1.99), 0)
                ends.append(self.rect("met1", left + 0.05, start - sign * 0.055, left + 0.3, start + sign * 2.05))
            pads.append(tuple(ends))
        right = x + (count - 1) * pitch + 0.35
        self.rect("psdm", x - 0.11, y - head - 0.11, right + 0.11, y + length + head + 0.11)
        self.rect("rpm", x - 0.46, y - head - 0.2, right + 0.46, y + length + head + 0.2)
        return pads

    def mim(self, x, y, w, l):
        """A cap_mim_m3_1 of w by l um: capm from (x, y), met3 bottom plate, met4 top plate.

        Returns the met3 bottom plate and the met4 top plate.
        """
        capm = self.rect("capm", x, y, x + w, y + l)
        bottom = self.box("met3", capm.grown(0.2))
        self.cuts("via3", capm.grown(-0.4), 0)
        top = self.box("met4", capm.grown(-0.195))
        return bottom, top

    def tap_ring(self, box, kind, width=0.29):
        """A guard ring of substrate (kind "p") or well (kind "n") taps inside box, with li and met1 over it."""
        sides = [
            Box(box.x0, box.y0, box.x1, box.y0 + width), Box(box.x0, box.y1 - width, box.x1, box.y1),
            Box(box.x0, box.y0, box.x0 + width, box.y1), Box(box.x1 - width, box.y0, box.x1, box.y1),
        ]
        for number, side in enumerate(sides):
            self.box("tap", side)
            self.box("li", side)
            self.box("met1", side)
            # keep the side strips' cuts clear of the corners that the top and bottom strips fill,
            # and the end cuts 0.12 inside the tap along the strip
            if number < 2:
                inner = side.grown(-0.12, -0.06)
            else:
                inner = side.grown(-0.06, -width - 0.12)
            self.cuts("licon", inner, 0)
            self.cuts("mcon", inner, 0)
            self.box("psdm" if kind == "p" else "nsdm", side.grown(0.125))
        if kind == "n":
            self.box("nwell", box.grown(0.18))
        return sides
