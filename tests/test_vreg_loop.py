# ==============================================================================
# test_vreg_loop.py -- regulator loop gain and phase margin on known loops
# ==============================================================================

import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import vreg_loop  # noqa: E402
from link import SimError  # noqa: E402


def two_pole(f_hz, dc_gain, first_hz, second_hz):
    return dc_gain / ((1 + 1j * f_hz / first_hz) * (1 + 1j * f_hz / second_hz))


def exact_margin(dc_gain, first_hz, second_hz):
    """Phase margin and crossover of the two-pole loop, by bisection on |T| = 1."""
    low, high = first_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first_hz, second_hz)) > 1:
            low = middle
        else:
            high = middle
    f = math.sqrt(low * high)
    return 180.0 - math.degrees(math.atan(f / first_hz) + math.atan(f / second_hz)), f


def sweep(points_a_decade=40, start_hz=1e3, stop_hz=2e9):
    count = int(round(math.log10(stop_hz / start_hz) * points_a_decade)) + 1
    return [start_hz * 10 ** (k / points_a_decade) for k in range(count)]


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------
class PhaseMargin(unittest.TestCase):

    def check(self, second_hz):
        freqs = sweep()
        gains = [two_pole(f, 1000.0, 1e4, second_hz) for f in freqs]
        margin, crossover = vreg_loop.phase_margin(freqs, gains)
        want_margin, want_crossover = exact_margin(1000.0, 1e4, second_hz)
        self.assertAlmostEqual(margin, want_margin, delta=0.3)
        self.assertAlmostEqual(crossover / want_crossover, 1.0, delta=0.01)
        return margin

    def test_two_pole_loop(self):
        self.assertAlmostEqual(self.check(1e7), 51.8, delta=0.5)

    def test_second_pole_twice_as_far(self):
        self.assertGreater(self.check(2e7) - self.check(1e7), 10.0)

    def test_three_poles_wrap_past_180(self):
        freqs = sweep()
        gains = [two_pole(f, 1000.0, 1e4, 1e6) / (1 + 1j * f / 1e6) for f in freqs]
        margin, crossover = vreg_loop.phase_margin(freqs, gains)
        lag = math.atan(crossover / 1e4) + 2 * math.atan(crossover / 1e6)
        self.assertAlmostEqual(margin, 180.0 - math.degrees(lag), delta=0.3)
        self.assertLess(margin, -30.0)

    def test_positive_feedback_fails(self):
        freqs = sweep()
        gains = [-two_pole(f, 1000.0, 1e4, 1e7) for f in freqs]
        with self.assertRaises(ValueError):
            vreg_loop.phase_margin(freqs, gains)

    def test_no_crossover_fails(self):
        freqs = sweep(stop_hz=1e5)
        gains = [two_pole(f, 1000.0, 1e4, 1e7) for f in freqs]
        with self.assertRaises(ValueError):
            vreg_loop.phase_margin(freqs, gains)
        with self.assertRaises(ValueError):
            vreg_loop.phase_margin(freqs, [0.5 * g / 1000.0 for g in gains])

    def test_garbled_input_fails(self):
        freqs = sweep()
        gains = [two_pole(f, 1000.0, 1e4, 1e7) for f in freqs]
        with self.assertRaises(ValueError):
            vreg_loop.phase_margin(freqs[:-1], gains)
        with self.assertRaises(ValueError):
            vreg_loop.phase_margin(list(reversed(freqs)), gains)
        gains[10] = complex(float("nan"), 0.0)
        with self.assertRaises(ValueError):
            vreg_loop.phase_margin(freqs, gains)


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------
class Middlebrook(unittest.TestCase):

    def test_recovers_loop_gain_either_way_round(self):
        loop = 12.0 * cmath.exp(-1j * 1.2)
        for ratio in (0.3 + 0.2j, 1 / (0.3 + 0.2j)):
            voltage_gain = loop * (1 + ratio) + ratio
            current_gain = loop * (1 + 1 / ratio) + 1 / ratio
            self.assertAlmostEqual(abs(vreg_loop.middlebrook(voltage_gain, current_gain) - loop), 0.0, places=9)
            self.assertGreater(abs(voltage_gain - loop), 1.0)


# ------------------------------------------------------------------------------
# Broken-loop netlist
# ------------------------------------------------------------------------------
class BrokenNetlist(unittest.TestCase):

    def test_idac_broken_at_amplifier_output(self):
        text = vreg_loop.subcircuit((ROOT / "spice" / "idac.spice").read_text(), "idac")
        broken = vreg_loop.broken_idac(text)
        self.assertTrue(broken.startswith(".subckt idac_loop "))
        self.assertIn("vinj vpa vp dc 0 ac {vi_ac}", broken)
        for name in ("xai2", "xal2"):
            self.assertRegex(broken, r"(?m)^%s vpa " % name)
        self.assertEqual(sorted(re.findall(r"(?m)^(x\S+)\s+vp\s", broken)), ["xcg", "xsuk"])
        self.assertRegex(broken, r"(?m)^xpass\s+vreg\s+vp\s")

    def test_missing_amplifier_device_fails(self):
        text = vreg_loop.subcircuit((ROOT / "spice" / "idac.spice").read_text(), "idac")
        with self.assertRaises(SimError):
            vreg_loop.broken_idac(re.sub(r"(?m)^xal2\s.*$", "", text))
        with self.assertRaises(SimError):
            vreg_loop.broken_idac(re.sub(r"(?m)^xai2\s+vp\s", "xai2 vq ", text))

    def test_missing_or_doubled_subcircuit_fails(self):
        with self.assertRaises(SimError):
            vreg_loop.subcircuit("* nothing\n", "idac")
        text = (ROOT / "spice" / "idac.spice").read_text()
        with self.assertRaises(SimError):
            vreg_loop.subcircuit(text + text, "idac")


# ------------------------------------------------------------------------------
# Bench on a stub loop
# ------------------------------------------------------------------------------
# The amplifier's output resistance sits on the amplifier's side of the break
# and the compensation capacitor on the pass device's side, so a voltage
# injection alone would read the wrong loop gain. T = ga (Ro || Cc) gp (RL || CL)
# with a DC gain of 1000 and poles at 10 kHz and 10 MHz.
STUB = """
.subckt stub_gm d g s b ga=1e-4
gout b d g s {ga}
.ends
.subckt stub_res d g s b r=1meg
rout d s {r}
.ends
.subckt idac b0 b1 b2 b3 b4 b5 b6 vring vdd vss
vset  vset  vss 0.9
vtop  vtop  vss 1.0
xai2  vp vreg vset vss stub_gm ga=1e-4
xal2  vp vdd vss vss stub_res r=1meg
xcg   vp vss stub_cap
gpass vss vreg vtop vp 1e-3
rload vreg vss 10k
cload vreg vss {CLOAD}
rring vring vss 1k
.ends idac
.subckt stub_cap p n
cc p n {CC}
.ends
"""


def run_bench(netlist_text):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "header.spice").write_text("* stub header\n.temp 27\n")
        (folder / "cells.spice").write_text(netlist_text)
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder / "run"),
                   SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "vreg_loop.py")], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        m = re.match(r"^(regulator_\w+) = (\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return done.returncode, figures


def stub(cc_f, cload_f):
    return STUB.replace("{CC}", "%g" % cc_f).replace("{CLOAD}", "%g" % cload_f)


class StubLoop(unittest.TestCase):

    def test_known_margin(self):
        code, figures = run_bench(stub(1 / (2 * math.pi * 1e4 * 1e6), 1 / (2 * math.pi * 1e7 * 1e4)))
        self.assertEqual(code, 0)
        want_margin, want_crossover = exact_margin(1000.0, 1e4, 1e7)
        self.assertAlmostEqual(figures["regulator_phase_margin_deg"], want_margin, delta=0.5)
        self.assertAlmostEqual(figures["regulator_crossover_mhz"] * 1e6 / want_crossover, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["regulator_dc_gain_db"], 60.0, delta=0.1)

    def test_load_pole_twice_as_near(self):
        code, figures = run_bench(stub(1 / (2 * math.pi * 1e4 * 1e6), 2 / (2 * math.pi * 1e7 * 1e4)))
        self.assertEqual(code, 0)
        want_margin, _ = exact_margin(1000.0, 1e4, 5e6)
        self.assertAlmostEqual(figures["regulator_phase_margin_deg"], want_margin, delta=0.5)

    def test_no_idac_fails(self):
        code, figures = run_bench("* no cells\n")
        self.assertNotEqual(code, 0)
        self.assertNotIn("regulator_phase_margin_deg", figures)


if __name__ == "__main__":
    unittest.main()
