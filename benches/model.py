#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from pulses import NS, InputError, Record                      # noqa: E402
from timing import ARMED_FRACTION, RELEASED_FRACTION, crossing, cycle, supply  # noqa: E402
import deadtime                                                 # noqa: E402
import events                                                   # noqa: E402
import icarus                                                   # noqa: E402

DECK = ROOT / "benches" / "model.spice"
SLOW_DECK = ROOT / "benches" / "model_slow.spice"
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

# Each model run counts at 100 arrivals per predicted dead time, so the wait after each cycle is
# 1% of it, and the mean interval less the mean wait is the dead time.
ARRIVALS_PER_CYCLE = 100.0
MODEL_INTERVALS = 200

COLUMNS = (["time", "vdd", "vex", "det1", "out1", "crst8", "anode9", "rstx9", "gate9"]
           + [f"{name}{pixel}" for pixel in (1, 2, 3, 4, 7, 8) for name in ("iav", "anode", "rstx")])
SLOW_COLUMNS = ["time", "vdd", "vex"] + [f"{name}{pixel}" for pixel in SLOW_PIXELS
                                         for name in ("iav", "anode", "rstx")]


class BenchError(Exception):
    pass


# TRANSISTORS

def write_deck(folder, source, header, netlist, corner):
    lines = source.read_text().splitlines()
    deck = folder / f"{source.stem}_run.spice"
    deck.write_text("\n".join([f"{lines[0]}, corner {corner}", f".include {header}",
                               f".include {netlist}"] + lines[1:]) + "\n")
    return deck


# The slow fit points run beside the others, each deck in its own single-threaded ngspice, so
# that the 3 us record carries two pixels instead of nine.
def simulate(folder, header, netlist, corner):
    environment = dict(os.environ, ROOT=str(ROOT))
    runs = []
    for source, record in ((DECK, "model.dat"), (SLOW_DECK, "model_slow.dat")):
        deck = write_deck(folder, source, header, netlist, corner)
        log = folder / f"{source.stem}.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                       stdout=handle, stderr=subprocess.STDOUT)
        runs.append((process, log, folder / record))

    records = []
    for process, log, record in runs:
        code = process.wait()
        text = log.read_text(errors="replace")
        trouble = [line for line in text.splitlines()
                   if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                   or "aborted" in line.lower() or "timestep too small" in line.lower()]
        if code != 0 or trouble or not record.exists():
            raise BenchError(f"ngspice failed (exit {code}), see {log}"
                             + "".join(f"\n  {line}" for line in trouble[:10]))
        records.append(record)
    return records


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


# MODEL

def model_dead_time(compiled, folder, vcon, predicted, name):
    rate = ARRIVALS_PER_CYCLE / predicted
    path = folder / f"events_{name}.txt"
    icarus.run_bench(compiled, {"vcon": f"{vcon:g}", "rate": f"{rate:.9g}", "pdp": 1, "dcr": 0,
                                "counts": MODEL_INTERVALS + 1, "events": path})
    return events.dead_time(events.read_events(path)["out"], rate)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model.py: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        fast_path, slow_path = simulate(folder, header, netlist, corner)
        record, slow = Record(fast_path, COLUMNS), Record(slow_path, SLOW_COLUMNS)
        points = [(vcon, cycle(record_of(record, slow, str(pixel)), str(pixel))["dead"] / NS)
                  for pixel, vcon in enumerate(FIT_VCON, 1)]
        check = cycle(record, str(len(FIT_VCON) + 1))["dead"] / NS
        phases = fixed_phases(record, slow)
    except (InputError, BenchError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # FIT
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
        print(f"model.py: the fit misses {worst_vcon:g} V by {worst * 100:+.2f}%, over "
              f"{FIT_LIMIT * 100:g}%", file=sys.stderr)
        return 1

    row = dict(phases, corner=corner, vdd=vdd, temp=temp, n=result["n"], vt=result["vt"],
               k_ns=result["k_ns"], t_fixed_ns=result["t_fixed_ns"])
    table = folder / "model_row.csv"
    deadtime.write_table(table, [row], f"Written by benches/model.py at corner {corner}")
    print(f"table row ({table}): " + ",".join(deadtime.format_row(row)))
    for name, value in phases.items():
        print(f"{name} = {value:.4f}")

    # MODEL RUNS
    try:
        compiled = folder / "events_tb.vvp"
        icarus.compile_bench([EVENTS_BENCH], compiled, {"TABLE": icarus.quoted(table),
                                                        "CORNER": icarus.quoted(corner)})
        model = {vcon: model_dead_time(compiled, folder, vcon, deadtime.dead_time(vcon, row),
                                       f"{vcon:g}V")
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
