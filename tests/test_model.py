"""Model bench record and controller arithmetic tests."""

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from ovecal import codes  # noqa: E402

CASES = Path(__file__).parent / "cases"
# Instance 31 of a model bench run at tt (benches/model.py writes these records), whose offset of
# -1119 sixteenths leaves bits 0 to 2 out of range.
RECORD = CASES / "model_calibration.txt"


def test_calibration_frames_give_the_stored_weights():
    frames, stored = model.read_calibration(RECORD)
    offset, weight, fault, scale, outside = model.calibrate(frames)
    assert offset == stored["offset"] == -1119
    assert weight == [stored["weights"][bit] for bit in range(12)]
    assert (int(fault), scale) == (stored["cal_fault"], stored["scale"])
    assert outside == [0, 1, 2]
    assert stored["cal_nominal"] == [1, 1, 1] + [0] * 9


def test_mirror_sign_matters():
    frames, stored = model.read_calibration(RECORD)
    flipped = [(kind, target, 1 - mirror, bits, search) if kind == model.KIND_MCT else (kind, target, mirror, bits, search)
               for kind, target, mirror, bits, search in frames]
    _, weight, _, _, _ = model.calibrate(flipped)
    assert weight[11] != stored["weights"][11]


def test_nominal_lsb_weights():
    frames, stored = model.read_calibration(RECORD)
    _, weight, _, _, _ = model.calibrate(frames, nominal_lsb=True)
    assert weight[:6] == [model.nominal(bit) for bit in range(6)]
    assert weight[6:] != [stored["weights"][bit] for bit in range(6, 12)]


def test_codes_follow_the_code_formula():
    weight = [model.nominal(bit) for bit in range(12)]
    divisor = sum(weight) - 32 * weight[0]
    scale = (1023 << model.FRACTION) // divisor
    values = numpy.array(weight, dtype=float)
    inputs = numpy.linspace(-0.49, 0.49, 41) * codes.full_scale(values)
    decisions = codes.convert(inputs, values)
    expected = codes.calibrated_code(decisions, values, offset=-weight[0] / 2)
    got = model.codes_of(decisions, 0, weight, scale)
    assert numpy.abs(got - expected).max() <= 1
    assert got[0] < 30 and got[-1] > 990 and abs(int(got[20]) - 512) <= 1


@pytest.mark.parametrize("edit", ["drop_frame", "cut_end", "bad_bits", "extra_line", "no_scale"])
def test_garbled_calibration_record_fails(tmp_path, edit):
    lines = RECORD.read_text().splitlines()
    if edit == "drop_frame":
        lines.pop(5)
    elif edit == "cut_end":
        lines = lines[:-1]
    elif edit == "bad_bits":
        lines[3] = lines[3][:-3] + "2" + lines[3][-2:]
    elif edit == "extra_line":
        lines.insert(10, "frame 3 0 0")
    elif edit == "no_scale":
        lines = [line for line in lines if not line.startswith("scale")]
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.RecordError):
        model.read_calibration(path)
