import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.slope import FitError  # noqa: E402
from measure.transient import edges, settle_time, swing_margin, worst_step  # noqa: E402

PERIOD = 1 / 30e3


class Swing(unittest.TestCase):
    def ramp(self, start, slope):
        t = np.linspace(0, 5e-6 + 4.5 * PERIOD, 5001)
        return t, start + slope * np.clip(t - 5e-6, 0, None)

    def test_upper_limit(self):
        t, v = self.ramp(0.8, 4e3)
        # reaches 0.8 + 4e3 * 4 T = 1.3333 V, 0.2667 V below 1.6 V
        self.assertAlmostEqual(swing_margin(t, v, 5e-6, 1.8), 1.6 - (0.8 + 4e3 * 4 * PERIOD), places=4)

    def test_lower_limit(self):
        t, v = self.ramp(0.8, -4e3)
        self.assertAlmostEqual(swing_margin(t, v, 5e-6, 1.8), 0.8 - 4e3 * 4 * PERIOD - 0.2, places=4)

    def test_clipped_is_negative(self):
        t, v = self.ramp(0.8, 8e3)
        self.assertLess(swing_margin(t, np.minimum(v, 1.75), 5e-6, 1.8), 0)

    def test_window_end_between_samples(self):
        # samples 1 us apart: the ramp's top at the window's end is interpolated
        t, v = self.ramp(0.8, 4e3)
        coarse = np.arange(0, t[-1], 1e-6)
        margin = swing_margin(coarse, np.interp(coarse, t, v), 5e-6, 1.8)
        self.assertAlmostEqual(margin, 1.6 - (0.8 + 4e3 * 4 * PERIOD), places=6)

    def test_short_record_fails(self):
        t, v = self.ramp(0.8, 4e3)
        with self.assertRaises(FitError):
            swing_margin(t[:4000], v[:4000], 5e-6, 1.8)


class Settle(unittest.TestCase):
    def test_worst_of_two_in_both_orders(self):
        t = np.linspace(0, 60e-6, 6001)
        fast = 1 - np.exp(-t / 1e-6)
        slow = 1 - np.exp(-t / 3e-6)
        expected = 3e-6 * np.log(100)
        self.assertAlmostEqual(settle_time(t, [fast, slow]) / expected, 1, places=2)
        self.assertAlmostEqual(settle_time(t, [slow, fast]) / expected, 1, places=2)

    def test_coarse_steps_keep_the_time(self):
        # 0.2 us steps: the band's edge is found between samples
        t = np.arange(0, 60e-6, 0.2e-6)
        slow = 1 - np.exp(-t / 3e-6)
        self.assertAlmostEqual(settle_time(t, [slow]) / (3e-6 * np.log(100)), 1, places=3)

    def test_unsettled_fails(self):
        t = np.linspace(0, 60e-6, 601)
        with self.assertRaises(FitError):
            settle_time(t, [np.sin(t / 3e-6) + 2])


class SpeedStep(unittest.TestCase):
    def record(self, first, second):
        t = np.linspace(0, 130e-6, 13001)
        fast = np.where((t > 60e-6) & (t < 100e-6), 0.0, 1.8)
        v = 0.8 + 10.0 * t + first * (t > 60e-6) + second * (t > 100e-6)
        return t, v, fast

    def test_edges_both_ways(self):
        t, _, fast = self.record(0, 0)
        self.assertEqual(len(edges(t, fast, 1.8)), 2)

    def test_worst_in_both_orders(self):
        t, v, fast = self.record(2e-3, -3e-3)
        self.assertAlmostEqual(worst_step(t, v, fast, 1.8), -3e-3, places=6)
        t, v, fast = self.record(-3e-3, 2e-3)
        self.assertAlmostEqual(worst_step(t, v, fast, 1.8), -3e-3, places=6)

    def test_one_toggle_fails(self):
        t, v, fast = self.record(0, 0)
        with self.assertRaises(FitError):
            worst_step(t, v, np.where(t > 60e-6, 0.0, 1.8), 1.8)


if __name__ == "__main__":
    unittest.main()
