# OTA1 offset split by device group

import math
import os
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
SEEDS = range(1, 13)
SUPPLY = 1.2
TEMPERATURE = 27

# Device groups of the OTA, in the order of the table
GROUPS = {
    "input pair M11, M12": ["M11", "M12"],
    "folding sources M13, M14": ["M13", "M14"],
    "pMOS cascodes M15, M16": ["M15", "M16"],
    "nMOS cascodes M17, M18": ["M17", "M18"],
    "nMOS mirror M19, M20": ["M19", "M20"],
    "OTA bias devices M1 to M10, M21, M22": ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M21", "M22"],
}
BIAS_GROUP = "bias cell"
OFFSET = re.compile(r"^offset_v = (\S+)$", re.M)


def key(group):
    return "mm_" + re.sub(r"\W+", "_", group.split(" M")[0]).strip("_").lower()


def subcircuit(text, name):
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def with_switches(body, switch_of):
    """Give every MOS instance of a subcircuit mm_ok from its group's parameter."""
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(model in words for model in ("sg13_lv_nmos", "sg13_lv_pmos")):
            line += f" mm_ok={{{switch_of(words[0][1:])}}}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def ota_switch(device):
    for group, devices in GROUPS.items():
        if device in devices:
            return key(group)
    raise ValueError(f"OTA device {device} is in no group")


def header(seed, switches):
    mismatch = "_mismatch" if seed else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt{mismatch}",
        f".lib {MODELS}/cornerRES.lib res_typ{mismatch}",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".option seed={seed or 1}",
        f".temp {TEMPERATURE}",
        f".param vdd={SUPPLY}",
    ]
    lines += [f".param {name}={value}" for name, value in switches.items()]
    return "\n".join(lines) + "\n"


def run(folder, seed, switches):
    """One operating point; the input offset in volts."""
    deck = (ROOT / "benches" / "offset_split.sp").read_text()
    title, body = deck.split("\n", 1)
    name = f"seed{seed}_" + "_".join(str(value) for value in switches.values())
    path = folder / f"{name}.sp"
    path.write_text(title + "\n" + header(seed, switches) + body)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = OFFSET.findall(log)
    if done.returncode != 0 or len(found) != 1 or re.search(r"\berror\b", log, re.I):
        raise RuntimeError(f"the run {name} failed; see {folder / (name + '.log')}")
    return float(found[0])


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def table(totals, parts):
    lines = [
        "| Group with mismatch | Offset sigma (mV) | Share of the variance | Mean (mV) |",
        "|---|---|---|---|",
    ]
    total_variance = sigma(totals) ** 2
    for group, values in parts.items():
        lines.append(f"| {group} | {sigma(values) * 1e3:.2f} | {sigma(values) ** 2 / total_variance:.0%} "
                     f"| {sum(values) / len(values) * 1e3:+.2f} |")
    lines.append(f"| every device | {sigma(totals) * 1e3:.2f} | 100% | {sum(totals) / len(totals) * 1e3:+.2f} |")
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "offset_split").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = ROOT / "build" / "cells"
    (folder / "ota_split.spice").write_text(with_switches(subcircuit((cells / "ota.spice").read_text(), "ota"),
                                                          ota_switch))
    (folder / "bias_split.spice").write_text(with_switches(subcircuit((cells / "bias.spice").read_text(), "bias"),
                                                           lambda device: key(BIAS_GROUP)))
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # Nominal offset, the finite gain's share among it
    names = [key(group) for group in GROUPS] + [key(BIAS_GROUP)]
    nominal = run(folder, 0, dict.fromkeys(names, 1))
    print(f"offset_split: nominal offset {nominal * 1e3:+.3f} mV", flush=True)

    # Every device, then one group at a time, over the same seeds
    totals = []
    parts = {group: [] for group in list(GROUPS) + [BIAS_GROUP]}
    for seed in SEEDS:
        totals.append(run(folder, seed, dict.fromkeys(names, 1)) - nominal)
        for group in parts:
            switches = {name: int(name == key(group)) for name in names}
            parts[group].append(run(folder, seed, switches) - nominal)
        print(f"offset_split: seed {seed}: every device {totals[-1] * 1e3:+.3f} mV, "
              + ", ".join(f"{group.split(' M')[0]} {values[-1] * 1e3:+.3f}" for group, values in parts.items()),
              flush=True)

    summary = table(totals, parts)
    print(summary)
    output = ROOT / "doc" / "offset_split.md"
    output.write_text(
        "# First-stage offset by device group\n\n"
        "Written by `make offset-split` (benches/offset_split.py with the deck benches/offset_split.sp). OTA1 runs as a\n"
        f"follower at 0.55 V, biased by the bias cell, at typical process, {SUPPLY} V and {TEMPERATURE} C, and each\n"
        "operating point gives its input offset less the nominal run's "
        f"({nominal * 1e3:+.3f} mV). It was last run on {date.today().isoformat()}.\n"
        f"Each of the {len(SEEDS)} seeds ({SEEDS[0]} to {SEEDS[-1]}) runs once with every device's mismatch and once for\n"
        "each group with only that group's mismatch (the kit's mm_ok switch off on every other device).\n\n"
        + summary + "\n\n"
        "A device whose mismatch is off draws no random number, so each run of a seed draws its own values and the\n"
        "groups' offsets do not add up to the run with every device, seed by seed. Each sigma comes from 12 samples,\n"
        "whose relative uncertainty is about 21% (one sigma), and the shares need not add up to 100%.\n")
    print(f"offset_split: wrote {output}")


if __name__ == "__main__":
    main()
