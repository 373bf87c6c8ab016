# Preamplifier leaf layout

from pathlib import Path

import devices as dv
from devices import RING

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["sp", "sn", "ap", "an", "vb", "nb", "vdd", "vss"]

# Each input device is two W=8 nf=2 halves, so a stage's pair reads dummy, A, B, B, A, dummy.
HALF = ("nfet_01v8_lvt", 8, 0.15, 2)
DUMMY = ("nfet_01v8_lvt", 4, 0.15, 1)
TAIL = ("nfet_01v8", 100, 1, 5)

CHANNEL = 0.65
COUPLE_Y = 2.6
TAP = 0.54
SINK = 0.7
PIN = 0.5
SUPPLY = 2.0


def cross_pair(leaf, cap, x, y):
    """Two equal MIMs mirrored about y = 0, each top plate strapped on met4 to the other's bottom plate.

    The upper box starts at +y and the lower one ends at -y. The straps run side by side down the
    ear column, so the upper top plate's net is also the lower ear's.
    """
    upper = leaf.put(cap, x, y)
    lower = leaf.put(cap, x, -y - cap.height, flip=True)
    ear, plate = upper["c1"], upper["c0"]
    left, right = ear.x0, ear.x1
    landing = ear.y0 + 0.6
    jog = landing + 0.7

    # land each strap on the far ear next to the axis
    leaf.via("met3", "met4", right - 0.2, ear.y0 + 0.3, 0.4, 0.6)
    leaf.via("met3", "met4", left + 0.2, -landing + 0.3, 0.4, 0.6)

    # strap the upper top plate down to the lower ear
    leaf.rect("met4", left, jog, plate.x0 + 0.3, jog + 0.4)
    leaf.rect("met4", left, -landing, left + 0.4, jog + 0.4)

    # strap the lower top plate up to the upper ear
    leaf.rect("met4", right - 0.4, -jog - 0.4, plate.x0 + 0.3, -jog)
    leaf.rect("met4", right - 0.4, -jog - 0.4, right, landing)
    return upper, lower


def stage_height():
    """Half height of a stage's inner box, from the axis through the channel and a tail to the ring."""
    half, tail = dv.mosfet(*HALF), dv.mosfet(*TAIL)
    centre = half.pins["s"].y0 + 0.75 + HALF[1] / HALF[3] / 2
    return max(centre, half.height - centre) + CHANNEL + tail.height - SINK


def stage(leaf, sx, enter, capacitor, rail):
    """One degenerated stage inside its own substrate ring, inner box from x = sx.

    The A halves (upper side) and B halves (lower side) sit on the axis in one row. The A drains,
    the A gates and the B sources are reached from above, the rest from below, so the upper half
    mirrors the lower one. Gate lines on met3 start at x = enter.
    """
    half, dummy, tail = dv.mosfet(*HALF), dv.mosfet(*DUMMY), dv.mosfet(*TAIL)
    width = max(tail.width, 2 * dummy.width + 4 * half.width)
    centre = half.pins["s"].y0 + 0.75 + HALF[1] / HALF[3] / 2
    row_top = max(centre, half.height - centre)
    height = stage_height()

    # ring the pair and both tails with substrate taps
    leaf.ring("p", sx, -height, sx + width, height)

    # place the pair row on the axis, right half mirrored
    units = []
    x = sx
    for kind, mirror in (("d", False), ("a", False), ("b", False), ("b", True), ("a", True), ("d", True)):
        device = dummy if kind == "d" else half
        flip = kind == "b"
        y = -(device.height - centre) if flip else -centre
        units.append((kind, leaf.put(device, x, y, flip=flip, mirror=mirror)))
        x += device.width
    dl, a1, b2, b3, a4, dr = (pins for _, pins in units)

    # Place the tails with their drains toward the row and sink them into the ring to save
    # height. Their source bars then lie on its band, and their diffusion clears the tap by 0.375 um.
    low = leaf.put(tail, sx, -height - SINK)
    high = leaf.put(tail, sx, height + SINK - tail.height, flip=True)

    # tie each dummy's gate, drain and source to the ring beside it
    for pins, ring_band in ((dl, sx - 0.12), (dr, sx + width + 0.12)):
        gate, drain, source = pins["g"], pins["d"], pins["s"]
        leaf.rect("met1", gate.x0, gate.y0, gate.x1, drain.y1)
        leaf.rect("met1", min(gate.x0, drain.x0), drain.y0, max(gate.x1, drain.x1), drain.y1)
        leaf.rect("met1", ring_band, gate.y0, gate.x, gate.y1)
        leaf.rect("met1", ring_band, source.y0, source.x, source.y1)

    # Join the A drains above and the B drains below on met2 tracks in the channels, clear
    # of the gate lines, and start both tracks at the first A drain so they match in length.
    ring_right = sx + width + RING
    track = row_top + 0.15
    for pins in (a1, a4, b2, b3):
        drain = pins["d"]
        leaf.via("met1", "met2", *drain.center, drain.x1 - drain.x0, drain.y1 - drain.y0)
    for pins in (a1, a4):
        leaf.rect("met2", pins["d"].x0, pins["d"].y0, pins["d"].x1, track + 0.5)
    for pins in (b2, b3):
        leaf.rect("met2", pins["d"].x0, pins["d"].y1, pins["d"].x1, -track - 0.5)
    leaf.rect("met2", a1["d"].x0, track, ring_right, track + 0.5)
    leaf.rect("met2", a1["d"].x0, -track - 0.5, ring_right, -track)

    # run both gate lines on met3 to the same end
    for pins in (a1, a4, b2, b3):
        leaf.via("met1", "met3", *pins["g"].center)
    end = a4["g"].x1
    leaf.rect("met3", enter, a1["g"].y0, end, a1["g"].y1)
    leaf.rect("met3", enter, b2["g"].y0, end, b2["g"].y1)

    # Drop the sources onto the tail drains. The tails are narrower than the row, so both drain
    # bars run on to the last A source, which keeps the two source nets alike.
    reach = a4["s"].x1
    leaf.rect("met1", high["d"].x0, high["d"].y0, reach, high["d"].y1)
    leaf.rect("met1", low["d"].x0, low["d"].y0, reach, low["d"].y1)
    for pins in (b2, b3):
        leaf.rect("met1", pins["s"].x0, pins["s"].y0, pins["s"].x1, high["d"].y1)
    for pins in (a1, a4):
        leaf.rect("met1", pins["s"].x0, low["d"].y0, pins["s"].x1, pins["s"].y1)

    # join the tail gates down the ring's left side
    nb_x = high["g"].x - 0.25
    for pins in (low, high):
        leaf.via("met1", "met2", *pins["g"].center)
    leaf.rect("met2", nb_x, rail, nb_x + 0.5, high["g"].y1)

    # lay the degeneration capacitors over the tails and bring the ears down to the tail drains
    mim_x = sx + width - capacitor.width
    upper, lower = cross_pair(leaf, capacitor, mim_x, row_top + CHANNEL + 0.9)
    ear, drain = upper["c1"], high["d"]
    leaf.rect("met3", ear.x0, drain.y0, ear.x1, ear.y0 + 0.1)
    leaf.via("met1", "met3", ear.x, drain.y0 + 0.25, ear.x1 - ear.x0, 0.5)
    ear, drain = lower["c1"], low["d"]
    leaf.rect("met3", ear.x0, ear.y1 - 0.1, ear.x1, drain.y1)
    leaf.via("met1", "met3", ear.x, drain.y0 + 0.25, ear.x1 - ear.x0, 0.5)

    return {"right": ring_right, "track": track, "gate": (a1["g"].y0, a1["g"].y1), "nb": nb_x,
            "top": height, "vss": sx + width / 2}


def draw():
    leaf = dv.Leaf("rx_pre")
    tune, couple, degenerate = dv.mim(13.4, 13.4), dv.mim(10, 10), dv.mim(7.0, 7.0)
    bias, load = dv.resistor(0.35, 100, 10), dv.resistor(1, 1.7)

    # Run nb over the rings' lower band and end the pins at the rings' outer edge, so that the
    # leaf is no taller than its rings.
    border = stage_height() + TAP
    rail = -stage_height() - TAP / 2 - PIN / 2

    # place the tuning halves at the input
    tune_x = 1.0
    upper, lower = cross_pair(leaf, tune, tune_x, 0)
    for name, plate in (("sp", upper["c0"]), ("sn", lower["c0"])):
        y = plate.y
        leaf.via("met2", "met4", PIN / 2, y, PIN, 1.0)
        leaf.rect("met4", 0, y - 0.5, plate.x0 + 0.3, y + 0.5)
        leaf.pin(name, "met2", 0, y - 0.5, PIN, y + 0.5)

    # strap the coupling capacitors' top plates to the tuning plates
    couple_x = tune_x + tune.width
    couple_p = leaf.put(couple, couple_x, COUPLE_Y)
    couple_n = leaf.put(couple, couple_x, -COUPLE_Y - couple.height, flip=True)
    for tuning, coupling in ((upper["c0"], couple_p["c0"]), (lower["c0"], couple_n["c0"])):
        middle = coupling.y
        leaf.rect("met4", tuning.x1 - 0.2, middle - 1.0, coupling.x0 + 0.3, middle + 1.0)

    # fold the bias resistors under the coupling capacitors and join them at vb on the axis
    bias_x = couple_x + 3.0
    bias_p = leaf.put(bias, bias_x, 0)
    bias_n = leaf.put(bias, bias_x, -bias.height, flip=True)
    vb = bias_p["r0"]
    leaf.rect("met1", vb.x0, bias_n["r0"].y0, vb.x1, vb.y1)
    leaf.via("met1", "met2", vb.x0 + 0.25, 0)

    # Run vb along the axis and down past the coupling capacitors, not under the lower one,
    # and mirror its line upward, so that both gates see the same coupling to it.
    down = couple_x + couple.width - 0.75
    leaf.rect("met2", vb.x0, -0.25, down + PIN, 0.25)
    leaf.rect("met2", down, -border, down + PIN, COUPLE_Y + couple.height)
    leaf.pin("vb", "met2", down, -border, down + PIN, -border + PIN)

    # draw three stages, each followed by its loads
    sx = couple_x + couple.width + RING
    enter = couple_p["c1"].x0
    stages, columns = [], []
    for number in range(3):
        placed = stage(leaf, sx, enter, degenerate, rail)
        stages.append(placed)
        gap, track = placed["right"], placed["track"]
        gate_low, gate_high = placed["gate"]
        edge = gap + load.width

        # bring the first gates from the coupling ears and the bias resistors
        if number == 0:
            ear = couple_p["c1"]
            leaf.rect("met3", ear.x0, gate_low, ear.x1, ear.y0 + 0.1)
            leaf.via("met1", "met3", bias_p["r1"].x0 + 0.25, gate_low + 0.25)
            ear = couple_n["c1"]
            leaf.rect("met3", ear.x0, ear.y1 - 0.1, ear.x1, -gate_low)
            leaf.via("met1", "met3", bias_n["r1"].x0 + 0.25, -gate_high + 0.25)

        # feed the loads from vdd on the axis
        high_load = leaf.put(load, gap, 0)
        low_load = leaf.put(load, gap, -load.height, flip=True)
        supply = high_load["r0"]
        leaf.rect("met1", supply.x0, low_load["r0"].y0, supply.x1, supply.y1)
        column = round(supply.x - 0.3, 3)
        columns.append(column)
        leaf.via("met1", "met4", column + 0.3, 0, 0.6, 2.4)
        leaf.rect("met4", column, -1.2, column + 0.6, border)
        head = high_load["r1"]
        y = head.y0 + 0.3
        leaf.via("met1", "met2", head.x, y)
        leaf.rect("met2", head.x - 0.25, track, head.x + 0.25, y + 0.25)
        head = low_load["r1"]
        y = head.y1 - 0.3
        leaf.via("met1", "met2", head.x, y)
        leaf.rect("met2", head.x - 0.25, -track, head.x + 0.25, y - 0.25)

        # hand the outputs to the next stage on met3, or to the right edge
        if number < 2:
            leaf.rect("met2", gap - 0.1, track, gap + 2.1, track + 0.5)
            leaf.rect("met2", gap + 1.6, track + 0.5, gap + 2.1, gate_low)
            leaf.via("met2", "met3", gap + 1.85, gate_low + 0.25)
            leaf.rect("met2", gap - 0.1, -track, gap + 2.1, -track - 0.5)
            leaf.rect("met2", gap + 1.6, -track - 0.5, gap + 2.1, -gate_low)
            leaf.via("met2", "met3", gap + 1.85, -gate_high + 0.25)
            enter = gap + 1.6
            sx = edge + RING
        else:
            leaf.rect("met2", gap - 0.1, track, edge, track + PIN)
            leaf.rect("met2", gap - 0.1, -track, edge, -track - PIN)
            leaf.pin("ap", "met2", edge - PIN, track, edge, track + PIN)
            leaf.pin("an", "met2", edge - PIN, -track - PIN, edge, -track)

        # join the substrate rings across the gap
        if number < 2:
            top = placed["top"]
            leaf.rect("met1", gap - RING + 0.02, top + 0.02, edge + RING - 0.02, top + 0.52)
            leaf.rect("met1", gap - RING + 0.02, -top - 0.52, edge + RING - 0.02, -top - 0.02)

    # run the supply along the top edge
    leaf.rect("met4", columns[0], border - 1.0, columns[2] + 0.6, border)
    x = columns[1] - 0.7
    leaf.via("met2", "met4", x + SUPPLY / 2, border - PIN / 2, SUPPLY, PIN)
    leaf.pin("vdd", "met2", x, border - PIN, x + SUPPLY, border)

    # run the tail bias along the bottom edge
    leaf.rect("met3", stages[0]["nb"], rail, stages[2]["nb"] + 0.5, rail + 0.5)
    for placed in stages:
        leaf.via("met2", "met3", placed["nb"] + 0.25, rail + 0.25)
    x = stages[0]["nb"]
    leaf.rect("met2", x, -border, x + 0.5, rail)
    leaf.pin("nb", "met2", x, -border, x + PIN, -border + PIN)

    # take the substrate ground down from the middle ring
    x = dv.snap(dv.nm(stages[1]["vss"] - SUPPLY / 2)) / 1000
    leaf.rect("met1", x, -border, x + SUPPLY, -stages[1]["top"] - 0.1)
    leaf.via("met1", "met2", x + SUPPLY / 2, -border + PIN / 2, SUPPLY, PIN)
    leaf.pin("vss", "met2", x, -border, x + SUPPLY, -border + PIN)
    return leaf


if __name__ == "__main__":
    leaf = draw()
    leaf.write(ROOT / "build" / "gds" / "rx_pre.gds", PORTS)
