import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ook   # noqa: E402


class ReferenceTest(unittest.TestCase):
    def test_one_count_at_most(self):
        # a dead time longer than the window leaves a Bernoulli count
        mean, variance = ook.fresh_window(0.1, 5.0, 10.0)
        hit = 1 - math.exp(-0.5)
        self.assertAlmostEqual(mean, hit)
        self.assertAlmostEqual(variance, hit * (1 - hit))

    def test_two_counts_at_most(self):
        # 15 ns window, 10 ns dead time: a second count needs two arrivals in the first 5 ns
        rate = 0.2
        first = 1 - math.exp(-rate * 15)
        second = 1 - math.exp(-rate * 5) * (1 + rate * 5)
        mean, variance = ook.fresh_window(rate, 15.0, 10.0)
        self.assertAlmostEqual(mean, first + second)
        self.assertAlmostEqual(variance, first + 3 * second - (first + second) ** 2)

    def test_stationary(self):
        mean, variance = ook.stationary_window(0.2, 5.0, 10.0)
        self.assertAlmostEqual(mean, 1.0 / 3.0)
        self.assertAlmostEqual(variance, (1.0 + 1.0) / 9.0)

    def test_photon_rate_of_a_one(self):
        # 9 nW over 64 pixels of 420 nm light is about 0.3 photons per ns a pixel
        self.assertAlmostEqual(ook.RATE_ONE, 0.2973, delta=0.0005)


if __name__ == "__main__":
    unittest.main()
