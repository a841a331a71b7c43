import os
import sys

# DEVICE SIZES
# W and L in um, exactly as analog/epc_ring.spice, epc_cell.spice and epc_nand.spice draw
# them, because LVS allows 1%. Every device is one finger, so a column widens with W.
# The kit inverter is sg13g2_inv_1.
SIZES = {
    "cell.XMP": (1.2, 0.13),
    "cell.XMN": (0.8, 0.2),
    "cell.XMS": (1.8, 0.64),       # also the row-end dummies
    "nand.XMPA": (1.8, 0.13),
    "nand.XMPS": (0.4, 0.13),
    "nand.XMNA": (1.5, 0.13),
    "nand.XMNS": (1.5, 0.13),
    "inv_1.XP0": (1.12, 0.13),
    "inv_1.XN0": (0.74, 0.13),
    "XMBpa": (0.15, 0.13),
    "XMBps": (0.15, 0.13),
    "XMBna": (0.15, 0.13),
    "XMBns": (0.15, 0.13),
    "XMRp": (0.3, 0.13),
    "XMRn": (0.15, 0.13),
    "XMHpa": (0.3, 0.13),
    "XMHps": (0.3, 0.13),
    "XMHna": (0.15, 0.13),
    "XMHns": (0.15, 0.13),
    "XMF": (1.0, 0.2),
    "XMFP": (0.5, 0.13),
    "XMRy": (0.15, 0.13),           # run reset of y1 and y2
    "XMRs.odd": (0.15, 0.13),       # run reset of the odd nodes
    "XMDs": (0.15, 0.13),           # disarm pull-up of the even nodes
    "XMRs.even": (0.15, 0.13),      # hold pull-down of the even nodes
    "XMT1p": (0.15, 0.13),          # first tap inverter, both taps
    "XMT1n": (0.15, 0.13),
    "XMT2p": (0.3, 0.13),           # second tap inverter, both taps
    "XMT2n": (0.15, 0.13),
}

KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KLAYOUT_PATH, "python"), os.path.join(KLAYOUT_PATH, "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0))
VIA4, METAL5 = (66, 0), (67, 0)
NWELL, PSD = (31, 0), (14, 0)
PIN = {METAL1: (8, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL3: (30, 25)}
VIA_BELOW = {METAL2: VIA1, METAL3: VIA2, METAL4: VIA3, METAL5: VIA4}
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5)

# The control lines take one layer each (run Metal3, hold Metal4, arm_i Metal5), so that no line
# of another control net runs beside them on their own layer.
LINE_LAYER = {"hold": METAL4, "arm_i": METAL5}
CONTROL_GAP = 400       # control gates to the ring's line ends

# RULES (nm)
M1_SPACE = 180
MX_SPACE = 210
MX_PITCH = 420      # Metal2 to Metal4 lines, 200 wide
WIRE = 200
VIA = 190
VIA_END = 145       # wire end beyond a via centre
MIN_LENGTH = 720    # a 200 nm wire of 0.144 um2
PAD = 145           # Metal1 half side around a via
CONT_PAD = 160      # Metal1 half side around a contact
POLY_PAD = 150      # poly half side around a contact
POLY_SPACE = 180
OVERHANG = 55       # widest Metal1 strip overhang beyond a narrow device
BAR_LEFT = 110      # input bar's left edge from the column edge
HEAD = 400          # gate head contact beyond the active edge
HEAD_POLY = 550     # gate head poly beyond the active edge
LINK = 200          # Metal1 link between stacked devices
JOG = 160           # Metal1 from a strap to the next bar, at minimum width for the least load

# VERTICAL PLAN (nm), top row, from the shared foot strap upwards
FOOT_HALF = 120
STARVING_LIFT = 150     # starving active above the strap, so the dummies stay clear of it
RAIL_GAP = 240
RAIL_N = 420
GAP = 700               # PMOS to NMOS active; two NWell rules
RAIL_P_GAP = 180
RAIL_P = 520


class Variant:
    """One PCell size, rotated so that the gate runs along x and the source and drain strips lie
    below and above it, measured with the active's lower left corner at the origin."""

    def __init__(self, layout, kind, width, length):
        self.kind = kind
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})

        def region(number):
            return db.Region(self.cell.begin_shapes_rec(layout.layer(*number))).transformed(db.Trans.R90)

        activ = region(ACTIV).bbox()
        self.rotation = db.Trans(-activ.left, -activ.bottom) * db.Trans.R90
        shift = db.Vector(-activ.left, -activ.bottom)
        self.activ = activ.moved(shift)
        self.strips = sorted((polygon.bbox().moved(shift) for polygon in region(METAL1).merged().each()),
                             key=lambda box: box.bottom)
        self.fingers = sorted((polygon.bbox().moved(shift) for polygon in region(GATPOLY).merged().each()),
                              key=lambda box: box.bottom)
        if len(self.strips) != 2 or len(self.fingers) != 1:
            raise RuntimeError(f"{kind} {width}/{length}: expected two strips and one finger")
        self.height = self.activ.height()
        self.overhang = max(self.activ.left - min(s.left for s in self.strips),
                            max(s.right for s in self.strips) - self.activ.right)
        if self.overhang > OVERHANG:
            raise RuntimeError(f"{kind} {width}/{length}: strips overhang by {self.overhang} nm")


class Placed:
    """A device placed in a canvas, in that canvas's own coordinates."""

    def __init__(self, variant, x, y):
        self.variant = variant
        self.left, self.bottom = x, y
        self.right, self.top = x + variant.activ.width(), y + variant.height
        self.strips = [box.moved(x, y) for box in variant.strips]
        self.finger = variant.fingers[0].moved(x, y)
        self.finger_y = self.finger.center().y


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("epc_ring")
        self.variants = {}

    def variant(self, kind, size):
        key = (kind, SIZES[size])
        if key not in self.variants:
            self.variants[key] = Variant(self.layout, kind, *SIZES[size])
        return self.variants[key]


class Canvas:
    """Draws into the top cell through a fixed transformation; the lower row is the upper one turned
    by 180 degrees about the block centre, with the mirror nets' names exchanged."""

    def __init__(self, drawing, frame=db.Trans(), names=None, dry=False):
        self.drawing, self.frame, self.names, self.dry = drawing, frame, names or {}, dry

    def box(self, number, x0, y0, x1, y1):
        if self.dry:
            return
        shape = self.frame * db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.drawing.top.shapes(self.drawing.layout.layer(*number)).insert(shape)

    def device(self, kind, size, x, y):
        variant = self.drawing.variant(kind, size)
        if self.dry:
            return Placed(variant, x, y)
        trans = self.frame * db.Trans(x, y) * variant.rotation
        self.drawing.top.insert(db.CellInstArray(variant.cell.cell_index(), trans))
        return Placed(variant, x, y)

    def label(self, number, net, x0, y0, x1, y1):
        net = self.names.get(net, net)
        if self.dry:
            return
        self.box(PIN[number], x0, y0, x1, y1)
        centre = self.frame * db.Point((x0 + x1) // 2, (y0 + y1) // 2)
        self.drawing.top.shapes(self.drawing.layout.layer(*TEXT[number])).insert(db.Text(net, db.Trans(centre)))

    # Wiring helpers
    def pad(self, x, y, half=PAD):
        self.box(METAL1, x - half, y - half, x + half, y + half)

    def via(self, number, x, y):
        self.box(number, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def vertical(self, number, x, y0, y1):
        low, high = sorted((y0, y1))
        low, high = low - VIA_END, high + VIA_END
        if high - low < MIN_LENGTH:
            grow = -(-(MIN_LENGTH - (high - low)) // 10) * 5
            low, high = low - grow, high + grow
        self.box(number, x - WIRE // 2, low, x + WIRE // 2, high)

    def horizontal(self, number, y, x0, x1):
        low, high = sorted((x0, x1))
        low, high = low - VIA_END, high + VIA_END
        if high - low < MIN_LENGTH:
            grow = -(-(MIN_LENGTH - (high - low)) // 10) * 5
            low, high = low - grow, high + grow
        self.box(number, low, y - WIRE // 2, high, y + WIRE // 2)

    def stack(self, x, y, upper, lower=METAL1):
        """Vias from `lower` at (x, y) up to `upper`, with landing pads between."""
        for number in METALS[METALS.index(lower) + 1:]:
            self.via(VIA_BELOW[number], x, y)
            if number == upper:
                return
            self.box(number, x - 190, y - 190, x + 190, y + 190)

    def riser(self, x, y0, y1, lower, upper):
        """A vertical `upper` wire from a via on `lower` at (x, y0) to one at (x, y1)."""
        self.via(VIA_BELOW[upper], x, y0)
        self.via(VIA_BELOW[upper], x, y1)
        self.vertical(upper, x, y0, y1)


# LEVELS
class Plan:
    """Heights of the top row; the lower row is its image below the foot strap. The devices of one
    level share the centre line of their gates."""

    def __init__(self, drawing, devices):
        def extents(kind, sizes):
            variants = [drawing.variant(kind, size) for size in sizes]
            below = max(v.fingers[0].center().y - v.activ.bottom for v in variants)
            above = max(v.activ.top - v.fingers[0].center().y for v in variants)
            return below, above

        below, above = extents("nmos", ["cell.XMS"])
        self.s0 = FOOT_HALF + STARVING_LIFT
        self.s_finger = self.s0 + below
        # A short starving device still leaves the crossing mid-net legs room above the vinp heads
        leg_room = max(MX_PITCH + VIA_END, MX_PITCH // 2 + MIN_LENGTH // 2 + 5) + WIRE // 2 + MX_SPACE - 130
        self.s1 = self.s_finger + max(above, leg_room)
        self.vss0 = self.s1 + RAIL_GAP
        self.vss1 = self.vss0 + RAIL_N
        below, above = extents("nmos", [size for level, size in devices if level == "n"])
        self.n0 = self.vss1 + RAIL_GAP
        self.n_finger = self.n0 + below
        self.n1 = self.n_finger + above
        below, above = extents("pmos", [size for level, size in devices if level == "p"])
        self.p0 = self.n1 + GAP
        self.p_finger = self.p0 + below
        self.p1 = self.p_finger + above
        self.vdd0 = self.p1 + RAIL_P_GAP
        self.vdd1 = self.vdd0 + RAIL_P
        self.gap_y = self.n1 + GAP // 2
        self.nwell0 = self.n1 + 310
        self.nwell1 = self.vdd1 + 240
        # Lines over the rows, on the layers of LINE_LAYER; arm_i over the vdd rail, away from run
        self.lines = {"run": self.p_finger, "arm_i": (self.vdd0 + self.vdd1) // 2, "hold": self.n_finger,
                      "vinm": self.s_finger, "vinp": self.s_finger + MX_PITCH}

    def place_y(self, level, variant):
        finger = {"p": self.p_finger, "n": self.n_finger, "s": self.s_finger}[level]
        return finger - variant.fingers[0].center().y


# COLUMNS
def joined(size, gate, following_size, following_gate):
    """Neighbours on one gate net and of one length share a poly finger end."""
    return gate == following_gate and SIZES[size][1] == SIZES[following_size][1]


class Column:
    """A column of PMOS devices over NMOS devices. The first device of each level takes the column
    input through a poly bar on the left, and the drains on the column output meet on a Metal1
    strap that leaves to the right at mid gap. Every other gate is picked up by a head at the
    right end of its device, shared by neighbours and by the P and N device of one column when
    they take the same net."""

    def __init__(self, canvas, plan, x, p, n, input_net, output, below=0):
        self.canvas, self.plan = canvas, plan
        self.x, self.input, self.output = x, input_net, output
        self.heads = []         # (net, x, y) of Metal1 pads
        xa = x + BAR_LEFT + 2 * POLY_PAD + POLY_SPACE
        self.xa = xa
        self.levels = {"p": self.place_level(p, "pmos", xa), "n": self.place_level(n, "nmos", xa)}
        self.right_poly = max(self.draw_gates(), xa + below)
        self.draw_strips()
        self.strap = self.draw_strap()
        self.width = self.right_poly + POLY_SPACE - BAR_LEFT - x

    def place_level(self, devices, kind, xa):
        placed = []
        x = xa
        for index, (size, gate, top, bottom) in enumerate(devices):
            variant = self.canvas.drawing.variant(kind, size)
            y = self.plan.place_y("p" if kind == "pmos" else "n", variant)
            device = self.canvas.device(kind, size, x, y)
            device.nets = (gate, top, bottom)
            device.size = size
            placed.append(device)
            if index + 1 == len(devices):
                break
            following_size, following_gate, *following_nets = devices[index + 1]
            following = self.canvas.drawing.variant(kind, following_size)
            extension = variant.activ.left - variant.fingers[0].left
            following_extension = following.activ.left - following.fingers[0].left
            if joined(size, gate, following_size, following_gate):
                gap = extension + following_extension
            else:
                head = gate != self.input
                gap = (HEAD_POLY if head else extension) + POLY_SPACE + following_extension
                inner = {top, bottom} & set(following_nets) - {"vdd", "vss", self.output}
                if inner:
                    if head:
                        raise RuntimeError(f"{size} cannot carry both a gate head and a link")
                    gap = max(gap, 2 * OVERHANG + 2 * M1_SPACE + LINK + 30)
            x += variant.activ.width() + gap
        return placed

    def draw_gates(self):
        canvas, plan = self.canvas, self.plan
        right = self.xa
        groups = []         # runs of devices on one gate net: (net, [devices])
        for level in ("p", "n"):
            for device in self.levels[level]:
                gate = device.nets[0]
                if groups and groups[-1][2] == level and \
                        joined(groups[-1][1][-1].size, groups[-1][0], device.size, gate):
                    groups[-1][1].append(device)
                else:
                    groups.append([gate, [device], level])
                right = max(right, device.finger.right)

        # Input bar
        firsts = [self.levels[level][0] for level in ("p", "n") if self.levels[level]]
        if any(device.nets[0] != self.input for device in firsts):
            raise RuntimeError(f"the first devices of column {self.output} must take its input")
        if self.input:
            bar = self.x + BAR_LEFT
            low = min(device.finger.bottom for device in firsts)
            high = max(device.finger.top for device in firsts)
            canvas.box(GATPOLY, bar, low, bar + 2 * POLY_PAD, high)
            for device in firsts:
                canvas.box(GATPOLY, bar, device.finger.bottom, device.finger.left + 10, device.finger.top)
            self.bar = (bar + POLY_PAD, plan.gap_y)
            self.contact(*self.bar)

        # Heads: a P group and an N group on one net share one bar on their right
        heads = [group for group in groups if group[0] != self.input]
        by_net = {}
        for net, devices, level in heads:
            by_net.setdefault(net, []).append((level, devices))
        for net, entries in by_net.items():
            if len(entries) > 2 or (len(entries) == 2 and entries[0][0] == entries[1][0]):
                raise RuntimeError(f"gate net {net} appears in more than two groups of one column")
            edge = max(devices[-1].right for level, devices in entries)
            for level, devices in entries:
                finger = devices[-1].finger
                canvas.box(GATPOLY, finger.right - 10, finger.bottom, edge + HEAD_POLY - 2 * POLY_PAD, finger.top)
            upper = [devices[-1] for level, devices in entries if level == "p"] or [entries[0][1][-1]]
            y = upper[0].finger_y
            x = edge + HEAD
            if len(entries) == 2:
                low = min(devices[-1].finger.bottom for level, devices in entries)
                high = max(devices[-1].finger.top for level, devices in entries)
                canvas.box(GATPOLY, x - POLY_PAD, low, x + POLY_PAD, high)
            half = max(POLY_PAD, upper[0].finger.height() // 2)
            canvas.box(GATPOLY, edge + HEAD_POLY - 2 * POLY_PAD, y - half, edge + HEAD_POLY, y + half)
            self.contact(x, y, poly=False)
            self.heads.append((net, x, y))
            right = max(right, edge + HEAD_POLY)
        return right

    def contact(self, x, y, poly=True):
        canvas = self.canvas
        if poly:
            canvas.box(GATPOLY, x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        canvas.box(CONT, x - 80, y - 80, x + 80, y + 80)
        canvas.pad(x, y, CONT_PAD)

    def draw_strips(self):
        canvas, plan = self.canvas, self.plan
        for level in ("p", "n"):
            devices = self.levels[level]
            for device in devices:
                bottom, top = device.strips
                gate, top_net, bottom_net = device.nets
                if level == "p" and top_net == "vdd":
                    canvas.box(METAL1, top.left, top.bottom, top.right, plan.vdd0 + 20)
                if level == "n" and bottom_net == "vss":
                    canvas.box(METAL1, bottom.left, plan.vss1 - 20, bottom.right, bottom.top)
            # Links between neighbours that share an inner net
            for first, second in zip(devices, devices[1:]):
                for first_strip, first_net in zip(first.strips, first.nets[:0:-1]):
                    for second_strip, second_net in zip(second.strips, second.nets[:0:-1]):
                        if first_net != second_net or first_net in ("vdd", "vss", self.output):
                            continue
                        x0 = first.right + OVERHANG + M1_SPACE
                        canvas.box(METAL1, first_strip.left, first_strip.bottom, x0 + LINK, first_strip.top)
                        canvas.box(METAL1, x0, second_strip.bottom, second_strip.right, second_strip.top)
                        canvas.box(METAL1, x0, min(first_strip.bottom, second_strip.bottom),
                                   x0 + LINK, max(first_strip.top, second_strip.top))

    def band(self, level):
        """Metal1 over the strips of one level that face the gap and carry the column output."""
        devices = self.levels[level]
        side = 0 if level == "p" else 1
        net_index = 2 if level == "p" else 1
        strips = [device.strips[side] for device in devices if device.nets[net_index] == self.output]
        others = [device.strips[side] for device in devices if device.nets[net_index] != self.output]
        if not strips:
            return None
        left, right = min(s.left for s in strips), max(s.right for s in strips)
        if any(s.right > left and s.left < right for s in others):
            raise RuntimeError(f"column output {self.output} is interrupted on level {level}")
        box = db.Box(left, min(s.bottom for s in strips), right, max(s.top for s in strips))
        self.canvas.box(METAL1, box.left, box.bottom, box.right, box.top)
        return box

    def draw_strap(self):
        upper, lower = self.band("p"), self.band("n")
        right = min(upper.right, lower.right)
        left = max(upper.left, lower.left, self.xa + 20, right - WIRE)
        if right - left < 160:
            raise RuntimeError(f"no room for the strap of {self.output}")
        self.canvas.box(METAL1, left, lower.bottom, right, upper.top)
        self.lower_band = lower
        return (left, right)

    def jog(self, x_end):
        """Metal1 from the strap at mid gap to x_end (the next bar or a pad)."""
        y = self.plan.gap_y
        self.canvas.box(METAL1, self.strap[0], y - JOG // 2, x_end, y + JOG // 2)

    def terminal(self):
        """A via landing on the lower end of the strap."""
        x = (self.strap[0] + self.strap[1]) // 2
        y = self.lower_band.bottom + 10
        self.canvas.pad(x, y)
        return x, y


def starving(canvas, plan, x, vin):
    """Starving device with its source on the foot strap and its gate head on the right. With
    vin None it is a dummy tied to vss by a Metal1 bar on the right."""
    device = canvas.device("nmos", "cell.XMS", x, plan.place_y("s", canvas.drawing.variant("nmos", "cell.XMS")))
    bottom, top = device.strips
    finger = device.finger
    head = device.right + HEAD
    canvas.box(GATPOLY, finger.right - 10, finger.bottom, device.right + HEAD_POLY, finger.top)
    half = max(POLY_PAD, finger.height() // 2)
    canvas.box(GATPOLY, device.right + HEAD_POLY - 2 * POLY_PAD, device.finger_y - half, device.right + HEAD_POLY,
               device.finger_y + half)
    canvas.box(CONT, head - 80, device.finger_y - 80, head + 80, device.finger_y + 80)
    canvas.pad(head, device.finger_y, CONT_PAD)
    if vin is None:
        canvas.box(METAL1, head - CONT_PAD, bottom.bottom, head + CONT_PAD, plan.vss0 + 20)
        for strip in device.strips:
            canvas.box(METAL1, strip.left, strip.bottom, head, strip.top)
        return device
    canvas.box(METAL1, bottom.left, -FOOT_HALF, bottom.right, bottom.top)
    line_head(canvas, plan, vin, head, device.finger_y)
    return device


def mid_bridge(canvas, plan, column, device):
    """Metal2 from the switch source across the vss rail to the starving drain."""
    switch = column.levels["n"][0]
    x = max(switch.strips[0].left, device.strips[1].left) + PAD
    if x + PAD > min(switch.strips[0].right, device.strips[1].right) + 60:
        raise RuntimeError("switch and starving device do not overlap")
    upper_y = switch.strips[0].top - PAD
    lower_y = device.strips[1].bottom + PAD
    canvas.box(METAL1, x - PAD - 20, upper_y - PAD, x + PAD + 20, switch.strips[0].top)
    canvas.box(METAL1, x - PAD, device.strips[1].bottom, x + PAD, lower_y + PAD)
    canvas.riser(x, lower_y, upper_y, METAL1, METAL2)


def mid_cross(canvas, plan, left, right, left_device, right_device):
    """Mid nets of two neighbouring columns whose starving devices have traded places. The left
    switch reaches the right starving device over a Metal3 leg, and the right switch reaches the
    left one over a Metal2 leg below it."""
    def ends(column, device):
        switch = column.levels["n"][0]
        x = max(switch.strips[0].left, device.strips[1].left) + PAD
        upper_y = switch.strips[0].top - PAD
        lower_y = device.strips[1].bottom + PAD
        canvas.box(METAL1, x - PAD - 20, upper_y - PAD, x + PAD + 20, switch.strips[0].top)
        canvas.via(VIA1, x, upper_y)
        return x, upper_y, lower_y

    left_x, upper_y, lower_y = ends(left, left_device)
    right_x, _, _ = ends(right, right_device)
    drop_x = right_x + MX_PITCH

    # Legs between the vinp gate heads and the hold line, far enough apart for their vias
    low = plan.s1 + 130
    high = low + 520
    head_top = max(plan.lines["vinp"] + VIA_END, (plan.s_finger + plan.lines["vinp"]) // 2 + MIN_LENGTH // 2 + 5)
    if low - WIRE // 2 - MX_SPACE < head_top or \
            high + WIRE // 2 + MX_SPACE > plan.lines["hold"] - WIRE // 2 or \
            drop_x + PAD > right_device.strips[1].right:
        raise RuntimeError("no room for the crossing mid nets")
    for x, device in ((left_x, left_device), (drop_x, right_device)):
        canvas.box(METAL1, x - PAD, device.strips[1].bottom, x + PAD, lower_y + PAD)
        canvas.via(VIA1, x, lower_y)

    # Left switch to the right starving device
    canvas.vertical(METAL2, left_x, high, upper_y)
    canvas.via(VIA2, left_x, high)
    canvas.horizontal(METAL3, high, left_x, drop_x)
    canvas.via(VIA2, drop_x, high)
    canvas.vertical(METAL2, drop_x, lower_y, high)

    # Right switch to the left starving device
    canvas.box(METAL2, right_x - WIRE // 2, low - WIRE // 2, right_x + WIRE // 2, upper_y + VIA_END)
    canvas.box(METAL2, left_x - WIRE // 2, low - WIRE // 2, right_x + WIRE // 2, low + WIRE // 2)
    canvas.box(METAL2, left_x - WIRE // 2, min(lower_y - VIA_END, low + WIRE // 2 - MIN_LENGTH), left_x + WIRE // 2,
               low + WIRE // 2)


def line_head(canvas, plan, net, x, y):
    """A gate head on the upper metal line of its net."""
    line = plan.lines[net]
    canvas.via(VIA1, x, y)
    canvas.vertical(METAL2, x, y, line)
    canvas.stack(x, line, LINE_LAYER.get(net, METAL3), METAL2)


# TOPOLOGY
def cell_nets(index):
    driver = {0: "y1", 8: "y2"}.get(index, f"s{index - 1}")
    first_edge = index < 8
    vin = ("vinm", "vinp")[(index % 2 == 1) == first_edge]
    return driver, f"s{index}", vin


def cell_devices(index):
    driver, out, _ = cell_nets(index)
    mid = f"c{index}_mid"
    p = [("cell.XMP", driver, "vdd", out)]
    n = [("cell.XMN", driver, out, mid)]
    if index % 2:
        p.append(("XMRs.odd", "run", "vdd", out))
    else:
        p.append(("XMDs", "arm_i", "vdd", out))
        n.append(("XMRs.even", "hold", out, "vss"))
    return p, n


def nand_devices(name):
    node, feed = ("y1", "s15") if name == "nand1" else ("y2", "s7")
    stack = f"{name}_mid"
    p = [("nand.XMPA", feed, "vdd", node), ("nand.XMPS", "run", "vdd", node), ("XMRy", "run", "vdd", node)]
    n = [("nand.XMNA", feed, node, stack), ("nand.XMNS", "run", stack, "vss")]
    return p, n, feed, node


def tap_devices(first, second, node):
    return ([("XMT1p", node, "vdd", first)], [("XMT1n", node, first, "vss")]), \
        ([("XMT2p", first, "vdd", second)], [("XMT2n", first, second, "vss")])


# Starving device under each cell column of a row, by cell index. c2 and c3 trade places, and so
# do c6 and c7, so a row reads vinm vinp vinp vinm vinm vinp vinp vinm and the two inputs share
# their centroid in x as well as in y.
STARVING = (0, 1, 3, 2, 4, 5, 7, 6)

# Control gates left of the ring, left to right: (p devices, n devices, input, output)
CONTROL_UPPER = [
    ([("XMBpa", "arm", "vdd", "runb"), ("XMBps", "start", "vdd", "runb")],
     [("XMBna", "arm", "runb", "bmid"), ("XMBns", "start", "bmid", "vss")], "arm", "runb"),
    ([("XMRp", "runb", "vdd", "run")], [("XMRn", "runb", "run", "vss")], "runb", "run"),
    ([("XMHps", "start", "hmid", "hold"), ("XMHpa", "armb", "vdd", "hmid")],
     [("XMHns", "start", "hold", "vss"), ("XMHna", "armb", "hold", "vss")], "start", "hold"),
]
CONTROL_LOWER = [
    ([("inv_1.XP0", "arm", "vdd", "armb")], [("inv_1.XN0", "arm", "armb", "vss")], "arm", "armb"),
    ([("inv_1.XP0", "armb", "vdd", "arm_i")], [("inv_1.XN0", "armb", "arm_i", "vss")], "armb", "arm_i"),
    ([("XMFP", "arm_i", "vdd", "foot")], [("XMF", "arm_i", "foot", "vss")], "arm_i", "foot"),
]


def all_devices():
    levels = []
    for index in range(16):
        p, n = cell_devices(index)
        levels += [("p", d[0]) for d in p] + [("n", d[0]) for d in n]
    for name in ("nand1", "nand2"):
        p, n, *_ = nand_devices(name)
        levels += [("p", d[0]) for d in p] + [("n", d[0]) for d in n]
    for pair in tap_devices("ty", "tap_y", "s3"):
        levels += [("p", d[0]) for d in pair[0]] + [("n", d[0]) for d in pair[1]]
    for p, n, *_ in CONTROL_UPPER + CONTROL_LOWER:
        levels += [("p", d[0]) for d in p] + [("n", d[0]) for d in n]
    return levels


# ROW
def row_columns(canvas, plan, x0, pitch=None):
    """Top row from x0: nand1, c0 ... c7, with the tap_y inverters right of c3. Returns the column
    edges and the parts that the block level needs."""
    edges = [x0]
    parts = {}
    columns = []
    x = x0

    def advance(column, minimum=None):
        nonlocal x
        x += max(column.width, minimum or 0)

    # The starving head's stub must stay clear of the return hop in the image of the row
    below = canvas.drawing.variant("nmos", "cell.XMS").activ.width() + HEAD + MX_PITCH + BAR_LEFT + POLY_PAD
    p, n, feed, node = nand_devices("nand1")
    nand = Column(canvas, plan, x, p, n, feed, node, below)
    columns.append(nand)
    advance(nand, pitch)
    edges.append(x)
    parts["nand"] = nand
    cells = []
    for index in range(8):
        p, n = cell_devices(index)
        driver, out, vin = cell_nets(index)
        column = Column(canvas, plan, x, p, n, driver, out, below)
        cells.append(column)
        columns.append(column)
        if index == 3:
            advance(column)
            first, second = tap_devices("ty", "tap_y", out)
            tap1 = Column(canvas, plan, x, *first, out, "ty")
            advance(tap1)
            tap2 = Column(canvas, plan, x, *second, "ty", "tap_y")
            advance(tap2)
            parts["taps"] = (tap1, tap2)
            columns += [tap1, tap2]
            if pitch:
                x = max(x, edges[-1] + pitch + tap1.width + tap2.width)
        else:
            advance(column, pitch)
        edges.append(x)
    parts["cells"] = cells
    parts["columns"] = columns
    return edges, parts


def draw(output):
    drawing = Drawing()
    plan = Plan(drawing, all_devices())
    dry = Canvas(drawing, dry=True)
    edges, parts = row_columns(dry, plan, 0)
    pitch = max(column.width for column in parts["cells"])

    # The lower row is the upper one turned about (mirror_x / 2, 0)
    edges, _ = row_columns(dry, plan, 0, pitch)
    span = edges[-1]
    mirror_x = -(-span // 10) * 10
    starving_width = drawing.variant("nmos", "cell.XMS").activ.width()

    mirror = {"y1": "y2", "ty": "tx", "tap_y": "tap_x", "vinp": "vinm", "nand1_mid": "nand2_mid"}
    mirror.update({value: key for key, value in mirror.items()})
    for index in range(8):
        mirror[f"s{index}"], mirror[f"s{index + 8}"] = f"s{index + 8}", f"s{index}"
    upper = Canvas(drawing)
    lower = Canvas(drawing, db.Trans(mirror_x, 0) * db.Trans.R180, mirror)
    gates = []          # (input, gate centre) of every starving device

    # Ring extents: the dummy right of c7 and its image left of c15
    dummy_x = span + BAR_LEFT + 2 * POLY_PAD + POLY_SPACE
    ring_right = dummy_x + starving_width + HEAD_POLY + 300
    ring_left = mirror_x - ring_right
    line_left, line_right = ring_left - 200, ring_right + 200

    for canvas in (upper, lower):
        edges, parts = row_columns(canvas, plan, 0, pitch)
        nand, cells, (tap1, tap2) = parts["nand"], parts["cells"], parts["taps"]
        columns = parts["columns"]

        # Jogs from each strap to the next column's bar
        for column, following in zip(columns, columns[1:]):
            if following.input == column.output:
                column.jog(following.bar[0])
        # s3 leaves the tap inverter's bar for c4 on Metal2
        canvas.via(VIA1, *tap1.bar)
        canvas.via(VIA1, *cells[4].bar)
        canvas.horizontal(METAL2, plan.gap_y, tap1.bar[0], cells[4].bar[0])
        canvas.label(METAL1, "tap_y", tap2.strap[0], plan.gap_y - 100, tap2.strap[1], plan.gap_y + 100)

        # Return hop: from nand1's bar straight down to the image of c7's jog end
        hop_x = nand.bar[0]
        cells[7].jog(mirror_x - hop_x + PAD)
        canvas.pad(mirror_x - hop_x, plan.gap_y)
        canvas.riser(hop_x, plan.gap_y, -plan.gap_y, METAL1, METAL2)

        # Gate heads on the row lines, which reach from the left end to their farthest head
        reach = {}
        for column in columns:
            for net, x, y in column.heads:
                line_head(canvas, plan, net, x, y)
                reach[net] = max(reach.get(net, line_left), (canvas.frame * db.Point(x, 0)).x + 190)
        for net, x in reach.items():
            y = (canvas.frame * db.Point(0, plan.lines[net])).y
            upper.box(LINE_LAYER.get(net, METAL3), line_left, y - WIRE // 2, x, y + WIRE // 2)

        # Starving devices, mid nets and dummies
        starving(canvas, plan, nand.xa, None)
        devices = []
        for column, index in zip(cells, STARVING):
            vin = cell_nets(index)[2]
            devices.append(starving(canvas, plan, column.xa, vin))
            gates.append((canvas.names.get(vin, vin), canvas.frame * devices[-1].finger.center()))
        index = 0
        while index < len(cells):
            if STARVING[index] == index:
                mid_bridge(canvas, plan, cells[index], devices[index])
                index += 1
            elif STARVING[index:index + 2] == (index + 1, index):
                mid_cross(canvas, plan, cells[index], cells[index + 1], devices[index], devices[index + 1])
                index += 2
            else:
                raise RuntimeError("starving devices may only trade places with a neighbour")
        starving(canvas, plan, dummy_x, None)

        # Foot strap, shared with the other row
        canvas.box(METAL1, 0, -FOOT_HALF, mirror_x, FOOT_HALF)

        # Row lines
        for net in ("vinp", "vinm"):
            y = plan.lines[net]
            canvas.box(METAL3, line_left, y - WIRE // 2, line_right, y + WIRE // 2)
        # vinp joins its image at the right end (and vinm at the left)
        x = line_right - 200
        canvas.riser(x, plan.lines["vinp"], -plan.lines["vinm"], METAL3, METAL4)
        if canvas is upper:
            for net in ("vinp", "vinm"):
                y = plan.lines[net]
                canvas.label(METAL3, net, line_left, y - WIRE // 2, line_left + 400, y + WIRE // 2)

    # CONTROL
    # The gates stand left of the ring, those of run and hold in the upper row's levels and those
    # of arm_i and the foot in the lower row's. A riser from each output joins the lines of both
    # rows, so every driver sits at the fold of its net with half of the wire on either side. The
    # inputs cross on Metal3 tracks between the rows.
    flipped = Canvas(drawing, db.Trans.M0)
    control_right = line_left - CONTROL_GAP
    rows = []
    for canvas, row in ((upper, CONTROL_UPPER), (flipped, CONTROL_LOWER)):
        widths = [Column(dry, plan, 0, p, n, input_net, gate_output).width
                  for p, n, input_net, gate_output in row]
        x = control_right - sum(widths) if canvas is upper else rows[0][1][0].x
        columns = []
        for (p, n, input_net, gate_output), width in zip(row, widths):
            columns.append(Column(canvas, plan, x, p, n, input_net, gate_output))
            x += width
        for column, following in zip(columns, columns[1:]):
            if following.input == column.output:
                column.jog(following.bar[0])
        rows.append((canvas, columns))
    control_left = min(columns[0].x for canvas, columns in rows)

    def outward(canvas, x, y):
        point = canvas.frame * db.Point(x, y)
        return point.x, point.y

    tracks = {"arm": 420, "armb": 1050, "start": 1680}
    terminals = {}          # net: [(x, y, target y)] in block coordinates
    for canvas, columns in rows:
        for column in columns:
            if column.input in tracks:
                terminals.setdefault(column.input, []).append(outward(canvas, *column.bar) + (tracks[column.input],))
            for net, hx, hy in column.heads:
                terminals.setdefault(net, []).append(outward(canvas, hx, hy) + (tracks[net],))
            if column.output in ("run", "hold"):
                terminals[column.output] = [outward(canvas, *column.terminal()) + (plan.lines[column.output],)]
            if column.output == "foot":
                terminals["foot"] = [outward(canvas, *column.terminal()) + (0,)]
                terminals["arm_i"] = [outward(canvas, *column.bar) + (-plan.lines["arm_i"],)]
    # The run riser is Metal4, so it must stay clear of the hold lines' left ends
    if terminals["run"][0][0] + WIRE + MX_SPACE > terminals["hold"][0][0]:
        raise RuntimeError("the run riser must stand left of the hold lines")
    verticals = []
    for net, points in terminals.items():
        for px, py, y in points:
            low, high = sorted((py, y))
            for other, ox, other_low, other_high in verticals:
                margin = 2 * VIA_END + MX_SPACE
                if 0 < abs(ox - px) < WIRE + MX_SPACE and low < other_high + margin and other_low < high + margin:
                    raise RuntimeError(f"control nets {net} and {other} collide on Metal2")
            verticals.append((net, px, low, high))
            upper.via(VIA1, px, py)
            upper.vertical(METAL2, px, py, y)
            if net == "foot":
                upper.via(VIA1, px, y)
                upper.pad(px, y)
                upper.box(METAL1, px, -FOOT_HALF, 0, FOOT_HALF)
            elif net in tracks:
                upper.via(VIA2, px, y)
            else:
                upper.stack(px, y, LINE_LAYER.get(net, METAL3), METAL2)
        if net in tracks:
            xs = [px for px, py, y in points]
            upper.horizontal(METAL3, tracks[net], min(xs), max(xs))
        elif net != "foot":
            px, py, y = points[0]
            layer = LINE_LAYER.get(net, METAL3)
            for line_y in (y, -y):
                upper.box(layer, px - VIA_END, line_y - WIRE // 2, line_left, line_y + WIRE // 2)
            if layer == METAL3:
                upper.riser(px, y, -y, METAL3, METAL4)
            else:
                upper.vertical(layer, px, y, -y)
    for net in ("arm", "start"):
        x = min(px for px, py, y in terminals[net])
        upper.label(METAL3, net, x - VIA_END, tracks[net] - WIRE // 2, x + VIA_END, tracks[net] + WIRE // 2)

    # RAILS, TIES AND WELLS
    x_low = control_left - 800
    x_high = line_right + 800
    for sign in (1, -1):
        def band(number, left, right, y0, y1):
            upper.box(number, left, sign * y0, right, sign * y1)
        band(METAL1, x_low + 400 + M1_SPACE, x_high, plan.vdd0, plan.vdd1)
        band(ACTIV, x_low + 400 + M1_SPACE + 100, x_high - 300, plan.vdd0 + 120, plan.vdd1 - 80)
        band(METAL1, x_low, x_high - 400 - M1_SPACE, plan.vss0, plan.vss1)
        band(ACTIV, x_low + 100, x_high - 400 - M1_SPACE - 100, plan.vss0 + 60, plan.vss1 - 60)
        band(PSD, x_low + 40, x_high - 400 - M1_SPACE - 40, plan.vss0 + 30, plan.vss1 - 30)
        band(PSD, x_low, x_high, plan.p0 - 180, plan.p1 + 180)
        band(NWELL, x_low, x_high, plan.nwell0, plan.nwell1)
        for x in range(x_low + 400 + M1_SPACE + 200, x_high - 560, 380):
            centre_y = (plan.vdd0 + 120 + plan.vdd1 - 80) // 2
            band(CONT, x, x + 160, centre_y - 80, centre_y + 80)
        for x in range(x_low + 200, x_high - 400 - M1_SPACE - 360, 380):
            centre_y = (plan.vss0 + plan.vss1) // 2
            band(CONT, x, x + 160, centre_y - 80, centre_y + 80)
    # vss rails meet at the left end, vdd rails at the right end
    upper.box(METAL1, x_low, -plan.vss1, x_low + 400, plan.vss1)
    upper.box(METAL1, x_high - 400, -plan.vdd1, x_high, plan.vdd1)
    upper.label(METAL1, "vdd", x_high - 400, plan.vdd0, x_high, plan.vdd1)
    upper.label(METAL1, "vss", x_low, plan.vss0, x_low + 400, plan.vss1)

    drawing.layout.write(output)
    return drawing, gates


def centroids(gates):
    """Centroid of each input's starving gates in um."""
    sums = {}
    for net, point in gates:
        x, y, count = sums.get(net, (0, 0, 0))
        sums[net] = (x + point.x, y + point.y, count + 1)
    return {net: (x / count / 1000, y / count / 1000) for net, (x, y, count) in sums.items()}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: epc_ring.py OUTPUT.gds")
    drawing, gates = draw(sys.argv[1])
    found = centroids(gates)
    for net in ("vinp", "vinm"):
        print(f"{net} starving centroid: x {found[net][0]:.4f} um, y {found[net][1]:.4f} um")
    if found["vinp"] != found["vinm"]:
        sys.exit("the starving centroids of vinp and vinm differ")
