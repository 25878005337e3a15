"""Sine bench code error tests."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sine_errors  # noqa: E402
import wholechip  # noqa: E402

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
        code = wholechip.ideal_code(level(instant + shift), VOLTS_PER_WEIGHT, TOTAL)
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
