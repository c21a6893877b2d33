"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger of a MOS device as a device of its own, so the drawn op-amp and
capacitor network carry about three times the MOS instances of their schematics, and the whole
converter simulates about half as fast. Fingers with the same terminals, model, length and finger
width become one instance with ng fingers, the summed width and the summed junction areas and
perimeters, which the kit's model takes as given. Every other line, the capacitors included, is
copied unchanged. signoff checks the result against the schematic as the cell's extracted netlist.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("as", "ad", "ps", "pd")


def number(text):
    """A SPICE number with an optional scale letter."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def device(line):
    """Terminals, model and parameters of a kit MOS instance, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or not re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not value:
            raise ValueError(f"unparsed parameter {word!r} in: {line}")
        parameters[key.lower()] = value
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise ValueError(f"no {key} in: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    """The netlist with parallel fingers merged, within each subcircuit."""
    out, groups, block = [], {}, 0
    for line in lines:
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            block += 1
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line}")
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        # Source and drain may be swapped finger to finger
        if drain > source:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        fingers = int(parameters.get("ng", "1"))
        width = number(parameters["w"]) / fingers
        others = tuple(sorted((k, v) for k, v in parameters.items() if k not in ("w", "ng") + SUMMED))
        key = (block, drain, gate, source, bulk, model, round(width * 1e9), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "others": others, "ng": 0, "w": 0.0, **{k: 0.0 for k in SUMMED}}
            out.append(key)
        group = groups[key]
        group["ng"] += fingers
        group["w"] += number(parameters["w"])
        for k in SUMMED:
            group[k] += number(parameters[k])
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        fields = [group["name"], *group["nets"], group["model"], f"w={group['w']:.6g}", f"ng={group['ng']}"]
        fields += [f"{k}={group[k]:.6g}" for k in SUMMED]
        fields += [f"{k}={v}" for k, v in group["others"]]
        text.append(" ".join(fields))
    return text


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    if not any(device(line) for line in lines):
        sys.exit(f"{argv[1]}: no kit MOS device found")
    merged = merge(lines)
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if device(line))
    after = sum(1 for line in merged if device(line))
    print(f"{argv[1]}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
