"""Raw conversion and calibrated codes."""

import numpy as np

CODE_BITS = 10
TOP_CODE = 2**CODE_BITS - 1
MID_CODE = TOP_CODE / 2

# W0 of over-range kept beyond each end of the code range
OVER_RANGE = 16

SAMPLE_BITS = (11, 2)
# bits whose bottom plates hold the input while it is sampled
TRACK_BITS = (6, 8)


def full_scale(weights):
    """Input span of codes 0 to 1023 in weight units: sum W - 32 W0."""
    weights = _weights(weights)
    return weights.sum() - 2 * OVER_RANGE * weights[0]


def reference(weights, sample_bits=SAMPLE_BITS, track_bits=TRACK_BITS):
    """The weight at which a conversion starts: W(b_s) and half of the tracking bits' weights.

    A tracking bit's capacitors hold no charge of the input, so its weight enters the
    sampled level at its midpoint.
    """
    weights = _weights(weights)
    return weights[list(sample_bits)].sum() + weights[list(track_bits)].sum() / 2


def calibrated_code(decisions, weights, offset=0.0, sample_bits=SAMPLE_BITS, track_bits=TRACK_BITS):
    """10-bit code of one decision vector (index = bit) or of an array of them.

    code = clamp(round(511.5 + K (sum d_i W_i - W_ref - offset)), 0, 1023) with
    K = 1023 / (sum W - 32 W0) and W_ref the reference. Halves round up.
    """
    weights = _weights(weights)
    decisions = np.asarray(decisions)
    if decisions.shape[-1] != len(weights):
        raise ValueError(f"decision vectors have {decisions.shape[-1]} bits, weights {len(weights)}")
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")

    gain = TOP_CODE / full_scale(weights)
    value = MID_CODE + gain * (decisions @ weights - reference(weights, sample_bits, track_bits) - offset)
    code = np.clip(np.floor(value + 0.5), 0, TOP_CODE).astype(int)
    return int(code) if code.ndim == 0 else code


def convert(vin, weights, offset=0.0, sample_bits=SAMPLE_BITS, track_bits=TRACK_BITS):
    """Decisions (index = bit) of an ideal redundant SAR conversion of vin.

    vin is the sampled differential input in weight units, 0 at mid-scale, and
    offset is the comparator's input-referred offset, which adds to it. For
    decision j the DAC holds the bits already decided plus bit j, and decision j
    is 1 when vin + offset is at or above that trial level less the reference. A
    positive input therefore sets bits, and sum d_i W_i less the reference ends
    within one W0 below vin + offset. Accepts a scalar or an array of inputs.
    """
    weights = _weights(weights)
    target = np.asarray(vin, dtype=float) + offset
    decisions = np.zeros(target.shape + (len(weights),), dtype=int)

    # start the empty DAC the reference below the sampled level
    level = np.full(target.shape, -reference(weights, sample_bits, track_bits))

    # trial each bit, MSB first
    for bit in reversed(range(len(weights))):
        trial = level + weights[bit]
        keep = target - trial >= 0
        decisions[..., bit] = keep
        level = np.where(keep, trial, level)
    return decisions


def _weights(weights):
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or len(weights) == 0:
        raise ValueError("weights must be a non-empty vector")
    return weights
