# ==============================================================================
# test_slip_bench.py -- slip detector block run at tt, ss and ff
# ==============================================================================
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "bench", "blocks", "run.sh")
DECK = os.path.join(ROOT, "bench", "blocks", "slip.sp")

FIGURES = ("window_low_deg", "window_high_deg", "flag_locked_max_v", "gain_set_ns", "flag_gained_min_v", "clear_ns", "flag_cleared_max_v",
           "loss_set_ns", "flag_lost_min_v", "cin_strobe_ff", "cin_strobeb_ff", "cin_clk_ff", "cin_clear_ff")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
VDD = {"tt": 1.80, "ss": 1.71, "ff": 1.89}
PERIOD_NS = 1.66667
SLIP_PERIODS = 4                            # ph0 gains or loses one period over these
PIN_MAX_FF = 3.0

# restored ph6 against the strobe over the trainable codes, from lock runs of rx_clock
LOCKED_DEG = {"tt": (50.0, 161.0), "ss": (69.0, 191.0), "ff": (15.0, 134.0)}


def read_figures(text):
    """The deck's figures from its printed lines, each present exactly once as a number."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.strip().partition(" = ")
        if name not in FIGURES:
            continue
        if name in found:
            raise ValueError("%s printed twice" % name)
        if not NUMBER.match(value.strip()):
            raise ValueError("%s = %r is not a number" % (name, value))
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError("no %s" % ", ".join(missing))
    return found


def run_corner(corner):
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(["bash", RUN, corner, DECK, folder], capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError("slip deck at %s: %s" % (corner, done.stderr.strip()))
    return read_figures(done.stdout)


# ------------------------------------------------------------------------------
# Known answers at every corner
# ------------------------------------------------------------------------------
class SlipBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = {corner: run_corner(corner) for corner in VDD}

    def test_window_holds_the_locked_phases(self):
        for corner, (first, last) in LOCKED_DEG.items():
            with self.subTest(corner=corner):
                self.assertLess(self.figures[corner]["window_low_deg"], first)
                self.assertGreater(self.figures[corner]["window_high_deg"], last)

    def test_flag_low_while_locked(self):
        for corner, vdd in VDD.items():
            with self.subTest(corner=corner):
                self.assertLess(self.figures[corner]["flag_locked_max_v"], 0.1 * vdd)

    def test_flag_set_by_either_slip_and_held(self):
        for corner, vdd in VDD.items():
            with self.subTest(corner=corner):
                figures = self.figures[corner]
                for key in ("gain_set_ns", "loss_set_ns"):
                    self.assertGreater(figures[key], 0.0)
                    self.assertLess(figures[key], SLIP_PERIODS * PERIOD_NS)
                self.assertGreater(figures["flag_gained_min_v"], 0.9 * vdd)
                self.assertGreater(figures["flag_lost_min_v"], 0.9 * vdd)

    def test_flag_low_after_clear(self):
        for corner, vdd in VDD.items():
            with self.subTest(corner=corner):
                self.assertGreater(self.figures[corner]["clear_ns"], 0.0)
                self.assertLess(self.figures[corner]["clear_ns"], 1.0)
                self.assertLess(self.figures[corner]["flag_cleared_max_v"], 0.1 * vdd)

    def test_input_pins_small(self):
        for corner in VDD:
            for key in ("cin_strobe_ff", "cin_strobeb_ff", "cin_clk_ff", "cin_clear_ff"):
                with self.subTest(corner=corner, pin=key):
                    self.assertGreater(self.figures[corner][key], 0.5)
                    self.assertLess(self.figures[corner][key], PIN_MAX_FF)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
GOOD = "\n".join("%s = %s" % (name, value) for name, value in zip(FIGURES, (
    "3.4", "192.4", "1.7E-05", "3.51", "1.7995", "0.1798", "1.6E-05", "3.39", "1.7994", "1.62", "1.46", "1.59", "1.59")))


class Reader(unittest.TestCase):
    def test_reads_every_figure(self):
        figures = read_figures("Note: simulation done\n" + GOOD + "\n")
        self.assertEqual(sorted(figures), sorted(FIGURES))
        self.assertAlmostEqual(figures["gain_set_ns"], 3.51)

    def test_missing_figure_fails(self):
        text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("flag_cleared_max_v"))
        with self.assertRaises(ValueError):
            read_figures(text)

    def test_empty_output_fails(self):
        with self.assertRaises(ValueError):
            read_figures("")

    def test_garbled_value_fails(self):
        for bad in ("1.2.3", "", "nan", "1.7995V", "-"):
            with self.subTest(value=bad):
                text = GOOD.replace("flag_gained_min_v = 1.7995", "flag_gained_min_v = " + bad)
                with self.assertRaises(ValueError):
                    read_figures(text)

    def test_repeated_figure_fails(self):
        with self.assertRaises(ValueError):
            read_figures(GOOD + "\nloss_set_ns = 3.39")


if __name__ == "__main__":
    unittest.main()
