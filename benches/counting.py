#!/usr/bin/env python3
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model as model_bench                                    # noqa: E402
from pulses import NS, InputError, Record, output_pulses       # noqa: E402
import deadtime                                                 # noqa: E402
import events                                                   # noqa: E402
import icarus                                                   # noqa: E402

DECK = ROOT / "benches" / "counting.spice"
VCON = 0.2
COLUMNS = ["time", "out", "iav", "ph", "anode", "rstx", "vdd", "vex"]

# TRAINS
# Each rate has its own seed and length, so that it gives at least MIN_PULSES pulses at the
# slowest corner (ss_hot, about 0.1 counts/ns at every rate) with some room. Photons start at
# START, once the operating point has settled, and the run ends TAIL after the last one.
# photons per ns, tag, seed, last photon (ns)
TRAINS = [(4.0, "4", 41, 600.0), (1.0, "1", 11, 700.0), (0.3, "0p3", 3, 800.0)]
START = 5.0             # ns
TAIL = 3.0              # ns
MIN_PULSES = 60
RESOLUTION = 0.001      # ns, the model's time step and the PWL's grid

# Each photon is a PWL pulse that crosses 0.5 V rising at its time and stays above it for
# 20 ps. Photons whose pulses would overlap or touch share one pulse.
EDGE = 10               # ps
HIGH = 10               # ps

# The log pairs a model pulse with a transistor pulse within MATCH of it, to show where they part.
MATCH = 0.5             # ns
SHOWN = 10
PARALLEL = 4            # ngspice runs at once


class BenchError(Exception):
    pass


# STIMULUS

def poisson_train(rate, seed, stop):
    """Photon times (ns) of a Poisson process at rate (per ns) from START to stop, on the grid."""
    draw = random.Random(seed)
    times = []
    moment = START
    while True:
        moment += draw.expovariate(rate)
        if moment > stop:
            break
        rounded = round(round(moment / RESOLUTION) * RESOLUTION, 6)
        if not times or rounded > times[-1]:
            times.append(rounded)
    return times


# The pulses are laid out in whole picoseconds, so that touching pulses are found exactly.
def photon_source(times):
    groups = []
    for moment in (round(moment * 1000) for moment in times):
        if groups and moment - EDGE // 2 <= groups[-1][1] + HIGH + 3 * EDGE // 2:
            groups[-1][1] = moment
        else:
            groups.append([moment, moment])
    points = [(0, 0)]
    for first, last in groups:
        points += [(first - EDGE // 2, 0), (first + EDGE // 2, 1),
                   (last + EDGE // 2 + HIGH, 1), (last + 3 * EDGE // 2 + HIGH, 0)]
    return (["vph ph 0 pwl("] + [f"+ {moment / 1000:.4f}n {level}" for moment, level in points]
            + ["+ )"])


def train_job(folder, header, netlist, corner, tag, times):
    run = folder / f"rate_{tag}"
    run.mkdir(exist_ok=True)
    stop = times[-1] + TAIL
    (run / "train.spice").write_text("\n".join(
        [f"* Photon train at {tag} per ns, written by benches/counting.py"] + photon_source(times)
        + [f".param tstop={stop:.4f}e-9"]) + "\n")
    (run / "arrivals.txt").write_text("".join(f"{moment:.3f}\n" for moment in times))
    deck = model_bench.write_deck(run, DECK, header, netlist, corner)
    return deck, [run / "counting.dat"]


# MEASURES

def transistor_pulses(path):
    return [moment / NS for moment in output_pulses(Record(path, COLUMNS))]


def model_pulses(compiled, run, stop):
    path = run / "model_events.txt"
    icarus.run_bench(compiled, {"vcon": VCON, "rate": 0, "pdp": 1, "dcr": 0,
                                "span_ns": f"{stop:.4f}", "arrivals": run / "arrivals.txt",
                                "events": path})
    return events.read_events(path)["out"]


def unmatched(first, second):
    """Pulses of each list with no pulse of the other within MATCH, pairing in time order."""
    alone_first, alone_second = [], []
    position = 0
    for moment in first:
        while position < len(second) and second[position] < moment - MATCH:
            alone_second.append(second[position])
            position += 1
        if position < len(second) and second[position] <= moment + MATCH:
            position += 1
        else:
            alone_first.append(moment)
    return alone_first, alone_second + list(second[position:])


def count_error(counts):
    """(tag, percent) of the model's count less the transistors', of largest magnitude.

    counts maps a rate's tag to (transistor pulses, model pulses)."""
    if not counts:
        raise BenchError("no rates to compare")
    errors = []
    for tag, (transistors, model) in counts.items():
        if transistors < MIN_PULSES:
            raise BenchError(f"the train at {tag} per ns gave {transistors} pulses, fewer than "
                             f"{MIN_PULSES}")
        errors.append((tag, (model - transistors) / transistors * 100))
    return max(errors, key=lambda item: abs(item[1]))


# BENCH

def main():
    try:
        folder, header, netlist, corner, vdd, temp = model_bench.environment()
    except (KeyError, ValueError) as error:
        print(f"counting.py: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    trains = {tag: poisson_train(rate, seed, stop) for rate, tag, seed, stop in TRAINS}
    try:
        # the longest runs first
        jobs = [train_job(folder, header, netlist, corner, tag, times)
                for tag, times in trains.items()]
        blocks = model_bench.block_jobs(folder, header, netlist, corner)
        model_bench.run_decks(jobs[:1] + blocks[:1] + jobs[1:] + blocks[1:], PARALLEL)
        row, _ = model_bench.table_row(folder, corner, vdd, temp)
        table = model_bench.write_row(folder, row, "benches/counting.py")
        print(f"model dead time at {VCON:g} V: {deadtime.dead_time(VCON, row):.4f} ns")
        measured = {tag: transistor_pulses(job[1][0]) for tag, job in zip(trains, jobs)}

        compiled = folder / "events_tb.vvp"
        icarus.compile_bench([model_bench.EVENTS_BENCH], compiled,
                             {"TABLE": icarus.quoted(table), "CORNER": icarus.quoted(corner)})
        modelled = {tag: model_pulses(compiled, folder / f"rate_{tag}", times[-1] + TAIL)
                    for tag, times in trains.items()}
    except (InputError, model_bench.BenchError, deadtime.TableError, icarus.IcarusError,
            events.EventError) as error:
        print(f"counting.py: {error}", file=sys.stderr)
        return 1

    counts = {}
    for tag, times in trains.items():
        transistors, model = measured[tag], modelled[tag]
        counts[tag] = (len(transistors), len(model))
        only_transistors, only_model = unmatched(transistors, model)
        print(f"{tag} per ns: {len(times)} photons from {times[0]:.3f} to {times[-1]:.3f} ns; "
              f"{len(only_transistors)} pulses of the transistors and {len(only_model)} of the "
              f"model unmatched within {MATCH:g} ns")
        for name, alone in (("transistors", only_transistors), ("model", only_model)):
            if alone:
                print(f"  only the {name}: " + ", ".join(f"{moment:.3f}"
                                                        for moment in alone[:SHOWN])
                      + (" ..." if len(alone) > SHOWN else ""))
        print(f"photons_{tag} = {len(times)}")
        print(f"pulses_{tag}_transistors = {len(transistors)}")
        print(f"pulses_{tag}_model = {len(model)}")

    try:
        tag, worst = count_error(counts)
    except BenchError as error:
        print(f"counting.py: {error}", file=sys.stderr)
        return 1
    print(f"worst at {tag} per ns")
    print(f"count_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
