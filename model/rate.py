#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import events   # noqa: E402
import icarus   # noqa: E402

TABLE = icarus.ROOT / "tests" / "cases" / "model_fixed.csv"
BENCH = icarus.ROOT / "model" / "events_tb.sv"

PHOTON_RATE = 0.5   # per ns
PDP = 0.1
DCR = 0.01          # per ns
DEAD_TIME = 10.0    # ns, the row of the test table
SPAN = 3.0e6        # ns, about 112,500 counts
MIN_COUNTS = 100000


def expected_rate():
    arrivals = PHOTON_RATE * PDP + DCR
    return arrivals / (1 + arrivals * DEAD_TIME)


def run(folder):
    compiled = folder / "rate_tb.vvp"
    icarus.compile_bench([BENCH], compiled, {"TABLE": icarus.quoted(TABLE),
                                             "CORNER": icarus.quoted("fixed")})
    path = folder / "rate_events.txt"
    icarus.run_bench(compiled, {"vcon": 0.6, "rate": PHOTON_RATE, "pdp": PDP, "dcr": DCR,
                                "span_ns": f"{SPAN:g}", "events": path})
    record = events.read_events(path)
    counts = len(record["out"])
    if counts < MIN_COUNTS:
        raise events.EventError(f"{counts} counts, fewer than {MIN_COUNTS}")
    rate = events.count_rate(record["out"], record["span"])
    return counts, rate


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            counts, rate = run(Path(folder))
        else:
            with tempfile.TemporaryDirectory() as scratch:
                counts, rate = run(Path(scratch))
    except (icarus.IcarusError, events.EventError) as error:
        print(f"rate.py: {error}", file=sys.stderr)
        return 1
    print(f"counts = {counts}")
    print(f"rate_per_ns = {rate:.6f}")
    print(f"error_pct = {(rate - expected_rate()) / expected_rate() * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
