#!/usr/bin/env python3
"""dc_codes: six DC inputs through the whole circuit, judged on the controller's calibrated codes."""

import sys

import numpy

import model
import wholechip
from ovecal import codes, records
from wholechip import FRAME

FRACTIONS = (-0.9, -0.54, -0.18, 0.18, 0.54, 0.9)
# One conversion a level: the input steps half a frame before the conversion samples it, as it
# moves between a sine's samples, and each level's only code is the one judged.
FRAMES = 1
FIRST_CONVERSION = wholechip.FIRST_CONVERSION
PROBES = ["top_p", "top_n", "sample", "done"] + wholechip.RAW + wholechip.CODE


def main():
    bench = wholechip.setup()
    run_folder, corner, bit_weights, total = bench.run_folder, bench.corner, bench.bit_weights, bench.total
    vdd, vref = corner.vdd, corner.vref
    print(f"netlist weights in W0: {numpy.round(bit_weights / bit_weights[0], 3).tolist()}", flush=True)

    # place each level for one frame, starting before the first conversion
    levels, plus, minus, stop = wholechip.dc_levels(FRACTIONS, total, vref, FIRST_CONVERSION, bench.input_gain(),
                                                    frames=FRAMES)
    stimulus = wholechip.supplies(vdd, vref) + wholechip.inputs(plus, minus) + wholechip.instance()
    saves = " ".join(wholechip.probe(name) if name in ("top_p", "top_n", "sample") else f"v({name})" for name in PROBES)
    control = f"""
.control
set num_threads=1
save {saves}
tran 0.1n {stop:.4e}
wrdata dc_codes.txt {saves}
.endc
"""
    # run the model first, so that a failure there costs no transistor run
    modelled = model.nominal_codes(run_folder, corner, levels, repeats=FRAMES, sampling_gain=True)

    wholechip.run("dc_codes", wholechip.deck("* ovecal dc_codes", stimulus, control, run_folder), run_folder)
    print(f"simulated {stop * 1e6:.2f} us in {wholechip.spent['dc_codes']:.1f} CPU minutes", flush=True)

    names = ["top_p", "top_n", "sample", "done"] + wholechip.RAW + wholechip.CODE
    time, values = wholechip.read_columns(run_folder / "dc_codes.txt", names)
    found = wholechip.conversions(time, values, vdd, first_after=FIRST_CONVERSION - FRAME)
    if len(found) < FRAMES * len(levels):
        raise wholechip.BenchError(f"only {len(found)} conversions finished, {FRAMES * len(levels)} expected")
    scale, _ = wholechip.volts_per_weight(time, values, found[0], bit_weights, vref)
    gain = bench.input_gain(scale)
    print(f"volts per weight {scale:.6g} on the top plates, which hold {gain:.5f} of the input", flush=True)

    # take the last conversion of each level; the netlist-weighted code is a diagnostic
    errors, netlist_errors = [], []
    for n, level in enumerate(levels):
        conversion = found[FRAMES * n + FRAMES - 1]
        ideal = wholechip.ideal_code(level, scale, total, gain)
        raw = numpy.array(conversion["raw"], dtype=float)
        weighted = float(numpy.dot(raw, bit_weights)) - codes.reference(bit_weights) + bit_weights[0] / 2
        code = min(max(round(511.5 + 1023.0 * weighted / total), 0), 1023)
        netlist_errors.append(code - ideal)
        errors.append(conversion["code"] - ideal)
        print(f"input {level * 1e3:8.2f} mV: ideal {ideal:5d}, netlist weights {code:5d}, "
              f"controller {conversion['code']:5d}", flush=True)

    # compare the model with the controller on transistors
    transistor = [found[FRAMES * n + FRAMES - 1]["code"] for n in range(len(levels))]
    for level, ours, theirs in zip(levels, modelled, transistor):
        print(f"input {level * 1e3:8.2f} mV: model {ours:5d}, controller on transistors {theirs:5d}", flush=True)

    print(f"volts_per_weight = {scale:.6g}")
    print(f"input_gain = {gain:.5f}")
    print(f"netlist_error_lsb = {max(abs(e) for e in netlist_errors):.3f}")
    print(f"error_lsb = {max(abs(e) for e in errors):.3f}")
    print(f"model_lsb = {max(abs(ours - theirs) for ours, theirs in zip(modelled, transistor)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wholechip.BenchError, records.RecordError, ValueError, OSError) as error:
        print(f"dc_codes failed: {error}", file=sys.stderr)
        sys.exit(1)
