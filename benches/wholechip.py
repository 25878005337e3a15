"""Whole-circuit transient runs of ovecal under ngspice."""

import atexit
import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ovecal import codes, netlist, weights  # noqa: E402

PERIOD = 12.5e-9
FRAME = 16 * PERIOD
RESET_RELEASE = 40e-9
# sampling instant of the first conversion after a one-repeat calibration
FIRST_CONVERSION = 4.1701e-6
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2",
             "sky130_fd_sc_hd__nor2_1")
SAMPLE_BITS = codes.SAMPLE_BITS
TRACK_BITS = codes.TRACK_BITS
# share of the reference that a volt of bottom plate moves the top plate by, as the netlist's
# weights give it before the device load: an estimate until a run has measured its volts per weight
REFERENCE_ESTIMATE = 0.975
COMMON_MODE = 0.9
RAW = [f"raw{i}" for i in range(12)]
CODE = [f"code{i}" for i in range(10)]
NOMINAL = [f"cal_nominal{i}" for i in range(12)]

# CPU minutes of each finished ngspice run, by deck name
spent = {}


def report_cpu():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench CPU {seconds / 60:.2f} minutes, its simulator and model runs included", flush=True)


atexit.register(report_cpu)


class BenchError(RuntimeError):
    pass


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set; run this bench through signoff")
    return value


@dataclasses.dataclass
class Corner:
    """The corner that signoff runs a bench at: supply, reference, temperature and capacitor corner."""
    name: str
    vdd: float
    vref: float
    kelvin: float
    mim: str

    @classmethod
    def from_environment(cls):
        return cls(setting("corner", "tt"), float(setting("vdd")), float(setting("vref", "1.0")),
                   float(setting("temp")) + 273.15, mim_corner(setting("header")))


def mim_corner(header):
    """Capacitor corner of the kit that the header selects."""
    text = pathlib.Path(header).read_text()
    for corner in ("high", "low"):
        if re.search(rf"parameters_cap_{corner}\b", text):
            return corner
    return "typical"


def folder():
    path = pathlib.Path(setting("dir"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def kit_cells(path):
    """Copy the few kit standard cells that the top level uses into the run folder."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    parts = []
    for name in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise BenchError(f"{name} is missing from {library}")
        parts.append(match.group(0))
    path.write_text("\n".join(parts) + "\n")
    return path


def top_level(path, run_folder):
    """The top level with its controller library linked into the run folder."""
    library = ROOT / "build" / "cosim" / "ovecal_ctrl_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make first")
    link = run_folder / "ovecal_ctrl.so"
    link.unlink(missing_ok=True)
    link.symlink_to(library)
    text = (ROOT / "spice" / "ovecal.spice").read_text()
    text = text.replace("$ROOT/build/cosim/ovecal_ctrl_cosim.so", "./ovecal_ctrl.so")
    path.write_text(output_delays() + text)
    return path


def budget_delays():
    """The controller's clock-to-pin delays that the loop budget allows, in seconds.

    Every corner gets the budget's figures, which the flow holds at the slow corner, so the
    benches see the latest edges that the routed controller may give.
    """
    path = ROOT / "flow" / "loop_budget.toml"
    try:
        table = tomllib.loads(path.read_text())
        delays = {
            "delay_sample": table["switches"]["clock_to_sample"],
            "delay_seq": table["switches"]["clock_to_seq"],
            "delay_clk_cmp": table["decision"]["clock_to_clk_cmp"],
            "delay_dac": table["trial"]["clock_to_dac"],
        }
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the loop budget {path} gives no output delays: {error}")
    return {name: value * 1e-9 for name, value in delays.items()}


def output_delays():
    """The budget's delays as parameters of the top level."""
    return "".join(f".param {name}={value:.4g}\n" for name, value in budget_delays().items())


def supplies(vdd, vref, ripple=None, ramp=None):
    """Supplies, reference, clock and reset through real source impedances.

    With ripple = (peak, frequency), both supplies carry a sine that the control
    script switches on and off through the source vripple. With ramp = (rise, release),
    the supplies and the reference rise from zero over rise and reset is released at release.
    """
    release = RESET_RELEASE
    if ramp:
        rise, release = ramp
        rails = f"""
vavdd avdd_source 0 pwl(0 0 {rise} {vdd})
vdvdd dvdd_source 0 pwl(0 0 {rise} {vdd})
"""
    elif ripple:
        peak, frequency = ripple
        rails = f"""
vavdd avdd_dc 0 dc {vdd}
bavdd avdd_source avdd_dc v = v(ripple_on) * {peak} * sin(2 * pi * {frequency} * time)
vdvdd dvdd_dc 0 dc {vdd}
bdvdd dvdd_source dvdd_dc v = v(ripple_on) * {peak} * sin(2 * pi * {frequency} * time)
vripple ripple_on 0 dc 0
"""
    else:
        rails = f"""
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd}
"""
    reference = f"pwl(0 0 {ramp[0]} {vref})" if ramp else f"{vref}"
    return rails + f"""ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5
vvref vref_source 0 {reference}
rvref vref_source vref 10
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + 100e-12} {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 {vdd}
rstart start_source start 1k
"""


def instance(latch_set=True):
    names = RAW + CODE + ["done", "cal_busy", "cal_fault"] + NOMINAL
    outputs = " ".join(names)
    loads = "\n".join(f"cl_{name} {name} 0 5f" for name in names)
    # The top plates and the bridge node have no DC path, so rshunt gives the operating point
    # one (1.7 s with the array). The comparator's SR latch starts set, because a latch left
    # metastable by the operating point holds the controller's input at mid-rail and stalls
    # the d_cosim event loop at time zero. A run from discharged nodes leaves it at zero.
    latch = ".ic v(xdut.xcore.cmp_p)=0 v(xdut.xcore.cmp_n)={vdd}\n" if latch_set else ""
    return f"""xdut avdd dvdd 0 vref vinp vinn clk rst_n start {outputs} ovecal
{loads}
.option rshunt=1e12
{latch}"""


def deck(title, stimulus, control, run_folder):
    """A complete deck: header, cells, kit cells, the levels above the cells, stimulus and control."""
    header = setting("header")
    cells = setting("netlist")
    kit = kit_cells(run_folder / "kit_cells.spice")
    top = top_level(run_folder / "ovecal_top.spice", run_folder)
    return "\n".join([
        title,
        f".include {header}",
        f".include {cells}",
        f".include {kit}",
        f".include {ROOT / 'spice' / 'ovecal_cdac.spice'}",
        f".include {ROOT / 'spice' / 'ovecal_core.spice'}",
        f".include {top}",
        stimulus,
        # KLU takes about 30% less CPU than Sparse on the whole circuit (1.5 uV apart on the top plates)
        ".option klu",
        control,
        ".end",
        "",
    ])


def run(name, text, run_folder):
    """Run ngspice on a deck and fail on any error."""
    path = run_folder / f"{name}.sp"
    path.write_text(text)
    log = run_folder / f"{name}.log"
    messages = run_folder / f"{name}.err"
    print(f"running ngspice on {path.name}", flush=True)

    # Keep stderr apart, so that its warnings never land inside a listing on stdout.
    before, began = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    with open(log, "w") as stream, open(messages, "w") as errors_stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run_folder, stdout=stream, stderr=errors_stream,
                                stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent[name] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"ngspice on {path.name}: {spent[name]:.2f} CPU minutes, {(time.monotonic() - began) / 60:.2f} minutes wall",
          flush=True)
    output = log.read_text(errors="replace")
    everything = output + "\n" + messages.read_text(errors="replace")
    errors = [line for line in everything.splitlines()
              if re.match(r"(?i)^\s*(error|fatal)", line) or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name}: {errors[:3] or result.returncode}; see {log}")
    return output


def read_columns(path, names):
    """Read a wrdata file of several vectors into a time axis and a dictionary of values."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise BenchError(f"{path} holds {data.shape} values, not {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * n + 1] for n, name in enumerate(names)}


CORE_NETS = ("top_p", "top_n", "sample", "cmp_p", "cmp_n")


def probe(name):
    """The saved vector of a net: the analog core's own nets, or the top level's."""
    return f"v(xdut.xcore.{name})" if name in CORE_NETS else f"v(xdut.{name})"


def at(time, values, when):
    return numpy.interp(when, time, values)


def edges(time, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction."""
    above = values > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        if bool(above[i + 1]) == rising:
            fraction = (level - values[i]) / (values[i + 1] - values[i])
            found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return numpy.array(found)


def dac_weights(cells_path):
    """Differential bit weights and the d-DAC step from the capacitances in the netlist of the array."""
    capacitors = netlist.read_capacitors(pathlib.Path(cells_path).read_text(), subckt="ovecal_cdac_array")
    return weights.array_weights(capacitors)


@dataclasses.dataclass
class Setup:
    """What every whole-circuit bench starts from: its run folder, its corner and the netlist's weights."""
    run_folder: pathlib.Path
    corner: Corner
    bit_weights: numpy.ndarray
    step: float

    @property
    def total(self):
        """The weight between the first and last transitions, which 1023 codes span."""
        return self.bit_weights.sum() - 32 * self.bit_weights[0]

    def input_gain(self, volts_per_weight=None):
        """The share of the input that the top plates hold, at a measured volts per weight or the estimate."""
        volts = volts_per_weight if volts_per_weight is not None else REFERENCE_ESTIMATE * self.corner.vref
        return input_gain(self.bit_weights, volts, self.corner.vref)


def input_gain(bit_weights, volts_per_weight, vref):
    """The share of the input that the top plates hold once bits 6 and 8 leave it for their drivers.

    Each side's tracking capacitors move their top plate by half their differential weight per
    volt of bottom plate, which the measured volts per weight scales by the devices' load on the
    top plates, so the input reaches the plates scaled by one less that.
    """
    return 1.0 - volts_per_weight / vref * sum(bit_weights[bit] for bit in TRACK_BITS) / 2


def setup():
    corner = Corner.from_environment()
    bit_weights, step = dac_weights(setting("netlist"))
    return Setup(folder(), corner, bit_weights, step)


def inputs(plus, minus):
    """The differential input, each side from its own source through 100 ohm."""
    return f"""
vinp_source inp_source 0 {plus}
rinp inp_source vinp 100
vinn_source inn_source 0 {minus}
rinn inn_source vinn 100
"""


def dc_levels(fractions, total, vref, first, gain, frames=2):
    """Differential levels at fractions of half scale, each held for frames frames from half a frame before first.

    gain is the estimate of the share of the input that the top plates hold. Returns the
    levels in volts, the two sides' PWL sources and the time at which the last conversion has
    finished.
    """
    half_scale = 0.5 * total * vref * REFERENCE_ESTIMATE / gain
    levels = [fraction * half_scale for fraction in fractions]
    points = [(0.0, 0.0)]
    for n, level in enumerate(levels):
        start = first - FRAME / 2 + n * frames * FRAME
        points += [(start, points[-1][1]), (start + 1e-9, level / 2)]
    plus = " ".join(f"{t:.4e} {COMMON_MODE + v:.6f}" for t, v in points)
    minus = " ".join(f"{t:.4e} {COMMON_MODE - v:.6f}" for t, v in points)
    return levels, f"pwl({plus})", f"pwl({minus})", first + (frames * len(levels) + 1) * FRAME


def ideal_code(level, volts_per_weight, total, gain):
    """The code of an ideal converter with this run's full scale, for an input that reaches the plates scaled by gain."""
    return min(max(round(511.5 + 1023.0 * gain * level / (volts_per_weight * total)), 0), 1023)


def conversions(time, values, vdd, first_after=0.0):
    """Sampling instants, raw decisions and controller codes of every finished conversion.

    The sampling instant is the falling edge of the sampling control; the conversion's
    results appear at the next rising edge of done, ten clocks after its last decision.
    """
    half = vdd / 2
    sample_falls = edges(time, values["sample"], half, rising=False)
    done_rises = edges(time, values["done"], half, rising=True)
    found = []
    for instant in sample_falls:
        if instant < first_after:
            continue
        later = done_rises[(done_rises > instant + 12 * PERIOD) & (done_rises < instant + 12 * PERIOD + FRAME)]
        if len(later) == 0:
            continue
        when = later[0] + PERIOD / 2
        raw = [int(at(time, values[name], when) > half) for name in RAW]
        code = sum(int(at(time, values[name], when) > half) << n for n, name in enumerate(CODE))
        found.append({"instant": instant, "raw": raw, "code": code})
    return found


def residues(time, values, conversion, bit_weights):
    """Each decision's top-plate difference and the weight that its trial pattern takes from the sample."""
    raw = conversion["raw"]
    sampled = numpy.array([1.0 if i in SAMPLE_BITS else 0.5 if i in TRACK_BITS else 0.0 for i in range(12)])
    taken, measured = [], []
    # read each residue 0.5 ns before the comparator clock, which the controller's delays move
    delays = budget_delays()
    lead = delays["delay_clk_cmp"] - delays["delay_sample"] - 0.5e-9
    for k in range(12):
        bit = 11 - k
        pattern = numpy.array([raw[i] if i > bit else (1.0 if i == bit else 0.0) for i in range(12)])
        when = conversion["instant"] + (k + 1) * PERIOD + lead
        taken.append(float(numpy.dot(pattern - sampled, bit_weights)))
        measured.append(at(time, values["top_p"], when) - at(time, values["top_n"], when))
    return numpy.array(taken), numpy.array(measured)


def volts_per_weight(time, values, conversion, bit_weights, vref):
    """Fit the top-plate difference before each decision to the known bit pattern.

    Returns the volts per unit of differential weight, which includes the devices'
    capacitance on the top plates, and the sampled difference in volts.
    """
    taken, measured = residues(time, values, conversion, bit_weights)
    rows = numpy.column_stack([numpy.ones_like(taken), -taken])
    solution, *_ = numpy.linalg.lstsq(rows, measured, rcond=None)
    sampled_volts, scale = solution
    return scale, sampled_volts


def held_values(time, values, found, bit_weights):
    """One volts per weight fitted over every conversion's residues, and each conversion's sampled difference.

    Each conversion keeps its own sampled value and all share the scale, so the scale is the
    slope of the residues about each conversion's means.
    """
    if len(found) < 2:
        raise BenchError(f"{len(found)} conversions are too few for a shared volts per weight")
    pairs = [residues(time, values, conversion, bit_weights) for conversion in found]
    centred_taken = numpy.concatenate([taken - taken.mean() for taken, _ in pairs])
    centred_measured = numpy.concatenate([measured - measured.mean() for _, measured in pairs])
    scale = -float(numpy.dot(centred_taken, centred_measured) / numpy.dot(centred_taken, centred_taken))
    held = numpy.array([float(numpy.mean(measured + scale * taken)) for taken, measured in pairs])
    if not scale > 0 or not numpy.all(numpy.isfinite(held)):
        raise BenchError(f"the residues give volts per weight {scale} and held values {held}")
    return scale, held
