#!/usr/bin/env python3
"""cdac_array: bit weights, redundancy and plate parasitics of the extracted capacitor array."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ovecal import cdac_array, netlist, weights  # noqa: E402

# signoff's cap setting against the MIM parameter sets
CAP_CORNERS = {"high": "high", "low": "low"}


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("SIGNOFF_NETLIST is not set; run this bench through signoff")
    corner = CAP_CORNERS.get(os.environ.get("SIGNOFF_CAP", ""), "typical")
    print(f"reading ovecal_cdac_array from {path}, MIM capacitors at {corner}", flush=True)
    capacitors = netlist.read_capacitors(pathlib.Path(path).read_text(), subckt="ovecal_cdac_array", corner=corner)
    print(f"{len(capacitors)} capacitors", flush=True)

    # weights in W0
    bits, step = weights.array_weights(capacitors)
    scaled = bits / bits[0]
    for bit, value in enumerate(scaled):
        print(f"weight{bit}_w0 = {value:.4f}")
    print(f"ddac_step_w0 = {step / bits[0]:.5f}")

    margins = cdac_array.redundancy(scaled)
    for bit, margin in enumerate(margins, start=cdac_array.FIRST_MSB):
        print(f"margin{bit}_w0 = {margin:.3f}")
    print(f"redundancy_w0 = {margins.min():.3f}")

    # parasitics of each side's plates
    worst = {"lsb": 0.0, "top": 0.0}
    for side in ("p", "n"):
        top, lsb, lsb_bottoms, msb_bottoms = cdac_array.side_nodes(side)
        for kind, plate, bottoms, partner in (("lsb", lsb, lsb_bottoms, top), ("top", top, msb_bottoms, lsb)):
            section, parasitic = cdac_array.plate_load(capacitors, plate, bottoms, partner)
            percent = 100 * parasitic / section
            print(f"{kind}_section_{side}_ff = {section * 1e15:.1f}")
            print(f"{kind}_parasitic_{side}_ff = {parasitic * 1e15:.2f}")
            worst[kind] = max(worst[kind], percent)
    print(f"lsb_parasitic_pct = {worst['lsb']:.3f}")
    print(f"top_parasitic_pct = {worst['top']:.3f}")


if __name__ == "__main__":
    main()
