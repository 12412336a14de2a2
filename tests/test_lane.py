# ==============================================================================
# test_lane.py -- lane and ilo bench arithmetic
# ==============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import characterise as ch  # noqa: E402
import ilo  # noqa: E402
import lane  # noqa: E402


class Drift(unittest.TestCase):
    reference = [k * 1e-9 for k in range(40)]

    def test_locked_edge_has_no_drift(self):
        edges = [k * 1e-9 + 0.3e-9 for k in range(2, 30)]
        self.assertAlmostEqual(lane.edge_drift_ui(edges, self.reference, ), 0.0, places=9)

    def test_sliding_edge_drifts_either_way(self):
        # 2 ps a period over 20 periods is 40 ps, 0.048 UI
        for sign in (1.0, -1.0):
            edges = [k * 1e-9 + 0.3e-9 + sign * 2e-12 * k for k in range(2, 22)]
            self.assertAlmostEqual(lane.edge_drift_ui(edges, self.reference), 38e-12 * 1e12 / ch.UI_PS, places=6)

    def test_drift_across_the_wrap_of_a_period(self):
        period = ch.PERIOD_PS * 1e-12
        reference = [k * period for k in range(40)]
        edges = [k * period + period - 1e-12 + 2e-12 * (k % 2) for k in range(2, 20)]
        self.assertAlmostEqual(lane.edge_drift_ui(edges, reference), 2.0 / ch.UI_PS, places=6)

    def test_too_few_edges_fail(self):
        with self.assertRaises(ch.SimError):
            lane.edge_drift_ui([0.5e-9], self.reference)


class Margins(unittest.TestCase):
    def test_setup_left_and_hold_right(self):
        left, right = lane.margins(0.45, 0.40, setup_ps=10.0, hold_ps=50.0)
        self.assertAlmostEqual(left, 0.45 - 10.0 / ch.UI_PS)
        self.assertAlmostEqual(right, 0.40 - 50.0 / ch.UI_PS)

    def test_model_error_takes_the_worse_side_in_either_order(self):
        self.assertAlmostEqual(lane.model_error_pct((0.40, 0.50), (0.50, 0.50)), 20.0)
        self.assertAlmostEqual(lane.model_error_pct((0.50, 0.40), (0.50, 0.50)), 20.0)
        self.assertAlmostEqual(lane.model_error_pct((0.44, 0.50), (0.40, 0.50)), 10.0)

    def test_no_transistor_margin_fails(self):
        with self.assertRaises(ch.SimError):
            lane.model_error_pct((0.4, 0.4), (0.0, 0.4))

    def test_offset_from_the_eye_centre_is_circular(self):
        self.assertAlmostEqual(lane.circular_distance(0.95, 0.05), 0.10)
        self.assertAlmostEqual(lane.circular_distance(0.05, 0.95), 0.10)
        self.assertAlmostEqual(lane.circular_distance(0.30, 0.55), 0.25)

    def test_calibration_error(self):
        self.assertAlmostEqual(lane.cal_error_pct(606.0), 1.0)
        self.assertAlmostEqual(lane.cal_error_pct(594.0), 1.0)


class IloFigures(unittest.TestCase):
    def test_trainable_codes(self):
        self.assertEqual(ilo.trainable_codes(16, 60), list(range(20, 57)))
        self.assertEqual(ilo.trainable_codes(10, 30, 0.5), list(range(15, 26)))
        with self.assertRaises(ValueError):
            ilo.trainable_codes(30, 30)

    def test_longest_run(self):
        self.assertAlmostEqual(ilo.longest_run([0.0, 0.03, 0.06, 0.2, 0.22], 0.04), 0.06)
        self.assertAlmostEqual(ilo.longest_run([0.2, 0.22, 0.0, 0.03, 0.06, 0.09, 0.12], 0.04), 0.12)

    def test_known_ring(self):
        # f rises 5 MHz a code from 500 MHz at code 0; the phase falls 0.01 UI a code
        # and bows 0.02 UI at the centre of the lock range 20..60
        f = lambda c: 500.0 + 5.0 * c
        bow = lambda c: 0.02 * (1.0 - ((c - 40.0) / 20.0) ** 2)
        phase = lambda c: 1.0 - 0.01 * (c - 40.0) + bow(c)
        figures = ilo.ilo_figures(f, phase, [0.25, 0.5, 0.75], 20, 60, span_ui=-0.2)
        self.assertAlmostEqual(figures["lock_below_pct"], (600.0 - 600.0) / 6.0)
        self.assertAlmostEqual(figures["lock_above_pct"], (800.0 - 600.0) / 6.0)
        self.assertAlmostEqual(figures["phase_span_ui"], -0.2)
        # the bow is symmetric, so the fitted slope is the line's and the best
        # offset halves the bow
        self.assertAlmostEqual(figures["linear_error_ui"], (bow(40) - bow(23)) / 2.0)
        self.assertAlmostEqual(figures["linear_error_own_ui"], (bow(40) - bow(23)) / 2.0)
        # 23..57 is 0.34 UI a tap, and the taps add 0.75 UI
        self.assertAlmostEqual(figures["phase_range_ui"], 0.75 + 0.34 + bow(23) - bow(57), places=6)
        # the step of one code comes from the I-DAC's current, never from this table
        self.assertNotIn("phase_step_ui", figures)

    def test_estimate_with_another_slope(self):
        # a straight phase of -0.01 UI a code over 20..60 against an estimate of
        # S = -0.1: the residual runs 0.005 UI a code over the 35 codes 23..57
        f = lambda c: 500.0 + 5.0 * c
        figures = ilo.ilo_figures(f, lambda c: -0.01 * c, [0.25, 0.5, 0.75], 20, 60, span_ui=-0.1)
        self.assertAlmostEqual(figures["linear_error_ui"], 0.005 * 34 / 2.0)
        self.assertAlmostEqual(figures["linear_error_own_ui"], 0.0)
        mirrored = ilo.ilo_figures(f, lambda c: 0.01 * c, [0.25, 0.5, 0.75], 20, 60, span_ui=-0.1)
        self.assertAlmostEqual(mirrored["linear_error_ui"], 0.015 * 34 / 2.0)

    def test_lock_each_side_in_either_order_of_edges(self):
        f = lambda c: 400.0 + 10.0 * c
        below = ilo.ilo_figures(f, lambda c: -0.01 * c, [0.25, 0.5, 0.75], 10, 30)
        self.assertAlmostEqual(below["lock_below_pct"], 100.0 / 6.0 * 1.0)
        self.assertAlmostEqual(below["lock_above_pct"], 100.0 / 6.0 * 1.0)
        self.assertGreater(ilo.ilo_figures(f, lambda c: 0.01 * c, [0.25, 0.5, 0.75], 10, 30)["phase_span_ui"], 0)

    def test_a_gap_between_taps_breaks_the_range(self):
        # each tap spans 0.1 UI, so the taps leave gaps of 0.15 UI
        figures = ilo.ilo_figures(lambda c: 600.0, lambda c: 0.01 * c, [0.25, 0.5, 0.75], 0, 12)
        self.assertLess(figures["phase_range_ui"], 0.25)

    def test_wrong_tap_count_fails(self):
        with self.assertRaises(ValueError):
            ilo.ilo_figures(lambda c: 600.0, lambda c: 0.0, [0.25], 0, 12)


if __name__ == "__main__":
    unittest.main()
