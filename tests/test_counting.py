import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import counting                      # noqa: E402
from pulses import InputError        # noqa: E402
import events                        # noqa: E402
import icarus                        # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from test_timing import VDD, VEX, ramp   # noqa: E402
from test_model_bench import write       # noqa: E402


class TrainTest(unittest.TestCase):
    def test_rate_and_grid(self):
        times = counting.poisson_train(2.0, 7, 5005.0)
        self.assertAlmostEqual(len(times) / 5000.0, 2.0, delta=0.06)
        self.assertGreater(times[0], counting.START)
        self.assertLessEqual(times[-1], 5005.0)
        self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))
        self.assertTrue(all(abs(moment * 1000 - round(moment * 1000)) < 1e-6 for moment in times))

    def test_seeded(self):
        self.assertEqual(counting.poisson_train(1.0, 3, 200.0),
                         counting.poisson_train(1.0, 3, 200.0))
        self.assertNotEqual(counting.poisson_train(1.0, 3, 200.0),
                            counting.poisson_train(1.0, 4, 200.0))

    def points(self, times):
        lines = counting.photon_source(times)
        self.assertEqual(lines[0], "vph ph 0 pwl(")
        self.assertEqual(lines[-1], "+ )")
        return [(float(line.split()[1].rstrip("n")), float(line.split()[2]))
                for line in lines[1:-1]]

    def test_pulse_crosses_half_at_its_time(self):
        points = self.points([10.0, 20.0])
        self.assertEqual(points, [(0.0, 0), (9.995, 0), (10.005, 1), (10.015, 1), (10.025, 0),
                                  (19.995, 0), (20.005, 1), (20.015, 1), (20.025, 0)])

    def test_overlapping_photons_share_a_pulse(self):
        points = self.points([10.0, 10.02, 10.5])
        self.assertEqual(points, [(0.0, 0), (9.995, 0), (10.005, 1), (10.035, 1), (10.045, 0),
                                  (10.495, 0), (10.505, 1), (10.515, 1), (10.525, 0)])
        times = [point for point, _ in self.points([10.0, 10.029, 10.03, 10.061])]
        self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))

    def test_touching_pulses_merge(self):
        # 30 ps apart, the second pulse would start where the first ends
        for times in ([10.0, 10.03], [166.609, 166.639]):
            with self.subTest(times=times):
                points = self.points(times)
                self.assertEqual(len(points), 5)
                moments = [point for point, _ in points]
                self.assertTrue(all(later > earlier
                                    for earlier, later in zip(moments, moments[1:])))


class CountErrorTest(unittest.TestCase):
    def test_known_answer(self):
        tag, worst = counting.count_error({"4": (100, 97), "1": (80, 81), "0p3": (64, 64)})
        self.assertEqual(tag, "4")
        self.assertAlmostEqual(worst, -3.0)

    def test_worst_in_both_orders(self):
        for counts in ({"4": (100, 102), "1": (80, 77)}, {"1": (80, 77), "4": (100, 102)}):
            with self.subTest(counts=counts):
                tag, worst = counting.count_error(counts)
                self.assertEqual(tag, "1")
                self.assertAlmostEqual(worst, -3.75)
        for counts in ({"4": (100, 96), "1": (80, 85)}, {"1": (80, 85), "4": (100, 96)}):
            with self.subTest(counts=counts):
                tag, worst = counting.count_error(counts)
                self.assertEqual(tag, "1")
                self.assertAlmostEqual(worst, 6.25)

    def test_too_few_pulses_fail(self):
        with self.assertRaises(counting.BenchError):
            counting.count_error({"4": (100, 100), "0p3": (counting.MIN_PULSES - 1, 59)})

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(counting.BenchError):
            counting.count_error({})


class MatchTest(unittest.TestCase):
    def test_unmatched_both_ways(self):
        transistors = [1.0, 10.0, 20.0, 30.2]
        model = [1.2, 10.9, 30.0, 40.0]
        self.assertEqual(counting.unmatched(transistors, model), ([10.0, 20.0], [10.9, 40.0]))
        self.assertEqual(counting.unmatched(model, transistors), ([10.9, 40.0], [10.0, 20.0]))

    def test_all_matched(self):
        self.assertEqual(counting.unmatched([1.0, 2.0], [1.1, 2.3]), ([], []))


class PulseTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def signals(self):
        return {"out": ramp([(0, 0), (5.0, 0), (5.2, VDD), (9.0, VDD), (9.2, 0), (12.0, 0),
                             (12.2, VDD), (16.0, VDD), (16.2, 0)]),
                "iav": ramp([(0, 0)]), "ph": ramp([(0, 0)]), "anode": ramp([(0, 0)]),
                "rstx": ramp([(0, 0)]), "vdd": ramp([(0, VDD)]), "vex": ramp([(0, VEX)])}

    def test_known_pulses(self):
        path = write(Path(self.folder.name) / "counting.dat", self.signals(), stop=20.0)
        pulses = counting.transistor_pulses(path)
        self.assertEqual(len(pulses), 2)
        self.assertAlmostEqual(pulses[0], 5.1, delta=0.001)
        self.assertAlmostEqual(pulses[1], 12.1, delta=0.001)

    def test_missing_column_fails(self):
        columns = self.signals()
        del columns["out"]
        with self.assertRaises(InputError):
            counting.transistor_pulses(write(Path(self.folder.name) / "short.dat", columns,
                                             stop=20.0))

    def test_missing_record_fails(self):
        with self.assertRaises(InputError):
            counting.transistor_pulses(Path(self.folder.name) / "absent.dat")

    def test_garbled_record_fails(self):
        path = write(Path(self.folder.name) / "counting.dat", self.signals(), stop=20.0)
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace(lines[40].split()[1], "nan", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(InputError):
            counting.transistor_pulses(path)


class ModelReplayTest(unittest.TestCase):
    """The held row of the test table: dead time 10, onset to OUT 0.8, a re-armed window of 0.5
    and a held-cycle extension of 0.3 (ns)."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.compiled = Path(cls.folder.name) / "events_tb.vvp"
        icarus.compile_bench([counting.model_bench.EVENTS_BENCH], cls.compiled,
                             {"TABLE": icarus.quoted(ROOT / "tests" / "cases" / "model_fixed.csv"),
                              "CORNER": icarus.quoted("held")})

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def replay(self, text, stop=50.0):
        run = Path(self.folder.name) / f"run_{abs(hash(text))}"
        run.mkdir(exist_ok=True)
        (run / "arrivals.txt").write_text(text)
        return counting.model_pulses(self.compiled, run, stop)

    def test_known_pulses(self):
        # the second photon is held to 20 ns, the third falls before the held cycle's window,
        # and the fourth comes after the held cycle ends at 30.3 ns
        pulses = self.replay("10.000\n19.700\n29.700\n30.350\n")
        self.assertEqual(len(pulses), 3)
        for pulse, expected in zip(pulses, (10.8, 20.8, 31.15)):
            self.assertAlmostEqual(pulse, expected, delta=0.002)

    def test_garbled_arrivals_fail(self):
        for text in ("10.000\nlate\n", "10.000\n12.5ns\n", "10.000\n5.000\n"):
            with self.subTest(text=text), self.assertRaises(icarus.IcarusError):
                self.replay(text)

    def test_missing_arrivals_fail(self):
        run = Path(self.folder.name) / "empty_run"
        run.mkdir(exist_ok=True)
        with self.assertRaises(icarus.IcarusError):
            counting.model_pulses(self.compiled, run, 50.0)


if __name__ == "__main__":
    unittest.main()
