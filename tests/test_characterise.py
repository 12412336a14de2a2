# ==============================================================================
# test_characterise.py -- block measurement helpers, lock criterion, tables
# ==============================================================================
import math
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import block_runs  # noqa: E402
import decks  # noqa: E402
import free_running  # noqa: E402
import link  # noqa: E402
import lock  # noqa: E402
import phase_table  # noqa: E402
import simulate  # noqa: E402
import table_io  # noqa: E402
import waveforms  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def pwl_points(text):
    body = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(body[i].rstrip("p")), float(body[i + 1])) for i in range(0, len(body), 2)]


def lock_cases():
    cases = []
    for line in (CASES / "lock_phases.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        cases.append((words[0], words[1], [float(w) for w in words[2:]]))
    return cases


def decide(phases):
    """The decision as the lock run takes it: first after LOCK_MIN_PERIODS, then each period."""
    for n in range(link.LOCK_MIN_PERIODS, len(phases) + 1):
        decision = lock.lock_decision(phases[:n], n >= link.LOCK_MAX_PERIODS)
        if decision is not None:
            return decision
    return None


# ------------------------------------------------------------------------------
# Patterns and sources
# ------------------------------------------------------------------------------
class TrainableLimits(unittest.TestCase):
    def test_limits_match_the_trainable_codes(self):
        self.assertEqual(lock.trainable_limits(3, 28), (5, 26))
        self.assertEqual(lock.trainable_limits(16, 60), (20, 56))
        self.assertEqual(lock.trainable_limits(37, 101), (42, 96))

    def test_limits_follow_the_reach(self):
        self.assertEqual(lock.trainable_limits(10, 30, 0.5), (15, 25))
        low, high = lock.trainable_limits(10, 30, 1.0)
        self.assertEqual((low, high), (10, 30))


class Patterns(unittest.TestCase):
    def test_prbs7_recurrence_and_period(self):
        bits = link.prbs7(300)
        for n in range(7, 300):
            self.assertEqual(bits[n], bits[n - 7] ^ bits[n - 6])
        self.assertEqual(bits[:127], bits[127:254])
        self.assertEqual(sum(bits[:127]), 64)

    def test_aggressors_differ_from_victim(self):
        victim = link.prbs7(200)
        other = link.lfsr_bits(*link.AGGRESSOR_A, 200)
        self.assertNotEqual(victim, other)
        for n in range(9, 200):
            self.assertEqual(other[n], other[n - 9] ^ other[n - 5])

    def test_zero_seed_refused(self):
        with self.assertRaises(ValueError):
            link.lfsr_bits(7, 6, 0, 10)

    def test_ddr_split_order(self):
        even, odd = link.ddr_inputs([1, 0, 0, 1, 1, 1])
        self.assertEqual(even, [1, 0, 1])
        self.assertEqual(odd, [0, 1, 1])

    def test_pulse_bits_isolated_and_even(self):
        victim, aggr_a, aggr_b, (kv, ka, kb, ones) = block_runs.pulse_patterns()
        self.assertEqual([k for k, b in enumerate(aggr_a) if b], [ka])
        self.assertEqual([k for k, b in enumerate(aggr_b) if b], [kb])
        self.assertEqual(victim[kv], 1)
        self.assertEqual(sum(victim[:ones]), 1)
        for k in (kv, ka, kb):
            self.assertEqual(k % 2, 0)
        self.assertGreaterEqual(ka - kv, link.PULSE_SPAN_BITS)
        self.assertGreaterEqual(kb - ka, link.PULSE_SPAN_BITS)
        self.assertGreaterEqual(ones - kb, link.PULSE_SPAN_BITS)


class Sources(unittest.TestCase):
    def test_pwl_change_times_and_levels(self):
        points = pwl_points(link.pwl_steps([0, 1, 1, 0], 500.0, 1000.0, 1.8, edge_ps=50.0))
        self.assertEqual(points, [(0.0, 0.0), (500.0, 0.0), (550.0, 1.8), (2500.0, 1.8), (2550.0, 0.0)])

    def test_d1_launched_after_the_rise_that_ends_its_half(self):
        text = link.tx_sources("t", [0, 0, 0, 1, 0, 0], 1.8)
        d1 = [l for l in text.splitlines() if l.startswith("vt_d1")][0]
        first_change = pwl_points(d1)[1][0]
        self.assertAlmostEqual(first_change, link.TX_CLOCK_START_PS + link.PERIOD_PS + link.DATA_LAUNCH_PS, places=1)
        d0 = [l for l in text.splitlines() if l.startswith("vt_d0")][0]
        self.assertNotIn("1.8", d0.split("PWL")[1])

    def test_code_bits_lsb_first_and_range(self):
        self.assertEqual(link.code_bits(5), [1, 0, 1, 0, 0, 0, 0])
        self.assertEqual(link.code_bits(64), [0, 0, 0, 0, 0, 0, 1])
        with self.assertRaises(ValueError):
            link.code_bits(128)
        with self.assertRaises(ValueError):
            link.code_bits(-1)

    def test_code_values_name_the_bit_sources(self):
        values = link.code_values(6, 1.8)
        self.assertEqual(values["vb0"], 0.0)
        self.assertEqual(values["vb1"], 1.8)
        self.assertEqual(values["vb2"], 1.8)
        self.assertIn("vb2 b2_s 0 DC 1.8", link.code_sources(6, 1.8))

    def test_clock_core_keeps_the_ring_and_drops_what_it_is_told(self):
        core = decks.clock_core("core", decks.DIVIDERS)
        self.assertIn("xring", core)
        self.assertIn("xs1", core)
        for name in decks.DIVIDERS:
            self.assertNotIn("\n%s " % name, core)
        # xa1 and xb1 each put a div2 clock pin on clkp and on clkn
        self.assertIn("cdv_clkp clkp vss %gf" % (2 * link.DIV2_CLOCK_FF), core)
        quiet = decks.clock_core("core", decks.DIVIDERS + decks.STROBE_RECEIVE)
        self.assertNotIn("xsrx", quiet)
        self.assertIn("rq_sp sp vss", quiet)

    def test_clock_core_puts_the_slip_detector_pins_in_its_place(self):
        core = decks.clock_core("core", decks.DIVIDERS + decks.DETECTOR)
        self.assertNotIn("\nxslip ", core)
        self.assertNotIn("slip_clear", core)
        for node in ("strobe_half", "strobe_halfb"):
            self.assertIn("csd_%s %s vss %gf" % (node, node, link.SLIP_PIN_FF), core)
        # ring_half has no driver once xc1 is dropped, so it carries no pin
        self.assertNotIn("csd_ring_half", core)
        with_divider = decks.clock_core("core", decks.DETECTOR)
        self.assertIn("csd_ring_half ring_half vss %gf" % link.SLIP_PIN_FF, with_divider)
        quiet = decks.clock_core("core", decks.DIVIDERS + decks.DETECTOR + decks.STROBE_RECEIVE)
        self.assertNotIn("csd_", quiet)

    def test_clock_core_refuses_an_unknown_instance(self):
        with self.assertRaises(link.SimError):
            decks.clock_core("core", ("xnothere",))


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------
class Numbers(unittest.TestCase):
    def test_aitken_finds_a_geometric_limit(self):
        self.assertAlmostEqual(waveforms.aitken([600.0 - 8.0, 600.0 - 4.0, 600.0 - 2.0]), 600.0, places=9)
        self.assertAlmostEqual(waveforms.aitken([600.0 + 8.0, 600.0 + 4.0, 600.0 + 2.0]), 600.0, places=9)

    def test_aitken_keeps_the_last_of_a_sequence_that_does_not_converge(self):
        self.assertEqual(waveforms.aitken([1.0, 2.0, 4.0]), 4.0)
        self.assertEqual(waveforms.aitken([1.0, 3.0, 2.0]), 2.0)
        with self.assertRaises(ValueError):
            waveforms.aitken([1.0, 2.0])

    def test_interpolate_inside_and_outside(self):
        points = [(0, 100.0), (8, 180.0), (16, 200.0)]
        self.assertAlmostEqual(waveforms.interpolate(points, 4), 140.0)
        self.assertAlmostEqual(waveforms.interpolate(points, 12), 190.0)
        self.assertAlmostEqual(waveforms.interpolate(points, 16), 200.0)
        with self.assertRaises(ValueError):
            waveforms.interpolate(points, 17)

    def test_crossings_both_ways(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [0.0, 2.0, 0.0, 2.0, 0.0]
        self.assertEqual(waveforms.crossings(t, v, 1.0, True), [0.5, 2.5])
        self.assertEqual(waveforms.crossings(t, v, 1.0, False), [1.5, 3.5])
        self.assertEqual(waveforms.crossings(t, v, 1.0, True, start=1.0), [2.5])

    def test_phases_unwrap_a_steady_beat(self):
        reference = [k * 10.0 for k in range(20)]
        edges = [3.0 + k * 9.0 for k in range(15)]          # one unit earlier every period
        phases = waveforms.phases_against(edges, reference, 10.0)
        steps = [b - a for a, b in zip(phases, phases[1:])]
        for s in steps:
            self.assertAlmostEqual(s, -1.0)

    def test_value_at_and_mean_between(self):
        t = [0.0, 1.0, 2.0]
        v = [0.0, 2.0, 2.0]
        self.assertAlmostEqual(waveforms.value_at(t, v, 0.25), 0.5)
        self.assertAlmostEqual(waveforms.mean_between(t, v, 0.0, 2.0), 1.5)
        with self.assertRaises(link.SimError):
            waveforms.value_at(t, v, 3.0)

    def test_recurrence_limit_of_a_damped_ring(self):
        limit, values = 1130.0, []
        for n in range(9):
            values.append(limit + 80.0 * 0.7 ** n * math.cos(0.9 * n))
        a, b, c, residual = lock.recurrence_fit(values)
        self.assertAlmostEqual(c / (1.0 - a - b), limit, places=6)
        self.assertAlmostEqual(lock.spectral_radius(a, b), 0.7, places=6)
        self.assertLess(residual, 1e-6)


# ------------------------------------------------------------------------------
# Lock criterion
# ------------------------------------------------------------------------------
class Lock(unittest.TestCase):
    def test_measured_steps_are_judged_as_they_ended(self):
        cases = lock_cases()
        self.assertGreaterEqual(len(cases), 6)
        for name, truth, phases in cases:
            decision = decide(phases)
            self.assertIsNotNone(decision, name)
            self.assertEqual(decision[0], truth, name)

    def test_locked_phase_of_a_settling_step(self):
        phases = [p for n, t, p in lock_cases() if n == "step_18_to_16_long"][0]
        decision = decide(phases)
        self.assertAlmostEqual(decision[1], 1470.8, delta=4.0)

    def test_steady_drift_either_way_is_a_beat(self):
        for sign in (1.0, -1.0):
            phases = [800.0 + sign * 12.0 * k for k in range(6)]
            self.assertEqual(lock.lock_decision(phases), ("unlocked", None))

    def test_ringing_back_either_way_is_lock(self):
        for sign in (1.0, -1.0):
            phases = [1000.0 + sign * 60.0 * (1.0 - 0.5 ** k * math.cos(1.2 * k)) for k in range(8)]
            self.assertEqual(lock.lock_decision(phases)[0], "locked")

    def test_slip_is_unlocked_even_while_slowing(self):
        phases = [0.0, 300.0, 600.0, 850.0, 900.0]
        self.assertEqual(lock.lock_decision(phases), ("unlocked", None))

    def test_slow_one_way_motion_waits_for_the_end(self):
        phases = [100.0 - 30.0 * (1.0 - 0.8 ** k) for k in range(6)]
        self.assertIsNone(lock.lock_decision(phases))
        self.assertEqual(lock.lock_decision(phases + [phases[-1] - 1.0], final=True)[0], "locked")
        self.assertEqual(lock.lock_decision(phases + [phases[-1] - 5.0], final=True)[0], "unlocked")

    def test_pull_in_waits_for_convergence(self):
        # a cold start at tt, which settled at 1129.4 ps in a longer run
        phases = [1064.8, 1132.0, 1155.5, 1148.8, 1134.8, 1127.2]
        self.assertIsNone(lock.lock_decision(phases[:5], pull_in=True))
        decision = lock.lock_decision(phases, pull_in=True)
        self.assertEqual(decision[0], "locked")
        self.assertAlmostEqual(decision[1], 1129.4, delta=2.0)
        with self.assertRaises(ValueError):
            lock.lock_decision([], final=True)

    def test_retreat_from_the_furthest_excursion(self):
        self.assertAlmostEqual(lock.retreat([0.0, 10.0, 7.0]), 3.0)
        self.assertAlmostEqual(lock.retreat([0.0, -10.0, -7.0]), 3.0)
        self.assertAlmostEqual(lock.retreat([0.0, 5.0, 10.0]), 0.0)


# ------------------------------------------------------------------------------
# Calibration path and rows
# ------------------------------------------------------------------------------
class Calibration(unittest.TestCase):
    def test_path_on_a_linear_ring(self):
        # 350 MHz at code 0 and 7 MHz a code: 600 MHz at code 35.71
        trials, code = free_running.calibration_path(lambda c: 350.0 + 7.0 * c)
        self.assertEqual(trials[:7], [64, 32, 48, 40, 36, 34, 35])
        self.assertEqual(trials[7:], [35, 36])
        self.assertEqual(code, 36)

    def test_nearer_of_code_and_code_plus_one(self):
        # 600 MHz at 35.3: code 35 is nearer
        trials, code = free_running.calibration_path(lambda c: 350.0 + 250.0 / 35.3 * c)
        self.assertEqual(code, 35)

    def test_path_saturates_at_the_top(self):
        trials, code = free_running.calibration_path(lambda c: 300.0 + 2.0 * c)
        self.assertEqual(code, 127)
        self.assertEqual(trials[-1], 127)

    def test_edge_guess_each_side(self):
        points = [(0, 400.0), (127, 400.0 + 127 * 5.0)]
        self.assertEqual(lock.edge_guess(points, 40, 1, 20.0), 64)     # 720 MHz at code 64
        self.assertEqual(lock.edge_guess(points, 40, -1, 20.0), 16)    # 480 MHz at code 16
        self.assertEqual(lock.edge_guess(points, 40, -1, 10.0), 28)   # 540 MHz at code 28
        self.assertEqual(lock.edge_guess(points, 40, 1, 50.0), 100)


class Holds(unittest.TestCase):
    # a pull-in still ringing back at code 46 at ss, read as a beat by the lock criterion
    RINGING = [115.8, 118.4, 125.4, 131.8]

    def test_ringing_phase_is_held_on(self):
        self.assertEqual(lock.lock_decision(self.RINGING), ("unlocked", None))
        self.assertIsNone(lock.hold_decision(self.RINGING))
        state, phase = lock.hold_decision(self.RINGING + [136.5, 137.7, 138.4, 137.6, 136.5], final=True)
        self.assertEqual(state, "locked")
        self.assertAlmostEqual(phase, 137.05, delta=1.5)

    def test_settled_phase_is_taken(self):
        state, phase = lock.hold_decision([135.6, 135.3, 135.4, 135.5])
        self.assertEqual(state, "locked")
        self.assertAlmostEqual(phase, 135.45, places=6)

    def test_slip_of_half_a_cycle_is_lost_lock(self):
        beat = [100.0 + 150.0 * k for k in range(8)]
        self.assertEqual(lock.hold_decision(beat), ("unlocked", None))
        self.assertEqual(lock.hold_decision([100.0 - 150.0 * k for k in range(8)]), ("unlocked", None))

    def test_no_phase_to_decide_on(self):
        with self.assertRaises(ValueError):
            lock.hold_decision([120.0], final=True)


class Rows(unittest.TestCase):
    def row(self, code, ring_ps, settled=True):
        return lock.Row(code, ring_ps, [200.0, 400.0, 600.0], {}, settled, decided_after=5)

    def test_health_needs_a_quick_lock(self):
        self.assertTrue(self.row(30, 0.0).healthy())
        self.assertTrue(self.row(30, 0.0, settled=False).healthy())
        late = lock.Row(30, 0.0, [], {}, True, decided_after=link.LOCK_MAX_PERIODS)
        self.assertFalse(late.healthy())

    def test_unwrapped_across_a_strobe_period(self):
        rows = [self.row(20, 1500.0), self.row(36, 1130.0), self.row(50, 950.0), self.row(60, 800.0)]
        phases = phase_table.unwrap_phases(rows, 600.0, 36)
        centre = [p for c, p in phases if c == 36][0]
        self.assertAlmostEqual(centre, (1730.0 - link.PERIOD_PS) / link.UI_PS, places=6)
        for (c0, p0), (c1, p1) in zip(phases, phases[1:]):
            self.assertLess(p1, p0)
            self.assertLess(p0 - p1, 1.0)

    def held(self, code, phase_ui):
        return self.row(code, phase_ui * link.UI_PS)

    def carry_current(self):
        # a carry at 15 to 16 that steps twice the unit current
        return {c: 1e-6 * (c if c <= 15 else c + 1) for c in range(link.CODE_MAX + 1)}

    def test_per_code_table_follows_each_current_step(self):
        current = self.carry_current()
        held = [self.held(c, 1.5 - 0.01 * current[c] * 1e6) for c in (10, 11, 20, 29, 30)]
        table = dict(phase_table.per_code_phases(held, current, 0.0, 20, 5, 35))
        self.assertEqual(sorted(table), list(range(5, 36)))
        self.assertAlmostEqual(table[16] - table[15], -0.02, places=9)
        self.assertAlmostEqual(table[15] - table[14], -0.01, places=9)
        self.assertAlmostEqual(table[20], 1.5 - 0.21, places=9)
        # outside the held rows the end pair carries on
        self.assertAlmostEqual(table[5], 1.5 - 0.05, places=9)
        self.assertAlmostEqual(table[35], 1.5 - 0.36, places=9)

    def test_per_code_table_in_any_row_order(self):
        current = self.carry_current()
        held = [self.held(c, 0.4 + 0.012 * current[c] * 1e6) for c in (30, 10, 20, 11)]
        table = phase_table.per_code_phases(held, current, 0.0, 20, 10, 30)
        forward = phase_table.per_code_phases(sorted(held, key=lambda r: r.code), current, 0.0, 20, 10, 30)
        self.assertEqual(table, forward)
        self.assertAlmostEqual(dict(table)[16] - dict(table)[15], 0.024, places=9)

    def test_per_code_table_needs_one_way_phases(self):
        current = self.carry_current()
        held = [self.held(10, 1.0), self.held(20, 0.9), self.held(30, 0.95)]
        with self.assertRaises(link.SimError):
            phase_table.per_code_phases(held, current, 0.0, 20, 10, 30)
        with self.assertRaises(link.SimError):
            phase_table.per_code_phases([self.held(10, 1.0)], current, 0.0, 10, 10, 30)

    def test_anchor_codes_at_limits_and_calibration(self):
        self.assertEqual(phase_table.anchor_codes(42, 92, 61), [(46, 47), (88, 87), (61,)])
        # a calibrated code beside a limit pair is not held twice
        self.assertEqual(phase_table.anchor_codes(42, 92, 47), [(46, 47), (88, 87)])
        with self.assertRaises(link.SimError):
            phase_table.anchor_codes(10, 13, 11)


class FakeLock:
    """A ring that holds lock from low to high, with margin more than two codes inside."""

    def __init__(self, low, high, start):
        self.low, self.high = low, high
        self.trials = []
        self.locked = self.make(start)

    def make(self, code):
        inside = min(code - self.low, self.high - code)
        return lock.Row(code, 0.0, [], {}, True, decided_after=4 if inside > 2 else link.LOCK_MAX_PERIODS)

    def trial(self, code, row=False):
        self.trials.append(code)
        if self.locked is None:
            raise link.SimError("no locked state")
        self.locked = self.make(code) if self.low <= code <= self.high else None
        return self.locked

    def pull_in(self, code):
        self.trials.append(("pull", code))
        self.locked = self.make(code) if self.low <= code <= self.high else None
        return self.locked


class Walk(unittest.TestCase):
    def test_each_edge_in_either_direction(self):
        for low, high in ((16, 60), (38, 101), (4, 29)):
            for guess_up in (high - 3, high, high + 2):
                run = FakeLock(low, high, (low + high) // 2)
                edge, rows = lock.walk_to_edge(run, 1, guess_up)
                self.assertEqual(edge.code, high, (low, high, guess_up, run.trials))
            for guess_down in (low + 3, low, low - 2):
                run = FakeLock(low, high, (low + high) // 2)
                edge, rows = lock.walk_to_edge(run, -1, max(guess_down, 0))
                self.assertEqual(edge.code, low, (low, high, guess_down, run.trials))

    def test_every_trial_steps_from_a_locked_ring(self):
        run = FakeLock(16, 60, 36)
        lock.walk_to_edge(run, 1, 70)
        # the guess beats, so the ring is pulled in again at the row half way
        self.assertIn(("pull", 53), run.trials)

    def test_far_codes_step_by_two_without_margin(self):
        run = FakeLock(30, 70, 40)
        run.make = lambda code: lock.Row(code, 0.0, [], {}, True, decided_after=link.LOCK_MAX_PERIODS)
        run.locked = run.make(40)
        edge, rows = lock.walk_to_edge(run, 1, 50, fractions=(), far=lambda code: code < 60)
        self.assertEqual(edge.code, 70)
        self.assertEqual(run.trials[:6], [50, 52, 54, 56, 58, 60])
        self.assertEqual(run.trials[6:], [61, 62, 63, 64, 65, 66, 67, 68, 69, 70, 71])

    def test_edge_row_that_does_not_pull_in_is_reached_from_inside(self):
        # tt at 105 C: after the beat at 57 the ring creeps back at 55 for
        # longer than the pull-in allows, but pulls in at 53
        run = FakeLock(30, 56, 36)
        plain = run.pull_in

        def pull_in(code):
            if code == 55:
                run.trials.append(("pull", code))
                run.locked = None
                return None
            return plain(code)
        run.pull_in = pull_in
        edge, rows = lock.walk_to_edge(run, 1, 53, fractions=(), far=lambda code: code < 56)
        self.assertEqual(edge.code, 56, run.trials)
        self.assertEqual(run.trials, [53, 55, 57, ("pull", 55), ("pull", 53), 54, 55, 56], run.trials)

    def marginal_edge(self, holds_from_inside):
        # ss at 1.755 V: code 92 holds after a step of two from 90 but does
        # not pull in after the beat at 94
        run = FakeLock(40, 91, 86)
        plain_trial, plain_pull = run.trial, run.pull_in

        def trial(code, row=False):
            if code == 92:
                came_from = run.locked.code if run.locked is not None else None
                run.trials.append(code)
                ok = came_from == 90 or (holds_from_inside and came_from == 91)
                run.locked = run.make(code) if ok else None
                return run.locked
            return plain_trial(code, row)

        def pull_in(code):
            if code == 92:
                run.trials.append(("pull", code))
                run.locked = None
                return None
            return plain_pull(code)
        run.trial, run.pull_in = trial, pull_in
        return run

    def test_marginal_edge_code_that_holds_again_from_single_steps(self):
        run = self.marginal_edge(True)
        edge, rows = lock.walk_to_edge(run, 1, 88, fractions=(), far=lambda code: code < 94)
        self.assertEqual(edge.code, 92, run.trials)
        self.assertEqual(run.trials[-7:], [("pull", 92), ("pull", 88), 89, 90, 91, 92, 93], run.trials)

    def test_marginal_edge_code_lost_from_single_steps_is_the_edge(self):
        run = self.marginal_edge(False)
        edge, rows = lock.walk_to_edge(run, 1, 88, fractions=(), far=lambda code: code < 94)
        self.assertEqual(edge.code, 91, run.trials)
        self.assertEqual(run.trials[-6:], [("pull", 92), ("pull", 88), 89, 90, 91, 92], run.trials)
        self.assertTrue(all(r.code < 92 for r in rows), [r.code for r in rows])

    def test_no_healthy_row_inside_fails(self):
        run = FakeLock(30, 56, 55)
        run.pull_in = lambda code: None
        with self.assertRaises(link.SimError):
            lock.walk_to_edge(run, 1, 57, fractions=())

    def test_code_limit_ends_the_walk(self):
        run = FakeLock(0, 127, 64)
        self.assertEqual(lock.walk_to_edge(run, 1, 127)[0].code, 127)
        run = FakeLock(0, 127, 64)
        self.assertEqual(lock.walk_to_edge(run, -1, 0)[0].code, 0)


# ------------------------------------------------------------------------------
# Tables and files
# ------------------------------------------------------------------------------
class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "t.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        table_io.write_table(self.path, "test", [("tap1_ui", 0.25), ("lock_low_code", 16)],
                       ["code", "phase_ui"], [[17, 0.9], [24, 0.97]])
        keys, rows = table_io.read_table(self.path, ("tap1_ui", "lock_low_code"), 2, 2)
        self.assertEqual(keys, {"tap1_ui": 0.25, "lock_low_code": 16.0})
        self.assertEqual(rows, [[17.0, 0.9], [24.0, 0.97]])
        self.assertIn("lock_low_code = 16\n", self.path.read_text())

    def test_writer_refuses_bad_values(self):
        with self.assertRaises(ValueError):
            table_io.write_table(self.path, "t", [("a b", 1.0)])
        with self.assertRaises(ValueError):
            table_io.write_table(self.path, "t", [("a", float("nan"))])
        with self.assertRaises(ValueError):
            table_io.write_table(self.path, "t", columns=["x", "y"], rows=[[1.0]])

    def test_reader_fails_on_garbled_tables(self):
        for text in ("a = 1\n17 x\n", "a = 1\n17\n", "a = 1\n24 1\n17 1\n", "b = 1\n17 1\n",
                     "a = 1\na = 2\n17 1\n"):
            self.path.write_text(text)
            with self.assertRaises(link.SimError, msg=text):
                table_io.read_table(self.path, ("a",), 2)
        with self.assertRaises(link.SimError):
            table_io.read_table(Path(self.folder.name) / "missing.txt")

    def test_raw_reader(self):
        names = ["time", "v(a)"]
        header = ("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                  "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n").encode()
        self.path.write_bytes(header + struct.pack("4d", 0.0, 1.0, 1e-9, 2.0))
        wave = waveforms.read_raw(self.path)
        self.assertEqual(list(wave["v(a)"]), [1.0, 2.0])
        self.assertEqual(sorted(wave), sorted(names))
        self.path.write_bytes(header + struct.pack("3d", 0.0, 1.0, 1e-9))
        with self.assertRaises(link.SimError):
            waveforms.read_raw(self.path)

    def test_wave_reader_fails_on_garbled_files(self):
        for name in ("wave_garbled.txt", "wave_short_row.txt", "wave_empty.txt"):
            with self.assertRaises(link.SimError, msg=name):
                waveforms.read_wave(CASES / name)


class Figures(unittest.TestCase):
    def test_figure_lines(self):
        self.assertTrue(simulate.FIGURE.match("loss_db = 1.56"))
        self.assertFalse(simulate.FIGURE.match("q_tx = -1e-12 from= 1e-9"))

    def test_failure_lines(self):
        self.assertTrue(simulate.FAILURE.search("Error: no such vector v(x)"))
        self.assertTrue(simulate.FAILURE.search("doAnalyses: TRAN:  Timestep too small"))
        self.assertFalse(simulate.FAILURE.search("Reference value :  3.5e-09"))


if __name__ == "__main__":
    unittest.main()
