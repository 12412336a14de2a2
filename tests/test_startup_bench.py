# ==============================================================================
# test_startup_bench.py -- start-up decks' counts and vreg error on stubs
# ==============================================================================

import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "startup.sp"
IDAC_DECK = ROOT / "bench" / "startup_idac.sp"

VDD = 1.8
FAST_RAMP_S = 4e-9
SLOW_RAMP_S = 100e-6
SETTLE_S = 2e-6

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


def idac_stub(ratio, r_ohm, c_f, cc_f, with_vreg=True, slow_ua=0.0):
    """vreg follows ratio * vdd through r_ohm into c_f, with cc_f from vdd.

    A charge of slow_ua into 1 nF with 100 kOhm across it builds while vdd lies
    between 0.5 and 1.5 V and adds to vreg, so only a slow ramp leaves it.
    """
    node = "vreg" if with_vreg else "vother"
    return """
.subckt idac b0 b1 b2 b3 b4 b5 b6 vring vdd vss
bsrc src vss v = {k} * v(vdd) + v(hold)
rf src {n} {r}
cf {n} vss {c}
cc vdd {n} {cc}
bchg vss hold i = (v(vdd) > 0.5 && v(vdd) < 1.5) ? {i} : 0
rh hold vss 100k
ch hold vss 1n
rl vring vss 10k
.ends
""".format(k=ratio, r=r_ohm, c=c_f, cc=cc_f, n=node, i=slow_ua * 1e-6)


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------
def run_deck(deck, blocks, prefix="startup_"):
    body = deck.read_text().splitlines()[1:]
    text = "start-up deck on stub blocks\n.param vdd=%g\n" % VDD + KIT_STUBS + blocks + "\n".join(body) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / deck.name
        path.write_text(text)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        out = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^(%s\w+) = (\S+)$" % prefix, line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def expected_gap_v(ratio, r_ohm, c_f, cc_f, ramp_s):
    """vreg 2 us after the ramp less its settled value, for the stub's RC (exact)."""
    tau = r_ohm * (c_f + cc_f)
    slope = VDD / ramp_s
    b = slope * r_ohm * (cc_f - ratio * (c_f + cc_f))
    return b * (1.0 - math.exp(-ramp_s / tau)) * math.exp(-SETTLE_S / tau)


def expected_hold_v(slow_ua):
    """The slow ramp's held charge 2 us after the ramp (exact)."""
    tau = 100e3 * 1e-9
    first, last = 0.5 / VDD * SLOW_RAMP_S, 1.5 / VDD * SLOW_RAMP_S
    held = slow_ua * 1e-6 * 100e3 * (1.0 - math.exp(-(last - first) / tau))
    return held * math.exp(-(SLOW_RAMP_S + SETTLE_S - last) / tau)


QUIET_IDAC = (0.73, 1e3, 1e-15, 1e-18)


class RingStartup(unittest.TestCase):

    def test_counts_both_edges(self):
        figures = run_deck(DECK, ring_stub(600.0) + divider_stub(75.0) + idac_stub(*QUIET_IDAC))
        self.assertEqual(figures["startup_ring_toggles"], 48)
        self.assertEqual(figures["startup_ctl_clk_toggles"], 6)
        self.assertNotIn("startup_vreg_error_mv", figures)

    def test_slower_ring_counts_fewer(self):
        figures = run_deck(DECK, ring_stub(250.0) + divider_stub(25.0) + idac_stub(*QUIET_IDAC))
        self.assertEqual(figures["startup_ring_toggles"], 20)
        self.assertEqual(figures["startup_ctl_clk_toggles"], 2)

    def test_missing_divider_output_gives_no_figure(self):
        silent = divider_stub(75.0).replace("vq q vss", "vq qq vss")
        figures = run_deck(DECK, ring_stub(600.0) + silent + idac_stub(*QUIET_IDAC))
        self.assertNotIn("startup_ctl_clk_toggles", figures)


class IdacStartup(unittest.TestCase):

    def test_settled_vreg(self):
        figures = run_deck(IDAC_DECK, idac_stub(*QUIET_IDAC))
        self.assertAlmostEqual(figures["startup_vreg_v"], 0.73 * VDD, places=3)
        self.assertLess(figures["startup_vreg_error_mv"], 0.05)

    def test_fast_ramp_worse_below_its_value(self):
        args = (0.73, 1e6, 1e-12, 1e-18)
        figures = run_deck(IDAC_DECK, idac_stub(*args))
        fast = expected_gap_v(*args, FAST_RAMP_S)
        slow = expected_gap_v(*args, SLOW_RAMP_S)
        self.assertLess(fast, -50e-3)
        self.assertLess(slow, -1e-3)
        self.assertAlmostEqual(figures["startup_vreg_fast_error_mv"], abs(fast) * 1e3, delta=0.03 * abs(fast) * 1e3)
        self.assertAlmostEqual(figures["startup_vreg_slow_error_mv"], abs(slow) * 1e3, delta=0.03 * abs(slow) * 1e3)
        self.assertEqual(figures["startup_vreg_error_mv"], figures["startup_vreg_fast_error_mv"])

    def test_fast_ramp_above_its_value(self):
        args = (0.73, 1e6, 0.1e-12, 0.9e-12)
        figures = run_deck(IDAC_DECK, idac_stub(*args))
        fast = expected_gap_v(*args, FAST_RAMP_S)
        self.assertGreater(fast, 20e-3)
        self.assertAlmostEqual(figures["startup_vreg_fast_error_mv"], fast * 1e3, delta=0.03 * fast * 1e3)

    def test_slow_ramp_worse(self):
        figures = run_deck(IDAC_DECK, idac_stub(*QUIET_IDAC, slow_ua=0.1))
        held = expected_hold_v(0.1)
        self.assertGreater(held, 3e-3)
        self.assertAlmostEqual(figures["startup_vreg_slow_error_mv"], held * 1e3, delta=0.03 * held * 1e3)
        self.assertLess(figures["startup_vreg_fast_error_mv"], 0.05)
        self.assertEqual(figures["startup_vreg_error_mv"], figures["startup_vreg_slow_error_mv"])

    def test_missing_regulated_node_gives_no_figure(self):
        figures = run_deck(IDAC_DECK, idac_stub(*QUIET_IDAC[:4], with_vreg=False))
        self.assertNotIn("startup_vreg_error_mv", figures)


if __name__ == "__main__":
    unittest.main()
