import math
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


def held_signals(photon=9.337, latched=True, release=10.15, ready=15.3, second_pulse=True):
    """The undisturbed cycle has its onset at 5, re-arms at 9.317 and is ready at 10 ns. With a
    second photon, the held avalanche is let go at release and its cycle is ready at ready."""
    first = {"vdd": ramp([(0, VDD)]), "vex": ramp([(0, VEX)])}
    first.update(pixel(5.0, 9.8, 10.0))
    first["out"] = ramp([(0, 0), (5.7, 0), (5.9, VDD), (10.2, VDD), (10.4, 0)])
    first["ph"] = ramp([(0, 0), (4.99, 0), (5.01, 1), (5.11, 1), (5.13, 0)])
    if photon is None:
        return first, None

    held = dict(first)
    held["ph"] = ramp([(0, 0), (4.99, 0), (5.01, 1), (5.11, 1), (5.13, 0), (photon - 0.005, 0),
                       (photon + 0.005, 1), (photon + 0.015, 1), (photon + 0.025, 0)])
    second = [(photon + 0.005, 0), (photon + 0.015, 200e-6), (release + 0.3, 200e-6),
              (release + 0.4, 0)] if latched else []
    held["iav"] = ramp([(0, 0), (4.95, 0), (5.05, 200e-6), (5.3, 200e-6), (5.4, 0)] + second)
    held["anode"] = ramp([(0, 0), (5.0, 0), (5.3, VEX), (9.3, VEX), (9.5, 1.0), (release, 1.0),
                          (release + 0.2, VEX), (ready - 0.5, VEX), (ready - 0.2, 0.05 * VEX),
                          (ready, 0)])
    held["rstx"] = ramp([(0, 0), (9.0, 0), (9.1, VEX), (release - 0.1, VEX), (release, 0.2 * VEX),
                         (release + 0.1, 0), (ready - 0.7, 0), (ready - 0.6, VEX),
                         (ready - 0.1, VEX), (ready, 0.2 * VEX), (ready + 0.1, 0)])
    rise = release + 0.6
    held["out"] = ramp([(0, 0), (5.7, 0), (5.9, VDD), (release + 0.15, VDD), (release + 0.3, 0)]
                       + ([(rise, 0), (rise + 0.2, VDD), (ready + 0.2, VDD), (ready + 0.4, 0)]
                          if second_pulse else []))
    return first, held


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


def early_signals(gap, extra):
    """The undisturbed cycle of held_signals, and a second photon gap ns after its ready at 10 ns
    whose cycle runs extra ns longer than the first (4.8 ns from onset to arming, and 5.0 ns to
    the release)."""
    first, _ = held_signals(photon=None)
    onset = 10.0 + gap
    record = dict(first)
    record["ph"] = ramp([(0, 0), (4.99, 0), (5.01, 1), (5.11, 1), (5.13, 0), (onset - 0.015, 0),
                         (onset - 0.005, 1), (onset + 0.005, 1), (onset + 0.015, 0)])
    second = pixel(onset, onset + 4.8 + extra, onset + 5.0 + extra)
    record["iav"] = ramp([(0, 0), (4.95, 0), (5.05, 200e-6), (5.3, 200e-6), (5.4, 0),
                          (onset - 0.05, 0), (onset + 0.05, 200e-6), (onset + 0.3, 200e-6),
                          (onset + 0.4, 0)])
    first_anode, first_rstx = record["anode"], record["rstx"]
    record["anode"] = lambda time: first_anode(time) if time < onset else second["anode"](time)
    record["rstx"] = lambda time: first_rstx(time) if time < onset else second["rstx"](time)
    return first, record


class GapPhasesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def records(self, gap, extra, name):
        folder = Path(self.folder.name)
        first, record = early_signals(gap, extra)
        return (Record(write(folder / "first.dat", first, stop=30.0, step=0.005),
                       bench.HELD_COLUMNS),
                Record(write(folder / name, record, stop=30.0, step=0.005), bench.HELD_COLUMNS))

    def test_early_cycle_known_answer(self):
        gap, extra = bench.early_cycle(*self.records(0.1, 0.25, "near.dat"))
        self.assertAlmostEqual(gap / NS, 0.1, delta=0.005)
        self.assertAlmostEqual(extra / NS, 0.25, delta=0.005)

    def test_known_extension_and_decay(self):
        # 0.4 exp(-gap / 2) at gaps of 0.1 and 2 ns
        first, near = self.records(0.1, 0.4 * math.exp(-0.05), "near.dat")
        _, far = self.records(2.0, 0.4 * math.exp(-1.0), "far.dat")
        phases = bench.gap_phases(first, near, far)
        self.assertAlmostEqual(phases["gap_extension_ns"], 0.4, delta=0.01)
        self.assertAlmostEqual(phases["gap_decay_ns"], 2.0, delta=0.05)

    def test_swapped_or_flat_extensions_fail(self):
        for near_extra, far_extra in ((0.1, 0.3), (0.2, 0.2), (0.2, -0.05)):
            with self.subTest(near=near_extra, far=far_extra):
                first, near = self.records(0.1, near_extra, "near.dat")
                _, far = self.records(2.0, far_extra, "far.dat")
                with self.assertRaises(bench.BenchError):
                    bench.gap_phases(first, near, far)

    def test_photon_before_ready_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.early_cycle(*self.records(-0.3, 0.2, "early.dat"))


class HeldPhasesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def phases(self, **options):
        first, held = held_signals(**options)
        folder = Path(self.folder.name)
        records = [Record(write(folder / name, columns, stop=25.0, step=0.005), bench.HELD_COLUMNS)
                   for name, columns in (("first.dat", first), ("held.dat", held))]
        return bench.held_phases(*records)

    def test_known_window_and_extension(self):
        # the anode falls from VEX at 9.3 to 0.05 VEX at 9.8 ns, so it re-arms at
        # 9.3 + 0.5 * 0.105 / (0.95 * VEX) ns
        rearmed = 9.3 + 0.5 * 0.105 / (0.95 * VEX)
        phases = self.phases()
        self.assertAlmostEqual(phases["rearm_to_ready_ns"], 10.0 - rearmed, delta=0.005)
        self.assertAlmostEqual(phases["held_extension_ns"], 0.3, delta=0.005)
        self.assertAlmostEqual(phases["held_release_delay_ns"], 0.15, delta=0.005)

    def test_a_shorter_held_cycle_gives_a_negative_extension(self):
        self.assertAlmostEqual(self.phases(ready=14.8)["held_extension_ns"], -0.2, delta=0.005)

    def test_photon_outside_the_window_fails(self):
        for photon in (9.2, 10.05):
            with self.subTest(photon=photon), self.assertRaises(bench.BenchError):
                self.phases(photon=photon)

    def test_photon_must_start_an_avalanche(self):
        with self.assertRaises((bench.BenchError, InputError)):
            self.phases(latched=False)

    def test_held_avalanche_must_give_a_pulse(self):
        with self.assertRaises((bench.BenchError, InputError)):
            self.phases(second_pulse=False)

    def test_missing_column_fails(self):
        first, _ = held_signals(photon=None)
        del first["rstx"]
        with self.assertRaises(InputError):
            Record(write(Path(self.folder.name) / "short.dat", first, stop=25.0),
                   bench.HELD_COLUMNS)


if __name__ == "__main__":
    unittest.main()
