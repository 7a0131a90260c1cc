# Model parameters from block simulations

import json
import time
from pathlib import Path

from gazdel import blocks, model, reference

OTAS = ("ota1", "ota2")


def _merge(parameters, result, block):
    """Fold one block's parameter keys into the file, refusing a key that two blocks give."""
    for key, value in result.items():
        if key in OTAS:
            section = parameters.setdefault(key, {})
            clash = set(section) & set(value)
            if clash:
                raise RuntimeError(f"{block} gives {key}.{sorted(clash)[0]} a second time")
            section.update(value)
        elif key in ("capacitors_f", "clock", "reference", "vref_noise", "comparator_offset_v",
                     "integrator1_offset_v"):
            if key in parameters:
                raise RuntimeError(f"{block} gives {key} a second time")
            parameters[key] = value


def measure(header, netlist, folder, supply, temperature, corner, inputs, report=print):
    """Every parameter of the model at this corner, from its own block runs in folder.

    inputs are the DC levels at which the reference core runs with their ideal bits. Returns the parameter file's
    dict, each block's result as it came (for printing) and each block's CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = {"corner": corner, "temperature_c": float(temperature)}
    results, cpu = {}, {}

    def run(name, function, *arguments):
        report(f"model: running {name}", flush=True)
        result = function(*arguments)
        if "cpu_s" not in result:
            raise RuntimeError(f"{name} gave no CPU time")
        results[name], cpu[name] = result, result["cpu_s"]
        _merge(parameters, result, name)
        report(f"model: {name} took {result['cpu_s']:.1f} CPU s", flush=True)
        return result

    # Run the clock, capacitors and both OTAs in their integrator networks
    clock = run("clock", blocks.clock, header, netlist, folder / "clock", supply)["clock"]
    run("capacitors", blocks.capacitors, header, netlist, folder / "capacitors", supply)
    for which in OTAS:
        run(which, blocks.ota, which, header, netlist, folder / which, supply, clock)

    # Run the first integrator's offset, the comparator, the reference core and vref's noise
    run("integrator1_offset", blocks.integrator1_offset, header, netlist, folder / "integrator1_offset", supply)
    run("comparator", reference.comparator_threshold, header, netlist, folder / "comparator", supply)
    run("reference", reference.reference_block, header, netlist, folder / "reference", supply, inputs)
    run("vref_noise", blocks.vref_noise, header, netlist, folder / "vref_noise", supply)

    # Check the whole file as the model reads it
    model.load_parameters(parameters)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters, results, cpu


def timed(function, *arguments, **keywords):
    """A call's result and the CPU seconds of this process that it took."""
    start = time.process_time()
    result = function(*arguments, **keywords)
    return result, time.process_time() - start
