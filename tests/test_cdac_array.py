"""Capacitor array figure tests."""

import numpy as np
import pytest

from ovecal.cdac_array import plate_load, redundancy, side_nodes
from ovecal.weights import nominal_weights, split_array


def test_redundancy_of_nominal_weights():
    # bit 6 weighs 37 W0 against 43 W0 below it
    margins = redundancy(nominal_weights())
    print("margins:", np.round(margins, 3))
    assert margins[0] == pytest.approx(43 + 1 - 37)
    assert margins[5] == pytest.approx(43 + 37 * 23 + 1 - 37 * 20)


def test_redundancy_errors():
    with pytest.raises(ValueError):
        redundancy([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        redundancy([0.0] * 12)


def test_plate_load_of_split_array():
    # 10 % of the 45 units on lsb goes to vss, 8 % of the 43 on top
    capacitors = split_array(parasitic_lsb=0.1, parasitic_top=0.08)
    capacitors.append(("cstray", "lsb", "bot9", 0.5))
    lsb_bottoms = [f"bot{bit}" for bit in range(6)] + ["dummy"]
    section, parasitic = plate_load(capacitors, "lsb", lsb_bottoms, "top")
    print(f"lsb: section {section}, parasitic {parasitic}")
    assert section == pytest.approx(45.0)
    assert parasitic == pytest.approx(4.5 + 0.5)

    section, parasitic = plate_load(capacitors, "top", [f"bot{bit}" for bit in range(6, 12)], "lsb")
    assert section == pytest.approx(43.0)
    assert parasitic == pytest.approx(0.08 * 43)


def test_plate_load_errors():
    capacitors = split_array()
    with pytest.raises(ValueError):
        plate_load(capacitors, "lsb", ["bot0", "nokit"], "top")
    with pytest.raises(ValueError):
        plate_load(capacitors, "lsb", ["bot0"], "lsb")


def test_side_nodes():
    top, lsb, lsb_bottoms, msb_bottoms = side_nodes("n")
    assert (top, lsb) == ("top_n", "lsb_n")
    assert lsb_bottoms[-1] == "dummy_n" and len(lsb_bottoms) == 7
    assert msb_bottoms == [f"botn{bit}" for bit in range(6, 12)]
    with pytest.raises(ValueError):
        side_nodes("q")
