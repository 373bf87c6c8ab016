from pathlib import Path

import numpy as np
import pytest

from giliso import measure

CASES = Path(__file__).parent / "cases"
SENS_COLUMNS = measure.SENS_COLUMNS


def waves(name):
    return measure.load(CASES / name, ["in", "out", "carrier"])


def timing(name):
    figures = dict(measure.timing_figures(waves(name), 1.8, 1.8))
    figures["errors"] = measure.pattern_errors(waves(name), 1.8, 1.8)
    return figures


def run_main(monkeypatch, tmp_path, bench, case):
    (tmp_path / f"{bench}.txt").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD_HS", "1.8")
    measure.main([bench])


CASE_WINDOW_S = 1 / 1e9


@pytest.fixture
def slow_carrier(monkeypatch):
    """Read the 1 GHz carrier of the sens cases over its own period."""
    monkeypatch.setattr(measure, "SENS_WINDOW_S", CASE_WINDOW_S)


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
        assert timing(name)["delay_ns"] == pytest.approx(7.0, abs=0.05)
    rising_late = timing("known_delay.txt")
    falling_late = timing("late_fall.txt")
    assert rising_late["tplh_ns"] == pytest.approx(7.0, abs=0.05)
    assert falling_late["tphl_ns"] == pytest.approx(7.0, abs=0.05)
    assert falling_late["tplh_ns"] == pytest.approx(4.0, abs=0.05)


def test_pwd_sign_does_not_matter():
    assert timing("known_delay.txt")["pwd_ns"] == pytest.approx(3.0, abs=0.05)
    assert timing("late_fall.txt")["pwd_ns"] == pytest.approx(3.0, abs=0.05)


def test_worst_edge_and_pulse_first_or_last():
    first = timing("uneven_first.txt")
    last = timing("uneven_last.txt")
    for figures in (first, last):
        assert figures["tplh_ns"] == pytest.approx(8.0, abs=0.05)
        assert figures["tphl_ns"] == pytest.approx(5.0, abs=0.05)
        assert figures["delay_ns"] == pytest.approx(8.0, abs=0.05)
        assert figures["pwd_ns"] == pytest.approx(5.0, abs=0.05)
        assert figures["errors"] == 0


def test_grid_follows_a_shifted_idle():
    w = waves("shifted_idle.txt")
    assert measure.bit_errors(w["time"], w["in"], w["out"], 0.9, 0.9, 100e-9, 7e-9) == 0
    assert timing("shifted_idle.txt")["delay_ns"] == pytest.approx(7.0, abs=0.05)


def test_lost_pulse_counts_its_bit():
    w = waves("lost_pulse.txt")
    assert measure.pattern_errors(w, 1.8, 1.8) == 1
    with pytest.raises(measure.MeasureError):
        measure.delays(w["time"], w["in"], w["out"], 0.9, 0.9)


def test_lost_pulse_prints_errors_and_carrier_before_it_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(measure.MeasureError):
        run_main(monkeypatch, tmp_path, "link", "lost_pulse_link.txt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["errors", "carrier_ghz", "carrier_mv"]
    assert float(printed["errors"]) == 1
    assert float(printed["carrier_ghz"]) == pytest.approx(2.8, rel=1e-3)
    assert float(printed["carrier_mv"]) == pytest.approx(300, rel=0.01)


def test_no_input_edge_has_no_grid():
    w = waves("known_delay.txt")
    flat = np.zeros_like(w["in"])
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(w["time"], flat, w["out"], 0.9, 0.9, 100e-9, 7e-9)


def test_envelope_of_known_sine():
    time = np.arange(0, 10e-9, 5e-12)
    sine = 0.2 * np.sin(2 * np.pi * 2.8e9 * time)
    peak = measure.envelope(time, sine, 1 / 2.8e9)
    assert peak[-1] == pytest.approx(0.2, rel=0.01)
    assert peak[0] == pytest.approx(0.0, abs=1e-12)


def test_cmti_counts_only_the_window():
    figures = dict(measure.cmti_figures(CASES / "cmti_glitch.txt", 1.8, 1.8))
    assert figures["toggles"] == 2


def test_pulse_longest_with_data_low():
    figures = dict(measure.cmti_pulse_figures(CASES / "pulse_low.txt", 1.8, 1.8))
    assert figures["pulses"] == 2
    assert figures["longest_ns"] == pytest.approx(1.7, abs=0.01)
    assert figures["toggles"] == 0


def test_pulse_longest_with_data_high_reads_dropouts():
    figures = dict(measure.cmti_pulse_figures(CASES / "pulse_high.txt", 1.8, 1.8))
    assert figures["pulses"] == 2
    assert figures["longest_ns"] == pytest.approx(1.4, abs=0.01)


def test_excursion_open_at_the_window_end_counts_to_it():
    time = np.linspace(0, 10e-9, 1001)
    stuck = np.where(time > 4e-9, 1.8, 0.0)
    widths = measure.excursions(time, stuck, 0.9, False, 2e-9, 8e-9)
    assert widths == pytest.approx([4e-9], abs=0.02e-9)


def test_cmti_run_shorter_than_its_window_fails(tmp_path):
    data = np.loadtxt(CASES / "cmti_glitch.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, data[data[:, 0] < 400e-9])
    with pytest.raises(measure.MeasureError, match="before the counting window"):
        dict(measure.cmti_figures(short, 1.8, 1.8))


def test_pulse_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        dict(measure.cmti_pulse_figures(CASES / "garbled.txt", 1.8, 1.8))


def test_cmti_fails_when_the_data_is_not_carried():
    with pytest.raises(measure.MeasureError):
        dict(measure.cmti_figures(CASES / "cmti_dead.txt", 1.8, 1.8))


def test_powerup_ready_and_early_highs():
    figures = dict(measure.powerup_figures(CASES / "powerup.txt", 1.8, 1.8))
    assert figures["ready_us"] == pytest.approx(1.11, abs=0.002)
    assert figures["early_highs"] == 1
    assert figures["bias_ls_ua"] == pytest.approx(20.0, rel=0.01)
    assert figures["bias_hs_ua"] == pytest.approx(10.0, rel=0.01)


def test_powerup_held_counts_every_high():
    held = dict(measure.powerup_held_figures(CASES / "powerup_held.txt", 1.8, 1.8))
    quiet = dict(measure.powerup_held_figures(CASES / "powerup_held_quiet.txt", 1.8, 1.8))
    assert held["early_highs"] == 1
    assert quiet["early_highs"] == 0


def test_powerup_held_refuses_a_dead_side_or_toggling_data():
    for name in ("powerup_held_dead.txt", "powerup_held_toggling.txt", "garbled.txt"):
        with pytest.raises(measure.MeasureError):
            dict(measure.powerup_held_figures(CASES / name, 1.8, 1.8))


def test_sens_carrier_at_the_trip():
    w = measure.load(CASES / "sens_ramp.txt", SENS_COLUMNS)
    carrier, rise = measure.carrier_at_rise(w["time"], w["carrier"], w["out"], 0.9,
                                            measure.SENS_ON_S, measure.SENS_RISE_LAG_S,
                                            CASE_WINDOW_S)
    assert carrier == pytest.approx(15e-3, abs=0.3e-3)
    assert rise == pytest.approx(88e-9, abs=1e-9)
    stop = measure.carrier_stop(w["time"], w["drive"], measure.SENS_ON_S)
    assert stop == pytest.approx(310e-9, abs=0.2e-9)
    assert measure.false_detects(w["time"], w["out"], 0.9, measure.SENS_ON_S, stop, 50e-9) == 0


def test_sens_both_trips(slow_carrier):
    figures = dict(measure.sens_figures(CASES / "sens_ramp.txt", 1.8, 1.8))
    assert figures["carrier_mv"] == pytest.approx(15.0, abs=0.3)
    assert figures["release_mv"] == pytest.approx(6.0, abs=0.3)
    assert figures["peak_mv"] == pytest.approx(40.0, abs=0.3)
    assert figures["false_detects"] == 0


def test_sens_release_is_read_at_the_fall_not_the_rise():
    w = measure.load(CASES / "sens_ramp.txt", SENS_COLUMNS)
    release, fall = measure.carrier_at_fall(w["time"], w["carrier"], w["out"], 0.9, 88e-9,
                                            measure.SENS_FALL_LAG_S, CASE_WINDOW_S)
    assert release == pytest.approx(6e-3, abs=0.3e-3)
    assert fall == pytest.approx(290.5e-9, abs=1e-9)


def test_sens_output_stuck_high_is_a_false_detect():
    w = measure.load(CASES / "sens_stuck.txt", SENS_COLUMNS)
    assert measure.false_detects(w["time"], w["out"], 0.9, measure.SENS_ON_S, 310e-9,
                                 50e-9) == 1


def test_sens_stuck_prints_the_rest_then_fails_the_release(slow_carrier):
    figures = {}
    with pytest.raises(measure.MeasureError):
        for name, value in measure.sens_figures(CASES / "sens_stuck.txt", 1.8, 1.8):
            figures[name] = value
    assert figures["false_detects"] == 1
    assert figures["carrier_mv"] == pytest.approx(15.0, abs=0.3)
    assert "release_mv" not in figures


def test_sens_late_release_reads_no_carrier(slow_carrier):
    figures = dict(measure.sens_figures(CASES / "sens_late_release.txt", 1.8, 1.8))
    assert figures["release_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["false_detects"] == 1


def test_sens_env_minus_ref(slow_carrier):
    figures = dict(measure.sens_figures(CASES / "sens_ramp.txt", 1.8, 1.8))
    assert figures["env_ref_mv"] == pytest.approx(2.0, abs=0.01)


def test_sens_run_that_starts_with_the_carrier_fails(tmp_path):
    rows = np.loadtxt(CASES / "sens_ramp.txt")
    late = tmp_path / "sens.txt"
    np.savetxt(late, rows[rows[:, 0] > measure.SENS_ON_S], fmt="%.6e")
    with pytest.raises(measure.MeasureError, match="idle"):
        dict(measure.sens_figures(late, 1.8, 1.8))


def test_carrier_stop_is_the_drive_back_at_zero_or_the_run_end():
    time = np.linspace(0, 400e-9, 401)
    turned = np.minimum(np.clip((time - 30e-9) / 100e-9, 0, 1), (250e-9 - time) / 120e-9)
    assert measure.carrier_stop(time, turned, 30e-9) == pytest.approx(250e-9, abs=0.2e-9)
    held = np.clip((time - 30e-9) / 100e-9, 0, 1)
    assert measure.carrier_stop(time, held, 30e-9) == 400e-9


def test_sens_garbled_run_fails():
    with pytest.raises(measure.MeasureError):
        dict(measure.sens_figures(CASES / "garbled.txt", 1.8, 1.8))


def test_power_sums_both_sides():
    figures = dict(measure.power_figures(CASES / "power.txt", 1.8, 1.8))
    assert figures["total_mw"] == pytest.approx(5.4, rel=1e-3)


def test_power_refused_with_a_dead_bias():
    with pytest.raises(measure.MeasureError):
        dict(measure.power_figures(CASES / "power_dead_bias.txt", 1.8, 1.8))


def test_power_refused_when_the_pattern_fails():
    with pytest.raises(measure.MeasureError):
        dict(measure.power_figures(CASES / "garbled.txt", 1.8, 1.8))


def test_main_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.main(["link"])


def test_sens_false_rise_is_not_a_detected_carrier():
    w = measure.load(CASES / "sens_false_first.txt", SENS_COLUMNS)
    carrier, _ = measure.carrier_at_rise(w["time"], w["carrier"], w["out"], 0.9,
                                         measure.SENS_ON_S, measure.SENS_RISE_LAG_S, CASE_WINDOW_S)
    assert carrier == pytest.approx(15e-3, abs=0.3e-3)
    assert measure.false_detects(w["time"], w["out"], 0.9, measure.SENS_ON_S, 310e-9,
                                 50e-9) == 1


def test_core_carrier_at_the_trip():
    figures = dict(measure.core_figures(CASES / "core_ramp.txt", 1.8, 1.2, CASE_WINDOW_S))
    assert figures["carrier_mv"] == pytest.approx(15.0, abs=0.3)


def test_core_output_that_never_rises_fails():
    with pytest.raises(measure.MeasureError):
        dict(measure.core_figures(CASES / "core_dead.txt", 1.8, 1.2, CASE_WINDOW_S))


def test_first_edge_of_each_sense():
    w = waves("known_delay.txt")
    assert measure.first_edge(w["time"], w["out"], 0.9, 1) == pytest.approx(107e-9, abs=0.05e-9)
    assert measure.first_edge(w["time"], w["out"], 0.9, -1) == pytest.approx(204e-9, abs=0.05e-9)
    assert measure.first_edge(w["time"], w["out"], 0.9, 1, 150e-9) == pytest.approx(
        407e-9, abs=0.05e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_edge(w["time"], w["out"], 0.9, 1, 450e-9)


def test_duty_of_known_pulses():
    figures = dict(measure.duty_figures(CASES / "duty.txt", 1.8, 1.8))
    assert figures["in_duty_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["out_duty_1_pct"] == pytest.approx(5.05, abs=1e-4)
    assert figures["out_duty_2_pct"] == pytest.approx(5.10, abs=1e-4)
    assert figures["duty_err_pts"] == pytest.approx(0.10, abs=1e-4)


def test_duty_with_a_lost_pulse_or_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        dict(measure.duty_figures(CASES / "duty_lost.txt", 1.8, 1.8))
    with pytest.raises(measure.MeasureError):
        dict(measure.duty_figures(CASES / "garbled.txt", 1.8, 1.8))



def uvlo(name):
    return dict(measure.uvlo_figures(CASES / name, 1.8, 1.8))


def test_uvlo_known_window():
    figures = uvlo("uvlo_known.txt")
    assert figures["von_v"] == pytest.approx(1.480, abs=0.5e-3)
    assert figures["voff_v"] == pytest.approx(1.370, abs=0.5e-3)
    assert figures["hyst_mv"] == pytest.approx(110.0, abs=1.0)
    assert figures["supply_ua"] == pytest.approx(8.0, abs=0.05)
    assert figures["chatter"] == 0
    assert figures["standby_na"] == pytest.approx(2.0, abs=0.01)


def test_uvlo_counts_every_extra_edge():
    assert uvlo("uvlo_chatter.txt")["chatter"] == 4


def test_uvlo_refuses_inverted_missing_or_garbled_runs(tmp_path):
    for name in ("uvlo_inverted.txt", "uvlo_nofall.txt"):
        with pytest.raises(measure.MeasureError):
            uvlo(name)
    (tmp_path / "uvlo.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        dict(measure.uvlo_figures(tmp_path / "uvlo.txt", 1.8, 1.8))


def test_uvlo_creep_that_never_crosses_fails():
    waves = measure.load(CASES / "uvlo_known_rise.txt", ["supply", "ok"])
    waves["ok"] = np.zeros_like(waves["ok"])
    with pytest.raises(measure.MeasureError):
        measure.uvlo_creep(waves, 1)


def standby(name):
    return dict(measure.standby_figures(CASES / name, 1.8, 1.8))


@pytest.mark.parametrize("name, exit_us", [("standby_high.txt", 0.116),
                                            ("standby_toggle.txt", 0.46)])
def test_standby_held_high_and_toggling(name, exit_us):
    figures = standby(name)
    assert figures["standby_ua"] == pytest.approx(0.5, abs=0.01)
    assert figures["exit_us"] == pytest.approx(exit_us, abs=0.001)
    assert figures["early_highs"] == 0
    assert figures["entry_ns"] == pytest.approx(7.0, abs=0.05)


def test_standby_false_pulse_before_the_exit():
    figures = standby("standby_glitch.txt")
    assert figures["exit_us"] == pytest.approx(0.116, abs=0.001)
    assert figures["early_highs"] == 1


def test_exit_from_an_answered_edge_as_ready_time():
    w = measure.load(CASES / "standby_toggle.txt", ["in", "en", "out", "i_ls"])
    awake = w["time"] < 1.2e-6
    follow = measure.exit_time(w["time"][awake], w["in"][awake], w["out"][awake], 0.9, 0.9,
                               25e-9, 0.6e-6)
    assert follow == pytest.approx(1.06e-6, abs=1e-9)


def test_standby_inverted_output_never_follows():
    with pytest.raises(measure.MeasureError, match="never follows"):
        standby("standby_inverted.txt")


def test_standby_refuses_a_run_awake_from_the_start_or_garbled():
    for name in ("standby_awake.txt", "garbled.txt", "absent.txt"):
        with pytest.raises(measure.MeasureError):
            standby(name)


def test_standby_counts_highs_from_the_settled_start(tmp_path):
    rows = np.loadtxt(CASES / "standby_high.txt")
    for high_until, expected in ((4e-9, 0), (100e-9, 1)):
        changed = rows.copy()
        changed[rows[:, 0] < high_until, 5] = 1.8
        path = tmp_path / "standby.txt"
        np.savetxt(path, changed, fmt="%.6e")
        assert standby(path)["early_highs"] == expected
