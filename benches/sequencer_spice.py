#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pulses import InputError, Record  # noqa: E402

NS = 1e-9
ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "rtl" / "sequencer.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "sequencer_spice_tb.sv"]
SIGNALS = ["gate", "crst"]

# A SPICE edge must follow its Icarus edge by no more than a clock-to-output delay. At typical
# that is a flop and an XOR, near 0.4 ns, and a quarter of the 4 ns bit still tells an edge on
# the wrong clock edge (half a bit away) from a slow one.
TOLERANCE = 1.0 * NS

CLOCK_START = 1.0     # ns, first rising edge
RELEASE = 0.5         # ns, rst_n rises
EDGE = 0.1            # ns, clock and rst_n

# name: mode, width, phase, bit (ns)
CASES = {
    "clock_driven": (1, 0, 0, 4.0),
    "gated_one_bit": (2, 0, 2, 4.0),
    "gated_wrapped": (2, 2, 3, 4.0),
    "free_running": (0, 0, 0, 4.0),
    "off": (3, 1, 1, 4.0),
    "clocked_bench": (1, 0, 0, 10.0),
    "gated_bench": (2, 1, 1, 20.0),
}
FRAMES = 2


# The run stops a quarter bit after a rising edge, so that no edge is cut off at its end.
def stop_time(bit):
    return CLOCK_START + (2 + 4 * FRAMES) * bit + bit / 4


class TraceError(Exception):
    pass


# TRACES
# A trace is, for each signal, its first level and its edges as (time in s, new level).

def icarus_trace(text, stop):
    levels, edges, ended = {}, {name: [] for name in SIGNALS}, None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "end" and len(fields) == 2:
                ended = float(fields[1])
                continue
            name, time, level = fields
            time = float(time) * NS
        except ValueError:
            raise TraceError(f"Icarus trace line {number}: cannot parse '{line}'")
        if name not in SIGNALS or level not in ("0", "1", "x", "z"):
            raise TraceError(f"Icarus trace line {number}: cannot parse '{line}'")
        if level in "xz":
            if name in levels:
                raise TraceError(f"Icarus trace line {number}: {name} unknown after it was set")
            continue
        if name not in levels:
            levels[name] = int(level)
        elif int(level) != (edges[name][-1][1] if edges[name] else levels[name]):
            edges[name].append((time, int(level)))
    if ended is None or ended < stop:
        raise TraceError(f"Icarus trace ends before {stop:g} ns")
    missing = [name for name in SIGNALS if name not in levels]
    if missing:
        raise TraceError(f"Icarus trace never sets {', '.join(missing)}")
    return {name: (levels[name], edges[name]) for name in SIGNALS}


def spice_trace(record, columns, stop):
    if record.time[-1] < stop * NS * (1 - 1e-6):
        raise TraceError(f"{record.name} ends at {record.time[-1] / NS:.3f} ns, before {stop:g} ns")
    trace = {}
    for name, column in zip(SIGNALS, columns):
        half = [value - supply / 2 for value, supply in zip(record[column], record["vdd"])]
        rises = record.crossings(half)
        falls = record.crossings(half, rising=False)
        edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
        trace[name] = (int(half[0] > 0), edges)
    return trace


# COMPARISON
# Each Icarus edge takes the first unused SPICE edge of its polarity that follows it within the
# tolerance. The tolerance is under half a bit, so matched edges keep their order.

def compare(reference, candidate, tolerance=TOLERANCE):
    mismatches = []
    for name in SIGNALS:
        first, wanted = reference[name]
        start, found = candidate[name]
        if first != start:
            mismatches.append(f"{name} starts at {start}, not {first}")
        used = set()
        for time, level in wanted:
            match = next((index for index, (when, new) in enumerate(found)
                          if index not in used and new == level and time <= when <= time + tolerance),
                         None)
            if match is None:
                mismatches.append(f"{name} {'rise' if level else 'fall'} at {time / NS:.3f} ns "
                                  f"has no SPICE edge within {tolerance / NS:g} ns")
            else:
                used.add(match)
        for index, (when, level) in enumerate(found):
            if index not in used:
                mismatches.append(f"{name} {'rise' if level else 'fall'} at {when / NS:.3f} ns "
                                  f"in SPICE has no Icarus edge")
    return mismatches


# DECK
# One run for each case, each sequencer driving a kit inverter on GATE and one on CRST. The
# 100 ps step holds while edges are in flight and lets the quiet half bits go fast.

def deck(header, kit, mode, width, phase, bit):
    ties = [(value >> shift) & 1 for value in (mode, width, phase) for shift in (1, 0)]
    pins = " ".join("vdd" if tie else "0" for tie in ties)
    return "\n".join([
        f"* Sequencer netlist against its RTL, MODE {mode}, WIDTH {width}, PHASE {phase}",
        f".include {header}",
        f".include {kit}",
        f".include {NETLIST}",
        "vsupply vdd 0 {vdd}",
        f"vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_START - EDGE / 2:g}n {EDGE:g}n {EDGE:g}n "
        f"{bit / 2 - EDGE:g}n {bit:g}n)",
        "rclk clk_src clk 500",
        f"vrstn rstn_src 0 pwl(0 0 {RELEASE - EDGE / 2:g}n 0 {RELEASE + EDGE / 2:g}n {{vdd}})",
        "rrstn rstn_src rst_n 500",
        f"xsequencer clk rst_n {pins} gate crst vdd 0 sequencer",
        "xgate_load gate 0 0 vdd vdd gate_load sky130_fd_sc_hd__inv_1",
        "xcrst_load crst 0 0 vdd vdd crst_load sky130_fd_sc_hd__inv_1",
        ".control",
        "set num_threads=1",
        f"tran 100p {stop_time(bit):g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sequencer_spice.dat v(gate) v(crst) v(vdd)",
        "quit",
        ".endc",
        ".end",
        ""])


def run(command, log, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise TraceError(f"cannot run {command[0]}: {error.strerror}")
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TraceError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout + done.stderr


def simulate(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise TraceError("SIGNOFF_HEADER is not set; run this through signoff")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    for path in (Path(header), kit, NETLIST, *SOURCES):
        if not path.exists():
            raise TraceError(f"{path} is missing")

    run(["iverilog", "-g2012", "-o", "sequencer_spice.vvp", *map(str, SOURCES)],
        "iverilog.log", folder)
    results = {}
    for name, (mode, width, phase, bit) in CASES.items():
        case = folder / name
        case.mkdir(exist_ok=True)
        stop = stop_time(bit)
        settings = [f"+bit={bit:g}", f"+clock_start={CLOCK_START:g}", f"+release={RELEASE:g}",
                    f"+stop={stop:g}", f"+mode={mode}", f"+width={width}", f"+phase={phase}"]
        output = run(["vvp", "-n", str(folder / "sequencer_spice.vvp"), *settings],
                     "icarus.log", case)
        reference = icarus_trace(output, stop)

        (case / "run.spice").write_text(deck(header, kit, mode, width, phase, bit))
        log = run(["ngspice", "-b", "run.spice"], "ngspice.log", case)
        errors = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
        if errors:
            raise TraceError(f"ngspice in {case}: {errors[0]}")
        try:
            record = Record(case / "sequencer_spice.dat", ["time", "v(gate)", "v(crst)", "v(vdd)"])
        except InputError as error:
            raise TraceError(str(error))
        record.columns["vdd"] = record["v(vdd)"]
        candidate = spice_trace(record, ["v(gate)", "v(crst)"], stop)
        results[name] = (reference, candidate)
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = simulate(folder)
    except TraceError as error:
        print(f"sequencer_spice.py: {error}", file=sys.stderr)
        return 1

    total, edges = 0, 0
    for name, (reference, candidate) in results.items():
        mismatches = compare(reference, candidate)
        edges += sum(len(reference[signal][1]) for signal in SIGNALS)
        total += len(mismatches)
        for mismatch in mismatches:
            print(f"{name}: {mismatch}")
    print(f"edges_compared = {edges}")
    print(f"edge_mismatches = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
