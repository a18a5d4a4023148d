# =============================================================================
# draw.py                  Drawing primitives that the block scripts share
# =============================================================================
# A block is drawn as columns of device rows whose terminals run on m1 to one
# vertical m2 track a net (the track bus), with m2 rows for the far ends of
# resistor strips, MIM tiles on m3 and m4, and tap bars on li and m1. Each
# block's script places the devices and picks the matching; this module only
# draws what it is told where it is told.
import klayout.db as db

LAYERS = {
    "nwell":    (64, 20), "diff":     (65, 20), "tap":      (65, 44),
    "nsdm":     (93, 44), "psdm":     (94, 20), "poly":     (66, 20),
    "poly_res": (66, 13), "rpm":      (86, 20), "npc":      (95, 20),
    "licon":    (66, 44), "li":       (67, 20), "mcon":     (67, 44),
    "m1":       (68, 20), "via":      (68, 44), "m2":       (69, 20),
    "via2":     (69, 44), "m3":       (70, 20), "via3":     (70, 44),
    "m4":       (71, 20), "capm":     (89, 44),
    "m1_text":  (68, 5),  "m1_pin":   (68, 16), "m2_text":  (69, 5),
    "m2_pin":   (69, 16), "m3_text":  (70, 5),  "m3_pin":   (70, 16),
}

# Dummy fingers tie every terminal to the body's rail
DUMMY = {"n": ("vss", "vss", "vss"), "p": ("vdd", "vdd", "vdd")}


class Sheet:
    """One top cell with its track bus"""

    def __init__(self, name, tracks, track_x0, track_step=0.8):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.track_x = {net: track_x0 + track_step * k for k, net in enumerate(tracks)}
        self.track_span = {}
        self.row_y, self.row_span = {}, {}

    # -------------------------------------------------------------------------
    # Shapes and vias
    # -------------------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def squares(self, layer, x1, x2, y1, size, pitch):
        """A row of square cuts centred between x1 and x2"""
        count = int((x2 - x1 - size) / pitch + 1e-6) + 1
        start = x1 + (x2 - x1 - size - pitch * (count - 1)) / 2
        for k in range(count):
            self.box(layer, start + k * pitch, y1, start + k * pitch + size, y1 + size)

    def via(self, x, y):
        """m1 to m2"""
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        """m2 to m3"""
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        """m3 to m4"""
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # -------------------------------------------------------------------------
    # Track bus
    # -------------------------------------------------------------------------
    def strip(self, net, x, y1, y2):
        """Horizontal m1 from x to the net's vertical m2 track"""
        self.box("m1", x, y1, self.track_x[net] + 0.16, y2)
        self.via(self.track_x[net], (y1 + y2) / 2)
        self.track_span.setdefault(net, []).append((y1 + y2) / 2)

    def stub(self, net, x, y):
        """Vertical m1 from y to the net's horizontal m2 row (a row named
        rail_... is an m1 rail itself and takes no via)"""
        self.box("m1", x - 0.125, y, x + 0.125, self.row_y[net])
        if not net.startswith("rail"):
            self.via(x, self.row_y[net])
        self.row_span.setdefault(net, []).append(x)

    def join(self, net, x):
        """Ties a row to its track where the row crosses it (both on m2)"""
        self.track_span.setdefault(net, []).append(self.row_y[net])
        self.row_span.setdefault(net, []).append(x)

    def wires(self):
        """The m2 of every track and row, from its first to its last via"""
        for net, ys in self.track_span.items():
            x = self.track_x[net]
            self.box("m2", x - 0.2, min(ys) - 0.16, x + 0.2, max(ys) + 0.16)
        for net, xs in self.row_span.items():
            if not net.startswith("rail"):
                y = self.row_y[net]
                self.box("m2", min(xs) - 0.16, y - 0.2, max(xs) + 0.16, y + 0.2)

    # -------------------------------------------------------------------------
    # Transistors
    # -------------------------------------------------------------------------
    def finger(self, right, y, w, l, nets, flip):
        """One finger, gate along x, diffusion ending at x = right; returns
        the top of its diffusion. Short gates get longer source and drain so
        that the gate's m1 clears theirs, and a pad for the gate contact."""
        source, gate, drain = nets
        lower, upper = (drain, source) if flip else (source, drain)
        sd = max(0.29, 0.61 - l / 2)
        x0, x1 = right - w, right
        gate_y = y + sd
        centre = gate_y + l / 2
        self.box("diff", x0, y, x1, gate_y + l + sd)
        self.box("poly", x0 - 0.13, gate_y, x1 + 0.6, gate_y + l)
        if l < 0.37:
            self.box("poly", x1 + 0.27, centre - 0.185, x1 + 0.6, centre + 0.185)

        for net, bottom in ((lower, y), (upper, gate_y + l + sd - 0.29)):
            self.squares("licon", x0 + 0.1, x1 - 0.1, bottom + 0.06, 0.17, 0.34)
            self.box("li", x0 + 0.02, bottom + 0.06, x1 - 0.02, bottom + 0.23)
            self.squares("mcon", x0 + 0.1, x1 - 0.1, bottom + 0.06, 0.17, 0.36)
            self.strip(net, x0 + 0.04, bottom + 0.03, bottom + 0.26)

        # gate contact beyond the diffusion
        self.box("licon", x1 + 0.35, centre - 0.085, x1 + 0.52, centre + 0.085)
        self.box("npc", x1 + 0.25, centre - 0.185, x1 + 0.62, centre + 0.185)
        self.box("li", x1 + 0.27, centre - 0.15, x1 + 0.6, centre + 0.15)
        self.box("mcon", x1 + 0.35, centre - 0.085, x1 + 0.52, centre + 0.085)
        self.strip(gate, x1 + 0.29, centre - 0.15, centre + 0.15)
        return gate_y + l + sd

    def array(self, right, y, w, l, pattern, devices, kind="n", gap=0.5, ends=True):
        """A row of fingers with a dummy at each end (unless ends is false),
        mirrored finger by finger; each letter of pattern is one finger of
        that device, and D is a dummy. Returns the y above the row."""
        start = y
        for k, name in enumerate("D" + pattern + "D" if ends else pattern):
            nets = devices.get(name, DUMMY[kind])
            y = self.finger(right, y, w, l, nets, flip=k % 2 == 0) + gap
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, right - w - 0.25, start - 0.25, right + 0.13, y - gap + 0.25)
        return y

    def tapped_row(self, right, y, l, fingers, kind, taps, tap_left):
        """A row of fingers (width, nets) right-aligned at right, mirrored finger
        by finger, with a tap bar from tap_left to right in every gap listed in
        taps (0 is below the first finger), abutting a vertical bar at tap_left.
        The implant is drawn per finger so that the bars can take the other one.
        Returns the y above the row."""
        implant = "nsdm" if kind == "n" else "psdm"
        tap_kind = "p" if kind == "n" else "n"
        for k in range(len(fingers) + 1):
            if k in taps:
                self.tap(tap_left + 0.5, y, right, y + 0.5, kind=tap_kind)
                y += 0.9
            if k == len(fingers):
                break
            w, nets = fingers[k]
            top = self.finger(right, y, w, l, nets, flip=k % 2 == 0)
            self.box(implant, right - w - 0.25, y - 0.25, right + 0.13, top + 0.25)
            y = top + (0.4 if k + 1 in taps else 0.5)
        return y

    # -------------------------------------------------------------------------
    # Wells and taps
    # -------------------------------------------------------------------------
    def tap(self, x1, y1, x2, y2, kind="p"):
        """A tap bar on li and m1: p (substrate, psdm) or n (n-well, nsdm)"""
        self.box("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li", x1, y1, x2, y2)
        self.box("m1", x1, y1, x2, y2)
        if y2 - y1 <= x2 - x1:
            y = (y1 + y2) / 2 - 0.085
            self.squares("licon", x1 + 0.1, x2 - 0.1, y, 0.17, 0.34)
            self.squares("mcon", x1 + 0.1, x2 - 0.1, y, 0.17, 0.36)
        else:
            x = (x1 + x2) / 2 - 0.085
            for k in range(int((y2 - y1 - 1.0) / 0.5)):
                self.box("licon", x, y1 + 0.6 + 0.5 * k, x + 0.17, y1 + 0.77 + 0.5 * k)
                self.box("mcon", x, y1 + 0.6 + 0.5 * k, x + 0.17, y1 + 0.77 + 0.5 * k)

    def ring(self, left, bottom, right, top, bars=()):
        """A substrate tap ring on vss through the centres of its sides, with
        vertical bars at the x of bars"""
        sides = [(left - 0.25, bottom - 0.25, right + 0.25, bottom + 0.25),
                 (left - 0.25, top - 0.25, right + 0.25, top + 0.25)]
        sides += [(x - 0.25, bottom, x + 0.25, top) for x in (left, *bars, right)]
        for x1, y1, x2, y2 in sides:
            self.tap(x1, y1, x2, y2)

    def well(self, x1, y1, x2, y2, net="vdd"):
        """An n-well over x1..x2, y1..y2 (the devices' diffusion), with a tap
        bar on three sides that leaves the right side open for the strips;
        the lower bar runs on to the net's track"""
        self.box("nwell", x1 - 1.2, y1 - 1.9, x2 + 0.8, y2 + 1.9)
        self.tap(x1 - 1.0, y1 - 1.0, x1 - 0.5, y2 + 1.0, kind="n")
        for y in (y1 - 1.0, y2 + 0.5):
            self.tap(x1 - 1.0, y, x2 + 0.5, y + 0.5, kind="n")
        self.box("m1", x2 + 0.5, y1 - 1.0, self.track_x[net] + 0.16, y1 - 0.5)
        self.via(self.track_x[net], y1 - 0.75)
        self.track_span.setdefault(net, []).append(y1 - 0.75)

    # -------------------------------------------------------------------------
    # Passives
    # -------------------------------------------------------------------------
    def resistor(self, x, body, top_net, bottom_net, w=0.35, y=0.0):
        """One vertical res_high_po strip of width w from y to y + body, with
        a row of 0.19 um by 2 um slot contacts at 0.71 um pitch at both ends,
        as the kit's PCell draws them, and an m1 stub to each end's row. The
        marker is drawn exactly at the schematic's l, which Magic extracts."""
        h = w / 2
        slots = int((w - 0.16 - 0.19) / 0.71) + 1
        first = x - (0.19 + 0.71 * (slots - 1)) / 2
        self.box("poly", x - h, y - 2.1, x + h, y + body + 2.1)
        self.box("poly_res", x - h, y, x + h, y + body)
        for net, edge, sign in ((top_net, y + body, 1), (bottom_net, y, -1)):
            for slot in range(slots):
                left = first + 0.71 * slot
                self.box("licon", left, edge + sign * 0.02, left + 0.19, edge + sign * 2.02)
                for k in range(6):
                    near = edge + sign * (0.035 + 0.36 * k)
                    self.box("mcon", left + 0.01, near, left + 0.18, near + sign * 0.17)
            self.box("li", x - h, edge - sign * 0.06, x + h, edge + sign * 2.1)
            self.box("m1", x - h + 0.05, edge - sign * 0.035, x + h - 0.05, edge + sign * 2.07)
            self.stub(net, x, edge + sign * 2.0)

    def resistor_implants(self, x1, x2, y, body):
        """The implant and marker boxes over a set of strips from x1 to x2"""
        self.box("rpm", x1 - 0.64, y - 2.3, x2 + 0.64, y + body + 2.3)
        self.box("psdm", x1 - 0.3, y - 2.22, x2 + 0.3, y + body + 2.22)
        self.box("npc", x1 - 0.3, y - 2.2, x2 + 0.3, y + body + 2.2)

    def mim(self, x, y, w, l):
        """One cap_mim_m3_1 tile of w by l um at (x, y): capm on an m3 bottom
        plate, with a row of via3 near each of its ends under a 1 um m4 ring
        round its edge. The caller wires the ring and the m3 on.

        Magic counts m4 over the tile as m4-to-m3 area capacitance although
        capm lies between the two, so a whole m4 plate would add 0.084 fF/um2
        to the extracted 2 fF/um2."""
        self.box("capm", x, y, x + w, y + l)
        self.box("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        for x1, y1, x2, y2 in ((x, y, x + w, y + 1.0), (x, y + l - 1.0, x + w, y + l),
                               (x, y, x + 1.0, y + l), (x + w - 1.0, y, x + w, y + l)):
            self.box("m4", x1, y1, x2, y2)
        for row in (0.4, l - 0.6):
            self.squares("via3", x + 0.4, x + w - 0.4, y + row, 0.2, 0.8)

    # -------------------------------------------------------------------------
    # Mirrored columns
    # -------------------------------------------------------------------------
    def paste_mirrored(self, source, axis):
        """Copies every shape of the sheet source, mirrored about x = axis, and
        takes over its track vias as tracks of the same name with suffix _p"""
        trans = db.Trans(db.Trans.M90, round(2 * axis / self.layout.dbu), 0)
        for key, index in source.index.items():
            self.top.shapes(self.index[key]).insert(source.top.shapes(index), trans)
        for net, ys in source.track_span.items():
            self.track_span.setdefault(net + "_p", []).extend(ys)

    # -------------------------------------------------------------------------
    # Labels and output
    # -------------------------------------------------------------------------
    def label(self, net, layer, x, y):
        """A port label on metal: layer m1, m2 or m3"""
        self.box(layer + "_pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.top.shapes(self.index[layer + "_text"]).insert(db.DText(net, x, y))

    def write(self, path):
        self.layout.write(path)


def pack(spans, gap=0.9):
    """Levels for horizontal lines [(low, high, net)]: each line takes the
    lowest level whose last line ends more than gap before it starts.
    Returns ({net: level}, number of levels)."""
    ends, levels = [], {}
    for low, high, net in sorted(spans):
        for k, end in enumerate(ends):
            if end < low - gap:
                ends[k], levels[net] = high, k
                break
        else:
            levels[net] = len(ends)
            ends.append(high)
    return levels, len(ends)


class Band:
    """Horizontal m3 lines, one a net, below a block's device columns, which
    tie the columns' m2 tracks of the same net together"""

    def __init__(self, sheet, nets, y0, step):
        self.sheet = sheet
        self.y = {net: y0 + step * k for k, net in enumerate(nets)}
        self.x = {net: [] for net in nets}
        self.top = max(self.y.values())

    def drop(self, net, x):
        """Via2 from an m2 line at x onto the net's line"""
        self.sheet.via2(x, self.y[net])
        self.x[net].append(x)

    def wire(self, columns, top_y):
        """Each column's track bus, given as (track_x, track_span): tracks
        down to their band lines, vss up to the ring at top_y, then its
        rows and tracks"""
        sheet = self.sheet
        for track_x, track_span in columns:
            for net in track_span:
                if net in self.y:
                    track_span[net].append(self.y[net])
                    self.drop(net, track_x[net])
            if "vss" in track_span:
                track_span["vss"].append(top_y)
                sheet.via(track_x["vss"], top_y)
            sheet.track_x, sheet.track_span = track_x, track_span
            sheet.wires()

    def lines(self):
        for net, xs in self.x.items():
            y = self.y[net]
            self.sheet.box("m3", min(xs) - 0.25, y - 0.2, max(xs) + 0.25, y + 0.2)
