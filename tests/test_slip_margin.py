# ==============================================================================
# test_slip_margin.py -- slip detector margin of the ilo bench
# ==============================================================================
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import block_runs  # noqa: E402
import link  # noqa: E402
import phase_table  # noqa: E402
import waveforms  # noqa: E402
import ilo  # noqa: E402

PERIOD_S = link.PERIOD_PS * 1e-12
VDD = 1.8
STEP_S = 5e-12


def square(times, delay_s, high_fraction=0.5, edge_s=40e-12):
    """A clock of the strobe period whose rising edge crosses vdd/2 delay_s after each period starts."""
    values = []
    for t in times:
        x = ((t - delay_s) / PERIOD_S) % 1.0 * PERIOD_S
        rise = min(x + edge_s / 2.0, edge_s) / edge_s
        fall = min(max(x - high_fraction * PERIOD_S + edge_s / 2.0, 0.0), edge_s) / edge_s
        values.append(VDD * (rise - fall))
    return values


def held_wave(clock_delay_s, strobe_delay_s=100e-12, periods=8, clock_high=0.5):
    times = [k * STEP_S for k in range(int(periods * PERIOD_S / STEP_S) + 1)]
    return {"time": times,
            phase_table.DETECTOR_STROBE: square(times, strobe_delay_s),
            phase_table.DETECTOR_CLOCK: square(times, clock_delay_s, clock_high)}


class Row:
    def __init__(self, code, detector_deg):
        self.code = code
        self.detector_deg = detector_deg


# ------------------------------------------------------------------------------
# Restored ph0 against the received strobe
# ------------------------------------------------------------------------------
class DetectorPhase(unittest.TestCase):
    def test_known_phase(self):
        # the clock's rising edge 0.3 periods after the strobe's
        wave = held_wave(100e-12 + 0.3 * PERIOD_S)
        self.assertAlmostEqual(phase_table.detector_phase_deg(wave, VDD), 108.0, delta=0.5)

    def test_rising_edges_only(self):
        # a 25 % duty clock puts its falling edge 90 degrees after its rising one
        wave = held_wave(100e-12 + 0.3 * PERIOD_S, clock_high=0.25)
        self.assertAlmostEqual(phase_table.detector_phase_deg(wave, VDD), 108.0, delta=0.5)

    def test_clock_before_the_strobe_reads_late(self):
        # 0.1 periods before the strobe edge is 324 degrees behind the one before it
        wave = held_wave(100e-12 - 0.1 * PERIOD_S)
        self.assertAlmostEqual(phase_table.detector_phase_deg(wave, VDD), 324.0, delta=0.5)

    def test_phase_near_the_wrap(self):
        # edges that fall either side of the strobe's average to the strobe edge
        for offset, expected in ((0.002, 0.72), (-0.002, 359.28)):
            with self.subTest(offset=offset):
                wave = held_wave(100e-12 + offset * PERIOD_S)
                phase = phase_table.detector_phase_deg(wave, VDD)
                self.assertLess(waveforms.circular_distance(phase, expected, 360.0), 0.5)

    def test_missing_vector_fails(self):
        wave = held_wave(300e-12)
        del wave[phase_table.DETECTOR_CLOCK]
        with self.assertRaises(link.SimError):
            phase_table.detector_phase_deg(wave, VDD)

    def test_flat_clock_fails(self):
        wave = held_wave(300e-12)
        wave[phase_table.DETECTOR_CLOCK] = [0.0] * len(wave["time"])
        with self.assertRaises(link.SimError):
            phase_table.detector_phase_deg(wave, VDD)


# ------------------------------------------------------------------------------
# Margin from the limits to the change point
# ------------------------------------------------------------------------------
class Margin(unittest.TestCase):
    def test_known_answer(self):
        # centre 25, half width 5: 100 lies 75 away, 250 lies 135 the short way
        self.assertAlmostEqual(ilo.slip_margin_deg([100.0, 250.0], [(20.0, 30.0)]), 70.0)

    def test_worst_limit_in_either_order(self):
        self.assertAlmostEqual(ilo.slip_margin_deg([100.0, 320.0], [(20.0, 30.0)]), 60.0)
        self.assertAlmostEqual(ilo.slip_margin_deg([320.0, 100.0], [(20.0, 30.0)]), 60.0)

    def test_nearer_change_in_either_order(self):
        # 100 lies 75 from the change at 25 and 90 from the one at 10
        changes = [(20.0, 30.0), (5.0, 15.0)]
        self.assertAlmostEqual(ilo.slip_margin_deg([100.0, 200.0], changes), 70.0)
        self.assertAlmostEqual(ilo.slip_margin_deg([100.0, 200.0], changes[::-1]), 70.0)
        self.assertAlmostEqual(ilo.slip_margin_deg([200.0, 340.0], changes), 25.0)

    def test_width_is_taken_off(self):
        self.assertAlmostEqual(ilo.slip_margin_deg([100.0, 200.0], [(25.0, 25.0)]), 75.0)
        self.assertAlmostEqual(ilo.slip_margin_deg([100.0, 200.0], [(15.0, 35.0)]), 65.0)

    def test_wrap_across_zero(self):
        self.assertAlmostEqual(ilo.slip_margin_deg([40.0, 200.0], [(355.0, 365.0)]), 35.0)
        self.assertAlmostEqual(ilo.slip_margin_deg([330.0, 200.0], [(-5.0, 5.0)]), 25.0)
        self.assertAlmostEqual(ilo.slip_margin_deg([-30.0, 200.0], [(355.0, 365.0)]), 25.0)

    def test_phase_inside_a_change_reads_negative(self):
        self.assertAlmostEqual(ilo.slip_margin_deg([27.0, 200.0], [(20.0, 30.0)]), -3.0)

    def test_garbled_input_fails(self):
        for limits, changes in (([], [(20.0, 30.0)]), ([100.0, 200.0], []),
                                ([100.0, math.nan], [(20.0, 30.0)]), ([100.0, 200.0], [(30.0, 20.0)]),
                                ([100.0, "200"], [(20.0, 30.0)]), ([100.0, None], [(20.0, 30.0)]),
                                ([100.0, 200.0], [(math.inf, 30.0)]), ([100.0, 200.0], [(20.0,)])):
            with self.subTest(limits=limits, changes=changes):
                with self.assertRaises(ValueError):
                    ilo.slip_margin_deg(limits, changes)


class Figures(unittest.TestCase):
    # lock edges 20 and 80 make the trainable limits 25 and 75
    ROWS = [Row(25, 120.0), Row(26, 125.0), Row(50, None), Row(74, 250.0), Row(75, 255.0)]
    CHANGES = [(20.0, 30.0), (0.0, 10.0)]

    def test_limits_are_the_trainable_codes(self):
        figures = ilo.slip_figures(self.ROWS, 20, 80, self.CHANGES)
        self.assertEqual(figures["slip_first_limit_deg"], 120.0)
        self.assertEqual(figures["slip_last_limit_deg"], 255.0)
        self.assertEqual(figures["slip_change2_high_deg"], 10.0)
        # 120 lies 95 from the change centred at 25, less its half width
        self.assertAlmostEqual(figures["slip_margin_deg"], 90.0)

    def test_missing_limit_row_fails(self):
        with self.assertRaises(link.SimError):
            ilo.slip_figures(self.ROWS[:-1], 20, 80, self.CHANGES)
        with self.assertRaises(link.SimError):
            ilo.slip_figures([Row(25, None)] + self.ROWS[1:], 20, 80, self.CHANGES)


# ------------------------------------------------------------------------------
# Change point from the slip deck's figures
# ------------------------------------------------------------------------------
class Change(unittest.TestCase):
    GOOD = {"change1_low_deg": 4.8, "change1_high_deg": 10.7, "change2_low_deg": 25.5, "change2_high_deg": 31.4}

    def test_reads_both_changes(self):
        self.assertEqual(block_runs.slip_changes(self.GOOD), [(4.8, 10.7), (25.5, 31.4)])

    def test_missing_or_garbled_fails(self):
        cases = [{}, dict(self.GOOD, change1_low_deg=math.nan), dict(self.GOOD, change2_low_deg=32.0),
                 dict(self.GOOD, change1_high_deg=60.0)]
        for name in self.GOOD:
            cases.append({key: value for key, value in self.GOOD.items() if key != name})
        for figures in cases:
            with self.subTest(figures=figures):
                with self.assertRaises(link.SimError):
                    block_runs.slip_changes(figures)


if __name__ == "__main__":
    unittest.main()
