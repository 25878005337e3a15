#!/usr/bin/env python3
"""Unrounded code error of the model's ideal instance on the sine bench's record."""

import argparse
import math
import os
import pathlib
import sys
import time as clock

import numpy

import model
import sine
import sine_errors
import wholechip

SEED = 5
RECORDS = 20000
PERCENTILES = (5, 50, 95, 99, 99.9)


def ideal_instance(netlist_path, run_folder):
    """The nominal instance with the netlist's capacitors and no front end, comparator offset or device load."""
    corner = wholechip.Corner("tt", 1.8, 1.0, 300.15, "typical")
    capacitors, groups = model.dac_groups(netlist_path, corner.mim)
    volts = model.nominal_volts(capacitors, corner.vref, 0.0)
    return model.Nominal(run_folder, corner, groups, model.Blocks(0.0, 0.0, 0.0, 0.0, 0.0, 0.0), volts)


def record_levels(full_scale, phase, offset_lsb):
    """The bench's 32 samples of its tone at a phase, with a DC offset in LSB."""
    amplitude = 10 ** (sine.LEVEL_DBFS / 20) * full_scale / 2
    n = numpy.arange(sine.SAMPLES)
    return offset_lsb * full_scale / 1023 + amplitude * numpy.sin(2 * math.pi * sine.CYCLES * n / sine.SAMPLES + phase)


def figures(instance, draws, gain=1.0):
    """The unrounded and rounded code errors of every record, two records to a model run.

    The instance converts the levels times gain, and the ideal values are those of the levels.
    """
    found = []
    full_scale = instance.full_scale / instance.input_gain
    per_run = model.MAX_LEVELS // sine.SAMPLES
    for start in range(0, len(draws), per_run):
        batch = draws[start:start + per_run]
        levels = numpy.concatenate([record_levels(full_scale, phase, offset) for phase, offset in batch])
        codes, _ = instance.convert((gain * levels).tolist(), name="limit", quiet=True)
        for k in range(len(batch)):
            part = slice(k * sine.SAMPLES, (k + 1) * sine.SAMPLES)
            errors = sine_errors.unrounded_errors(codes[part], levels[part], full_scale, 1.0)
            rounded = numpy.sqrt(numpy.mean((numpy.array(codes[part]) - numpy.round(errors.ideal)) ** 2))
            found.append((errors.rms, errors.gain, errors.offset, rounded))
        if (start // per_run + 1) % 200 == 0:
            print(f"  {start + len(batch)} of {len(draws)} records", flush=True)
    return numpy.array(found)


def report(label, found):
    rms = found[:, 0]
    spread = ", ".join(f"{p}th {numpy.percentile(rms, p):.3f}" for p in PERCENTILES)
    rounded = found[:, 3]
    print(f"{label}: {len(rms)} records, mean {rms.mean():.3f} LSB rms ({spread}), largest {rms.max():.3f}; "
          f"gain {found[:, 1].min():.5f} to {found[:, 1].max():.5f}, offset {found[:, 2].min():+.3f} to "
          f"{found[:, 2].max():+.3f} LSB", flush=True)
    print(f"  against the rounded ideal codes: mean {rounded.mean():.3f} LSB rms (5th {numpy.percentile(rounded, 5):.3f}, "
          f"95th {numpy.percentile(rounded, 95):.3f}), above 0.5 LSB in {100 * numpy.mean(rounded > 0.5):.1f}% of records",
          flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the extracted array (build/signoff/ovecal/netlists/ovecal_cdac_array.spice)")
    parser.add_argument("--records", type=int, default=RECORDS)
    parser.add_argument("--gain", type=float, default=None,
                        help="also convert the same records with this front-end gain, for comparison")
    parser.add_argument("--folder", default=str(wholechip.ROOT / "build" / "sine_limit"))
    options = parser.parse_args()
    if not options.netlist:
        parser.error("give --netlist, the array's netlist as signoff extracts it")
    run_folder = pathlib.Path(options.folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    began = clock.time()

    instance = ideal_instance(options.netlist, run_folder)
    bits = instance.volts / instance.volts[0]
    print(f"ideal instance from {options.netlist}: W0 {1023 * instance.volts[0] / instance.full_scale:.4f} LSB, "
          f"weights in W0 {numpy.round(bits, 3).tolist()}", flush=True)

    # random phases with sub-LSB offsets, the limit's population
    rng = numpy.random.default_rng(SEED)
    draws = list(zip(rng.uniform(0, 2 * math.pi, options.records), rng.uniform(-0.5, 0.5, options.records)))
    limit = figures(instance, draws)
    report("random phase and offset", limit)

    # the bench's own offset and none, for comparison
    phases = rng.uniform(0, 2 * math.pi, options.records // 4)
    report(f"offset {sine.DC_OFFSET_LSB} LSB", figures(instance, [(phase, sine.DC_OFFSET_LSB) for phase in phases]))
    report("no offset", figures(instance, [(phase, 0.0) for phase in phases]))
    if options.gain:
        report(f"random phase and offset, gain {options.gain}", figures(instance, draws, options.gain))

    print(f"{clock.time() - began:.0f} s")
    print(f"unrounded_rms_99th_lsb = {numpy.percentile(limit[:, 0], 99):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wholechip.BenchError, model.RecordError, ValueError, OSError) as error:
        print(f"sine_limit failed: {error}", file=sys.stderr)
        sys.exit(1)
