#!/usr/bin/env python3
"""cal: calibration on the whole circuit, its MCTs against the netlist, and supply rejection."""

import math
import re
import resource
import sys
import time as clock

import wholechip
from wholechip import COMMON_MODE, PERIOD, FRAME
from ovecal import netlist, weights

UNITS = (1, 2, 3, 6, 11, 20)
STEPS_PER_W0 = 253 / 16
CHECKED_BITS = (4, 5, 10, 11)
RIPPLE_PEAK = 0.03
RIPPLE_FREQUENCY = 13e6
PHASES = 5
LOW_SUPPLY = 1.7
HIGH_SUPPLY = 1.9
# search grid, and each range in cells: the nominal's each side of zero, the others each side of the nominal's cell
CELLS_PER_LSB = 8
NOMINAL_CELLS = 17
RIPPLE_CELLS = 15
SUPPLY_CELLS = 10
GOLDEN_SECTION = 0.381966
FIRST_CONVERSION = wholechip.FIRST_CONVERSION
BITS = [f"b{i}_d" for i in range(12)]
CODES = [f"dd{i}_d" for i in range(5)]
PROBES = ["top_p", "top_n", "sample", "cmp_b"] + BITS + CODES
OUTPUTS = ["done", "cal_busy", "cal_fault"] + wholechip.RAW + wholechip.CODE + wholechip.NOMINAL


class Search:
    """A search for the mid-scale transition over a range of grid cells.

    The nominal range is counted from zero and every other range from the lower edge of the
    nominal's final cell, so all searches end on one grid.
    """

    def __init__(self, name, first, last, shifted=True):
        self.name, self.first, self.last, self.shifted = name, first, last, shifted

    @property
    def cells(self):
        return self.last - self.first


def delayed_reach(probes):
    """Cells that back-to-back probes resolve when each result arrives two conversions later."""
    smaller, larger = 1, 2
    for _ in range(probes - 1):
        smaller, larger = larger, smaller + larger
    return larger


def probes_needed(cells, back_to_back):
    count = 1
    while (delayed_reach(count) if back_to_back else 2 ** count) < cells:
        count += 1
    return count


def schedule(vdd):
    """Conversions after calibration, each with the search it serves and the alters that run during it."""
    conversions = []
    searches = {}

    def convert(name=None, actions=()):
        conversions.append({"search": name, "actions": list(actions)})

    def change(actions):
        # run the alters during a conversion that serves no search; the next one probes
        convert(actions=actions)

    # nominal supply, one probe in every conversion
    searches["nominal"] = Search("nominal", -NOMINAL_CELLS, NOMINAL_CELLS, shifted=False)
    for _ in range(probes_needed(searches["nominal"].cells, back_to_back=True)):
        convert("nominal")

    # ripple, one search for each phase that 13 MHz takes at 5 MS/s
    change(["alter vripple dc = 1"])
    for phase in range(PHASES):
        searches[f"ripple{phase}"] = Search(f"ripple{phase}", -RIPPLE_CELLS, RIPPLE_CELLS + 1)
    for _ in range(probes_needed(2 * RIPPLE_CELLS + 1, back_to_back=False)):
        for phase in range(PHASES):
            convert(f"ripple{phase}")

    # supply steps; the corner's own supply was searched above
    ripple_off = ["alter vripple dc = 0"]
    for label, level in (("low", LOW_SUPPLY), ("high", HIGH_SUPPLY)):
        if abs(level - vdd) < 1e-6:
            continue
        change(ripple_off + [f"alter vavdd dc = {level}", f"alter vdvdd dc = {level}"])
        ripple_off = []
        searches[label] = Search(label, -SUPPLY_CELLS, SUPPLY_CELLS + 1)
        for _ in range(probes_needed(searches[label].cells, back_to_back=True)):
            convert(label)
    return conversions, searches


def stop_times(conversions):
    """Stops 0.6 of a frame into each conversion, from the one before the first to the one after the last.

    The stop in conversion n - 1 sets the input of conversion n and reads the code of
    conversion n - 2, the latest that the controller has put out by then. The last stop
    ends the transient.
    """
    return [FIRST_CONVERSION + (n - 0.4) * FRAME for n in range(len(conversions) + 2)]


def tone(amplitude, stop):
    """A near-full-scale tone through calibration, peaking at the offset step and negative during the MCTs."""
    points = []
    for n in range(int(stop / 10e-9) + 1):
        when = n * 10e-9
        value = amplitude * math.cos(2 * math.pi * 0.4e6 * (when - 0.5e-6)) if when < stop - 50e-9 else 0.0
        points.append(f"{when:.4e} {value:.6f}")
    points.append(f"{stop + 1e-9:.4e} 0")
    return " ".join(points)


def update_lines(conversions, n):
    """Narrow the search of conversion n - 2 with its code, unless its probe has left the range."""
    if n < 2 or not conversions[n - 2]["search"]:
        return []
    name, probe = conversions[n - 2]["search"], f"probe{n - 2}"
    return [f'echo "conversion {n - 2} {name} $&{probe} $&code"',
            f"if {probe} gt lo_{name}",
            f"  if {probe} lt hi_{name}",
            "    if code gt 511.5",
            f"      let hi_{name} = {probe}",
            "    else",
            f"      let lo_{name} = {probe}",
            "    end",
            "  end",
            "end"]


def probe_lines(conversions, searches, n):
    """Place the probe of conversion n in cells."""
    name = conversions[n]["search"]
    search = searches[name]
    lines = []
    if search.shifted and all(conversion["search"] != name for conversion in conversions[:n]):
        lines += [f"let lo_{name} = lo_nominal + {search.first}", f"let hi_{name} = lo_nominal + {search.last}",
                  f"let first_{name} = lo_{name}", f"let last_{name} = hi_{name}"]
    pending = n > 0 and conversions[n - 1]["search"] == name
    if pending or (n + 1 < len(conversions) and conversions[n + 1]["search"] == name):
        # Probes come back to back and each result arrives two conversions later, so split the
        # larger side of the unread probe at the golden section (Fibonacci search). A range of
        # a Fibonacci number of cells then closes on one cell.
        lines += [f"let lower = lo_{name}", f"let upper = hi_{name}"]
        if pending:
            previous = f"probe{n - 1}"
            lines += [f"if {previous} gt lo_{name}",
                      f"  if {previous} lt hi_{name}",
                      f"    if ({previous} - lo_{name}) ge (hi_{name} - {previous})",
                      f"      let upper = {previous}",
                      "    else",
                      f"      let lower = {previous}",
                      "    end",
                      "  end",
                      "end"]
        lines.append(f"let probe{n} = lower + floor({GOLDEN_SECTION} * (upper - lower) + 0.5)")
    else:
        lines.append(f"let probe{n} = lo_{name} + floor((hi_{name} - lo_{name}) / 2)")
    return lines


def control_script(conversions, searches, stops, cell_volts, vdd, saves, devices):
    """Stops once a frame: read the latest code, update its search, run the alters, set the next input."""
    half = vdd / 2
    # ngspice reads ">" in a control line as a redirection, so comparisons use gt
    code = " + ".join(f"{1 << n}*(v(code{n})[length(v(code{n}))-1] gt {half})" for n in range(10))
    nominal = searches["nominal"]
    lines = [".control", "set num_threads=1", f"save {saves}",
             f"let lo_nominal = {nominal.first}", f"let hi_nominal = {nominal.last}",
             f"let first_nominal = {nominal.first}", f"let last_nominal = {nominal.last}",
             f"stop when time = {stops[0]:.6e}", f"tran 0.25n {stops[-1]:.6e}"]
    for n in range(len(stops)):
        if 0 < n < len(stops) - 1:
            lines += [f"stop when time = {stops[n]:.6e}", "resume"]
        elif n == len(stops) - 1:
            lines.append("resume")
        lines.append(f"let code = {code}")
        lines += update_lines(conversions, n)
        if 0 < n <= len(conversions):
            lines += conversions[n - 1]["actions"]
        if n < len(conversions) and conversions[n]["search"]:
            lines += probe_lines(conversions, searches, n)
            lines += [f"let plus = probe{n} * {cell_volts / 2:.6e}", "let minus = -plus",
                      "alter vinp_dc dc = $&plus", "alter vinn_dc dc = $&minus"]
    for name in searches:
        lines.append(f'echo "search {name} $&lo_{name} $&hi_{name} $&first_{name} $&last_{name}"')
    # list each array capacitor on its own, because show cuts long names in a group
    for index, device in enumerate(devices):
        lines += [f'echo "drawn {index}"', f"show {device} : capacitance"]
    lines += ["linearize", f"wrdata cal.txt {saves}", ".endc"]
    return "\n".join(lines)


def main():
    bench = wholechip.setup()
    run_folder, total = bench.run_folder, bench.total
    vdd, vref = bench.corner.vdd, bench.corner.vref
    cells_path = wholechip.setting("netlist")
    lsb_volts = total * wholechip.REFERENCE_ESTIMATE * vref / 1023 / bench.input_gain()
    cell_volts = lsb_volts / CELLS_PER_LSB

    conversions, searches = schedule(vdd)
    stops = stop_times(conversions)
    stop = stops[-1]
    probes = {name: sum(conversion["search"] == name for conversion in conversions) for name in searches}
    print(f"schedule: {len(conversions)} conversions after calibration, probes "
          + ", ".join(f"{name} {count}" for name, count in probes.items())
          + f", grid {cell_volts * 1e6:.2f} uV (1/{CELLS_PER_LSB} LSB)", flush=True)

    stimulus = wholechip.supplies(vdd, vref, ripple=(RIPPLE_PEAK, RIPPLE_FREQUENCY)) + f"""
vtone tone 0 pwl({tone(0.45 * lsb_volts * 1023, FIRST_CONVERSION - FRAME)})
binp inp_mid 0 v = {COMMON_MODE} + v(tone) / 2
vinp_dc inp_source inp_mid dc 0
rinp inp_source vinp 100
binn inn_mid 0 v = {COMMON_MODE} - v(tone) / 2
vinn_dc inn_source inn_mid dc 0
rinn inn_source vinn 100
""" + wholechip.instance()
    saves = " ".join(wholechip.probe(name) for name in PROBES) + " " + " ".join(f"v({name})" for name in OUTPUTS)
    capacitors = array_capacitors(cells_path)
    control = control_script(conversions, searches, stops, cell_volts, vdd, saves, [entry[4] for entry in capacitors])

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = clock.time()
    output = wholechip.run("cal", wholechip.deck("* ovecal cal", stimulus, control, run_folder), run_folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"simulated {stop * 1e6:.2f} us in {cpu:.1f} CPU minutes ({(clock.time() - began) / 60:.1f} minutes wall)",
          flush=True)

    time, values = wholechip.read_columns(run_folder / "cal.txt", PROBES + OUTPUTS)
    drawn = drawn_weights(output, capacitors)
    report_mct(time, values, vdd, drawn)
    report_supply(output, time, values, vdd, vref, drawn, searches, cell_volts)


ARRAY_PATH = "xdut.xcore.xdac.xarray"


def array_capacitors(cells_path):
    """The array's capacitors, each with the name under which the simulator holds it."""
    capacitors = netlist.read_capacitors(open(cells_path).read(), subckt="ovecal_cdac_array")
    listed = []
    for name, first, second, farads in capacitors:
        if first == second:
            continue
        # a kit MIM is a subcircuit whose capacitor is c1; a parasitic is a plain capacitor
        device = f"c.{ARRAY_PATH}.{name.lower()}.c1" if name.lower().startswith("x") else f"c.{ARRAY_PATH}.{name.lower()}"
        listed.append((name, first, second, farads, device))
    return listed


def drawn_weights(output, capacitors):
    """Differential weights from the capacitances that the simulator drew for the array."""
    values = {}
    for index, block in re.findall(r"(?ms)^drawn (\d+)\s*$(.*?)(?=^drawn \d+\s*$|\Z)", output):
        sizes = re.search(r"(?m)^\s*capacitance\s+(\S+)", block)
        if sizes:
            values[int(index)] = float(sizes.group(1))
    if len(values) != len(capacitors):
        raise wholechip.BenchError(f"the simulator listed {len(values)} of the array's {len(capacitors)} capacitors")
    drawn = [(name, first, second, values[index]) for index, (name, first, second, _, _) in enumerate(capacitors)]
    bit_weights, step = weights.array_weights(drawn)
    return {"bits": bit_weights, "step": step}


def frame_lines(time, values, vdd, when, mirror):
    half = vdd / 2
    bits = [int(wholechip.at(time, values[name], when) > half) ^ mirror for name in BITS]
    code = sum(int(wholechip.at(time, values[name], when) > half) << n for n, name in enumerate(CODES))
    return bits, (31 - code) if mirror else code


def read_step(time, values, vdd, instant, slots):
    """Pattern, mirror, lower-bit code z and search result of one calibration frame."""
    half = vdd / 2
    sampled = [int(wholechip.at(time, values[name], instant - 0.5 * PERIOD) > half) for name in BITS]
    mirror = int(sum(sampled) > 6)
    pattern = [bit ^ mirror for bit in sampled]
    sample_code = sum(int(wholechip.at(time, values[name], instant - 0.5 * PERIOD) > half) << n for n, name in enumerate(CODES))
    sample_code = (31 - sample_code) if mirror else sample_code
    first_search = instant + (3 + slots) * PERIOD - 0.15 * PERIOD
    z, _ = frame_lines(time, values, vdd, first_search, mirror)
    last = instant + (3 + slots + 4) * PERIOD
    _, trial = frame_lines(time, values, vdd, last - 0.15 * PERIOD, mirror)
    decision = int(wholechip.at(time, values["cmp_b"], last + 0.45 * PERIOD) > half) ^ mirror
    beta = trial - (0 if decision else 1)
    return {"pattern": pattern, "mirror": mirror, "sample_code": sample_code, "z": z, "beta": beta}


def report_mct(time, values, vdd, drawn):
    instants = wholechip.edges(time, values["sample"], vdd / 2, rising=False)
    if len(instants) < 16:
        raise wholechip.BenchError(f"only {len(instants)} sampling phases in the run")
    offset_step = read_step(time, values, vdd, instants[2], 6)
    if offset_step["pattern"] != [1 if i == 5 else 0 for i in range(12)] or offset_step["mirror"]:
        raise wholechip.BenchError(f"the third frame is not the offset step: pattern {offset_step['pattern']}")
    nominal = [UNITS[i % 6] * STEPS_PER_W0 for i in range(6)]
    offset = nominal[5] - sum(offset_step["z"][j] * nominal[j] for j in range(6)) + (15.5 - offset_step["beta"])
    print(f"offset step: z {offset_step['z'][:6]}, search {offset_step['beta']}, offset {offset:.2f} steps", flush=True)

    bit_weights = drawn["bits"] / drawn["step"]
    w0_steps = bit_weights[0]
    worst = 0.0
    worst_any = 0.0
    for bit in range(12):
        step = read_step(time, values, vdd, instants[4 + bit], bit)
        expected = [1 if i == bit else 0 for i in range(12)]
        if step["pattern"] != expected:
            raise wholechip.BenchError(f"frame {4 + bit} is not MCT({bit}): pattern {step['pattern']}")
        sign = -1 if step["mirror"] else 1
        measured = step["beta"] + 0.5 - step["sample_code"] + sign * offset
        reference = bit_weights[bit] - sum(step["z"][j] * bit_weights[j] for j in range(bit))
        error = (measured - reference) / w0_steps
        print(f"MCT({bit}): mirror {step['mirror']}, z {''.join(map(str, reversed(step['z'][:bit])))}, "
              f"search {step['beta']}, measured {measured:.2f}, netlist {reference:.2f} steps, error {error:+.3f} W0",
              flush=True)
        worst_any = max(worst_any, abs(error))
        if bit in CHECKED_BITS:
            worst = max(worst, abs(error))
    print(f"mct_error_all_w0 = {worst_any:.4f}")
    print(f"mct_error_w0 = {worst:.4f}")
    report_nominal(time, values, vdd)


def report_nominal(time, values, vdd):
    """Bits that the controller left at their nominal weights, read from its cal_nominal lines."""
    ends = wholechip.edges(time, values["cal_busy"], vdd / 2, rising=False)
    if len(ends) != 1:
        raise wholechip.BenchError(f"cal_busy fell {len(ends)} times in the run")
    when = ends[0] + 2 * PERIOD
    flags = [int(wholechip.at(time, values[name], when) > vdd / 2) for name in wholechip.NOMINAL]
    fault = int(wholechip.at(time, values["cal_fault"], when) > vdd / 2)
    print(f"bits at nominal weight: {[bit for bit in range(12) if flags[bit]]}, cal_fault {fault}", flush=True)
    print(f"nominal_bits = {sum(flags)}")


def read_searches(output, searches):
    """Final cell and range of every search, in cells, from the control script's listing."""
    found = {}
    for name, *numbers in re.findall(r"(?m)^search (\w+) (\S+) (\S+) (\S+) (\S+)$", output):
        found[name] = tuple(round(float(number)) for number in numbers)
    missing = [name for name in searches if name not in found]
    if missing:
        raise wholechip.BenchError(f"the searches {missing} did not report")
    return found


def check_searches(found):
    """Fail on a search that did not close on one cell or that closed at an end of its range."""
    for name, (low, high, first, last) in found.items():
        if high - low != 1:
            raise wholechip.BenchError(f"search {name} ended on cells {low} to {high}, not on one cell")
        if low == first or high == last:
            raise wholechip.BenchError(f"search {name} ended at an end of its range ({first} to {last} cells), "
                                       f"so its transition may lie outside it")


def report_supply(output, time, values, vdd, vref, drawn, searches, cell_volts):
    found = read_searches(output, searches)
    for name, (low, high, first, last) in found.items():
        print(f"search {name}: cell {low} to {high} of {first} to {last}, "
              f"{low * cell_volts * 1e3:+.4f} to {high * cell_volts * 1e3:+.4f} mV", flush=True)
    check_searches(found)
    results = {name: (low + high) / 2 * cell_volts for name, (low, high, _, _) in found.items()}

    conversions_done = wholechip.conversions(time, values, vdd, first_after=FIRST_CONVERSION - FRAME / 2)
    if not conversions_done:
        raise wholechip.BenchError("no conversion finished after calibration")
    scale, _ = wholechip.volts_per_weight(time, values, conversions_done[0], drawn["bits"], vref)
    gain = wholechip.input_gain(drawn["bits"], scale, vref)
    lsb = scale * (drawn["bits"].sum() - 32 * drawn["bits"][0]) / 1023 / gain
    print(f"volts per weight {scale:.6g} on the top plates, which hold {gain:.5f} of the input", flush=True)
    for name, level in results.items():
        print(f"transition {name}: {level / lsb:+.4f} LSB", flush=True)
    low = results.get("low", results["nominal"])
    high = results.get("high", results["nominal"])
    ripple = max(abs(results[f"ripple{phase}"] - results["nominal"]) for phase in range(PHASES))
    print(f"step_lsb = {abs(high - low) / lsb:.4f}")
    print(f"ripple_lsb = {ripple / lsb:.4f}")


if __name__ == "__main__":
    try:
        main()
    except wholechip.BenchError as error:
        print(f"cal failed: {error}", file=sys.stderr)
        sys.exit(1)
