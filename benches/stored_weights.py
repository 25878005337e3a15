"""Stored calibration of a whole-circuit run, read back from its frames."""

import numpy

import model
import sine_errors
import wholechip
from wholechip import PERIOD

BITS = [f"b{i}_d" for i in range(12)]
SEARCH = [f"dd{i}_d" for i in range(5)]
LINES = BITS + SEARCH + ["cmp_b", "sample"]
REPEATS = 1
# frames from reset: two discards, the offset step, a gap, then the MCT of each bit
OFFSET_FRAME = 2
FIRST_MCT_FRAME = 4
CALIBRATION_FRAMES = FIRST_MCT_FRAME + 12


def frame_length(index):
    if index == OFFSET_FRAME:
        return 17
    if index >= FIRST_MCT_FRAME:
        return 11 + index - FIRST_MCT_FRAME
    return 16


def level(time, values, name, when, vdd):
    """A controller line's logic level, which must not be between levels."""
    volts = wholechip.at(time, values[name], when)
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise wholechip.BenchError(f"{name} is at {volts:.3f} V at {when * 1e9:.2f} ns, neither 0 nor 1")
    return int(volts > vdd / 2)


def calibration_frames(time, values, vdd, instants):
    """The offset and MCT frames of a one-repeat calibration, in the model's record format.

    instants are the falling edges of the sampling control from reset. Each frame gives its
    kind, target, mirror, final bits and final search code, unmirrored. The kept bits and the
    search's upper bits are read on b and dd in the frame's last clock, and the last search
    decision on the comparator's output just after that clock, where the controller takes it.
    """
    if len(instants) <= CALIBRATION_FRAMES:
        raise wholechip.BenchError(f"{len(instants)} sampling phases, more than {CALIBRATION_FRAMES} expected")
    delays = wholechip.budget_delays()
    frames = []
    for index in range(CALIBRATION_FRAMES):
        instant = instants[index]
        length = frame_length(index)
        opened = instant - 3.5 * PERIOD - delays["delay_sample"]
        if index + 1 < CALIBRATION_FRAMES and abs(instants[index + 1] - instant - length * PERIOD) > PERIOD / 4:
            raise wholechip.BenchError(f"frame {index} lasts {(instants[index + 1] - instant) / PERIOD:.2f} clocks, "
                                       f"not {length}")

        # sampled pattern and mirror
        sampled = [level(time, values, name, instant - PERIOD / 2, vdd) for name in BITS]
        mirror = int(sum(sampled) > 6)
        pattern = [bit ^ mirror for bit in sampled]
        if index < FIRST_MCT_FRAME and index != OFFSET_FRAME:
            expected = [int(bit in wholechip.SAMPLE_BITS) for bit in range(12)]
        else:
            target = 5 if index == OFFSET_FRAME else index - FIRST_MCT_FRAME
            expected = [int(bit == target) for bit in range(12)]
        if pattern != expected or (index == OFFSET_FRAME and mirror):
            raise wholechip.BenchError(f"frame {index} samples the pattern {pattern} with mirror {mirror}, "
                                       f"not {expected}")
        if index < FIRST_MCT_FRAME and index != OFFSET_FRAME:
            continue

        # bits and search code as the frame closes
        closing = opened + (length - 0.5) * PERIOD + delays["delay_dac"]
        bits = [level(time, values, name, closing, vdd) ^ mirror for name in BITS]
        lines = sum(level(time, values, name, closing, vdd) << n for n, name in enumerate(SEARCH))
        decision = level(time, values, "cmp_b", opened + (length + 0.1) * PERIOD, vdd)
        search = ((lines & 0b11110) | decision) ^ (31 if mirror else 0)
        if index == OFFSET_FRAME:
            frames.append((model.KIND_OFFSET, 0, mirror, bits, search))
        else:
            frames.append((model.KIND_MCT, index - FIRST_MCT_FRAME, mirror, bits, search))
    return frames


def stored_calibration(time, values, vdd, found):
    """The offset, weights and scale that the controller stored, checked against its codes and flags.

    found holds the run's conversions (wholechip.conversions). Every code must follow from its
    raw decisions with these weights, and cal_nominal and cal_fault must match the frames.
    """
    instants = wholechip.edges(time, values["sample"], vdd / 2, rising=False)
    frames = calibration_frames(time, values, vdd, instants)
    offset, weight, fault, scale, outside = model.calibrate(frames, repeats=REPEATS)
    if abs(instants[CALIBRATION_FRAMES] - found[0]["instant"]) > PERIOD / 4:
        raise wholechip.BenchError("the first conversion does not follow the calibration's last frame")

    # the controller's codes and flags must follow from what was read
    raw = numpy.array([conversion["raw"] for conversion in found])
    codes = numpy.array([conversion["code"] for conversion in found])
    derived = model.codes_of(raw, offset, weight, scale)
    wrong = [n for n in range(len(found)) if derived[n] != codes[n]]
    if wrong:
        raise wholechip.BenchError(f"the weights read from the calibration frames give other codes at conversions "
                                   f"{wrong}: {derived[wrong].tolist()} against {codes[wrong].tolist()}")
    when = found[0]["instant"]
    flags = [level(time, values, name, when, vdd) for name in wholechip.NOMINAL]
    if flags != [int(bit in outside) for bit in range(12)] or level(time, values, "cal_fault", when, vdd) != int(fault):
        raise wholechip.BenchError(f"cal_nominal {flags} or cal_fault disagree with the frames' out-of-range bits {outside}")
    return sine_errors.Calibration(offset, weight, scale, model.FRACTION)
