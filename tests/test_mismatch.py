"""Kit threshold mismatch and the gate-shifted comparator copy."""

import pytest

from ovecal import mismatch

GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
"""

CELL = """.subckt pair inp inn clk out vdd vss
XM1 da inp tail vss sky130_fd_pr__nfet_01v8 l=0.25 w=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2 db inn tail vss sky130_fd_pr__nfet_01v8 l=0.25 w=16 nf=4 mult=1 m=1
XM3 da db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 mult=1 m=1
XM4 tail clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 mult=1 m=1
C1 da vss 2f m=1
.ends
"""


def test_slopes_are_read_from_the_kit_text():
    slopes = mismatch.kit_slopes(GLOBAL)
    assert slopes == {"sky130_fd_pr__nfet_01v8": 3.356e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3}


def test_missing_slope_fails():
    with pytest.raises(ValueError):
        mismatch.kit_slopes(GLOBAL.splitlines()[1])


def test_sigma_follows_the_kit_formula():
    slopes = mismatch.kit_slopes(GLOBAL)
    # nfet_01v8, l 0.25 and w 16: 3.356 mV / 2 times the geometry factors of its delvto
    factor = (0.008 * 8 / 0.25 + 0.992) * (0.035 * 7 / 16 + 0.965) * (0.001 * 56 / 4 + 0.999)
    assert mismatch.vth_sigma("sky130_fd_pr__nfet_01v8", 0.25, 16, slopes) == pytest.approx(3.356e-3 / 2 * factor)
    assert mismatch.vth_sigma("sky130_fd_pr__pfet_01v8", 0.15, 2, slopes) == pytest.approx(5.856e-3 / 0.3 ** 0.5)
    with pytest.raises(ValueError):
        mismatch.vth_sigma("sky130_fd_pr__nfet_01v8_lvt", 1, 1, slopes)


def test_devices_are_found_with_their_sizes():
    found = mismatch.devices(CELL, "pair")
    assert [(d["name"], d["gate"], d["l"], d["w"]) for d in found] == [
        ("XM1", "inp", 0.25, 16.0), ("XM2", "inn", 0.25, 16.0), ("XM3", "db", 0.15, 2.0), ("XM4", "clk", 0.15, 1.0)]


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        mismatch.devices(CELL.replace("mult=1 m=1\nXM4", "mult=1 m=2\nXM4"), "pair")


def test_shifted_copy_takes_new_gate_ports():
    copy, ports = mismatch.gate_shifted(CELL, "pair", ["XM1", "XM3"], "pair_shifted")
    lines = copy.splitlines()
    assert lines[0] == ".subckt pair_shifted inp inn clk out vdd vss shift_xm1 shift_xm3 db"
    assert ports == ["shift_xm1", "shift_xm3", "db"]
    assert lines[1].startswith("XM1 da shift_xm1 tail vss ")
    assert lines[3].startswith("XM3 da shift_xm3 vdd vdd ")
    assert lines[2].startswith("XM2 db inn tail vss ")
    assert lines[-1] == ".ends"


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        mismatch.gate_shifted(CELL, "pair", ["XM9"], "pair_shifted")
    with pytest.raises(ValueError):
        mismatch.devices(CELL, "other")
