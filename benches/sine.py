#!/usr/bin/env python3
"""sine: 32 coherent conversions of a near-Nyquist sine through the whole circuit, on the controller's codes."""

import argparse
import math
import sys

import numpy

import model
import sine_errors
import stored_weights
import wholechip
from wholechip import COMMON_MODE, FRAME
from ovecal import codes, records, spectrum

SAMPLES = 32
CYCLES = 15
LEVEL_DBFS = -0.5
# the specification's input, 2 Vpp differential, for the run with --rated
RATED_AMPLITUDE = 1.0
# A DC offset keeps the record's halves from mirroring: with 15 cycles in 32 samples x[n+16] = -x[n].
DC_OFFSET_LSB = 0.25
FIRST_CONVERSION = wholechip.FIRST_CONVERSION
FRAME_LINES = [f"b{i}_d" for i in range(12)] + [f"dd{i}_d" for i in range(5)] + ["cmp_b"]
PROBES = (["top_p", "top_n", "sample", "done"] + wholechip.RAW + wholechip.CODE + FRAME_LINES
          + ["cal_busy", "cal_fault"] + wholechip.NOMINAL)


def tone(bench, rated=False):
    """Amplitude, DC offset and frequency of the differential input, and the full-scale estimate they take.

    The tone lies at -0.5 dBFS of the converter's own full scale, or with rated at the
    specification's 2 Vpp.
    """
    # amplitude from the netlist full scale; the fitted volts per weight refers it exactly
    estimate = wholechip.REFERENCE_ESTIMATE * bench.corner.vref
    full_scale = bench.total * estimate / bench.input_gain()
    amplitude = RATED_AMPLITUDE if rated else 10 ** (LEVEL_DBFS / 20) * full_scale / 2
    dc_offset = DC_OFFSET_LSB * full_scale / 1023
    return amplitude, dc_offset, CYCLES / SAMPLES / FRAME, estimate


def simulate(bench, rated=False):
    """Run the deck and return its stop time and CPU minutes."""
    amplitude, dc_offset, frequency, _ = tone(bench, rated)
    vdd, vref = bench.corner.vdd, bench.corner.vref
    stop = FIRST_CONVERSION + (SAMPLES + 2) * FRAME
    stimulus = wholechip.supplies(vdd, vref) + wholechip.inputs(
        f"sin({COMMON_MODE + dc_offset / 2:.7f} {amplitude / 2:.6f} {frequency:.6e})",
        f"sin({COMMON_MODE - dc_offset / 2:.7f} {-amplitude / 2:.6f} {frequency:.6e})") + wholechip.instance()
    saves = " ".join(wholechip.probe(name) if name in ("top_p", "top_n", "sample") + tuple(FRAME_LINES) else f"v({name})"
                     for name in PROBES)
    control = f"""
.control
set num_threads=1
save {saves} i(vavdd) i(vvref)
tran 0.1n {stop:.4e}
wrdata sine.txt {saves}
wrdata sine_supply.txt i(vavdd) i(vvref)
.endc
"""
    wholechip.run("sine", wholechip.deck("* ovecal sine", stimulus, control, bench.run_folder), bench.run_folder)
    minutes = wholechip.spent["sine"]
    print(f"simulated {stop * 1e6:.2f} us in {minutes:.1f} CPU minutes ({stop * 1e6 / minutes:.2f} us per CPU minute)",
          flush=True)
    return stop, minutes


def analyse(bench, stop, minutes, rated=False):
    """Read the run's waveforms and print its figures.

    The rated run prints the SNDR, the power and the diagnostics beside them, and leaves the
    comparisons with the ideal codes and the model to the run at -0.5 dBFS.
    """
    run_folder, bit_weights, total = bench.run_folder, bench.bit_weights, bench.total
    vdd, vref = bench.corner.vdd, bench.corner.vref
    amplitude, dc_offset, frequency, estimate = tone(bench, rated)

    time, values = wholechip.read_columns(run_folder / "sine.txt", PROBES)
    found = wholechip.conversions(time, values, vdd, first_after=FIRST_CONVERSION - FRAME / 2)
    if len(found) < SAMPLES:
        raise wholechip.BenchError(f"only {len(found)} conversions finished, {SAMPLES} expected")
    found = found[:SAMPLES]
    scale, _ = wholechip.volts_per_weight(time, values, found[0], bit_weights, vref)
    input_gain = bench.input_gain(scale)
    level = 20 * math.log10(amplitude * input_gain / (total * scale / 2))
    print(f"volts per weight {scale:.6g} (estimate {estimate:.6g}) on the top plates, which hold {input_gain:.5f} "
          f"of the input; full scale {total * scale / input_gain:.4f} V differential, tone at {level:.2f} dBFS", flush=True)

    # codes from the netlist's weights, a diagnostic beside the controller's own
    reference = codes.reference(bit_weights)
    netlist_codes = []
    for conversion in found:
        weighted = float(numpy.dot(numpy.array(conversion["raw"], dtype=float), bit_weights)) - reference + bit_weights[0] / 2
        netlist_codes.append(min(max(round(511.5 + 1023.0 * weighted / total), 0), 1023))
    netlist_sndr = spectrum.sndr_db(numpy.array(netlist_codes, dtype=float), signal_bin=CYCLES)
    sndr = spectrum.sndr_db(numpy.array([c["code"] for c in found], dtype=float), signal_bin=CYCLES)

    # analog power over the conversions: avdd and vref, controller and its buffers excluded
    supply_time, supply = wholechip.read_columns(run_folder / "sine_supply.txt", ["avdd", "vref"])
    window = (supply_time >= found[0]["instant"]) & (supply_time <= found[0]["instant"] + SAMPLES * FRAME)
    span = supply_time[window]
    energy = (vdd * numpy.trapezoid(-supply["avdd"][window], span) + vref * numpy.trapezoid(-supply["vref"][window], span))
    power = energy / (span[-1] - span[0])
    if rated:
        ours = [conversion["code"] for conversion in found]
        print(f"controller codes: {ours}")
        print(f"netlist-weighted codes: {netlist_codes}")
        print(f"clipped codes: {sum(code in (0, 1023) for code in ours)} of {SAMPLES}")
        print(f"netlist_sndr_db = {netlist_sndr:.2f}")
        print(f"sim_rate_us_per_minute = {stop * 1e6 / minutes:.3f}")
        print(f"full_scale_vpp = {total * scale / input_gain:.4f}")
        print(f"sndr_db = {sndr:.2f}")
        print(f"power_uw = {power * 1e6:.2f}")
        return

    # codes against the ideal codes of the source where the top plates held it
    def source(instant):
        return dc_offset + amplitude * math.sin(2 * math.pi * frequency * instant)

    held = [wholechip.volts_per_weight(time, values, conversion, bit_weights, vref)[1] for conversion in found]
    delay = sine_errors.aperture_delay(found, held, source)
    at_edge = sine_errors.code_errors(found, source, scale / input_gain, total)
    errors = sine_errors.code_errors(found, source, scale / input_gain, total, delay)
    print(f"top plates hold the source {-delay * 1e12:.0f} ps before the sampling control falls", flush=True)
    print(at_edge.line("source at the sampling control's edge (diagnostic)"), flush=True)
    print(errors.line(f"source {-delay * 1e12:.0f} ps earlier"), flush=True)

    # codes against the unrounded ideal values, with one volts per weight over every conversion
    ours = [conversion["code"] for conversion in found]
    levels = numpy.array([source(conversion["instant"] + delay) for conversion in found])
    shared, held_all = wholechip.held_values(time, values, found, bit_weights)
    shared_gain = bench.input_gain(shared)
    lsb = shared * total / 1023
    unrounded = sine_errors.unrounded_errors(ours, levels, shared / shared_gain, total)
    print(f"volts per weight over every conversion {shared:.6g} (first conversion {scale:.6g})", flush=True)
    print(unrounded.line("held source"), flush=True)

    # the weights that this run's calibration stored, read back from its frames
    stored = stored_weights.stored_calibration(time, values, vdd, found)
    print(f"stored offset {stored.offset}, weights {stored.weight}, scale {stored.scale} "
          f"(the {SAMPLES} controller codes follow from them)", flush=True)

    # the model's noiseless nominal instance on the same instants, with the front end's gain from its own deck
    instance = model.nominal_instance(run_folder, bench.corner, sampling_gain=True)
    modelled, _ = instance.convert([instance.sampling_gain * level for level in levels])
    modelled = numpy.array(modelled, dtype=float)
    model_rms = float(numpy.sqrt(numpy.mean((modelled - numpy.array(ours)) ** 2)))
    print(f"model codes: {modelled.astype(int).tolist()}", flush=True)
    print(f"ideal codes: {errors.ideal.tolist()}", flush=True)
    print(f"model against the controller on transistors: {model_rms:.3f} LSB rms, "
          f"{int(numpy.abs(modelled - ours).max())} LSB largest", flush=True)

    # the same instance on the held input that this run's front end gave, both raw records weighted alike
    # The held input is taken in this run's weights and given to the model at the model's own volts
    # per weight, as the model's input that its own tracking bits scale to that level.
    gain, offset = sine_errors.line_fit(levels, held_all)
    model_scale = instance.full_scale / total
    print(f"front end on this run: gain {gain:.6f} ({gain / shared_gain:.6f} beyond the tracking bits' share), "
          f"offset {offset / lsb:+.3f} LSB, "
          f"{numpy.std(held_all - gain * levels - offset) / lsb:.3f} LSB rms beyond them; "
          f"volts per weight {shared:.6g} on transistors, {model_scale:.6g} in the model", flush=True)
    transistor_raw = [conversion["raw"] for conversion in found]

    def against_model(held_volts, name):
        _, model_raw = instance.convert([volts / shared * model_scale / instance.input_gain for volts in held_volts],
                                        name=name)
        return model_raw, sine_errors.weighted_difference(model_raw, transistor_raw, stored)

    model_raw, weighted = against_model(gain * levels + offset, "held")
    print(weighted.line("model against transistors before rounding"), flush=True)
    for n in numpy.flatnonzero(weighted.differences):
        print(f"  conversion {n}: model {''.join(map(str, reversed(model_raw[n])))}, "
              f"transistors {''.join(map(str, reversed(transistor_raw[n])))}, {weighted.differences[n]:+.3f} LSB",
              flush=True)

    # diagnostics: the model on each held value as the plates read it, and on the line of the transistors' own values
    _, on_plates = against_model(held_all, "plates")
    print(on_plates.line("model on each conversion's held plates (diagnostic)"), flush=True)
    chain_gain, chain_offset = sine_errors.line_fit(levels, stored.values(transistor_raw) - 511.5)
    _, on_chain = against_model((chain_gain * levels + chain_offset) * lsb, "chain")
    print(on_chain.line("model on the line of the transistors' weighted values (diagnostic)"), flush=True)

    print(f"controller codes: {ours}")
    print(f"netlist-weighted codes: {netlist_codes}")
    print(f"netlist_sndr_db = {netlist_sndr:.2f}")
    print(f"sim_rate_us_per_minute = {stop * 1e6 / minutes:.3f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"full_scale_vpp = {total * shared / shared_gain:.4f}")
    print(f"aperture_delay_ps = {-delay * 1e12:.1f}")
    print(f"code_error_rms_lsb = {errors.rms:.3f}")
    print(f"code_error_max_lsb = {errors.largest}")
    print(f"model_rms_lsb = {model_rms:.3f}")
    print(f"code_error_unrounded_rms_lsb = {unrounded.rms:.3f}")
    print(f"code_gain = {unrounded.gain:.6f}")
    print(f"code_offset_lsb = {unrounded.offset:.3f}")
    print(f"input_gain = {shared_gain:.5f}")
    print(f"front_end_gain = {gain / shared_gain:.6f}")
    print(f"front_end_offset_lsb = {offset / lsb:.3f}")
    print(f"model_unrounded_rms_lsb = {weighted.rms:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rated", action="store_true", help="convert the specification's 2 Vpp input")
    options = parser.parse_args()
    bench = wholechip.setup()
    stop, minutes = simulate(bench, options.rated)
    analyse(bench, stop, minutes, options.rated)


if __name__ == "__main__":
    try:
        main()
    except (wholechip.BenchError, records.RecordError, model.RecordError, ValueError, OSError) as error:
        print(f"sine failed: {error}", file=sys.stderr)
        sys.exit(1)
