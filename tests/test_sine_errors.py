"""Sine bench code error tests."""

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import sine_errors  # noqa: E402
import wholechip  # noqa: E402
from ovecal import codes  # noqa: E402

VOLTS_PER_WEIGHT = 0.98445
TOTAL = 1.9128
FREQUENCY = 15 / 32 / wholechip.FRAME
AMPLITUDE = 0.88


def source(time):
    return AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * time)


def record(shift=0.0, offsets=None, level=source):
    found = []
    for n in range(32):
        instant = wholechip.FIRST_CONVERSION + n * wholechip.FRAME
        code = wholechip.ideal_code(level(instant + shift), VOLTS_PER_WEIGHT, TOTAL, 1.0)
        if offsets:
            code = min(max(code + offsets.get(n, 0), 0), 1023)
        found.append({"instant": instant, "raw": [0] * 12, "code": code})
    return found


def test_ideal_codes_have_no_error():
    errors = sine_errors.code_errors(record(), source, VOLTS_PER_WEIGHT, TOTAL)
    print(errors.line("ideal record"))
    assert errors.rms == 0.0
    assert errors.largest == 0


def test_known_misses():
    # one code 2 high and two 1 low: 6 over 32 in the mean square
    errors = sine_errors.code_errors(record(offsets={3: 2, 10: -1, 20: -1}), source, VOLTS_PER_WEIGHT, TOTAL)
    print(errors.line("three misses"))
    assert errors.rms == pytest.approx(math.sqrt(6 / 32))
    assert errors.largest == 2
    assert errors.differences[3] == 2 and errors.differences[10] == -1


def test_scale_and_sign_errors_are_caught():
    # a record at half the amplitude or of the wrong sign lies far from the ideal codes
    half = sine_errors.code_errors(record(level=lambda t: source(t) / 2), source, VOLTS_PER_WEIGHT, TOTAL)
    inverted = sine_errors.code_errors(record(level=lambda t: -source(t)), source, VOLTS_PER_WEIGHT, TOTAL)
    doubled_scale = sine_errors.code_errors(record(), source, 2 * VOLTS_PER_WEIGHT, TOTAL)
    for label, errors in (("half amplitude", half), ("inverted", inverted), ("doubled scale", doubled_scale)):
        print(errors.line(label))
        assert errors.rms > 100
        assert errors.largest > 200


def test_aperture_delay_is_found():
    # top plates holding the source 380 ps before each instant, with a gain and an offset
    found = record(shift=-380e-12)
    held = [0.97 * source(conversion["instant"] - 380e-12) + 2e-3 for conversion in found]
    delay = sine_errors.aperture_delay(found, held, source)
    plain = sine_errors.code_errors(found, source, VOLTS_PER_WEIGHT, TOTAL)
    late = sine_errors.code_errors(found, source, VOLTS_PER_WEIGHT, TOTAL, delay)
    print(f"fitted delay {delay * 1e12:.0f} ps; {plain.line('at the instant')}; {late.line('at the delay')}")
    assert delay == pytest.approx(-380e-12, abs=1e-12)
    assert plain.largest >= 2
    assert late.largest == 0


def test_aperture_delay_refuses_bad_plates():
    found = record()
    with pytest.raises(ValueError):
        sine_errors.aperture_delay(found, [0.0] * 31, source)
    with pytest.raises(ValueError):
        sine_errors.aperture_delay(found, [float("nan")] * 32, source)


@pytest.mark.parametrize("garbled", [
    [],
    [{"instant": 1e-6}],
    [{"instant": 1e-6, "code": 1024}],
    [{"instant": 1e-6, "code": 512.0}],
    [{"instant": float("nan"), "code": 512}],
    [{"instant": 2e-6, "code": 512}, {"instant": 1e-6, "code": 512}],
])
def test_garbled_record_fails(garbled):
    with pytest.raises(ValueError):
        sine_errors.code_errors(garbled, source, VOLTS_PER_WEIGHT, TOTAL)


def test_bad_figures_fail():
    with pytest.raises(ValueError):
        sine_errors.code_errors(record(), source, 0.0, TOTAL)
    with pytest.raises(ValueError):
        sine_errors.code_errors(record(), source, VOLTS_PER_WEIGHT, -TOTAL)


# Unrounded code error

def sine_ideal(offset_lsb=0.3):
    """Unrounded ideal values of a 15-in-32 record at -0.5 dBFS with a DC offset."""
    n = numpy.arange(32)
    return 511.5 + offset_lsb + 0.944 * 511.5 * numpy.sin(2 * math.pi * 15 * n / 32 + 0.4)


def levels_of(ideal):
    return (numpy.asarray(ideal) - 511.5) * VOLTS_PER_WEIGHT * TOTAL / 1023


def test_unrounded_exact_gain_and_offset():
    # integer codes on a line of gain 0.998 and offset -0.75 LSB through the ideal values
    codes = [int(code) for code in numpy.round(sine_ideal())]
    ideal = 511.5 + (numpy.array(codes) - 511.5 + 0.75) / 0.998
    errors = sine_errors.unrounded_errors(codes, levels_of(ideal), VOLTS_PER_WEIGHT, TOTAL)
    print(errors.line("codes on a known line"))
    assert errors.gain == pytest.approx(0.998, abs=1e-9)
    assert errors.offset == pytest.approx(-0.75, abs=1e-7)
    assert errors.rms < 1e-7


def test_unrounded_one_code_off():
    # one code 1 high: its residual is 1 less the fit's share of it, the leverage
    codes = [int(code) for code in numpy.round(sine_ideal())]
    ideal = numpy.array(codes, dtype=float)
    codes[7] += 1
    errors = sine_errors.unrounded_errors(codes, levels_of(ideal), VOLTS_PER_WEIGHT, TOTAL)
    centred = ideal - ideal.mean()
    leverage = 1 / 32 + centred[7] ** 2 / numpy.sum(centred ** 2)
    print(errors.line("one code 1 high"))
    assert errors.rms == pytest.approx(math.sqrt((1 - leverage) / 32), rel=1e-6)
    assert errors.residuals[7] == pytest.approx(1 - leverage, rel=1e-6)


@pytest.mark.parametrize("gain, offset", [(1.004, 0.37), (0.996, -0.37)])
def test_unrounded_known_gain_error(gain, offset):
    # a converter with a gain error and an offset, rounded: the fit finds both and leaves rounding
    ideal = sine_ideal()
    codes = [int(code) for code in numpy.round(511.5 + gain * (ideal - 511.5) + offset)]
    errors = sine_errors.unrounded_errors(codes, levels_of(ideal), VOLTS_PER_WEIGHT, TOTAL)
    plain = numpy.sqrt(numpy.mean((numpy.array(codes) - ideal) ** 2))
    print(f"{errors.line(f'gain {gain}, offset {offset}')}; without the fit {plain:.3f} LSB rms")
    assert errors.gain == pytest.approx(gain, abs=3e-4)
    assert errors.offset == pytest.approx(offset, abs=0.08)
    assert 0.2 < errors.rms < 0.36
    assert plain > 0.6


def test_unrounded_scale_and_sign():
    # the gain follows the run's full scale and the sign of the codes
    ideal = sine_ideal()
    codes = [int(code) for code in numpy.round(ideal)]
    doubled = sine_errors.unrounded_errors(codes, levels_of(ideal), 2 * VOLTS_PER_WEIGHT, TOTAL)
    inverted = sine_errors.unrounded_errors([1023 - code for code in codes], levels_of(ideal), VOLTS_PER_WEIGHT, TOTAL)
    assert doubled.gain == pytest.approx(2.0, abs=2e-3)
    assert inverted.gain == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("codes, levels", [
    ([512] * 31, [0.0] * 32),
    ([512, 513], [0.0, 0.001]),
    ([512] * 31 + [1024], [0.0] * 32),
    ([512] * 31 + [512.0], [0.0] * 32),
    ([512] * 31 + [True], [0.0] * 32),
    ([512] * 32, [0.0] * 31 + [float("nan")]),
])
def test_unrounded_garbled_record_fails(codes, levels):
    with pytest.raises(ValueError):
        sine_errors.unrounded_errors(codes, levels, VOLTS_PER_WEIGHT, TOTAL)


# Raw records weighted by the stored calibration

def calibration():
    weight = [model.nominal(bit) for bit in range(12)]
    weight[9] += 37
    scale = (1023 << model.FRACTION) // (sum(weight) - 32 * weight[0])
    return sine_errors.Calibration(-61, weight, scale, model.FRACTION)


def raw_record():
    values = numpy.array([model.nominal(bit) for bit in range(12)], dtype=float)
    inputs = numpy.sin(2 * math.pi * 15 * numpy.arange(32) / 32 + 0.4) * 0.45 * codes.full_scale(values)
    return codes.convert(inputs, values).tolist()


def test_weighted_values_round_to_the_controller_codes():
    stored = calibration()
    raw = raw_record()
    values = stored.values(raw)
    expected = model.codes_of(raw, stored.offset, stored.weight, stored.scale)
    assert numpy.array_equal(numpy.clip(numpy.floor(values + 0.5), 0, 1023), expected)
    assert numpy.ptp(values) > 800


def test_identical_records_agree():
    raw = raw_record()
    difference = sine_errors.weighted_difference(raw, [list(row) for row in raw], calibration())
    print(difference.line("same decisions"))
    assert difference.rms == 0.0 and difference.count == 0


@pytest.mark.parametrize("bit, conversion", [(0, 5), (6, 20)])
def test_one_decision_flipped(bit, conversion):
    # one decision that differs shows as its stored weight, in LSB, on one conversion of 32
    stored = calibration()
    raw = raw_record()
    flipped = [list(row) for row in raw]
    flipped[conversion][bit] ^= 1
    difference = sine_errors.weighted_difference(raw, flipped, stored)
    weight_lsb = stored.weight[bit] * stored.scale / 2 ** model.FRACTION
    sign = 1 if raw[conversion][bit] else -1
    print(f"{difference.line(f'bit {bit} flipped')}; weight {weight_lsb:.3f} LSB")
    assert difference.count == 1
    assert difference.differences[conversion] == pytest.approx(sign * weight_lsb, rel=1e-12)
    assert difference.rms == pytest.approx(weight_lsb / math.sqrt(32), rel=1e-12)
    assert difference.largest == pytest.approx(weight_lsb, rel=1e-12)


@pytest.mark.parametrize("edit", ["short", "eleven_bits", "two", "empty"])
def test_weighted_garbled_record_fails(edit):
    raw = raw_record()
    other = [list(row) for row in raw]
    if edit == "short":
        other = other[:-1]
    elif edit == "eleven_bits":
        other[3] = other[3][:11]
    elif edit == "two":
        other[3][4] = 2
    else:
        raw, other = [], []
    with pytest.raises(ValueError):
        sine_errors.weighted_difference(raw, other, calibration())
