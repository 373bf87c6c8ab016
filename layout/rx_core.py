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
    return (pins[upper].center[1] + pins[lower].center[1]) / 2


def wire(cell, layer, x0, y0, x1, y1, width=WIRE):
    """A straight wire of the given width from (x0, y0) to (x1, y1), horizontal or vertical."""
    half = width / 2
    if y0 == y1:
        devices.rect(cell, layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    else:
        devices.rect(cell, layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1))


def place(top, leaf, x, y):
    """Place a leaf (cell, pins) with its lower-left corner at (x, y); return box and pins."""
    cell, pins = leaf
    (x0, y0), (x1, y1) = cell.bounding_box()
    top.add(devices.gdstk.Reference(cell, (x - x0, y - y0)))
    moved = {name: pin.moved(x - x0, y - y0) for name, pin in pins.items()}
    return (x, y, x + x1 - x0, y + y1 - y0), moved


def jog(cell, start, end, turn_x):
    """Join a right-edge pin to a left-edge pin on met2, turning at turn_x."""
    ya, yb = start.center[1], end.center[1]
    wire(cell, "met2", start.x0, ya, turn_x + WIRE / 2, ya)
    if ya != yb:
        wire(cell, "met2", turn_x, min(ya, yb) - WIRE / 2, turn_x, max(ya, yb) + WIRE / 2)
    wire(cell, "met2", turn_x - WIRE / 2, yb, end.x1, yb)


def draw():
    top = devices.gdstk.Cell("rx_core")
    pre, det, cmp = rx_pre.draw(), rx_det.draw(), rx_cmp.draw()

    # line the leaves up on the differential axis, left to right
    pre_box, pre_pins = place(top, pre, 0.0, 0.0)
    axis = middle(pre_pins, "ap", "an")
    det_cell_pins = det[1]
    det_y = axis - middle(det_cell_pins, "ap", "an") + det[0].bounding_box()[0][1]
    det_box, det_pins = place(top, det, pre_box[2] + GAP, det_y)
    cmp_cell_pins = cmp[1]
    cmp_axis = middle(det_pins, "env", "ref")
    cmp_y = cmp_axis - middle(cmp_cell_pins, "env", "ref") + cmp[0].bounding_box()[0][1]
    cmp_box, cmp_pins = place(top, cmp, det_box[2] + GAP, cmp_y)

    # join ap/an and env/ref as mirror images, turning halfway across each gap
    jog(top, pre_pins["ap"], det_pins["ap"], pre_box[2] + GAP / 2)
    jog(top, pre_pins["an"], det_pins["an"], pre_box[2] + GAP / 2)
    jog(top, det_pins["env"], cmp_pins["env"], det_box[2] + GAP / 2)
    jog(top, det_pins["ref"], cmp_pins["ref"], det_box[2] + GAP / 2)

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
                    on_top = pin.center[1] > (box[1] + box[3]) / 2
                    if on_top == (side == "top"):
                        stubs.append(pin)
            if not stubs:
                continue
            width = SUPPLY_TRACK if net in ("vdd", "vss") else TRACK
            offset = level + width / 2
            level += width + PITCH
            y = low - offset if side == "bottom" else high + offset
            xs = []
            for pin in stubs:
                x = pin.center[0]
                wire(top, "met2", x, pin.center[1], x, y)
                devices.via("met2", "met3").place(top, x - 0.25, y - 0.25)
                xs.append(x)
            wire(top, "met3", min(xs) - 0.5, y, max(xs) + 0.5, y, width)
            tracks.setdefault(net, []).append((y, min(xs) - 0.5, max(xs) + 0.5))

    # Every leaf puts each bus net's pins on one edge only, so each net is one track; a net
    # on both edges would be two unjoined pieces, which LVS would report as an open.
    for net, pieces in tracks.items():
        if len(pieces) > 1:
            raise ValueError(f"{net} has pins on both edges of the leaves")

    # label the ports on metal
    for name in ("sp", "sn"):
        devices.label(top, name, pre_pins[name])
    devices.label(top, "out", cmp_pins["out"])
    for net, pieces in tracks.items():
        y, x0, x1 = pieces[0]
        devices.label(top, net, devices.Pin("met3", x0, y - 0.25, x1, y + 0.25))
    return top


def main(path="build/gds/rx_core.gds"):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    top = draw()
    devices.write_gds(top, path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
