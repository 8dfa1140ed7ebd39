import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "sequencer_spice.py"
specification = importlib.util.spec_from_file_location("sequencer_spice", SCRIPT)
sequencer_spice = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sequencer_spice)

NS = 1e-9
BIT = 4.0

# Clock-driven at a 4 ns bit: GATE rises at bit 0 and CRST pulses for the first half of each bit.
ICARUS = """gate 0.001 0
crst 0.001 0
gate 9.000 1
crst 9.000 1
crst 11.000 0
crst 13.000 1
crst 15.000 0
end 20.000
"""


def reference():
    return sequencer_spice.icarus_trace(ICARUS, 20.0)


def delayed(trace, delay=0.3 * NS):
    return {name: (first, [(time + delay, level) for time, level in edges])
            for name, (first, edges) in trace.items()}


def edited(trace, name, edges):
    copy = dict(trace)
    copy[name] = (trace[name][0], edges)
    return copy


# COMPARISON

class CompareTest(unittest.TestCase):
    def test_identical(self):
        self.assertEqual(sequencer_spice.compare(reference(), reference()), [])

    def test_clock_to_output_delay(self):
        self.assertEqual(sequencer_spice.compare(reference(), delayed(reference())), [])

    def test_missing_edge(self):
        spice = delayed(reference())
        spice = edited(spice, "crst", spice["crst"][1][:-1])
        self.assertEqual(len(sequencer_spice.compare(reference(), spice)), 1)

    def test_extra_edge(self):
        spice = delayed(reference())
        spice = edited(spice, "gate", spice["gate"][1] + [(17.3 * NS, 0)])
        self.assertEqual(len(sequencer_spice.compare(reference(), spice)), 1)

    def test_swapped_polarity(self):
        spice = delayed(reference())
        edges = [(time, 1 - level) for time, level in spice["crst"][1]]
        self.assertGreaterEqual(len(sequencer_spice.compare(reference(), edited(spice, "crst", edges))), 1)

    def test_half_bit_late(self):
        spice = delayed(reference(), BIT / 2 * NS)
        self.assertEqual(len(sequencer_spice.compare(reference(), spice)), 10)

    def test_one_edge_half_bit_early(self):
        spice = delayed(reference())
        edges = list(spice["gate"][1])
        edges[0] = (edges[0][0] - BIT / 2 * NS, edges[0][1])
        self.assertEqual(len(sequencer_spice.compare(reference(), edited(spice, "gate", edges))), 2)

    def test_edge_ahead_of_icarus(self):
        spice = delayed(reference(), -0.05 * NS)
        self.assertEqual(len(sequencer_spice.compare(reference(), spice)), 10)

    def test_tolerance_both_sides(self):
        inside = delayed(reference(), 0.99 * NS)
        outside = delayed(reference(), 1.01 * NS)
        self.assertEqual(sequencer_spice.compare(reference(), inside), [])
        self.assertEqual(len(sequencer_spice.compare(reference(), outside)), 10)

    def test_start_level(self):
        spice = delayed(reference())
        spice["gate"] = (1, spice["gate"][1])
        self.assertEqual(len(sequencer_spice.compare(reference(), spice)), 1)


# ICARUS TRACE

class IcarusTraceTest(unittest.TestCase):
    def test_known_trace(self):
        trace = reference()
        self.assertEqual(trace["gate"], (0, [(9 * NS, 1)]))
        self.assertEqual([level for _, level in trace["crst"][1]], [1, 0, 1, 0])
        self.assertAlmostEqual(trace["crst"][1][1][0], 11 * NS)

    def test_unknown_before_reset_is_skipped(self):
        trace = sequencer_spice.icarus_trace("gate 0.000 x\ncrst 0.000 x\n" + ICARUS, 20.0)
        self.assertEqual(trace, reference())

    def check_fails(self, text, stop=20.0):
        with self.assertRaises(sequencer_spice.TraceError):
            sequencer_spice.icarus_trace(text, stop)

    def test_empty(self):
        self.check_fails("")

    def test_garbled_line(self):
        self.check_fails(ICARUS.replace("crst 13.000 1", "crst 13.0O0 1"))

    def test_unknown_signal(self):
        self.check_fails(ICARUS.replace("crst 13.000 1", "clk 13.000 1"))

    def test_unknown_after_reset(self):
        self.check_fails(ICARUS.replace("crst 13.000 1", "crst 13.000 x"))

    def test_cut_short(self):
        self.check_fails(ICARUS.replace("end 20.000\n", ""))
        self.check_fails(ICARUS, stop=30.0)

    def test_signal_never_set(self):
        self.check_fails("gate 0.001 0\nend 20.000\n")


# SPICE TRACE

def spice_record(folder, rows, columns="time v(gate) v(crst) v(vdd)"):
    path = Path(folder) / "trace.dat"
    path.write_text(columns + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                                 for row in rows) + "\n")
    return path


def ramps(stop=20.0):
    # GATE rises through 0.9 V at 9.2 ns; CRST rises at 9.4 ns and falls at 11.3 ns
    points = [0.0, 9.15, 9.25, 9.35, 9.45, 11.25, 11.35, stop]
    gate = {0.0: 0, 9.15: 0, 9.25: 1.8}
    crst = {0.0: 0, 9.35: 0, 9.45: 1.8, 11.25: 1.8, 11.35: 0}

    def level(table, time):
        known = sorted(table)
        before = max(point for point in known if point <= time)
        after = [point for point in known if point > time]
        if not after:
            return table[before]
        span = after[0] - before
        return table[before] + (table[after[0]] - table[before]) * (time - before) / span

    return [(time * NS, level(gate, time), level(crst, time), 1.8) for time in points]


class SpiceTraceTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def read(self, rows, columns="time v(gate) v(crst) v(vdd)"):
        record = sequencer_spice.Record(spice_record(self.folder, rows, columns),
                                        ["time", "v(gate)", "v(crst)", "v(vdd)"])
        record.columns["vdd"] = record["v(vdd)"]
        return record

    def test_edges_at_half_vdd(self):
        trace = sequencer_spice.spice_trace(self.read(ramps()), ["v(gate)", "v(crst)"], 20.0)
        self.assertEqual(trace["gate"][0], 0)
        self.assertAlmostEqual(trace["gate"][1][0][0] / NS, 9.2, places=6)
        self.assertEqual([(round(time / NS, 6), level) for time, level in trace["crst"][1]],
                         [(9.4, 1), (11.3, 0)])

    def test_record_cut_short(self):
        with self.assertRaises(sequencer_spice.TraceError):
            sequencer_spice.spice_trace(self.read(ramps(stop=15.0)), ["v(gate)", "v(crst)"], 20.0)

    def test_garbled_record(self):
        rows = ramps()
        path = spice_record(self.folder, rows)
        path.write_text(path.read_text().replace("1.800000e+00", "1.8OOOOOe+00", 1))
        with self.assertRaises(sequencer_spice.InputError):
            sequencer_spice.Record(path, ["time", "v(gate)", "v(crst)", "v(vdd)"])

    def test_missing_column(self):
        with self.assertRaises(sequencer_spice.InputError):
            self.read([row[:3] for row in ramps()], columns="time v(gate) v(crst)")


# THE SCRIPT

class ScriptTest(unittest.TestCase):
    def test_fails_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items()
                       if key != "SIGNOFF_HEADER"}
        folder = tempfile.mkdtemp()
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                              env=environment | {"SIGNOFF_DIR": folder})
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertNotIn("edge_mismatches", done.stdout)

    def test_fails_on_missing_header(self):
        folder = tempfile.mkdtemp()
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder,
                                       SIGNOFF_HEADER=str(Path(folder) / "absent.spice")))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("missing", done.stderr)


if __name__ == "__main__":
    unittest.main()
