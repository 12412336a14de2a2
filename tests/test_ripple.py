# ==============================================================================
# test_ripple.py -- supply ripple setting and sources of the lane
# ==============================================================================
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import decks  # noqa: E402
import link  # noqa: E402
import lane  # noqa: E402

EVERY_SUPPLY = decks.LANE_SUPPLIES


def source_lines(text):
    return {line.split()[0]: line for line in text.splitlines()}


class RippleSetting(unittest.TestCase):
    def test_no_ripple_by_default(self):
        self.assertEqual(lane.ripple_setting({}), (0.0, EVERY_SUPPLY))

    def test_every_supply_when_none_named(self):
        self.assertEqual(lane.ripple_setting({lane.RIPPLE_VARIABLE: "90"}), (90.0, EVERY_SUPPLY))

    def test_named_supplies(self):
        setting = lane.ripple_setting({lane.RIPPLE_VARIABLE: "45", lane.RIPPLED_VARIABLE: "srx, tap,pb,div"})
        self.assertEqual(setting, (45.0, ("srx", "tap", "pb", "div")))

    def test_garbled_or_missing_values_fail(self):
        for text in ("", "ninety", "-90", "0", "nan", "inf"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                lane.ripple_setting({lane.RIPPLE_VARIABLE: text})
        for names in ("dac,vdd_cb", "nokit", ","):
            with self.subTest(names=names), self.assertRaises(ValueError):
                lane.ripple_setting({lane.RIPPLE_VARIABLE: "90", lane.RIPPLED_VARIABLE: names})
        with self.assertRaises(ValueError):
            lane.ripple_setting({lane.RIPPLED_VARIABLE: "dac"})


class RippledSources(unittest.TestCase):
    def test_plain_supplies_are_unchanged(self):
        lines = source_lines(decks.supplies())
        self.assertEqual(sorted(lines), sorted("vdd_" + n for n in EVERY_SUPPLY))
        for name, line in lines.items():
            self.assertEqual(line, "%s %s 0 {vdd}" % (name, name))

    def test_ripple_on_named_supplies_only(self):
        lines = source_lines(decks.supplies(ripple_mv=90.0, rippled=("dac", "cb")))
        self.assertEqual(lines["vdd_dac"], "vdd_dac vdd_dac 0 DC {vdd} SIN({vdd} 90m 37.5meg)")
        self.assertEqual(lines["vdd_cb"], "vdd_cb vdd_cb 0 DC {vdd} SIN({vdd} 90m 37.5meg)")
        for name in EVERY_SUPPLY:
            if name not in ("dac", "cb"):
                self.assertEqual(lines["vdd_" + name], "vdd_%s vdd_%s 0 {vdd}" % (name, name))

    def test_ripple_period_is_sixteen_strobe_periods(self):
        self.assertTrue(math.isclose(1e6 / decks.RIPPLE_MHZ, 16 * link.PERIOD_PS * link.BIT_RATE_GBPS / 1.2))

    def test_lane_deck_carries_ripple_and_keeps_vref(self):
        class Corner:
            vdd = 1.8
            netlist = str(Path(__file__).resolve().parent / "cases" / "netlist_complete.spice")

            def includes(self):
                return ""

        state = decks.travelling_wave(1.8)
        text, _ = lane.lane_netlist(Corner(), 40, 1, state, 2000.0, ripple=(90.0, EVERY_SUPPLY))
        lines = source_lines(text)
        for name in EVERY_SUPPLY:
            self.assertIn("SIN({vdd} 90m 37.5meg)", lines["vdd_" + name])
        self.assertEqual(lines["vvr"], "vvr vref_s 0 DC 0.9")


if __name__ == "__main__":
    unittest.main()
