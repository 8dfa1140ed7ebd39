#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from pulses import NS, ONSET_CURRENT, PHOTON_LEVEL, InputError, Record   # noqa: E402
from timing import ARMED_FRACTION, RELEASED_FRACTION, crossing, cycle, supply  # noqa: E402
import deadtime                                                 # noqa: E402
import events                                                   # noqa: E402
import icarus                                                   # noqa: E402

DECK = ROOT / "benches" / "model.spice"
SLOW_DECK = ROOT / "benches" / "model_slow.spice"
HELD_DECK = ROOT / "benches" / "model_held.spice"
EVENTS_BENCH = ROOT / "model" / "events_tb.sv"

FIT_VCON = [0.2, 0.4, 0.5, 0.7, 0.8, 1.0]     # pixels 1 to 6, the last two in the slow deck
SLOW_PIXELS = {"5", "6"}
CHECK_VCON = 0.6                               # pixel 7, never fitted
CRST_PIXEL = "8"                               # VCON 1.0 V, CRST edge in the hold-off
GATE_PIXEL = "9"                               # VCON 0.2 V, gate-OFF from 5 to 30 ns
LONG_PIXEL = "6"                               # the 1.0 V fit point, for the CRST check
FIT_LIMIT = 0.03                               # largest relative residual of a fit point
CRST_GAIN = 1.0 * NS                           # least that a CRST edge must shorten the cycle
GATE_OFF_FRACTION = 0.95                       # of VEX, the anode held by a gate-OFF
REARMED_MARGIN = 0.105                         # V below VEX, where the SPAD latches again
AVALANCHE_WINDOW = 0.3 * NS                    # photon to the onset it starts
GAP_RATIO = 1.1                                # least ratio of the near and far extensions
PARALLEL = 2                                   # ngspice runs at once

# Each model run counts at 100 arrivals per predicted dead time, so the wait after each cycle is
# 1% of it. The mean interval less the mean wait and the held cycles' share of the extension is
# the dead time.
ARRIVALS_PER_CYCLE = 100.0
MODEL_INTERVALS = 200

COLUMNS = (["time", "vdd", "vex", "det1", "out1", "crst8", "anode9", "rstx9", "gate9"]
           + [f"{name}{pixel}" for pixel in (1, 2, 3, 4, 7, 8) for name in ("iav", "anode", "rstx")])
SLOW_COLUMNS = ["time", "vdd", "vex"] + [f"{name}{pixel}" for pixel in SLOW_PIXELS
                                         for name in ("iav", "anode", "rstx")]
HELD_COLUMNS = ["time", "vdd", "vex", "iav", "anode", "rstx", "out", "ph"]
HELD_RECORDS = ["model_held_first.dat", "model_held.dat", "model_gap_near.dat",
                "model_gap_far.dat"]


class BenchError(Exception):
    pass


# TRANSISTORS

def write_deck(folder, source, header, netlist, corner):
    lines = source.read_text().splitlines()
    deck = folder / f"{source.stem}_run.spice"
    deck.write_text("\n".join([f"{lines[0]}, corner {corner}", f".include {header}",
                               f".include {netlist}"] + lines[1:]) + "\n")
    return deck


# Each deck runs in its own single-threaded ngspice in the deck's folder, at most limit at once
# and in the order given, so the longest should come first. A job is a deck and the records
# that it must write.
def run_decks(jobs, limit):
    environment = dict(os.environ, ROOT=str(ROOT))
    waiting = list(jobs)
    running = []
    while waiting or running:
        while waiting and len(running) < limit:
            deck, records = waiting.pop(0)
            log = deck.with_suffix(".log")
            with open(log, "w") as handle:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                           env=environment, stdout=handle,
                                           stderr=subprocess.STDOUT)
            running.append((process, log, records, time.monotonic()))
        finished = next((run for run in running if run[0].poll() is not None), None)
        if finished is None:
            time.sleep(0.2)
            continue
        running.remove(finished)
        process, log, records, start = finished
        print(f"{log.parent.name}/{log.stem}: {time.monotonic() - start:.0f} s")
        try:
            check_run(process, log, records)
        except BenchError:
            for process, _, _, _ in running:
                process.kill()
                process.wait()
            raise


def check_run(process, log, records):
    code = process.wait()
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
               or "aborted" in line.lower() or "timestep too small" in line.lower()]
    missing = [record.name for record in records if not record.exists()]
    if code != 0 or trouble or missing:
        raise BenchError(f"ngspice failed (exit {code}), see {log}"
                         + (f"; no {', '.join(missing)}" if missing else "")
                         + "".join(f"\n  {line}" for line in trouble[:10]))


# The slow fit points run in a deck of their own, so that the 3 us record carries two pixels
# instead of nine, and the held cycle follows it.
def block_jobs(folder, header, netlist, corner):
    return [(write_deck(folder, source, header, netlist, corner),
             [folder / name for name in records])
            for source, records in ((DECK, ["model.dat"]), (SLOW_DECK, ["model_slow.dat"]),
                                    (HELD_DECK, HELD_RECORDS))]


def block_records(folder):
    return ([Record(folder / "model.dat", COLUMNS), Record(folder / "model_slow.dat", SLOW_COLUMNS)]
            + [Record(folder / name, HELD_COLUMNS) for name in HELD_RECORDS])


def record_of(fast, slow, pixel):
    return slow if pixel in SLOW_PIXELS else fast


def ready_after(record, suffix, start):
    """The later of the anode arming and the reset letting go, after start (s)."""
    vex = supply(record, "vex")
    armed = crossing(record, record["anode" + suffix], ARMED_FRACTION * vex, False, start,
                     f"the anode{suffix} arming")
    risen = crossing(record, record["rstx" + suffix], RELEASED_FRACTION * vex, True, start,
                     f"the reset{suffix}")
    released = crossing(record, record["rstx" + suffix], RELEASED_FRACTION * vex, False, risen,
                        f"the reset{suffix} release")
    return max(armed, released)


def fixed_phases(record, slow):
    vdd, vex = supply(record, "vdd"), supply(record, "vex")
    phases = {}

    # onset to DET and OUT, and OUT's fall after the end of the cycle, at 0.2 V
    times = cycle(record, "1")
    onset, ready = times["onset"], times["onset"] + times["dead"]
    det = crossing(record, record["det1"], vdd / 2, True, onset, "DET rising")
    out = crossing(record, record["out1"], vdd / 2, True, onset, "OUT rising")
    fall = crossing(record, record["out1"], vdd / 2, False, out, "OUT falling")
    phases["onset_to_det_ns"] = (det - onset) / NS
    phases["onset_to_out_ns"] = (out - onset) / NS
    phases["out_fall_ns"] = (fall - ready) / NS

    # CRST edge in a hold-off at 1.0 V
    times = cycle(record, CRST_PIXEL)
    crst_ready = times["onset"] + times["dead"]
    edge = crossing(record, record["crst" + CRST_PIXEL], vdd / 2, True, times["onset"],
                    "the CRST edge")
    long_times = cycle(slow, LONG_PIXEL)
    if crst_ready > long_times["onset"] + long_times["dead"] - CRST_GAIN:
        raise BenchError(f"the CRST edge at {edge / NS:.3f} ns did not end the hold-off "
                         f"(ready at {crst_ready / NS:.3f} ns)")
    phases["crst_to_ready_ns"] = (crst_ready - edge) / NS

    # gate-ON after a gate-OFF longer than the hold-off
    suffix = GATE_PIXEL
    anode, gate = record["anode" + suffix], record["gate" + suffix]
    if anode[0] >= ARMED_FRACTION * vex or record["rstx" + suffix][0] >= RELEASED_FRACTION * vex:
        raise BenchError(f"the pixel{suffix} is not idle at time zero")
    falls = crossing(record, gate, vdd / 2, False, record.time[0], "GATE falling")
    rise = crossing(record, gate, vdd / 2, True, falls, "GATE rising")
    if record.at(anode, rise) < GATE_OFF_FRACTION * vex:
        raise BenchError(f"the gate-OFF left the anode{suffix} at "
                         f"{record.at(anode, rise):.3f} V, not at VEX")
    phases["gate_to_ready_ns"] = (ready_after(record, suffix, rise) - rise) / NS
    return phases


# HELD CYCLE
# The first record has one photon, and the second adds a photon just after its reset has pulled
# the anode 0.105 V below VEX. That avalanche is held until the reset lets go, and its own cycle
# ends held_extension_ns later than the undisturbed ready plus the dead time.

def held_phases(first, held):
    vex = supply(first, "vex")
    vdd = supply(first, "vdd")
    undisturbed = cycle(first)
    ready = undisturbed["onset"] + undisturbed["dead"]
    reset = crossing(first, first["rstx"], RELEASED_FRACTION * vex, True, undisturbed["onset"],
                     "the reset")
    rearmed = crossing(first, first["anode"], vex - REARMED_MARGIN, False, reset,
                       "the anode re-arming")
    if rearmed >= ready:
        raise BenchError(f"the anode re-armed at {rearmed / NS:.3f} ns, after the pixel was ready "
                         f"at {ready / NS:.3f} ns")

    photon = crossing(held, held["ph"], PHOTON_LEVEL, True, rearmed - AVALANCHE_WINDOW,
                      "the photon after re-arming")
    if not rearmed <= photon < ready:
        raise BenchError(f"the photon at {photon / NS:.3f} ns is outside the re-armed window "
                         f"from {rearmed / NS:.3f} to {ready / NS:.3f} ns")
    onset = crossing(held, held["iav"], ONSET_CURRENT, True, photon, "the held avalanche")
    if onset > photon + AVALANCHE_WINDOW:
        raise BenchError(f"the photon at {photon / NS:.3f} ns started no avalanche within "
                         f"{AVALANCHE_WINDOW / NS:g} ns")
    let_go = crossing(held, held["rstx"], RELEASED_FRACTION * vex, False, onset,
                      "the release that held the avalanche")
    pulse = crossing(held, held["out"], vdd / 2, True, let_go, "the held avalanche's pulse")
    reset = crossing(held, held["rstx"], RELEASED_FRACTION * vex, True, let_go,
                     "the held cycle's reset")
    if pulse > reset:
        raise BenchError(f"the held avalanche gave no pulse before its reset at "
                         f"{reset / NS:.3f} ns")
    armed = crossing(held, held["anode"], ARMED_FRACTION * vex, False, reset,
                     "the anode arming after the held cycle")
    released = crossing(held, held["rstx"], RELEASED_FRACTION * vex, False, reset,
                        "the held cycle's release")
    return {"rearm_to_ready_ns": (ready - rearmed) / NS,
            "held_extension_ns": (max(armed, released) - ready - undisturbed["dead"]) / NS,
            "held_release_delay_ns": (let_go - undisturbed["released"]) / NS}


# EARLY CYCLES
# A second photon 0.1 ns and 2 ns after the undisturbed ready starts a cycle that runs longer
# than the undisturbed one, because the hold-off's starving node is still recharging. The model
# adds gap_extension_ns * exp(-gap / gap_decay_ns), which these two cycles fix.

def early_cycle(first, record):
    """The gap (s) from the undisturbed ready to the second onset, and how much longer (s) than
    the undisturbed cycle the second runs."""
    vex = supply(first, "vex")
    undisturbed = cycle(first)
    ready = undisturbed["onset"] + undisturbed["dead"]
    photon = crossing(record, record["ph"], PHOTON_LEVEL, True, undisturbed["onset"] + NS,
                      f"the second photon in {record.name}")
    if photon < ready:
        raise BenchError(f"the photon at {photon / NS:.3f} ns in {record.name} comes before the "
                         f"pixel is ready at {ready / NS:.3f} ns")
    onset = crossing(record, record["iav"], ONSET_CURRENT, True, photon,
                     f"the second avalanche in {record.name}")
    if onset > photon + AVALANCHE_WINDOW:
        raise BenchError(f"the photon at {photon / NS:.3f} ns in {record.name} started no "
                         f"avalanche within {AVALANCHE_WINDOW / NS:g} ns")
    reset = crossing(record, record["rstx"], RELEASED_FRACTION * vex, True, onset,
                     f"the second reset in {record.name}")
    armed = crossing(record, record["anode"], ARMED_FRACTION * vex, False, reset,
                     f"the second arming in {record.name}")
    released = crossing(record, record["rstx"], RELEASED_FRACTION * vex, False, reset,
                        f"the second release in {record.name}")
    return onset - ready, max(armed, released) - onset - undisturbed["dead"]


def gap_phases(first, near, far):
    (near_gap, near_extra), (far_gap, far_extra) = early_cycle(first, near), early_cycle(first, far)
    if not near_gap < far_gap:
        raise BenchError(f"the near gap ({near_gap / NS:.3f} ns) is not shorter than the far gap "
                         f"({far_gap / NS:.3f} ns)")
    if not (far_extra > 0 and near_extra > GAP_RATIO * far_extra):
        raise BenchError(f"a cycle {near_gap / NS:.3f} ns after ready runs "
                         f"{near_extra / NS:.4f} ns longer and one {far_gap / NS:.3f} ns after it "
                         f"{far_extra / NS:.4f} ns, too alike or too small to fix a falling "
                         f"exponential")
    decay = (far_gap - near_gap) / math.log(near_extra / far_extra)
    return {"gap_extension_ns": near_extra * math.exp(near_gap / decay) / NS,
            "gap_decay_ns": decay / NS}


# TABLE ROW

def table_row(folder, corner, vdd, temp):
    """Fit and phases from the block runs in folder, printed, and the row with the dead time at
    the held-out VCON."""
    record, slow, first, held, near, far = block_records(folder)
    points = [(vcon, cycle(record_of(record, slow, str(pixel)), str(pixel))["dead"] / NS)
              for pixel, vcon in enumerate(FIT_VCON, 1)]
    check = cycle(record, str(len(FIT_VCON) + 1))["dead"] / NS
    phases = fixed_phases(record, slow)
    held_cycle = dict(held_phases(first, held), **gap_phases(first, near, far))

    card = deadtime.fit(points, vdd, temp, slope=deadtime.CARD_SLOPE)
    result = deadtime.fit(points, vdd, temp)
    print(f"transistors at {corner}: " + ", ".join(f"{vcon:g} V {dead:.4g} ns"
                                                  for vcon, dead in points)
          + f"; held out {CHECK_VCON:g} V {check:.4g} ns")
    for label, trial in (("n from the card", card), ("n fitted", result)):
        print(f"fit, {label}: n {trial['n']:.4f}, VT {trial['vt']:.4f} V, "
              f"K {trial['k_ns']:.5g} ns, T_FIXED {trial['t_fixed_ns']:.4f} ns; residuals "
              + ", ".join(f"{vcon:g} V {residual * 100:+.2f}%"
                          for vcon, residual in trial["residuals"]))
    worst_vcon, worst = result["worst"]
    print(f"fit_worst_pct = {worst * 100:.4f}")
    if abs(worst) > FIT_LIMIT:
        raise BenchError(f"the fit misses {worst_vcon:g} V by {worst * 100:+.2f}%, over "
                         f"{FIT_LIMIT * 100:g}%")

    row = dict(phases, corner=corner, vdd=vdd, temp=temp, n=result["n"], vt=result["vt"],
               k_ns=result["k_ns"], t_fixed_ns=result["t_fixed_ns"],
               **{name: held_cycle[name] for name in ("rearm_to_ready_ns", "held_extension_ns",
                                                      "gap_extension_ns", "gap_decay_ns")})
    for name, value in list(phases.items()) + list(held_cycle.items()):
        print(f"{name} = {value:.4f}")
    return row, check


def write_row(folder, row, writer):
    table = folder / "model_row.csv"
    deadtime.write_table(table, [row], f"Written by {writer} at corner {row['corner']}")
    print(f"table row ({table}): " + ",".join(deadtime.format_row(row)))
    return table


# MODEL

def model_dead_time(compiled, folder, vcon, row, name):
    rate = ARRIVALS_PER_CYCLE / deadtime.dead_time(vcon, row)
    path = folder / f"events_{name}.txt"
    icarus.run_bench(compiled, {"vcon": f"{vcon:g}", "rate": f"{rate:.9g}", "pdp": 1, "dcr": 0,
                                "counts": MODEL_INTERVALS + 1, "events": path})
    return events.dead_time(events.read_events(path)["out"], rate, row["rearm_to_ready_ns"],
                            row["held_extension_ns"], row["gap_extension_ns"],
                            row["gap_decay_ns"])


def environment():
    """Folder, header, netlist, corner, VDD and temperature from signoff, or a KeyError or
    ValueError."""
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def main():
    try:
        folder, header, netlist, corner, vdd, temp = environment()
    except (KeyError, ValueError) as error:
        print(f"model.py: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        run_decks(block_jobs(folder, header, netlist, corner), PARALLEL)
        row, check = table_row(folder, corner, vdd, temp)
        table = write_row(folder, row, "benches/model.py")
    except (InputError, BenchError, deadtime.TableError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # MODEL RUNS
    try:
        compiled = folder / "events_tb.vvp"
        icarus.compile_bench([EVENTS_BENCH], compiled, {"TABLE": icarus.quoted(table),
                                                        "CORNER": icarus.quoted(corner)})
        model = {vcon: model_dead_time(compiled, folder, vcon, row, f"{vcon:g}V")
                 for vcon in (CHECK_VCON, FIT_VCON[0], FIT_VCON[-1])}
    except (icarus.IcarusError, events.EventError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print(f"tdead_0v6_ns = {check:.4f}")
    print(f"model_tdead_0v6_ns = {model[CHECK_VCON]:.4f}")
    print(f"tdead_error_pct = {(model[CHECK_VCON] - check) / check * 100:.4f}")
    print(f"ratio = {model[FIT_VCON[-1]] / model[FIT_VCON[0]]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
