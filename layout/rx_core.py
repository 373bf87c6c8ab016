# receiver core layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402
import rx_cmp  # noqa: E402
import rx_det  # noqa: E402
import rx_pre  # noqa: E402

GAP = 8.0
WIRE = 0.5
TRACK = 0.8
SUPPLY_TRACK = 2.0
PITCH = 1.6
CLEAR = 2.0

# the core's ports, in the schematic's order
PORTS = ["sp", "sn", "out", "vb", "nb", "rdy", "vdd", "vss"]

# nets that run along the core above or below the leaves
BUSES = ["vss", "vdd", "nb", "vb", "rdy"]


def middle(pins, upper, lower):
    return (pins[upper].y + pins[lower].y) / 2


def place(core, leaf, x, y):
    """Place a leaf with its lower-left corner at (x, y); return its box and pins."""
    return (x, y, x + leaf.width, y + leaf.height), core.put(leaf, x, y)


def aligned(leaf, upper, lower, axis):
    """The y that puts the middle of a leaf's pin pair on the axis."""
    return axis - middle(leaf.pins, upper, lower) + leaf.box[1]


def jog(core, start, end, turn_x):
    """Join a right-edge pin to a left-edge pin on met2, turning at turn_x."""
    ya, yb = start.y, end.y
    core.hline("met2", start.x0, turn_x + WIRE / 2, ya, WIRE)
    if ya != yb:
        core.vline("met2", turn_x, min(ya, yb) - WIRE / 2, max(ya, yb) + WIRE / 2, WIRE)
    core.hline("met2", turn_x - WIRE / 2, end.x1, yb, WIRE)


def draw():
    core = devices.Leaf("rx_core")
    pre, det, cmp = rx_pre.draw(), rx_det.draw(), rx_cmp.draw()

    # line the leaves up on the differential axis, left to right
    pre_box, pre_pins = place(core, pre, 0.0, 0.0)
    det_y = aligned(det, "ap", "an", middle(pre_pins, "ap", "an"))
    det_box, det_pins = place(core, det, pre_box[2] + GAP, det_y)
    cmp_y = aligned(cmp, "env", "ref", middle(det_pins, "env", "ref"))
    cmp_box, cmp_pins = place(core, cmp, det_box[2] + GAP, cmp_y)

    # join ap/an and env/ref as mirror images, turning halfway across each gap
    jog(core, pre_pins["ap"], det_pins["ap"], pre_box[2] + GAP / 2)
    jog(core, pre_pins["an"], det_pins["an"], pre_box[2] + GAP / 2)
    jog(core, det_pins["env"], cmp_pins["env"], det_box[2] + GAP / 2)
    jog(core, det_pins["ref"], cmp_pins["ref"], det_box[2] + GAP / 2)

    # run each bus net in its own track above or below the leaves
    boxes = [pre_box, det_box, cmp_box]
    leaves = [(pre_box, pre_pins), (det_box, det_pins), (cmp_box, cmp_pins)]
    low = min(box[1] for box in boxes) - CLEAR
    high = max(box[3] for box in boxes) + CLEAR
    tracks = {}
    for side in ("bottom", "top"):
        level = 0
        for net in BUSES:
            stubs = []
            for box, pins in leaves:
                for name, pin in pins.items():
                    if name != net and not name.startswith(net + "_"):
                        continue
                    on_top = pin.y > (box[1] + box[3]) / 2
                    if on_top == (side == "top"):
                        stubs.append(pin)
            if not stubs:
                continue
            width = SUPPLY_TRACK if net in ("vdd", "vss") else TRACK
            offset = level + width / 2
            level += width + PITCH
            y = low - offset if side == "bottom" else high + offset
            # A supply pin is as wide as its current needs, and so is its stub.
            xs = []
            for pin in stubs:
                x = pin.x
                stub = max(WIRE, pin.x1 - pin.x0)
                core.vline("met2", x, pin.y, y, stub)
                core.via("met2", "met3", x, y, stub, 0.5)
                xs.append(x)
            core.hline("met3", min(xs) - 0.5, max(xs) + 0.5, y, width)
            tracks.setdefault(net, []).append((y, min(xs) - 0.5, max(xs) + 0.5))

    # Every leaf puts each bus net's pins on one edge only, so each net is one track; a net
    # on both edges would be two unjoined pieces, which LVS would report as an open.
    for net, pieces in tracks.items():
        if len(pieces) > 1:
            raise ValueError(f"{net} has pins on both edges of the leaves")

    # name the ports on metal
    for name, pin in (("sp", pre_pins["sp"]), ("sn", pre_pins["sn"]), ("out", cmp_pins["out"])):
        core.pin(name, pin.layer, pin.x0, pin.y0, pin.x1, pin.y1)
    for net, pieces in tracks.items():
        y, x0, x1 = pieces[0]
        core.pin(net, "met3", x0, y - 0.25, x1, y + 0.25)
    return core


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rx_core.gds")
