# ==============================================================================
# test_rate.py -- bit rate of the lane scripts
# ==============================================================================
import json
import os
import subprocess
import sys
import unittest
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"
TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
import link  # noqa: E402

# The rate is read once, when link is imported, so each rate gets
# its own interpreter.
PROBE = r"""
import json, sys
sys.path.insert(0, sys.argv[1])
sys.path.insert(0, sys.argv[2])
import decks
import free_running
import link
import lock
import lane

from test_characterise import decide, lock_cases

d1 = [l for l in link.tx_sources("t", [0, 0, 0, 1, 0, 0], 1.8).splitlines() if l.startswith("vt_d1")][0]
creep = [100.0 - 30.0 * (1.0 - 0.8 ** k) for k in range(6)]
creep.append(creep[-1] - 1.8)
period = link.PERIOD_PS * 1e-12
reference = [k * period for k in range(40)]
sliding = [k * period + 0.3 * period + 2e-12 * k for k in range(2, 22)]
print(json.dumps({
    "rate": link.BIT_RATE_GBPS, "ui": link.UI_PS, "period": link.PERIOD_PS, "strobe": link.STROBE_MHZ,
    "slip": lock.SLIP_PS, "align": lock.ALIGN_PS, "drift": lock.DRIFT_PS, "settled": lock.SETTLED_PS,
    "tx_clock": decks.tx_clock(1.8), "d1": d1, "times": lane.lane_times_ps(),
    "count_on_target": free_running.fll_count(link.STROBE_MHZ),
    "cal_code": free_running.calibration_path(lambda c: 352.0 + 5.0 * c)[1],
    "cases": [(name, truth, decide([p * link.PERIOD_SCALE for p in phases]))
              for name, truth, phases in lock_cases()],
    "creep": lock.lock_decision(creep, final=True)[0],
    "edge_drift": lane.edge_drift_ui(sliding, reference),
    "cal_error": lane.cal_error_pct(1.01 * link.STROBE_MHZ),
}))
"""


def probe(rate):
    env = {k: v for k, v in os.environ.items() if k != link.RATE_VARIABLE}
    if rate is not None:
        env[link.RATE_VARIABLE] = rate
    done = subprocess.run([sys.executable, "-c", PROBE, str(BENCH), str(TESTS)],
                          env=env, capture_output=True, text=True)
    return done


class RateVariable(unittest.TestCase):
    def test_default_and_set(self):
        self.assertEqual(link.bit_rate_gbps({}), 1.2)
        self.assertEqual(link.bit_rate_gbps({link.RATE_VARIABLE: "1.6"}), 1.6)
        self.assertEqual(link.bit_rate_gbps({link.RATE_VARIABLE: " 1.6 "}), 1.6)

    def test_garbled_rate_fails(self):
        for text in ("", "fast", "1.6G", "0", "-1.6", "nan", "inf"):
            with self.assertRaises(ValueError, msg=text):
                link.bit_rate_gbps({link.RATE_VARIABLE: text})

    def test_garbled_rate_stops_the_script(self):
        done = probe("1,6")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(link.RATE_VARIABLE, done.stderr)


class AtRate(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = {}
        for name, rate in (("1.2", None), ("1.6", "1.6")):
            done = probe(rate)
            if done.returncode != 0:
                raise AssertionError("probe at %s Gb/s failed: %s" % (name, done.stderr[-400:]))
            cls.figures[name] = json.loads(done.stdout)

    def test_default_is_1_2(self):
        self.assertEqual(self.figures["1.2"]["rate"], 1.2)
        self.assertEqual(self.figures["1.6"]["rate"], 1.6)

    def test_clock_periods(self):
        for name, ui, period, strobe in (("1.2", 2500.0 / 3.0, 5000.0 / 3.0, 600.0), ("1.6", 625.0, 1250.0, 800.0)):
            f = self.figures[name]
            self.assertAlmostEqual(f["ui"], ui, places=6)
            self.assertAlmostEqual(f["period"], period, places=6)
            self.assertAlmostEqual(f["strobe"], strobe, places=6)

    def test_transmit_clock_and_data(self):
        self.assertIn("PULSE(0 1.8 200p 50p 50p 783.333p 1666.67p)", self.figures["1.2"]["tx_clock"])
        self.assertIn("PULSE(0 1.8 200p 50p 50p 575p 1250p)", self.figures["1.6"]["tx_clock"])
        # d1's first change follows the first full period and the launch delay
        self.assertIn(" 1966.7p 0 2016.7p 1.8 ", self.figures["1.2"]["d1"])
        self.assertIn(" 1550.0p 0 1600.0p 1.8 ", self.figures["1.6"]["d1"])

    def test_lane_window(self):
        lock, compare, stop = self.figures["1.6"]["times"]
        self.assertAlmostEqual(lock, 200.0 + 12 * 1250.0)
        self.assertAlmostEqual(compare, 136 * 625.0)
        self.assertAlmostEqual(stop, lock + compare + 6 * 1250.0)
        lock, compare, stop = self.figures["1.2"]["times"]
        self.assertAlmostEqual(lock, 200.0 + 12 * 5000.0 / 3.0)
        self.assertAlmostEqual(compare, 136 * 2500.0 / 3.0)

    def test_calibration_target(self):
        # f = 352 + 5 code MHz: 600 MHz at code 49.6 and 800 MHz at 89.6
        self.assertAlmostEqual(self.figures["1.2"]["count_on_target"], link.FLL_COUNT)
        self.assertAlmostEqual(self.figures["1.6"]["count_on_target"], link.FLL_COUNT)
        self.assertEqual(self.figures["1.2"]["cal_code"], 50)
        self.assertEqual(self.figures["1.6"]["cal_code"], 90)
        self.assertAlmostEqual(self.figures["1.2"]["cal_error"], 1.0)
        self.assertAlmostEqual(self.figures["1.6"]["cal_error"], 1.0)

    def test_lock_thresholds_follow_the_period(self):
        self.assertEqual(self.figures["1.2"]["drift"], 2.0)
        self.assertEqual(self.figures["1.2"]["settled"], 0.6)
        self.assertAlmostEqual(self.figures["1.6"]["drift"], 1.5)
        self.assertAlmostEqual(self.figures["1.6"]["settled"], 0.45)
        self.assertAlmostEqual(self.figures["1.6"]["slip"], 625.0)
        self.assertAlmostEqual(self.figures["1.6"]["align"], 187.5)

    def test_measured_steps_scaled_to_the_period_decide_alike(self):
        for name in ("1.2", "1.6"):
            cases = self.figures[name]["cases"]
            self.assertGreaterEqual(len(cases), 6)
            for case, truth, decision in cases:
                self.assertIsNotNone(decision, (name, case))
                self.assertEqual(decision[0], truth, (name, case))
        settling = [d for c, t, d in self.figures["1.6"]["cases"] if c == "step_18_to_16_long"][0]
        self.assertAlmostEqual(settling[1], 0.75 * 1470.8, delta=3.0)

    def test_creep_of_1_8_ps_a_period(self):
        # under 2 ps a period of the 1.2 Gb/s strobe, over 1.5 ps of the 1.6 Gb/s one
        self.assertEqual(self.figures["1.2"]["creep"], "locked")
        self.assertEqual(self.figures["1.6"]["creep"], "unlocked")

    def test_drift_in_ui_of_the_rate(self):
        # 2 ps a period over 19 periods
        self.assertAlmostEqual(self.figures["1.2"]["edge_drift"], 38.0 / (2500.0 / 3.0), places=6)
        self.assertAlmostEqual(self.figures["1.6"]["edge_drift"], 38.0 / 625.0, places=6)


if __name__ == "__main__":
    unittest.main()
