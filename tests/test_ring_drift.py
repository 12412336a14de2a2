# ==============================================================================
# test_ring_drift.py -- ring drift figures and the code search
# ==============================================================================
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ring_drift  # noqa: E402


class Drift(unittest.TestCase):
    def test_known_drift(self):
        self.assertAlmostEqual(ring_drift.drift_pct(600.0, 609.0), 1.5, places=9)
        self.assertAlmostEqual(ring_drift.drift_pct(600.0, 591.0), -1.5, places=9)

    def test_largest_magnitude_keeps_its_sign_in_either_order(self):
        self.assertAlmostEqual(ring_drift.largest_drift_pct(600.0, [606.0, 588.0]), -2.0, places=9)
        self.assertAlmostEqual(ring_drift.largest_drift_pct(600.0, [588.0, 606.0]), -2.0, places=9)
        self.assertAlmostEqual(ring_drift.largest_drift_pct(600.0, [612.0, 597.0]), 2.0, places=9)
        self.assertAlmostEqual(ring_drift.largest_drift_pct(600.0, [597.0, 612.0]), 2.0, places=9)

    def test_missing_or_garbled_frequency_fails(self):
        for bad in (0.0, -600.0, math.nan, None, "600"):
            with self.assertRaises(ValueError):
                ring_drift.largest_drift_pct(600.0, [601.0, bad])
            with self.assertRaises(ValueError):
                ring_drift.drift_pct(bad, 601.0)
        with self.assertRaises(ValueError):
            ring_drift.largest_drift_pct(600.0, [])


class Search(unittest.TestCase):
    def test_nearest_code(self):
        self.assertEqual(ring_drift.nearest_code({35: 591.7, 36: 598.1, 37: 604.8}, 600.0), 36)
        self.assertEqual(ring_drift.nearest_code({36: 598.1, 37: 601.9}, 600.0), 36)

    def test_secant_then_neighbour_then_done(self):
        f = lambda c: 370.0 + 6.4 * c            # 600 MHz near code 35.9
        measured = {40: f(40)}
        code = ring_drift.next_code(measured, 600.0)
        self.assertEqual(code, 36)
        measured[code] = f(code)
        code = ring_drift.next_code(measured, 600.0)
        self.assertEqual(code, 35)
        measured[code] = f(code)
        self.assertIsNone(ring_drift.next_code(measured, 600.0))
        self.assertEqual(ring_drift.nearest_code(measured, 600.0), 36)

    def test_search_stops_at_the_end_of_the_codes(self):
        self.assertIsNone(ring_drift.next_code({127: 500.0, 126: 499.0}, 600.0))

    def test_empty_search_fails(self):
        with self.assertRaises(ValueError):
            ring_drift.nearest_code({}, 600.0)


if __name__ == "__main__":
    unittest.main()
