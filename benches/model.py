#!/usr/bin/env python3
"""model: 200 mismatch instances of the real-number model with the controller under Verilator."""

import contextlib
import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import sys
import time as clock

import numpy

import wholechip
from ovecal import linearity, mismatch, netlist, records, spectrum, weights

ROOT = wholechip.ROOT
BINARY = ROOT / "build" / "model" / "ovecal_model"
SINGLE_BINARY = ROOT / "build" / "model_single" / "ovecal_model"
SOURCES = (ROOT / "model" / "ovecal_model.sv", ROOT / "rtl" / "ovecal_ctrl.sv")

INSTANCES = 200
SINE_COUNT = 1024
SINE_CYCLES = 481
LEVEL_DBFS = -0.5
# the specification's input: a 2 Vpp differential sine, here at 509 cycles in 1024 samples
RATED_COUNT = 1024
RATED_CYCLES = 509
RATED_AMPLITUDE = 1.0
RAMP_OVERDRIVE = 1.02
RAMP_COUNT = 20480
CAL_INPUT = 0.4
COMMON_MODE = 0.9
# The comparator sees the top plates near 0.86 V in conversion: bits 6 and 8 take their bottom
# plates from the input's 0.9 V to their drivers' levels, on average half of vref, which lowers the
# plates by 35 mV, and the sampling switches leave about 5 mV of their channel charge.
PLATE_COMMON_MODE = 0.86
NOMINAL_VDD = 1.8
FORMAT = 5
SEED = 1
SENTINEL = 7531
OFFSET_SHIFT = 0.01
SUPPLY_STEP = 0.05
FRONT_END_CLOCKS = 5
FRONT_END_SAMPLES = 16
# levels that one model run takes (MAX_LEVELS of the model)
MAX_LEVELS = 64

# Controller arithmetic in sixteenths of the d-DAC step
UNIT_LSB = 253
UNIT_MSB = 9193
# the offset step's threshold at the sample code less half a step, in sixteenths of a step
SAMPLE_THRESHOLD = 16 * 16 - 8
# W0 less 8.5 steps, the offset that bit 1's sample code leaves out
BIT1_SHIFT = UNIT_LSB - 136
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


OFFSET_DECK = """* ovecal model bench comparator threshold sensitivities
.include {header}
.include {cells}
.include {kit}
{shifted}
* feed the supplies
vdda avdd 0 {vdd}
vddc dvdd 0 {vdd}

* clock through a kit buffer
vck ck 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 6.15n 12.5n)
xck ck 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2
croute clk 0 10f

* drive the top plates through 100 ohm, each with 1.7 pF of DAC
vtp tsp 0 dc {common}
vtn tsn 0 dc {common}
rtp tsp inp 100
rtn tsn inn 100
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
{sources}
xdut inp inn clk outp outn avdd 0 {ports} ovecal_comparator_shifted
xbp outp 0 0 avdd avdd qp sky130_fd_sc_hd__buf_1
xbn outn 0 0 avdd avdd qn sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(outp)
let thresholds = vector({count})
let index = 0
{searches}
let k = 0
repeat {count}
  let found = thresholds[k]
  echo "threshold $&k $&found"
  let k = k + 1
end
.endc

.end
"""

# Bisect the threshold of the comparator with one gate shifted
# The 10 ps step caps the time step, as in the comparator bench, because coarser steps move a
# threshold by millivolts.
SEARCH = """alter {source} dc = {shift}
let lo = -0.03
let hi = 0.03
repeat 13
  let mid = 0.5*(lo + hi)
  alter vtp dc = {common} + 0.5*mid
  alter vtn dc = {common} - 0.5*mid
  tran 10p 7n
  set plot = $curplot
  set high = 0
  if v(outp)[length(v(outp)) - 1] > {half}
    set high = 1
  end
  setplot const
  destroy $plot
  if $high > 0
    let hi = mid
  else
    let lo = mid
  end
end
let thresholds[index] = 0.5*(lo + hi)
let index = index + 1
alter {source} dc = 0
"""


FRONT_END_DECK = """* ovecal model bench front end: bit 11 step and a near-Nyquist sine sampled onto the array
.include {header}
.include {cells}
.include {kit}
.include {root}/spice/ovecal_cdac.spice
.include {root}/spice/ovecal_core.spice

* supplies and reference through the top level's source impedances
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5
vvref vref_source 0 {vref}
rvref vref_source vref 10

* input at 0.9 V common mode through 100 ohm, the sine from frame 2
vinp_source inp_source 0 sin({common} {half_amplitude:.6f} {frequency:.6e} {delay:.4e})
rinp inp_source vinp 100
vinn_source inn_source 0 sin({common} {minus_amplitude:.6f} {frequency:.6e} {delay:.4e})
rinn inn_source vinn 100

* controller lines with the bridge's 80 ps edges, frames of five clocks
* S_eq in the first half clock and tracking from the fall of c1 to the fall of c3, as in a
* conversion. The bits hold the sampling pattern, except bit 11, which clears at c4 of frame 1
* and sets again as frame 2 opens. The comparator clock and the d-DAC stay off.
vseq seq_d 0 pulse(0 {vdd} 0 80p 80p {seq_width:.4e} {frame:.4e})
vsample sample_d 0 pulse(0 {vdd} {track_start:.4e} 80p 80p {track_width:.4e} {frame:.4e})
vbit11 b11_d 0 pwl(0 {vdd} {step:.4e} {vdd} {step_edge:.4e} 0 {frame2:.4e} 0 {frame2_edge:.4e} {vdd})
vlow low_d 0 dc 0
vhigh high_d 0 dc {vdd}

xcore avdd dvdd 0 vref vinp vinn sample_d seq_d low_d
+ low_d low_d high_d low_d low_d low_d low_d low_d low_d low_d low_d b11_d
+ low_d low_d low_d low_d low_d low_d cmp_b ovecal_core
cload_cmp cmp_b 0 5f

* start the SR latch set, as in the whole-circuit benches
.option rshunt=1e12
.option reltol=1e-4
.ic v(xcore.cmp_p)=0 v(xcore.cmp_n)={vdd}

.control
set num_threads=1
save v(xcore.top_p) v(xcore.top_n)

* cap the step at 0.5 ns
* Against a 0.1 ns cap this moves bit 11's step by under 1 uV and the sine error by 2% at tt and
* ss_cold, at a third of the CPU. A 1 ns cap moved the sine error by 6% at ss_cold.
tran 0.5n {stop:.4e} 0 0.5n
wrdata front_end.txt v(xcore.top_p) v(xcore.top_n)
.endc

.end
"""

class RecordError(RuntimeError):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextlib.contextmanager
def cpu_of(name):
    """Print the CPU seconds that the simulator runs inside the block took."""
    before = child_cpu()
    yield
    print(f"CPU of the {name}: {child_cpu() - before:.1f} s", flush=True)


def nominal(bit):
    return UNITS[bit % 6] * (UNIT_LSB if bit < 6 else UNIT_MSB)


def sample_code(bit, offset):
    """The controller's d-DAC sample code: bits 0 and 1 follow the offset's magnitude, rounded."""
    magnitude = abs(offset)
    if bit == 0:
        return min((magnitude + 8) >> 4, 31)
    if bit == 1:
        return 0 if magnitude < BIT1_SHIFT else min((magnitude - BIT1_SHIFT) >> 4, 31)
    return 16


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


def input_gain(volts, vref):
    """The share of the input that the top plates hold once bits 6 and 8 leave it for their drivers."""
    return 1.0 - sum(volts[bit] for bit in wholechip.TRACK_BITS) / (2.0 * vref)


def nominal_volts(capacitors, vref, device):
    """Differential bit weights in volts, with the device load on the top plate."""
    loaded = list(capacitors) + [("device", "top", "vss", device)]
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
        kit=wholechip.kit_cells(run_folder / "kit_cells.spice"), vdd=vdd, common=PLATE_COMMON_MODE,
        plus=PLATE_COMMON_MODE + 0.5e-3, minus=PLATE_COMMON_MODE - 0.5e-3, hold=vdd - 0.25, half=vdd / 2, level=vdd - 0.5)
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


def comparator_thresholds(run_folder, vdd, name, shifts=True):
    """Input thresholds of the comparator: nominal, with each device's gate shifted in turn, and at a raised supply.

    Without shifts only the nominal and raised-supply searches run. Every search has the same
    circuit, the gate-shifted copy with its sources at zero, so both decks give the same
    nominal and raised thresholds. Returns the comparator's devices and the thresholds in
    that order.
    """
    cells = pathlib.Path(wholechip.setting("netlist")).read_text()
    found = mismatch.devices(cells, "ovecal_comparator")
    names = [device["name"] for device in found]
    shifted, ports = mismatch.gate_shifted(cells, "ovecal_comparator", names, "ovecal_comparator_shifted")
    top = {port: f"gate_{port}" if port.startswith("shift_") else f"net_{port}" for port in ports}
    sources = "\n".join(f"v{device['name'].lower()} {top['shift_' + device['name'].lower()]} "
                        f"{top.get(device['gate'], device['gate'])} dc 0" for device in found)
    common = dict(common=PLATE_COMMON_MODE, half=vdd / 2)
    searches = [SEARCH.format(source=f"v{names[0].lower()}", shift=0.0, **common)]
    if shifts:
        searches += [SEARCH.format(source=f"v{name.lower()}", shift=OFFSET_SHIFT, **common) for name in names]
    raised = vdd + SUPPLY_STEP
    searches.append(f"alter vdda dc = {raised}\nalter vddc dc = {raised}\n"
                    + SEARCH.format(source=f"v{names[0].lower()}", shift=0.0, **common)
                    + f"alter vdda dc = {vdd}\nalter vddc dc = {vdd}\n")
    text = OFFSET_DECK.format(
        header=wholechip.setting("header"), cells=wholechip.setting("netlist"),
        kit=wholechip.kit_cells(run_folder / "kit_cells.spice"), shifted=shifted, vdd=vdd, common=PLATE_COMMON_MODE,
        sources=sources, ports=" ".join(top[port] for port in ports), count=len(searches),
        searches="\n".join(searches))
    output = wholechip.run(name, text, run_folder)
    thresholds = dict((int(k), float(value)) for k, value in re.findall(r"(?m)^threshold ([0-9]+) ([0-9.eE+-]+)$", output))
    if sorted(thresholds) != list(range(len(searches))):
        raise wholechip.BenchError(f"the {name} run printed too few thresholds")
    if any(abs(value) > 0.029 for value in thresholds.values()):
        raise wholechip.BenchError(f"a threshold reached the edge of its search: {thresholds}")
    return found, [thresholds[k] for k in range(len(searches))]


def comparator_offset(run_folder, vdd):
    """Comparator offset sigma from the kit's threshold mismatch, and its supply sensitivity.

    The corner's header holds no mismatch, so every device's gate is shifted by 10 mV in turn
    and the input threshold found again. The offset sigma is the root sum of squares of each
    shift's effect scaled to that device's kit sigma (sw_mm_vth0 of the kit's global parameters
    with the geometry factors of its delvto). The MIM capacitors of the comparator are left
    out. The supply sensitivity is that of the nominal comparator over 50 mV.
    """
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    slopes = mismatch.kit_slopes(kit.read_text())
    found, thresholds = comparator_thresholds(run_folder, vdd, "offset")
    supply = (thresholds[-1] - thresholds[0]) / SUPPLY_STEP
    variance = 0.0
    parts = []
    for k, device in enumerate(found, start=1):
        weight = (thresholds[k] - thresholds[0]) / OFFSET_SHIFT
        sigma = mismatch.vth_sigma(device["model"], device["l"], device["w"], slopes)
        variance += (weight * sigma) ** 2
        parts.append((abs(weight * sigma), device["name"]))
    largest = ", ".join(f"{name} {value * 1e3:.2f} mV" for value, name in sorted(parts, reverse=True)[:4])
    print(f"comparator threshold {thresholds[0] * 1e3:.3f} mV, {supply * 1e3:.2f} mV/V of supply; "
          f"largest offset terms {largest}", flush=True)
    return variance ** 0.5, supply


def supply_sensitivity(run_folder, vdd):
    """The nominal comparator's threshold change per volt of supply, from two searches alone."""
    _, thresholds = comparator_thresholds(run_folder, vdd, "supply", shifts=False)
    supply = (thresholds[-1] - thresholds[0]) / SUPPLY_STEP
    print(f"comparator threshold {thresholds[0] * 1e3:.3f} mV, {supply * 1e3:.2f} mV/V of supply", flush=True)
    return supply


def threshold_line(run_folder):
    """Comparator thresholds with the top bits all clear and all set, from the comparator-on-DAC deck.

    The deck's own text is run, so the model follows any change to it. Its relative includes
    are made absolute, and the cells and kit models come first, as signoff would supply them.
    """
    source = (ROOT / "benches" / "cmpdac.sp").read_text().splitlines()
    body = [line.replace(".include spice/", f".include {ROOT}/spice/") for line in source[1:]]
    text = "\n".join([
        "* ovecal model bench comparator on the DAC",
        f".include {wholechip.setting('header')}",
        f".include {wholechip.setting('netlist')}",
        f".include {wholechip.kit_cells(run_folder / 'kit_cells.spice')}",
        *body, ""])
    output = wholechip.run("cmpdac", text, run_folder)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([0-9.eE+-]+)$", output)}
    missing = {"w0_mv", "threshold_clear_mv", "threshold_set_mv", "swing_w0", "search_margin_mv"} - set(figures)
    if missing:
        raise wholechip.BenchError(f"the comparator-on-DAC run printed no {sorted(missing)}")
    if figures["search_margin_mv"] < 0.1:
        raise wholechip.BenchError(f"a threshold lies within {figures['search_margin_mv']} mV of the edge of the deck's search")
    print(f"comparator on the DAC: threshold {figures['threshold_clear_mv']:.3f} mV with the top bits clear, "
          f"{figures['threshold_set_mv']:.3f} mV with them set ({figures['swing_w0']:.3f} W0)", flush=True)
    return figures["threshold_clear_mv"] * 1e-3, figures["threshold_set_mv"] * 1e-3


def front_end(run_folder, vdd, vref, sine=True):
    """Bit 11's step in volts and the sampled sine's error from a short run of the analog core.

    The run samples the rated 2 Vpp near-Nyquist sine onto the extracted array with the
    bits at the sampling pattern. A fit of a sine, its quadrature and an offset to the held
    samples removes gain, delay and offset, and what remains is the front end's distortion
    and settling. Quantization, bit settling and the comparator are not in it. Without the
    sine the run stops as the sine begins, and the error and amplitude are None.
    """
    period = wholechip.PERIOD
    frame = FRONT_END_CLOCKS * period
    frequency = RATED_CYCLES / RATED_COUNT / wholechip.FRAME
    amplitude = RATED_AMPLITUDE
    first = 2
    stop = (first + FRONT_END_SAMPLES) * frame if sine else first * frame
    step = frame + 4 * period
    text = FRONT_END_DECK.format(
        header=wholechip.setting("header"), cells=wholechip.setting("netlist"),
        kit=wholechip.kit_cells(run_folder / "kit_cells.spice"), root=ROOT, vdd=vdd, vref=vref, common=COMMON_MODE,
        half_amplitude=amplitude / 2, minus_amplitude=-amplitude / 2, frequency=frequency, delay=first * frame,
        frame=frame, seq_width=period / 2 - 80e-12, track_start=1.5 * period, track_width=2 * period - 80e-12,
        step=step, step_edge=step + 80e-12, frame2=first * frame, frame2_edge=first * frame + 80e-12, stop=stop)
    wholechip.run("front_end", text, run_folder)
    time, values = wholechip.read_columns(run_folder / "front_end.txt", ["top_p", "top_n"])
    if time[-1] < stop * 0.999:
        raise wholechip.BenchError(f"the front-end run stopped at {time[-1]:.4e} s")
    difference = values["top_p"] - values["top_n"]

    # bit 11's step, read 12 ns after its edge
    before = wholechip.at(time, difference, step - 0.1e-9)
    after = wholechip.at(time, difference, first * frame - 0.5e-9)
    bit11 = after - before
    if not sine:
        print(f"front end: bit 11 steps {bit11 * 1e3:.2f} mV", flush=True)
        return bit11, None, None

    # sine fit at the sampling instants, read half a clock later
    index = numpy.arange(first, first + FRONT_END_SAMPLES)
    instants = index * frame + 3.5 * period
    held = wholechip.at(time, difference, instants + period / 2 - 0.5e-9)
    fitted, error, remaining = spectrum.sine_fit(instants - first * frame, held, frequency)
    print(f"front end: bit 11 steps {bit11 * 1e3:.2f} mV; sine of {fitted * 1e3:.1f} mV peak sampled with "
          f"{error * 1e6:.1f} uV rms of distortion and settling; worst sample {numpy.abs(remaining).max() * 1e6:.1f} uV",
          flush=True)
    return bit11, error, fitted


def device_load(capacitors, vref, bit11):
    """Top-plate device capacitance that gives the netlist's bit 11 the measured step."""
    low, high = 0.0, 500e-15
    if not nominal_volts(capacitors, vref, high)[11] < bit11 < nominal_volts(capacitors, vref, low)[11]:
        raise wholechip.BenchError(f"bit 11's step of {bit11 * 1e3:.2f} mV lies outside 0 to 500 fF of device load")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if nominal_volts(capacitors, vref, middle)[11] > bit11:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclasses.dataclass
class Blocks:
    """Figures of this corner's block runs that the model takes."""
    noise: float
    offset_sigma: float
    supply_sensitivity: float
    threshold_clear: float
    threshold_set: float
    device: float
    sine_error: float = 0.0
    sine_amplitude: float = 1.0


def run_blocks(run_folder, vdd, vref, capacitors):
    """Run the block decks of the model at this corner and print what they gave."""
    with cpu_of("noise deck"):
        noise = noise_estimate(run_folder, vdd)
    with cpu_of("offset deck"):
        offset, supply = comparator_offset(run_folder, vdd)
    with cpu_of("comparator-on-DAC deck"):
        clear, set_ = threshold_line(run_folder)
    with cpu_of("front-end deck"):
        bit11, error, amplitude = front_end(run_folder, vdd, vref)
    device = device_load(capacitors, vref, bit11)
    print(f"comparator offset sigma {offset * 1e3:.3f} mV (kit mismatch parameters), "
          f"top-plate device load {device * 1e15:.1f} fF (bit 11 step)", flush=True)
    return Blocks(noise, offset, supply, clear, set_, device, error, amplitude)


def nominal_parameters(path, groups, blocks, corner, full_scale, levels, repeats):
    """Parameter file of one instance with the netlist's capacitors, converting each level repeats times in turn.

    The instance has no offset, no comparator noise and no kT/C noise, so every run of it gives
    the same codes. It calibrates with an input of zero.
    """
    quiet = dataclasses.replace(blocks, noise=0.0, offset_sigma=0.0)
    repeated = [level for level in levels for _ in range(repeats)]
    write_parameters(path, groups, quiet, corner.mim, corner.vref, corner.vdd, 0.0, full_scale, SEED,
                     instances=1, levels=repeated, cal_input=0.0, mismatch_draws=False)
    return len(repeated)


@dataclasses.dataclass
class Nominal:
    """The model's noiseless nominal instance at a corner, ready to convert levels."""
    run_folder: pathlib.Path
    corner: wholechip.Corner
    groups: dict
    blocks: Blocks
    volts: numpy.ndarray
    sampling_gain: float = 1.0

    @property
    def full_scale(self):
        """The span of codes 0 to 1023 on the top plates."""
        return self.volts.sum() - 32 * self.volts[0]

    @property
    def input_gain(self):
        return input_gain(self.volts, self.corner.vref)

    def convert(self, levels, repeats=1, name="nominal", quiet=False):
        """Codes and raw decisions of the last of each level's conversions, for levels at the input."""
        check_binary(SINGLE_BINARY)
        parameters = self.run_folder / f"{name}_parameters.txt"
        count = nominal_parameters(parameters, self.groups, self.blocks, self.corner, self.full_scale / self.input_gain,
                                   levels, repeats)
        records_folder = self.run_folder / f"{name}_records"
        with contextlib.nullcontext() if quiet else cpu_of(f"{name} instance"):
            run_model(SINGLE_BINARY, parameters, records_folder, self.run_folder, 1, clock.time(), quiet)
        codes = records.read_codes(records_folder / "instance000_codes.txt")
        raw = records.read_raw(records_folder / "instance000_raw.txt")
        if len(codes) != count or len(raw) != count:
            raise wholechip.BenchError(f"the {name} instance gave {len(codes)} codes and {len(raw)} raw codes "
                                       f"for {count} conversions")
        return codes[repeats - 1::repeats], raw[repeats - 1::repeats]


def nominal_instance(run_folder, corner, sampling_gain=False):
    """The nominal instance with this corner's blocks, run here.

    The instance takes the comparator-on-DAC thresholds, the nominal comparator's supply
    sensitivity and the top-plate device load from bit 11's step, and calibrates with one
    repeat, as the whole-circuit benches do. With sampling_gain, the front-end deck also
    samples a sine, and its gain is kept for the caller to apply.
    """
    check_binary(SINGLE_BINARY)
    capacitors, groups = dac_groups(wholechip.setting("netlist"), corner.mim)

    # run the three blocks that a noiseless instance needs
    with cpu_of("comparator-on-DAC deck"):
        clear, set_ = threshold_line(run_folder)
    with cpu_of("supply searches"):
        supply = supply_sensitivity(run_folder, corner.vdd)
    with cpu_of("front-end deck" if sampling_gain else "bit 11 step"):
        bit11, _, fitted = front_end(run_folder, corner.vdd, corner.vref, sine=sampling_gain)
    device = device_load(capacitors, corner.vref, bit11)
    print(f"top-plate device load {device * 1e15:.1f} fF (bit 11 step)", flush=True)

    # the gain that the front-end deck's held sine shows beyond the tracking bits' share, which the model has
    volts = nominal_volts(capacitors, corner.vref, device)
    gain = 1.0
    if sampling_gain:
        gain = fitted / RATED_AMPLITUDE / input_gain(volts, corner.vref)
        print(f"front end's sampling gain {gain:.6f} beyond the tracking bits' share of "
              f"{input_gain(volts, corner.vref):.5f}", flush=True)
    return Nominal(run_folder, corner, groups, Blocks(0.0, 0.0, supply, clear, set_, device), volts, gain)


def nominal_codes(run_folder, corner, levels, repeats=1, sampling_gain=False):
    """Codes of the nominal instance at this corner, the last of each level's conversions.

    With sampling_gain, each level is scaled by the front-end deck's gain first.
    """
    instance = nominal_instance(run_folder, corner, sampling_gain)
    codes, _ = instance.convert([instance.sampling_gain * level for level in levels], repeats)
    return codes


def write_parameters(path, groups, blocks, corner, vref, vdd, kelvin, full_scale, seed,
                     instances=INSTANCES, levels=(), cal_input=CAL_INPUT, mismatch_draws=True):
    """The model's parameter file: the corner's figures, the stimulus and each instance's capacitors.

    Without mismatch draws every instance has the netlist's capacitors and no offset.
    """
    if len(levels) > MAX_LEVELS:
        raise wholechip.BenchError(f"{len(levels)} levels, the model takes at most {MAX_LEVELS}")
    coefficient = mim_sigma_coefficient() if mismatch_draws else 0.0
    offset_sigma = blocks.offset_sigma if mismatch_draws else 0.0
    area_cap = netlist.MIM_CORNERS[corner][0]
    amplitude = 10 ** (LEVEL_DBFS / 20) * full_scale / 2
    sine_count, rated_count, ramp_count = (SINE_COUNT, RATED_COUNT, RAMP_COUNT) if not levels else (0, 0, 0)
    header = [FORMAT, instances, wholechip.PERIOD * 1e12, vref, vdd, NOMINAL_VDD, kelvin, COMMON_MODE, blocks.noise,
              blocks.supply_sensitivity, 0.0, 0.0, blocks.threshold_clear, blocks.threshold_set - blocks.threshold_clear,
              cal_input * full_scale / 2, sine_count, amplitude, SINE_CYCLES, 0.1,
              rated_count, RATED_AMPLITUDE, RATED_CYCLES, ramp_count,
              -RAMP_OVERDRIVE * full_scale / 2, RAMP_OVERDRIVE * full_scale / 2, len(levels), *map(float, levels), SENTINEL]
    lines = [" ".join(f"{value:.9e}" if isinstance(value, float) else str(value) for value in header)]
    for index in range(instances):
        rng = numpy.random.default_rng((seed, index))
        lines.append(f"{index} {int(rng.integers(1, 2**31 - 1))} {offset_sigma * rng.normal():.9e}")
        for _side in ("p", "n"):
            for bit in range(12):
                lines.append(group_text(drawn(groups["bit"][bit], rng, coefficient, area_cap)))
            lines.append(group_text(drawn(groups["dummy"], rng, coefficient, area_cap)))
            lines.append(group_text(drawn(groups["bridge"], rng, coefficient, area_cap)))
            lines.append(f"{groups['top'] + blocks.device:.9e} {groups['lsb']:.9e}")
        lines.append(str(SENTINEL))
    lines.append(str(SENTINEL))
    path.write_text("\n".join(lines) + "\n")


def check_binary(binary):
    if not binary.exists():
        raise wholechip.BenchError(f"{binary} is missing; run make model first")
    stale = [source.name for source in SOURCES if source.stat().st_mtime > binary.stat().st_mtime]
    if stale:
        raise wholechip.BenchError(f"{binary} is older than {', '.join(stale)}; run make model")


def run_model(binary, parameters, records_folder, run_folder, instances, began, quiet=False):
    """Run the model binary on a parameter file and check that every instance finished."""
    records_folder.mkdir(exist_ok=True)
    for old in records_folder.glob("instance*.txt"):
        old.unlink()
    if not quiet:
        print(f"running {instances} instances under Verilator", flush=True)
    log = run_folder / f"{parameters.stem}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen([str(binary), f"+parameters={parameters}", f"+records={records_folder}"],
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
    if len(re.findall(r"(?m)^instance [0-9]+ done$", output)) != instances:
        raise wholechip.BenchError(f"the model finished fewer than {instances} instances; see {log}")


def read_calibration(path, repeats=REPEATS):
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
    if len(frames) != repeats * 13:
        raise RecordError(f"{path} holds {len(frames)} calibration frames, {repeats * 13} expected")
    return frames, stored


def calibrate(frames, nominal_lsb=False, repeats=REPEATS):
    """The controller's offset, weights, cal_fault and scale from the recorded calibration frames.

    With nominal_lsb, bits 0 to 5 keep their nominal weights and the MSB section is measured with them.
    The bits whose MCT was out of range are returned last. repeats is the build's REPEATS, a power of two.
    """
    shift = repeats.bit_length() - 1
    if repeats < 1 or repeats != 1 << shift:
        raise ValueError(f"{repeats} repeats is not a power of two")
    if len(frames) != 13 * repeats:
        raise RecordError(f"{len(frames)} calibration frames, {13 * repeats} expected")
    weight = [nominal(bit) for bit in range(12)]
    offset = 0
    fault = False
    outside = []
    for step in range(13):
        block = frames[step * repeats:(step + 1) * repeats]
        kinds = {(kind, target, mirror) for kind, target, mirror, _, _ in block}
        if len(kinds) != 1:
            raise RecordError(f"calibration step {step} mixes frames {sorted(kinds)}")
        kind, target, mirror = kinds.pop()
        if step == 0:
            if kind != KIND_OFFSET:
                raise RecordError("calibration does not begin with the offset step")
            total = sum(sum(nominal(j) for j in range(6) if bits[j]) + 16 * search for *_, bits, search in block)
            offset = nominal(5) + SAMPLE_THRESHOLD - ((total + repeats // 2) >> shift)
            continue
        if kind != KIND_MCT or target != step - 1:
            raise RecordError(f"calibration step {step} is kind {kind} of bit {target}")
        total = sum(sum(weight[j] for j in range(target) if bits[j]) + 16 * search for *_, bits, search in block)
        edge = sum(search in (0, 31) for *_, search in block) >= max(1, repeats // 4)
        measured = ((total + repeats // 2) >> shift) + 8 - 16 * sample_code(target, offset) + (-offset if mirror else offset)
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
    base = offset + (weight[0] >> 1) - (weight[11] + weight[2] + ((weight[8] + weight[6]) >> 1))
    total = base + decisions @ numpy.array(weight, dtype=numpy.int64)
    return numpy.clip(((total * scale) >> FRACTION) + 512, 0, 1023)


def evaluate(records_folder, index):
    """SNDR, peak INL, cal_fault and the nominal-LSB SNDR of one instance, after checking its records."""
    prefix = records_folder / f"instance{index:03d}"
    frames, stored = read_calibration(f"{prefix}_cal.txt")
    codes = numpy.array(records.read_codes(pathlib.Path(f"{prefix}_codes.txt")))
    raw = records.read_raw(pathlib.Path(f"{prefix}_raw.txt"))
    count = SINE_COUNT + RATED_COUNT + RAMP_COUNT
    if len(codes) != count or len(raw) != len(codes):
        raise RecordError(f"instance {index}: {len(codes)} codes and {len(raw)} raw codes, {count} expected")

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
    sndr_rated = spectrum.sndr_db(codes[SINE_COUNT:SINE_COUNT + RATED_COUNT], signal_bin=RATED_CYCLES)
    _, inl = linearity.histogram_dnl_inl(codes[SINE_COUNT + RATED_COUNT:])
    inl_peak, _ = linearity.peak(inl)
    offset, weight, _, scale, _ = calibrate(frames, nominal_lsb=True)
    sndr_nominal = spectrum.sndr_db(codes_of(raw[:SINE_COUNT], offset, weight, scale), signal_bin=SINE_CYCLES)
    return (sndr, inl_peak, fault, sndr_nominal, sndr_rated), outside


def main():
    run_folder = wholechip.folder()
    corner = wholechip.Corner.from_environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    began = clock.time()
    check_binary(BINARY)

    # read the DAC from the netlist
    capacitors, groups = dac_groups(wholechip.setting("netlist"), corner.mim)
    netlist_volts = nominal_volts(capacitors, corner.vref, 0.0)
    print(f"MIM corner {corner.mim}, netlist weights in W0: "
          f"{numpy.round(netlist_volts / netlist_volts[0], 3).tolist()}", flush=True)

    # run the blocks at this corner
    blocks = run_blocks(run_folder, corner.vdd, corner.vref, capacitors)
    volts = nominal_volts(capacitors, corner.vref, blocks.device)
    gain = input_gain(volts, corner.vref)
    full_scale = (volts.sum() - 32 * volts[0]) / gain
    print(f"W0 {volts[0] * 1e3:.3f} mV on the top plates, which hold {gain:.5f} of the input; "
          f"full scale {full_scale:.4f} V differential at the input", flush=True)

    # run the instances
    parameters = run_folder / "model_parameters.txt"
    records_folder = run_folder / "records"
    write_parameters(parameters, groups, blocks, corner.mim, corner.vref, corner.vdd, corner.kelvin, full_scale, seed)
    with cpu_of("model instances"):
        run_model(BINARY, parameters, records_folder, run_folder, INSTANCES, began)

    # evaluate every instance
    evaluated = [evaluate(records_folder, index) for index in range(INSTANCES)]
    sndr, inl, fault, sndr_nominal, sndr_rated = numpy.array([figures for figures, _ in evaluated], dtype=float).T
    kept = numpy.bincount([bit for _, outside in evaluated for bit in outside], minlength=12)
    print("instances whose MCT search left its range, by bit (nominal weight kept): "
          + ", ".join(f"bit {bit} in {count}" for bit, count in enumerate(kept) if count) if kept.any()
          else "every MCT search stayed in range", flush=True)
    print(f"model alone: SNDR {sndr.min():.2f} to {sndr.max():.2f} dB (5th percentile {numpy.percentile(sndr, 5):.3f}), "
          f"peak INL {inl.min():.3f} to {inl.max():.3f} LSB, {int(fault.sum())} instances with cal_fault, "
          f"{clock.time() - began:.0f} s", flush=True)

    # add the transistor front end's distortion and settling to every instance
    total = spectrum.with_added_error(sndr, blocks.sine_amplitude, blocks.sine_error)
    total_nominal = spectrum.with_added_error(sndr_nominal, blocks.sine_amplitude, blocks.sine_error)
    total_rated = spectrum.with_added_error(sndr_rated, blocks.sine_amplitude, blocks.sine_error)
    print(f"rated 2 Vpp input: SNDR {sndr_rated.min():.2f} to {sndr_rated.max():.2f} dB before the front end's error",
          flush=True)

    # keep every instance's figures and instance 0's linearity for the datasheet's plots
    numpy.savetxt(run_folder / "instances.txt", numpy.column_stack([numpy.arange(INSTANCES), total, inl, fault]),
                  fmt=["%d", "%.4f", "%.4f", "%d"], header="instance sndr_db inl_lsb cal_fault")
    codes = numpy.array(records.read_codes(records_folder / "instance000_codes.txt"))
    dnl0, inl0 = linearity.histogram_dnl_inl(codes[SINE_COUNT + RATED_COUNT:])
    numpy.savetxt(run_folder / "linearity.txt", numpy.column_stack([numpy.arange(len(dnl0)), dnl0, inl0]),
                  fmt=["%d", "%.4f", "%.4f"], header="code dnl_lsb inl_lsb")

    print(f"sndr_db = {numpy.percentile(total, 5):.3f}")
    print(f"sndr_2vpp_db = {numpy.percentile(total_rated, 5):.3f}")
    print(f"inl_lsb = {numpy.percentile(inl, 95):.3f}")
    print(f"cal_fault_rate = {fault.mean():.4f}")
    print(f"sndr_model_db = {numpy.percentile(sndr, 5):.3f}")
    print(f"sndr_nominal_lsb_db = {numpy.percentile(total_nominal, 5):.3f}")
    print(f"noise_uv = {blocks.noise * 1e6:.1f}")
    print(f"offset_sigma_mv = {blocks.offset_sigma * 1e3:.3f}")
    print(f"supply_sensitivity_mv_per_v = {blocks.supply_sensitivity * 1e3:.3f}")
    print(f"threshold_swing_mv = {(blocks.threshold_set - blocks.threshold_clear) * 1e3:.4f}")
    print(f"device_load_ff = {blocks.device * 1e15:.2f}")
    print(f"sine_error_uv = {blocks.sine_error * 1e6:.1f}")
    print(f"simulator and model CPU {child_cpu():.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (wholechip.BenchError, RecordError, records.RecordError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
