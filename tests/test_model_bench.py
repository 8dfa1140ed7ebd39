import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench                  # noqa: E402
from pulses import NS, InputError, Record   # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from test_timing import VDD, VEX, ramp   # noqa: E402


def pixel(onset, armed, released):
    """An avalanche at onset whose anode arms and whose reset lets go at the given times (ns)."""
    return {
        "iav": ramp([(0, 0), (onset - 0.05, 0), (onset + 0.05, 200e-6), (onset + 0.3, 200e-6),
                     (onset + 0.4, 0)]),
        "anode": ramp([(0, 0), (onset, 0), (onset + 0.3, VEX), (armed - 0.5, VEX),
                       (armed, 0.05 * VEX), (armed + 0.2, 0)]),
        "rstx": ramp([(0, 0), (armed - 0.8, 0), (armed - 0.7, VEX), (released - 0.1, VEX),
                      (released, 0.2 * VEX), (released + 0.1, 0)]),
    }


def signals(gate_armed=31.4, gate_released=31.6, gate_off_anode=VEX, crst_armed=13.0):
    columns = {"vdd": ramp([(0, VDD)]), "vex": ramp([(0, VEX)])}
    cycles = {1: (5.0, 9.6, 9.9), 2: (5.0, 11.0, 11.2), 3: (5.0, 12.5, 12.7),
              4: (5.0, 17.5, 17.7), 5: (5.0, 23.0, 23.2), 6: (5.0, 50.0, 50.2),
              7: (5.0, 14.6, 14.8), 8: (5.0, crst_armed, crst_armed + 0.3)}
    for number, times in cycles.items():
        for name, signal in pixel(*times).items():
            columns[f"{name}{number}"] = signal
    columns["det1"] = ramp([(0, 0), (5.5, 0), (5.7, VDD), (9.8, VDD), (10.0, 0)])
    columns["out1"] = ramp([(0, 0), (5.65, 0), (5.85, VDD), (10.0, VDD), (10.2, 0)])
    columns["crst8"] = ramp([(0, 0), (11.95, 0), (12.05, VDD), (16.0, VDD), (16.1, 0)])
    columns["gate9"] = ramp([(0, VDD), (5.0, VDD), (5.1, 0), (29.95, 0), (30.05, VDD)])
    columns["anode9"] = ramp([(0, 0), (10.0, 0), (10.3, gate_off_anode), (gate_armed - 0.5, gate_off_anode),
                              (gate_armed, 0.05 * VEX), (gate_armed + 0.2, 0)])
    columns["rstx9"] = ramp([(0, 0), (30.2, 0), (30.3, VEX), (gate_released - 0.1, VEX),
                             (gate_released, 0.2 * VEX), (gate_released + 0.1, 0)])
    return columns


def write(path, columns, stop=55.0, step=0.02):
    names = list(columns)
    lines = [" time " + " ".join(names)]
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        lines.append(" ".join(f"{value:.9e}" for value in
                              [time * NS] + [columns[name](time) for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


class FixedPhasesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def records(self, **options):
        path = write(Path(self.folder.name) / "model.dat", signals(**options))
        return Record(path, bench.COLUMNS), Record(path, bench.SLOW_COLUMNS)

    def phases(self, **options):
        return bench.fixed_phases(*self.records(**options))

    def test_known_phases(self):
        phases = self.phases()
        self.assertAlmostEqual(phases["onset_to_det_ns"], 0.6, delta=0.01)
        self.assertAlmostEqual(phases["onset_to_out_ns"], 0.75, delta=0.01)
        self.assertAlmostEqual(phases["out_fall_ns"], 0.2, delta=0.01)
        self.assertAlmostEqual(phases["crst_to_ready_ns"], 1.3, delta=0.01)
        self.assertAlmostEqual(phases["gate_to_ready_ns"], 1.6, delta=0.01)

    def test_gate_on_takes_the_later_of_arming_and_release(self):
        later_release = self.phases(gate_armed=31.4, gate_released=31.6)
        later_arming = self.phases(gate_armed=31.8, gate_released=31.5)
        self.assertAlmostEqual(later_release["gate_to_ready_ns"], 1.6, delta=0.01)
        self.assertAlmostEqual(later_arming["gate_to_ready_ns"], 1.8, delta=0.01)

    def test_gate_off_must_raise_the_anode(self):
        with self.assertRaises(bench.BenchError):
            self.phases(gate_off_anode=0.1 * VEX)

    def test_crst_must_end_the_hold_off(self):
        with self.assertRaises(bench.BenchError):
            self.phases(crst_armed=49.8)

    def test_fit_points(self):
        fast, slow = self.records()
        deads = [bench.cycle(bench.record_of(fast, slow, str(number)), str(number))["dead"] / NS
                 for number in range(1, 8)]
        self.assertAlmostEqual(deads[0], 4.9, delta=0.01)
        self.assertAlmostEqual(deads[5], 45.2, delta=0.01)

    def test_missing_column_fails(self):
        columns = signals()
        del columns["gate9"]
        with self.assertRaises(InputError):
            Record(write(Path(self.folder.name) / "short.dat", columns), bench.COLUMNS)

    def test_missing_slow_column_fails(self):
        columns = signals()
        del columns["rstx6"]
        with self.assertRaises(InputError):
            Record(write(Path(self.folder.name) / "short.dat", columns), bench.SLOW_COLUMNS)


if __name__ == "__main__":
    unittest.main()
