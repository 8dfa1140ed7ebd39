#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus   # noqa: E402

MODEL = icarus.ROOT / "model"
CASES = icarus.ROOT / "tests" / "cases"

# garbled table: the words that its $fatal must print
GARBLED = {
    "model_table_missing_column.csv": "has no column gate_to_ready_ns",
    "model_table_bad_number.csv": "k_ns is \"39.1.2\", not a number",
    "model_table_unit_suffix.csv": "t_fixed_ns is \"2.548ns\", not a number",
    "model_table_nan.csv": "vt is \"nan\", not a number",
    "model_table_missing_corner.csv": "has no row for corner tt",
    "model_table_negative_time.csv": "crst_to_ready_ns is -1.243, a negative time",
    "model_table_short_row.csv": "a row of 15 fields against 16 columns",
    "model_table_repeated_corner.csv": "has 2 rows for corner tt",
    "model_table_missing_window.csv": "has no column rearm_to_ready_ns",
    "model_table_negative_window.csv": "rearm_to_ready_ns is -0.497, a negative time",
    "model_table_bad_extension.csv": "held_extension_ns is \"0.3.09\", not a number",
    "model_table_short_held_cycle.csv":
        "held_extension_ns of -2.5 ends a held cycle before its pulse",
    "model_table_negative_gap.csv": "gap_extension_ns is -0.257, a negative time",
    "model_table_gap_without_decay.csv": "gap_extension_ns of 0.257 needs a gap_decay_ns",
    "model_table_empty.csv": "is empty",
    "model_table_absent.csv": "cannot open the table",
}


def check_arrivals(folder):
    compiled = folder / "arrivals_tb.vvp"
    icarus.compile_bench([MODEL / "arrivals_tb.sv"], compiled,
                         {"TABLE": icarus.quoted(CASES / "model_fixed.csv")})
    output = icarus.run_bench(compiled)
    if "PASS: arrival generator" not in output:
        raise icarus.IcarusError(f"arrivals_tb did not report a pass:\n{output}")
    print(output.strip())


def check_behaviour(folder, bench, passed):
    compiled = folder / f"{bench}.vvp"
    icarus.compile_bench([MODEL / f"{bench}.sv"], compiled,
                         {"TABLE": icarus.quoted(CASES / "model_fixed.csv")})
    output = icarus.run_bench(compiled)
    if f"PASS: {passed}" not in output:
        raise icarus.IcarusError(f"{bench} did not report a pass:\n{output}")
    print(f"{bench}: passed")


def check_table(folder, name, expected):
    compiled = folder / f"{Path(name).stem}.vvp"
    icarus.compile_bench([MODEL / "table_tb.sv"], compiled,
                         {"TABLE": icarus.quoted(CASES / name), "CORNER": icarus.quoted("tt")})
    if expected is None:
        icarus.run_bench(compiled)
        print(f"{name}: read")
        return
    output = icarus.run_bench(compiled, expect_failure=True)
    if expected not in output:
        raise icarus.IcarusError(f"{name}: the model stopped without saying \"{expected}\":\n"
                                 f"{output}")
    print(f"{name}: stopped ({expected})")


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        checks = [(check_arrivals, (folder,)),
                  (check_behaviour, (folder, "behaviour_tb", "pixel model behaviour")),
                  (check_behaviour, (folder, "held_tb", "re-armed window"))]
        checks.append((check_table, (folder, "model_table_good.csv", None)))
        checks += [(check_table, (folder, name, expected)) for name, expected in GARBLED.items()]
        for function, arguments in checks:
            try:
                function(*arguments)
            except icarus.IcarusError as error:
                print(f"FAIL: {error}")
                failures += 1
    if failures:
        print(f"FAIL: {failures} model checks failed")
        return 1
    print("PASS: pixel model checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
