"""Known-answer runs of the real-number model under Verilator."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

UNIT = 34e-15


def ideal_array():
    """Capacitors and groups of one drawn half with exact unit counts and its wire loads."""
    capacitors, groups = [], {"bit": [], "dummy": [(2 * UNIT, True)], "bridge": [(1.25 * UNIT, True)],
                              "top": 25e-15, "lsb": 8e-15}
    for bit in range(12):
        count = model.UNITS[bit % 6]
        plate = "lsb" if bit < 6 else "top"
        groups["bit"].append([(UNIT, True)] * count)
        capacitors += [(f"xc{bit}_{unit}", plate, f"bot{bit}", UNIT) for unit in range(count)]
    capacitors += [("xcd", "lsb", "dummy", 2 * UNIT), ("xcb", "top", "lsb", 1.25 * UNIT),
                   ("cwt", "top", "vss", 25e-15), ("cwl", "lsb", "vss", 8e-15)]
    return capacitors, groups


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    print("building the model under Verilator", flush=True)
    subprocess.run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-O3", "-j", "2", "--top-module", "ovecal_model",
                    "-Mdir", str(folder), "-o", "ovecal_model", str(ROOT / "model" / "ovecal_model.sv"),
                    str(ROOT / "rtl" / "ovecal_ctrl.sv")], check=True, capture_output=True)
    return folder / "ovecal_model"


def run_one(binary, folder, monkeypatch, offset):
    monkeypatch.setattr(model, "INSTANCES", 1)
    monkeypatch.setattr(model, "mim_sigma_coefficient", lambda: 0.0)
    capacitors, groups = ideal_array()
    volts = model.nominal_volts(capacitors, 1.0, 41e-15)
    full_scale = (volts.sum() - 32 * volts[0]) / model.input_gain(volts, 1.0)
    parameters = folder / "parameters.txt"
    blocks = model.Blocks(noise=0.0, offset_sigma=0.0, supply_sensitivity=0.0, threshold_clear=0.0,
                          threshold_set=0.0, device=41e-15)
    model.write_parameters(parameters, groups, blocks, "typical", 1.0, 1.8, 0.0, full_scale, 1, instances=1)

    # replace the drawn offset by the test's own
    lines = parameters.read_text().splitlines()
    index, seed, _ = lines[1].split()
    lines[1] = f"{index} {seed} {offset:.9e}"
    parameters.write_text("\n".join(lines) + "\n")

    records = folder / "records"
    records.mkdir()
    result = subprocess.run([str(binary), f"+parameters={parameters}", f"+records={records}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, outside = model.evaluate(records, 0)
    frames, stored = model.read_calibration(records / "instance000_cal.txt")
    step = volts[0] / 16
    return figures, outside, stored["offset"] * step / 16


# Without noise, the raw code's own quantization (W0 near 0.6 LSB) alone sets SNDR near 60 dB and
# places code edges up to about 0.3 LSB from ideal.
@pytest.mark.parametrize("offset", [0.0, 2e-3, -2e-3])
def test_ideal_array_converts_cleanly(binary, tmp_path, monkeypatch, offset):
    (sndr, inl, fault, sndr_nominal, sndr_rated), outside, measured_offset = run_one(binary, tmp_path, monkeypatch, offset)
    print(f"offset {offset * 1e3:.1f} mV: SNDR {sndr:.2f} dB, {sndr_rated:.2f} dB with the 2 Vpp input, "
          f"INL {inl:.3f} LSB, offset read {measured_offset * 1e3:.3f} mV")
    assert not fault
    assert [bit for bit in outside if bit >= 2] == []
    assert sndr > 59.5
    assert sndr_rated > 59.5
    assert abs(sndr - sndr_nominal) < 0.3
    assert inl < 0.7
    assert measured_offset == pytest.approx(offset, abs=0.1e-3)


def run_blocks(binary, folder, blocks, levels=(), instances=1):
    capacitors, groups = ideal_array()
    volts = model.nominal_volts(capacitors, 1.0, blocks.device)
    full_scale = (volts.sum() - 32 * volts[0]) / model.input_gain(volts, 1.0)
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, groups, blocks, "typical", 1.0, 1.8, 0.0, full_scale, 1, instances=instances,
                           levels=levels, cal_input=0.0 if levels else model.CAL_INPUT, mismatch_draws=False)
    records = folder / "records"
    records.mkdir()
    result = subprocess.run([str(binary), f"+parameters={parameters}", f"+records={records}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return records, full_scale


def quiet(**changes):
    values = dict(noise=0.0, offset_sigma=0.0, supply_sensitivity=0.0, threshold_clear=0.0, threshold_set=0.0,
                  device=41e-15)
    values.update(changes)
    return model.Blocks(**values)


def test_dc_levels_give_their_ideal_codes(binary, tmp_path):
    fractions = [-0.45, -0.2, 0.0, 0.2, 0.45]
    capacitors, _ = ideal_array()
    volts = model.nominal_volts(capacitors, 1.0, 41e-15)
    full_scale = (volts.sum() - 32 * volts[0]) / model.input_gain(volts, 1.0)
    levels = [fraction * full_scale for fraction in fractions]
    records, _ = run_blocks(binary, tmp_path, quiet(), levels=levels)
    codes = model.records.read_codes(records / "instance000_codes.txt")
    ideal = [511.5 + 1023 * fraction for fraction in fractions]
    print(f"codes {codes} against {ideal}")
    assert len(codes) == len(levels)
    assert max(abs(code - expected) for code, expected in zip(codes, ideal)) <= 1


# A threshold that moves by 4 W0 from all top bits clear to all set bends the transfer, which
# calibration cannot remove, while a fixed threshold of the same size is removed as offset.
def test_threshold_line_bends_the_transfer(binary, tmp_path):
    capacitors, _ = ideal_array()
    w0 = model.nominal_volts(capacitors, 1.0, 41e-15)[0]
    figures = {}
    for name, blocks in {"flat": quiet(threshold_clear=2 * w0, threshold_set=2 * w0),
                         "line": quiet(threshold_clear=-2 * w0, threshold_set=2 * w0)}.items():
        folder = tmp_path / name
        folder.mkdir()
        records, _ = run_blocks(binary, folder, blocks)
        figures[name], _ = model.evaluate(records, 0)
        print(f"{name}: SNDR {figures[name][0]:.2f} dB, INL {figures[name][1]:.3f} LSB")
    assert figures["flat"][1] < 0.7
    assert figures["line"][1] > figures["flat"][1] + 0.3
