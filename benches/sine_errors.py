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

    source gives the differential input in volts at a time, and volts_per_weight and total are
    the run's figures (wholechip.volts_per_weight and Setup.total).
    """
    if not volts_per_weight > 0 or not total > 0:
        raise ValueError(f"volts per weight {volts_per_weight} and total {total} must be positive")
    instants = check(found)
    codes = numpy.array([int(conversion["code"]) for conversion in found])
    ideal = numpy.array([wholechip.ideal_code(float(source(instant + delay)), volts_per_weight, total)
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
