# Envelope detector leaf

from pathlib import Path

import devices as dv
from devices import LINE, RING, TRACK

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["ap", "an", "env", "ref", "nb", "vdd", "vss"]


def draw():
    leaf = dv.Leaf("rx_det")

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
    cp = leaf.put(coupling, left, y_cp, mirror=True, both=True)
    y_crp = y_cp - common.height
    crp = leaf.put(common, caps_right - common.width, y_crp, mirror=True, both=True)

    # centre the vbias cap on the axis between the common-mode caps
    cb = leaf.put(bias_cap, caps_right - bias_cap.width, -bias_cap.height / 2, mirror=True)

    # place the gate resistors with their gr ends at the axis
    rp = leaf.put(gate_res, x_rp, 0, both=True)
    rb = leaf.put(gate_res, x_rb, -half)

    # stack the followers M1 M3 | M4 M2, so the common-centroid order is also the p/n mirror
    m3 = leaf.put(follower, x_f, 0, both=True)
    m1 = leaf.put(follower, x_f, follower.height, both=True)

    # place the level resistor with its heads at the bottom
    rl = leaf.put(level_res, x_l, -half)

    # stack the sinks Ms1 Ms2 | Ms2 Ms1 with Mbn above and Mbr below
    # Each sink is drawn as two W=4 halves so that the pair can interleave. LVS merges the halves.
    ms2 = leaf.put(sink, x_s, 0, both=True)
    ms1 = leaf.put(sink, x_s, sink.height, both=True)
    mbn = leaf.put(sink, x_s, 2 * sink.height)
    mbr = leaf.put(follower, x_s, -2 * sink.height - follower.height, mirror=True)

    # ring the resistors and nfets with substrate taps
    ground = leaf.ring("p", ring_left, -half, ring_right, half)

    # place Mbo mirrored beside Mbp in a well ring at the top right
    well_bottom = half - pfet.height
    leaf.ring("n", well_left, well_bottom, well_left + 2 * pfet.width, half)
    mbo = leaf.put(pfet, well_left, well_bottom, mirror=True)
    mbp = leaf.put(pfet, well_left + pfet.width, well_bottom)

    # place the hold caps by the outputs
    ch1 = leaf.put(hold, x_hold, 0, both=True)

    # bring ap into both top plates
    y_in = cp["c0"].y
    leaf.via("met2", "met4", 0.3, y_in, 0.6, both=True)
    leaf.hline("met4", 0, cp["c0"].x0 + 1, y_in, 0.6, both=True)
    strap = crp["c0"].x
    leaf.rect("met4", strap - 0.5, crp["c0"].y1 - 0.5, strap + 0.5, cp["c0"].y0 + 0.5, both=True)

    # run gp from the ear to Rp and straight across to the M1 gate
    # The gate wire crosses Rb's body rather than its vbias head on the n side, so gp and gn see the same.
    x_pad = m1["g"].x
    x_ear = cp["c1"].x
    for y, x in ((rp["r1"].y, rp["r1"].x), (m1["g"].y, x_pad)):
        leaf.via("met2", "met3", x_ear, y, both=True)
        leaf.hline("met2", x_ear, x, y, LINE, both=True)
        leaf.contact(x, y, both=True)

    # join gr over the replica gate pads to Rp, Rn, Rb and the common-mode ears
    y_cr = crp["c1"].y
    leaf.vline("met2", x_pad, -y_cr - LINE / 2, y_cr + LINE / 2, LINE)
    leaf.contact(x_pad, m3["g"].y, both=True)
    leaf.via("met2", "met3", crp["c1"].x, y_cr, both=True)
    leaf.hline("met2", crp["c1"].x, x_pad, y_cr, LINE, both=True)
    y_gr = rp["r0"].y
    leaf.hline("met2", rp["r0"].x, x_pad, y_gr, LINE, both=True)
    leaf.contact(rp["r0"].x, y_gr, both=True)
    leaf.contact(rb["r1"].x, -y_gr)

    # tie the follower drains to vdd and sources to env and ref, with the vdd line between the two
    x_ref, x_vdd, x_env = (x_f + offset for offset in (1.17, 1.795, 2.42))
    leaf.vline("met2", x_vdd, -m1["d"].y - LINE / 2, top, LINE)
    for pin in (m1["d"], m3["d"]):
        leaf.contact(x_vdd, pin.y, both=True)
    leaf.rect("met1", m3["s"].x0, -m3["s"].y1, m3["s"].x1, m3["s"].y1)
    leaf.contact(x_ref, m3["s"].y, both=True)

    # run the ref lines as far as the env lines, so both outputs carry the same wire
    leaf.vline("met2", x_ref, -m1["s"].y - LINE / 2, m1["s"].y + LINE / 2, LINE)
    leaf.vline("met2", x_env, -m1["s"].y - LINE / 2, m1["s"].y + LINE / 2, LINE)
    leaf.contact(x_env, m1["s"].y, both=True)

    # tie the sink drains to env and ref, and the sources to the ring and to a vss line between them
    x_senv, x_svss, x_sref = (x_s + offset for offset in (1.17, 1.795, 2.42))
    leaf.vline("met2", x_svss, -ms1["d"].y - LINE / 2, mbn["s"].y + LINE / 2, LINE)
    for y in (0, ms1["s"].y, -ms1["s"].y, mbn["s"].y):
        leaf.contact(x_svss, y)
    leaf.vline("met2", x_senv, -ms1["d"].y - LINE / 2, ms1["d"].y + LINE / 2, LINE)
    leaf.contact(x_senv, ms1["d"].y, both=True)
    leaf.vline("met2", x_sref, -ms1["d"].y - LINE / 2, ms1["d"].y + LINE / 2, LINE)
    leaf.contact(x_sref, ms2["d"].y, both=True)
    band = ring_right + 0.3
    leaf.rect("met1", ms2["s"].x0, -ms2["s"].y1, band, ms2["s"].y1)
    leaf.rect("met1", ms1["s"].x0, ms1["s"].y0, band, ms1["s"].y1, both=True)
    leaf.rect("met1", mbn["s"].x0, mbn["s"].y0, band, mbn["s"].y1)

    # take env and ref out on equal tracks, through the hold caps' top plates to the right edge
    y_out = ch1["c0"].y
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
    leaf.via("met1", "met3", ch1["c1"].x, y_ear, both=True)
    leaf.hline("met1", ring_right + 0.1, ch1["c1"].x, y_ear, 0.5, both=True)
    y_ear = bias_cap.height / 4
    leaf.via("met1", "met3", cb["c1"].x, y_ear, both=True)
    leaf.hline("met1", cb["c1"].x, ring_left - 0.1, y_ear, 0.5, both=True)

    # run vbias over the ring's right side to Rb, Mbr, Mbo and the bias cap
    x_bias = ring_right + 0.27
    y_rb = rb["r0"].y0 + 0.4
    y_mbo = mbo["d"].y
    leaf.vline("met2", x_bias, y_rb - 0.25, y_mbo + LINE / 2, LINE)
    leaf.via("met1", "met3", rb["r0"].x, y_rb)
    leaf.hline("met3", rb["r0"].x, x_bias, y_rb, TRACK)
    leaf.via("met2", "met3", x_bias, y_rb)
    leaf.hline("met2", x_bias, mbo["d"].x0 + 0.8, y_mbo, LINE)
    leaf.contact(mbo["d"].x0 + 0.8, y_mbo)
    leaf.via("met2", "met4", x_bias, 0, 0.6)
    leaf.hline("met4", cb["c0"].x1 - 1, x_bias, 0, 0.6)

    # connect Mbr as a diode over the level resistor
    leaf.rect("met1", mbr["d"].x1 - 0.2, mbr["g"].y - 0.1, mbr["g"].x0 + 0.25, mbr["d"].y)
    leaf.contact(mbr["g"].x, mbr["g"].y)
    leaf.hline("met2", mbr["g"].x, x_bias, mbr["g"].y, LINE)
    leaf.rect("met1", rl["r1"].x0, mbr["s"].y0 - 0.35, mbr["s"].x0 + 0.3, mbr["s"].y1 - 0.25)
    leaf.rect("met1", rl["r0"].x0, ground.y1 - 0.2, rl["r0"].x1, rl["r0"].y0 + 0.1)

    # run nb up over the sink gate pads
    x_nb = ms1["g"].x
    leaf.vline("met2", x_nb, -top, mbn["g"].y + LINE / 2, LINE)
    for pin in (ms1["g"], ms2["g"]):
        leaf.contact(x_nb, pin.y, both=True)
    leaf.contact(x_nb, mbn["g"].y)

    # take pbias from Mbn to the pfet gates, Mbp as a diode
    x_pbias = well_left + 4.2
    leaf.rect("met1", mbo["g"].x0, mbo["g"].y0, mbp["g"].x1, mbp["g"].y1)
    leaf.rect("met1", mbp["g"].x1 - 0.2, mbp["g"].y, mbp["d"].x0 + 0.3, mbp["d"].y + 0.05)
    leaf.via("met1", "met3", x_s + 2.0, mbn["d"].y)
    leaf.hline("met3", x_s + 2.0, x_pbias, mbn["d"].y, TRACK)
    leaf.via("met2", "met3", x_pbias, mbn["d"].y)
    leaf.vline("met2", x_pbias, mbn["d"].y, mbp["g"].y + LINE / 2, LINE)
    leaf.contact(x_pbias, mbp["g"].y)

    # tie the pfet sources to the well ring and the well ring to the vdd line
    for pin in (mbo["s"], mbp["s"]):
        leaf.rect("met1", pin.x0, well_bottom - 0.3, pin.x1, pin.y0 + 0.1)
    y_rail = half + 0.27
    leaf.via("met1", "met3", well_left + 6.0, y_rail)
    leaf.hline("met3", x_vdd, well_left + 6.0, y_rail, TRACK)
    leaf.via("met2", "met3", x_vdd, y_rail)

    # put the ports on met2 at the edges
    leaf.pin("ap", "met2", 0, y_in - 0.3, 0.6, y_in + 0.3)
    leaf.pin("an", "met2", 0, -y_in - 0.3, 0.6, -y_in + 0.3)
    leaf.pin("env", "met2", right - 0.6, y_out - 0.3, right, y_out + 0.3)
    leaf.pin("ref", "met2", right - 0.6, -y_out - 0.3, right, -y_out + 0.3)
    leaf.pin("nb", "met2", x_nb - 0.25, -top, x_nb + 0.25, -top + 0.6, draw=True)
    leaf.pin("vdd", "met2", x_vdd - 0.25, top - 0.6, x_vdd + 0.25, top, draw=True)
    vss = leaf.pin("vss", "met2", rl["r0"].x - 0.25, -top, rl["r0"].x + 0.25, ground.y1, draw=True)
    leaf.via("met1", "met2", vss.x, ground.y)
    return leaf


if __name__ == "__main__":
    leaf = draw()
    leaf.write(ROOT / "build" / "gds" / "rx_det.gds", PORTS)
