# ==============================================================================
# test_lane.py -- lane and ilo bench arithmetic
# ==============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import decks  # noqa: E402
import link  # noqa: E402
import simulate  # noqa: E402
import waveforms  # noqa: E402
import ilo  # noqa: E402
import lane  # noqa: E402


class Drift(unittest.TestCase):
    reference = [k * 1e-9 for k in range(40)]

    def test_locked_edge_has_no_drift(self):
        edges = [k * 1e-9 + 0.3e-9 for k in range(2, 30)]
        self.assertAlmostEqual(lane.edge_drift_ui(edges, self.reference, ), 0.0, places=9)

    def test_sliding_edge_drifts_either_way(self):
        # 2 ps a period over 20 periods is 40 ps, 0.048 UI
        for sign in (1.0, -1.0):
            edges = [k * 1e-9 + 0.3e-9 + sign * 2e-12 * k for k in range(2, 22)]
            self.assertAlmostEqual(lane.edge_drift_ui(edges, self.reference), 38e-12 * 1e12 / link.UI_PS, places=6)

    def test_drift_across_the_wrap_of_a_period(self):
        period = link.PERIOD_PS * 1e-12
        reference = [k * period for k in range(40)]
        edges = [k * period + period - 1e-12 + 2e-12 * (k % 2) for k in range(2, 20)]
        self.assertAlmostEqual(lane.edge_drift_ui(edges, reference), 2.0 / link.UI_PS, places=6)

    def test_too_few_edges_fail(self):
        with self.assertRaises(link.SimError):
            lane.edge_drift_ui([0.5e-9], self.reference)


class Margins(unittest.TestCase):
    def test_setup_left_and_hold_right(self):
        left, right = lane.margins(0.45, 0.40, setup_ps=10.0, hold_ps=50.0)
        self.assertAlmostEqual(left, 0.45 - 10.0 / link.UI_PS)
        self.assertAlmostEqual(right, 0.40 - 50.0 / link.UI_PS)

    def test_model_error_takes_the_worse_side_in_either_order(self):
        self.assertAlmostEqual(lane.model_error_pct((0.40, 0.50), (0.50, 0.50)), 20.0)
        self.assertAlmostEqual(lane.model_error_pct((0.50, 0.40), (0.50, 0.50)), 20.0)
        self.assertAlmostEqual(lane.model_error_pct((0.44, 0.50), (0.40, 0.50)), 10.0)

    def test_no_transistor_margin_fails(self):
        with self.assertRaises(link.SimError):
            lane.model_error_pct((0.4, 0.4), (0.0, 0.4))

    def test_offset_from_the_eye_centre_is_circular(self):
        self.assertAlmostEqual(waveforms.circular_distance(0.95, 0.05), 0.10)
        self.assertAlmostEqual(waveforms.circular_distance(0.05, 0.95), 0.10)
        self.assertAlmostEqual(waveforms.circular_distance(0.30, 0.55), 0.25)
        # in degrees, across 0 both ways
        self.assertAlmostEqual(waveforms.circular_distance(350.0, 10.0, 360.0), 20.0)
        self.assertAlmostEqual(waveforms.circular_distance(10.0, 350.0, 360.0), 20.0)

    def test_calibration_error(self):
        self.assertAlmostEqual(lane.cal_error_pct(606.0), 1.0)
        self.assertAlmostEqual(lane.cal_error_pct(594.0), 1.0)


CASES = Path(__file__).resolve().parent / "cases"


class BothSamplers(unittest.TestCase):
    def test_worse_side_of_each_in_either_order(self):
        self.assertEqual(lane.worse_margins([(0.30, 0.40), (0.35, 0.25)]), (0.30, 0.25))
        self.assertEqual(lane.worse_margins([(0.35, 0.25), (0.30, 0.40)]), (0.30, 0.25))
        self.assertEqual(lane.worse_margins([(0.40, 0.20), (0.20, 0.40)]), (0.20, 0.20))

    def test_no_sampler_fails(self):
        with self.assertRaises(link.SimError):
            lane.worse_margins([])


def square(period, high, start, stop, vdd=1.8, step=10e-12):
    """A clock of the given period from start to stop, 0 elsewhere, sampled every step."""
    times, values = [], []
    t = 0.0
    while t <= stop + 5 * period:
        on = start <= t < stop and (t - start) % period < high
        times.append(t)
        values.append(vdd if on else 0.0)
        t += step
    return times, values


class ReceivedRate(unittest.TestCase):
    start, stop = 10e-9, 10e-9 + 136 * 833.333e-12

    def test_known_period_gives_known_rate(self):
        # 8 bits every 6.6667 ns is 1.2 Gb/s; half the period reads 2.4
        times, values = square(6.6667e-9, 3.3e-9, 5e-9, 200e-9)
        self.assertAlmostEqual(lane.clkdiv_rate_gbps(times, values, 1.8, self.start, self.stop), 1.2, places=2)
        times, values = square(3.33335e-9, 1.6e-9, 5e-9, 200e-9)
        self.assertAlmostEqual(lane.clkdiv_rate_gbps(times, values, 1.8, self.start, self.stop), 2.4, places=2)

    def test_missing_clkdiv_fails(self):
        times, _ = square(6.6667e-9, 3.3e-9, 5e-9, 200e-9)
        with self.assertRaises(link.SimError):
            lane.clkdiv_rate_gbps(times, [0.0] * len(times), 1.8, self.start, self.stop)

    def test_clkdiv_that_stops_early_fails(self):
        # toggles over the first half of the compared bits only
        times, values = square(6.6667e-9, 3.3e-9, 5e-9, self.start + 60e-9)
        with self.assertRaises(link.SimError):
            lane.clkdiv_rate_gbps(times, values, 1.8, self.start, self.stop)


def steps(changes, stop, step=10e-12):
    """A waveform sampled every step, holding the level of the last (time, level) change."""
    times, values = [], []
    t, level = 0.0, changes[0][1]
    while t <= stop:
        for when, value in changes:
            if when <= t:
                level = value
        times.append(t)
        values.append(level)
        t += step
    return times, values


class SlipSeen(unittest.TestCase):
    stop = 100e-9
    clear = [(0.0, 1.8), (20e-9, 0.0)]

    def figure(self, seen):
        times, clear = steps(self.clear, self.stop)
        _, flag = steps(seen, self.stop)
        return lane.slip_seen_high(times, clear, flag, 1.8, 90e-9)

    def test_rise_after_clear_reads_one(self):
        self.assertEqual(self.figure([(0.0, 0.0), (50e-9, 1.8)]), 1)

    def test_low_flag_reads_zero(self):
        self.assertEqual(self.figure([(0.0, 0.0)]), 0)

    def test_rise_before_clear_falls_reads_zero(self):
        # set at 5 ns and held reset by slip_clear from 10 ns
        self.assertEqual(self.figure([(0.0, 0.0), (5e-9, 1.8), (10e-9, 0.0)]), 0)

    def test_rise_after_the_compared_bits_reads_zero(self):
        self.assertEqual(self.figure([(0.0, 0.0), (95e-9, 1.8)]), 0)

    def test_missing_signal_fails(self):
        times, clear = steps(self.clear, self.stop)
        with self.assertRaises(link.SimError):
            lane.slip_seen_high(times, clear, [], 1.8, 90e-9)
        with self.assertRaises(link.SimError):
            lane.slip_seen_high(times, [1.8] * len(times), [0.0] * len(times), 1.8, 90e-9)


class VrefKick(unittest.TestCase):
    def test_known_kick(self):
        # 0.9 V with a 6 mV dip for 100 ps in every 833 ps: mean 0.9 - 6 mV * 0.12
        period, width = 833e-12, 100e-12
        times = [k * 1e-12 for k in range(0, 20000)]
        values = [0.9 - (0.006 if (t % period) < width else 0.0) for t in times]
        kick, mean = lane.vref_kick_mv(times, values, 2e-9, 18e-9)
        self.assertAlmostEqual(mean, 0.9 - 0.006 * width / period, places=4)
        self.assertAlmostEqual(kick, 6.0 * (1 - width / period), places=1)

    def test_kick_either_sign(self):
        times = [k * 1e-11 for k in range(1000)]
        up = [0.9 + (0.004 if 400 <= k < 410 else 0.0) for k in range(1000)]
        down = [0.9 - (0.004 if 400 <= k < 410 else 0.0) for k in range(1000)]
        self.assertAlmostEqual(lane.vref_kick_mv(times, up, 0.0, 9.99e-9)[0], 4.0 * 0.99, places=2)
        self.assertAlmostEqual(lane.vref_kick_mv(times, down, 0.0, 9.99e-9)[0], 4.0 * 0.99, places=2)

    def test_sampled_kick(self):
        times = [k * 1e-11 for k in range(1000)]
        values = [0.9 + 0.001 * (k % 10) for k in range(1000)]
        self.assertAlmostEqual(lane.sampled_kick_mv(times, values, [5.05e-9, 2.09e-9], 0.9), 9.0, places=6)
        with self.assertRaises(link.SimError):
            lane.sampled_kick_mv(times, values, [], 0.9)

    def test_missing_vref_fails(self):
        with self.assertRaises(link.SimError):
            lane.vref_kick_mv([], [], 0.0, 1e-9)
        with self.assertRaises(link.SimError):
            lane.vref_kick_mv([0.0, 0.1e-9], [0.9, 0.9], 0.0, 1e-9)


class NetlistProof(unittest.TestCase):
    cells = lane.library_cells()

    def proof(self, name):
        return lane.netlist_proof(CASES / name, self.cells)

    def test_library_lists_fourteen_blocks(self):
        self.assertEqual(len(self.cells), 14)

    def test_complete_netlist(self):
        self.assertEqual(self.proof("netlist_complete.spice"), (14, 1, 3, []))

    def test_missing_block(self):
        self.assertEqual(self.proof("netlist_missing_block.spice"), (13, 1, 3, ["demux4"]))

    def test_behavioural_source(self):
        self.assertEqual(self.proof("netlist_behavioural.spice"), (13, 1, 3, ["div2"]))

    def test_schematic_ring(self):
        self.assertEqual(self.proof("netlist_schematic_ring.spice"), (14, 0, 2, []))

    def test_schematic_sampler_with_an_inner_wire_capacitor(self):
        self.assertEqual(self.proof("netlist_schematic_sampler.spice"), (14, 1, 2, []))

    def test_drawn_block_with_one_port_bare(self):
        self.assertEqual(self.proof("netlist_partial_tap_mux.spice"), (14, 1, 2, []))

    def test_missing_or_unreadable_file_fails(self):
        for name in ("no_such_netlist.spice", "netlist_unterminated.spice", "wave_garbled.txt"):
            with self.assertRaises(link.SimError, msg=name):
                self.proof(name)


class ScaledCell(unittest.TestCase):
    def test_widths_and_capacitors_scale(self):
        text = decks.scaled_cell(CASES / "netlist_complete.spice", "sampler", 8)
        self.assertIn(".subckt sampler_x8 in ref clk q qb vdd vss", text)
        self.assertIn("xin q in tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.3 nf=32", text)
        self.assertIn("Cw1 in ref 1.2e-15", text)
        self.assertTrue(text.rstrip().endswith(".ends sampler_x8"))

    def test_other_devices_fail(self):
        with self.assertRaises(link.SimError):
            decks.scaled_cell(CASES / "netlist_complete.spice", "idac", 8)
        with self.assertRaises(link.SimError):
            decks.scaled_cell(CASES / "netlist_complete.spice", "no_such_cell", 8)


class IloFigures(unittest.TestCase):
    def test_trainable_codes(self):
        self.assertEqual(ilo.trainable_codes(16, 60), list(range(20, 57)))
        self.assertEqual(ilo.trainable_codes(10, 30, 0.5), list(range(15, 26)))
        with self.assertRaises(ValueError):
            ilo.trainable_codes(30, 30)

    def test_longest_run(self):
        self.assertAlmostEqual(ilo.longest_run([0.0, 0.03, 0.06, 0.2, 0.22], 0.04), 0.06)
        self.assertAlmostEqual(ilo.longest_run([0.2, 0.22, 0.0, 0.03, 0.06, 0.09, 0.12], 0.04), 0.12)

    def test_known_ring(self):
        # f rises 5 MHz a code from 500 MHz at code 0; the phase falls 0.01 UI a code
        # and bows 0.02 UI at the centre of the lock range 20..60
        f = lambda c: 500.0 + 5.0 * c
        bow = lambda c: 0.02 * (1.0 - ((c - 40.0) / 20.0) ** 2)
        phase = lambda c: 1.0 - 0.01 * (c - 40.0) + bow(c)
        figures = ilo.ilo_figures(f, phase, [0.25, 0.5, 0.75], 20, 60, span_ui=-0.2)
        self.assertAlmostEqual(figures["lock_below_pct"], (600.0 - 600.0) / 6.0)
        self.assertAlmostEqual(figures["lock_above_pct"], (800.0 - 600.0) / 6.0)
        self.assertAlmostEqual(figures["phase_span_ui"], -0.2)
        # the bow is symmetric, so the fitted slope is the line's and the best
        # offset halves the bow
        self.assertAlmostEqual(figures["linear_error_ui"], (bow(40) - bow(23)) / 2.0)
        self.assertAlmostEqual(figures["linear_error_own_ui"], (bow(40) - bow(23)) / 2.0)
        # 23..57 is 0.34 UI a tap, and the taps add 0.75 UI
        self.assertAlmostEqual(figures["phase_range_ui"], 0.75 + 0.34 + bow(23) - bow(57), places=6)
        # the step of one code comes from the I-DAC's current, never from this table
        self.assertNotIn("phase_step_ui", figures)

    def test_estimate_with_another_slope(self):
        # a straight phase of -0.01 UI a code over 20..60 against an estimate of
        # S = -0.1: the residual runs 0.005 UI a code over the 35 codes 23..57
        f = lambda c: 500.0 + 5.0 * c
        figures = ilo.ilo_figures(f, lambda c: -0.01 * c, [0.25, 0.5, 0.75], 20, 60, span_ui=-0.1)
        self.assertAlmostEqual(figures["linear_error_ui"], 0.005 * 34 / 2.0)
        self.assertAlmostEqual(figures["linear_error_own_ui"], 0.0)
        mirrored = ilo.ilo_figures(f, lambda c: 0.01 * c, [0.25, 0.5, 0.75], 20, 60, span_ui=-0.1)
        self.assertAlmostEqual(mirrored["linear_error_ui"], 0.015 * 34 / 2.0)

    def test_lock_each_side_in_either_order_of_edges(self):
        f = lambda c: 400.0 + 10.0 * c
        below = ilo.ilo_figures(f, lambda c: -0.01 * c, [0.25, 0.5, 0.75], 10, 30)
        self.assertAlmostEqual(below["lock_below_pct"], 100.0 / 6.0 * 1.0)
        self.assertAlmostEqual(below["lock_above_pct"], 100.0 / 6.0 * 1.0)
        self.assertGreater(ilo.ilo_figures(f, lambda c: 0.01 * c, [0.25, 0.5, 0.75], 10, 30)["phase_span_ui"], 0)

    def test_a_gap_between_taps_breaks_the_range(self):
        # each tap spans 0.1 UI, so the taps leave gaps of 0.15 UI
        figures = ilo.ilo_figures(lambda c: 600.0, lambda c: 0.01 * c, [0.25, 0.5, 0.75], 0, 12)
        self.assertLess(figures["phase_range_ui"], 0.25)

    def test_wrong_tap_count_fails(self):
        with self.assertRaises(ValueError):
            ilo.ilo_figures(lambda c: 600.0, lambda c: 0.0, [0.25], 0, 12)


class RunTemperature(unittest.TestCase):
    def setUp(self):
        import tempfile
        self.folder = tempfile.TemporaryDirectory()
        root = Path(self.folder.name)
        (root / "header.spice").write_text(".param corner_factor=1\n.temp 105\n.param vdd=1.71\n")
        (root / "cells.spice").write_text(".subckt one a\nr1 a 0 1k\n.ends one\n")
        self.environ = {"SIGNOFF_HEADER": str(root / "header.spice"), "SIGNOFF_NETLIST": str(root / "cells.spice"),
                        "SIGNOFF_DIR": str(root / "run"), "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "105",
                        "SIGNOFF_CORNER": "ss"}
        self.corner = simulate.Corner(self.environ)

    def tearDown(self):
        self.folder.cleanup()

    def test_unset_keeps_the_corner(self):
        self.assertIs(lane.run_corner(self.corner, self.environ), self.corner)

    def test_other_temperature_moves_only_the_temp_line(self):
        environ = dict(self.environ, LANE_RUN_TEMP_C="0")
        running = lane.run_corner(self.corner, environ)
        self.assertEqual(running.temp, 0.0)
        self.assertEqual(running.vdd, 1.71)
        self.assertEqual(running.netlist, self.corner.netlist)
        text = Path(running.header).read_text()
        self.assertIn(".temp 0\n", text)
        self.assertNotIn(".temp 105", text)
        self.assertIn(".param vdd=1.71", text)
        self.assertNotEqual(running.folder, self.corner.folder)

    def test_garbled_temperature_or_header_fails(self):
        for text in ("cold", "1000"):
            with self.assertRaises(ValueError):
                lane.run_corner(self.corner, dict(self.environ, LANE_RUN_TEMP_C=text))
        Path(self.environ["SIGNOFF_HEADER"]).write_text(".param vdd=1.71\n")
        with self.assertRaises(link.SimError):
            lane.run_corner(self.corner, dict(self.environ, LANE_RUN_TEMP_C="0"))


if __name__ == "__main__":
    unittest.main()
