"""Threshold mismatch of kit transistors and a comparator copy with gate shifts."""

import re

DEVICE = re.compile(r"(?i)^(x\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(\S+)\s")
# Each model's delvto in the kit's continuous models_fet.spice scales its sw_mm_vth0 term by
# these geometry factors (l and w in micrometres, w the total width); the PMOS term is unscaled.
GEOMETRY = {
    "sky130_fd_pr__nfet_01v8": lambda l, w: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "sky130_fd_pr__pfet_01v8": lambda l, w: 1.0,
}


def kit_slopes(models_global):
    """The kit's sw_mm_vth0 coefficients (volt micrometres) from the text of models_global.spice."""
    slopes = {}
    for model in GEOMETRY:
        match = re.search(rf"sw_mm_vth0_{model}\s*=\s*([0-9.eE+-]+)", models_global)
        if not match:
            raise ValueError(f"sw_mm_vth0_{model} is missing from the kit's global parameters")
        slopes[model] = float(match.group(1))
    return slopes


def vth_sigma(model, l, w, slopes):
    """Threshold sigma in volts of one device with no m, as the kit draws it under MC_MM_SWITCH."""
    if model not in GEOMETRY:
        raise ValueError(f"no mismatch rule for {model}")
    return slopes[model] / (l * w) ** 0.5 * GEOMETRY[model](l, w)


def devices(text, subckt):
    """MOSFET instances of a subcircuit: name, gate, model, l and w, in micrometres."""
    body = _body(text.splitlines(), subckt)[0]
    found = []
    joined = []
    for line in body[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        match = DEVICE.match(line)
        if not match or match.group(3) not in GEOMETRY:
            continue
        sizes = {key.lower(): value for key, value in re.findall(r"(?i)(?<![\w'])(l|w|m|mult)\s*=\s*([0-9.eE+-]+)", line)}
        if sizes.get("m", "1") != "1" or sizes.get("mult", "1") != "1":
            raise ValueError(f"{match.group(1)} has a multiplier; its copies would share one mismatch draw")
        found.append({"name": match.group(1), "gate": match.group(2), "model": match.group(3),
                      "l": float(sizes["l"]), "w": float(sizes["w"])})
    if not found:
        raise ValueError(f"{subckt} holds no kit MOSFET")
    return found


def _body(lines, subckt):
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(subckt)}\s", line)), None)
    if start is None:
        raise ValueError(f"{subckt} is not in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"(?i)^\.ends", lines[i])), None)
    if end is None:
        raise ValueError(f"{subckt} has no .ends")
    return lines[start:end + 1], start


def gate_shifted(text, subckt, names, new_name):
    """A copy of a subcircuit whose listed devices take their gate from a new port each.

    The copy appends, for each device, the port of its new gate and then, unless it is
    already a port, its old gate net. A source between the two then shifts that device's
    threshold. Returns the copy and the appended ports in order.
    """
    body, _ = _body(text.splitlines(), subckt)
    body = list(body)
    ports = body[0].split()[2:]
    index = 1
    while index < len(body) and body[index].startswith("+"):
        ports += body[index][1:].split()
        index += 1
    added = []
    for name in names:
        row = next((i for i, line in enumerate(body) if line.split()[:1] == [name]), None)
        match = DEVICE.match(body[row]) if row is not None else None
        if match is None:
            raise ValueError(f"{name} is not a MOSFET of {subckt}")
        gate = match.group(2)
        body[row] = body[row][:match.start(2)] + f"shift_{name.lower()}" + body[row][match.end(2):]
        added.append(f"shift_{name.lower()}")
        if gate not in ports and gate not in added:
            added.append(gate)
    header = f".subckt {new_name} " + " ".join(ports + added)
    copy = [header] + [line for line in body[index:] if not line.startswith("*.PININFO")]
    return "\n".join(copy) + "\n", added
