"""Channel noise and bit error rate."""
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, logsumexp

from giliso import measure, model, spice

BIT_TIME = 100e-9
POINTS_PER_DECADE = 50
TIMEOUT_S = 600
TEST_CURRENT = 1e-6
REFERENCE_OHMS = 10e3

POLY_MODEL = re.compile(r"^sky130_fd_pr__res_high_po(_\w+)?$", re.IGNORECASE)
SUMMARY = re.compile(r"^onoise_total(?:[._](\S+))? = (\S+)\s*$", re.MULTILINE)
SECTION = re.compile(r"^noise_section (\w+)\s*$", re.MULTILINE)

# probe the detector's and the comparator's inputs
PROBES = {
    "det": "v(xrx.xcore.ap, xrx.xcore.an)",
    "cmp": "v(xrx.xcore.env, xrx.xcore.ref)",
}

CIRCUIT = """\
.param skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply the high side on its own ground, the primary's tap from the low side
Vls vdd_ls 0 {{vdd}}
Vhs vdd_hs vss_hs {{vdd_hs}}
Vgnd vss_hs 0 0

* drive the primary with the noise input in place of the carrier
Idrive ln lp dc 0 ac 1

* stand in for the oscillator's tank
XCtank lp ln sky130_fd_pr__cap_mim_m3_1 W=21.1 L=21.1

* place the pair and the receiver
.include {root}/top/rx_core.sp
.include {root}/top/rx.sp
.include {root}/channel/resonator_pair.sp
Xpair lp ln vdd_ls sp sn vss_hs resonator_pair skew_pct={{skew_pct}} slew_v={{slew_v}}
+ slew_t0={{slew_t0}} slew_ns={{slew_ns}}
Xrx sp sn out nb_hs vdd_hs vss_hs rx

* load the output with the next stage
.include {root}/benches/load.inc

* start the comparator low, as it idles with no carrier
.nodeset v(out)=0
"""


# find the poly resistors in the netlist text

def logical_lines(text):
    """Group physical lines into SPICE lines, each a list of its physical lines."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def poly_instance(group):
    """(name, r0, r1, model, parameters) of a poly resistor instance, else None."""
    words = " ".join(part.lstrip("+") for part in group).split("$")[0].split()
    if not words or words[0][0].lower() != "x":
        return None
    for index, word in enumerate(words[1:], start=1):
        if POLY_MODEL.match(word):
            if index < 3:
                return None
            parameters = " ".join(words[index + 1:])
            parameters = re.sub(r"\s*=\s*", "=", parameters)
            return words[0], words[1], words[2], word.lower(), parameters
    return None


def poly_types(netlist):
    """The distinct poly resistors of the netlist, as (model, parameters) in order of first use."""
    kinds = []
    for group in logical_lines(netlist):
        found = poly_instance(group)
        if found and found[3:] not in kinds:
            kinds.append(found[3:])
    return kinds


# read ngspice's output

def printed(output, name):
    """The value of a vector that ngspice printed as NAME = value."""
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    value = float(match.group(1)) if match else math.nan
    if not math.isfinite(value):
        raise RuntimeError(f"ngspice printed no value of {name}")
    return value


def poly_values(folder, header, kinds):
    """Resistance and own noise of each poly resistor type at the corner.

    Returns {kind: ohms} and {kind: noise power relative to 4kT/R}. Each type is biased
    with a small test current on a node of its own, against a plain reference resistor.
    """
    lines = ["* giliso poly resistor values", f".include {header}",
             f"Iref 0 polyref dc {TEST_CURRENT} ac 1", f"Rref polyref 0 {REFERENCE_OHMS}"]
    for index, (model, parameters) in enumerate(kinds):
        lines.append(f"Ipoly{index} 0 poly{index} dc {TEST_CURRENT} ac 1")
        lines.append(f"Xpoly{index} poly{index} 0 0 {model} {parameters}")

    # measure the values, then the current noise of each node over 1 MHz
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(poly{index})" for index in range(len(kinds))]
    nodes = [("polyref", "Iref")] + [(f"poly{index}", f"Ipoly{index}")
                                     for index in range(len(kinds))]
    for node, source in nodes:
        lines += [f"noise v({node}) {source} lin 2 1meg 2meg 1", f"echo noise_of {node}",
                  "print inoise_total"]
    lines += [".endc", ".end"]
    output = spice.run(folder, "noise_poly", "\n".join(lines) + "\n", timeout=TIMEOUT_S)

    # read them back in order
    currents = dict(re.findall(r"^noise_of (\w+)\s*\ninoise_total = (\S+)\s*$", output,
                               re.MULTILINE))
    try:
        reference = float(currents["polyref"]) ** 2 * REFERENCE_OHMS
    except (KeyError, ValueError) as error:
        raise RuntimeError("noise_poly: no reference noise, see noise_poly.log") from error
    ohms, noisy = {}, {}
    for index, kind in enumerate(kinds):
        ohms[kind] = printed(output, f"v(poly{index})") / TEST_CURRENT
        try:
            power = float(currents[f"poly{index}"]) ** 2
        except (KeyError, ValueError) as error:
            raise RuntimeError(f"noise_poly: no noise of poly{index}") from error
        noisy[kind] = power * ohms[kind] / reference
        if not (ohms[kind] > 0 and math.isfinite(noisy[kind])):
            raise RuntimeError(f"noise_poly: {kind} reads {ohms[kind]} ohm")
    return ohms, noisy


def noise_deck(root, header, netlist):
    """The deck of both .noise analyses, each spectrum written beside it."""
    lines = ["* giliso noise at the detector and comparator inputs", f".include {header}",
             netlist, CIRCUIT.format(root=root), ".control", "set num_threads=1", "op",
             "print v(out) v(vdd_hs) v(xrx.xcore.env) v(xrx.xcore.ref)",
             "* start at 1 kHz: slower noise acts as offset over a burst, and 1/f noise "
             "grows without bound toward DC"]
    for plot, (name, probe) in enumerate(PROBES.items()):
        lines += [f"noise {probe} Idrive dec {POINTS_PER_DECADE} 1k 20g 1",
                  f"echo noise_section {name}", "print all",
                  f"setplot noise{2 * plot + 1}", f"wrdata noise_{name}.txt onoise_spectrum"]
    lines += ["echo noise_section end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# read the results back

def read_spectrum(path):
    """Frequency (Hz) and noise power density (V^2/Hz) from a wrdata file of onoise_spectrum."""
    spectrum = measure.load(path, ["density"])
    frequency, density = spectrum["time"], spectrum["density"]
    if not (len(frequency) >= 3 and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)
            and np.all(density >= 0) and np.any(density > 0)):
        raise RuntimeError(f"{path}: fewer than three points, frequencies not positive and "
                           f"rising, or densities bad")
    return frequency, density ** 2


def moments(frequency, power):
    """Rms (V), centroid (Hz), rms bandwidth about it (Hz) and Rice's rate (Hz) of a spectrum."""
    total = np.trapezoid(power, frequency)
    centroid = np.trapezoid(frequency * power, frequency) / total
    bandwidth = math.sqrt(np.trapezoid((frequency - centroid) ** 2 * power, frequency) / total)
    rate = math.sqrt(np.trapezoid(frequency ** 2 * power, frequency) / total)
    return math.sqrt(total), centroid, bandwidth, rate


def read_summary(path, section):
    """Total rms noise and {device: rms} of one section of the noise log.

    Only each device's total is kept, not its parts (thermal, 1overf, id, rd, ...). The
    devices must add up in power to the total, or the log is taken as garbled.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"{path}: {error}") from error
    marks = list(SECTION.finditer(text))
    starts = [index for index, mark in enumerate(marks) if mark.group(1) == section]
    if not starts or starts[0] + 1 >= len(marks):
        raise RuntimeError(f"{path}: no complete section {section}")
    body = text[marks[starts[0]].end():marks[starts[0] + 1].start()]

    # pick out the total and every device's own total
    entries, total = {}, math.nan
    for name, value in SUMMARY.findall(body):
        try:
            number = float(value)
        except ValueError as error:
            raise RuntimeError(f"{path}: {section} has {name} = {value}") from error
        if not math.isfinite(number) or number < 0:
            raise RuntimeError(f"{path}: {section} has {name or 'total'} = {value}")
        if name:
            entries[name] = number
        else:
            total = number
    if not (total > 0) or not entries:
        raise RuntimeError(f"{path}: {section} has no total noise")
    devices = {name: value for name, value in entries.items()
               if not any(name[:index] in entries for index, letter in enumerate(name)
                          if letter in "._")}

    # check that nothing is counted twice or left out
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1) > 0.01:
        raise RuntimeError(f"{path}: {section} devices add to {math.sqrt(power):.4g} V "
                           f"against a total of {total:.4g} V")
    return total, devices


def poly(name):
    """True for a noise entry of a poly resistor, the kit's head or body."""
    return bool(re.match(r"r\..*\.r(body|head)$", name))


def largest(devices):
    """The name of the device with the largest noise."""
    return max(devices, key=devices.get)


def contributions(total, devices):
    """Poly resistors' share of the noise power (%), the largest device and its share (%)."""
    share = 100 * sum(value ** 2 for name, value in devices.items() if poly(name)) / total ** 2
    name = largest(devices)
    return share, name, 100 * (devices[name] / total) ** 2


# reduce both analyses to figures

def run(folder, root, header, netlist):
    """Noise at the detector's and the comparator's inputs with no carrier.

    folder is the run folder, root the project, header the corner's model header and
    netlist the text of the listed cells. Returns the figures by name; det_largest and
    cmp_largest are device names, the rest numbers.
    """
    folder, root = Path(folder).resolve(), Path(root).resolve()

    # check that the kit makes each poly resistor's thermal noise
    # The combined models of the corner header do; libs.ref's carry isnoisy=0, and with them
    # the preamplifier's loads would drop out of the noise unseen.
    kinds = poly_types(netlist)
    if not kinds:
        raise RuntimeError("no poly resistors in the netlist")
    ohms, noisy = poly_values(folder, header, kinds)
    for kind in kinds:
        print(f"noise: {kind[0]} {kind[1]} is {ohms[kind]:.5g} ohm, own noise "
              f"{noisy[kind]:.3f} of 4kT/R", file=sys.stderr)
        if abs(noisy[kind] - 1) > 0.2:
            raise RuntimeError(f"{kind} makes {noisy[kind]:.3f} of its thermal noise in .noise")

    # run both analyses
    output = spice.run(folder, "noise", noise_deck(root, header, netlist), timeout=TIMEOUT_S)
    if printed(output, "v(out)") > printed(output, "v(vdd_hs)") / 2:
        raise RuntimeError("noise: out is high with no carrier, see noise.log")

    # reduce each spectrum and its summary
    figures = {}
    for name in PROBES:
        rms, centroid, bandwidth, rate = moments(*read_spectrum(folder / f"noise_{name}.txt"))
        total, devices = read_summary(folder / "noise.log", name)
        if abs(rms / total - 1) > 0.05:
            raise RuntimeError(f"noise: {name} spectrum gives {rms:.4g} V, ngspice {total:.4g} V")
        share, device, device_share = contributions(total, devices)
        figures[f"{name}_noise_uv"] = rms * 1e6
        figures[f"{name}_res_share_pct"] = share
        if name == "det":
            figures["det_center_ghz"] = centroid / 1e9
            figures["det_bandwidth_mhz"] = bandwidth / 1e6
        else:
            figures["cmp_rate_mhz"] = rate / 1e6
        figures[f"{name}_largest"] = device
        figures[f"{name}_largest_pct"] = device_share
        print(f"noise: {name} {rms * 1e6:.1f} uV rms, poly {share:.1f} %, largest {device} "
              f"({device_share:.1f} %)", file=sys.stderr)
    return figures


# estimate the bit error rate

def log10_bit_error_rate(*, sigma_ap, bandwidth_ap, sigma_cmp, rate_cmp, peak_ap, rise_trip_ap,
                         fall_trip_ap, rise_step_cmp, fall_step_cmp, sigma_seed, growth_time,
                         available_time, rise_trip_in, kick_seed=0.0, bit_time=BIT_TIME):
    """Log10 of the error rate per bit, and {term: log10} of every term behind it.

    Volts, seconds and hertz throughout. At ap-an: noise rms sigma_ap with rms bandwidth
    bandwidth_ap about the carrier, the carrier's steady peak peak_ap, the rising and falling
    trips. At env-ref: noise rms sigma_cmp with Rice's rate rate_cmp; rise_step_cmp is env-ref
    at the rising trip less env-ref at zero carrier, fall_step_cmp env-ref at full carrier
    less env-ref at the falling trip. Start-up: the seed's sigma per quadrature at sp/sn, the
    designed kick's own seed at sp/sn (zero for none), the growth time constant, the time a
    burst has to reach the rising trip at sp/sn.
    """
    arguments = dict(locals())
    for name, value in arguments.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        if not name.endswith("_step_cmp") and name != "kick_seed" and value <= 0:
            raise ValueError(f"{name} = {value} must be positive")
    if kick_seed < 0:
        raise ValueError(f"kick_seed = {kick_seed} must not be negative")

    # count crossings of a level over one bit, and the chance of starting above it
    def envelope_rate(level, sigma):
        ratio = level / sigma
        return math.log(math.sqrt(2 * math.pi) * bandwidth_ap * ratio) - ratio ** 2 / 2

    def gaussian_rate(level, sigma, rate):
        return math.log(rate) - (level / sigma) ** 2 / 2

    def tail(level, sigma):
        return float(log_ndtr(-level / sigma))

    log_bit = math.log(bit_time)
    fall_margin_ap = peak_ap - fall_trip_ap
    terms = {
        "false_rise_envelope_crossing": log_bit + envelope_rate(rise_trip_ap, sigma_ap),
        "false_rise_envelope_start": -(rise_trip_ap / sigma_ap) ** 2 / 2,
        "false_rise_cmp_crossing": log_bit + gaussian_rate(rise_step_cmp, sigma_cmp, rate_cmp),
        "false_rise_cmp_start": tail(rise_step_cmp, sigma_cmp),
        "false_fall_envelope_crossing": log_bit + gaussian_rate(fall_margin_ap, sigma_ap,
                                                                bandwidth_ap),
        "false_fall_envelope_start": tail(fall_margin_ap, sigma_ap),
        "false_fall_cmp_crossing": log_bit + gaussian_rate(fall_step_cmp, sigma_cmp, rate_cmp),
        "false_fall_cmp_start": tail(fall_step_cmp, sigma_cmp),
        "miss_startup": model.log_seed_below(math.log(rise_trip_in) - available_time / growth_time,
                                             kick_seed, sigma_seed),
        "miss_envelope": tail(peak_ap - rise_trip_ap, sigma_ap),
    }

    # add each error's terms, none above certainty, then weigh half the bits ones
    for error in ("false_rise", "false_fall", "miss"):
        parts = [value for name, value in terms.items() if name.startswith(error + "_")]
        terms[error] = min(float(logsumexp(parts)), 0.0)
    one = min(float(logsumexp([terms["false_fall"], terms["miss"]])), 0.0)
    ber = float(logsumexp([terms["false_rise"], one])) + math.log(0.5)
    return ber / math.log(10), {name: value / math.log(10) for name, value in terms.items()}
