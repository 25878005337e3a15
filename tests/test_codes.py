"""Conversion and calibrated code tests."""

import numpy as np
import pytest

from ovecal.codes import calibrated_code, convert, full_scale, reference
from ovecal.weights import nominal_weights

WEIGHTS = nominal_weights()
# decisions that weigh as much as the reference, W11 + W2 + (W8 + W6) / 2, with nominal weights
MIDDLE = [11, 7, 2]


def ideal_code(vin, weights):
    gain = 1023 / full_scale(weights)
    return np.clip(np.floor(512 + np.asarray(vin) * gain), 0, 1023).astype(int)


def test_reference_is_mid_scale():
    assert reference(WEIGHTS) == pytest.approx(WEIGHTS[11] + WEIGHTS[2] + (WEIGHTS[8] + WEIGHTS[6]) / 2)
    assert reference(WEIGHTS) == pytest.approx(WEIGHTS[MIDDLE].sum())
    pattern = np.zeros(12, dtype=int)
    pattern[MIDDLE] = 1

    # 511.5 rounds up, and one LSB of offset moves it down a code
    assert calibrated_code(pattern, WEIGHTS) == 512
    lsb = full_scale(WEIGHTS) / 1023
    assert calibrated_code(pattern, WEIGHTS, offset=lsb) == 511
    assert calibrated_code(np.zeros(12, dtype=int), WEIGHTS) == 0
    assert calibrated_code(np.ones(12, dtype=int), WEIGHTS) == 1023


def test_full_scale():
    # 1634 W0 of weights less 32 W0 of over-range
    assert full_scale(WEIGHTS) == pytest.approx(1602.0)


@pytest.mark.parametrize("offset_w0", [0.0, -3.0, 3.0])
def test_clip_and_mid_scale(offset_w0):
    offset = offset_w0 * WEIGHTS[0]
    half = full_scale(WEIGHTS) / 2
    codes = [calibrated_code(convert(v, WEIGHTS, offset), WEIGHTS, offset) for v in (-1.02 * half, 0.0, 1.02 * half)]
    print(f"offset {offset_w0} W0: codes at -1.02, 0 and +1.02 of full scale: {codes}")
    assert codes[0] == 0
    assert codes[1] in (511, 512)
    assert codes[2] == 1023

    # just inside the ends
    assert calibrated_code(convert(-0.99 * half, WEIGHTS, offset), WEIGHTS, offset) in (5, 6)
    assert calibrated_code(convert(0.99 * half, WEIGHTS, offset), WEIGHTS, offset) in (1017, 1018)


@pytest.mark.parametrize("offset_w0", [0.0, 2.5])
def test_codes_follow_the_input(offset_w0):
    # the raw sum ends within one W0 below the input, so the code is that of vin or of vin - W0
    offset = offset_w0 * WEIGHTS[0]
    half = full_scale(WEIGHTS) / 2
    vin = np.linspace(-1.05 * half, 1.05 * half, 50001)
    decisions = convert(vin, WEIGHTS, offset)
    codes = calibrated_code(decisions, WEIGHTS, offset)
    upper = ideal_code(vin, WEIGHTS)
    lower = ideal_code(vin - WEIGHTS[0], WEIGHTS)
    print(f"offset {offset_w0} W0: {np.mean(codes == upper):.3f} of codes ideal, the rest one W0 low")
    assert np.all((codes == upper) | (codes == lower))
    assert np.all(np.diff(codes) >= 0)
    assert set(range(1024)) <= set(codes.tolist())


def test_decision_order():
    # a positive input sets the MSB, a negative one clears it
    assert convert(100.0, WEIGHTS)[11] == 1
    assert convert(-100.0, WEIGHTS)[11] == 0

    # the first trial level lies W2 and half of W8 and W6 below mid-scale
    edge = -(WEIGHTS[2] + (WEIGHTS[8] + WEIGHTS[6]) / 2)
    assert convert(edge, WEIGHTS)[11] == 1
    assert convert(edge - 0.01, WEIGHTS)[11] == 0


def test_array_and_scalar_agree():
    vin = np.array([-300.0, 0.3, 412.7])
    decisions = convert(vin, WEIGHTS)
    assert decisions.shape == (3, 12)
    for row, value in zip(decisions, vin):
        assert np.array_equal(row, convert(value, WEIGHTS))
    assert list(calibrated_code(decisions, WEIGHTS)) == [calibrated_code(row, WEIGHTS) for row in decisions]
    with pytest.raises(ValueError):
        calibrated_code([1, 0, 2] + [0] * 9, WEIGHTS)
    with pytest.raises(ValueError):
        calibrated_code([1, 0, 1], WEIGHTS)
