# ==============================================================================
# test_lane.py -- lane script patterns, sources and setting choice
# ==============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402


def pwl_points(text):
    body = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(body[i].rstrip("p")), float(body[i + 1])) for i in range(0, len(body), 2)]


class Patterns(unittest.TestCase):
    def test_prbs7_recurrence_and_period(self):
        bits = lane.prbs7(300)
        for n in range(7, 300):
            self.assertEqual(bits[n], bits[n - 7] ^ bits[n - 6])
        self.assertEqual(bits[:127], bits[127:254])
        self.assertEqual(sum(bits[:127]), 64)

    def test_aggressors_differ_from_victim(self):
        victim = lane.prbs7(200)
        other = lane.lfsr_bits(*lane.AGGRESSOR_A, 200)
        self.assertNotEqual(victim, other)
        for n in range(9, 200):
            self.assertEqual(other[n], other[n - 9] ^ other[n - 5])

    def test_zero_seed_refused(self):
        with self.assertRaises(ValueError):
            lane.lfsr_bits(7, 6, 0, 10)

    def test_ddr_split_order(self):
        even, odd = lane.ddr_inputs([1, 0, 0, 1, 1, 1])
        self.assertEqual(even, [1, 0, 1])
        self.assertEqual(odd, [0, 1, 1])


class Sources(unittest.TestCase):
    def test_pwl_change_times_and_levels(self):
        points = pwl_points(lane.pwl_steps([0, 1, 1, 0], 500.0, 1000.0, 1.8, edge_ps=50.0))
        self.assertEqual(points, [(0.0, 0.0), (500.0, 0.0), (550.0, 1.8), (2500.0, 1.8), (2550.0, 0.0)])

    def test_d1_launched_after_the_rise_that_ends_its_half(self):
        # d1 carries odd bit k while clk is low in period k; it must change after
        # the rise of period k, not a period earlier
        text = lane.tx_sources("t", [0, 0, 0, 1, 0, 0], 1.8)
        d1 = [l for l in text.splitlines() if l.startswith("vt_d1")][0]
        first_change = pwl_points(d1)[1][0]
        self.assertAlmostEqual(first_change,
                               lane.TX_CLOCK_START_PS + lane.PERIOD_PS + lane.DATA_LAUNCH_PS, places=1)
        d0 = [l for l in text.splitlines() if l.startswith("vt_d0")][0]
        self.assertNotIn("1.8", d0.split("PWL")[1])

    def test_code_bits_lsb_first_and_range(self):
        self.assertEqual(lane.code_bits(5), [1, 0, 1, 0, 0, 0, 0])
        self.assertEqual(lane.code_bits(64), [0, 0, 0, 0, 0, 0, 1])
        with self.assertRaises(ValueError):
            lane.code_bits(128)
        with self.assertRaises(ValueError):
            lane.code_bits(-1)


class Choice(unittest.TestCase):
    def test_nearest_phase_wins_in_either_order(self):
        a = (1, 0, 0.30)
        b = (2, 0, 0.55)
        self.assertEqual(lane.choose_setting([a, b], 0.50), b)
        self.assertEqual(lane.choose_setting([b, a], 0.50), b)
        self.assertEqual(lane.choose_setting([a, b], 0.40), a)

    def test_map_is_circular(self):
        # eye centred at 0.875 UI, which is also -0.125 UI: a setting at 0.98
        # is nearer than one at 0.70, and one at 0.02 nearer still
        near_end = (3, 4, 0.98)
        inside = (3, -4, 0.70)
        wrapped = (0, 2, 0.02)
        self.assertEqual(lane.choose_setting([inside, near_end], 0.875), near_end)
        self.assertEqual(lane.choose_setting([inside, wrapped], 0.97), wrapped)

    def test_no_candidate_fails(self):
        with self.assertRaises(lane.SimError):
            lane.choose_setting([], 0.5)


class Figures(unittest.TestCase):
    def test_figure_lines(self):
        self.assertTrue(lane.FIGURE.match("loss_db = 1.56"))
        self.assertFalse(lane.FIGURE.match("q_tx = -1e-12 from= 1e-9"))

    def test_failure_lines(self):
        self.assertTrue(lane.FAILURE.search("Error: no such vector v(x)"))
        self.assertTrue(lane.FAILURE.search("doAnalyses: TRAN:  Timestep too small"))
        self.assertFalse(lane.FAILURE.search("Reference value :  3.5e-09"))


if __name__ == "__main__":
    unittest.main()
