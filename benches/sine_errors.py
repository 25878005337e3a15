"""Code errors against the sampled input."""

import dataclasses
import math

import numpy

import wholechip


@dataclasses.dataclass
class CodeErrors:
    differences: numpy.ndarray
    ideal: numpy.ndarray
    delay: float

    @property
    def rms(self):
        return float(numpy.sqrt(numpy.mean(self.differences ** 2)))

    @property
    def largest(self):
        return int(numpy.max(numpy.abs(self.differences)))

    def line(self, label):
        return f"{label}: codes against ideal {self.rms:.3f} LSB rms, {self.largest} LSB largest"


def check(found):
    """Refuse conversions that cannot be compared: no records, missing fields, codes out of range or instants out of order."""
    if len(found) == 0:
        raise ValueError("no conversions to compare")
    for conversion in found:
        if "instant" not in conversion or "code" not in conversion:
            raise ValueError(f"a conversion lacks its instant or code: {conversion}")
        code = conversion["code"]
        if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) or not 0 <= code <= 1023:
            raise ValueError(f"code {code!r} is not a 10-bit code")
        if not math.isfinite(conversion["instant"]):
            raise ValueError(f"instant {conversion['instant']!r} is not a time")
    instants = numpy.array([conversion["instant"] for conversion in found], dtype=float)
    if numpy.any(numpy.diff(instants) <= 0):
        raise ValueError("sampling instants are not in order")
    return instants


def code_errors(found, source, volts_per_weight, total, delay=0.0):
    """Each controller code less the ideal code of the source at its sampling instant plus delay.

    source gives the differential input in volts at a time, volts_per_weight the input's volts
    per unit of weight (wholechip.volts_per_weight over the input gain) and total the run's
    Setup.total.
    """
    if not volts_per_weight > 0 or not total > 0:
        raise ValueError(f"volts per weight {volts_per_weight} and total {total} must be positive")
    instants = check(found)
    codes = numpy.array([int(conversion["code"]) for conversion in found])
    ideal = numpy.array([wholechip.ideal_code(float(source(instant + delay)), volts_per_weight, total, 1.0)
                         for instant in instants])
    return CodeErrors(codes - ideal, ideal, delay)


def aperture_delay(found, sampled, source, span=2e-9):
    """The delay after the sampling instant at which the source best matches the held top plates.

    sampled holds each conversion's sampled difference in volts (wholechip.volts_per_weight).
    The top plates follow the source through the switch and the source resistance, so they
    hold its value some hundreds of picoseconds before the sampling control falls. A gain and
    an offset are fitted with the delay, and the codes take no part in it.
    """
    instants = check(found)
    held = numpy.asarray(sampled, dtype=float)
    if held.shape != instants.shape or not numpy.all(numpy.isfinite(held)):
        raise ValueError(f"{held.size} sampled values for {instants.size} conversions, or one is not a number")

    # spread of the held values about a gain and offset of the delayed source
    def spread(delay):
        values = numpy.array([float(source(instant + delay)) for instant in instants])
        rows = numpy.column_stack([values, numpy.ones_like(values)])
        solution, *_ = numpy.linalg.lstsq(rows, held, rcond=None)
        return float(numpy.sum((held - rows @ solution) ** 2))

    grid = numpy.linspace(-span, span, 81)
    best = grid[int(numpy.argmin([spread(delay) for delay in grid]))]
    step = grid[1] - grid[0]
    for _ in range(30):
        step /= 2
        best = min((best - step, best, best + step), key=spread)
    if abs(best) >= span:
        raise ValueError(f"the held values fit no delay within {span * 1e9:.1f} ns of the sampling instant")
    return float(best)


def line_fit(x, y):
    """Gain and offset of the least-squares line of y on x."""
    rows = numpy.column_stack([x, numpy.ones_like(x)])
    (gain, offset), *_ = numpy.linalg.lstsq(rows, y, rcond=None)
    return float(gain), float(offset)


@dataclasses.dataclass
class Unrounded:
    residuals: numpy.ndarray
    ideal: numpy.ndarray
    gain: float
    offset: float

    @property
    def rms(self):
        return float(numpy.sqrt(numpy.mean(self.residuals ** 2)))

    @property
    def largest(self):
        return float(numpy.max(numpy.abs(self.residuals)))

    def line(self, label):
        return (f"{label}: codes against the unrounded ideal {self.rms:.3f} LSB rms, {self.largest:.3f} LSB largest, "
                f"gain {self.gain:.6f}, offset {self.offset:+.3f} LSB")


def unrounded_errors(codes, levels, volts_per_weight, total):
    """Each code against the unrounded ideal value of its input, with a gain and an offset fitted out.

    The ideal value is 511.5 plus the input over the volts per weight, scaled to 1023 codes.
    The gain and the offset (in LSB about mid-scale) are those of the codes against it.
    """
    if not volts_per_weight > 0 or not total > 0:
        raise ValueError(f"volts per weight {volts_per_weight} and total {total} must be positive")
    if len(codes) != len(levels) or len(codes) < 3:
        raise ValueError(f"{len(codes)} codes for {len(levels)} inputs; three or more of each are needed")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) or not 0 <= code <= 1023:
            raise ValueError(f"code {code!r} is not a 10-bit code")
    inputs = numpy.asarray(levels, dtype=float)
    if not numpy.all(numpy.isfinite(inputs)):
        raise ValueError("an input is not a number")
    ideal = 511.5 + 1023.0 * inputs / (volts_per_weight * total)
    measured = numpy.array(codes, dtype=float)
    gain, offset = line_fit(ideal - 511.5, measured - 511.5)
    residuals = measured - 511.5 - (gain * (ideal - 511.5) + offset)
    return Unrounded(residuals, ideal, gain, offset)


@dataclasses.dataclass
class Calibration:
    """What the controller stored: offset and weights in sixteenths of the d-DAC step, and the scale factor."""
    offset: int
    weight: list
    scale: int
    fraction: int = 25

    def values(self, raw):
        """Raw decision vectors (index = bit) weighted as the controller weighs them, before rounding, in LSB.

        The controller's code is this value rounded half up and clamped to 0 to 1023.
        """
        decisions = numpy.asarray(raw)
        if decisions.ndim != 2 or decisions.shape[1] != 12 or decisions.shape[0] == 0:
            raise ValueError(f"raw decisions of shape {decisions.shape}, not rows of 12")
        if not numpy.all((decisions == 0) | (decisions == 1)):
            raise ValueError("a raw decision is neither 0 nor 1")
        if len(self.weight) != 12 or not self.scale > 0:
            raise ValueError(f"{len(self.weight)} weights and scale {self.scale}")
        base = (self.offset + (self.weight[0] >> 1)
                - (self.weight[11] + self.weight[2] + ((self.weight[8] + self.weight[6]) >> 1)))
        totals = base + decisions.astype(numpy.int64) @ numpy.array(self.weight, dtype=numpy.int64)
        return totals * float(self.scale) / 2 ** self.fraction + 511.5


@dataclasses.dataclass
class Difference:
    differences: numpy.ndarray

    @property
    def rms(self):
        return float(numpy.sqrt(numpy.mean(self.differences ** 2)))

    @property
    def largest(self):
        return float(numpy.max(numpy.abs(self.differences)))

    @property
    def count(self):
        return int(numpy.count_nonzero(self.differences))

    def line(self, label):
        return (f"{label}: {self.rms:.3f} LSB rms, {self.largest:.3f} LSB largest, "
                f"{self.count} of {self.differences.size} conversions differ")


def weighted_difference(first, second, calibration):
    """The difference of two raw decision records, each weighted by the same stored calibration."""
    if len(first) != len(second):
        raise ValueError(f"records of {len(first)} and {len(second)} conversions")
    return Difference(calibration.values(first) - calibration.values(second))
