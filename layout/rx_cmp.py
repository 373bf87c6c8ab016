# Schmitt comparator leaf

from pathlib import Path

import devices as dv
from devices import LINE, RING, TRACK

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["env", "ref", "rdy", "out", "nb", "vdd", "vss"]

# device sizes as drawn, one half's size where a device is split into equal halves
DEVICES = {
    # bias mirror, four units in 4 um fingers
    "Mbn": ("nfet_01v8", 16, 1, 4),
    "Mbp": ("pfet_01v8", 32, 1, 8),
    # input pair, each side two halves, with dummies at the row ends, and its tail in two halves
    "Mi": ("pfet_01v8", 72, 0.15, 3),
    "dummy": ("pfet_01v8", 24, 0.15, 1),
    "Mt": ("pfet_01v8", 96, 1, 12),
    # trip currents
    "Mo": ("pfet_01v8", 23.6, 1, 2),
    "Mh": ("pfet_01v8", 2, 1, 1),
    "Mh1": ("pfet_01v8", 2, 0.15, 1),
    # loads
    "Rl": ("res", 1, 5.6),
    # second stage, its tail in two halves of 12 um fingers, which keep it within the stage's columns
    "Mt2": ("pfet_01v8", 72, 1, 6),
    "Ma": ("pfet_01v8", 48, 0.15, 8),
    "Mc": ("nfet_01v8", 12, 0.25, 3),
    # squarer
    "Mzn": ("nfet_01v8", 6, 0.25, 2),
    "Mzp": ("pfet_01v8", 24, 1, 3),
    # pulse filter: inverters, resistors in two parts, switches, MIMs, and the comparing pair in halves
    "Man": ("nfet_01v8", 1, 0.15, 1),
    "Map": ("pfet_01v8", 2, 0.15, 1),
    "Rf1": ("res", 0.35, 16),
    "Rf2": ("res", 0.35, 15),
    "Msa": ("pfet_01v8", 2, 0.15, 1),
    "Msb": ("nfet_01v8", 1, 0.15, 1),
    "Cf": ("mim", 7, 7),
    "Mft": ("nfet_01v8", 4, 1, 1),
    "Mf": ("nfet_01v8", 1, 0.15, 1),
    "Mfp": ("pfet_01v8", 2, 0.15, 1),
    "Mgn": ("nfet_01v8", 1, 0.15, 1),
    "Mgp": ("pfet_01v8", 2, 0.15, 1),
    # settle delay
    "Mrn": ("nfet_01v8", 0.42, 0.15, 1),
    "Mrp": ("pfet_01v8", 0.84, 0.15, 1),
    "Mclear": ("nfet_01v8", 1, 0.15, 1),
    "Mcharge": ("pfet_01v8", 0.42, 1, 1),
    "Cdelay": ("mim", 3.5, 3.5),
    "Mtn": ("nfet_01v8", 1, 0.15, 1),
    "Mtp": ("pfet_01v8", 2, 0.15, 1),
    # gate and output driver
    "Mn": ("nfet_01v8", 1, 0.15, 1),
    "Mp": ("pfet_01v8", 1, 0.15, 1),
    "Mon": ("nfet_01v8", 2, 0.15, 1),
    "Mop": ("pfet_01v8", 4, 0.15, 1),
}

# Each filter resistor's ring is as tall as one 51.25 um body and holds both parts, 31 um in all, with 15 um to
# spare. The MIM-side part hangs from the top and the driver-side part from it, so only the fdrv end moves
# when a length does.
FILTER_LONGEST = 51.25

# Wires of the 480 and 360 uA tails and of the supplies are sized for 0.65 mA/um on met1 and met2
# and 1.5 mA/um on met3 and met4. The kit's SkyWater SKY130 Process Design Rules (section G2a,
# Periphery Rules, rule x.4) leave electromigration to electrical rules that are not published, so
# these limits are the open_pdks maintainers' estimates for SKY130's aluminium layers.
TAIL_WIRE = 1.0     # met2, 0.65 mA
RAIL = 0.8          # met3 and met4, 1.2 mA
PIN_WIDE = 2.0      # supply pins on met2, 1.3 mA

WELL_GAP = 1.27     # n-well to an n-well on another net
PIN = 0.6
NAND_SHIFT = 2.4    # moves the gate's settled pad clear of the settledb track below it
DELAY_SHIFT = 4.22  # starts tier B to the right, so the settled track runs right to the gate's pad, clear of Cdelay
X_LEFT = 3.2        # left edge of the tail rings, clear of the input pins and the left vdd spine

# horizontal tracks on met3, mirrored about the axis where both signs are drawn
GATE_IN = 7.0       # env above, ref below
FEEDBACK = 3.1      # out above, nd below
ZB = -4.2
BIAS_RAIL = 27.5    # pbias, above and below
VDD_RAIL = 28.5     # on met4, above and below
VSS_BUS = -21.5

# logic rows: pfets above the channel, nfets below it
LOGIC_P = 1.0
LOGIC_N = -0.48
CHANNEL = (0.9, 0.1, -0.7)


def make(name):
    kind, *size = DEVICES[name]
    if kind == "res":
        return dv.resistor(*size)
    if kind == "mim":
        return dv.mim(*size)
    return dv.mosfet(kind, *size)


def draw():
    leaf = dv.Leaf("rx_cmp")
    d = {name: make(name) for name in DEVICES}
    grown = dv.resistor(DEVICES["Rf1"][1], FILTER_LONGEST)
    half, dummy, tail = d["Mi"], d["dummy"], d["Mt"]

    # set the columns from left to right
    quad_width = 2 * dummy.width + 4 * half.width
    row = half.height / 2
    x_t = X_LEFT
    x_q = x_t + dv.grid((tail.width - quad_width) / 2)
    y_t = row + 2 * RING + WELL_GAP
    y1_track = dv.grid(row + RING + WELL_GAP / 2)
    x_l = x_t + tail.width + 2 * RING
    x_h = x_l + d["Rl"].width + 2 * RING
    trip_width = max(d["Mo"].width, d["Mh"].width, d["Mh1"].width)
    x_p2 = x_h + trip_width + 2 * RING + WELL_GAP
    x_m = x_p2 + d["Ma"].width + 2 * RING
    x_pbias = x_m + d["Mc"].width + RING + 0.47
    x_nb = x_pbias + 0.7
    x7 = x_nb + 0.41 + RING
    half_height = grown.height / 2 + RING
    top, bottom = half_height, -half_height

    # set the filter's rows: the MIMs under the vdd rail, the comparing pair, then the inverters
    res, cap = d["Rf1"], d["Cf"]
    unit, unit_p = d["Mf"], d["Mfp"]
    y_cap = VDD_RAIL - RAIL / 2 - cap.height
    y_pp = dv.grid(y_cap - RING - unit_p.height)
    y_pair = y_pp - 2 * RING - unit.height
    y_ft = y_pair - d["Mft"].height
    y_ip = -6.0
    y_in = y_ip - 2 * RING - d["Man"].height
    y_fm = dv.grid(y_pair + unit.height + 0.25)
    y_fo = y_fm + 0.8

    # ring the input pair in a well of its own, tied to tail
    leaf.ring("n", x_q, -row, x_q + quad_width, row)

    # place the pair in one row as A B B A, the B halves flipped
    # Flipping B puts the y1 drains and env gates above the axis and the y2 drains and ref
    # gates below it, so the two sides are wired as mirror images without a crossing.
    halves = []
    x = x_q + dummy.width
    for flip, mirrored in ((False, False), (True, False), (True, True), (False, True)):
        halves.append(leaf.put(half, x, -row, flip=flip, mirror=mirrored))
        x += half.width
    sides = list(zip(halves, (1, -1, -1, 1)))

    # tie each source bar to the ring on its own side
    for pins, sign in sides:
        s = pins["s"]
        leaf.rect("met1", s.x0, s.y, s.x1, -sign * (row + 0.4))

    # end the row with dummies tied to the well
    for x, mirrored in ((x_q, False), (x_q + quad_width - dummy.width, True)):
        pins = leaf.put(dummy, x, -row, mirror=mirrored)
        g, dr, s = pins["g"], pins["d"], pins["s"]
        leaf.rect("met1", min(g.x0, dr.x0), g.y0, max(g.x1, dr.x1), row + 0.4)
        leaf.rect("met1", s.x0, -row - 0.4, s.x1, s.y)

    # take the A drains up to y1 and the B drains down to y2
    for pins, sign in sides:
        x = pins["d"].x
        leaf.contact(x, pins["d"].y)
        leaf.vline("met2", x, pins["d"].y, sign * y1_track, LINE)
        leaf.via("met2", "met3", x, sign * y1_track)

    # bring env in to the A gates and ref to the B gates
    # Both lines run on to the far A gate, so env and ref carry the same wire.
    x_far = halves[3]["g"].x
    leaf.rect("met2", 0, GATE_IN - PIN / 2, PIN, GATE_IN + PIN / 2, both=True)
    leaf.via("met2", "met3", PIN / 2, GATE_IN, both=True)
    leaf.hline("met3", PIN / 2, x_far + 0.25, GATE_IN, TRACK, both=True)
    for pins, sign in sides:
        x = pins["g"].x
        leaf.contact(x, pins["g"].y)
        leaf.vline("met2", x, sign * GATE_IN, pins["g"].y, LINE)
        leaf.via("met2", "met3", x, sign * GATE_IN)

    # place the tail halves above and below the pair, drains facing it, each in a vdd ring
    mt = leaf.put(tail, x_t, y_t, flip=True, both=True)
    leaf.ring("n", x_t, y_t, x_t + tail.width, y_t + tail.height)
    leaf.ring("n", x_t, -y_t - tail.height, x_t + tail.width, -y_t)
    s = mt["s"]
    leaf.rect("met1", s.x0, s.y0, s.x1, y_t + tail.height + 0.3, both=True)

    # feed each half's 240 uA into the pair's ring at the middle of the row
    # The strap is 1 um of met2 (0.65 mA), and the ring spreads it to two halves of 120 uA.
    x_feed = halves[1]["s"].x1 + (halves[2]["s"].x0 - halves[1]["s"].x1) / 2
    y_drain = mt["d"].y
    y_band = row + 0.27
    leaf.via("met1", "met2", x_feed, y_drain, TAIL_WIRE, 0.5, both=True)
    leaf.via("met1", "met2", x_feed, y_band, TAIL_WIRE, 0.5, both=True)
    leaf.vline("met2", x_feed, y_band - 0.25, y_drain + 0.25, TAIL_WIRE, both=True)

    # place the loads as mirror images, Rl1 above and Rl2 below, y1 and y2 at the axis
    span = d["Rl"].height
    leaf.ring("p", x_l, -span, x_l + d["Rl"].width, span)
    rl = leaf.put(d["Rl"], x_l, 0, both=True)
    r0, r1 = rl["r0"], rl["r1"]
    leaf.rect("met1", r1.x0, r1.y0, r1.x1, span + 0.3, both=True)
    leaf.via("met1", "met3", r0.x, r0.y, both=True)
    leaf.vline("met3", r0.x, r0.y, y1_track + TRACK / 2, TRACK, both=True)

    # stack the trip currents about the axis in a vdd well, Mh1 and Mh2 as mirror images
    # Mo sits above Mh1 and Mh below Mh2, both at L 1 um, so each side of the pair carries one source.
    mh1 = leaf.put(d["Mh1"], x_h, 0, both=True)
    mo = leaf.put(d["Mo"], x_h, d["Mh1"].height, flip=True)
    mh = leaf.put(d["Mh"], x_h, -d["Mh1"].height - d["Mh"].height)
    trip_top = d["Mh1"].height + d["Mo"].height
    leaf.ring("n", x_h, -trip_top, x_h + trip_width, trip_top)
    leaf.rect("met1", mo["s"].x0, mo["s"].y0, mo["s"].x1, trip_top + 0.3)
    leaf.rect("met1", mh["s"].x0, -trip_top - 0.3, mh["s"].x1, mh["s"].y1)

    # run y1 and y2 on to the Mh1 and Mh2 drains, Mo's drain beside Mh1's
    x_c4 = mh1["d"].x
    leaf.rect("met1", mh1["d"].x0, mh1["d"].y0, mh1["d"].x1, mo["d"].y1)
    x_left = halves[0]["d"].x
    leaf.hline("met3", x_left, x_c4, y1_track, TRACK, both=True)
    leaf.via("met2", "met3", x_c4, y1_track, both=True)
    leaf.vline("met2", x_c4, mh1["d"].y, y1_track, LINE, both=True)
    leaf.contact(x_c4, mh1["d"].y, both=True)

    # join the Mh1 and Mh2 sources on the axis and take Mh's drain up to them
    x_hyst = mh["d"].x1 - 0.4
    leaf.rect("met1", mh1["s"].x0, -0.7, x_hyst + 0.4, 0.7)
    leaf.contact(x_hyst, mh["d"].y)
    leaf.contact(x_hyst, 0)
    leaf.vline("met2", x_hyst, mh["d"].y, 0, LINE)

    # bring out to Mh1's gate and nd to Mh2's
    x_gate = mh1["g"].x
    leaf.contact(x_gate, mh1["g"].y, both=True)
    leaf.vline("met2", x_gate, mh1["g"].y, FEEDBACK, LINE, both=True)
    leaf.via("met2", "met3", x_gate, FEEDBACK, both=True)

    # place the second stage pair in a tail2 well, Ma above and Mb flipped below
    pair2 = d["Ma"]
    ma = leaf.put(pair2, x_p2, 0, both=True)
    leaf.ring("n", x_p2, -pair2.height, x_p2 + pair2.width, pair2.height)
    leaf.rect("met1", x_p2 - 0.5, -0.7, x_p2 + pair2.width + 0.5, 0.7)
    stage2_gate = ma["g"].y
    leaf.via("met1", "met3", ma["g"].x, stage2_gate, both=True)
    leaf.hline("met3", x_c4, ma["g"].x, stage2_gate, TRACK, both=True)
    leaf.via("met2", "met3", x_c4, stage2_gate, both=True)

    # place the tail2 halves above and below the pair, drains facing it, each in a vdd ring
    tail2 = d["Mt2"]
    y_t2 = pair2.height + 2 * RING + WELL_GAP
    mt2 = leaf.put(tail2, x_p2, y_t2, flip=True, both=True)
    leaf.ring("n", x_p2, y_t2, x_p2 + tail2.width, y_t2 + tail2.height)
    leaf.ring("n", x_p2, -y_t2 - tail2.height, x_p2 + tail2.width, -y_t2)
    s = mt2["s"]
    leaf.rect("met1", s.x0, s.y0, s.x1, y_t2 + tail2.height + 0.3, both=True)

    # feed each half's 180 uA into the pair's ring on 1 um of met2 (0.65 mA)
    x_feed = x_p2 + 2.5
    y_drain = mt2["d"].y
    y_band = pair2.height + 0.27
    leaf.via("met1", "met2", x_feed, y_drain, TAIL_WIRE, 0.5, both=True)
    leaf.via("met1", "met2", x_feed, y_band, TAIL_WIRE, 0.5, both=True)
    leaf.vline("met2", x_feed, y_band - 0.25, y_drain + 0.25, TAIL_WIRE, both=True)

    # place the nmos mirror, Mc above and Md flipped below, sources on the axis
    mirror = d["Mc"]
    mc = leaf.put(mirror, x_m, 0, both=True)
    leaf.ring("p", x_m, -mirror.height, x_m + mirror.width, mirror.height)
    leaf.rect("met1", x_m - 0.5, -0.7, x_m + mirror.width + 0.5, 0.7)
    g, dr = mc["g"], mc["d"]
    leaf.rect("met1", g.x1 - 0.2, g.y, dr.x0 + 0.3, dr.y + 0.05)
    leaf.contact(g.x, g.y, both=True)
    leaf.vline("met2", g.x, -g.y, g.y, LINE)

    # join da and z from the pair's drains to the mirror's
    x_da = ma["d"].x1 - 0.5
    x_z = x_m + 2.4
    y_da = ma["d"].y
    leaf.contact(x_da, y_da, both=True)
    leaf.hline("met2", x_da, x_z, y_da, LINE, both=True)
    leaf.contact(x_z, mc["d"].y, both=True)
    leaf.vline("met2", x_z, mc["d"].y, y_da, LINE)
    leaf.vline("met2", x_z, -y_da, -mc["d"].y, LINE)

    # set the logic rings: tier A on the axis, tier B below it, Cdelay at the right of tier B
    tier_a = [("Mzp", "Mzn", False), ("Mgp", "Mgn", False), (None, None, False), ("Mp", "Mn", False),
              ("Mp", "Mn", True), ("Mop", "Mon", False)]
    tier_b = [("Mrp", "Mrn"), ("Mcharge", "Mclear"), ("Mrp", "Mrn"), ("Mtp", "Mtn")]
    a_end = x7 + sum(max(d[p].width, d[n].width) if p else NAND_SHIFT for p, n, _ in tier_a)
    b_end = x7 + DELAY_SHIFT + sum(max(d[p].width, d[n].width) for p, n in tier_b)
    logic_width = max(a_end, b_end + d["Cdelay"].width) - x7
    tall_p = max(d[p].height for p, _, _ in tier_a if p)
    tall_n = max(d[n].height for _, n, _ in tier_a if n)
    tall_b = max([d[p].height for p, _ in tier_b] + [d[n].height for _, n in tier_b] + [d["Cdelay"].height])
    upper_row = LOGIC_P + tall_p
    row_a = LOGIC_N - tall_n
    row_b = row_a - tall_b
    ring_b_top = row_b - 2 * RING
    ring_b_bottom = ring_b_top - tall_b
    lower_channel = (dv.grid(row_b + 0.01), dv.grid(row_b - 0.79))
    leaf.ring("n", x7, LOGIC_P, x7 + logic_width, upper_row)
    leaf.ring("p", x7, row_b, x7 + logic_width, LOGIC_N)
    leaf.ring("n", x7, ring_b_bottom, x7 + logic_width, ring_b_top)
    leaf.rect("met1", x7 - 0.5, row_a - 0.7, x7 + logic_width + 0.5, row_a + 0.7)

    # place tier A: pfets flipped over nfets, drains and gates facing the channel
    upper, lower_row = [], []
    x = x7
    for p_name, n_name, mirrored in tier_a:
        if p_name is None:
            x += NAND_SHIFT
            continue
        p_dev, n_dev = d[p_name], d[n_name]
        upper.append(leaf.put(p_dev, x, LOGIC_P, flip=True, mirror=mirrored))
        lower_row.append(leaf.put(n_dev, x, LOGIC_N - n_dev.height, mirror=mirrored))
        x += max(p_dev.width, n_dev.width)
    mzp, mgp, mp1, mp2, mop = upper
    mzn, mgn, mn1, mn2, mon = lower_row
    for pins in (mzp, mgp, mp1, mp2, mop):
        leaf.rect("met1", pins["s"].x0, pins["s"].y0, pins["s"].x1, upper_row + 0.3)
    for pins in (mzn, mgn, mn2, mon):
        leaf.rect("met1", pins["s"].x0, row_a, pins["s"].x1, pins["s"].y1)

    # place tier B: nfets flipped in the p ring's lower row, pfets under them
    upper, lower_row = [], []
    x = x7 + DELAY_SHIFT
    for p_name, n_name in tier_b:
        p_dev, n_dev = d[p_name], d[n_name]
        lower_row.append(leaf.put(n_dev, x, row_b, flip=True))
        upper.append(leaf.put(p_dev, x, ring_b_top - p_dev.height))
        x += max(p_dev.width, n_dev.width)
    mrp, mcharge, msp, mtp = upper
    mrn, mclear, msn, mtn = lower_row
    for pins in upper:
        leaf.rect("met1", pins["s"].x0, ring_b_bottom - 0.3, pins["s"].x1, pins["s"].y1)
    for pins in lower_row:
        leaf.rect("met1", pins["s"].x0, pins["s"].y0, pins["s"].x1, row_a)

    def drains(p_pins, n_pins, x=None):
        """A met2 line joining a pfet's and an nfet's drain bars; returns its x."""
        if x is None:
            x = (max(p_pins["d"].x0, n_pins["d"].x0) + min(p_pins["d"].x1, n_pins["d"].x1)) / 2
        x = dv.grid(x)
        leaf.contact(x, p_pins["d"].y)
        leaf.contact(x, n_pins["d"].y)
        leaf.vline("met2", x, n_pins["d"].y, p_pins["d"].y, LINE)
        return x

    def gates(p_pins, n_pins):
        """A met2 line joining a pfet's and an nfet's gate pads; returns its x."""
        x = p_pins["g"].x
        leaf.contact(x, p_pins["g"].y)
        leaf.contact(x, n_pins["g"].y)
        leaf.vline("met2", x, n_pins["g"].y, p_pins["g"].y, LINE)
        return x

    def track(y, x0, x1):
        """A met3 track at y between two met2 lines, with a via on each."""
        leaf.via("met2", "met3", x0, y)
        leaf.via("met2", "met3", x1, y)
        leaf.hline("met3", x0, x1, y, TRACK)

    # square up z into zb
    x_zb = drains(mzp, mzn)
    y = mzn["g"].y
    leaf.vline("met2", x_z, -mc["d"].y, y, LINE)
    leaf.via("met2", "met3", x_z, y)
    leaf.via("met1", "met3", mzn["g"].x, y)
    leaf.hline("met3", x_z, mzn["g"].x, y, TRACK)
    leaf.vline("met2", x_zb, ZB, mzn["d"].y, LINE)

    # invert fo into det
    x_g = gates(mgp, mgn)
    x_det = drains(mgp, mgn)
    leaf.vline("met2", x_g, mgp["g"].y, y_fo, LINE)
    leaf.via("met2", "met3", x_g, y_fo)

    # gate det with settled into nd
    x_n1 = gates(mp1, mn1)
    track(CHANNEL[1], x_det, x_n1)
    x_nd = drains(mp1, mn1)
    leaf.rect("met1", mp1["d"].x0, mp1["d"].y0, mp2["d"].x1, mp1["d"].y1)
    x_settled = mp2["g"].x
    leaf.contact(x_settled, mp2["g"].y)
    leaf.contact(x_settled, mn2["g"].y)
    leaf.vline("met2", x_settled, lower_channel[0], mp2["g"].y, LINE)
    x_nx = mn2["d"].x
    leaf.contact(x_nx, mn2["d"].y)
    leaf.vline("met2", x_nx, mn1["s"].y, mn2["d"].y, LINE)
    leaf.hline("met2", mn1["s"].x, x_nx, mn1["s"].y, LINE)
    leaf.contact(mn1["s"].x, mn1["s"].y)

    # drive out from nd
    x_o = mop["g"].x
    leaf.contact(x_o, mop["g"].y)
    leaf.contact(x_o, mon["g"].y)
    leaf.vline("met2", x_o, -FEEDBACK, mop["g"].y, LINE)
    track(CHANNEL[2], x_nd, x_o)
    x_out = drains(mop, mon)
    leaf.vline("met2", x_out, mop["d"].y, FEEDBACK, LINE)
    leaf.via("met2", "met3", x_out, FEEDBACK)
    leaf.via("met2", "met3", x_o, -FEEDBACK)
    leaf.hline("met3", x_gate, x_o, -FEEDBACK, TRACK)

    # place Mbp under the upper vdd rail and Mbn flipped over the vss bus, each in a ring of its own
    # Both sit in strips that the logic leaves free above and below it, so the outline does not grow.
    bias_p, bias_n = d["Mbp"], d["Mbn"]
    y_mbp = VDD_RAIL - 0.27 - bias_p.height
    y_mbn = ring_b_bottom - 2 * RING - bias_n.height
    mbp = leaf.put(bias_p, x7, y_mbp)
    mbn = leaf.put(bias_n, x7, y_mbn, flip=True)
    leaf.ring("n", x7, y_mbp, x7 + bias_p.width, y_mbp + bias_p.height)
    leaf.ring("p", x7, y_mbn, x7 + bias_n.width, y_mbn + bias_n.height)
    leaf.rect("met1", mbp["s"].x0, y_mbp - 0.3, mbp["s"].x1, mbp["s"].y1)
    leaf.rect("met1", mbn["s"].x0, mbn["s"].y0, mbn["s"].x1, y_mbn + bias_n.height + 0.3)

    # tie Mbp's ring to the vdd rail above it and Mbn's source to the vss bus over it
    leaf.via("met1", "met4", x7 + bias_p.width - 1.0, VDD_RAIL)
    leaf.via("met1", "met3", mbn["s"].x0 + 0.5, mbn["s"].y)

    # connect Mbp as a diode and take both drains to the pbias rails
    g, dr = mbp["g"], mbp["d"]
    leaf.rect("met1", g.x1 - 0.2, g.y, dr.x0 + 0.3, dr.y)
    x_bias = mbn["d"].x
    for pins, sign in ((mbp, 1), (mbn, -1)):
        leaf.contact(x_bias, pins["d"].y)
        leaf.vline("met2", x_bias, sign * BIAS_RAIL, pins["d"].y, LINE)
        leaf.via("met2", "met3", x_bias, sign * BIAS_RAIL)

    # bring nb across from the pin's line to Mbn's gate
    leaf.contact(mbn["g"].x, mbn["g"].y)
    leaf.hline("met2", x_nb, mbn["g"].x, mbn["g"].y, LINE)

    # invert rdy into rdyb, which clears rdyc while Mcharge charges it
    x_rdy = gates(mrp, mrn)
    leaf.vline("met2", x_rdy, bottom, mrp["g"].y, LINE)
    x_rdyb = drains(mrp, mrn)
    x_clear = mclear["g"].x
    leaf.contact(x_clear, mclear["g"].y)
    leaf.vline("met2", x_clear, lower_channel[0], mclear["g"].y, LINE)
    track(lower_channel[0], x_rdyb, x_clear)
    x_rdyc = drains(mcharge, mclear)

    # square rdyc into settledb and settled
    x_s = gates(msp, msn)
    track(lower_channel[0], x_rdyc, x_s)
    x_settledb = drains(msp, msn)
    x_ts = gates(mtp, mtn)
    track(lower_channel[0], x_settledb, x_ts)
    x_done = drains(mtp, mtn)
    track(lower_channel[0], x_done, x_settled)

    # hang Cdelay on rdyc
    # Its top plate is reached on met4 from a via outside its box, because no other met3 may run inside it.
    cd = leaf.put(d["Cdelay"], x7 + logic_width - d["Cdelay"].width, row_b)
    x_top = cd["c0"].x
    leaf.via("met2", "met3", x_rdyc, lower_channel[1])
    leaf.hline("met3", x_rdyc, x_top, lower_channel[1], TRACK)
    leaf.via("met3", "met4", x_top, lower_channel[1])
    leaf.vline("met4", x_top, lower_channel[1], cd["c0"].y, 0.6)
    y_ear = cd["c1"].y1 - 0.6
    leaf.via("met1", "met3", cd["c1"].x, y_ear)
    leaf.vline("met1", cd["c1"].x, y_ear, row_a, 0.5)

    # set the filter's columns: Rfa, Cfa over the pair, Cfb, Rfb, mirrored about x_c
    x_ra = x7 + logic_width + 2 * RING
    x_mid = x_ra + res.width + RING
    x_c = x_mid + cap.width
    x_rb = x_c + cap.width + RING
    right = x_rb + res.width + RING

    # ring each filter resistor with substrate taps, its MIM-side part at the top and the driver-side part under it
    y_far = grown.height / 2 - d["Rf2"].height
    y_near = y_far - d["Rf1"].height
    for x in (x_ra, x_rb):
        leaf.ring("p", x, -grown.height / 2, x + res.width, grown.height / 2)
    rfa2 = leaf.put(d["Rf2"], x_ra, y_far)
    rfa1 = leaf.put(d["Rf1"], x_ra, y_near)
    rfb2 = leaf.put(d["Rf2"], x_rb, y_far, mirror=True)
    rfb1 = leaf.put(d["Rf1"], x_rb, y_near, mirror=True)

    # place Cfa and Cfb as mirror images, ears toward the resistor rings
    cfa = leaf.put(cap, x_mid, y_cap)
    cfb = leaf.put(cap, x_c, y_cap, mirror=True)

    # place the comparing pair A B B A with the B pads facing on the axis, its tail below
    # The pair is common-centroid: Mf1 is the two outer units on fa, Mf2 the two inner ones on fb.
    units = []
    for x, mirrored in ((x_c - 2 * unit.width, False), (x_c - unit.width, True), (x_c, False),
                        (x_c + unit.width, True)):
        units.append(leaf.put(unit, x, y_pair, mirror=mirrored))
    a_left, b_left, b_right, a_right = units
    mft = leaf.put(d["Mft"], x_c - dv.grid(d["Mft"].width / 2), y_ft)
    leaf.ring("p", x_c - 2 * unit.width, y_ft, x_c + 2 * unit.width, y_pair + unit.height)

    # place the mirror Mf3 and Mf4 over the pair, gates facing on the axis
    mf3 = leaf.put(unit_p, x_c - unit_p.width, y_pp, flip=True, mirror=True)
    mf4 = leaf.put(unit_p, x_c, y_pp, flip=True)
    leaf.ring("n", x_c - unit_p.width, y_pp, x_c + unit_p.width, y_pp + unit_p.height)

    # place inverter A on the left and inverter B mirrored on the right
    map_ = leaf.put(d["Map"], x_c - d["Map"].width, y_ip, flip=True)
    mbp2 = leaf.put(d["Map"], x_c, y_ip, flip=True, mirror=True)
    man = leaf.put(d["Man"], x_c - d["Man"].width, y_in)
    mbn2 = leaf.put(d["Man"], x_c, y_in, mirror=True)
    leaf.ring("n", x_c - d["Map"].width, y_ip, x_c + d["Map"].width, y_ip + d["Map"].height)
    leaf.ring("p", x_c - d["Man"].width, y_in, x_c + d["Man"].width, y_in + d["Man"].height)

    # tie the filter's sources to their rings
    for pins in (mf3, mf4, map_, mbp2):
        leaf.rect("met1", pins["s"].x0, pins["s"].y0, pins["s"].x1, pins["s"].y1 + 0.5)
    for pins in (man, mbn2, mft):
        leaf.rect("met1", pins["s"].x0, pins["s"].y0 - 0.5, pins["s"].x1, pins["s"].y1)

    # drive fdrva from zb and fdrvb from fdrva
    x_ga = gates(map_, man)
    x_fa = drains(map_, man)
    x_gb = gates(mbp2, mbn2)
    x_fb = drains(mbp2, mbn2)
    leaf.vline("met2", x_ga, map_["g"].y, ZB, LINE)
    leaf.via("met2", "met3", x_ga, ZB)
    leaf.via("met2", "met3", x_zb, ZB)
    leaf.hline("met3", x_zb, x_ga, ZB, TRACK)
    y_link = dv.grid((map_["d"].y + man["d"].y) / 2)

    # place the switches beside the joints of the two parts, Msa on the fa side and Msb mirrored on the fb side
    # Each switch's source bar is level with its joint, so ma and mb stay 3 um of met2 long. The rows
    # start above the band that ties the pair's ring, clear of its met1.
    y_switch = dv.grid(y_ft + 1.95)
    y_joint = y_switch + d["Msa"].height - d["Msa"].pins["s"].y
    x_sa = x_mid + RING
    x_sb = 2 * x_c - x_sa - d["Msb"].width
    switches = []
    for device, kind, x, mirrored, near, far in ((d["Msa"], "n", x_sa, True, rfa1, rfa2),
                                                 (d["Msb"], "p", x_sb, False, rfb1, rfb2)):
        y = y_joint - device.height + device.pins["s"].y
        pins = leaf.put(device, x, y, flip=True, mirror=mirrored)
        leaf.ring(kind, x, y, x + device.width, y + device.height)
        joint, head = near["r1"], far["r0"]
        leaf.rect("met1", joint.x0, joint.y0, joint.x1, head.y1)
        leaf.contact(joint.x, y_joint)
        leaf.contact(pins["s"].x, y_joint)
        leaf.hline("met2", joint.x, pins["s"].x, y_joint, LINE)
        switches.append(pins)
    sa, sb = switches

    # tie Msa's well to the vdd spine on met4 and Msb's ring to the resistor ring beside it
    y_tie = y_switch + d["Msa"].height / 2
    x_tie = x_sa + d["Msa"].width + 0.27
    leaf.via("met1", "met4", x_tie, y_tie)
    leaf.hline("met4", x_tie, x_c - 0.8, y_tie, 0.6)
    leaf.hline("met1", x_sb + d["Msb"].width + 0.27, x_rb - 0.27, y_tie, 0.5)

    # cross the switch gates: fdrvb to Msa on its own track, fdrva to Msb on the inverters' link
    y_cross = y_link - 0.8
    for pins, y in ((sa, y_cross), (sb, y_link)):
        leaf.contact(pins["g"].x, pins["g"].y)
        leaf.vline("met2", pins["g"].x, y, pins["g"].y, LINE)
    track(y_cross, sa["g"].x, x_fb)
    track(y_link, x_fa, sb["g"].x)
    leaf.via("met2", "met3", x_gb, y_link)

    # run fdrva and fdrvb out to the resistors as mirror images, each with a branch up to its switch's drain
    y_drive = y_in + 1.2
    for x_drain, resistor, switch in ((x_fa, rfa1, sa), (x_fb, rfb1, sb)):
        r0 = resistor["r0"]
        outward = -1 if r0.x < x_drain else 1
        leaf.vline("met2", x_drain, y_drive, man["d"].y, LINE)
        leaf.via("met2", "met3", x_drain, y_drive)
        leaf.hline("met3", x_drain, r0.x + outward * TRACK / 2, y_drive, TRACK)
        leaf.via("met1", "met3", r0.x, r0.y)
        leaf.vline("met3", r0.x, r0.y, y_drive + TRACK / 2, TRACK)
        x_branch = switch["d"].x
        leaf.via("met2", "met3", x_branch, y_drive)
        leaf.vline("met2", x_branch, y_drive, switch["d"].y, LINE)
        leaf.contact(x_branch, switch["d"].y)

    # join each resistor's far end to its MIM's top plate and to its gates' track
    y_fa, y_fb = y_pp + unit_p.height - 0.58, y_cap - 0.52
    for resistor, capacitor, y in ((rfa2, cfa, y_fa), (rfb2, cfb, y_fb)):
        r1, c0 = resistor["r1"], capacitor["c0"]
        y_head = r1.y0 + 0.4
        leaf.via("met1", "met4", r1.x, y_head)
        leaf.hline("met4", r1.x, c0.x, y_head, 0.6)
        leaf.vline("met3", r1.x, y - TRACK / 2, y_head, TRACK)
    leaf.hline("met3", rfa2["r1"].x, a_right["g"].x, y_fa, TRACK)
    x_fb_line = x_c + 0.3
    leaf.hline("met3", x_fb_line, rfb2["r1"].x, y_fb, TRACK)

    # take fa to the outer pads and fb to the inner pads, joined on the axis
    for pins in (a_left, a_right):
        x = pins["g"].x
        leaf.contact(x, pins["g"].y)
        leaf.vline("met2", x, pins["g"].y, y_fa, LINE)
        leaf.via("met2", "met3", x, y_fa)
    leaf.rect("met1", b_left["g"].x0, b_left["g"].y0, b_right["g"].x1, b_left["g"].y1)
    leaf.contact(x_fb_line, b_left["g"].y)
    leaf.vline("met2", x_fb_line, b_left["g"].y, y_fb, LINE)
    leaf.via("met2", "met3", x_fb_line, y_fb)

    # join the pair's sources to the tail's drain
    s_left, s_right = a_left["s"], a_right["s"]
    leaf.rect("met1", s_left.x0, s_left.y0, s_right.x1, s_left.y1)
    leaf.rect("met1", mft["d"].x0, mft["d"].y0, mft["d"].x1, s_left.y1)

    # join the outer drains and the Mf3 diode into fm
    for pins in (a_left, a_right):
        x = pins["d"].x
        leaf.contact(x, pins["d"].y)
        leaf.vline("met2", x, pins["d"].y, y_fm, LINE)
    track(y_fm, a_left["d"].x, a_right["d"].x)
    x_m3 = mf3["d"].x
    leaf.via("met2", "met3", x_m3, y_fm)
    leaf.vline("met2", x_m3, y_fm, mf3["d"].y, LINE)
    leaf.contact(x_m3, mf3["d"].y)
    leaf.rect("met1", mf3["g"].x0, mf3["g"].y0, mf4["g"].x1, mf3["g"].y1)
    leaf.rect("met1", mf3["d"].x1 - 0.3, mf3["d"].y, mf3["g"].x0 + 0.2, mf3["g"].y)

    # join the inner drains and Mf4's drain into fo, under the fb line, and take fo to det
    y_under = dv.grid(y_pair + unit.height - 1.75)
    x_bl, x_br = b_left["d"].x, b_right["d"].x
    leaf.contact(x_bl, b_left["d"].y)
    leaf.vline("met2", x_bl, y_under, b_left["d"].y, LINE)
    leaf.hline("met2", x_bl, x_br, y_under, LINE)
    leaf.contact(x_br, b_right["d"].y)
    leaf.vline("met2", x_br, y_under, mf4["d"].y, LINE)
    leaf.contact(x_br, mf4["d"].y)
    leaf.via("met2", "met3", x_br, y_fo)
    leaf.hline("met3", x_g, x_br, y_fo, TRACK)

    # bring nb to Mft's gate
    y_nb = mft["g"].y
    leaf.vline("met2", x_nb, bottom, y_nb, LINE)
    leaf.via("met2", "met3", x_nb, y_nb)
    leaf.hline("met3", x_nb, mft["g"].x, y_nb, TRACK)
    leaf.via("met1", "met3", mft["g"].x, y_nb)

    # feed out back to the hysteresis pair and to the pin at the right edge
    leaf.hline("met3", x_gate, right - 0.3, FEEDBACK, TRACK)
    leaf.via("met2", "met3", right - 0.3, FEEDBACK, PIN)

    # tie the filter's substrate rings and MIM bottom plates together
    band_left, band_right = x_mid - RING + 0.27, x_rb - 0.27
    for y, inner in ((y_in + 0.5, d["Man"].width), (y_ft + 1.0, 2 * unit.width)):
        leaf.hline("met1", band_left, x_c - inner - 0.27, y, 0.5)
        leaf.hline("met1", x_c + inner + 0.27, band_right, y, 0.5)
    for capacitor, band in ((cfa, band_left), (cfb, band_right)):
        ear = capacitor["c1"]
        y_ear = ear.y0 + 0.6
        leaf.via("met1", "met3", ear.x, y_ear)
        leaf.hline("met1", band, ear.x, y_ear, 0.5)

    # run pbias along both edges to every pmos source gate, from a spine beside the mirror
    leaf.vline("met2", x_pbias, -BIAS_RAIL, BIAS_RAIL, LINE)
    x_first = mt["g"].x
    leaf.hline("met3", x_first, x_bias, BIAS_RAIL, TRACK, both=True)
    leaf.via("met2", "met3", x_pbias, BIAS_RAIL, both=True)
    for pins in (mt, mt2):
        x = pins["g"].x
        leaf.via("met2", "met3", x, BIAS_RAIL, both=True)
        leaf.vline("met2", x, pins["g"].y, BIAS_RAIL, LINE, both=True)
        leaf.contact(x, pins["g"].y, both=True)
    x_trip = mo["g"].x
    for pins, sign in ((mo, 1), (mh, -1)):
        leaf.via("met2", "met3", x_trip, sign * BIAS_RAIL)
        leaf.vline("met2", x_trip, pins["g"].y, sign * BIAS_RAIL, LINE)
        leaf.contact(x_trip, pins["g"].y)
    leaf.via("met2", "met3", x_pbias, mzp["g"].y)
    leaf.hline("met3", x_pbias, mzp["g"].x, mzp["g"].y, TRACK)
    leaf.via("met1", "met3", mzp["g"].x, mzp["g"].y)
    leaf.via("met2", "met3", x_pbias, lower_channel[1])
    leaf.hline("met3", x_pbias, mcharge["g"].x, lower_channel[1], TRACK)
    leaf.via("met2", "met3", mcharge["g"].x, lower_channel[1])
    leaf.vline("met2", mcharge["g"].x, mcharge["g"].y, lower_channel[1], LINE)
    leaf.contact(mcharge["g"].x, mcharge["g"].y)

    # run vdd on met4 along both edges and tie every well ring to it
    # The rails carry the whole supply current, about 1.1 mA, so each is 0.8 um of met4.
    leaf.hline("met4", 0.5, right - 0.5, VDD_RAIL, RAIL, both=True)
    leaf.vline("met4", 1.0, -VDD_RAIL - RAIL / 2, VDD_RAIL + RAIL / 2, RAIL)
    leaf.vline("met4", x_c - 0.8, -VDD_RAIL - RAIL / 2, VDD_RAIL + RAIL / 2, 0.6)
    wells = [(x_t + 5.0, y_t + tail.height + 0.27), (x_t + 12.0, y_t + tail.height + 0.27),
             (x_h + 3.0, trip_top + 0.27), (x_p2 + 6.0, y_t2 + tail2.height + 0.27)]
    for x, y in wells:
        leaf.via("met1", "met4", x, y, both=True)
        leaf.vline("met4", x, y, VDD_RAIL, 0.6, both=True)
    leaf.via("met1", "met4", x7 + logic_width - 2.0, upper_row + 0.27)
    leaf.vline("met4", x7 + logic_width - 2.0, upper_row + 0.27, VDD_RAIL, 0.6)
    for y in (y_ip + d["Map"].height + 0.27, y_pp + unit_p.height + 0.27):
        leaf.via("met1", "met4", x_c - 0.8, y)
    y = ring_b_bottom - 0.27
    leaf.via("met1", "met4", x7 + logic_width - 2.0, y)
    leaf.vline("met4", x7 + logic_width - 2.0, -VDD_RAIL, y, 0.6)

    # take vdd out at the top edge over the tail
    x_vdd = x_t + tail.width / 2
    leaf.via("met2", "met4", x_vdd, VDD_RAIL, PIN_WIDE, RAIL)
    leaf.vline("met2", x_vdd, VDD_RAIL - RAIL / 2, top, PIN_WIDE)

    # return the loads' and the mirror's current to the vss pin under the loads
    # The mirror's 360 uA runs down and along on 0.8 um of met3.
    x_vss = x_l + d["Rl"].width / 2
    leaf.via("met1", "met2", x_vss, -span - 0.27, PIN_WIDE, 0.5)
    leaf.vline("met2", x_vss, bottom, -span - 0.02, PIN_WIDE)
    leaf.via("met2", "met3", x_vss, VSS_BUS, PIN_WIDE, RAIL)
    x_sink = x_m + mirror.width + 0.15
    leaf.via("met1", "met3", x_sink, -mirror.height - 0.27)
    leaf.vline("met3", x_sink, VSS_BUS, -mirror.height - 0.27, RAIL)
    x_logic = x7 - 0.27
    leaf.via("met1", "met2", x_logic, row_b + 0.5)
    leaf.vline("met2", x_logic, VSS_BUS, row_b + 0.5, 0.5)
    leaf.via("met2", "met3", x_logic, VSS_BUS)
    leaf.via("met1", "met3", x_ra - 0.27, VSS_BUS)
    leaf.hline("met3", x_vss, x_ra - 0.27, VSS_BUS, RAIL)

    # put the ports on met2 at the edges
    leaf.pin("env", "met2", 0, GATE_IN - PIN / 2, PIN, GATE_IN + PIN / 2)
    leaf.pin("ref", "met2", 0, -GATE_IN - PIN / 2, PIN, -GATE_IN + PIN / 2)
    leaf.pin("out", "met2", right - PIN, FEEDBACK - PIN / 2, right, FEEDBACK + PIN / 2)
    leaf.pin("rdy", "met2", x_rdy - 0.25, bottom, x_rdy + 0.25, bottom + PIN, draw=True)
    leaf.pin("nb", "met2", x_nb - 0.25, bottom, x_nb + 0.25, bottom + PIN, draw=True)
    leaf.pin("vdd", "met2", x_vdd - PIN_WIDE / 2, top - PIN, x_vdd + PIN_WIDE / 2, top)
    leaf.pin("vss", "met2", x_vss - PIN_WIDE / 2, bottom, x_vss + PIN_WIDE / 2, bottom + PIN)
    return leaf


if __name__ == "__main__":
    leaf = draw()
    leaf.write(ROOT / "build" / "gds" / "rx_cmp.gds", PORTS)
    for name in PORTS:
        pin = leaf.pins[name]
        print(f"  {name:4s} {pin.layer} ({pin.x0:.3f}, {pin.y0:.3f}) - ({pin.x1:.3f}, {pin.y1:.3f})")
