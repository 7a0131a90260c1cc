# Area estimate of the undrawn blocks

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [*sorted((ROOT / "build" / "cells").glob("*.spice")), ROOT / "spice" / "integrator1.spice",
            ROOT / "spice" / "integrator2.spice", ROOT / "spice" / "refcore.spice"]
BLOCKS = ["bias", "clkgen", "dac", "integrator1", "integrator2"]
CHECK = "refcore"
DRAWN_CHECK_UM2 = 49437
PASSIVE_FACTOR = 1.62
GATE_FACTOR = 5.0
PASSIVES = {"cap_cmim", "rhigh"}
WIRE_LOADS = {"cparasitic"}
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    if not match:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run make netlists first")
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                subcircuits[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                subcircuits[name].append(words[1:])
    return subcircuits


def areas(name, subcircuits):
    """Passive area and gate area of one subcircuit, in um^2, with every instance below it."""
    passive = gate = 0.0
    for words in subcircuits[name]:
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words if "=" not in word]
        model = nodes[-1]
        count = float(sizes.get("m", 1))
        # Wire loads stand in for routing, whose area the factors already hold
        if model in WIRE_LOADS:
            continue
        if model in PASSIVES or model in TRANSISTORS:
            area = number(sizes["w"]) * number(sizes["l"]) * count
            if model in PASSIVES:
                passive += area
            else:
                gate += area
        elif model in subcircuits:
            below = areas(model, subcircuits)
            passive += below[0] * count
            gate += below[1] * count
        else:
            raise ValueError(f"{name}: no subcircuit or device model {model!r}")
    return passive, gate


def estimate(name, subcircuits):
    passive, gate = areas(name, subcircuits)
    return PASSIVE_FACTOR * passive + GATE_FACTOR * gate


def main():
    subcircuits = read_subcircuits(NETLISTS)

    # Check the rule on the drawn core
    check = estimate(CHECK, subcircuits)
    print(f"area: {CHECK}: estimate {check:,.0f} um^2 against {DRAWN_CHECK_UM2:,} um^2 drawn")

    # Estimate each undrawn block
    total = 0.0
    for block in BLOCKS:
        value = estimate(block, subcircuits)
        total += value
        print(f"area: {block}: {value:,.0f} um^2")
    print(f"area: OTA alone: {estimate('ota', subcircuits):,.0f} um^2")
    print(f"area: undrawn blocks: {total:,.0f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
