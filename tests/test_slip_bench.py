# ==============================================================================
# test_slip_bench.py -- slip detector block run at tt, ss and ff
# ==============================================================================
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "bench", "blocks", "run.sh")
DECK = os.path.join(ROOT, "bench", "blocks", "slip.sp")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import waveforms  # noqa: E402
import ilo  # noqa: E402

FIGURES = ("change1_low_deg", "change1_high_deg", "change2_low_deg", "change2_high_deg", "locked_early_deg", "locked_late_deg", "strobe_div_ps", "ring_div_ps",
           "flag_locked_max_v", "gain_set_ns", "flag_gained_min_v", "clear_ns", "flag_cleared_max_v",
           "loss_set_ns", "flag_lost_min_v", "cin_strobe_ff", "cin_strobeb_ff", "cin_clk_ff", "cin_clear_ff")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
VDD = {"tt": 1.80, "ss": 1.71, "ff": 1.89}
PERIOD_NS = 1.66667
SLIP_PERIODS = 4                            # the clock gains or loses one period over these
SET_PERIODS = 3                             # then a ring_half edge, q2's half period and the latch
SWEEP_STEP_DEG = 6.0                        # two periods of the sweep between ring_half edges
PIN_MAX_FF = 3.0
TIMELINE_DEG = {"locked_early_deg": 100.0, "locked_late_deg": 290.0}   # the deck's early and late
PIN_PHASE_TOLERANCE_DEG = 5.0               # the two bench drivers' skew
MARGIN_MIN_DEG = 30.0                       # design review R24
CHANGE_APART_MIN_DEG = 10.0                 # strobe_half's rising and falling delays differ

# restored ph0 against the received strobe at the lower and upper trainable limits, ilo bench on 7b35007
LOCKED_DEG = {"tt": (251.4, 142.8), "ss": (280.6, 172.5), "ff": (218.4, 114.6)}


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

    def changes(self, corner):
        figures = self.figures[corner]
        return [(figures["change%d_low_deg" % k], figures["change%d_high_deg" % k]) for k in (1, 2)]

    def test_two_narrow_change_points(self):
        for corner in VDD:
            with self.subTest(corner=corner):
                for low, high in self.changes(corner):
                    self.assertGreaterEqual(low, 0.0)
                    self.assertLess(low, 360.0)
                    self.assertGreaterEqual(high - low, SWEEP_STEP_DEG - 0.5)
                    self.assertLess(high - low, 2.0 * SWEEP_STEP_DEG + 0.5)
                (low1, high1), (low2, high2) = self.changes(corner)
                self.assertGreater(waveforms.circular_distance((low1 + high1) / 2.0, (low2 + high2) / 2.0, 360.0),
                                   CHANGE_APART_MIN_DEG)

    def test_changes_far_from_the_locked_phases(self):
        for corner, limits in LOCKED_DEG.items():
            with self.subTest(corner=corner):
                self.assertGreater(ilo.slip_margin_deg(limits, self.changes(corner)), MARGIN_MIN_DEG)

    def test_dividers_match(self):
        for corner in VDD:
            with self.subTest(corner=corner):
                figures = self.figures[corner]
                for key in ("strobe_div_ps", "ring_div_ps"):
                    self.assertGreater(figures[key], 80.0)
                    self.assertLess(figures[key], 300.0)
                self.assertLess(abs(figures["strobe_div_ps"] - figures["ring_div_ps"]), 20.0)

    def test_clock_sits_at_the_timeline_phases(self):
        for corner in VDD:
            for key, phase in TIMELINE_DEG.items():
                with self.subTest(corner=corner, figure=key):
                    self.assertAlmostEqual(self.figures[corner][key], phase, delta=PIN_PHASE_TOLERANCE_DEG)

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
                    self.assertLess(figures[key], (SLIP_PERIODS + SET_PERIODS) * PERIOD_NS)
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
# Drivers of the detector's pins
# ------------------------------------------------------------------------------
KIT_FETS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8")
DRIVEN_PINS = (0, 1, 2)                     # strobe, strobeb and clk of slip_det


def deck_cards(text):
    """Element cards of a deck, continuation lines joined, comments and control left out."""
    cards = []
    in_control = False
    for line in text.splitlines()[1:]:
        line = line.split("$")[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        if in_control:
            if word.startswith(".endc"):
                in_control = False
            continue
        if not word or word.startswith("*"):
            continue
        if word.startswith("+") and cards:
            cards[-1] += " " + word[1:]
        else:
            cards.append(word)
    return cards


def pin_drivers(text):
    """For each divider clock input behind the detector's driven pins, the kit devices whose drain reaches it."""
    cards = deck_cards(text)
    detector = [card.split() for card in cards if card.split()[-1] == "slip_det"]
    if len(detector) != 1:
        raise ValueError("the deck holds %d slip_det instances" % len(detector))
    if any(card[0] == "b" for card in cards):
        raise ValueError("the deck holds a behavioural source")
    sense = {}
    for card in cards:
        words = card.split()
        if words[0].startswith("v") and len(words) == 4 and words[3] == "0":
            sense[words[2]] = words[1]
    dividers = [card.split() for card in cards if card.split()[-1] == "div2"]
    inputs = []
    for pin in DRIVEN_PINS:
        net = detector[0][1 + pin]
        net = sense.get(net, net)
        feeding = [words for words in dividers if net in words[3:5]]
        if len(feeding) != 1:
            raise ValueError("detector pin %s is driven by %d div2 outputs" % (net, len(feeding)))
        inputs += [node for node in feeding[0][1:3] if node != "0" and node not in inputs]
    drivers = {}
    for net in inputs:
        drivers[net] = sorted(words[5] for words in (card.split() for card in cards)
                              if len(words) > 5 and words[0].startswith("x") and words[1] == net
                              and words[5] in KIT_FETS)
    return drivers


class Drivers(unittest.TestCase):
    def test_every_divider_input_sees_a_kit_inverter(self):
        with open(DECK) as deck:
            drivers = pin_drivers(deck.read())
        self.assertEqual(sorted(drivers), ["ck", "stb", "stbb"])
        for net, devices in drivers.items():
            with self.subTest(net=net):
                self.assertEqual(devices, sorted(KIT_FETS))

    def test_ideal_clock_fails(self):
        deck = "title\nbclk ck 0 v = 1\nxdc ck 0 rh rhb vdd 0 div2\nvmck rh clk 0\n" \
               "xdet strobe strobeb clk clear flag vdd 0 slip_det\n"
        with self.assertRaises(ValueError):
            pin_drivers(deck)

    def test_pin_without_a_divider_fails(self):
        deck = "\n".join((
            "title",
            "xcpp ck c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15",
            "xcpn ck c1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
            "xds stb stbb sh shb vdd 0 div2",
            "xdet sh shb ck clear flag vdd 0 slip_det"))
        with self.assertRaises(ValueError):
            pin_drivers(deck)

    def test_bare_source_on_a_divider_is_seen(self):
        deck = "\n".join((
            "title",
            "vstb stb 0 pulse(0 1.8 1n 50p 50p 783p 1.667n)",
            "xspp stbb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15",
            "xspn stbb s1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
            "xcpp ck c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15",
            "xcpn ck c1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
            "xds stb stbb sh shb vdd 0 div2",
            "xdc ck 0 rh rhb vdd 0 div2",
            "vmst sh strobe 0",
            "xdet strobe shb rh clear flag vdd 0 slip_det"))
        drivers = pin_drivers(deck)
        self.assertEqual(drivers["stb"], [])
        self.assertEqual(drivers["stbb"], sorted(KIT_FETS))
        self.assertEqual(drivers["ck"], sorted(KIT_FETS))


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
GOOD = "\n".join("%s = %s" % (name, value) for name, value in zip(FIGURES, (
    "4.79", "10.65", "25.48", "31.43", "99.1", "289.1", "172", "167.3", "6.7E-06", "6.82", "1.7994", "0.1798", "1.7E-05", "5.70",
    "1.7995", "1.75", "1.44", "1.47", "1.56")))


class Reader(unittest.TestCase):
    def test_reads_every_figure(self):
        figures = read_figures("Note: simulation done\n" + GOOD + "\n")
        self.assertEqual(sorted(figures), sorted(FIGURES))
        self.assertAlmostEqual(figures["gain_set_ns"], 6.82)
        self.assertAlmostEqual(figures["change2_high_deg"], 31.43)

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
                text = GOOD.replace("flag_lost_min_v = 1.7995", "flag_lost_min_v = " + bad)
                with self.assertRaises(ValueError):
                    read_figures(text)

    def test_repeated_figure_fails(self):
        with self.assertRaises(ValueError):
            read_figures(GOOD + "\nloss_set_ns = 5.70")


if __name__ == "__main__":
    unittest.main()
