import math
from pathlib import Path

import numpy as np
import pytest

from giliso import noise

CASES = Path(__file__).parent / "cases"
LN10 = math.log(10)

NETLIST = """\
* demo cells
.subckt demo a b c vss
XR1 a b vss sky130_fd_pr__res_high_po w=1 l=1.7
XR2 b c vss sky130_fd_pr__res_high_po_0p35
+ l=10
XM1 c a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
R3 a c 1k
XC1 a c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR4 c vss vss sky130_fd_pr__res_xhigh_po w=1 l=5
XR5 c vss vss sky130_fd_pr__res_high_po w = 1 l = 1.7
.ends demo
"""
WIDE = ("sky130_fd_pr__res_high_po", "w=1 l=1.7")
NARROW = ("sky130_fd_pr__res_high_po_0p35", "l=10")

# bit error rate terms at known ratios: Tr = 6, Tf = 4, A = 13 sigma_ap; u_r = 6, u_f = 5 sigma_cmp
BASE = dict(sigma_ap=1e-3, bandwidth_ap=100e6, sigma_cmp=1e-3, rate_cmp=1e6, peak_ap=13e-3,
            rise_trip_ap=6e-3, fall_trip_ap=4e-3, rise_step_cmp=6e-3, fall_step_cmp=5e-3,
            sigma_seed=1e-6, growth_time=0.5e-9, available_time=5e-9, rise_trip_in=20e-3,
            bit_time=100e-9)


def tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def expected_terms(p):
    """Every term of the error rate from the plain formulas, in log10."""
    bit, sa, sc = p["bit_time"], p["sigma_ap"], p["sigma_cmp"]
    band, rate = p["bandwidth_ap"], p["rate_cmp"]
    tr, tf, peak = p["rise_trip_ap"], p["fall_trip_ap"], p["peak_ap"]
    ur, uf = p["rise_step_cmp"], p["fall_step_cmp"]
    seed = p["rise_trip_in"] * math.exp(-p["available_time"] / p["growth_time"])
    values = {
        "false_rise_envelope_crossing":
            bit * math.sqrt(2 * math.pi) * band * (tr / sa) * math.exp(-tr ** 2 / (2 * sa ** 2)),
        "false_rise_envelope_start": math.exp(-tr ** 2 / (2 * sa ** 2)),
        "false_rise_cmp_crossing": bit * rate * math.exp(-ur ** 2 / (2 * sc ** 2)),
        "false_rise_cmp_start": tail(ur / sc),
        "false_fall_envelope_crossing": bit * band * math.exp(-(peak - tf) ** 2 / (2 * sa ** 2)),
        "false_fall_envelope_start": tail((peak - tf) / sa),
        "false_fall_cmp_crossing": bit * rate * math.exp(-uf ** 2 / (2 * sc ** 2)),
        "false_fall_cmp_start": tail(uf / sc),
        "miss_startup": 1 - math.exp(-seed ** 2 / (2 * p["sigma_seed"] ** 2)),
        "miss_envelope": tail((peak - tr) / sa),
    }
    return {name: math.log10(value) for name, value in values.items()}


# spectrum moments

def flat_band(low, high):
    frequency = np.linspace(0, 10e9, 200001)
    power = np.where((frequency >= low) & (frequency <= high), 1e-12, 0.0)
    return frequency, power


def test_flat_band_moments():
    rms, centroid, bandwidth, rate = noise.moments(*flat_band(2e9, 4e9))
    assert rms == pytest.approx(math.sqrt(1e-12 * 2e9), rel=1e-3)
    assert centroid == pytest.approx(3e9, rel=1e-4)
    assert bandwidth == pytest.approx(2e9 / math.sqrt(12), rel=1e-3)
    assert rate == pytest.approx(math.sqrt((4 + 8 + 16) / 3) * 1e9, rel=1e-3)


def test_twice_the_band_shows():
    narrow = noise.moments(*flat_band(2e9, 4e9))
    wide = noise.moments(*flat_band(2e9, 6e9))
    assert wide[0] / narrow[0] == pytest.approx(math.sqrt(2), rel=1e-3)
    assert wide[1] == pytest.approx(4e9, rel=1e-4)
    assert wide[2] / narrow[2] == pytest.approx(2, rel=1e-3)


def test_spectrum_file():
    frequency, power = noise.read_spectrum(CASES / "noise_flat.txt")
    assert power.max() == pytest.approx(1e-12)
    rms, centroid, bandwidth, _ = noise.moments(frequency, power)
    assert rms == pytest.approx(math.sqrt(2e-3), rel=0.01)
    assert centroid == pytest.approx(3e9, rel=1e-3)
    assert bandwidth == pytest.approx(2e9 / math.sqrt(12), rel=0.02)


@pytest.mark.parametrize("name", ["garbled.txt", "no_such_spectrum.txt", "noise_log.txt"])
def test_bad_spectrum_raises(name):
    with pytest.raises(RuntimeError):
        noise.read_spectrum(CASES / name)


def test_empty_spectrum_raises(tmp_path):
    path = tmp_path / "silent.txt"
    path.write_text("1e3 0\n1e4 0\n1e5 0\n")
    with pytest.raises(RuntimeError):
        noise.read_spectrum(path)


# noise summaries

def test_summary_keeps_device_totals():
    total, devices = noise.read_summary(CASES / "noise_log.txt", "det")
    assert total == pytest.approx(5e-3)
    assert set(devices) == {"m.xrx.xcore.x4.msky130_fd_pr__nfet_01v8_lvt", "r.xpair.rpa",
                            "r.xrx.xcore.x5.rbody", "r.xrx.xcore.x5.rhead",
                            "r.xpair.rsb"}
    share, name, name_share = noise.contributions(total, devices)
    assert share == pytest.approx(20, rel=1e-4)
    assert name == "m.xrx.xcore.x4.msky130_fd_pr__nfet_01v8_lvt"
    assert name_share == pytest.approx(36, rel=1e-4)


def test_summary_second_section():
    total, devices = noise.read_summary(CASES / "noise_log.txt", "cmp")
    share, name, name_share = noise.contributions(total, devices)
    assert total == pytest.approx(4e-4)
    assert share == pytest.approx(64, rel=1e-4)
    assert name == "r.xrx.xcore.x113.x0.rbody"


@pytest.mark.parametrize("section", ["det", "cmp", "pre"])
def test_garbled_summary_raises(section):
    with pytest.raises(RuntimeError):
        noise.read_summary(CASES / "noise_log_garbled.txt", section)


def test_missing_summary_raises():
    with pytest.raises(RuntimeError):
        noise.read_summary(CASES / "no_such_noise.log", "det")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_either_order(order):
    devices = dict(list({"m.x1.m": 2e-4, "r.x2.rbody": 3e-4, "m.x3.m": 1e-4}.items())[::order])
    assert noise.largest(devices) == "r.x2.rbody"


def test_poly_entries():
    assert noise.poly("r.xrx.xcore.x9.x0.rbody")
    assert noise.poly("r.xrx.xcore.x5.rhead")
    assert not noise.poly("r.xpair.rsa")
    assert not noise.poly("m.xrx.xcore.x4.msky130_fd_pr__nfet_01v8_lvt")


# poly resistor types

def test_poly_types():
    assert noise.poly_types(NETLIST) == [WIDE, NARROW]


def test_noise_deck(tmp_path):
    deck = noise.noise_deck(tmp_path, "/kit/header.spice", NETLIST)
    assert ".include /kit/header.spice" in deck
    assert f".include {tmp_path}/top/rx.sp" in deck
    assert "noise v(xrx.xcore.ap, xrx.xcore.an) Idrive dec 50 1k 20g 1" in deck
    assert "noise v(xrx.xcore.env, xrx.xcore.ref) Idrive dec 50 1k 20g 1" in deck
    assert "Idrive ln lp dc 0 ac 1" in deck
    assert "set num_threads=1" in deck
    assert "klu" not in deck.lower()
    assert deck.index("XR1 a b vss") < deck.index("Xrx sp sn out")


# bit error rate

def test_each_term():
    _, terms = noise.log10_bit_error_rate(**BASE)
    for name, value in expected_terms(BASE).items():
        assert terms[name] == pytest.approx(value, abs=1e-3), name


def test_known_values():
    _, terms = noise.log10_bit_error_rate(**BASE)
    assert terms["false_rise_cmp_crossing"] == pytest.approx(math.log10(0.1) - 18 / LN10, abs=1e-6)
    assert terms["false_rise_cmp_start"] == pytest.approx(math.log10(9.8659e-10), abs=1e-4)
    assert terms["false_rise_envelope_start"] == pytest.approx(-18 / LN10, abs=1e-6)
    assert terms["miss_envelope"] == pytest.approx(math.log10(1.2798e-12), abs=1e-4)


def test_totals():
    ber, terms = noise.log10_bit_error_rate(**BASE)
    expected = expected_terms(BASE)
    power = {error: sum(10 ** value for name, value in expected.items()
                        if name.startswith(error + "_"))
             for error in ("false_rise", "false_fall", "miss")}
    for error, value in power.items():
        assert terms[error] == pytest.approx(math.log10(value), abs=1e-6)
    assert ber == pytest.approx(math.log10(sum(power.values()) / 2), abs=1e-6)


@pytest.mark.parametrize("first, second", [("rise_trip_ap", "fall_trip_ap"),
                                           ("rise_step_cmp", "fall_step_cmp")])
def test_swapped_levels(first, second):
    swapped = dict(BASE, **{first: BASE[second], second: BASE[first]})
    _, terms = noise.log10_bit_error_rate(**swapped)
    _, base = noise.log10_bit_error_rate(**BASE)
    expected = expected_terms(swapped)
    changed = 0
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, abs=1e-3), name
        changed += abs(terms[name] - base[name]) > 0.3
    assert changed >= 2


def test_startup_at_known_growth():
    slow = dict(BASE, sigma_seed=75e-6, growth_time=1e-9, available_time=20e-9)
    _, terms = noise.log10_bit_error_rate(**slow)
    seed = 20e-3 * math.exp(-20)
    assert terms["miss_startup"] == pytest.approx(math.log10(seed ** 2 / (2 * 75e-6 ** 2)),
                                                  abs=1e-6)
    assert terms["miss_startup"] == pytest.approx(-12.821, abs=1e-3)

    # half the growth time squares the margin away
    fast = dict(slow, growth_time=0.5e-9)
    _, faster = noise.log10_bit_error_rate(**fast)
    assert faster["miss_startup"] == pytest.approx(terms["miss_startup"] - 40 / LN10, abs=1e-6)


def test_startup_too_short_is_certain():
    _, terms = noise.log10_bit_error_rate(**dict(BASE, available_time=1e-12, sigma_seed=1e-9))
    assert terms["miss_startup"] == pytest.approx(0, abs=1e-9)
    assert terms["miss"] == 0


def test_far_below_double_range():
    quiet = dict(BASE, sigma_ap=6e-5, sigma_cmp=6e-5, available_time=100e-9)
    ber, terms = noise.log10_bit_error_rate(**quiet)
    assert terms["false_rise_envelope_start"] == pytest.approx(-5000 / LN10, rel=1e-9)
    assert terms["false_rise_cmp_start"] < -300
    assert math.isfinite(ber) and ber < -80


def test_certain_error_is_clipped():
    loud = dict(BASE, sigma_ap=6e-3, bandwidth_ap=1e9)
    ber, terms = noise.log10_bit_error_rate(**loud)
    assert terms["false_rise_envelope_crossing"] > 0
    assert terms["false_rise"] == 0
    assert ber <= 0

    # every bit wrong at worst
    _, certain = noise.log10_bit_error_rate(**dict(loud, peak_ap=4e-3, available_time=1e-12,
                                                   sigma_seed=1e-9))
    assert certain["false_rise"] == certain["false_fall"] == certain["miss"] == 0
    assert noise.log10_bit_error_rate(**dict(loud, peak_ap=4e-3, available_time=1e-12,
                                             sigma_seed=1e-9))[0] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("name", ["sigma_ap", "bandwidth_ap", "sigma_cmp", "rate_cmp",
                                  "sigma_seed", "growth_time", "available_time", "bit_time"])
@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan, math.inf])
def test_bad_arguments_raise(name, value):
    with pytest.raises(ValueError):
        noise.log10_bit_error_rate(**dict(BASE, **{name: value}))


def test_negative_step_is_allowed():
    _, terms = noise.log10_bit_error_rate(**dict(BASE, fall_step_cmp=-1e-3))
    assert terms["false_fall_cmp_start"] == pytest.approx(math.log10(tail(-1)), abs=1e-9)
