# ==============================================================================
# test_ring_phases.py -- phase spacing measurement of the ring bench
# ==============================================================================
import sys
import unittest
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import link  # noqa: E402
import ring_phases as rp  # noqa: E402

PERIOD = 1.0 / 600e6
STEP = PERIOD / 400.0


def ring_waves(rise_shift=None, fall_shift=None, periods=8):
    """Eight trapezoid phases, ph_k lagging ph0 by k/8 of a period.

    rise_shift and fall_shift move one phase's rising or falling edge alone,
    as {k: fraction of a period}.
    """
    rise_shift = rise_shift or {}
    fall_shift = fall_shift or {}
    times = [i * STEP for i in range(int(periods * PERIOD / STEP))]
    waves = {}
    for k, name in enumerate(rp.PHASES):
        rise = k / 8.0 + rise_shift.get(k, 0.0)
        fall = rise + 0.5 - rise_shift.get(k, 0.0) + fall_shift.get(k, 0.0)
        values = []
        for t in times:
            x = (t / PERIOD - rise) % 1.0
            f = (fall - rise) % 1.0
            edge = 0.05
            if x < edge:
                v = x / edge
            elif x < f:
                v = 1.0
            elif x < f + edge:
                v = 1.0 - (x - f) / edge
            else:
                v = 0.0
            values.append(1.2 * v)
        waves[name] = values
    return times, waves


class SpacingTest(unittest.TestCase):
    def test_even_spacing_reads_zero(self):
        times, waves = ring_waves()
        errors, f_mhz = rp.spacing_errors(times, waves, 1 * PERIOD, 7 * PERIOD)
        self.assertLess(rp.worst(errors), 1e-3)
        self.assertAlmostEqual(f_mhz, 600.0, delta=0.5)

    def test_late_phase_reads_its_delay_with_sign(self):
        times, waves = ring_waves(rise_shift={3: 0.01})
        errors, _ = rp.spacing_errors(times, waves, 1 * PERIOD, 7 * PERIOD)
        self.assertAlmostEqual(errors[3], 0.01, delta=1.5e-3)
        self.assertLess(max(abs(e) for k, e in enumerate(errors) if k != 3), 1.5e-3)
        times, waves = ring_waves(rise_shift={5: -0.02})
        errors, _ = rp.spacing_errors(times, waves, 1 * PERIOD, 7 * PERIOD)
        self.assertAlmostEqual(errors[5], -0.02, delta=1.5e-3)

    def test_rising_edges_are_the_ones_timed(self):
        times, waves = ring_waves(fall_shift={2: 0.03})
        errors, _ = rp.spacing_errors(times, waves, 1 * PERIOD, 7 * PERIOD)
        self.assertLess(abs(errors[2]), 1.5e-3)

    def test_worst_in_both_orders(self):
        self.assertEqual(rp.worst([0.01, -0.02, 0.0]), 0.02)
        self.assertEqual(rp.worst([-0.02, 0.01, 0.0]), 0.02)
        self.assertEqual(rp.worst([0.0, 0.015, -0.005]), 0.015)

    def test_missing_phase_fails(self):
        times, waves = ring_waves()
        del waves["ph5"]
        with self.assertRaises(link.SimError):
            rp.spacing_errors(times, waves, 1 * PERIOD, 7 * PERIOD)

    def test_empty_or_short_window_fails(self):
        times, waves = ring_waves()
        with self.assertRaises(link.SimError):
            rp.spacing_errors(times, waves, 3 * PERIOD, 3 * PERIOD)
        with self.assertRaises(link.SimError):
            rp.spacing_errors(times, waves, 3 * PERIOD, 3 * PERIOD + 4 * STEP)

    def test_stopped_ring_fails(self):
        times, waves = ring_waves()
        waves = {name: [0.6] * len(times) for name in waves}
        with self.assertRaises(link.SimError):
            rp.spacing_errors(times, waves, 1 * PERIOD, 7 * PERIOD)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(ValueError):
            rp.worst([])


class LockedCodeTest(unittest.TestCase):
    FREQUENCIES = {24: 500.0, 64: 700.0, 104: 900.0}

    def test_code_between_measured_codes(self):
        self.assertEqual(rp.code_near(self.FREQUENCIES, 600.0), 44)
        self.assertEqual(rp.code_near(self.FREQUENCIES, 800.0), 84)
        self.assertEqual(rp.code_near({104: 900.0, 24: 500.0, 64: 700.0}, 600.0), 44)

    def test_code_beyond_the_ends(self):
        self.assertEqual(rp.code_near(self.FREQUENCIES, 450.0), 14)
        self.assertEqual(rp.code_near(self.FREQUENCIES, 1000.0), 124)
        self.assertEqual(rp.code_near(self.FREQUENCIES, 200.0), 0)
        self.assertEqual(rp.code_near(self.FREQUENCIES, 1500.0), 127)

    def test_frequency_that_falls_fails(self):
        with self.assertRaises(link.SimError):
            rp.code_near({24: 500.0, 64: 480.0, 104: 900.0}, 600.0)
        with self.assertRaises(link.SimError):
            rp.code_near({24: 500.0, 64: float("nan"), 104: 900.0}, 600.0)

    def test_one_code_fails(self):
        with self.assertRaises(ValueError):
            rp.code_near({64: 700.0}, 600.0)
        with self.assertRaises(ValueError):
            rp.code_near({}, 600.0)


class LockCheckTest(unittest.TestCase):
    def test_locked_ring_passes(self):
        rp.check_locked(600.0, 600.0)
        rp.check_locked(600.3, 600.0)
        rp.check_locked(599.7, 600.0)

    def test_ring_off_the_strobe_fails(self):
        for f_mhz in (601.0, 599.0, 300.0, 1200.0, float("nan")):
            with self.assertRaises(link.SimError):
                rp.check_locked(f_mhz, 600.0)


class WorseTest(unittest.TestCase):
    def test_worse_in_both_orders(self):
        self.assertEqual(rp.worse(0.004, 0.009), 0.009)
        self.assertEqual(rp.worse(0.009, 0.004), 0.009)

    def test_garbled_spacing_fails(self):
        for bad in (-0.001, float("nan"), float("inf")):
            with self.assertRaises(ValueError):
                rp.worse(bad, 0.004)
            with self.assertRaises(ValueError):
                rp.worse(0.004, bad)


class LockedDeckTest(unittest.TestCase):
    def test_strobe_complements_and_code(self):
        corner = SimpleNamespace(vdd=1.8, header="models.spice", netlist="ring.spice")
        text = rp.locked_netlist(corner, 44)
        lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
        period = "%gp" % link.PERIOD_PS
        self.assertIn("pulse(0 1.8 0 ", lines["vsp"])
        self.assertIn("pulse(1.8 0 0 ", lines["vsn"])
        self.assertTrue(lines["vsp"].endswith(period + ")"))
        self.assertTrue(lines["vsn"].endswith(period + ")"))
        self.assertEqual(lines["ven"].split()[4], "1.8")
        levels = [lines["vb%d" % bit].split()[4] for bit in range(7)]
        self.assertEqual(levels, ["0", "0", "1.8", "1.8", "0", "1.8", "0"])


if __name__ == "__main__":
    unittest.main()
