"""Parameter file of the model's nominal instance."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import wholechip  # noqa: E402

UNIT = 34e-15


def groups():
    """One half with exact unit counts and plain wire loads."""
    return {"bit": [[(UNIT, True)] * model.UNITS[bit % 6] for bit in range(12)],
            "dummy": [(2 * UNIT, True)], "bridge": [(1.25 * UNIT, True)], "top": 25e-15, "lsb": 8e-15}


def test_nominal_instance_is_noiseless_and_undrawn(tmp_path, monkeypatch):
    # make any mismatch draw show in the capacitances
    monkeypatch.setattr(model, "mim_sigma_coefficient", lambda: 0.05)
    corner = wholechip.Corner("ss_cold", 1.7, 1.0, 233.15, "high")
    blocks = model.Blocks(noise=400e-6, offset_sigma=3e-3, supply_sensitivity=2e-3, threshold_clear=-0.2e-3,
                          threshold_set=-0.1e-3, device=41e-15)
    levels = [-0.3, 0.05, 0.4]
    path = tmp_path / "nominal.txt"

    # write three levels, each converted twice
    count = model.nominal_parameters(path, groups(), blocks, corner, 1.9, levels, repeats=2)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    print(f"header {header}")
    assert count == 6
    assert int(header[1]) == 1
    assert float(header[6]) == 0.0
    assert float(header[8]) == 0.0
    assert float(header[9]) == blocks.supply_sensitivity
    assert int(header[15]) == 0 and int(header[19]) == 0 and int(header[22]) == 0
    assert int(header[25]) == 6
    assert [float(value) for value in header[26:32]] == [-0.3, -0.3, 0.05, 0.05, 0.4, 0.4]

    # check the instance: no offset and the netlist's capacitors on both sides
    assert float(lines[1].split()[2]) == 0.0
    for side in range(2):
        start = 2 + side * 15
        for bit in range(12):
            units = [float(value) for value in lines[start + bit].split()[1:]]
            assert units == [UNIT] * model.UNITS[bit % 6]
        assert float(lines[start + 14].split()[0]) == 25e-15 + blocks.device
