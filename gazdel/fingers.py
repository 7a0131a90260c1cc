# Parallel finger merge for extracted netlists

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def number(text):
    """A SPICE value with an optional scale suffix, as a float."""
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is no SPICE number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def parse_device(line):
    """Nodes, model and parameters of one MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unexpected word '{word}' in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if "m" in parameters and number(parameters["m"]) != 1:
        raise ValueError(f"a device with m = {parameters['m']} cannot be merged finger by finger: {line}")
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"device without {key}: {line}")
    return {"name": words[0], "nodes": words[1:5], "model": words[5], "parameters": parameters}


def merge_key(device):
    """Devices in parallel share gate, bulk, model, length and every parameter that is not summed."""
    drain, gate, source, bulk = device["nodes"]
    fixed = tuple(sorted((key, value) for key, value in device["parameters"].items()
                         if key not in SUMMED and key != "ng"))
    return device["model"], gate, bulk, frozenset((drain, source)), fixed


def merge_group(devices):
    """One device that stands for several parallel ones: widths, fingers, areas and perimeters summed.

    Each member is turned to the first one's drain and source, so that its drain area adds to the drain's.
    """
    first = devices[0]
    drain = first["nodes"][0]
    totals = {key: 0.0 for key in SUMMED}
    fingers = 0
    for device in devices:
        turned = device["nodes"][0] != drain
        for key in SUMMED:
            source_key = SWAPPED.get(key, key) if turned else key
            if source_key in device["parameters"]:
                totals[key] += number(device["parameters"][source_key])
            elif key != "w":
                raise ValueError(f"{device['name']} lacks {source_key}, so its junctions cannot be summed")
        fingers += int(round(number(device["parameters"].get("ng", "1"))))
    parameters = dict(first["parameters"])
    for key in SUMMED:
        parameters[key] = f"{totals[key]:.6g}"
    parameters["ng"] = str(fingers)
    words = [first["name"], *first["nodes"], first["model"]]
    order = ["ad", "pd", "as", "ps", "w", "l", "ng"]
    words += [f"{key}={parameters[key]}" for key in order]
    words += [f"{key}={value}" for key, value in parameters.items() if key not in order]
    return " ".join(words)


def merge_parallel(text):
    """The netlist with every group of parallel MOS fingers written as one device, other lines kept in place."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not handled; the extracted netlist should have none")
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            continue
        key = merge_key(device)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(device)
    first_lines = {index: key for index, key in order}
    merged = []
    for index, line in enumerate(lines):
        if index in first_lines:
            merged.append(merge_group(groups[first_lines[index]]))
        elif parse_device(line) is None:
            merged.append(line)
    return "\n".join(merged) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m gazdel.fingers EXTRACTED MERGED")
        return 2
    source, target = map(Path, arguments)
    if not source.is_file():
        print(f"fingers: no extracted netlist at {source}")
        return 1
    text, before, after = merge_parallel(source.read_text())
    if before == 0:
        print(f"fingers: {source} holds no MOS device")
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Written by gazdel/fingers.py from {source}: parallel fingers merged\n" + text)
    print(f"fingers: {source} has {before} MOS instances, {target} has {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
