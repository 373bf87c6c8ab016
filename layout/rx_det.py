# Envelope detector leaf

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["ap", "an", "env", "ref", "nb", "vdd", "vss"]

LINE = 0.32     # met2 line over a device's bars or gate pads
TRACK = 0.4     # met3 track
RING = 0.74     # tap ring width beyond its inner box, halo included


class Leaf:
    """Shapes drawn about a horizontal axis at y = 0; the p side above it, the n side mirrored below."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def put(self, device, x, y, flip=False, mirror=False):
        """Place a device's origin at (x, y); flip reflects it about the axis, mirror flips it left to right."""
        x0, _, x1, _ = device.box
        if flip and mirror:
            reference = gdstk.Reference(device.cell, (x + x0 + x1, -y), rotation=math.pi)
        elif mirror:
            reference = gdstk.Reference(device.cell, (x + x0 + x1, y), rotation=math.pi, x_reflection=True)
        elif flip:
            reference = gdstk.Reference(device.cell, (x, -y), x_reflection=True)
        else:
            reference = gdstk.Reference(device.cell, (x, y))
        self.cell.add(reference)
        pins = {}
        for name, pin in device.pins.items():
            left, right = pin.x0, pin.x1
            if mirror:
                left, right = x0 + x1 - pin.x1, x0 + x1 - pin.x0
            low, high = pin.y0 + y, pin.y1 + y
            if flip:
                low, high = -high, -low
            pins[name] = dv.Pin(pin.layer, left + x, low, right + x, high)
        return pins

    def rect(self, layer, x0, y0, x1, y1, both=False):
        dv.rect(self.cell, layer, x0, y0, x1, y1)
        if both:
            dv.rect(self.cell, layer, x0, -y1, x1, -y0)

    def via(self, bottom, top, x, y, size=0.5, both=False):
        """A via stack centred on (x, y); returns its top landing."""
        stack = dv.via(bottom, top, size, size)
        landing = stack.place(self.cell, x - size / 2, y - size / 2)[top]
        if both:
            stack.place(self.cell, x - size / 2, -y - size / 2)
        return landing

    def hline(self, layer, x0, x1, y, width, both=False):
        self.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2, both)

    def vline(self, layer, x, y0, y1, width, both=False):
        self.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), both)

    def shift(self, dy):
        for polygon in self.cell.polygons:
            polygon.translate(0, dy)
        for reference in self.cell.references:
            reference.origin = (reference.origin[0], reference.origin[1] + dy)
        for text in self.cell.labels:
            text.origin = (text.origin[0], text.origin[1] + dy)


def middle(pin):
    return pin.center[1]


def draw():
    leaf = Leaf("rx_det")

    # make the devices
    follower = dv.mosfet("nfet_01v8", 16, 0.35, 2)
    sink = dv.mosfet("nfet_01v8", 4, 1, 1)
    pfet = dv.mosfet("pfet_01v8", 8, 1, 2)
    coupling = dv.mim(11.2, 11.2)
    common = dv.mim(2, 2)
    bias_cap = dv.mim(10, 10)
    hold = dv.mim(5, 5)
    gate_res = dv.resistor(0.35, 20)
    level_res = dv.resistor(1, 75, 2)

    # set the columns from left to right
    half = gate_res.height
    top = half + RING
    left = 0.7
    caps_right = left + coupling.width
    ring_left = caps_right + RING
    x_rp = ring_left
    x_rb = x_rp + gate_res.width
    x_f = x_rb + gate_res.width
    x_l = x_f + follower.width
    x_s = x_l + level_res.width
    ring_right = x_s + sink.width
    x_hold = ring_right + RING
    well_left = x_hold + RING
    right = well_left + 2 * pfet.width + RING

    # place the coupling and common-mode caps by the inputs, ears toward the ring
    y_cp = top - coupling.height
    cp = leaf.put(coupling, left, y_cp, mirror=True)
    leaf.put(coupling, left, y_cp, flip=True, mirror=True)
    y_crp = y_cp - common.height
    crp = leaf.put(common, caps_right - common.width, y_crp, mirror=True)
    leaf.put(common, caps_right - common.width, y_crp, flip=True, mirror=True)

    # centre the vbias cap on the axis between the common-mode caps
    cb = leaf.put(bias_cap, caps_right - bias_cap.width, -bias_cap.height / 2, mirror=True)

    # place the gate resistors with their gr ends at the axis
    rp = leaf.put(gate_res, x_rp, 0)
    leaf.put(gate_res, x_rp, 0, flip=True)
    rb = leaf.put(gate_res, x_rb, -half)

    # stack the followers M1 M3 | M4 M2, so the common-centroid order is also the p/n mirror
    m3 = leaf.put(follower, x_f, 0)
    m1 = leaf.put(follower, x_f, follower.height)
    leaf.put(follower, x_f, 0, flip=True)
    leaf.put(follower, x_f, follower.height, flip=True)

    # place the level resistor with its heads at the bottom
    rl = leaf.put(level_res, x_l, -half)

    # stack the sinks Ms1 Ms2 | Ms2 Ms1 with Mbn above and Mbr below
    # Each sink is drawn as two W=4 halves so that the pair can interleave. LVS merges the halves.
    ms2 = leaf.put(sink, x_s, 0)
    ms1 = leaf.put(sink, x_s, sink.height)
    leaf.put(sink, x_s, 0, flip=True)
    leaf.put(sink, x_s, sink.height, flip=True)
    mbn = leaf.put(sink, x_s, 2 * sink.height)
    mbr = leaf.put(follower, x_s, -2 * sink.height - follower.height, mirror=True)

    # ring the resistors and nfets with substrate taps
    ring = dv.tap_ring("p", ring_right - ring_left, 2 * half)
    ground = leaf.put(ring, ring_left, -half)["tap"]

    # place Mbo mirrored beside Mbp in a well ring at the top right
    well_bottom = half - pfet.height
    well = dv.tap_ring("n", 2 * pfet.width, pfet.height)
    leaf.put(well, well_left, well_bottom)
    mbo = leaf.put(pfet, well_left, well_bottom, mirror=True)
    mbp = leaf.put(pfet, well_left + pfet.width, well_bottom)

    # place the hold caps by the outputs
    ch1 = leaf.put(hold, x_hold, 0)
    leaf.put(hold, x_hold, 0, flip=True)

    # bring ap into both top plates
    y_in = middle(cp["c0"])
    leaf.via("met2", "met4", 0.3, y_in, 0.6, both=True)
    leaf.hline("met4", 0, cp["c0"].x0 + 1, y_in, 0.6, both=True)
    strap = crp["c0"].center[0]
    leaf.rect("met4", strap - 0.5, crp["c0"].y1 - 0.5, strap + 0.5, cp["c0"].y0 + 0.5, both=True)

    # run gp from the ear to Rp and straight across to the M1 gate
    # The gate wire crosses Rb's body rather than its vbias head on the n side, so gp and gn see the same.
    x_pad = m1["g"].center[0]
    x_ear = cp["c1"].center[0]
    for y, x in ((middle(rp["r1"]), rp["r1"].center[0]), (middle(m1["g"]), x_pad)):
        leaf.via("met2", "met3", x_ear, y, both=True)
        leaf.hline("met2", x_ear, x, y, LINE, both=True)
        leaf.via("met1", "met2", x, y, LINE, both=True)

    # join gr over the replica gate pads to Rp, Rn, Rb and the common-mode ears
    y_cr = middle(crp["c1"])
    leaf.vline("met2", x_pad, -y_cr - LINE / 2, y_cr + LINE / 2, LINE)
    leaf.via("met1", "met2", x_pad, middle(m3["g"]), LINE, both=True)
    leaf.via("met2", "met3", crp["c1"].center[0], y_cr, both=True)
    leaf.hline("met2", crp["c1"].center[0], x_pad, y_cr, LINE, both=True)
    y_gr = middle(rp["r0"])
    leaf.hline("met2", rp["r0"].center[0], x_pad, y_gr, LINE, both=True)
    leaf.via("met1", "met2", rp["r0"].center[0], y_gr, LINE, both=True)
    leaf.via("met1", "met2", rb["r1"].center[0], -y_gr, LINE)

    # tie the follower drains to vdd and sources to env and ref, with the vdd line between the two
    x_ref, x_vdd, x_env = (x_f + offset for offset in (1.17, 1.795, 2.42))
    leaf.vline("met2", x_vdd, -middle(m1["d"]) - LINE / 2, top, LINE)
    for pin in (m1["d"], m3["d"]):
        leaf.via("met1", "met2", x_vdd, middle(pin), LINE, both=True)
    leaf.rect("met1", m3["s"].x0, -m3["s"].y1, m3["s"].x1, m3["s"].y1)
    leaf.via("met1", "met2", x_ref, middle(m3["s"]), LINE, both=True)

    # run the ref lines as far as the env lines, so both outputs carry the same wire
    leaf.vline("met2", x_ref, -middle(m1["s"]) - LINE / 2, middle(m1["s"]) + LINE / 2, LINE)
    leaf.vline("met2", x_env, -middle(m1["s"]) - LINE / 2, middle(m1["s"]) + LINE / 2, LINE)
    leaf.via("met1", "met2", x_env, middle(m1["s"]), LINE, both=True)

    # tie the sink drains to env and ref, and the sources to the ring and to a vss line between them
    x_senv, x_svss, x_sref = (x_s + offset for offset in (1.17, 1.795, 2.42))
    leaf.vline("met2", x_svss, -middle(ms1["d"]) - LINE / 2, middle(mbn["s"]) + LINE / 2, LINE)
    for y in (0, middle(ms1["s"]), -middle(ms1["s"]), middle(mbn["s"])):
        leaf.via("met1", "met2", x_svss, y, LINE)
    leaf.vline("met2", x_senv, -middle(ms1["d"]) - LINE / 2, middle(ms1["d"]) + LINE / 2, LINE)
    leaf.via("met1", "met2", x_senv, middle(ms1["d"]), LINE, both=True)
    leaf.vline("met2", x_sref, -middle(ms1["d"]) - LINE / 2, middle(ms1["d"]) + LINE / 2, LINE)
    leaf.via("met1", "met2", x_sref, middle(ms2["d"]), LINE, both=True)
    band = ring_right + 0.3
    leaf.rect("met1", ms2["s"].x0, -ms2["s"].y1, band, ms2["s"].y1)
    leaf.rect("met1", ms1["s"].x0, ms1["s"].y0, band, ms1["s"].y1, both=True)
    leaf.rect("met1", mbn["s"].x0, mbn["s"].y0, band, mbn["s"].y1)

    # take env and ref out on equal tracks, through the hold caps' top plates to the right edge
    y_out = middle(ch1["c0"])
    start = x_ref - 0.25
    stack = x_hold - 0.3
    for sign, taps in ((1, (x_env, x_senv)), (-1, (x_ref, x_sref))):
        y = sign * y_out
        leaf.hline("met3", start, stack, y, TRACK)
        for x in taps:
            leaf.via("met2", "met3", x, y)
        leaf.via("met3", "met4", stack, y)
        leaf.hline("met4", stack - 0.25, right, y, 0.5)
        leaf.via("met2", "met4", right - 0.3, y, 0.6)

    # tie the hold and bias cap bottom plates to the ring
    y_ear = ch1["c1"].y0 + 0.6
    leaf.via("met1", "met3", ch1["c1"].center[0], y_ear, both=True)
    leaf.hline("met1", ring_right + 0.1, ch1["c1"].center[0], y_ear, 0.5, both=True)
    y_ear = bias_cap.height / 4
    leaf.via("met1", "met3", cb["c1"].center[0], y_ear, both=True)
    leaf.hline("met1", cb["c1"].center[0], ring_left - 0.1, y_ear, 0.5, both=True)

    # run vbias over the ring's right side to Rb, Mbr, Mbo and the bias cap
    x_bias = ring_right + 0.27
    y_rb = rb["r0"].y0 + 0.4
    y_mbo = middle(mbo["d"])
    leaf.vline("met2", x_bias, y_rb - 0.25, y_mbo + LINE / 2, LINE)
    leaf.via("met1", "met3", rb["r0"].center[0], y_rb)
    leaf.hline("met3", rb["r0"].center[0], x_bias, y_rb, TRACK)
    leaf.via("met2", "met3", x_bias, y_rb)
    leaf.hline("met2", x_bias, mbo["d"].x0 + 0.8, y_mbo, LINE)
    leaf.via("met1", "met2", mbo["d"].x0 + 0.8, y_mbo, LINE)
    leaf.via("met2", "met4", x_bias, 0, 0.6)
    leaf.hline("met4", cb["c0"].x1 - 1, x_bias, 0, 0.6)

    # connect Mbr as a diode over the level resistor
    leaf.rect("met1", mbr["d"].x1 - 0.2, middle(mbr["g"]) - 0.1, mbr["g"].x0 + 0.25, middle(mbr["d"]))
    leaf.via("met1", "met2", mbr["g"].center[0], middle(mbr["g"]), LINE)
    leaf.hline("met2", mbr["g"].center[0], x_bias, middle(mbr["g"]), LINE)
    leaf.rect("met1", rl["r1"].x0, mbr["s"].y0 - 0.35, mbr["s"].x0 + 0.3, mbr["s"].y1 - 0.25)
    leaf.rect("met1", rl["r0"].x0, ground.y1 - 0.2, rl["r0"].x1, rl["r0"].y0 + 0.1)

    # run nb up over the sink gate pads
    x_nb = ms1["g"].center[0]
    leaf.vline("met2", x_nb, -top, middle(mbn["g"]) + LINE / 2, LINE)
    for pin in (ms1["g"], ms2["g"]):
        leaf.via("met1", "met2", x_nb, middle(pin), LINE, both=True)
    leaf.via("met1", "met2", x_nb, middle(mbn["g"]), LINE)

    # take pbias from Mbn to the pfet gates, Mbp as a diode
    x_pbias = well_left + 4.2
    leaf.rect("met1", mbo["g"].x0, mbo["g"].y0, mbp["g"].x1, mbp["g"].y1)
    leaf.rect("met1", mbp["g"].x1 - 0.2, middle(mbp["g"]), mbp["d"].x0 + 0.3, middle(mbp["d"]) + 0.05)
    leaf.via("met1", "met3", x_s + 2.0, middle(mbn["d"]))
    leaf.hline("met3", x_s + 2.0, x_pbias, middle(mbn["d"]), TRACK)
    leaf.via("met2", "met3", x_pbias, middle(mbn["d"]))
    leaf.vline("met2", x_pbias, middle(mbn["d"]), middle(mbp["g"]) + LINE / 2, LINE)
    leaf.via("met1", "met2", x_pbias, middle(mbp["g"]), LINE)

    # tie the pfet sources to the well ring and the well ring to the vdd line
    for pin in (mbo["s"], mbp["s"]):
        leaf.rect("met1", pin.x0, well_bottom - 0.3, pin.x1, pin.y0 + 0.1)
    y_rail = half + 0.27
    leaf.via("met1", "met3", well_left + 6.0, y_rail)
    leaf.hline("met3", x_vdd, well_left + 6.0, y_rail, TRACK)
    leaf.via("met2", "met3", x_vdd, y_rail)

    # put the ports on met2 at the edges
    pins = {
        "ap": dv.Pin("met2", 0, y_in - 0.3, 0.6, y_in + 0.3),
        "an": dv.Pin("met2", 0, -y_in - 0.3, 0.6, -y_in + 0.3),
        "env": dv.Pin("met2", right - 0.6, y_out - 0.3, right, y_out + 0.3),
        "ref": dv.Pin("met2", right - 0.6, -y_out - 0.3, right, -y_out + 0.3),
        "nb": dv.Pin("met2", x_nb - 0.25, -top, x_nb + 0.25, -top + 0.6),
        "vdd": dv.Pin("met2", x_vdd - 0.25, top - 0.6, x_vdd + 0.25, top),
        "vss": dv.Pin("met2", rl["r0"].center[0] - 0.25, -top, rl["r0"].center[0] + 0.25, ground.y1),
    }
    for name in ("nb", "vdd", "vss"):
        pin = pins[name]
        leaf.rect("met2", pin.x0, pin.y0, pin.x1, pin.y1)
    leaf.via("met1", "met2", pins["vss"].center[0], middle(ground))

    # move the lower left corner to the origin
    leaf.shift(top)
    moved = {}
    for name, pin in pins.items():
        pin = pin.moved(0, top)
        moved[name] = dv.Pin(pin.layer, *(round(value, 3) for value in (pin.x0, pin.y0, pin.x1, pin.y1)))
    return leaf.cell, moved


if __name__ == "__main__":
    cell, pins = draw()
    for name in PORTS:
        dv.label(cell, name, pins[name])
    path = ROOT / "build" / "gds" / "rx_det.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    dv.write_gds(cell, str(path))
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"wrote {path.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
