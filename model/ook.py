#!/usr/bin/env python3
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import deadtime   # noqa: E402
import events     # noqa: E402
import icarus     # noqa: E402

BENCH = icarus.ROOT / "model" / "ook_tb.sv"
SEQUENCER = icarus.ROOT / "rtl" / "sequencer.sv"
TABLE = icarus.ROOT / "model" / "corners.csv"
CORNER = "tt"

# SETTINGS
# From "Time-Controlled SPAD Receivers in Optical Wireless Communication System", Section III:
# 10 ns dead time, PDE 38%, 64 pixels in the array and light at 420 nm (7.138e14 Hz). A 1 is
# 9 nW on the array, a 0 is no light.
PLANCK = 6.62607015e-34
FREQUENCY = 7.138e14        # Hz
PIXELS = 64
POWER_ONE = 9e-9            # W on the array
DEAD_TIME = 10.0            # ns
PDP = 0.38
DCR = 1e-4                  # per ns
RATE_ONE = POWER_ONE / (PIXELS * PLANCK * FREQUENCY) * 1e-9   # photons per ns at one pixel
RATE_ZERO = 0.0
COUNTED_BITS = 10000

FREE_RUNNING, CLOCK_DRIVEN, TIME_GATED = 0, 1, 2
MODE_NAMES = {FREE_RUNNING: "free-running", CLOCK_DRIVEN: "clock-driven",
              TIME_GATED: "time-gated, one-bit window in four"}
CASES = [(FREE_RUNNING, 15.0), (CLOCK_DRIVEN, 15.0), (FREE_RUNNING, 5.0), (TIME_GATED, 5.0)]


# REFERENCE EQUATIONS
# Counts in a window of length T that opens on a ready pixel, non-paralyzable dead time:
# P(N >= k) = P(Poisson(L (T - (k - 1) Td)) >= k), the distribution of equations (1) and (2).

def poisson_below(count, mean):
    term, total = math.exp(-mean), 0.0
    for index in range(count):
        total += term
        term *= mean / (index + 1)
    return total


def fresh_window(rate, window, dead):
    """Mean and variance of the counts in a window that opens on a ready pixel."""
    tails = []
    k = 1
    while window - (k - 1) * dead > 0:
        tails.append(1 - poisson_below(k, rate * (window - (k - 1) * dead)))
        k += 1
    mean = sum(tails)
    second = sum((2 * k - 1) * tail for k, tail in enumerate(tails, 1))
    return mean, second - mean ** 2


def stationary_window(rate, window, dead):
    """Mean and variance of equation (5) for an unbroken run of one symbol."""
    load = rate * window
    ratio = dead / window
    return (load / (1 + ratio * load),
            (load + (ratio - 1) * load ** 2) / (1 + ratio * load) ** 2)


# RECORD

def run_case(folder, compiled, mode, bit_ns, vcon, delay):
    bits = COUNTED_BITS * (4 if mode == TIME_GATED else 1) + 1
    path = folder / f"ook_{mode}_{bit_ns:g}.txt"
    icarus.run_bench(compiled, {"mode": mode, "bits": bits, "bit_ns": f"{bit_ns:g}",
                                "rate_one": f"{RATE_ONE:.6g}", "rate_zero": f"{RATE_ZERO:g}",
                                "pdp": PDP, "dcr": f"{DCR:g}", "vcon": f"{vcon:.6f}",
                                "events": path})
    record = events.read_events(path)
    counted = events.bit_counts(record["bits"], record["out"], delay)
    results = {}
    for value in (1, 0):
        samples = [count for bit, count in counted if bit == value]
        results[value] = (len(samples),) + events.statistics(samples)
    return results


def main():
    try:
        row = deadtime.read_table(TABLE)[CORNER]
    except (deadtime.TableError, KeyError) as error:
        print(f"ook.py: no row for {CORNER} in {TABLE} ({error})", file=sys.stderr)
        return 1
    vcon = deadtime.vcon_for(DEAD_TIME, row)
    rates = {1: RATE_ONE * PDP + DCR, 0: RATE_ZERO * PDP + DCR}

    lines = []
    try:
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            compiled = folder / "ook_tb.vvp"
            icarus.compile_bench([SEQUENCER, BENCH], compiled,
                                 {"TABLE": icarus.quoted(TABLE), "CORNER": icarus.quoted(CORNER)})
            for mode, bit_ns in CASES:
                results = run_case(folder, compiled, mode, bit_ns, vcon, row["onset_to_out_ns"])
                for value in (1, 0):
                    count, mean, variance = results[value]
                    if mode == FREE_RUNNING:
                        reference = stationary_window(rates[value], bit_ns, DEAD_TIME)
                        source = "(5), unbroken run"
                    elif mode == CLOCK_DRIVEN:
                        reference = fresh_window(rates[value], bit_ns, DEAD_TIME)
                        source = "(2), whole bit"
                    else:
                        # counting opens in the re-armed window before the pixel is ready
                        # after gate-ON, since a photon held there counts at the release, and
                        # closes when DET could no longer rise before GATE falls
                        window = (bit_ns - row["gate_to_ready_ns"] + row["rearm_to_ready_ns"]
                                  - row["onset_to_det_ns"])
                        reference = fresh_window(rates[value], window, DEAD_TIME)
                        source = f"(2), {window:.2f} ns window"
                    lines.append(f"| {MODE_NAMES[mode]} | {bit_ns:g} | {value} | {count} | "
                                 f"{mean:.4f} | {variance:.4f} | {reference[0]:.4f} | "
                                 f"{reference[1]:.4f} | {source} |")
                    print(lines[-1], flush=True)
    except (icarus.IcarusError, events.EventError) as error:
        print(f"ook.py: {error}", file=sys.stderr)
        return 1

    print(f"\nCorner {CORNER} of model/corners.csv, VCON {vcon:.4f} V for {DEAD_TIME:g} ns, "
          f"photon rate of a 1 {RATE_ONE:.4f} per ns, of a 0 {RATE_ZERO:g}, PDP {PDP:g}, "
          f"DCR {DCR:g} per ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
