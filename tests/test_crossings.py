from pathlib import Path

import pytest

from giliso import crossings, measure

CASES = Path(__file__).parent / "cases"


def figures(function, name):
    return dict(function(CASES / name, 1.8, 1.8))


def figures_before_failing(function, name):
    """The figures a run yields before it must fail."""
    found = {}
    with pytest.raises(measure.MeasureError):
        for key, value in function(CASES / name, 1.8, 1.8):
            found[key] = value
    return found


def test_low_side_dead_known_answer():
    found = figures(crossings.hs_only_figures, "hs_only.txt")
    assert found["highs"] == 0
    assert found["data_edges"] == 8
    assert found["bias_hs_ua"] == pytest.approx(10)
    assert found["out_peak_v"] == pytest.approx(0)
    assert figures(crossings.hs_only_figures, "hs_only_glitch.txt")["highs"] == 1


def test_low_side_dead_with_no_bias_fails():
    with pytest.raises(measure.MeasureError):
        figures(crossings.hs_only_figures, "hs_only_dead.txt")


def test_supply_order_known_answer():
    found = figures(crossings.order_figures, "order.txt")
    assert found["ready_us"] == pytest.approx(1.06, abs=1e-4)
    assert found["early_highs"] == 1
    assert found["bias_ls_ua"] == pytest.approx(20)
    assert found["bias_hs_ua"] == pytest.approx(10)


def test_supply_order_that_never_follows_counts_then_fails():
    found = figures_before_failing(crossings.order_figures, "order_never.txt")
    assert found["early_highs"] == 0


def test_slow_ramp_known_answer():
    found = figures(crossings.slow_ramp_figures, "slow_ramp.txt")
    assert found["ramp_highs"] == 0
    assert found["ready_ns"] == pytest.approx(10, abs=0.01)
    assert found["early_highs"] == 0
    assert found["delay_ns"] == pytest.approx(10, abs=0.01)
    assert found["pwd_ns"] == pytest.approx(2, abs=0.01)


def test_slow_ramp_glitch_counts_then_fails():
    # the false pulse is counted first, then the pulse widths no longer pair up
    found = figures_before_failing(crossings.slow_ramp_figures, "slow_ramp_glitch.txt")
    assert found["ramp_highs"] == 1


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        figures(crossings.slow_ramp_figures, "garbled.txt")
    with pytest.raises(measure.MeasureError):
        figures(crossings.order_figures, "missing.txt")


def test_verdict_names_each_miss():
    case = next(case for case in crossings.CASES if case.key == "order_ls_first")
    passing = {"early_highs": 0, "ready_us": 1.06, "bias_ls_ua": 20, "bias_hs_ua": 10}
    assert crossings.verdict(case, passing, None) == []
    late = dict(passing, ready_us=2.5)
    assert crossings.verdict(case, late, None) == ["ready after the later ramp 2.5 us over 2 us"]
    weak = dict(passing, bias_hs_ua=0.5)
    assert crossings.verdict(case, weak, None) == ["high-side bias 0.5 uA under 1 uA"]
    missing = {name: value for name, value in passing.items() if name != "ready_us"}
    assert crossings.verdict(case, missing, "stopped") == ["no ready after the later ramp",
                                                           "stopped"]
