"""The share of the input that the top plates hold, and the ideal codes that take it."""

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import wholechip  # noqa: E402


def tracking_weights():
    weights = numpy.full(12, 0.3)
    weights[6], weights[8] = 0.02, 0.06
    return weights


def test_input_gain_of_known_weights():
    # each side's tracking bits move their plate by half their differential weight per volt
    weights = tracking_weights()
    assert wholechip.input_gain(weights, 1.0, 1.0) == pytest.approx(0.96)
    assert wholechip.input_gain(weights, 0.5, 1.0) == pytest.approx(0.98)
    assert wholechip.input_gain(weights, 0.5, 0.5) == pytest.approx(0.96)
    assert model.input_gain(weights, 1.0) == pytest.approx(0.96)


def test_only_the_tracking_bits_count():
    weights = tracking_weights()
    weights[7] = 5.0
    weights[11] = 9.0
    assert wholechip.input_gain(weights, 1.0, 1.0) == pytest.approx(0.96)


def test_ideal_code_takes_the_gain():
    # 0.1 V at 1 V per weight over a total of 1 is 102.3 codes above mid-scale, 92.07 at a gain of 0.9
    assert wholechip.ideal_code(0.1, 1.0, 1.0, 1.0) == 614
    assert wholechip.ideal_code(0.1, 1.0, 1.0, 0.9) == 604
    assert wholechip.ideal_code(-0.1, 1.0, 1.0, 0.9) == 419
    assert wholechip.ideal_code(0.6, 1.0, 1.0, 0.9) == 1023
