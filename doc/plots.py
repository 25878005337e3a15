#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import argparse
import ast
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ovecal import spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def log_text(folder):
    path = folder / "command.log"
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    return path.read_text(errors="replace")


def plot_spectrum(pyplot, build, output, run):
    """Spectrum of the calibrated codes of the transistor sine at tt."""
    text = log_text(build / "spec" / "sine" / "tt")
    match = re.search(r"(?m)^controller codes: (\[.*\])$", text)
    if not match:
        raise SystemExit("the sine bench's log at tt holds no controller codes")
    codes = numpy.array(ast.literal_eval(match.group(1)), dtype=float)
    count = codes.size
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2.0
    full_scale = (1024 / 2) ** 2 * count ** 2 / 2
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    frequency = numpy.arange(power.size) * 5.0 / count
    sndr = spectrum.sndr_db(codes)

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency[1:], level[1:], marker="o", markersize=3, linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-110, 5)
    axes.set_title(f"{count} calibrated codes at tt, SNDR {sndr:.2f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"transistors (schematic cells, extracted array), {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output / "sine_spectrum.png", dpi=100)
    print(f"sine spectrum: {count} codes, SNDR {sndr:.2f} dB", flush=True)


def plot_mct(pyplot, build, output, run):
    """Every bit's MCT error at the three corners."""
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for offset, corner in zip((-0.25, 0.0, 0.25), CORNERS):
        text = log_text(build / "spec" / "cal" / corner)
        errors = {int(bit): float(value) for bit, value in
                  re.findall(r"(?m)^MCT\((\d+)\): .* error ([-+][0-9.]+) W0$", text)}
        if sorted(errors) != list(range(12)):
            raise SystemExit(f"the cal bench's log at {corner} holds MCT errors of bits {sorted(errors)}")
        axes.bar(numpy.arange(12) + offset, [errors[bit] for bit in range(12)], width=0.25, label=corner)
        print(f"MCT errors at {corner}: worst {max(abs(v) for v in errors.values()):.3f} W0", flush=True)
    axes.axhline(0.25, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.25, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(12))
    axes.set_xlabel("bit")
    axes.set_ylabel("MCT error (W0)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    figure.text(0.01, 0.01, f"transistors (schematic cells, extracted array), {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output / "mct_errors.png", dpi=100)


def plot_model(pyplot, build, output, run, corner):
    """SNDR and INL of the model's instances, and one instance's DNL and INL."""
    folder = build / "spec" / "model" / corner
    instances = numpy.loadtxt(folder / "instances.txt", ndmin=2)
    if instances.shape[1] < 3:
        raise SystemExit(f"{folder / 'instances.txt'} must hold index, SNDR and INL columns")
    sndr, inl = instances[:, 1], instances[:, 2]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.2))
    left.hist(sndr, bins=20)
    left.axvline(56, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("SNDR (dB)")
    left.set_ylabel("instances")
    right.hist(inl, bins=20)
    right.axvline(1.0, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("peak INL (LSB)")
    figure.suptitle(f"{len(sndr)} mismatch instances of the model at {corner}", fontsize=10)
    figure.text(0.01, 0.01, f"model, {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output / "model_instances.png", dpi=100)
    print(f"model at {corner}: {len(sndr)} instances, 5th percentile SNDR {numpy.percentile(sndr, 5):.2f} dB", flush=True)

    linearity = numpy.loadtxt(folder / "linearity.txt", ndmin=2)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot(linearity[:, 0], linearity[:, 1], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(linearity[:, 0], linearity[:, 2], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.suptitle(f"model instance 0 at {corner}, ramp histogram", fontsize=10)
    figure.text(0.01, 0.01, f"model, {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output / "model_linearity.png", dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=pathlib.Path, help="signoff's folder of the run, for example build/signoff/ovecal")
    parser.add_argument("--run", required=True, help="the run, for example 'CI on a clean clone of commit abc1234'")
    parser.add_argument("--model-corner", default="ff_hot", help="the corner of the model plots")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plot_spectrum(pyplot, arguments.build, arguments.output, arguments.run)
    plot_mct(pyplot, arguments.build, arguments.output, arguments.run)
    plot_model(pyplot, arguments.build, arguments.output, arguments.run, arguments.model_corner)


if __name__ == "__main__":
    main()
