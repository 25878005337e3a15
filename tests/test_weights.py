"""Charge-redistribution weight tests."""

from pathlib import Path

import numpy as np
import pytest

from ovecal.netlist import read_capacitors
from ovecal.weights import array_weights, differential_weights, node_weights, nominal_weights, split_array

CASES = Path(__file__).parent / "cases"


def test_single_node_divider():
    # 1 pF and 2 pF to driven nodes, 3 pF to ground
    capacitors = [("ca", "x", "a", 1e-12), ("cb", "x", "b", 2e-12), ("cg", "x", "vss", 3e-12)]
    gains = node_weights(capacitors, ["x"], ["a", "b"])
    print(gains)
    assert gains["a"] == pytest.approx(1 / 6)
    assert gains["b"] == pytest.approx(2 / 6)


def test_bridged_divider():
    # a drives lsb through 1, lsb joins top through 1, top has 2 to ground:
    # 2 v_lsb - v_top = v_a and 3 v_top = v_lsb give v_top = v_a / 5
    capacitors = [("ca", "lsb", "a", 1.0), ("cb", "lsb", "top", 1.0), ("ct", "top", "vss", 2.0)]
    gains = node_weights(capacitors, ["top", "lsb"], ["a"])
    print(gains)
    assert gains["a"] == pytest.approx(0.2)

    lsb = node_weights(capacitors, ["lsb", "top"], ["a"])
    assert lsb["a"] == pytest.approx(0.6)


def test_node_weight_errors():
    capacitors = [("ca", "x", "a", 1.0)]
    with pytest.raises(ValueError):
        node_weights(capacitors, ["x"], ["a", "typo"])
    with pytest.raises(ValueError):
        node_weights(capacitors, ["x"], ["x"])
    with pytest.raises(ValueError):
        node_weights([("ca", "x", "y", 1.0)], ["x", "y"], ["a"])


def test_nominal_weights():
    weights = nominal_weights()
    print("nominal weights:", np.round(weights, 4))

    # the bridge of 1.25 units against the 46.25 units on node lsb gives W6 = 37 W0
    expected = np.array([1, 2, 3, 6, 11, 20]) * np.array([[1], [37]])
    assert weights == pytest.approx(expected.ravel(), abs=1e-9)
    assert weights[[11, 7, 2]].sum() == pytest.approx(weights.sum() / 2)


def test_nominal_weights_with_parasitics():
    # a parasitic on lsb raises W6 / W0 to its total capacitance over the bridge
    weights = nominal_weights(parasitic_lsb=0.1, parasitic_top=0.08)
    print("with 10 % on lsb and 8 % on top:", np.round(weights, 4))
    assert weights[6] == pytest.approx((45 * 1.1 + 1.25) / 1.25)
    assert weights[:6] == pytest.approx([1, 2, 3, 6, 11, 20])

    # bit 6 keeps its redundancy: W6 <= W0 + sum of the bits below
    assert weights[6] <= weights[:6].sum() + weights[0]


def test_differential_weights():
    assert differential_weights([1.0, 2.0], [1.5, 2.5]) == pytest.approx([2.5, 4.5])
    assert differential_weights({"a": 1.0}, {"a": 0.5}) == {"a": 1.5}
    with pytest.raises(ValueError):
        differential_weights([1.0, 2.0], [1.0])


def test_weights_from_schematic_netlist():
    capacitors = read_capacitors((CASES / "cdac_schematic.spice").read_text())
    bottoms = ["bot[0]", "bot[1]", "bot[2]", "bot[3]", "dummy"]
    half = node_weights(capacitors, ["top", "lsb"], bottoms)
    print({node: round(gain, 5) for node, gain in half.items()})

    # a unit on top weighs the lsb node's total over the bridge times a unit on lsb
    found = {name: farads for name, _, _, farads in capacitors}
    lsb_total = sum(found[name] for name in ("XC0", "XC1[1]", "XC1[0]", "XCD", "XCB"))
    assert half["bot[2]"] / half["bot[0]"] == pytest.approx(lsb_total / found["XCB"])
    assert half["bot[1]"] / half["bot[0]"] == pytest.approx(2.0)
    assert half["bot[3]"] / half["bot[2]"] == pytest.approx(3.0)
    assert half["dummy"] / half["bot[0]"] == pytest.approx(2.0)


def two_sided(p_units=(1, 2, 3, 6, 11, 20), coupling=0.0):
    # one side each from split_array, renamed to the array's nets
    capacitors = []
    for side, units in (("p", p_units), ("n", (1, 2, 3, 6, 11, 20))):
        for name, node_a, node_b, value in split_array(units):
            rename = {"top": f"top_{side}", "lsb": f"lsb_{side}", "dummy": f"dummy_{side}", "vss": "vss"}
            nodes = [rename.get(node, node.replace("bot", f"bot{side}")) for node in (node_a, node_b)]
            capacitors.append((f"{name}{side}", nodes[0], nodes[1], value))
    if coupling:
        capacitors.append(("ctt", "top_p", "top_n", coupling))
    return capacitors


def test_array_weights_symmetric():
    bits, step = array_weights(two_sided())
    half = node_weights(split_array(), ["top", "lsb"], [f"bot{i}" for i in range(12)] + ["dummy"])
    print(bits / bits[0], step)
    assert bits == pytest.approx([2 * half[f"bot{i}"] for i in range(12)])
    assert step == pytest.approx(half["dummy"] / 16)


def test_array_weights_coupling_and_order():
    # a capacitor between the top plates shrinks every differential weight alike
    plain, _ = array_weights(two_sided())
    coupled, _ = array_weights(two_sided(coupling=10.0))
    print(coupled / plain)
    assert (coupled / plain) == pytest.approx(np.full(12, coupled[11] / plain[11]))
    assert 0.5 < coupled[11] / plain[11] < 0.9

    # a larger P-side bit 11 raises that weight only, whichever side carries the change
    heavier, _ = array_weights(two_sided(p_units=(1, 2, 3, 6, 11, 21)))
    assert heavier[5] > plain[5] and heavier[11] > plain[11]
    assert heavier[0] == pytest.approx(plain[0], rel=0.05)


def test_array_weights_missing_node():
    capacitors = [entry for entry in two_sided() if entry[2] != "botn4"]
    with pytest.raises(ValueError):
        array_weights(capacitors)
