from pathlib import Path

import numpy as np
import pytest

from giliso import measure

CASES = Path(__file__).parent / "cases"


def waves(name):
    return measure.load(CASES / name, ["in", "out", "carrier"])


def test_known_delay():
    w = waves("known_delay.txt")
    tplh, tphl = measure.delays(w["time"], w["in"], w["out"], 0.9, 0.9)
    assert np.allclose(tplh, 7e-9, atol=0.05e-9)
    assert np.allclose(tphl, 4e-9, atol=0.05e-9)


def test_pwd_and_errors():
    w = waves("known_delay.txt")
    assert measure.pwd(w["time"], w["in"], w["out"], 0.9, 0.9) == pytest.approx(3e-9, abs=0.05e-9)
    assert measure.bit_errors(w["time"], w["in"], w["out"], 0.9, 0.9, 100e-9, 7e-9) == 0


def test_swapped_edges_fail():
    w = waves("swapped_edges.txt")
    with pytest.raises(measure.MeasureError):
        measure.delays(w["time"], w["in"], w["out"], 0.9, 0.9)


def test_early_high_counted_whatever_the_input():
    w = waves("early_high.txt")
    assert measure.early_highs(w["time"], w["out"], 0.9, 300e-9) == 1
    already_high = np.full_like(w["out"], 1.8)
    assert measure.early_highs(w["time"], already_high, 0.9, 300e-9) == 1


def test_carrier_frequency():
    w = waves("carrier.txt")
    assert measure.carrier_frequency(w["time"], w["carrier"]) == pytest.approx(2.8e9, rel=1e-3)


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load(CASES / "absent.txt", ["in", "out", "carrier"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load(CASES / "garbled.txt", ["in", "out", "carrier"])


def test_worst_delay_in_both_orders():
    for name in ("known_delay.txt", "late_fall.txt"):
        figures = measure.timing_figures(waves(name), 1.8, 1.8)
        assert figures["delay_ns"] == pytest.approx(7.0, abs=0.05)
    rising_late = measure.timing_figures(waves("known_delay.txt"), 1.8, 1.8)
    falling_late = measure.timing_figures(waves("late_fall.txt"), 1.8, 1.8)
    assert rising_late["tplh_ns"] == pytest.approx(7.0, abs=0.05)
    assert falling_late["tphl_ns"] == pytest.approx(7.0, abs=0.05)
    assert falling_late["tplh_ns"] == pytest.approx(4.0, abs=0.05)


def test_envelope_of_known_sine():
    time = np.arange(0, 10e-9, 5e-12)
    sine = 0.2 * np.sin(2 * np.pi * 2.8e9 * time)
    peak = measure.envelope(time, sine, 1 / 2.8e9)
    assert peak[-1] == pytest.approx(0.2, rel=0.01)
    assert peak[0] == pytest.approx(0.0, abs=1e-12)


def test_cmti_counts_only_the_window():
    figures = measure.cmti_figures(CASES / "cmti_glitch.txt", 1.8, 1.8)
    assert figures["toggles"] == 2


def test_cmti_fails_when_the_data_is_not_carried():
    with pytest.raises(measure.MeasureError):
        measure.cmti_figures(CASES / "cmti_dead.txt", 1.8, 1.8)


def test_powerup_ready_and_early_highs():
    figures = measure.powerup_figures(CASES / "powerup.txt", 1.8, 1.8)
    assert figures["ready_us"] == pytest.approx(1.11, abs=0.002)
    assert figures["early_highs"] == 2
    assert figures["bias_ls_ua"] == pytest.approx(20.0, rel=0.01)
    assert figures["bias_hs_ua"] == pytest.approx(10.0, rel=0.01)


def test_powerup_without_its_held_low_run_fails(tmp_path):
    (tmp_path / "powerup.txt").write_text((CASES / "powerup.txt").read_text())
    with pytest.raises(measure.MeasureError):
        measure.powerup_figures(tmp_path / "powerup.txt", 1.8, 1.8)


def test_sens_carrier_at_the_trip():
    w = measure.load(CASES / "sens_ramp.txt", ["carrier", "out", "env", "ref"])
    carrier, rise = measure.carrier_at_rise(w["time"], w["carrier"], w["out"], 0.9, 0.2e-6,
                                            5e-9, 1 / 280e6)
    assert carrier == pytest.approx(15e-3, abs=0.5e-3)
    assert rise == pytest.approx(0.505e-6, abs=1e-9)
    assert measure.false_detects(w["time"], w["out"], 0.9, 0.2e-6, 1.0e-6, 50e-9) == 0


def test_sens_output_stuck_high_is_a_false_detect():
    w = measure.load(CASES / "sens_stuck.txt", ["carrier", "out", "env", "ref"])
    assert measure.false_detects(w["time"], w["out"], 0.9, 0.2e-6, 1.0e-6, 50e-9) == 1


def test_sens_env_minus_ref():
    figures = measure.sens_figures(CASES / "sens_ramp.txt", 1.8, 1.8)
    assert figures["env_ref_mv"] == pytest.approx(2.0, abs=0.01)


def test_power_sums_both_sides():
    figures = measure.power_figures(CASES / "power.txt", 1.8, 1.8)
    assert figures["total_mw"] == pytest.approx(5.4, rel=1e-3)


def test_power_refused_with_a_dead_bias():
    with pytest.raises(measure.MeasureError):
        measure.power_figures(CASES / "power_dead_bias.txt", 1.8, 1.8)


def test_power_refused_when_the_pattern_fails():
    with pytest.raises(measure.MeasureError):
        measure.power_figures(CASES / "garbled.txt", 1.8, 1.8)


def test_main_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.main(["link"])


def test_sens_false_rise_is_not_a_detected_carrier():
    w = measure.load(CASES / "sens_false_first.txt", ["carrier", "out", "env", "ref"])
    carrier, _ = measure.carrier_at_rise(w["time"], w["carrier"], w["out"], 0.9, 0.2e-6, 5e-9,
                                         1 / 280e6)
    assert carrier == pytest.approx(15e-3, abs=0.5e-3)
    assert measure.false_detects(w["time"], w["out"], 0.9, 0.2e-6, 1.0e-6, 50e-9) == 1
