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
