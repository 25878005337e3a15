#!/usr/bin/env python3
"""sine: 32 coherent conversions of a near-Nyquist sine through the whole circuit, on the controller's codes."""

import math
import sys

import numpy

import model
import sine_errors
import wholechip
from wholechip import COMMON_MODE, FRAME
from ovecal import records, spectrum

SAMPLES = 32
CYCLES = 15
LEVEL_DBFS = -0.5
FIRST_CONVERSION = wholechip.FIRST_CONVERSION
PROBES = ["top_p", "top_n", "sample", "done"] + wholechip.RAW + wholechip.CODE


def main():
    bench = wholechip.setup()
    run_folder, bit_weights, total = bench.run_folder, bench.bit_weights, bench.total
    vdd, vref = bench.corner.vdd, bench.corner.vref

    # amplitude from the netlist full scale; the fitted volts per weight below refers it exactly
    estimate = 0.975 * vref
    amplitude = 10 ** (LEVEL_DBFS / 20) * total * estimate / 2
    frequency = CYCLES / SAMPLES / FRAME
    stop = FIRST_CONVERSION + (SAMPLES + 2) * FRAME
    stimulus = wholechip.supplies(vdd, vref) + wholechip.inputs(
        f"sin({COMMON_MODE} {amplitude / 2:.6f} {frequency:.6e})",
        f"sin({COMMON_MODE} {-amplitude / 2:.6f} {frequency:.6e})") + wholechip.instance()
    saves = " ".join(wholechip.probe(name) if name in ("top_p", "top_n", "sample") else f"v({name})" for name in PROBES)
    control = f"""
.control
set num_threads=1
save {saves} i(vavdd) i(vvref)
tran 0.1n {stop:.4e}
wrdata sine.txt {saves}
wrdata sine_supply.txt i(vavdd) i(vvref)
.endc
"""
    wholechip.run("sine", wholechip.deck("* ovecal sine", stimulus, control, run_folder), run_folder)
    minutes = wholechip.spent["sine"]
    print(f"simulated {stop * 1e6:.2f} us in {minutes:.1f} CPU minutes ({stop * 1e6 / minutes:.2f} us per CPU minute)",
          flush=True)

    names = ["top_p", "top_n", "sample", "done"] + wholechip.RAW + wholechip.CODE
    time, values = wholechip.read_columns(run_folder / "sine.txt", names)
    found = wholechip.conversions(time, values, vdd, first_after=FIRST_CONVERSION - FRAME / 2)
    if len(found) < SAMPLES:
        raise wholechip.BenchError(f"only {len(found)} conversions finished, {SAMPLES} expected")
    found = found[:SAMPLES]
    scale, _ = wholechip.volts_per_weight(time, values, found[0], bit_weights, vref)
    level = 20 * math.log10(amplitude / (total * scale / 2))
    print(f"volts per weight {scale:.6g} (estimate {estimate:.6g}), tone at {level:.2f} dBFS", flush=True)

    # codes from the netlist's weights, a diagnostic beside the controller's own
    sampled = sum(bit_weights[i] for i in wholechip.SAMPLE_BITS)
    codes = []
    for conversion in found:
        weighted = float(numpy.dot(numpy.array(conversion["raw"], dtype=float), bit_weights)) - sampled + bit_weights[0] / 2
        codes.append(min(max(round(511.5 + 1023.0 * weighted / total), 0), 1023))
    netlist_sndr = spectrum.sndr_db(numpy.array(codes, dtype=float), signal_bin=CYCLES)
    sndr = spectrum.sndr_db(numpy.array([c["code"] for c in found], dtype=float), signal_bin=CYCLES)

    # analog power over the conversions: avdd and vref, controller and its buffers excluded
    supply_time, supply = wholechip.read_columns(run_folder / "sine_supply.txt", ["avdd", "vref"])
    window = (supply_time >= found[0]["instant"]) & (supply_time <= found[0]["instant"] + SAMPLES * FRAME)
    span = supply_time[window]
    energy = (vdd * numpy.trapezoid(-supply["avdd"][window], span) + vref * numpy.trapezoid(-supply["vref"][window], span))
    power = energy / (span[-1] - span[0])

    # codes against the ideal codes of the source where the top plates held it
    def source(instant):
        return amplitude * math.sin(2 * math.pi * frequency * instant)

    held = [wholechip.volts_per_weight(time, values, conversion, bit_weights, vref)[1] for conversion in found]
    delay = sine_errors.aperture_delay(found, held, source)
    at_edge = sine_errors.code_errors(found, source, scale, total)
    errors = sine_errors.code_errors(found, source, scale, total, delay)
    print(f"top plates hold the source {-delay * 1e12:.0f} ps before the sampling control falls", flush=True)
    print(at_edge.line("source at the sampling control's edge (diagnostic)"), flush=True)
    print(errors.line(f"source {-delay * 1e12:.0f} ps earlier"), flush=True)

    # the model's noiseless nominal instance on the same instants, with the front end's gain from its own deck
    levels = [source(conversion["instant"] + delay) for conversion in found]
    modelled = numpy.array(model.nominal_codes(run_folder, bench.corner, levels, sampling_gain=True), dtype=float)
    ours = numpy.array([c["code"] for c in found], dtype=float)
    model_rms = float(numpy.sqrt(numpy.mean((modelled - ours) ** 2)))
    print(f"model codes: {modelled.astype(int).tolist()}", flush=True)
    print(f"model against the controller on transistors: {model_rms:.3f} LSB rms, "
          f"{int(numpy.abs(modelled - ours).max())} LSB largest", flush=True)

    print(f"controller codes: {[c['code'] for c in found]}")
    print(f"netlist-weighted codes: {codes}")
    print(f"netlist_sndr_db = {netlist_sndr:.2f}")
    print(f"sim_rate_us_per_minute = {stop * 1e6 / minutes:.3f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"aperture_delay_ps = {-delay * 1e12:.1f}")
    print(f"code_error_rms_lsb = {errors.rms:.3f}")
    print(f"code_error_max_lsb = {errors.largest}")
    print(f"model_rms_lsb = {model_rms:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wholechip.BenchError, records.RecordError, model.RecordError, ValueError, OSError) as error:
        print(f"sine failed: {error}", file=sys.stderr)
        sys.exit(1)
