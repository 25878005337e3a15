"""Bit weights of a charge-redistribution DAC."""

from collections.abc import Mapping

import numpy as np

NOMINAL_UNITS = (1, 2, 3, 6, 11, 20)


def node_weights(capacitors, floating, driven):
    """Derivative of v(floating[0]) with respect to each driven node.

    capacitors holds (name, node_a, node_b, farads). The floating nodes keep their
    charge, the driven nodes are stepped one at a time, and every other node is
    taken as AC ground. Returns a dict in the order of driven.
    """
    floating = list(floating)
    driven = list(driven)
    if not floating:
        raise ValueError("at least one floating node is needed")
    shared = set(floating) & set(driven)
    if shared:
        raise ValueError(f"nodes both floating and driven: {sorted(shared)}")
    if len(set(floating)) != len(floating) or len(set(driven)) != len(driven):
        raise ValueError("a node is listed twice")

    row = {node: index for index, node in enumerate(floating)}
    column = {node: index for index, node in enumerate(driven)}
    matrix = np.zeros((len(floating), len(floating)))
    coupling = np.zeros((len(floating), len(driven)))
    seen = set()

    # stamp the capacitance matrix
    for name, node_a, node_b, farads in capacitors:
        if farads < 0:
            raise ValueError(f"capacitor {name} is negative ({farads})")
        if node_a == node_b:
            continue
        seen.update((node_a, node_b))
        for here, there in ((node_a, node_b), (node_b, node_a)):
            if here not in row:
                continue
            matrix[row[here], row[here]] += farads
            if there in row:
                matrix[row[here], row[there]] -= farads
            elif there in column:
                coupling[row[here], column[there]] += farads

    missing = [node for node in floating + driven if node not in seen]
    if missing:
        raise ValueError(f"nodes with no capacitor: {missing}")

    # solve the charge balance
    try:
        gains = np.linalg.solve(matrix, coupling)
    except np.linalg.LinAlgError:
        raise ValueError("the floating nodes have no path to a driven or ground node") from None
    return {node: float(gains[0, column[node]]) for node in driven}


def node_gains(capacitors, floating, driven):
    """Derivative of every floating node's voltage with respect to each driven node.

    Returns a dict of dicts, gains[floating_node][driven_node], under the same rules as
    node_weights.
    """
    floating = list(floating)
    driven = list(driven)
    gains = {}
    for index, node in enumerate(floating):
        order = [node] + floating[:index] + floating[index + 1:]
        gains[node] = node_weights(capacitors, order, driven)
    return gains


ARRAY_FLOATING = ("top_p", "lsb_p", "top_n", "lsb_n")
ARRAY_DRIVEN = tuple([f"botp{i}" for i in range(12)] + [f"botn{i}" for i in range(12)] + ["dummy_p", "dummy_n"])


def array_weights(capacitors, ground=("vss",)):
    """Differential bit weights and d-DAC step of the two-sided array, in volts per volt.

    A set bit moves its P bottom plate down and its N bottom plate up. Over the d-DAC's
    31 codes the P dummy falls by 15/16 of the reference and the N dummy rises by all of
    it, so the step is a 31st of that move; with matched halves it is 1/16 of one dummy's
    swing. Nodes other than the floating and driven ones (vss, substrate) are AC ground.
    """
    gains = node_gains(capacitors, ARRAY_FLOATING, ARRAY_DRIVEN)

    def differential(node):
        return gains["top_p"][node] - gains["top_n"][node]

    bits = np.array([differential(f"botp{i}") - differential(f"botn{i}") for i in range(12)])
    step = (15.0 / 16.0 * differential("dummy_p") - differential("dummy_n")) / 31.0
    return bits, step


def differential_weights(p_side, n_side):
    """Sum of the P- and N-side weights, which switch in opposite directions."""
    if isinstance(p_side, Mapping) and isinstance(n_side, Mapping):
        if set(p_side) != set(n_side):
            raise ValueError("P and N sides have different nodes")
        return {node: p_side[node] + n_side[node] for node in p_side}

    p_side = np.asarray(p_side, dtype=float)
    n_side = np.asarray(n_side, dtype=float)
    if p_side.shape != n_side.shape:
        raise ValueError(f"P side has shape {p_side.shape}, N side {n_side.shape}")
    return p_side + n_side


def split_array(units=NOMINAL_UNITS, bridge=1.25, dummy=2, parasitic_lsb=0.0, parasitic_top=0.0):
    """Capacitors of one half of the split array, in unit capacitances.

    Bits 0 to 5 and the dummy sit on node lsb, bits 6 to 11 on node top, and the
    bridge joins them. parasitic_lsb is a fraction of the capacitance of bits 0 to 5
    and the dummy, parasitic_top a fraction of that of bits 6 to 11, both to vss.
    """
    if len(units) != 6:
        raise ValueError(f"six unit counts are needed, got {len(units)}")
    capacitors = []

    # build the LSB section
    for bit, count in enumerate(units):
        capacitors.append((f"c{bit}", "lsb", f"bot{bit}", float(count)))
    capacitors.append(("cdummy", "lsb", "dummy", float(dummy)))
    capacitors.append(("cbridge", "lsb", "top", float(bridge)))

    # build the MSB section
    for bit, count in enumerate(units, start=6):
        capacitors.append((f"c{bit}", "top", f"bot{bit}", float(count)))

    # add parasitics
    if parasitic_lsb:
        capacitors.append(("cpar_lsb", "lsb", "vss", parasitic_lsb * (sum(units) + dummy)))
    if parasitic_top:
        capacitors.append(("cpar_top", "top", "vss", parasitic_top * sum(units)))
    return capacitors


def nominal_weights(units=NOMINAL_UNITS, bridge=1.25, dummy=2, parasitic_lsb=0.0, parasitic_top=0.0):
    """The 12 differential weights of the nominal split array, with W0 = 1."""
    capacitors = split_array(units, bridge, dummy, parasitic_lsb, parasitic_top)
    bottoms = [f"bot{bit}" for bit in range(12)] + ["dummy"]
    half = node_weights(capacitors, ["top", "lsb"], bottoms)
    weights = differential_weights(half, half)
    result = np.array([weights[f"bot{bit}"] for bit in range(12)])
    return result / result[0]
