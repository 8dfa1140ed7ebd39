import itertools
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "pulses.py"

BASELINE = {"out": 0.0, "iav": 0.0, "ph": 0.0, "anode": 0.0, "rstx": 0.0, "gate": 1.8, "crst": 0.0,
            "vdd": 1.8, "vex": 3.3, "ivdd": 0.0, "ivex": 0.0, "ihv": 0.0,
            "armed": 0.0, "want_armed": 0.0}
ALL_COLUMNS = list(BASELINE)


# SYNTHETIC RECORDS

class Waveforms:
    """Signals built from trapezoids on a baseline, sampled on an uneven grid (times in ns)."""

    def __init__(self, stop=60.0, **baseline):
        self.stop = stop
        self.baseline = dict(BASELINE, **baseline)
        self.shapes = {name: [] for name in self.baseline}

    def trapezoid(self, name, start, top, bottom, end, height):
        self.shapes[name].append((start, top, bottom, end, height))
        return self

    def photon(self, time):
        return self.trapezoid("ph", time - 0.01, time + 0.01, time + 0.11, time + 0.13, 1.0)

    def avalanche(self, onset):
        # 3 mA peak, crossing 100 uA exactly at the onset
        return self.trapezoid("iav", onset - 0.003, onset + 0.087, onset + 0.2, onset + 0.6, 3e-3)

    def pulse(self, time, width=2.0):
        return self.trapezoid("out", time - 0.025, time + 0.025, time + width, time + width + 0.05, 1.8)

    def value(self, name, time):
        level = self.baseline[name]
        for start, top, bottom, end, height in self.shapes[name]:
            if start < time < top:
                level += height * (time - start) / (top - start)
            elif top <= time <= bottom:
                level += height
            elif bottom < time < end:
                level += height * (end - time) / (end - bottom)
        return level

    def times(self):
        grid = set()
        time = 0.0
        for step in itertools.cycle([0.05, 0.31, 0.17, 0.9, 0.023]):
            if time > self.stop:
                break
            grid.add(round(time, 6))
            time += step
        for shapes in self.shapes.values():
            for shape in shapes:
                grid.update(round(point, 6) for point in shape[:4] if 0 <= point <= self.stop)
        return sorted(grid)

    def write(self, path, columns=ALL_COLUMNS):
        lines = [" time" + "".join(f" {name:>15}" for name in columns)]
        for time in self.times():
            values = [time * 1e-9] + [self.value(name, time) for name in columns]
            lines.append("".join(f" {value: .8e}" for value in values))
        Path(path).write_text("\n".join(lines) + "\n")
        return path


def counted(onset, stop=60.0, **baseline):
    """One photon with its avalanche and its output pulse."""
    return Waveforms(stop, **baseline).photon(onset - 0.02).avalanche(onset).pulse(onset + 0.6)


class PulsesTestCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.serial = 0

    def save(self, waveforms, columns=ALL_COLUMNS):
        self.serial += 1
        return waveforms.write(Path(self.folder.name) / f"record{self.serial}.txt", columns)

    def run_bench(self, bench, *paths):
        run = subprocess.run([sys.executable, str(SCRIPT), bench, *map(str, paths)],
                             capture_output=True, text=True)
        figures = {}
        for line in run.stdout.splitlines():
            name, separator, number = line.partition(" = ")
            if separator and name.isidentifier():
                figures[name] = float(number)
        return run.returncode, figures, run.stdout + run.stderr

    def figures(self, bench, *waveforms):
        code, figures, output = self.run_bench(bench, *[self.save(item) for item in waveforms])
        self.assertEqual(code, 0, output)
        return figures

    def assertFails(self, bench, *paths, code=None):
        returned, figures, output = self.run_bench(bench, *paths)
        self.assertNotEqual(returned, 0, output)
        if code is not None:
            self.assertEqual(returned, code, output)
        return figures, output


# BURST COUNTING

class BurstTest(PulsesTestCase):
    def test_counted_avalanche(self):
        figures = self.figures("burst", counted(10.0))
        self.assertEqual(figures, {"avalanches": 1, "pulses": 1, "photons": 1,
                                   "missed": 0, "extra": 0, "count_error": 0})

    def test_missed_pulse(self):
        waveforms = Waveforms().photon(9.98).avalanche(10.0)
        figures = self.figures("burst", waveforms)
        self.assertEqual((figures["missed"], figures["extra"], figures["count_error"]), (1, 0, 1))

    def test_doubled_pulse(self):
        waveforms = counted(10.0).pulse(12.9, width=0.3)
        figures = self.figures("burst", waveforms)
        self.assertEqual((figures["missed"], figures["extra"], figures["count_error"]), (0, 1, 1))

    def test_missed_and_doubled_do_not_cancel(self):
        waveforms = Waveforms().photon(9.98).avalanche(10.0)
        waveforms.photon(29.98).avalanche(30.0).pulse(30.6, width=0.3).pulse(31.5)
        figures = self.figures("burst", waveforms)
        self.assertEqual((figures["avalanches"], figures["pulses"]), (2, 2))
        self.assertEqual(figures["count_error"], 2)

    def test_match_window(self):
        inside = Waveforms().photon(9.98).avalanche(10.0).pulse(11.9)
        outside = Waveforms().photon(9.98).avalanche(10.0).pulse(12.2)
        self.assertEqual(self.figures("burst", inside)["count_error"], 0)
        self.assertEqual(self.figures("burst", outside)["count_error"], 2)

    def test_pulse_after_next_onset_is_not_taken(self):
        waveforms = Waveforms().photon(9.98).avalanche(10.0).photon(10.98).avalanche(11.0)
        waveforms.pulse(11.6, width=0.5).pulse(15.0)
        figures = self.figures("burst", waveforms)
        self.assertEqual((figures["missed"], figures["extra"]), (1, 1))

    def test_falling_edge_is_not_a_pulse(self):
        waveforms = Waveforms().photon(9.98).avalanche(10.0).pulse(1.0, width=30.0)
        waveforms.trapezoid("out", 10.575, 10.625, 15.0, 15.05, -1.8)
        figures = self.figures("burst", waveforms)
        self.assertEqual(figures["pulses"], 2)
        self.assertEqual(figures["count_error"], 3)

    def test_negative_current_is_not_an_onset(self):
        waveforms = Waveforms().trapezoid("iav", 9.997, 10.087, 10.2, 10.6, -3e-3).pulse(10.6)
        figures = self.figures("burst", waveforms)
        self.assertEqual(figures["avalanches"], 0)
        self.assertEqual(figures["count_error"], 1)

    def test_records_are_summed(self):
        figures = self.figures("burst", counted(10.0), Waveforms().photon(9.98).avalanche(10.0))
        self.assertEqual((figures["avalanches"], figures["pulses"], figures["photons"]), (2, 1, 2))
        self.assertEqual(figures["count_error"], 1)


# PREMISES

class PremiseTest(PulsesTestCase):
    def test_armed_photon_without_avalanche(self):
        waveforms = counted(10.0).photon(30.0)
        figures, output = self.assertFails("burst", self.save(waveforms), code=1)
        self.assertNotIn("count_error", figures)
        self.assertIn("photon at 30.000 ns", output)

    def test_avalanche_window(self):
        late = Waveforms().photon(10.0).avalanche(10.45).pulse(11.0)
        figures, _ = self.assertFails("burst", self.save(late), code=1)
        self.assertNotIn("count_error", figures)
        prompt = Waveforms().photon(10.0).avalanche(10.2).pulse(10.8)
        self.assertEqual(self.figures("burst", prompt)["count_error"], 0)

    def test_photon_during_holdoff_needs_no_avalanche(self):
        waveforms = counted(10.0).trapezoid("anode", 10.0, 10.5, 14.0, 15.0, 3.3).photon(12.0)
        figures = self.figures("burst", waveforms)
        self.assertEqual((figures["photons"], figures["count_error"]), (2, 0))

    def test_pixel_stuck_after_a_count(self):
        stuck = counted(10.0).trapezoid("anode", 10.0, 10.5, 70.0, 71.0, 3.3).photon(30.0)
        figures, output = self.assertFails("burst", self.save(stuck), code=1)
        self.assertNotIn("count_error", figures)
        self.assertIn("not armed again after the avalanche at 10.000 ns", output)
        released = counted(10.0).trapezoid("anode", 10.0, 10.5, 40.0, 41.0, 3.3).photon(30.0)
        self.assertEqual(self.figures("burst", released)["count_error"], 0)

    def holdoff_with_crst(self, rearm_delay):
        waveforms = counted(10.0)
        rearm = 20.0 + rearm_delay
        waveforms.trapezoid("anode", 10.0, 10.5, rearm - 0.95, rearm + 0.05, 3.3)
        return waveforms.trapezoid("crst", 19.95, 20.05, 24.95, 25.05, 1.8)

    def test_clocked_rearm(self):
        self.assertEqual(self.figures("clocked", self.holdoff_with_crst(2.5))["count_error"], 0)
        figures, output = self.assertFails("clocked", self.save(self.holdoff_with_crst(3.5)), code=1)
        self.assertNotIn("count_error", figures)
        self.assertIn("CRST edge at 20.000 ns", output)

    def test_clocked_edge_before_detection_is_decided(self):
        waveforms = counted(19.0).trapezoid("anode", 19.0, 19.5, 40.0, 41.0, 3.3)
        waveforms.trapezoid("crst", 19.95, 20.05, 24.95, 25.05, 1.8)
        waveforms.trapezoid("crst", 29.95, 30.05, 34.95, 35.05, 1.8)
        figures, output = self.assertFails("clocked", self.save(waveforms), code=1)
        self.assertIn("CRST edge at 30.000 ns", output)
        self.assertNotIn("CRST edge at 20.000 ns", output)

    def held_avalanche(self, reset_started):
        waveforms = counted(10.0).trapezoid("crst", 19.95, 20.05, 24.95, 25.05, 1.8)
        fall = (20.5, 21.5) if reset_started else (40.0, 41.0)
        waveforms.trapezoid("anode", 10.0, 10.5, fall[0], fall[1], 3.3)
        waveforms.photon(20.98).avalanche(21.0).pulse(22.5)
        return waveforms.trapezoid("anode", 21.2, 21.5, 35.0, 36.0, 3.3)

    def test_clocked_avalanche_during_the_reset(self):
        self.assertEqual(self.figures("clocked", self.held_avalanche(True))["count_error"], 0)

    def test_clocked_avalanche_as_the_reset_starts(self):
        # VEX 3.6 V: the avalanche starts with the anode still above 95% of VEX
        waveforms = counted(10.0, vex=3.6).trapezoid("crst", 19.95, 20.05, 24.95, 25.05, 1.8)
        waveforms.trapezoid("anode", 10.0, 10.5, 20.38, 21.38, 3.59)
        waveforms.photon(20.38).avalanche(20.4).pulse(22.0)
        waveforms.trapezoid("anode", 21.0, 21.5, 35.0, 36.0, 3.59)
        self.assertGreater(waveforms.value("anode", 20.4), 0.95 * 3.6)
        self.assertEqual(self.figures("clocked", waveforms)["count_error"], 0)

    def test_clocked_avalanche_without_a_reset(self):
        figures, output = self.assertFails("clocked", self.save(self.held_avalanche(False)), code=1)
        self.assertNotIn("count_error", figures)
        self.assertIn("CRST edge at 20.000 ns", output)

    def test_clocked_edge_outside_holdoff(self):
        waveforms = counted(10.0).trapezoid("crst", 29.95, 30.05, 34.95, 35.05, 1.8)
        self.assertEqual(self.figures("clocked", waveforms)["count_error"], 0)

    def ramped(self, supply, current, level):
        waveforms = Waveforms(vdd=0.0, vex=0.0, gate=0.0)
        waveforms.trapezoid("vdd", 0.0, 5.0, 100.0, 100.0, 1.8)
        waveforms.trapezoid("vex", 0.0, 5.0, 100.0, 100.0, 3.3)
        waveforms.trapezoid(supply, 0.0, 0.0, 20.0, 20.0, -1.8 if supply == "vdd" else -3.3)
        return waveforms.trapezoid(current, 1.0, 2.0, 18.0, 19.0, level)

    def test_startup_leakage(self):
        quiet = self.ramped("vdd", "ihv", 5e-6).trapezoid("ivex", 30.0, 31.0, 33.0, 34.0, 1e-3)
        self.assertEqual(self.figures("startup", quiet)["count_error"], 0)
        for supply, current in [("vdd", "ihv"), ("vex", "ivex"), ("vdd", "ivex"), ("vex", "ihv")]:
            with self.subTest(supply=supply, current=current):
                waveforms = self.ramped(supply, current, -20e-6)
                figures, output = self.assertFails("startup", self.save(waveforms), code=1)
                self.assertNotIn("count_error", figures)
                self.assertIn(supply.upper(), output)

    def test_startup_settling_spike_is_not_leakage(self):
        waveforms = self.ramped("vdd", "ivex", 0.0).trapezoid("ivex", 0.0, 0.0, 0.2, 0.4, 100e-6)
        self.assertEqual(self.figures("startup", waveforms)["count_error"], 0)
        longer = self.ramped("vdd", "ivex", 0.0).trapezoid("ivex", 0.0, 0.0, 1.2, 1.4, 100e-6)
        figures, output = self.assertFails("startup", self.save(longer), code=1)
        self.assertIn("ivex averages", output)

    def test_startup_preset_held(self):
        waveforms = self.ramped("vdd", "ihv", 0.0).trapezoid("armed", 0.0, 0.0, 5.0, 6.0, 0.1)
        self.assertEqual(self.figures("startup", waveforms)["count_error"], 0)

    def test_startup_preset_ignored(self):
        for start in (1.8, -0.5):
            with self.subTest(start=start):
                waveforms = Waveforms(armed=start)
                figures, output = self.assertFails("startup", self.save(waveforms), code=1)
                self.assertNotIn("count_error", figures)
                self.assertIn("armed", output)

    def test_startup_without_preset_column(self):
        columns = [name for name in ALL_COLUMNS if name != "want_armed"]
        figures, _ = self.assertFails("startup", self.save(counted(10.0), columns), code=2)
        self.assertEqual(figures, {})

    def test_startup_out_high_as_vdd_arrives(self):
        waveforms = Waveforms(vdd=0.0, out=0.0)
        waveforms.trapezoid("vdd", 0.0, 10.0, 100.0, 100.0, 1.8)
        waveforms.trapezoid("out", 0.0, 10.0, 20.0, 20.05, 1.8)
        self.assertEqual(self.figures("startup", waveforms)["extra"], 1)

    def test_startup_out_high_from_time_zero(self):
        waveforms = Waveforms(out=1.8).trapezoid("out", 20.0, 20.05, 100.0, 100.0, -1.8)
        waveforms.trapezoid("vex", 0.0, 0.0, 10.0, 30.0, -3.3)
        figures = self.figures("startup", waveforms)
        self.assertEqual((figures["pulses"], figures["extra"]), (1, 1))

    def test_startup_avalanche_from_time_zero(self):
        waveforms = Waveforms(iav=3e-3).trapezoid("iav", 0.5, 0.6, 100.0, 100.0, -3e-3)
        figures = self.figures("startup", waveforms)
        self.assertEqual((figures["avalanches"], figures["missed"]), (1, 1))

    def test_startup_ignores_out_without_vdd(self):
        waveforms = Waveforms(vdd=0.0, out=0.0)
        for index in range(10):
            waveforms.trapezoid("out", index, index + 0.1, index + 0.2, index + 0.3, 1e-9)
        waveforms.trapezoid("vdd", 15.0, 20.0, 100.0, 100.0, 1.8)
        self.assertEqual(self.figures("startup", waveforms)["pulses"], 0)


# POWER

class PowerTest(PulsesTestCase):
    def train(self, **baseline):
        waveforms = Waveforms(stop=70.0, **baseline)
        for onset in (10.0, 30.0, 50.0):
            waveforms.photon(onset - 0.02).avalanche(onset).pulse(onset + 0.6)
        return waveforms

    def test_constant_currents(self):
        figures = self.figures("power", self.train(ivdd=100e-6, ivex=50e-6))
        self.assertAlmostEqual(figures["total_uw"], 345.0, places=2)

    def test_rails_not_swapped(self):
        figures = self.figures("power", self.train(ivdd=50e-6, ivex=100e-6))
        self.assertAlmostEqual(figures["total_uw"], 420.0, places=2)

    def test_span_is_first_to_last_photon(self):
        waveforms = self.train(ivdd=100e-6, ivex=50e-6)
        waveforms.trapezoid("ivdd", 0.0, 0.0, 9.0, 9.5, 900e-6)
        waveforms.trapezoid("ivex", 50.5, 51.0, 70.0, 70.0, 900e-6)
        self.assertAlmostEqual(self.figures("power", waveforms)["total_uw"], 345.0, places=2)

    def test_ramp_on_uneven_steps(self):
        waveforms = self.train().trapezoid("ivdd", 9.98, 49.98, 49.98, 49.98, 200e-6)
        self.assertAlmostEqual(self.figures("power", waveforms)["total_uw"], 180.0, places=2)

    def test_missing_pulse_withholds_power(self):
        waveforms = self.train(ivdd=100e-6).photon(59.98).avalanche(60.0)
        figures, output = self.assertFails("power", self.save(waveforms), code=1)
        self.assertNotIn("total_uw", figures)
        self.assertIn("total_uw withheld", output)


# GATED MODE

class GatedTest(PulsesTestCase):
    def windows(self):
        waveforms = Waveforms(stop=320.0)
        for fall in (50.0, 150.0, 250.0):
            waveforms.trapezoid("gate", fall - 0.05, fall + 0.05, fall + 49.95, fall + 50.05, -1.8)
        return waveforms

    def test_classification_at_the_fall(self):
        waveforms = self.windows().photon(48.4).pulse(49.0).photon(149.5).photon(250.3)
        figures = self.figures("gated", waveforms)
        self.assertEqual(figures, {"due": 1, "optional": 1, "forbidden": 1, "pulses": 1,
                                   "false_pulses": 0})

    def test_margin_is_one_and_a_half_ns(self):
        figures = self.figures("gated", self.windows().photon(48.7).photon(148.3).pulse(148.9))
        self.assertEqual((figures["due"], figures["optional"], figures["false_pulses"]),
                         (1, 1, 0))

    def test_photon_before_release_is_optional(self):
        waveforms = self.windows().trapezoid("rstx", 19.0, 19.1, 20.2, 20.3, 3.3).photon(20.0)
        figures = self.figures("gated", waveforms)
        self.assertEqual((figures["due"], figures["optional"], figures["false_pulses"]),
                         (0, 1, 0))

    def test_photon_after_release_is_due(self):
        waveforms = self.windows().trapezoid("rstx", 19.0, 19.1, 19.7, 19.8, 3.3).photon(20.0)
        figures = self.figures("gated", waveforms)
        self.assertEqual((figures["due"], figures["false_pulses"]), (1, 1))

    def after_gate_on(self, ready):
        """Gate-OFF at 50 and 150 ns; after each gate-ON the anode arms at the first time given
        and the reset lets go at the second (ns, each edge 0.1 ns long)."""
        waveforms = self.windows()
        for fall, (armed, released) in zip((50.0, 150.0), ready):
            waveforms.trapezoid("anode", fall - 0.1, fall, armed - 0.095, armed + 0.005, 3.3)
            waveforms.trapezoid("rstx", released - 1.2, released - 1.1, released - 0.08,
                                released + 0.02, 3.3)
        return waveforms

    def test_window_start(self):
        # ready 1.23 ns after the gate-ON at 100 ns and 1.03 ns after the one at 200 ns
        waveforms = self.after_gate_on([(100.85, 101.23), (200.95, 201.03)])
        self.assertAlmostEqual(self.figures("gated", waveforms)["window_start_ns"], 1.23, places=3)

    def test_window_start_later_window_longest(self):
        waveforms = self.after_gate_on([(100.85, 101.03), (200.95, 201.53)])
        self.assertAlmostEqual(self.figures("gated", waveforms)["window_start_ns"], 1.53, places=3)

    def test_window_start_skips_a_photon_in_the_reset(self):
        waveforms = self.after_gate_on([(100.85, 101.23), (205.95, 206.03)])
        waveforms.photon(200.48).avalanche(200.5).pulse(201.1)
        self.assertAlmostEqual(self.figures("gated", waveforms)["window_start_ns"], 1.23, places=3)

    def test_window_start_never_armed(self):
        waveforms = self.windows().trapezoid("anode", 49.9, 50.0, 400.0, 400.0, 3.3)
        figures, _ = self.assertFails("gated", self.save(waveforms), code=2)
        self.assertEqual(figures, {})

    def test_optional_photon_may_pulse(self):
        waveforms = self.windows().photon(149.5).pulse(150.1)
        self.assertEqual(self.figures("gated", waveforms)["false_pulses"], 0)

    def test_forbidden_photon_must_not_pulse(self):
        waveforms = self.windows().photon(250.3).pulse(250.9)
        self.assertEqual(self.figures("gated", waveforms)["false_pulses"], 1)

    def test_due_photon_must_pulse(self):
        waveforms = self.windows().photon(48.4).photon(120.0).pulse(120.6)
        self.assertEqual(self.figures("gated", waveforms)["false_pulses"], 1)

    def test_photon_before_rearm_is_forbidden(self):
        waveforms = self.windows().trapezoid("anode", 99.0, 99.0, 101.0, 101.5, 3.3).photon(100.5)
        figures = self.figures("gated", waveforms)
        self.assertEqual((figures["due"], figures["forbidden"]), (0, 1))

    def test_photon_before_rearm_with_avalanche_may_pulse(self):
        waveforms = self.windows().trapezoid("anode", 99.0, 99.0, 100.6, 100.7, 3.3)
        waveforms.photon(100.5).avalanche(100.55).pulse(102.4)
        figures = self.figures("gated", waveforms)
        self.assertEqual((figures["optional"], figures["false_pulses"]), (1, 0))

    def test_one_pulse_per_photon(self):
        waveforms = self.windows().photon(20.0).pulse(20.6, width=0.5).pulse(21.5)
        self.assertEqual(self.figures("gated", waveforms)["false_pulses"], 1)


class GateShortTest(PulsesTestCase):
    def windows(self):
        """GATE low for 4 ns from 30 and from 70 ns."""
        waveforms = Waveforms(stop=100.0)
        for fall in (30.0, 70.0):
            waveforms.trapezoid("gate", fall - 0.05, fall + 0.05, fall + 3.95, fall + 4.05, -1.8)
        return waveforms

    def test_quiet_windows(self):
        figures = self.figures("gateshort", self.windows())
        self.assertEqual((figures["pulses"], figures["false_pulses"]), (0, 0))

    def test_dark_pulse(self):
        figures = self.figures("gateshort", self.windows().pulse(35.6))
        self.assertEqual((figures["dark_pulses"], figures["gate_off_pulses"],
                          figures["false_pulses"]), (1, 0, 1))

    def test_avalanche_before_the_rise(self):
        waveforms = self.windows().photon(33.88).avalanche(33.9).pulse(34.5)
        figures = self.figures("gateshort", waveforms)
        self.assertEqual((figures["dark_pulses"], figures["gate_off_pulses"],
                          figures["false_pulses"]), (0, 1, 1))

    def test_avalanche_after_the_rise(self):
        waveforms = self.windows().photon(34.08).avalanche(34.1).pulse(34.7)
        self.assertEqual(self.figures("gateshort", waveforms)["false_pulses"], 0)

    def test_latest_avalanche_is_taken(self):
        # a gate-OFF onset and then a gate-ON one before the pulse, and the reverse
        off_then_on = self.windows().avalanche(33.5).avalanche(34.2).pulse(34.8)
        on_then_off = self.windows().avalanche(69.5).avalanche(70.3).pulse(70.9)
        figures = self.figures("gateshort", off_then_on)
        self.assertEqual((figures["avalanches"], figures["gate_off_pulses"]), (2, 0))
        figures = self.figures("gateshort", on_then_off)
        self.assertEqual((figures["avalanches"], figures["gate_off_pulses"]), (2, 1))

    def test_match_window(self):
        inside = self.windows().avalanche(40.0).pulse(41.9)
        outside = self.windows().avalanche(40.0).pulse(42.1)
        self.assertEqual(self.figures("gateshort", inside)["dark_pulses"], 0)
        self.assertEqual(self.figures("gateshort", outside)["dark_pulses"], 1)

    def test_one_pulse_per_avalanche(self):
        waveforms = self.windows().avalanche(40.0).pulse(40.6, width=0.5).pulse(41.5)
        figures = self.figures("gateshort", waveforms)
        self.assertEqual((figures["dark_pulses"], figures["false_pulses"]), (1, 1))

    def test_due_photon(self):
        counted_photon = self.windows().photon(50.0).avalanche(50.02).pulse(50.6)
        missed_photon = self.windows().photon(50.0)
        self.assertEqual(self.figures("gateshort", counted_photon)["false_pulses"], 0)
        figures = self.figures("gateshort", missed_photon)
        self.assertEqual((figures["due"], figures["missed_due"], figures["false_pulses"]),
                         (1, 1, 1))

    def test_photon_in_gate_off_is_not_due(self):
        figures = self.figures("gateshort", self.windows().photon(32.0))
        self.assertEqual((figures["photons"], figures["due"], figures["false_pulses"]), (1, 0, 0))

    def test_records_are_summed(self):
        figures = self.figures("gateshort", self.windows().pulse(35.6), self.windows().pulse(75.6))
        self.assertEqual(figures["dark_pulses"], 2)

    def test_missing_gate_column(self):
        columns = [name for name in ALL_COLUMNS if name != "gate"]
        figures, _ = self.assertFails("gateshort", self.save(self.windows(), columns), code=2)
        self.assertEqual(figures, {})


# BAD INPUT

class InputTest(PulsesTestCase):
    def assertRejected(self, bench, *paths):
        figures, _ = self.assertFails(bench, *paths)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        self.assertRejected("burst", Path(self.folder.name) / "absent.txt")

    def test_missing_file_among_good_ones(self):
        self.assertRejected("burst", self.save(counted(10.0)), Path(self.folder.name) / "absent.txt")

    def test_missing_column(self):
        columns = [name for name in ALL_COLUMNS if name != "iav"]
        self.assertRejected("burst", self.save(counted(10.0), columns))

    def test_garbled_line(self):
        path = self.save(counted(10.0))
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
        self.assertRejected("burst", path)

    def test_short_line(self):
        path = self.save(counted(10.0))
        lines = path.read_text().splitlines()
        lines[40] = lines[40].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
        self.assertRejected("burst", path)

    def test_not_a_number(self):
        path = self.save(counted(10.0))
        lines = path.read_text().splitlines()
        fields = lines[40].split()
        fields[2] = "nan"
        lines[40] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.assertRejected("burst", path)

    def test_empty_record(self):
        path = self.save(counted(10.0))
        path.write_text(path.read_text().splitlines()[0] + "\n")
        self.assertRejected("burst", path)
        path.write_text("")
        self.assertRejected("burst", path)

    def test_time_backwards(self):
        path = self.save(counted(10.0))
        lines = path.read_text().splitlines()
        lines[20], lines[21] = lines[21], lines[20]
        path.write_text("\n".join(lines) + "\n")
        self.assertRejected("burst", path)

    def test_unknown_bench(self):
        self.assertRejected("bursts", self.save(counted(10.0)))

    def test_no_file(self):
        self.assertRejected("burst")


if __name__ == "__main__":
    unittest.main()
