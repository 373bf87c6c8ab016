# SKY130 device drawing

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

# kit layers, (GDS layer, datatype), from sky130A.map and sky130A.lyp
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

# text layers that Magic reads as net names
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["met1", "met2", "met3", "met4"]

# cut size, cut spacing, lower and upper landing enclosure (nm), from met1 up
CUTS = {
    "via": (150, 170, 85, 85),
    "via2": (200, 200, 85, 65),
    "via3": (200, 200, 90, 65),
}

# smallest metal area (nm2)
MIN_AREA = {"met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}

# clearance kept inside every boundary, half the widest like-to-like spacing
HALO = 200
MIM_HALO = 600
CAPM_CLEAR = 1340
RES_HALO = 420

GRID = 5

# wiring widths and ring sizes in um, for the leaves
LINE = 0.32     # met2 line over a device's bars or gate pads
TRACK = 0.4     # met3 track
RING = 0.74     # tap ring width beyond its inner box, halo included

MODELS = {
    "nfet_01v8": ("nsdm", False, False),
    "nfet_01v8_lvt": ("nsdm", True, False),
    "pfet_01v8": ("psdm", False, True),
}

_made = {}


@dataclass(frozen=True)
class Pin:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    @property
    def x(self):
        return self.center[0]

    @property
    def y(self):
        return self.center[1]


class _Boxed:
    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


@dataclass
class Device(_Boxed):
    cell: gdstk.Cell
    box: tuple
    pins: dict
    inner: tuple = None


def nm(value):
    """Round um to the nearest nm."""
    return int(round(value * 1000))


def snap(value):
    return GRID * math.floor(value / GRID)


def grid(value):
    """Round um to the nearest point of the 5 nm grid."""
    step = GRID / 1000
    return round(round(value / step) * step, 3)


def _name(*parts):
    text = "_".join(str(part) for part in parts)
    return text.replace(".", "p")


def _um(value):
    return f"{value / 1000:g}"


class _Drawing:
    """Shapes in integer nm, moved at the end so the boundary starts at (0, 0)."""

    def __init__(self):
        self.shapes = []
        self.pins = {}

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pin(self, name, layer, x0, y0, x1, y1):
        self.pins[name] = (layer, x0, y0, x1, y1)

    def extent(self):
        shapes = self.shapes
        return (min(s[1] for s in shapes), min(s[2] for s in shapes), max(s[3] for s in shapes), max(s[4] for s in shapes))

    def finish(self, name, box, origin=None):
        dx, dy = origin if origin else (-box[0], -box[1])
        cell = gdstk.Cell(name)
        for layer, x0, y0, x1, y1 in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle(((x0 + dx) / 1000, (y0 + dy) / 1000), ((x1 + dx) / 1000, (y1 + dy) / 1000),
                                     layer=number, datatype=datatype))
        pins = {key: Pin(layer, (x0 + dx) / 1000, (y0 + dy) / 1000, (x1 + dx) / 1000, (y1 + dy) / 1000)
                for key, (layer, x0, y0, x1, y1) in self.pins.items()}
        bounds = tuple((value + shift) / 1000 for value, shift in zip(box, (dx, dy, dx, dy)))
        return Device(cell, bounds, pins)


def _row(start, stop, size, space):
    """Positions of cuts of a size, evenly centred in [start, stop]."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + snap((stop - start - span) / 2)
    return [first + n * (size + space) for n in range(count)]


def mosfet(model, w, l, nf=1):
    """A MOSFET of total width w, length l (um) and nf fingers, terminals d, g, s on met1.

    The source bar runs along the bottom, the drain bar along the top and the gate pad sits at the
    left end of the gate head, between the diffusion and the drain bar.
    """
    model = model.replace("sky130_fd_pr__", "")
    implant, low_vt, in_well = MODELS[model]
    key = ("mos", model, w, l, nf)
    if key in _made:
        return _made[key]
    finger, length = nm(w / nf), nm(l)
    if finger * nf != nm(w) or finger % GRID or length % GRID:
        raise ValueError(f"{model} W={w} nf={nf} L={l} is off the 5 nm grid")
    if finger < 420 or length < 150:
        raise ValueError(f"{model} needs W/nf >= 0.42 and L >= 0.15 um")
    drawing = _Drawing()
    strip = 290
    pitch = length + strip
    right = nf * pitch + strip

    # draw the diffusion, implant and threshold layers
    drawing.add("diff", 0, 0, right, finger)
    drawing.add(implant, -125, -125, right + 125, finger + 125)
    if low_vt:
        drawing.add("lvtn", -180, -180, right + 180, finger + 180)

    # draw the gates and the contacted gate head
    head = finger + 160
    for n in range(nf):
        x = strip + n * pitch
        drawing.add("poly", x, -130, x + length, head)
    gate_left = -800
    gate_right = strip + (nf - 1) * pitch + length
    drawing.add("poly", gate_left, head, gate_right, head + 330)
    contacts = _row(gate_left + 50, gate_right - 50, 170, 170)
    for x in contacts:
        drawing.add("licon", x, head + 80, x + 170, head + 250)
    drawing.add("npc", contacts[0] - 100, head - 20, contacts[-1] + 270, head + 350)
    drawing.add("li", min(contacts[0] - 80, gate_left + 50), head + 80, contacts[-1] + 250, head + 250)
    for x in (gate_left + 50, gate_left + 410):
        drawing.add("mcon", x, head + 80, x + 170, head + 250)
    pad = (gate_left - 10, head - 85, gate_left + 640, head + 415)
    drawing.add("met1", *pad)
    drawing.pin("g", "met1", *pad)

    # contact the source and drain strips and join them in bars
    source_bar, drain_bar = (-750, -250), (finger + 600, finger + 1100)
    licons = _row(40, finger - 40, 170, 170)
    li_bottom, li_top = licons[0] - 80, licons[-1] + 250
    mcons = _row(li_bottom, li_top, 170, 190)
    for n in range(nf + 1):
        x = strip // 2 + n * pitch
        for y in licons:
            drawing.add("licon", x - 85, y, x + 85, y + 170)
        drawing.add("li", x - 85, li_bottom, x + 85, li_top)
        for y in mcons:
            drawing.add("mcon", x - 85, y, x + 85, y + 170)
        low, high = mcons[0] - 60, mcons[-1] + 230
        if n % 2:
            drawing.add("met1", x - 115, low, x + 115, drain_bar[1])
        else:
            drawing.add("met1", x - 115, source_bar[0], x + 115, high)
    drawing.add("met1", 0, source_bar[0], right, source_bar[1])
    drawing.add("met1", 0, drain_bar[0], right, drain_bar[1])
    drawing.pin("s", "met1", 0, source_bar[0], right, source_bar[1])
    drawing.pin("d", "met1", 0, drain_bar[0], right, drain_bar[1])

    # fill the boundary with n-well for a pfet
    x0, y0, x1, y1 = drawing.extent()
    box = (x0 - HALO, y0 - HALO, x1 + HALO, y1 + HALO)
    if in_well:
        drawing.add("nwell", *box)
    device = drawing.finish(_name(model, "w" + _um(nm(w)), "l" + _um(length), "nf" + str(nf)), box)
    _made[key] = device
    return device


def mim(w, l):
    """A cap_mim_m3_1 of w x l um: c0 is the top plate on met4, c1 the bottom plate's met3 ear at the left."""
    key = ("mim", w, l)
    if key in _made:
        return _made[key]
    width, height = nm(w), nm(l)
    if width % GRID or height % GRID or min(width, height) < 2000 or max(width, height) > 30000:
        raise ValueError(f"cap_mim_m3_1 w={w} l={l} must lie on the grid, from 2 to 30 um")
    drawing = _Drawing()
    ear = 1200

    # draw the plates
    drawing.add("capm", 0, 0, width, height)
    drawing.add("met3", -200 - ear, -200, width + 200, height + 200)
    drawing.pin("c1", "met3", -200 - ear, -200, -300, height + 200)

    # contact the top plate
    drawing.add("met4", 200, 200, width - 200, height - 200)
    drawing.pin("c0", "met4", 200, 200, width - 200, height - 200)
    for x in _row(300, width - 300, 200, 200):
        for y in _row(300, height - 300, 200, 200):
            drawing.add("via3", x, y, x + 200, y + 200)

    # Magic wants any other met3 1.34 um from the capm, so the box keeps that much clear.
    box = (drawing.extent()[0] - MIM_HALO, -CAPM_CLEAR, width + CAPM_CLEAR, height + CAPM_CLEAR)
    device = drawing.finish(_name("mim", "w" + _um(width), "l" + _um(height)), box)
    _made[key] = device
    return device


def resistor(w, l, segments=1):
    """A res_high_po of w x l um, terminals r0 and r1 on met1 over the contact heads.

    With segments > 1 the body is folded into that many side-by-side bodies, joined at alternate
    ends by li1 and met1 straps; r0 is at the bottom of the first and r1 at the free end of the last.
    """
    key = ("res", w, l, segments)
    if key in _made:
        return _made[key]
    width, total = nm(w), nm(l)
    if width % GRID or width < 350:
        raise ValueError(f"res_high_po w={w} must be at least 0.35 um on the 5 nm grid")
    bodies = [snap(total / segments)] * segments
    for n in range((total - sum(bodies)) // GRID):
        bodies[n] += GRID
    if min(bodies) < 500:
        raise ValueError(f"res_high_po l={l} is too short for {segments} segments")
    drawing = _Drawing()
    head, gap = 2080, 500
    slots = _row(80, width - 80, 190, 170)
    heads = []

    # draw the bodies and contact heads
    # Magic's body is the poly.res marker less the 0.08 um that each head takes, and it adds
    # 0.16 um back, so the marker is drawn exactly l long to extract l.
    for n, body in enumerate(bodies):
        x = n * (width + gap)
        drawing.add("poly", x, 0, x + width, 2 * head + body)
        drawing.add("polyres", x, head, x + width, head + body)
        ends = []
        for bottom, top in ((0, head), (head + body, 2 * head + body)):
            inner = top if bottom == 0 else bottom
            outer = bottom + 80 if bottom == 0 else top - 80
            for slot in slots:
                drawing.add("licon", x + slot, min(inner, outer), x + slot + 190, max(inner, outer))
            li = (x, min(inner, outer) - 80, x + width, max(inner, outer) + 80)
            drawing.add("li", *li)
            columns = [x + slot + 10 for slot in slots]
            rows = _row(li[1], li[3], 170, 190)
            for column in columns:
                for y in rows:
                    drawing.add("mcon", column, y, column + 170, y + 170)
            middle = x + width // 2
            left, right = min(columns[0] - 60, middle - 250), max(columns[-1] + 230, middle + 250)
            metal = (left, rows[0] - 60, right, rows[-1] + 230)
            drawing.add("met1", *metal)
            ends.append((li, metal))
        heads.append(ends)

    # strap neighbouring heads
    for n in range(segments - 1):
        end = 1 if n % 2 == 0 else 0
        for part in (0, 1):
            a, b = heads[n][end][part], heads[n + 1][end][part]
            drawing.add("li" if part == 0 else "met1", a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
    last = 1 if segments % 2 else 0
    drawing.pin("r0", "met1", *heads[0][0][1])
    drawing.pin("r1", "met1", *heads[-1][last][1])

    # cover the whole resistor with implant and markers
    x0, y0, x1, y1 = drawing.extent()
    drawing.add("npc", x0 - 95, y0 - 95, x1 + 95, y1 + 95)
    rpm = [x0 - 200, y0 - 200, x1 + 200, y1 + 200]
    if rpm[2] - rpm[0] < 1270:
        middle = (rpm[0] + rpm[2]) // 2
        rpm[0], rpm[2] = snap(middle - 635), snap(middle - 635) + 1270
    drawing.add("rpm", *rpm)
    drawing.add("psdm", *rpm)
    box = (rpm[0] - RES_HALO, rpm[1] - RES_HALO, rpm[2] + RES_HALO, rpm[3] + RES_HALO)
    device = drawing.finish(_name("res_high_po", "w" + _um(width), "l" + _um(nm(l)), "s" + str(segments)), box)
    _made[key] = device
    return device


def _tap_band(drawing, kind, x0, y0, x1, y1, along_x, contacts=None):
    """One straight piece of tap: implant band (x0, y0)-(x1, y1), with tap, li1 and met1 inside.

    Contacts are spread over the range contacts (nm along the band), by default all but its ends.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.add(implant, x0, y0, x1, y1)
    drawing.add("tap", x0 + 125, y0 + 125, x1 - 125, y1 - 125)
    if along_x:
        start, stop = contacts or (x0 + 300, x1 - 300)
        middle = (y0 + y1) // 2
        drawing.add("li", x0 + 125, middle - 85, x1 - 125, middle + 85)
        drawing.add("met1", x0 + 125, middle - 250, x1 - 125, middle + 250)
        for x in _row(start, stop, 170, 170):
            drawing.add("licon", x, middle - 85, x + 170, middle + 85)
        for x in _row(start, stop, 170, 190):
            drawing.add("mcon", x, middle - 85, x + 170, middle + 85)
    else:
        start, stop = contacts or (y0 + 300, y1 - 300)
        middle = (x0 + x1) // 2
        drawing.add("li", middle - 85, y0 + 125, middle + 85, y1 - 125)
        drawing.add("met1", middle - 250, y0 + 125, middle + 250, y1 - 125)
        for y in _row(start, stop, 170, 170):
            drawing.add("licon", middle - 85, y, middle + 85, y + 170)
        for y in _row(start, stop, 170, 190):
            drawing.add("mcon", middle - 85, y, middle + 85, y + 170)


def tap_ring(kind, width, height):
    """A tap ring around a clear inner box (0, 0)-(width, height) um, terminal tap on met1.

    kind "p" taps the substrate (p+ in psdm); kind "n" taps an n-well (n+ in nsdm) and fills the
    whole ring and its inside with n-well, so pfets placed inside share it.
    """
    key = ("ring", kind, width, height)
    if key in _made:
        return _made[key]
    inner_x, inner_y = nm(width), nm(height)
    drawing = _Drawing()
    band = 540

    # draw four sides, overlapping at the corners, with no contacts in the corners
    _tap_band(drawing, kind, -band, -band, inner_x + band, 0, True, (0, inner_x))
    _tap_band(drawing, kind, -band, inner_y, inner_x + band, inner_y + band, True, (0, inner_x))
    _tap_band(drawing, kind, -band, -band, 0, inner_y + band, False, (0, inner_y))
    _tap_band(drawing, kind, inner_x, -band, inner_x + band, inner_y + band, False, (0, inner_y))
    drawing.pin("tap", "met1", -band + 125, -band + 20, inner_x + band - 125, -20)

    box = (-band - HALO, -band - HALO, inner_x + band + HALO, inner_y + band + HALO)
    if kind == "n":
        drawing.add("nwell", *box)
    device = drawing.finish(_name("tap_ring", kind, "w" + _um(inner_x), "h" + _um(inner_y)), box, origin=(0, 0))
    device.inner = (0.0, 0.0, inner_x / 1000, inner_y / 1000)
    _made[key] = device
    return device


def tap_strip(kind, length, vertical=False):
    """A straight tap of the given boundary length (um), 0.94 um across, terminal tap on met1."""
    key = ("strip", kind, length, vertical)
    if key in _made:
        return _made[key]
    size = nm(length)
    drawing = _Drawing()
    if vertical:
        _tap_band(drawing, kind, HALO, HALO, HALO + 540, size - HALO, False)
        drawing.pin("tap", "met1", HALO + 20, HALO + 125, HALO + 520, size - HALO - 125)
        box = (0, 0, 540 + 2 * HALO, size)
    else:
        _tap_band(drawing, kind, HALO, HALO, size - HALO, HALO + 540, True)
        drawing.pin("tap", "met1", HALO + 125, HALO + 20, size - HALO - 125, HALO + 520)
        box = (0, 0, size, 540 + 2 * HALO)
    if kind == "n":
        drawing.add("nwell", *box)
    device = drawing.finish(_name("tap_strip", kind, _um(size), "v" if vertical else "h"), box)
    _made[key] = device
    return device


def via(bottom, top, width=0.5, height=0.5):
    """A via stack from metal bottom to metal top with landings width x height um on every metal."""
    key = ("via", bottom, top, width, height)
    if key in _made:
        return _made[key]
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"via from {bottom} to {top}")
    size_x, size_y = nm(width), nm(height)
    drawing = _Drawing()

    # draw the landings, each at least its metal's smallest area
    for metal in METALS[low:high + 1]:
        if size_x * size_y < MIN_AREA[metal]:
            raise ValueError(f"a {width} x {height} um landing is under the {metal} area rule")
        drawing.add(metal, 0, 0, size_x, size_y)
        drawing.pin(metal, metal, 0, 0, size_x, size_y)

    # fill each landing with cuts
    for metal in METALS[low:high]:
        cut = ["via", "via2", "via3"][METALS.index(metal)]
        size, space, below, above = CUTS[cut]
        margin = max(below, above)
        xs = _row(margin, size_x - margin, size, space)
        ys = _row(margin, size_y - margin, size, space)
        if not xs or not ys:
            raise ValueError(f"a {width} x {height} um landing holds no {cut}")
        for x in xs:
            for y in ys:
                drawing.add(cut, x, y, x + size, y + size)

    device = drawing.finish(_name("via", bottom, top, _um(size_x), _um(size_y)), (0, 0, size_x, size_y))
    _made[key] = device
    return device


class Leaf(_Boxed):
    """A drawn cell in um on the 5 nm grid, about a horizontal axis at y = 0.

    Devices and other leaves are placed by the lower-left corner of their box. Every shape can be
    drawn again mirrored about the axis with both=True, which is how the differential halves are
    drawn. Port pins are named with pin() and written as text with label().
    """

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = {}

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (x0, y0, x1, y1)

    def put(self, device, x, y, flip=False, mirror=False, both=False):
        """Place a device or a leaf with its box's lower-left corner at (x, y) and return its pins.

        mirror turns it left to right and flip top to bottom, each inside its own box. both also
        places its mirror image about the axis, whose pins are not returned.
        """
        bx0, by0, bx1, by1 = device.box
        ox = grid(x + bx1 if mirror else x - bx0)
        oy = grid(y + by1 if flip else y - by0)
        self.cell.add(gdstk.Reference(device.cell, (ox, oy), rotation=math.pi if mirror else 0,
                                      x_reflection=mirror != flip))
        if both:
            self.put(device, x, -y - (by1 - by0), not flip, mirror)
        pins = {}
        for name, pin in device.pins.items():
            xs = sorted((ox - pin.x0, ox - pin.x1) if mirror else (ox + pin.x0, ox + pin.x1))
            ys = sorted((oy - pin.y0, oy - pin.y1) if flip else (oy + pin.y0, oy + pin.y1))
            pins[name] = Pin(pin.layer, grid(xs[0]), grid(ys[0]), grid(xs[1]), grid(ys[1]))
        return pins

    def ring(self, kind, x0, y0, x1, y1):
        """Place a tap ring around the inner box (x0, y0)-(x1, y1) and return its tap pin."""
        ring = tap_ring(kind, grid(x1 - x0), grid(y1 - y0))
        return self.put(ring, x0 + ring.box[0], y0 + ring.box[1])["tap"]

    def via(self, bottom, top, x, y, width=0.5, height=None, both=False):
        """Place a via stack centred on (x, y)."""
        height = width if height is None else height
        stack = via(bottom, top, width, height)
        # Place the lower copy unflipped, because a stack's cuts can sit up to 2.5 nm off its middle.
        for sign in ((1, -1) if both else (1,)):
            self.put(stack, x - width / 2, sign * y - height / 2)

    def contact(self, x, y, both=False):
        """Place a met1 to met2 via one line wide, centred on (x, y) over a device's bar or pad."""
        self.via("met1", "met2", x, y, LINE, both=both)

    def rect(self, layer, x0, y0, x1, y1, both=False):
        """Draw a rectangle on a named layer, corners in any order."""
        number, datatype = LAYERS[layer]
        (left, right), (low, high) = sorted((grid(x0), grid(x1))), sorted((grid(y0), grid(y1)))
        self.cell.add(gdstk.rectangle((left, low), (right, high), layer=number, datatype=datatype))
        if both:
            self.cell.add(gdstk.rectangle((left, -high), (right, -low), layer=number, datatype=datatype))

    def hline(self, layer, x0, x1, y, width, both=False):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2, both)

    def vline(self, layer, x, y0, y1, width, both=False):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1, both)

    def pin(self, name, layer, x0, y0, x1, y1, draw=False):
        """Name a port on metal, drawing the metal too with draw=True."""
        if draw:
            self.rect(layer, x0, y0, x1, y1)
        xs = sorted((grid(x0), grid(x1)))
        ys = sorted((grid(y0), grid(y1)))
        self.pins[name] = Pin(layer, xs[0], ys[0], xs[1], ys[1])
        return self.pins[name]

    def label(self, names=None):
        """Write each port's name at the middle of its pin, on its metal's label layer."""
        for name in names or self.pins:
            pin = self.pins[name]
            number, datatype = LABELS[pin.layer]
            self.cell.add(gdstk.Label(name, pin.center, layer=number, texttype=datatype))

    def write(self, path, names=None):
        """Label the ports and write the cell with every cell under it to a GDS file."""
        self.label(names)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path))
        print(f"wrote {path}, {self.width:.1f} x {self.height:.1f} um")
