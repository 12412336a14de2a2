# ==============================================================================
# test_tx_bench.py -- far-end extremes and eye of the transmit bench
# ==============================================================================
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "blocks"))
import tx_bench  # noqa: E402

UI = 833.333e-12
VDD = 1.8
GRID0 = 0.2e-9
RAMP = 100e-12
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")


def waveform(offsets_ui, spikes):
    """Bits toggling once a UI, crossing vdd/2 at GRID0 + (k + 0.5) UI + offset.

    spikes are (crossing index, peak volts): a triangle on the plateau after
    that crossing, high after odd crossings and low after even ones.
    """
    points, level = [(0.0, 0.0)], 0.0
    for k, offset in enumerate(offsets_ui, start=1):
        t = GRID0 + (k + 0.5) * UI + offset * UI
        points += [(t - RAMP / 2, level), (t + RAMP / 2, VDD - level)]
        level = VDD - level
        for bit, peak in spikes:
            if bit == k:
                middle = t + UI / 2
                points += [(middle - 50e-12, level), (middle, peak), (middle + 50e-12, level)]
    return points


def deck(points, node="v(far)"):
    pwl = " ".join("%.6gp %.6g" % (t * 1e12, v) for t, v in points)
    stop_ns = (points[-1][0] + 2 * UI) * 1e9
    return (
        "far-end measure test\n"
        "vfar far 0 pwl(%s)\n"
        "rfar far 0 1k\n"
        ".control\n"
        "tran 1p %.4gn\n"
        "let vd = %g\n"
        "let ui = %g\n" % (pwl, stop_ns, VDD, UI)
        + tx_bench.far_end_measure(node, "%g" % (GRID0 + UI), "%g" % (points[-1][0] + UI), "%g" % GRID0)
        + ".endc\n.end\n"
    )


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\n")
        path = os.path.join(folder, "far.sp")
        with open(path, "w") as out:
            out.write(text)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures


class FarEndMeasure(unittest.TestCase):
    def check(self, offsets, spikes):
        code, figures = run(deck(waveform(offsets, spikes)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["far_high_v"], 2.05, delta=0.005)
        self.assertAlmostEqual(figures["far_low_v"], -0.25, delta=0.005)
        self.assertAlmostEqual(figures["far_eye_width_ui"], 0.88, delta=0.005)
        self.assertEqual(figures["far_crossings"], len(offsets))

    def test_late_crossing_and_overshoot_first(self):
        self.check([0.05, -0.07, 0.0, 0.02, -0.03, 0.01, 0.0, -0.02], [(3, 2.05), (6, -0.25)])

    def test_early_crossing_and_undershoot_first(self):
        self.check([-0.07, 0.05, 0.0, -0.02, 0.03, -0.01, 0.0, 0.02], [(2, -0.25), (5, 2.05)])

    def test_flat_pad_fails(self):
        code, figures = run(deck([(0.0, 0.0), (5e-9, 0.0)]))
        self.assertNotEqual(code, 0)
        self.assertNotIn("far_eye_width_ui", figures)

    def test_single_crossing_fails(self):
        code, figures = run(deck(waveform([0.0], [])))
        self.assertNotEqual(code, 0)
        self.assertNotIn("far_eye_width_ui", figures)

    def test_missing_node_fails(self):
        code, figures = run(deck(waveform([0.05, -0.07, 0.0], []), node="v(nowhere)"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("far_eye_width_ui", figures)


if __name__ == "__main__":
    unittest.main()
