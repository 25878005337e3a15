"""Stored calibration read back from a whole-circuit run's frames."""

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import stored_weights  # noqa: E402
import wholechip  # noqa: E402

CASES = Path(__file__).parent / "cases"
# The single-repeat calibration record of the model's nominal instance in a sine bench run at
# ss_cold (benches/model.py writes it as nominal_records/instance000_cal.txt).
RECORD = CASES / "model_calibration_single.txt"
PERIOD = wholechip.PERIOD
VDD = 1.8
STEP = 0.05e-9


def test_single_repeat_frames_give_the_stored_weights():
    frames, stored = model.read_calibration(RECORD, repeats=1)
    offset, weight, fault, scale, outside = model.calibrate(frames, repeats=1)
    print(f"offset {offset}, weights {weight}, scale {scale}")
    assert (offset, weight, int(fault), scale) == (stored["offset"], [stored["weights"][bit] for bit in range(12)],
                                                   stored["cal_fault"], stored["scale"])
    assert stored["cal_nominal"] == [int(bit in outside) for bit in range(12)]
    with pytest.raises(model.RecordError):
        model.calibrate(frames * 2, repeats=1)
    with pytest.raises(ValueError):
        model.calibrate(frames, repeats=3)


def render(frames, conversions=3, mirror_error=None, drop=None):
    """Controller lines of a one-repeat calibration and a few conversions, as the controller drives them."""
    delays = wholechip.budget_delays()
    lengths = [stored_weights.frame_length(index) for index in range(stored_weights.CALIBRATION_FRAMES)]
    lengths += [16] * conversions
    opened = numpy.cumsum([2 * 16] + lengths[:-1]) * PERIOD
    time = numpy.arange(0.0, opened[-1] + 20 * PERIOD, STEP)
    lines = {name: numpy.zeros_like(time) for name in stored_weights.LINES + ["cal_fault"] + wholechip.NOMINAL}

    def drive(name, start, stop, value):
        lines[name][(time >= start) & (time < stop)] = VDD * value

    by_index = {stored_weights.OFFSET_FRAME: frames[0]}
    by_index.update({stored_weights.FIRST_MCT_FRAME + k: frame for k, frame in enumerate(frames[1:])})
    instants = []
    for index, (start, length) in enumerate(zip(opened, lengths)):
        if index == drop:
            continue
        instant = start + 3.5 * PERIOD + delays["delay_sample"]
        instants.append(instant)
        drive("sample", start + 1.5 * PERIOD + delays["delay_sample"], instant, 1)
        frame = by_index.get(index)
        mirror = frame[2] if frame else 0
        if index == mirror_error:
            mirror ^= 1
        if index == stored_weights.OFFSET_FRAME:
            pattern = [int(bit == 5) for bit in range(12)]
        elif frame:
            pattern = [int(bit == frame[1]) for bit in range(12)]
        else:
            pattern = [int(bit in wholechip.SAMPLE_BITS) for bit in range(12)]
        last = start + (length - 1) * PERIOD + delays["delay_dac"]
        for bit in range(12):
            drive(f"b{bit}_d", start + delays["delay_dac"], last, pattern[bit] ^ mirror)
        for bit in range(5):
            drive(f"dd{bit}_d", start + delays["delay_dac"], last, int(bit == 4) ^ mirror)
        if frame:
            _, _, _, bits, search = frame
            for bit in range(12):
                drive(f"b{bit}_d", last, last + PERIOD, bits[bit] ^ mirror)
            for bit in range(5):
                drive(f"dd{bit}_d", last, last + PERIOD, (1 if bit == 0 else (search >> bit) & 1) ^ mirror)
            drive("cmp_b", start + (length - 0.2) * PERIOD, start + (length + 5) * PERIOD, (search & 1) ^ mirror)
    return time, lines, instants[stored_weights.CALIBRATION_FRAMES:]


def conversions(instants, stored_record):
    """Raw decisions and the controller's codes for the rendered conversions."""
    weight = [stored_record["weights"][bit] for bit in range(12)]
    raw = [[1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1], [0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0], [1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0]]
    codes = model.codes_of(raw, stored_record["offset"], weight, stored_record["scale"])
    return [{"instant": instant, "raw": row, "code": int(code)} for instant, row, code in zip(instants, raw, codes)]


def set_flags(lines, stored_record):
    for bit in range(12):
        lines[f"cal_nominal{bit}"][:] = VDD * stored_record["cal_nominal"][bit]
    lines["cal_fault"][:] = VDD * stored_record["cal_fault"]


def test_frames_read_from_the_lines():
    frames, stored_record = model.read_calibration(RECORD, repeats=1)
    time, lines, instants = render(frames)
    set_flags(lines, stored_record)
    found = conversions(instants, stored_record)
    read = stored_weights.calibration_frames(time, lines, VDD, wholechip.edges(time, lines["sample"], VDD / 2, False))
    assert read == frames
    stored = stored_weights.stored_calibration(time, lines, VDD, found)
    print(f"read back: offset {stored.offset}, weights {stored.weight}, scale {stored.scale}")
    assert stored.offset == stored_record["offset"]
    assert stored.weight == [stored_record["weights"][bit] for bit in range(12)]
    assert stored.scale == stored_record["scale"]


def test_mirrored_frames_read_unmirrored():
    # the record's steps with MCT(0), MCT(1) and MCT(9) mirrored on the lines
    frames, _ = model.read_calibration(RECORD, repeats=1)
    mirrored = [(kind, target, int(kind == model.KIND_MCT and target in (0, 1, 9)), bits, search)
                for kind, target, _, bits, search in frames]
    time, lines, _ = render(mirrored)
    read = stored_weights.calibration_frames(time, lines, VDD, wholechip.edges(time, lines["sample"], VDD / 2, False))
    assert read == mirrored
    assert [frame[2] for frame in read].count(1) == 3


@pytest.mark.parametrize("garble", ["code", "flag", "dropped_frame", "kept_bit", "mid_level"])
def test_garbled_run_fails(garble):
    frames, stored_record = model.read_calibration(RECORD, repeats=1)
    time, lines, instants = render(frames, drop=7 if garble == "dropped_frame" else None)
    set_flags(lines, stored_record)
    found = conversions(instants, stored_record)
    if garble == "code":
        found[1]["code"] += 1
    elif garble == "flag":
        lines["cal_nominal11"][:] = VDD - lines["cal_nominal11"]
    elif garble == "kept_bit":
        # bit 5 read the other way in the last clock of MCT(9)
        start = wholechip.edges(time, lines["sample"], VDD / 2, False)[stored_weights.FIRST_MCT_FRAME + 9]
        last = start - 3.5 * PERIOD - wholechip.budget_delays()["delay_sample"] + 19 * PERIOD
        window = (time > last + 0.3 * PERIOD) & (time < last + 0.7 * PERIOD)
        lines["b5_d"][window] = VDD - lines["b5_d"][window]
    elif garble == "mid_level":
        lines["b9_d"][:] = VDD / 2
    with pytest.raises(wholechip.BenchError) as failure:
        stored_weights.stored_calibration(time, lines, VDD, found)
    print(f"{garble}: {failure.value}")
