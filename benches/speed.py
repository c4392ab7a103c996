"""Simulation speed of the whole converter at one corner: CPU-seconds per simulated us.

Device evaluations per clock cycle are the MOSFET instances of the deck that ngspice expanded
times its Newton iterations per cycle; an instance with m counts once, since ngspice evaluates it
once. A benchmark: it prints figures and judges nothing."""

import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
import whole
from harness import PERIOD

# two conversions after the reset cycles, off the decision thresholds
INPUTS = [0.1579, -0.2763]
# three test points after the settling cycles
POINTS = [(0.41, 1, 1, 1), (0.05, 0, 0, 0), (-0.22, 0, 0, -1)]
# the kit's MOSFETs are OSDI devices of these model types
MOSFET_MODELS = {"psp103va", "pspnqs103va"}
LISTING = "expanded.txt"
COUNTERS = {"points": "transient timepoints", "accepted": "accepted timepoints",
            "rejected": "rejected timepoints", "iterations": "transient iterations"}


def with_accounting(job):
    """The job's deck with ngspice's own counters and its expanded netlist written after the transient."""
    name, text = job
    if text.count("\n.endc") != 1:
        raise harness.BenchError(f"{name}: no single control section")
    return name, text.replace("\n.endc", f"\nrusage all\nlisting e > {LISTING}\n.endc")


def mosfets(path):
    """MOSFET instances in ngspice's expanded listing of a deck.

    A device line names its model after its nets; the model's type comes from the .model lines
    that the expansion writes for each instance of the kit's subcircuits."""
    path = Path(path)
    if not path.exists():
        raise harness.BenchError(f"{path} missing")
    types, devices = {}, []
    with path.open(errors="replace") as listing:
        for line in listing:
            match = re.match(r"^\s*\d+\s*:\s*(\S+)\s+(.*)", line)
            if not match:
                continue
            first, rest = match.group(1).lower(), match.group(2).lower().split()
            if first == ".model":
                if len(rest) < 2:
                    raise harness.BenchError(f"{path}: cannot read '{line.strip()[:80]}'")
                types[rest[0]] = rest[1]
            elif first[0] in "mn":
                names = []
                for word in rest:
                    if "=" in word:
                        break
                    names.append(word)
                if len(names) < 2:
                    raise harness.BenchError(f"{path}: no nets and model in '{line.strip()[:80]}'")
                devices.append((first, names[-1]))
    count = 0
    for name, model in devices:
        if model not in types:
            raise harness.BenchError(f"{path}: model {model} of {name} not in the listing")
        count += name[0] == "m" or types[model] in MOSFET_MODELS
    if count == 0:
        raise harness.BenchError(f"{path}: no MOSFET in the listing")
    return count


def counters(folder):
    log = (folder / "run.log").read_text(errors="replace").lower()
    found = {}
    for key, label in COUNTERS.items():
        match = re.search(rf"^{label}\s*=\s*(\d+)", log, re.M)
        if not match:
            raise harness.BenchError(f"{folder}: '{label}' not in the log")
        found[key] = int(match.group(1))
    return found


def stop_time(text):
    match = re.search(r"^tran \S+ (\S+)", text, re.M)
    if not match:
        raise harness.BenchError("no tran line in the deck")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("transient", choices=["whole", "forced"])
    args = parser.parse_args()
    env = harness.environment()

    if args.transient == "whole":
        job = whole.deck(env, INPUTS, "whole", whole.sequencer(env))
    else:
        job = forced.deck(env, POINTS, "forced")
    job = with_accounting(job)
    simulated = stop_time(job[1])

    # the run's own ngspice process is the only child of this one
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder, = harness.run(env, [job], workers=1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if args.transient == "whole":
        results, _, _ = whole.decisions(folder, len(INPUTS), env["vdd"])
        for x, d in zip(INPUTS, results):
            print(f"input {x:+.4f} V: decisions {' '.join(f'{v:+d}' for v in d)}")

    count = counters(folder)
    devices = mosfets(folder / LISTING)
    # the listing holds every model card once per instance: tens of MB
    (folder / LISTING).unlink()
    cycles = simulated / PERIOD
    harness.report("simulated_us", simulated * 1e6)
    harness.report("cpu_s", cpu)
    harness.report("cpu_s_per_us", cpu / (simulated * 1e6))
    harness.report("points_per_cycle", count["points"] / cycles)
    harness.report("rejected_per_cycle", count["rejected"] / cycles)
    harness.report("iterations_per_point", count["iterations"] / count["points"])
    harness.report("iterations_per_cycle", count["iterations"] / cycles)
    harness.report("mosfets", devices)
    harness.report("evaluations_per_cycle", devices * count["iterations"] / cycles)


if __name__ == "__main__":
    harness.entry(main, "speed")
