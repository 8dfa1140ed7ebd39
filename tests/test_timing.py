import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "timing.py"
VEX = 3.3
VDD = 1.8


def ramp(points):
    """A piecewise-linear signal through (time in ns, value) points."""
    def value(time):
        if time <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]
    return value


def cycle_signals(onset=1.0, armed=3.6, released=3.9, reset=3.0, out=1.7, lowest=-0.1):
    """One detection whose crossings fall at the given times (ns)."""
    armed_level, released_level = 0.05 * VEX, 0.2 * VEX
    return {
        # iav crosses 100 uA at the onset
        "iav": ramp([(0, 0), (onset - 0.1, 0), (onset + 0.1, 200e-6), (onset + 0.5, 200e-6),
                     (onset + 0.6, 0)]),
        # the anode crosses 5% of VEX at armed, falling from VEX at 2 V per ns
        "anode": ramp([(0, 0), (onset, 0), (onset + 0.3, VEX),
                       (armed - (VEX - armed_level) / 2, VEX), (armed, armed_level),
                       (armed + 0.2, 0), (armed + 0.6, lowest), (armed + 3, 0)]),
        # the reset gate crosses 20% of VEX rising at the reset and falling at the release
        "rstx": ramp([(0, 0), (reset - 0.1, 0), (reset + 0.1, 2 * released_level),
                      (released - 0.1, 2 * released_level), (released + 0.1, 0)]),
        "out": ramp([(0, 0), (out - 0.1, 0), (out + 0.1, VDD), (out + 2, VDD), (out + 2.1, 0)]),
        "rst": ramp([(0, 0), (reset - 0.1, 0), (reset + 0.1, VDD), (released - 0.3, VDD),
                     (released - 0.2, 0)]),
        "vdd": ramp([(0, VDD)]),
        "vex": ramp([(0, VEX)]),
    }


def write(path, signals, stop=30.0, step=0.01):
    names = list(signals)
    lines = [" time " + " ".join(names)]
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        lines.append(" ".join(f"{value:.9e}" for value in
                              [time * 1e-9] + [signals[name](time) for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


class TimingTestCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.serial = 0

    def path(self):
        self.serial += 1
        return Path(self.folder.name) / f"record{self.serial}.dat"

    def run_bench(self, bench, path):
        run = subprocess.run([sys.executable, str(SCRIPT), bench, str(path)],
                             capture_output=True, text=True)
        figures = {}
        for line in run.stdout.splitlines():
            name, separator, number = line.partition(" = ")
            if separator:
                figures[name] = float(number)
        return run.returncode, figures, run.stdout + run.stderr

    def figures(self, bench, signals, **options):
        code, figures, output = self.run_bench(bench, write(self.path(), signals, **options))
        self.assertEqual(code, 0, output)
        return figures

    def assertFails(self, bench, path):
        code, figures, output = self.run_bench(bench, path)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {}, output)


# EVENT

class EventTest(TimingTestCase):
    def test_release_after_arming(self):
        figures = self.figures("event", cycle_signals(armed=3.6, released=3.9))
        self.assertAlmostEqual(figures["onset_ns"], 0.7, places=3)
        self.assertAlmostEqual(figures["recover_ns"], 0.6, places=3)
        self.assertAlmostEqual(figures["release_ns"], 0.3, places=3)
        self.assertAlmostEqual(figures["tdead_ns"], 2.9, places=3)

    def test_release_before_arming(self):
        figures = self.figures("event", cycle_signals(armed=3.6, released=3.4))
        self.assertAlmostEqual(figures["release_ns"], -0.2, places=3)
        self.assertAlmostEqual(figures["tdead_ns"], 2.6, places=3)

    def test_undershoot(self):
        figures = self.figures("event", cycle_signals(lowest=-0.1))
        self.assertAlmostEqual(figures["undershoot_pct"], 0.1 / VEX * 100, places=3)

    def test_no_undershoot_is_zero(self):
        figures = self.figures("event", cycle_signals(lowest=0.05))
        self.assertEqual(figures["undershoot_pct"], 0)

    def test_record_too_short_for_undershoot(self):
        self.assertFails("event", write(self.path(), cycle_signals(armed=3.6), stop=20.0))

    def test_reset_never_released(self):
        signals = cycle_signals()
        signals["rstx"] = ramp([(0, 0), (2.9, 0), (3.1, VEX)])
        self.assertFails("event", write(self.path(), signals))

    def test_not_idle_at_time_zero(self):
        for name, level in (("anode", 1.5), ("rstx", 1.0)):
            with self.subTest(name=name):
                signals = cycle_signals()
                signals[name] = ramp([(0, level), (0.5, 0)] + [(t, signals[name](t))
                                                               for t in (0.9, 5, 10, 30)])
                self.assertFails("event", write(self.path(), signals))

    def test_no_avalanche(self):
        signals = cycle_signals()
        signals["iav"] = ramp([(0, 0)])
        self.assertFails("event", write(self.path(), signals))

    def test_missing_column(self):
        signals = cycle_signals()
        del signals["rstx"]
        self.assertFails("event", write(self.path(), signals))

    def test_garbled_line(self):
        path = write(self.path(), cycle_signals())
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("event", path)

    def test_missing_file(self):
        self.assertFails("event", Path(self.folder.name) / "absent.dat")


# SWEEP

def sweep_signals(dead_times):
    signals = {"vex": ramp([(0, VEX)])}
    for pixel, dead in enumerate(dead_times, start=1):
        one = cycle_signals(armed=1.0 + dead, released=1.0 + dead - 0.1, reset=dead)
        signals.update({f"{name}{pixel}": one[name] for name in ("iav", "anode", "rstx")})
    return signals


class SweepTest(TimingTestCase):
    def test_ratio_and_step(self):
        figures = self.figures("sweep", sweep_signals([2.0, 3.0, 4.5, 7.0, 10.0]), stop=15.0)
        self.assertAlmostEqual(figures["tdead_0v2_ns"], 2.0, places=3)
        self.assertAlmostEqual(figures["ratio"], 5.0, places=3)
        self.assertAlmostEqual(figures["min_step_ns"], 1.0, places=3)

    def test_falling_step_is_negative(self):
        figures = self.figures("sweep", sweep_signals([2.0, 3.0, 2.5, 7.0, 10.0]), stop=15.0)
        self.assertAlmostEqual(figures["min_step_ns"], -0.5, places=3)

    def test_pixel_still_in_hold_off(self):
        signals = sweep_signals([2.0, 3.0, 4.5, 7.0, 10.0])
        signals["anode5"] = ramp([(0, 0), (1.0, 0), (1.3, VEX)])
        self.assertFails("sweep", write(self.path(), signals, stop=15.0))


# MISMATCH

class MismatchTest(TimingTestCase):
    def test_dead_time(self):
        signals = {name: value for name, value in cycle_signals(armed=5.0, released=5.2).items()
                   if name in ("iav", "anode", "rstx", "vex")}
        self.assertAlmostEqual(self.figures("mismatch", signals)["tdead_ns"], 4.2, places=3)


# GATE-OFF

def gateoff_signals(fall=5.0, detected=7.0, parked=12.0):
    """GATE falls at fall (ns), DET rises through VDD/2 at detected, and the idle anode climbs
    through VEX - 0.1 V at parked."""
    return {
        "gate": ramp([(0, VDD), (fall - 0.05, VDD), (fall + 0.05, 0)]),
        "anode": ramp([(0, 0), (fall + 1.0, 0), (parked, VEX - 0.1), (parked + 1.0, VEX)]),
        "det": ramp([(0, 0), (detected - 0.1, 0), (detected + 0.1, VDD)]),
        "vdd": ramp([(0, VDD)]),
        "vex": ramp([(0, VEX)]),
    }


class GateOffTest(TimingTestCase):
    def test_park_time(self):
        figures = self.figures("gateoff", gateoff_signals(fall=5.0, parked=12.0))
        self.assertAlmostEqual(figures["park_ns"], 7.0, places=2)

    def test_counts_from_the_gate_fall(self):
        figures = self.figures("gateoff", gateoff_signals(fall=8.0, detected=9.0, parked=12.0))
        self.assertAlmostEqual(figures["park_ns"], 4.0, places=2)

    def test_det_time(self):
        figures = self.figures("gateoff", gateoff_signals(fall=5.0, detected=7.2, parked=12.0))
        self.assertAlmostEqual(figures["det_ns"], 2.2, places=2)
        self.assertAlmostEqual(figures["park_ns"], 7.0, places=2)

    def test_det_counts_from_the_gate_fall(self):
        figures = self.figures("gateoff", gateoff_signals(fall=6.1, detected=7.2, parked=12.0))
        self.assertAlmostEqual(figures["det_ns"], 1.1, places=2)

    def test_det_never_rises(self):
        signals = gateoff_signals()
        signals["det"] = ramp([(0, 0)])
        self.assertFails("gateoff", write(self.path(), signals))

    def test_det_high_from_the_start(self):
        signals = gateoff_signals()
        signals["det"] = ramp([(0, VDD)])
        self.assertFails("gateoff", write(self.path(), signals))

    def test_det_column_missing(self):
        signals = gateoff_signals()
        del signals["det"]
        self.assertFails("gateoff", write(self.path(), signals))

    def test_anode_never_parked(self):
        signals = gateoff_signals()
        signals["anode"] = ramp([(0, 0), (20.0, VEX - 0.3)])
        self.assertFails("gateoff", write(self.path(), signals))

    def test_gate_never_falls(self):
        signals = gateoff_signals()
        signals["gate"] = ramp([(0, VDD)])
        self.assertFails("gateoff", write(self.path(), signals))

    def test_anode_not_idle(self):
        signals = gateoff_signals()
        signals["anode"] = ramp([(0, VEX)])
        self.assertFails("gateoff", write(self.path(), signals))

    def test_missing_column(self):
        signals = gateoff_signals()
        del signals["gate"]
        self.assertFails("gateoff", write(self.path(), signals))


if __name__ == "__main__":
    unittest.main()
