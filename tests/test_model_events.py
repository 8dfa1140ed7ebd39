import math
import random
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import events   # noqa: E402


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = Path(self.folder.name) / "events.txt"
        path.write_text(text)
        return path

    def test_reads_a_run(self):
        record = events.read_events(self.write(
            "bit 0 1 10.0 1\nout 11.2\nbit 1 0 25.0 0\nout 30.5\nspan_ns 40.0\n"))
        self.assertEqual(record["out"], [11.2, 30.5])
        self.assertEqual(record["bits"], [(0, 1, 10.0, 1), (1, 0, 25.0, 0)])
        self.assertEqual(record["span"], 40.0)

    def test_garbled_runs_fail(self):
        for text in ("out 1.0\nout 2.0\n",                 # no end
                     "out 1.0\nout x\nspan_ns 3.0\n",      # unparsable
                     "out 1.0\nout nan\nspan_ns 3.0\n",
                     "out 2.0\nout 1.0\nspan_ns 3.0\n",    # out of order
                     "out 4.0\nspan_ns 3.0\n",             # past the end
                     "bit 0 2 1.0 1\nspan_ns 3.0\n",       # a bit of 2
                     "span_ns 3.0\nout 2.0\n",             # after the end
                     "edge 1.0\nspan_ns 3.0\n"):
            with self.subTest(text=text), self.assertRaises(events.EventError):
                events.read_events(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(events.EventError):
            events.read_events(Path(self.folder.name) / "absent.txt")


class MeasureTest(unittest.TestCase):
    def test_dead_time_known_answer(self):
        # every interval is the dead time plus the mean wait of 0.5 ns
        times = [index * 10.5 for index in range(30)]
        self.assertAlmostEqual(events.dead_time(times, 2.0), 10.0)

    def test_dead_time_of_a_poisson_counter(self):
        generator = random.Random(3)
        times, now = [], 0.0
        for _ in range(2001):
            now += 8.0 + generator.expovariate(0.5)
            times.append(now)
        self.assertAlmostEqual(events.dead_time(times, 0.5), 8.0, delta=0.2)

    def test_dead_time_with_held_cycles_known_answer(self):
        # with a window of ln 2 at rate 1, half the cycles are held and run 0.4 ns longer, so
        # the mean interval is 10 + 0.5 * 0.4 + 0.5 * 1
        times = [index * 10.7 for index in range(30)]
        self.assertAlmostEqual(events.dead_time(times, 1.0, math.log(2), 0.4), 10.0)
        self.assertAlmostEqual(events.dead_time(times, 1.0), 9.7)

    def test_dead_time_of_a_counter_with_held_cycles(self):
        generator = random.Random(5)
        dead, window, extension, rate = 8.0, 0.6, 0.5, 0.4
        times, ready = [], 0.0
        for _ in range(20001):
            arrival = ready - window + generator.expovariate(rate)
            onset = ready if arrival < ready else arrival
            times.append(onset)
            ready = onset + dead + (extension if arrival < ready else 0.0)
        self.assertAlmostEqual(events.dead_time(times, rate, window, extension), dead, delta=0.05)

    def test_dead_time_with_gap_extension_known_answer(self):
        # at rate 1 and a decay of 1 ns the mean addition is half of 0.6 ns, so with no window
        # the mean interval is 10 + 1 + 0.3
        times = [index * 11.3 for index in range(30)]
        self.assertAlmostEqual(events.dead_time(times, 1.0, 0.0, 0.0, 0.6, 1.0), 10.0)

    def test_dead_time_of_a_counter_with_held_cycles_and_gaps(self):
        generator = random.Random(9)
        dead, window, extension, gap_extension, gap_decay, rate = 8.0, 0.6, 0.5, 0.4, 2.0, 0.4
        times, ready = [], 0.0
        for _ in range(20001):
            arrival = ready - window + generator.expovariate(rate)
            if arrival < ready:
                onset, added = ready, extension
            else:
                onset, added = arrival, gap_extension * math.exp(-(arrival - ready) / gap_decay)
            times.append(onset)
            ready = onset + dead + added
        self.assertAlmostEqual(events.dead_time(times, rate, window, extension, gap_extension,
                                                gap_decay), dead, delta=0.05)

    def test_dead_time_needs_intervals_and_a_rate(self):
        with self.assertRaises(events.EventError):
            events.dead_time([1.0, 2.0, 3.0], 1.0)
        with self.assertRaises(events.EventError):
            events.dead_time([float(index) for index in range(50)], 0.0)
        with self.assertRaises(events.EventError):
            events.dead_time([float(index) for index in range(50)], 1.0, -0.5, 0.3)
        with self.assertRaises(events.EventError):
            events.dead_time([float(index) for index in range(50)], 1.0, 0.5, 0.3, -0.2, 1.0)

    def test_count_rate(self):
        self.assertAlmostEqual(events.count_rate([1.0] * 75, 2000.0), 0.0375)
        with self.assertRaises(events.EventError):
            events.count_rate([1.0], 0.0)

    def test_bit_counts(self):
        bits = [(0, 1, 10.0, 1), (1, 0, 20.0, 1), (2, 1, 30.0, 0), (3, 0, 40.0, 1),
                (4, 1, 50.0, 1)]
        # onsets at 9.5 (before bit 0), 10.5 and 19.6 (bit 0), 20.2 (bit 1), 35 (bit 2, not
        # counted), 45 (bit 3), 55 (the last bit, which has no end)
        outs = [onset + 0.8 for onset in (9.5, 10.5, 19.6, 20.2, 35.0, 45.0, 55.0)]
        self.assertEqual(events.bit_counts(bits, outs, 0.8), [(1, 2), (0, 1), (0, 1)])
        # without the delay, the edges of the onsets at 9.5 and 19.6 move one bit later
        self.assertEqual(events.bit_counts(bits, outs, 0.0), [(1, 2), (0, 2), (0, 1)])

    def test_bit_counts_garbled(self):
        with self.assertRaises(events.EventError):
            events.bit_counts([(0, 1, 10.0, 1)], [], 0.8)
        with self.assertRaises(events.EventError):
            events.bit_counts([(0, 1, 10.0, 1), (1, 0, 10.0, 1)], [], 0.8)

    def test_statistics(self):
        mean, variance = events.statistics([1, 2, 3, 4])
        self.assertAlmostEqual(mean, 2.5)
        self.assertAlmostEqual(variance, 5 / 3)
        with self.assertRaises(events.EventError):
            events.statistics([1])


if __name__ == "__main__":
    unittest.main()
