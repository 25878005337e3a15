#!/usr/bin/env python3
"""cal: calibration on the whole circuit, its MCTs against the netlist, and supply rejection."""

import math
import re
import sys
import time as clock

import wholechip
from wholechip import COMMON_MODE, PERIOD, FRAME
from ovecal import netlist, weights

UNITS = (1, 2, 3, 6, 11, 20)
STEPS_PER_W0 = 15.5
CHECKED_BITS = (4, 5, 10, 11)
RIPPLE_PEAK = 0.03
RIPPLE_FREQUENCY = 13e6
PHASES = 5
LOW_SUPPLY = 1.7
HIGH_SUPPLY = 1.9
FIRST_CONVERSION = wholechip.FIRST_CONVERSION
BITS = [f"b{i}_d" for i in range(12)]
CODES = [f"dd{i}_d" for i in range(5)]
PROBES = ["top_p", "top_n", "sample", "cmp_b"] + BITS + CODES
OUTPUTS = ["done", "cal_busy", "cal_fault"] + wholechip.RAW + wholechip.CODE + wholechip.NOMINAL


class Search:
    """A bisection of the differential input for the mid-scale transition, one probe per conversion."""

    def __init__(self, name, centre, span, steps):
        self.name, self.centre, self.span, self.steps = name, centre, span, steps
        # steps is the number of probes that the schedule gives the search


def tone(amplitude, stop):
    """A near-full-scale tone through calibration, peaking at the offset step and negative during the MCTs."""
    points = []
    for n in range(int(stop / 10e-9) + 1):
        when = n * 10e-9
        value = amplitude * math.cos(2 * math.pi * 0.4e6 * (when - 0.5e-6)) if when < stop - 50e-9 else 0.0
        points.append(f"{when:.4e} {value:.6f}")
    points.append(f"{stop + 1e-9:.4e} 0")
    return " ".join(points)


def control_script(plan, stop, vdd, saves, devices):
    """Stops once a frame: read the last code, update its search, set the next input."""
    half = vdd / 2
    # ngspice reads ">" in a control line as a redirection, so comparisons use gt
    code = " + ".join(f"{1 << n}*(v(code{n})[length(v(code{n}))-1] gt {half})" for n in range(10))
    lines = [".control", "set num_threads=1", f"save {saves}"]
    searches = {entry["search"].name: entry["search"] for entry in plan if entry["search"]}
    for search in searches.values():
        if search.centre is not None:
            lines += [f"let lo_{search.name} = {search.centre - search.span}",
                      f"let hi_{search.name} = {search.centre + search.span}",
                      f"let probe_{search.name} = {search.centre}"]
    started = {name for name, search in searches.items() if search.centre is not None}
    lines += ["let probe = 0", f"stop when time = {plan[0]['stop']:.6e}", f"tran 0.25n {stop:.6e}"]
    for previous, entry in zip([None] + plan[:-1], plan):
        if previous is not None:
            lines += [f"stop when time = {entry['stop']:.6e}", "resume"]
        lines.append(f"let code = {code}")
        done = entry["result_of"]
        if done and done["search"]:
            name = done["search"].name
            lines += [f"if code gt 511.5", f"  let hi_{name} = probe_{name}", "else", f"  let lo_{name} = probe_{name}", "end",
                      f"let probe_{name} = (lo_{name} + hi_{name}) / 2"]
        for action in entry["actions"]:
            lines.append(action)
        upcoming = entry["input_for"]
        if upcoming and upcoming["search"]:
            name = upcoming["search"].name
            if name not in started:
                # later searches start from the nominal transition
                span = upcoming["search"].span
                lines += [f"let lo_{name} = (lo_nominal + hi_nominal) / 2 - {span}",
                          f"let hi_{name} = (lo_nominal + hi_nominal) / 2 + {span}",
                          f"let probe_{name} = (lo_nominal + hi_nominal) / 2"]
                started.add(name)
            lines += [f"let probe = probe_{name}"]
        lines += ["let plus = probe / 2", "let minus = -probe / 2",
                  "alter vinp_dc dc = $&plus", "alter vinn_dc dc = $&minus"]
    lines += ["resume"]
    for name in sorted({entry["search"].name for entry in plan if entry["search"]}):
        lines.append(f'echo "search {name} $&lo_{name} $&hi_{name}"')
    # list each array capacitor on its own, because show cuts long names in a group
    for index, device in enumerate(devices):
        lines += [f'echo "drawn {index}"', f"show {device} : capacitance"]
    lines += ["linearize", f"wrdata cal.txt {saves}", ".endc"]
    return "\n".join(lines)


def schedule(vdd, lsb_volts):
    """Conversions after calibration, each with the search it serves and the actions before it.

    Actions run at the stop before a conversion, which falls inside the previous
    conversion, so every action follows a conversion that serves no search.
    """
    conversions = []
    searches = {"nominal": Search("nominal", 0.0, 2 * lsb_volts, 5)}

    def add(search=None, actions=()):
        conversions.append({"search": search, "actions": list(actions)})

    # nominal supply, no ripple: one probe every other conversion
    for step in range(5):
        add(searches["nominal"])
        add()

    # ripple: five interleaved searches, one for each phase that 13 MHz takes at 5 MS/s
    add(actions=["alter vripple dc = 1"])
    add()
    for phase in range(PHASES):
        searches[f"ripple{phase}"] = Search(f"ripple{phase}", None, lsb_volts, 4)
    for step in range(4):
        for phase in range(PHASES):
            add(searches[f"ripple{phase}"])
    add()
    add(actions=["alter vripple dc = 0"])

    # supply steps; the corner's own supply was searched above
    for label, level in (("low", LOW_SUPPLY), ("high", HIGH_SUPPLY)):
        if abs(level - vdd) < 1e-6:
            continue
        add(actions=[f"alter vavdd dc = {level}", f"alter vdvdd dc = {level}"])
        add()
        searches[label] = Search(label, None, lsb_volts, 4)
        for step in range(4):
            add(searches[label])
            add()

    # two more stops read the last results
    add()
    add()
    return conversions, searches


def main():
    bench = wholechip.setup()
    run_folder, total = bench.run_folder, bench.total
    vdd, vref = bench.corner.vdd, bench.corner.vref
    cells_path = wholechip.setting("netlist")
    lsb_volts = total * 0.975 * vref / 1023

    conversions, searches = schedule(vdd, lsb_volts)
    stop = FIRST_CONVERSION + (len(conversions) + 2) * FRAME
    plan = []
    for n, conversion in enumerate(conversions):
        actions = list(conversion["actions"])
        plan.append({
            "stop": FIRST_CONVERSION + (n - 1) * FRAME + 0.6 * FRAME,
            "result_of": conversions[n - 2] if n >= 2 else None,
            "input_for": conversion,
            "search": conversion["search"],
            "actions": actions,
        })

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
    control = control_script(plan, stop, vdd, saves, [entry[4] for entry in capacitors])

    began = clock.time()
    output = wholechip.run("cal", wholechip.deck("* ovecal cal", stimulus, control, run_folder), run_folder)
    minutes = (clock.time() - began) / 60
    print(f"simulated {stop * 1e6:.2f} us in {minutes:.1f} CPU minutes", flush=True)

    time, values = wholechip.read_columns(run_folder / "cal.txt", PROBES + OUTPUTS)
    drawn = drawn_weights(output, capacitors)
    report_mct(time, values, vdd, drawn)
    report_supply(output, time, values, vdd, vref, drawn, conversions)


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


def report_supply(output, time, values, vdd, vref, drawn, conversions):
    found = dict(re.findall(r"(?m)^search (\w+) (\S+ \S+)$", output))
    results = {}
    for name, pair in found.items():
        low, high = map(float, pair.split())
        results[name] = (low + high) / 2
    conversions_done = wholechip.conversions(time, values, vdd, first_after=FIRST_CONVERSION - FRAME / 2)
    if not conversions_done:
        raise wholechip.BenchError("no conversion finished after calibration")
    scale, _ = wholechip.volts_per_weight(time, values, conversions_done[0], drawn["bits"], vref)
    lsb = scale * (drawn["bits"].sum() - 32 * drawn["bits"][0]) / 1023
    for name, level in sorted(results.items()):
        print(f"transition {name}: {level / lsb:+.3f} LSB", flush=True)
    if "nominal" not in results or not all(f"ripple{p}" in results for p in range(PHASES)):
        raise wholechip.BenchError(f"the searches did not all report: {sorted(results)}")
    low = results.get("low", results["nominal"]) if abs(vdd - LOW_SUPPLY) > 1e-6 else results["nominal"]
    high = results.get("high", results["nominal"]) if abs(vdd - HIGH_SUPPLY) > 1e-6 else results["nominal"]
    ripple = max(abs(results[f"ripple{p}"] - results["nominal"]) for p in range(PHASES))
    print(f"step_lsb = {abs(high - low) / lsb:.4f}")
    print(f"ripple_lsb = {ripple / lsb:.4f}")


if __name__ == "__main__":
    try:
        main()
    except wholechip.BenchError as error:
        print(f"cal failed: {error}", file=sys.stderr)
        sys.exit(1)
