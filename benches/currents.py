# Supply current of each block

import math
import os
import re
import sys
import textwrap
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from gazdel import bitstream, clocking  # noqa: E402
from gazdel.clocking import PERIOD, run_ngspice  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
CONFIGURATION = ROOT / "signoff" / "gazdel.toml"
TOP = ROOT / "spice" / "gazdel.spice"
LEAF_CELLS = ["ota", "tgate", "bias", "clkgen", "dac"]
CORE = ROOT / "build" / "merged" / "refcore.spice"
SUPPLY = 1.2
TEMPERATURE = 27
BLOCKS = ["bias", "clkgen", "dac", "integrator1", "integrator2", "refcore"]
CONVERTING_PERIODS = 16
AVERAGED_PERIODS = 8
AGREEMENT = 0.005
NOTE = ROOT / "doc" / "currents.md"


def joined_lines(text):
    """Lines of a SPICE text with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_ports(texts):
    """Port lists of every subcircuit defined in the texts."""
    ports = {}
    for text in texts:
        for line in joined_lines(text):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def split_supplies(top, ports, blocks, supply_net="vdd"):
    """The top level with each block's supply pin on a net of its own, fed from the supply through a 0 V source.

    Returns the rewritten text and the name of each block's source.
    """
    lines = joined_lines(top)
    heads = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+gazdel\s", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.ends\b", line)]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise ValueError("the top level has no single gazdel subcircuit")
    body = range(heads[0] + 1, min(end for end in ends if end > heads[0]))

    sources = {}
    for block in blocks:
        if block not in ports:
            raise ValueError(f"no netlist defines the subcircuit {block}")
        if ports[block].count(supply_net) != 1:
            raise ValueError(f"the subcircuit {block} has no single {supply_net} pin")
        pin = ports[block].index(supply_net)
        found = [index for index in body
                 if lines[index].split() and lines[index].split()[0][0] in "xX"
                 and lines[index].split()[-1].lower() == block]
        if len(found) != 1:
            raise ValueError(f"the top level holds {len(found)} instances of {block}, not one")
        words = lines[found[0]].split()
        nets = words[1:-1]
        if len(nets) != len(ports[block]):
            raise ValueError(f"the instance {words[0]} has {len(nets)} nets for the {len(ports[block])} pins "
                             f"of {block}")
        if nets[pin].lower() != supply_net:
            raise ValueError(f"the {supply_net} pin of {words[0]} is on {nets[pin]}, not on {supply_net}")
        nets[pin] = f"{supply_net}_{block}"
        lines[found[0]] = " ".join([words[0]] + nets + [words[-1]])
        sources[block] = f"vcurrent_{block}"

    # Fail if anything but the blocks still draws from the supply, since no source would see its current
    for index in body:
        words = lines[index].split()
        if words and not words[0].startswith("*") and supply_net in [word.lower() for word in words[1:]]:
            raise ValueError(f"{words[0]} of the top level is still on {supply_net}")

    feeds = [f"{sources[block]} {supply_net} {supply_net}_{block} 0" for block in blocks]
    lines[heads[0] + 1:heads[0] + 1] = ["", "* Each block's supply through its own 0 V source"] + feeds
    return "\n".join(lines) + "\n", sources


def period_average(times, values, first_edge, period, periods):
    """Mean of a waveform over whole periods from first_edge, from its integral between the samples."""
    if period <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("the window needs a positive period and a whole number of periods")
    stop = first_edge + periods * period
    return bitstream.average_power(times, values, 1.0, first_edge, stop)


def header_text(options):
    return "\n".join([
        "* tt",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".option seed=1 {options}",
        f".temp {TEMPERATURE}",
        f".param vdd={SUPPLY}",
    ]) + "\n"


def subcircuit_text(text, name):
    match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends\b.*?$", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def cells_text():
    parts = []
    for cell in LEAF_CELLS:
        path = ROOT / "build" / "cells" / f"{cell}.spice"
        if not path.exists():
            raise ValueError(f"{path} is missing; run make netlists")
        parts.append(subcircuit_text(path.read_text(), cell))
    if not CORE.exists():
        raise ValueError(f"{CORE} is missing; run make netlists layout merged")
    parts.append(subcircuit_text(CORE.read_text(), "refcore"))
    return "* Leaf cells and the extracted reference core, fingers merged\n" + "\n\n".join(parts) + "\n"


def deck_text(header, cells, top, reset_end, run_length, markers, columns):
    title, body = (ROOT / "benches" / "convert.sp").read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^\.include \.\./spice/gazdel\.spice\s*$", f".include {top}", body)
    if count != 1:
        raise ValueError("benches/convert.sp does not include the top level")
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    timing_line = (f".param ramp={convert.RAMP:.6g} period={PERIOD:.9g} clockstart={convert.CLOCK_START:.6g} "
                   f"resetend={reset_end:.9g} input={convert.INPUT:.6g}")
    body, count = re.subn(r"(?m)^\.param ramp=.*$", timing_line, body)
    if count != 1:
        raise ValueError("benches/convert.sp has no timing line to set")
    body, count = re.subn(r"(?m)^\.end\s*$", "", body)
    if count != 1:
        raise ValueError("benches/convert.sp has no .end line")

    control = "\n".join([
        ".control",
        "save " + " ".join(columns[1:]),
        f"tran {convert.MAXIMUM_STEP:.3g} {run_length:.9g} 0 {convert.MAXIMUM_STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata currents.txt " + " ".join(columns[1:]),
        "rusage all",
        ".endc",
        ".end",
    ])
    return f"Gazdel supply current of each block\n.include {header}\n.include {cells}\n{body}\n{markers}\n{control}\n"


CONTENTS = {
    "bias": "current reference with start-up and its three 100 nA outputs",
    "clkgen": "clock generator and the phase lines",
    "dac": "feedback logic and reset drivers, with the DAC and reset lines",
    "integrator1": "OTA1 with its switches",
    "integrator2": "OTA2 with its switches",
    "refcore": "reference generator, comparator and SR latch, with the DAC charge from vref",
}


def note_text(currents, total, supply_current, window, options, cpu, command):
    rows = [f"| {block} | {CONTENTS[block]} | {value * 1e6:.3f} | {value / total:.1%} |"
            for block, value in currents.items()]
    paragraphs = [
        "# Block supply currents",
        "Every block of the modulator draws its current through its own vdd pin. The table gives each block's "
        f"current at typical process, {SUPPLY:g} V and {TEMPERATURE} C, averaged over {AVERAGED_PERIODS} whole clock "
        f"periods of a conversion at vin = {convert.INPUT:g} V DC. The reference core (refcore) is the netlist "
        "extracted from its layout with each device's fingers merged, and every other block is its schematic.",
        "\n".join(["| Block | Contents | Current at tt (uA) | Share |", "|---|---|---|---|", *rows,
                   f"| total | | {total * 1e6:.3f} | 100% |"]),
        "The bias cell's current includes the outputs ib1, ib2 and ib3 that it sources, so the OTAs and the reference "
        "generator, which mirror them, carry only the rest of their own current. A block also carries the charge of "
        "the lines and gates that it drives, so the clock generator's row includes the phase lines, and refcore's "
        "includes the DAC charge drawn from vref. The charge that C1 samples from vin comes from the input source "
        "and is in no row.",
        "## Measurement",
        "benches/currents.py writes a copy of the top level from spice/gazdel.spice, in which each block's vdd pin is "
        "moved to a net of its own and fed from the supply through a 0 V source. It fails if a block's instance or "
        "its vdd pin is not found, or if anything else on the top level is left on vdd. The testbench is the convert "
        "bench's: vdd is ramped from 0 V in 10 us, rst is released in the first phase 1 that starts 40 us after vdd "
        "passes 1.08 V, and "
        f"{CONVERTING_PERIODS} periods of conversion follow. Each current is the charge through its source over the "
        f"last {AVERAGED_PERIODS} periods ({window[0] * 1e6:.2f} to {window[1] * 1e6:.2f} us), divided by their "
        f"length. The supply source carried {supply_current * 1e6:.3f} uA over the same periods, and the script fails "
        f"where the sum of the blocks differs from it by more than {AGREEMENT:.1%}. The simulator options are the "
        f"configuration's ({options}).",
        f"The run of {date.today().isoformat()} (`{command}`) took {cpu:.0f} CPU s.",
    ]
    wrapped = [text if text.startswith(("#", "|")) else textwrap.fill(text, 115, break_on_hyphens=False)
               for text in paragraphs]
    return "\n\n".join(wrapped) + "\n"


def main(arguments):
    folder = Path(arguments[0] if arguments else ROOT / "build" / "currents").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = "python3 benches/currents.py" + (f" {arguments[0]}" if arguments else "")

    # Write the top level with split supplies, the cells and the header
    try:
        options = tomllib.loads(CONFIGURATION.read_text())["spice"]["options"]
        cells = cells_text()
        integrators = [(ROOT / "spice" / f"{name}.spice").read_text() for name in ("integrator1", "integrator2")]
        top, sources = split_supplies(TOP.read_text(), subcircuit_ports([cells, TOP.read_text()] + integrators),
                                      BLOCKS)
    except (KeyError, OSError, ValueError) as error:
        print(f"currents: {error}")
        return 1
    (folder / "gazdel_split.spice").write_text(top)
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(header_text(options))
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    print(f"currents: top level with {len(sources)} split supplies in {folder / 'gazdel_split.spice'}", flush=True)

    # Time the run from the convert bench's reset rule
    reset_end = convert.timing(SUPPLY)[0]
    first = math.ceil((reset_end - convert.CLOCK_START) / PERIOD)
    start = convert.CLOCK_START + (first + CONVERTING_PERIODS - AVERAGED_PERIODS) * PERIOD
    stop = convert.CLOCK_START + (first + CONVERTING_PERIODS) * PERIOD
    run_length = stop + PERIOD / 8
    branches = {block: f"v.xgazdel.{source}#branch" for block, source in sources.items()}
    columns = ["time", "vsupply#branch"] + list(branches.values())
    print(f"currents: rst released at {reset_end * 1e6:.2f} us, averaging from {start * 1e6:.2f} "
          f"to {stop * 1e6:.2f} us", flush=True)

    # Run with breakpoints at the clock generator's edges, and with denser ones if it stalls
    header, netlist = folder / "header.spice", folder / "cells.spice"
    deck = folder / "currents.sp"
    try:
        markers, edge_cpu = clocking.clock_markers(header, netlist, folder, SUPPLY, convert.CLOCK_START, run_length,
                                                   "currents")
        deck.write_text(deck_text(header, netlist, folder / "gazdel_split.spice", reset_end, run_length, markers,
                                  columns))
        print(f"currents: simulating {run_length * 1e6:.1f} us", flush=True)
        try:
            _, run_cpu = run_ngspice(deck, folder)
        except clocking.Stalled as stall:
            print(f"currents: {stall}; running again with breakpoints 1 ns apart around each edge", flush=True)
            deck.with_name("currents_stalled.log").write_text(deck.with_suffix(".log").read_text())
            markers, dense_cpu = clocking.clock_markers(header, netlist, folder, SUPPLY, convert.CLOCK_START,
                                                        run_length, "currents", clocking.DENSE_OFFSETS)
            deck.write_text(deck_text(header, netlist, folder / "gazdel_split.spice", reset_end, run_length, markers,
                                      columns))
            _, run_cpu = run_ngspice(deck, folder)
            edge_cpu += stall.cpu + dense_cpu
    except (RuntimeError, ValueError) as error:
        print(f"currents: {error}")
        return 1
    cpu = edge_cpu + run_cpu

    # Average each source's current over the window
    table = folder / "currents.txt"
    try:
        if not table.exists():
            raise ValueError("ngspice wrote no waveform table")
        data = bitstream.drop_repeated_times(bitstream.read_columns(table.read_text(), columns))
        times = data["time"]
        if times[-1] < run_length * (1 - 1e-6):
            raise ValueError(f"the run stopped at {times[-1] * 1e6:.2f} us")
        currents = {block: period_average(times, data[branch], start, PERIOD, AVERAGED_PERIODS)
                    for block, branch in branches.items()}
        supply_current = period_average(times, -data["vsupply#branch"], start, PERIOD, AVERAGED_PERIODS)
    except ValueError as error:
        print(f"currents: {error}")
        return 1
    total = sum(currents.values())

    # Report, and fail where the blocks do not add up to the supply
    for block, value in currents.items():
        print(f"current_{block}_ua = {value * 1e6:.4f}")
    print(f"current_total_ua = {total * 1e6:.4f}")
    print(f"current_supply_ua = {supply_current * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    if not supply_current > 0 or abs(total - supply_current) > AGREEMENT * supply_current:
        print(f"currents: the blocks' sum {total * 1e6:.4f} uA and the supply's {supply_current * 1e6:.4f} uA "
              f"differ by more than {AGREEMENT:.1%}")
        return 1
    NOTE.write_text(note_text(currents, total, supply_current, (start, stop), options, cpu, command))
    print(f"currents: wrote {NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
