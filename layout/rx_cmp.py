# Schmitt comparator leaf

from pathlib import Path

import devices as dv
from devices import LINE, RING, TRACK

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["env", "ref", "rdy", "out", "nb", "vdd", "vss"]

WELL_GAP = 1.27 # n-well to an n-well on another net
PIN = 0.6

# differential tracks, mirrored about the axis
GATE_IN = 7.0   # env and ref into the pair
Y1_TRACK = 16.0
STAGE2_GATE = 7.275
FEEDBACK = 3.1  # out above the axis, nd below
BIAS_SIDE = 4.225
VSS_BUS = -10.5
VDD_BUS = 10.5
TAIL_TRACK = 18.2
TAIL2_TRACK = 15.3

# logic rows: pfets above the channel, nfets below it
LOGIC_P = 1.0
LOGIC_N = -0.48
CHANNEL = (0.9, 0.1, -0.7)
LOWER_CHANNEL = (-13.4, -14.2)


def draw():
    leaf = dv.Leaf("rx_cmp")

    # make the devices
    half = dv.mosfet("pfet_01v8", 72, 0.15, 3)
    dummy = dv.mosfet("pfet_01v8", 24, 0.15, 1)
    tail = dv.mosfet("pfet_01v8", 32, 1, 4)
    load = dv.resistor(1, 31)
    offset = dv.mosfet("pfet_01v8", 5.2, 1, 1)
    hyst = dv.mosfet("pfet_01v8", 1.4, 1, 1)
    small_p = dv.mosfet("pfet_01v8", 1, 0.15, 1)
    small_n = dv.mosfet("nfet_01v8", 1, 0.15, 1)
    pair2 = dv.mosfet("pfet_01v8", 24, 0.15, 4)
    mirror = dv.mosfet("nfet_01v8", 8, 0.5, 2)
    reference_p = dv.mosfet("pfet_01v8", 8, 1, 2)
    bias_n = dv.mosfet("nfet_01v8", 4, 1, 1)
    square_n = dv.mosfet("nfet_01v8", 4, 0.5, 1)
    source_p = dv.mosfet("pfet_01v8", 4, 1, 1)
    source_n = dv.mosfet("nfet_01v8", 2, 1, 1)
    gate_p = dv.mosfet("pfet_01v8", 2, 0.15, 1)
    drive_p = dv.mosfet("pfet_01v8", 4, 0.15, 1)
    drive_n = dv.mosfet("nfet_01v8", 2, 0.15, 1)
    inv_p = dv.mosfet("pfet_01v8", 0.84, 0.15, 1)
    inv_n = dv.mosfet("nfet_01v8", 0.42, 0.15, 1)
    charge = dv.mosfet("pfet_01v8", 0.42, 1, 1)
    filter_cap = dv.mim(4, 4)
    delay_cap = dv.mim(3.5, 3.5)

    # set the columns from left to right
    qx = RING
    quad_width = 2 * dummy.width + 4 * half.width
    row = half.height / 2
    rx = qx + quad_width + 2 * RING
    x4 = rx + 2 * load.width + 2 * RING
    x5 = x4 + offset.width + 2 * RING + WELL_GAP
    x6 = x5 + pair2.width + 2 * RING
    x_pbias = x6 + mirror.width + RING + 0.47
    x_nb = x_pbias + 0.7
    x7 = x_nb + 0.41 + RING

    # ring the input pair in a well of its own, tied to tail
    leaf.ring("n", qx, -row, qx + quad_width, row)

    # place the pair in one row as A B B A, the B halves flipped
    # Flipping B puts the y1 drains and env gates above the axis and the y2 drains and ref
    # gates below it, so the two sides are wired as mirror images without a crossing.
    halves = []
    x = qx + dummy.width
    for flip, mirrored in ((False, False), (True, False), (True, True), (False, True)):
        halves.append(leaf.put(half, x, -row, flip=flip, mirror=mirrored))
        x += half.width
    sides = list(zip(halves, (1, -1, -1, 1)))

    # tie each source bar to the ring on its own side
    for pins, sign in sides:
        s = pins["s"]
        leaf.rect("met1", s.x0, s.y, s.x1, -sign * (row + 0.4))

    # end the row with dummies tied to the well
    for x, mirrored in ((qx, False), (qx + quad_width - dummy.width, True)):
        pins = leaf.put(dummy, x, -row, mirror=mirrored)
        g, d, s = pins["g"], pins["d"], pins["s"]
        leaf.rect("met1", min(g.x0, d.x0), g.y0, max(g.x1, d.x1), row + 0.4)
        leaf.rect("met1", s.x0, -row - 0.4, s.x1, s.y)

    # take the A drains up to y1 and the B drains down to y2
    for pins, sign in sides:
        x = pins["d"].x
        leaf.contact(x, pins["d"].y)
        leaf.vline("met2", x, pins["d"].y, sign * Y1_TRACK, LINE)
        leaf.via("met2", "met3", x, sign * Y1_TRACK)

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

    # ring the loads with substrate taps, Rl1 above and Rl2 flipped below
    span = load.height / 2
    leaf.ring("p", rx, -span, rx + 2 * load.width, span)
    rl1 = leaf.put(load, rx, -span)
    rl2 = leaf.put(load, rx + load.width, -span, flip=True)
    leaf.rect("met1", rl1["r0"].x0, -span - 0.3, rl1["r0"].x1, rl1["r0"].y0 + 0.1)
    leaf.rect("met1", rl2["r0"].x0, rl2["r0"].y1 - 0.1, rl2["r0"].x1, span + 0.3)
    leaf.via("met1", "met3", rl1["r1"].x, Y1_TRACK)
    leaf.via("met1", "met3", rl2["r1"].x, -Y1_TRACK)

    # stack Mo and Mh1 above the axis, Mh2 and Mh below, in a vdd well
    mh1 = leaf.put(small_p, x4, 0, both=True)
    mo = leaf.put(offset, x4, small_p.height, flip=True)
    mh = leaf.put(hyst, x4, -small_p.height - hyst.height)
    hyst_top = small_p.height + offset.height
    hyst_bottom = -small_p.height - hyst.height
    leaf.ring("n", x4, hyst_bottom, x4 + offset.width, hyst_top)
    leaf.rect("met1", mo["s"].x0, mo["s"].y0, mo["s"].x1, hyst_top + 0.3)
    leaf.rect("met1", mh["s"].x0, hyst_bottom - 0.3, mh["s"].x1, mh["s"].y1)

    # run y1 and y2 on to the Mh1 and Mh2 drains, Mo's drain beside Mh1's
    x_c4 = mh1["d"].x
    leaf.rect("met1", mh1["d"].x0, mh1["d"].y0, mh1["d"].x1, mo["d"].y1)
    x_left = halves[0]["d"].x
    leaf.hline("met3", x_left, x_c4, Y1_TRACK, TRACK, both=True)
    leaf.via("met2", "met3", x_c4, Y1_TRACK, both=True)
    leaf.vline("met2", x_c4, mh1["d"].y, Y1_TRACK, LINE, both=True)
    leaf.contact(x_c4, mh1["d"].y, both=True)

    # join the Mh1 and Mh2 sources on the axis and take Mh's drain up to them
    x_hyst = x4 + 2.2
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
    ma = leaf.put(pair2, x5, 0, both=True)
    leaf.ring("n", x5, -pair2.height, x5 + pair2.width, pair2.height)
    leaf.rect("met1", x5 - 0.5, -0.7, x5 + pair2.width + 0.5, 0.7)
    leaf.via("met1", "met3", ma["g"].x, STAGE2_GATE, both=True)
    leaf.hline("met3", x_c4, ma["g"].x, STAGE2_GATE, TRACK, both=True)
    leaf.via("met2", "met3", x_c4, STAGE2_GATE, both=True)

    # place the nmos mirror, Mc above and Md flipped below, sources on the axis
    mc = leaf.put(mirror, x6, 0, both=True)
    leaf.ring("p", x6, -mirror.height, x6 + mirror.width, mirror.height)
    leaf.rect("met1", x6 - 0.5, -0.7, x6 + mirror.width + 0.5, 0.7)
    g, d = mc["g"], mc["d"]
    leaf.rect("met1", g.x1 - 0.2, g.y, d.x0 + 0.3, d.y + 0.05)
    leaf.contact(g.x, g.y, both=True)
    leaf.vline("met2", g.x, -g.y, g.y, LINE)

    # join da and z from the pair's drains to the mirror's
    x_da = ma["d"].x1 - 0.5
    x_z = x6 + 2.4
    y_da = ma["d"].y
    leaf.contact(x_da, y_da, both=True)
    leaf.hline("met2", x_da, x_z, y_da, LINE, both=True)
    leaf.contact(x_z, mc["d"].y, both=True)
    leaf.vline("met2", x_z, mc["d"].y, y_da, LINE)
    leaf.vline("met2", x_z, -y_da, -mc["d"].y, LINE)

    # set the logic rings: tier A on the axis with the tails above it, tier B below, the MIMs at the right
    tier_a = [(reference_p, square_n, False), (source_p, source_n, False), (small_p, small_n, False),
              (gate_p, small_n, False), (small_p, small_n, False), (small_p, small_n, True),
              (drive_p, drive_n, False)]
    tier_b = [(reference_p, bias_n), (inv_p, inv_n), (charge, small_n), (inv_p, inv_n), (gate_p, small_n)]
    a_end = x7 + sum(max(p.width, n.width) for p, n, _ in tier_a)
    logic_width = a_end - x7 + filter_cap.width
    tall = reference_p.height
    row_a = min(LOGIC_N - filter_cap.height, LOGIC_N - tall)
    row_b = row_a - tall
    ring_b_top = row_b - 2 * RING
    ring_b_bottom = ring_b_top - tall
    upper_row = LOGIC_P + tall
    leaf.ring("n", x7, LOGIC_P, x7 + logic_width, upper_row + tail.height)
    leaf.rect("met1", x7 - 0.5, upper_row - 0.7, x7 + logic_width + 0.5, upper_row + 0.7)
    leaf.ring("p", x7, row_b, x7 + logic_width, LOGIC_N)
    leaf.ring("n", x7, ring_b_bottom, x7 + logic_width, ring_b_top)
    leaf.rect("met1", x7 - 0.5, row_a - 0.7, x7 + logic_width + 0.5, row_a + 0.7)

    # place tier A: pfets flipped over nfets, drains and gates facing the channel
    upper, lower = [], []
    x = x7
    for p_dev, n_dev, mirrored in tier_a:
        upper.append(leaf.put(p_dev, x, LOGIC_P, flip=True, mirror=mirrored))
        lower.append(leaf.put(n_dev, x, LOGIC_N - n_dev.height, mirror=mirrored))
        x += max(p_dev.width, n_dev.width)
    mzp, mfcp, mfp, mgp, mp1, mp2, mop = upper
    mzn, mfcn, mfn, mgn, mn1, mn2, mon = lower
    for pins in (mzp, mfcp, mgp, mp1, mp2, mop):
        leaf.rect("met1", pins["s"].x0, pins["s"].y0, pins["s"].x1, upper_row)
    for pins in (mzn, mfcn, mgn, mn2, mon):
        leaf.rect("met1", pins["s"].x0, row_a, pins["s"].x1, pins["s"].y1)

    # place the tail sources Mt and Mt2 over tier A, sources on the shared vdd strip
    mt = leaf.put(tail, x7, upper_row)
    mt2 = leaf.put(tail, x7 + tail.width, upper_row)

    # run tail to the input pair's well ring and tail2 to the second stage's
    # The tail line runs along the top edge, clear of every y1 and y2 wire, so that it couples to both alike.
    x_riser = mt["d"].x0 + 0.5
    x_drop = qx + quad_width - 0.25
    leaf.contact(x_riser, mt["d"].y)
    leaf.vline("met2", x_riser, mt["d"].y, TAIL_TRACK, LINE)
    leaf.via("met2", "met3", x_riser, TAIL_TRACK)
    leaf.hline("met3", x_drop, x_riser, TAIL_TRACK, TRACK)
    leaf.via("met2", "met3", x_drop, TAIL_TRACK)
    leaf.vline("met2", x_drop, row + 0.27, TAIL_TRACK, LINE)
    leaf.contact(x_drop, row + 0.27)
    x_riser = mt2["d"].x0 + 0.5
    x_drop = x5 + 1.2
    leaf.contact(x_riser, mt2["d"].y)
    leaf.vline("met2", x_riser, mt2["d"].y, TAIL2_TRACK, LINE)
    leaf.via("met2", "met3", x_riser, TAIL2_TRACK)
    leaf.hline("met3", x_drop, x_riser, TAIL2_TRACK, TRACK)
    leaf.via("met2", "met3", x_drop, TAIL2_TRACK)
    leaf.vline("met2", x_drop, pair2.height + 0.27, TAIL2_TRACK, LINE)
    leaf.contact(x_drop, pair2.height + 0.27)

    # place tier B: nfets flipped in the p ring's lower row, pfets under them
    upper, lower = [], []
    x = x7
    for p_dev, n_dev in tier_b:
        lower.append(leaf.put(n_dev, x, row_b, flip=True))
        upper.append(leaf.put(p_dev, x, ring_b_top - p_dev.height))
        x += max(p_dev.width, n_dev.width)
    mbp, mrp, mcharge, msp, mtp = upper
    mbn, mrn, mclear, msn, mtn = lower
    for pins in upper:
        leaf.rect("met1", pins["s"].x0, ring_b_bottom - 0.3, pins["s"].x1, pins["s"].y1)
    for pins in lower:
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

    # filter zb through the current-starved inverter into filt
    x_f = gates(mfp, mfn)
    track(CHANNEL[1], x_zb, x_f)
    x_jog = mfcp["d"].x1 - 0.315
    for source, sink in ((mfcp, mfp), (mfcn, mfn)):
        y = sink["s"].y
        leaf.contact(x_jog, source["d"].y)
        leaf.vline("met2", x_jog, source["d"].y, y, LINE)
        leaf.hline("met2", x_jog, sink["s"].x, y, LINE)
        leaf.contact(sink["s"].x, y)
    x_filt = drains(mfp, mfn)

    # invert filt into det
    x_g = gates(mgp, mgn)
    x_det = drains(mgp, mgn)
    track(CHANNEL[0], x_filt, x_g)

    # gate det with settled into nd
    x_n1 = gates(mp1, mn1)
    track(CHANNEL[1], x_det, x_n1)
    x_nd = drains(mp1, mn1)
    leaf.rect("met1", mp1["d"].x0, mp1["d"].y0, mp2["d"].x1, mp1["d"].y1)
    x_settled = mp2["g"].x
    leaf.contact(x_settled, mp2["g"].y)
    leaf.contact(x_settled, mn2["g"].y)
    leaf.vline("met2", x_settled, LOWER_CHANNEL[0], mp2["g"].y, LINE)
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

    # feed out and nd back to the hysteresis pair
    right = x7 + logic_width + RING
    x_edge = right - RING - 0.6
    leaf.hline("met3", x_gate, x_edge, FEEDBACK, TRACK)
    leaf.hline("met3", x_gate, x_o, -FEEDBACK, TRACK)
    leaf.via("met2", "met3", x_edge, FEEDBACK)
    leaf.hline("met2", x_edge, right, FEEDBACK, PIN)

    # hang Cfilt on filt, its bottom plate on the p ring's middle strip
    # Both top plates are reached on met4 from vias outside the MIM boxes, because no other met3 may run inside them.
    cf = leaf.put(filter_cap, a_end, LOGIC_N - filter_cap.height)
    x_top = cf["c0"].x
    leaf.hline("met3", x_filt, x_top, CHANNEL[0], TRACK)
    leaf.via("met3", "met4", x_top, CHANNEL[0])
    leaf.vline("met4", x_top, cf["c0"].y, CHANNEL[0], 0.6)
    y_ear = cf["c1"].y0 + 0.6
    leaf.via("met1", "met3", cf["c1"].x, y_ear)
    leaf.vline("met1", cf["c1"].x, row_a, y_ear, 0.5)

    # connect Mbp as a diode on Mbn and bring nb up to Mbn and Mfcn
    g, d = mbp["g"], mbp["d"]
    leaf.rect("met1", g.x1 - 0.2, g.y, d.x0 + 0.3, d.y)
    x_bias = drains(mbp, mbn)
    bottom = ring_b_bottom - RING
    leaf.vline("met2", x_nb, bottom, CHANNEL[2], LINE)
    leaf.via("met2", "met3", x_nb, CHANNEL[2])
    leaf.hline("met3", x_nb, mfcn["g"].x, CHANNEL[2], TRACK)
    leaf.via("met2", "met3", mfcn["g"].x, CHANNEL[2])
    leaf.vline("met2", mfcn["g"].x, mfcn["g"].y, CHANNEL[2], LINE)
    leaf.contact(mfcn["g"].x, mfcn["g"].y)
    leaf.via("met2", "met3", x_nb, mbn["g"].y)
    leaf.hline("met3", x_nb, mbn["g"].x, mbn["g"].y, TRACK)
    leaf.via("met1", "met3", mbn["g"].x, mbn["g"].y)

    # run pbias down the channel to every pmos source gate
    leaf.vline("met2", x_pbias, LOWER_CHANNEL[1], mt["g"].y, LINE)
    for y in (mt["g"].y, BIAS_SIDE, -BIAS_SIDE, mzp["g"].y, LOWER_CHANNEL[1]):
        leaf.via("met2", "met3", x_pbias, y)
    leaf.hline("met3", x_pbias, mt2["g"].x, mt["g"].y, TRACK)
    for pins in (mt, mt2):
        leaf.via("met1", "met3", pins["g"].x, pins["g"].y)
    leaf.hline("met3", mo["g"].x, x_pbias, BIAS_SIDE, TRACK, both=True)
    leaf.via("met1", "met3", mo["g"].x, BIAS_SIDE, both=True)
    leaf.hline("met3", x_pbias, mfcp["g"].x, mzp["g"].y, TRACK)
    for pins in (mzp, mfcp):
        leaf.via("met1", "met3", pins["g"].x, pins["g"].y)
    leaf.hline("met3", x_pbias, mcharge["g"].x, LOWER_CHANNEL[1], TRACK)
    leaf.via("met2", "met3", x_bias, LOWER_CHANNEL[1])
    leaf.via("met2", "met3", mcharge["g"].x, LOWER_CHANNEL[1])
    leaf.vline("met2", mcharge["g"].x, mcharge["g"].y, LOWER_CHANNEL[1], LINE)
    leaf.contact(mcharge["g"].x, mcharge["g"].y)

    # invert rdy into rdyb, which clears rdyc while Mcharge charges it
    x_rdy = gates(mrp, mrn)
    leaf.vline("met2", x_rdy, bottom, mrp["g"].y, LINE)
    x_rdyb = drains(mrp, mrn)
    x_clear = mclear["g"].x
    leaf.contact(x_clear, mclear["g"].y)
    leaf.vline("met2", x_clear, LOWER_CHANNEL[0], mclear["g"].y, LINE)
    track(LOWER_CHANNEL[0], x_rdyb, x_clear)
    x_rdyc = drains(mcharge, mclear)

    # square rdyc into settledb and settled
    x_s = gates(msp, msn)
    track(LOWER_CHANNEL[0], x_rdyc, x_s)
    x_settledb = drains(msp, msn)
    x_t = gates(mtp, mtn)
    track(LOWER_CHANNEL[0], x_settledb, x_t)
    x_done = drains(mtp, mtn)
    track(LOWER_CHANNEL[0], x_done, x_settled)

    # hang Cdelay on rdyc
    cd = leaf.put(delay_cap, x7 + logic_width - delay_cap.width, row_b)
    x_top = cd["c0"].x
    leaf.via("met2", "met3", x_rdyc, LOWER_CHANNEL[1])
    leaf.hline("met3", x_rdyc, x_top, LOWER_CHANNEL[1], TRACK)
    leaf.via("met3", "met4", x_top, LOWER_CHANNEL[1])
    leaf.vline("met4", x_top, LOWER_CHANNEL[1], cd["c0"].y, 0.6)
    y_ear = cd["c1"].y1 - 0.6
    leaf.via("met1", "met3", cd["c1"].x, y_ear)
    leaf.vline("met1", cd["c1"].x, y_ear, row_a, 0.5)

    # tie the vss rings together and to the pin under the loads
    x_ring = rx + 2 * load.width + 0.27
    leaf.via("met1", "met3", x_ring, VSS_BUS)
    x_drop = x6 + mirror.width - 0.1
    y_drop = -mirror.height - 0.27
    leaf.contact(x_drop, y_drop)
    leaf.vline("met2", x_drop, VSS_BUS, y_drop, LINE)
    leaf.via("met2", "met3", x_drop, VSS_BUS)
    leaf.via("met1", "met3", x7 - 0.27, VSS_BUS)
    leaf.hline("met3", x_ring, x7 - 0.27, VSS_BUS, TRACK)
    x_vss = rx + load.width
    leaf.contact(x_vss, -span - 0.27)
    leaf.vline("met2", x_vss, bottom, -span - 0.27, 0.5)

    # tie the vdd wells together and to the pin above the hysteresis ring
    x_side = x4 + offset.width + 0.27
    leaf.via("met1", "met3", x_side, VDD_BUS)
    leaf.via("met1", "met3", x7 - 0.27, VDD_BUS)
    leaf.hline("met3", x_side, x7 - 0.27, VDD_BUS, TRACK)
    x_side = x7 + logic_width + 0.27
    for y in (LOGIC_P + 3.5, ring_b_top - 3.5):
        leaf.via("met1", "met3", x_side, y)
    leaf.vline("met3", x_side, ring_b_top - 3.5, LOGIC_P + 3.5, TRACK)
    top = span + 0.54
    x_vdd = x4 + 2.6
    leaf.contact(x_vdd, hyst_top + 0.27)
    leaf.vline("met2", x_vdd, hyst_top + 0.27, top, 0.5)

    # put the ports on met2 at the edges
    leaf.pin("env", "met2", 0, GATE_IN - PIN / 2, PIN, GATE_IN + PIN / 2)
    leaf.pin("ref", "met2", 0, -GATE_IN - PIN / 2, PIN, -GATE_IN + PIN / 2)
    leaf.pin("out", "met2", right - PIN, FEEDBACK - PIN / 2, right, FEEDBACK + PIN / 2)
    leaf.pin("rdy", "met2", x_rdy - 0.25, bottom, x_rdy + 0.25, bottom + PIN, draw=True)
    leaf.pin("nb", "met2", x_nb - 0.25, bottom, x_nb + 0.25, bottom + PIN, draw=True)
    leaf.pin("vdd", "met2", x_vdd - 0.25, top - PIN, x_vdd + 0.25, top)
    leaf.pin("vss", "met2", x_vss - 0.25, bottom, x_vss + 0.25, bottom + PIN)
    return leaf


if __name__ == "__main__":
    leaf = draw()
    leaf.write(ROOT / "build" / "gds" / "rx_cmp.gds", PORTS)
    for name in PORTS:
        pin = leaf.pins[name]
        print(f"  {name:4s} {pin.layer} ({pin.x0:.3f}, {pin.y0:.3f}) - ({pin.x1:.3f}, {pin.y1:.3f})")
