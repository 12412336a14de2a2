# ==============================================================================
# test_skew.py -- skew sweep figures and the lane's data shift
# ==============================================================================
import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import decks  # noqa: E402
import link  # noqa: E402
import lane  # noqa: E402


def sweep(failures=0, **extra):
    figures = {"skew_points": 32, "skew_train_failures": failures}
    if not failures:
        figures.update(skew_centring_error_ui=0.04, skew_eye_centre_error_ui=0.07, skew_margin_ui=0.37,
                       skew_worst_ui=0.84375)
    figures.update(extra)
    return figures


class SweepFigures(unittest.TestCase):
    def test_trained_sweep_passes(self):
        self.assertEqual(lane.sweep_figures(sweep())["skew_worst_ui"], 0.84375)

    def test_failed_skews_leave_only_their_count(self):
        self.assertEqual(lane.sweep_figures(sweep(failures=2))["skew_train_failures"], 2)

    def test_missing_count_fails(self):
        figures = sweep()
        del figures["skew_train_failures"]
        with self.assertRaises(link.SimError):
            lane.sweep_figures(figures)

    def test_missing_worst_figure_fails(self):
        for key in lane.SWEEP_KEYS:
            figures = sweep()
            del figures[key]
            with self.assertRaises(link.SimError):
                lane.sweep_figures(figures)

    def test_other_point_count_fails(self):
        with self.assertRaises(link.SimError):
            lane.sweep_figures(sweep(skew_points=31))


class LaneSkew(unittest.TestCase):
    def test_ss_lane_runs_at_the_worst_skew(self):
        self.assertEqual(lane.lane_skew_ui("lane", "ss", sweep()), 0.84375)

    def test_other_lanes_and_the_model_run_at_zero(self):
        self.assertEqual(lane.lane_skew_ui("lane", "tt", sweep()), 0.0)
        self.assertEqual(lane.lane_skew_ui("lane", "ff", sweep()), 0.0)
        self.assertEqual(lane.lane_skew_ui("model", "ss", sweep()), 0.0)

    def test_ss_lane_without_a_worst_skew_fails(self):
        with self.assertRaises(link.SimError):
            lane.lane_skew_ui("lane", "ss", sweep(failures=1))


class DataShift(unittest.TestCase):
    def test_skew_and_margin_shift_add(self):
        self.assertAlmostEqual(lane.data_shift_ps(0.5, {}), 0.5 * link.UI_PS)
        self.assertAlmostEqual(lane.data_shift_ps(0.5, {"LANE_DATA_SHIFT_UI": "0.2"}), 0.7 * link.UI_PS)
        self.assertAlmostEqual(lane.data_shift_ps(0.0, {"LANE_DATA_SHIFT_UI": "-0.2"}), -0.2 * link.UI_PS)

    def test_garbled_shift_fails(self):
        with self.assertRaises(ValueError):
            lane.data_shift_ps(0.5, {"LANE_DATA_SHIFT_UI": "0.2ui"})


def first_change_ps(pwl):
    times = [float(t) for t in re.findall(r"([0-9.]+)p", pwl)]
    return [t for t in times if t > 0.0][0]


class LateData(unittest.TestCase):
    """A positive shift launches the data and its clock later than the strobe's clock."""

    bits = [1, 0, 1, 1, 0, 0, 1, 0]

    def test_data_launched_later(self):
        shift_ps = 0.25 * link.UI_PS
        on_time = link.tx_sources("vv", self.bits, 1.8).splitlines()
        late = link.tx_sources("vv", self.bits, 1.8, shift_ps).splitlines()
        for plain, moved in ((on_time[0], late[0]), (on_time[2], late[2])):
            self.assertAlmostEqual(first_change_ps(moved) - first_change_ps(plain), shift_ps, places=1)

    def test_data_clock_starts_later(self):
        start = lambda text: float(re.search(r"PULSE\(0 [0-9.e]+ ([0-9.]+)p", text).group(1))
        self.assertAlmostEqual(start(decks.data_clock(1.8, 200.0)) - start(decks.tx_clock(1.8)), 200.0, places=1)


if __name__ == "__main__":
    unittest.main()
