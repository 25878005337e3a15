#!/usr/bin/env python3
"""ramp_start: calibration and three DC codes after a supply ramp from discharged nodes."""

import sys

import wholechip
from wholechip import PERIOD, FRAME

FRACTIONS = (-0.7, 0.05, 0.7)
RISE = 1.0e-6
RELEASE = 2.0e-6
PROBES = ["top_p", "top_n", "sample", "done", "cal_busy", "cal_fault"] + wholechip.RAW + wholechip.CODE + wholechip.NOMINAL


def main():
    bench = wholechip.setup()
    run_folder, bit_weights, total = bench.run_folder, bench.bit_weights, bench.total
    vdd, vref = bench.corner.vdd, bench.corner.vref
    first = wholechip.FIRST_CONVERSION + RELEASE - wholechip.RESET_RELEASE
    print(f"supplies rise over {RISE * 1e6:.1f} us, reset is released at {RELEASE * 1e6:.1f} us, "
          f"first conversion near {first * 1e6:.2f} us", flush=True)

    # hold each level for two frames from half a frame before the first conversion
    levels, plus, minus, stop = wholechip.dc_levels(FRACTIONS, total, vref, first, bench.input_gain())

    # The controller's output bridges swing to the final supply during the ramp, because d_cosim
    # has no supply pin. The kit buffers behind them see only gate voltage, so nothing conducts.
    stimulus = (wholechip.supplies(vdd, vref, ramp=(RISE, RELEASE)) + wholechip.inputs(plus, minus)
                + wholechip.instance(latch_set=False))
    saves = " ".join(wholechip.probe(name) if name in wholechip.CORE_NETS else f"v({name})" for name in PROBES)

    # start every node at zero, with no operating point
    control = f"""
.control
set num_threads=1
save {saves}
tran 0.1n {stop:.4e} uic
wrdata ramp_start.txt {saves}
.endc
"""
    wholechip.run("ramp_start", wholechip.deck("* ovecal ramp_start", stimulus, control, run_folder), run_folder)
    print(f"simulated {stop * 1e6:.2f} us in {wholechip.spent['ramp_start']:.1f} CPU minutes", flush=True)

    # calibration must end with every bit measured
    time, values = wholechip.read_columns(run_folder / "ramp_start.txt", PROBES)
    busy_falls = wholechip.edges(time, values["cal_busy"], vdd / 2, rising=False)
    if len(busy_falls) == 0:
        raise wholechip.BenchError("cal_busy never fell")
    end = busy_falls[-1]
    nominal = [i for i, name in enumerate(wholechip.NOMINAL) if wholechip.at(time, values[name], end + PERIOD) > vdd / 2]
    fault = int(wholechip.at(time, values["cal_fault"], end + PERIOD) > vdd / 2)
    print(f"calibration ended at {end * 1e6:.3f} us, cal_fault {fault}, bits at nominal weight {nominal or 'none'}",
          flush=True)

    # judge the second conversion of each level
    found = wholechip.conversions(time, values, vdd, first_after=first - FRAME)
    if len(found) < 2 * len(levels):
        raise wholechip.BenchError(f"only {len(found)} conversions finished, {2 * len(levels)} expected")
    scale, _ = wholechip.volts_per_weight(time, values, found[0], bit_weights, vref)
    errors = []
    for n, level in enumerate(levels):
        conversion = found[2 * n + 1]
        ideal = wholechip.ideal_code(level, scale, total, bench.input_gain(scale))
        errors.append(conversion["code"] - ideal)
        print(f"input {level * 1e3:8.2f} mV: ideal {ideal:5d}, controller {conversion['code']:5d}", flush=True)

    print(f"cal_fault = {fault}")
    print(f"nominal_bits = {len(nominal)}")
    print(f"error_lsb = {max(abs(e) for e in errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except wholechip.BenchError as error:
        print(f"ramp_start failed: {error}", file=sys.stderr)
        sys.exit(1)
