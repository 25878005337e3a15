#!/usr/bin/env python3
"""model: 200 mismatch instances of the real-number model with the controller under Verilator."""

import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy

import wholechip
from ovecal import linearity, netlist, records, spectrum, weights

ROOT = wholechip.ROOT
BINARY = ROOT / "build" / "model" / "ovecal_model"
SOURCES = (ROOT / "model" / "ovecal_model.sv", ROOT / "rtl" / "ovecal_ctrl.sv")

INSTANCES = 200
SINE_COUNT = 1024
SINE_CYCLES = 481
LEVEL_DBFS = -0.5
RAMP_OVERDRIVE = 1.02
RAMP_COUNT = 20480
CAL_INPUT = 0.4
COMMON_MODE = 0.9
NOMINAL_VDD = 1.8
FORMAT = 3
SEED = 1
SENTINEL = 7531

# Fixed comparator figures from the block runs, not from this corner. The offset sigma is that
# of 16 mismatch draws of the comparator bench at tt. No supply sensitivity has been measured, so
# it is zero, and at the constant supply of this bench it would only shift the offset that
# calibration removes.
OFFSET_SIGMA = 3.5e-3
SUPPLY_SENSITIVITY = 0.0

# Top-plate load of the sampling switch, S_eq and comparator on each side, which the DAC netlist
# does not hold. It is an estimate, sized so that the volts per weight come to the 0.974 of vref
# that the sine bench measured on the transistor netlist at tt.
DEVICE_CAPACITANCE = 41e-15

# Controller arithmetic in sixteenths of the d-DAC step
UNIT_LSB = 248
UNIT_MSB = 9020
UNITS = (1, 2, 3, 6, 11, 20)
FRACTION = 25
KIND_OFFSET = 2
KIND_MCT = 3
REPEATS = 16

NOISE_DECK = """* ovecal model bench comparator noise estimate
.include {header}
.include {cells}
.include {kit}

* feed the supplies
vdda avdd 0 {vdd}
vddc dvdd 0 {vdd}

* clock through a kit buffer
vck ck 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 6.15n 12.5n)
xck ck 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2
croute clk 0 10f

* drive the top plates through 100 ohm, each with 1.7 pF of DAC
vtp tsp 0 dc {plus}
vtn tsn 0 dc {minus}
rtp tsp inp 100
rtn tsn inn 100
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xdut inp inn clk outp outn avdd 0 ovecal_comparator

* load the outputs as in the top level
xbp outp 0 0 avdd avdd qp sky130_fd_sc_hd__buf_1
xbn outn 0 0 avdd avdd qn sky130_fd_sc_hd__buf_1

* bias a copy for the noise estimate
* With the clock high, the inductors hold the latch outputs 0.25 V below the supply, halfway
* through the integration, so the input pair runs at its evaluation current. They are 1 nH behind
* 1 kohm in the transient, and 1 MH with no resistance for .noise, where they set the operating
* point and are open above 1 kHz.
vnsup nvdd 0 {vdd}
vnclk nclk 0 {vdd}
vnoise nd 0 dc 0 ac 1
enp nip 0 vol='{common} + 0.5*v(nd)'
enn nin 0 vol='{common} - 0.5*v(nd)'
vhold hold 0 {hold}
rhp hold holdp 1k
rhn hold holdn 1k
lhp holdp xnoise.oa 1n
lhn holdn xnoise.ob 1n
xnoise nip nin nclk nqp nqn nvdd 0 ovecal_comparator

.control
set num_threads=1
save v(clk) v(xdut.oa) v(xdut.ob)

* time the integration of one decision
tran 10p 8n
let tedge = -1
let tcm = -1
meas tran tedge when v(clk)={half} rise=1
let ocm = 0.5*(v(xdut.oa) + v(xdut.ob))
meas tran tcm when ocm={level} fall=1 td=1.5n
let tint = tcm - tedge
echo "integration $&tint s"
let fnoise = 1/(2*tint)
set bandwidth = "$&fnoise"

* integrate the input-referred noise up to 1/(2 tint)
* The figure is an estimate, because ngspice has no periodic noise analysis and its devices are
* silent in transient.
alter lhp = 1e6
alter lhn = 1e6
alter rhp = 1m
alter rhn = 1m
save all
op
noise v(xnoise.oa, xnoise.ob) vnoise dec 20 1k $bandwidth
let noise_estimate = 1e6*inoise_total
echo "noise estimate $&noise_estimate uV"
.endc

.end
"""


class RecordError(RuntimeError):
    pass


def nominal(bit):
    return UNITS[bit % 6] * (UNIT_LSB if bit < 6 else UNIT_MSB)


def sample_code(bit, offset):
    """The controller's d-DAC sample code: bits 0 and 1 follow the offset's magnitude, rounded."""
    magnitude = abs(offset)
    if bit == 0:
        return min((magnitude + 8) >> 4, 31)
    if bit == 1:
        return 0 if magnitude < 112 else min((magnitude - 112) >> 4, 31)
    return 16


def mim_corner(header):
    """Capacitor corner of the kit that the header selects."""
    text = pathlib.Path(header).read_text()
    for corner in ("high", "low"):
        if re.search(rf"parameters_cap_{corner}\b", text):
            return corner
    return "typical"


def mim_sigma_coefficient():
    """The kit's sw_mm_cmim: sigma(dC/C) times the root of the area in square micrometres."""
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    match = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise wholechip.BenchError(f"sw_mm_cmim is missing from {path}")
    return float(match.group(1))


P_SIDE = {"top_p": "top", "lsb_p": "lsb", "dummy_p": "dummy", **{f"botp{bit}": f"bot{bit}" for bit in range(12)}}


def dac_groups(cells_path, corner):
    """Capacitors of the P side of the array, grouped by bit, with the nominal farads of each MIM unit.

    The model's two sides are drawn from the same nominal half. Capacitors from the P side to
    N-side nets count as load to ground.
    """
    array = netlist.read_capacitors(pathlib.Path(cells_path).read_text(), subckt="ovecal_cdac_array", corner=corner)
    capacitors = []
    for name, node_a, node_b, farads in array:
        if node_a in P_SIDE or node_b in P_SIDE:
            capacitors.append((name, P_SIDE.get(node_a, node_a), P_SIDE.get(node_b, node_b), farads))
    groups = {"bit": [[] for _ in range(12)], "dummy": [], "bridge": [], "top": 0.0, "lsb": 0.0}
    bottoms = {f"bot{bit}": bit for bit in range(12)}
    for name, node_a, node_b, farads in capacitors:
        nodes = {node_a, node_b}
        mim = name.split("/")[-1][0].lower() == "x"
        entry = (farads, mim)
        if nodes == {"top", "lsb"}:
            groups["bridge"].append(entry)
        elif nodes == {"lsb", "dummy"}:
            groups["dummy"].append(entry)
        elif len(nodes & {"top", "lsb"}) == 1 and (nodes - {"top", "lsb"}) & set(bottoms):
            plate = (nodes & {"top", "lsb"}).pop()
            bit = bottoms[(nodes - {"top", "lsb"}).pop()]
            if (plate == "lsb") != (bit < 6):
                # an extracted wire coupling into the other section's node counts as load there
                if mim:
                    raise wholechip.BenchError(f"{name} joins bit {bit} to the {plate} node")
                groups[plate] += farads
                continue
            groups["bit"][bit].append(entry)
        elif "top" in nodes or "lsb" in nodes:
            plate = "top" if "top" in nodes else "lsb"
            groups[plate] += farads
    for bit, units in enumerate(groups["bit"]):
        if not units:
            raise wholechip.BenchError(f"bit {bit} has no capacitor in the netlist")
    if not groups["dummy"] or not groups["bridge"]:
        raise wholechip.BenchError("the netlist has no dummy or no bridge capacitor")
    return capacitors, groups


def nominal_volts(capacitors, vref):
    """Differential bit weights in volts, with the estimated device load on the top plate."""
    loaded = list(capacitors) + [("device", "top", "vss", DEVICE_CAPACITANCE)]
    driven = [f"bot{bit}" for bit in range(12)] + ["dummy"]
    single = weights.node_weights(loaded, floating=["top", "lsb"], driven=driven)
    return numpy.array([2.0 * vref * single[f"bot{bit}"] for bit in range(12)])


def drawn(entries, rng, coefficient, area_cap):
    """Draw each MIM unit of a group; plain capacitors are wire estimates and keep their value."""
    values = []
    for farads, mim in entries:
        if mim:
            sigma = coefficient / numpy.sqrt(farads / area_cap)
            farads *= 1.0 + sigma * rng.normal()
        values.append(farads)
    return values


def group_text(values):
    return f"{len(values)} " + " ".join(f"{value:.9e}" for value in values)


def noise_estimate(run_folder, vdd):
    """Comparator input noise in volts from a short .noise run at the corner."""
    text = NOISE_DECK.format(
        header=wholechip.setting("header"), cells=wholechip.setting("netlist"),
        kit=wholechip.kit_cells(run_folder / "kit_cells.spice"), vdd=vdd, common=COMMON_MODE,
        plus=COMMON_MODE + 0.5e-3, minus=COMMON_MODE - 0.5e-3, hold=vdd - 0.25, half=vdd / 2, level=vdd - 0.5)
    output = wholechip.run("noise", text, run_folder)
    integration = re.search(r"(?m)^integration ([0-9.eE+-]+) s", output)
    estimate = re.search(r"(?m)^noise estimate ([0-9.eE+-]+) uV", output)
    if not integration or not estimate:
        raise wholechip.BenchError("the noise run printed no integration time or noise")
    integration, estimate = float(integration.group(1)), float(estimate.group(1))
    if not 50e-12 < integration < 5e-9:
        raise wholechip.BenchError(f"integration time {integration} s is not plausible; a measure failed")
    if not 10.0 < estimate < 5000.0:
        raise wholechip.BenchError(f"noise estimate {estimate} uV is not plausible")
    print(f"comparator integration {integration * 1e12:.0f} ps, noise estimate {estimate:.1f} uV rms", flush=True)
    return estimate * 1e-6


def write_parameters(path, groups, corner, vref, vdd, kelvin, noise, full_scale, seed):
    coefficient = mim_sigma_coefficient()
    area_cap = netlist.MIM_CORNERS[corner][0]
    amplitude = 10 ** (LEVEL_DBFS / 20) * full_scale / 2
    header = [FORMAT, INSTANCES, vref, vdd, NOMINAL_VDD, kelvin, COMMON_MODE, noise, SUPPLY_SENSITIVITY, 0.0, 0.0,
              CAL_INPUT * full_scale / 2, SINE_COUNT, amplitude, SINE_CYCLES, 0.1, RAMP_COUNT,
              -RAMP_OVERDRIVE * full_scale / 2, RAMP_OVERDRIVE * full_scale / 2, SENTINEL]
    lines = [" ".join(f"{value:.9e}" if isinstance(value, float) else str(value) for value in header)]
    for index in range(INSTANCES):
        rng = numpy.random.default_rng((seed, index))
        lines.append(f"{index} {int(rng.integers(1, 2**31 - 1))} {OFFSET_SIGMA * rng.normal():.9e}")
        for _side in ("p", "n"):
            for bit in range(12):
                lines.append(group_text(drawn(groups["bit"][bit], rng, coefficient, area_cap)))
            lines.append(group_text(drawn(groups["dummy"], rng, coefficient, area_cap)))
            lines.append(group_text(drawn(groups["bridge"], rng, coefficient, area_cap)))
            lines.append(f"{groups['top'] + DEVICE_CAPACITANCE:.9e} {groups['lsb']:.9e}")
        lines.append(str(SENTINEL))
    lines.append(str(SENTINEL))
    path.write_text("\n".join(lines) + "\n")


def read_calibration(path):
    """Frames, stored weights, offset, scale and cal_fault of one instance's calibration record."""
    frames, stored = [], {}
    patterns = {
        "frame": re.compile(r"frame ([0-9]+) ([0-9]+) ([01]) ([01]{12}) ([01]{5})"),
        "value": re.compile(r"(clocks|offset|cal_fault|scale) (-?[0-9]+)"),
        "flags": re.compile(r"cal_nominal ([01]{12})"),
        "weight": re.compile(r"weight ([0-9]+) ([0-9]+)"),
    }
    ended = False
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if ended:
            raise RecordError(f"{path} line {number}: text after the end mark")
        if line == "end":
            ended = True
        elif match := patterns["frame"].fullmatch(line):
            kind, target, mirror, bits, search = match.groups()
            frames.append((int(kind), int(target), int(mirror), [int(c) for c in reversed(bits)], int(search, 2)))
        elif match := patterns["value"].fullmatch(line):
            stored[match.group(1)] = int(match.group(2))
        elif match := patterns["flags"].fullmatch(line):
            stored["cal_nominal"] = [int(c) for c in reversed(match.group(1))]
        elif match := patterns["weight"].fullmatch(line):
            stored.setdefault("weights", {})[int(match.group(1))] = int(match.group(2))
        else:
            raise RecordError(f"{path} line {number}: {line!r} is not a calibration record")
    if not ended:
        raise RecordError(f"{path} has no end mark")
    missing = {"clocks", "offset", "cal_fault", "scale", "weights"} - set(stored)
    if missing or sorted(stored["weights"]) != list(range(12)):
        raise RecordError(f"{path} lacks {sorted(missing) or 'some weights'}")
    if len(frames) != REPEATS * 13:
        raise RecordError(f"{path} holds {len(frames)} calibration frames, {REPEATS * 13} expected")
    return frames, stored


def calibrate(frames, nominal_lsb=False):
    """The controller's offset, weights, cal_fault and scale from the recorded calibration frames.

    With nominal_lsb, bits 0 to 5 keep their nominal weights and the MSB section is measured with them.
    The bits whose MCT was out of range are returned last.
    """
    weight = [nominal(bit) for bit in range(12)]
    offset = 0
    fault = False
    outside = []
    for step in range(13):
        block = frames[step * REPEATS:(step + 1) * REPEATS]
        kinds = {(kind, target, mirror) for kind, target, mirror, _, _ in block}
        if len(kinds) != 1:
            raise RecordError(f"calibration step {step} mixes frames {sorted(kinds)}")
        kind, target, mirror = kinds.pop()
        if step == 0:
            if kind != KIND_OFFSET:
                raise RecordError("calibration does not begin with the offset step")
            total = sum(sum(nominal(j) for j in range(6) if bits[j]) + 16 * search for *_, bits, search in block)
            offset = nominal(5) + UNIT_LSB - ((total + REPEATS // 2) >> 4)
            continue
        if kind != KIND_MCT or target != step - 1:
            raise RecordError(f"calibration step {step} is kind {kind} of bit {target}")
        total = sum(sum(weight[j] for j in range(target) if bits[j]) + 16 * search for *_, bits, search in block)
        edge = sum(search in (0, 31) for *_, search in block) >= max(1, REPEATS // 4)
        measured = ((total + REPEATS // 2) >> 4) + 8 - 16 * sample_code(target, offset) + (-offset if mirror else offset)
        if edge or measured <= 0:
            weight[target] = nominal(target)
            fault |= target >= 6
            outside.append(target)
        elif nominal_lsb and target < 6:
            weight[target] = nominal(target)
        else:
            weight[target] = measured % 2**24
    divisor = sum(weight) - 32 * weight[0]
    scale = ((1023 << FRACTION) // divisor) % 2**17
    return offset, weight, fault, scale, outside


def codes_of(raw, offset, weight, scale):
    """The controller's calibrated codes of raw decision vectors (index = bit)."""
    decisions = numpy.asarray(raw, dtype=numpy.int64)
    total = offset + (weight[0] >> 1) - (weight[11] + weight[7] + weight[2]) + decisions @ numpy.array(weight, dtype=numpy.int64)
    return numpy.clip(((total * scale) >> FRACTION) + 512, 0, 1023)


def evaluate(records_folder, index):
    """SNDR, peak INL, cal_fault and the nominal-LSB SNDR of one instance, after checking its records."""
    prefix = records_folder / f"instance{index:03d}"
    frames, stored = read_calibration(f"{prefix}_cal.txt")
    codes = numpy.array(records.read_codes(pathlib.Path(f"{prefix}_codes.txt")))
    raw = records.read_raw(pathlib.Path(f"{prefix}_raw.txt"))
    if len(codes) != SINE_COUNT + RAMP_COUNT or len(raw) != len(codes):
        raise RecordError(f"instance {index}: {len(codes)} codes and {len(raw)} raw codes, {SINE_COUNT + RAMP_COUNT} expected")

    # check the records against the controller's own arithmetic
    offset, weight, fault, scale, outside = calibrate(frames)
    if (offset, weight, int(fault), scale) != (stored["offset"], [stored["weights"][bit] for bit in range(12)],
                                               stored["cal_fault"], stored["scale"]):
        raise RecordError(f"instance {index}: the calibration record disagrees with its frames")
    if "cal_nominal" not in stored:
        raise RecordError(f"instance {index}: the calibration record has no cal_nominal")
    if stored["cal_nominal"] != [int(bit in outside) for bit in range(12)]:
        raise RecordError(f"instance {index}: cal_nominal disagrees with the out-of-range MCTs of its frames")
    if not numpy.array_equal(codes_of(raw, offset, weight, scale), codes):
        raise RecordError(f"instance {index}: codes disagree with their raw decisions")

    # measure
    sndr = spectrum.sndr_db(codes[:SINE_COUNT], signal_bin=SINE_CYCLES)
    _, inl = linearity.histogram_dnl_inl(codes[SINE_COUNT:])
    inl_peak, _ = linearity.peak(inl)
    offset, weight, _, scale, _ = calibrate(frames, nominal_lsb=True)
    sndr_nominal = spectrum.sndr_db(codes_of(raw[:SINE_COUNT], offset, weight, scale), signal_bin=SINE_CYCLES)
    return (sndr, inl_peak, fault, sndr_nominal), outside


def main():
    run_folder = wholechip.folder()
    vdd = float(wholechip.setting("vdd"))
    vref = float(wholechip.setting("vref", "1.0"))
    kelvin = float(wholechip.setting("temp")) + 273.15
    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    began = clock.time()
    if not BINARY.exists():
        raise wholechip.BenchError(f"{BINARY} is missing; run make model first")
    stale = [source.name for source in SOURCES if source.stat().st_mtime > BINARY.stat().st_mtime]
    if stale:
        raise wholechip.BenchError(f"{BINARY} is older than {', '.join(stale)}; run make model")

    # read the DAC from the netlist
    corner = mim_corner(wholechip.setting("header"))
    capacitors, groups = dac_groups(wholechip.setting("netlist"), corner)
    volts = nominal_volts(capacitors, vref)
    full_scale = volts.sum() - 32 * volts[0]
    print(f"MIM corner {corner}, W0 {volts[0] * 1e3:.3f} mV, full scale {full_scale:.4f} V differential", flush=True)
    print(f"netlist weights in W0: {numpy.round(volts / volts[0], 3).tolist()}", flush=True)
    print(f"note: comparator offset sigma {OFFSET_SIGMA * 1e3:.1f} mV and supply sensitivity {SUPPLY_SENSITIVITY} V/V "
          f"are fixed numbers, not block runs at this corner", flush=True)
    print(f"note: {DEVICE_CAPACITANCE * 1e15:.0f} fF of device load per top plate is an estimate", flush=True)

    # estimate the comparator noise
    noise = noise_estimate(run_folder, vdd)

    # run the instances
    parameters = run_folder / "model_parameters.txt"
    records_folder = run_folder / "records"
    records_folder.mkdir(exist_ok=True)
    for old in records_folder.glob("instance*.txt"):
        old.unlink()
    write_parameters(parameters, groups, corner, vref, vdd, kelvin, noise, full_scale, seed)
    print(f"running {INSTANCES} instances under Verilator", flush=True)
    log = run_folder / "model.log"
    with open(log, "w") as stream:
        process = subprocess.Popen([str(BINARY), f"+parameters={parameters}", f"+records={records_folder}"],
                                   cwd=run_folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            finished = re.fullmatch(r"instance ([0-9]+) done\n", line)
            if finished and (int(finished.group(1)) + 1) % 20 == 0:
                print(f"  {int(finished.group(1)) + 1} instances after {clock.time() - began:.0f} s", flush=True)
        process.wait()
    output = log.read_text()
    if process.returncode != 0 or "%Error" in output or "%Fatal" in output:
        raise wholechip.BenchError(f"the model failed with code {process.returncode}; see {log}")
    if len(re.findall(r"(?m)^instance [0-9]+ done$", output)) != INSTANCES:
        raise wholechip.BenchError(f"the model finished fewer than {INSTANCES} instances; see {log}")

    # evaluate every instance
    evaluated = [evaluate(records_folder, index) for index in range(INSTANCES)]
    sndr, inl, fault, sndr_nominal = numpy.array([figures for figures, _ in evaluated], dtype=float).T
    kept = numpy.bincount([bit for _, outside in evaluated for bit in outside], minlength=12)
    print("instances whose MCT search left its range, by bit (nominal weight kept): "
          + ", ".join(f"bit {bit} in {count}" for bit, count in enumerate(kept) if count) if kept.any()
          else "every MCT search stayed in range", flush=True)
    print(f"SNDR {sndr.min():.2f} to {sndr.max():.2f} dB, peak INL {inl.min():.3f} to {inl.max():.3f} LSB, "
          f"{int(fault.sum())} instances with cal_fault, {clock.time() - began:.0f} s", flush=True)

    print(f"sndr_db = {numpy.percentile(sndr, 5):.3f}")
    print(f"inl_lsb = {numpy.percentile(inl, 95):.3f}")
    print(f"cal_fault_rate = {fault.mean():.4f}")
    print(f"sndr_nominal_lsb_db = {numpy.percentile(sndr_nominal, 5):.3f}")
    print(f"noise_uv = {noise * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (wholechip.BenchError, RecordError, records.RecordError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
