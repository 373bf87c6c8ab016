"""Carrier with the two dies at opposite capacitance corners."""
import os
import re
import sys
from pathlib import Path

from giliso import spice

LOW_SIDE = {"ls_bias", "tx_key", "tx_osc"}
HIGH_SIDE = {"hs_bias", "rx_pre", "rx_det", "rx_cmp", "rx_core"}

# low-side and high-side MIM capacitance, as factors of the corner's own
SPLITS = {"ls_low": (0.9, 1.1), "ls_high": (1.1, 0.9)}

MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(u?)", re.IGNORECASE)


def scale_mims(netlist, low, high):
    """The netlist with every MIM of each die's cells scaled in area by that die's factor.

    Width and length each go as the square root, so the capacitance moves by the factor.
    The constant-gm core is shared by both sides and keeps its own size.
    """
    lines, factor = [], 1.0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            factor = low if name in LOW_SIDE else high if name in HIGH_SIDE else 1.0
        elif words and words[0].lower().startswith(".ends"):
            factor = 1.0
        if factor != 1.0 and MIM.search(line):
            line = SIZE.sub(lambda match: f"{match.group(1)}="
                            f"{float(match.group(2)) * factor ** 0.5:.6g}{match.group(3)}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Run one deck and return its printed carrier figures."""
    output = spice.run(folder, name, text)
    figures = dict(re.findall(r"^(carrier_\w+) = ([-0-9.eE+]+)\s*$", output, re.MULTILINE))
    if len(figures) != 2:
        raise spice.SimulationError(f"{name}: ngspice printed no carrier, see {name}.log")
    return {key: float(value) for key, value in figures.items()}


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = (root / "benches/carrier_mode.sp").read_text()
    results = {}
    for name, (low, high) in SPLITS.items():
        text = spice.compose("carrier_mode run", os.environ["SIGNOFF_HEADER"],
                             scale_mims(netlist, low, high), body, root)
        results[name] = run(folder, name, text)
    for name, figures in results.items():
        print(f"carrier_ghz_{name} = {figures['carrier_ghz']:.4f}")
        print(f"carrier_mv_{name} = {figures['carrier_mv']:.1f}")
    frequencies = [figures["carrier_ghz"] for figures in results.values()]
    print(f"carrier_ghz_min = {min(frequencies):.4f}")
    print(f"carrier_ghz_max = {max(frequencies):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError) as error:
        print(f"carrier_mode: {error}", file=sys.stderr)
        sys.exit(1)
