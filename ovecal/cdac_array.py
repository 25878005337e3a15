"""Figures of the two-sided capacitor array."""

import numpy as np

FIRST_MSB = 6


def side_nodes(side):
    """The nets of one side of the array: top, lsb, the LSB bottoms with the dummy, the MSB bottoms."""
    if side not in ("p", "n"):
        raise ValueError(f"side must be p or n, got {side!r}")
    lsb_bottoms = [f"bot{side}{bit}" for bit in range(FIRST_MSB)] + [f"dummy_{side}"]
    msb_bottoms = [f"bot{side}{bit}" for bit in range(FIRST_MSB, 12)]
    return f"top_{side}", f"lsb_{side}", lsb_bottoms, msb_bottoms


def redundancy(bit_weights, first=FIRST_MSB):
    """(sum of the lower weights + W0 - W_i) / W0 for each bit from first on."""
    bit_weights = np.asarray(bit_weights, dtype=float)
    if bit_weights.ndim != 1 or len(bit_weights) <= first:
        raise ValueError(f"need more than {first} weights, got shape {bit_weights.shape}")
    if bit_weights[0] <= 0:
        raise ValueError(f"W0 must be positive, got {bit_weights[0]}")
    lower = np.cumsum(bit_weights)[first - 1:-1]
    return (lower + bit_weights[0] - bit_weights[first:]) / bit_weights[0]


def plate_load(capacitors, plate, bottoms, partner):
    """Section and parasitic capacitance of one floating plate, in farads.

    The section is every capacitance from the plate to its own bottom nodes. The parasitic is
    every capacitance from the plate to any other node but the partner plate across the
    bridge, whose coupling only adds to the bridge.
    """
    bottoms = set(bottoms)
    if plate in bottoms or partner in bottoms or plate == partner:
        raise ValueError(f"{plate} and {partner} must be distinct from each other and from the bottoms")
    section = 0.0
    parasitic = 0.0
    reached = set()
    for name, node_a, node_b, farads in capacitors:
        if node_a == node_b or plate not in (node_a, node_b):
            continue
        other = node_b if node_a == plate else node_a
        if other in bottoms:
            section += farads
            reached.add(other)
        elif other != partner:
            parasitic += farads
    if reached != bottoms:
        raise ValueError(f"{plate} has no capacitor to {sorted(bottoms - reached)}")
    return section, parasitic
