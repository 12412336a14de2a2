# ==============================================================================
# test_startup_bench.py -- start-up deck counts and vreg error on stub blocks
# ==============================================================================

import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "startup.sp"

VDD = 1.8
RAMP_S = 4e-9
WINDOW_S = (460e-9, 500e-9)

# ------------------------------------------------------------------------------
# Stub blocks
# ------------------------------------------------------------------------------
# Kit devices become resistors, and each block drives its outputs from ideal
# sources, so the deck's measurements see waveforms with known answers.
KIT_STUBS = """
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rds d s 1meg
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rds d s 1meg
.ends
.subckt inj_gate inp inn en injp injn vdd vss
rp injp vss 1meg
rn injn vss 1meg
.ends
.subckt tap_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 clkp clkn vdd vss
rp clkp vss 1meg
rn clkn vss 1meg
.ends
.subckt phase_buf inp inn clk vdd vss
rc clk vss 1meg
.ends
"""


def ring_stub(ring_mhz):
    period = 1e-6 / ring_mhz
    return """
.subckt ilo_ring injp injn vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
vp0 ph0 vss pulse(0 1 0.3n 20p 20p {h} {p})
vp4 ph4 vss pulse(1 0 0.3n 20p 20p {h} {p})
.ends
""".format(h=period / 2 - 20e-12, p=period)


def divider_stub(ctl_mhz):
    period = 1e-6 / ctl_mhz
    return """
.subckt div2 clk clkb q qb vdd vss
vq q vss pulse(0 1.8 0.7n 50p 50p {h} {p})
rqb qb vss 1meg
.ends
""".format(h=period / 2 - 50e-12, p=period)


def idac_stub(ratio, r_ohm, c_f, cc_f, with_vreg=True):
    """vreg follows ratio * vdd through r_ohm into c_f, with cc_f from vdd."""
    node = "vreg" if with_vreg else "vother"
    return """
.subckt idac b0 b1 b2 b3 b4 b5 b6 vring vdd vss
bsrc src vss v = {k} * v(vdd)
rf src {n} {r}
cf {n} vss {c}
cc vdd {n} {cc}
rl vring vss 10k
.ends
""".format(k=ratio, r=r_ohm, c=c_f, cc=cc_f, n=node)


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------
def run_deck(blocks):
    body = DECK.read_text().splitlines()[1:]
    text = "start-up deck on stub blocks\n.param vdd=%g\n" % VDD + KIT_STUBS + blocks + "\n".join(body) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "startup.sp"
        path.write_text(text)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        out = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^(startup_\w+) = (\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def expected_gap_v(ratio, r_ohm, c_f, cc_f, t_s):
    """vreg after the ramp less its settled value, for the stub's RC (exact)."""
    tau = r_ohm * (c_f + cc_f)
    slope = VDD / RAMP_S
    b = slope * r_ohm * (cc_f - ratio * (c_f + cc_f))
    return b * (1.0 - math.exp(-RAMP_S / tau)) * math.exp(-(t_s - RAMP_S) / tau)


class StartupBench(unittest.TestCase):

    def test_counts_both_edges(self):
        figures = run_deck(ring_stub(600.0) + divider_stub(75.0) + idac_stub(0.73, 1e3, 1e-15, 1e-18))
        self.assertEqual(figures["startup_ring_toggles"], 48)
        self.assertEqual(figures["startup_ctl_clk_toggles"], 6)
        self.assertAlmostEqual(figures["startup_vreg_v"], 0.73 * VDD, places=3)
        self.assertLess(figures["startup_vreg_error_mv"], 0.05)

    def test_slower_ring_counts_fewer(self):
        figures = run_deck(ring_stub(250.0) + divider_stub(25.0) + idac_stub(0.73, 1e3, 1e-15, 1e-18))
        self.assertEqual(figures["startup_ring_toggles"], 20)
        self.assertEqual(figures["startup_ctl_clk_toggles"], 2)

    def test_vreg_below_its_value(self):
        args = (0.73, 100e3, 1e-12, 1e-18)
        figures = run_deck(ring_stub(600.0) + divider_stub(75.0) + idac_stub(*args))
        gap = expected_gap_v(*args, WINDOW_S[0])
        self.assertLess(gap, -5e-3)
        self.assertAlmostEqual(figures["startup_vreg_error_mv"], abs(gap) * 1e3, delta=0.03 * abs(gap) * 1e3)

    def test_vreg_above_its_value(self):
        args = (0.73, 100e3, 0.1e-12, 0.9e-12)
        figures = run_deck(ring_stub(600.0) + divider_stub(75.0) + idac_stub(*args))
        gap = expected_gap_v(*args, WINDOW_S[0])
        self.assertGreater(gap, 2e-3)
        self.assertAlmostEqual(figures["startup_vreg_error_mv"], gap * 1e3, delta=0.03 * gap * 1e3)

    def test_missing_regulated_node_gives_no_figure(self):
        figures = run_deck(ring_stub(600.0) + divider_stub(75.0) + idac_stub(0.73, 1e3, 1e-15, 1e-18, with_vreg=False))
        self.assertNotIn("startup_vreg_error_mv", figures)


if __name__ == "__main__":
    unittest.main()
