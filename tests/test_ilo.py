# ==============================================================================
# test_ilo.py -- phase step of one code from the I-DAC current
# ==============================================================================
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import link  # noqa: E402
import phase_table  # noqa: E402
import table_io  # noqa: E402
import ilo  # noqa: E402
import phase_sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

LOW, HIGH = 40, 80                          # trainable codes 43 to 77, 34 pairs
LSB_UA = 5.0
UI_PER_UA = 0.006                           # 0.03 UI a code


def uniform_currents():
    return [100.0 + LSB_UA * code for code in range(link.CODE_MAX + 1)]


def rows_from(currents, codes, shift=None):
    """Row phases linear in current, less shift(code) where given."""
    return [(code, UI_PER_UA * currents[code] - (shift(code) if shift else 0.0)) for code in codes]


class Row:
    def __init__(self, code, ring_ps, rail_v, settled=True):
        self.code = code
        self.ring_ps = ring_ps
        self.rail_v = rail_v
        self.settled = settled


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def tables(self, currents, phases):
        """Current and row tables written as the bench writes them; their paths."""
        current_path, rows_path = self.path / "idac_current.txt", self.path / "ring_rows.txt"
        table_io.write_table(current_path, "test currents", columns=["code", "vring_v", "current_ua"],
                       rows=[[code, 0.9, value] for code, value in enumerate(currents)])
        table_io.write_table(rows_path, "test rows", columns=["code", "phase_ui", "rail_v"],
                       rows=[[code, phase, 0.9] for code, phase in phases])
        return current_path, rows_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
class OneCodeSteps(Folder):
    def test_uniform_dac_reads_one_lsb_of_phase(self):
        currents = uniform_currents()
        figures, steps = ilo.phase_steps(*self.tables(currents, rows_from(currents, range(40, 81, 2))), LOW, HIGH)
        self.assertAlmostEqual(figures["phase_step_ui"], 0.03, places=9)
        for _, step in steps:
            self.assertAlmostEqual(step, 0.03, places=9)

    def test_single_large_step_is_not_averaged(self):
        currents = uniform_currents()
        for code in range(61, link.CODE_MAX + 1):
            currents[code] += LSB_UA
        figures, steps = ilo.phase_steps(*self.tables(currents, rows_from(currents, range(40, 81, 2))), LOW, HIGH)
        self.assertAlmostEqual(figures["phase_step_ui"], 0.06, places=9)
        self.assertEqual(figures["phase_step_code"], 60)
        self.assertEqual(sorted(round(step, 9) for _, step in steps).count(0.03), 33)

    def test_large_step_between_rows_four_codes_apart(self):
        currents = uniform_currents()
        for code in range(58, link.CODE_MAX + 1):
            currents[code] += LSB_UA
        rows = rows_from(currents, [40, 43, 44, 48, 52, 56, 60, 64, 68, 72, 76, 77, 80])
        figures, _ = ilo.phase_steps(*self.tables(currents, rows), LOW, HIGH)
        self.assertAlmostEqual(figures["phase_step_ui"], 0.06, places=9)
        self.assertEqual(figures["phase_step_code"], 57)

    def test_current_that_turns_back_is_a_step(self):
        currents = uniform_currents()
        for code in range(61, link.CODE_MAX + 1):
            currents[code] -= 3.0 * LSB_UA
        figures, steps = ilo.phase_steps(*self.tables(currents, rows_from(currents, range(40, 81, 2))), LOW, HIGH)
        self.assertAlmostEqual(figures["phase_step_ui"], 0.06, places=9)
        self.assertEqual(figures["phase_step_code"], 60)
        self.assertAlmostEqual(dict(steps)[60], -0.06, places=9)

    def test_phase_that_turns_back_is_a_step(self):
        currents = uniform_currents()
        rows = rows_from(currents, range(40, 81, 2), lambda code: 0.2 if code >= 64 else 0.0)
        figures, steps = ilo.phase_steps(*self.tables(currents, rows), LOW, HIGH)
        self.assertAlmostEqual(figures["phase_step_ui"], 0.07, places=9)
        self.assertEqual(figures["phase_step_code"], 62)
        self.assertAlmostEqual(dict(steps)[63], -0.07, places=9)

    def test_pairs_cover_the_trainable_codes(self):
        currents = uniform_currents()
        figures, steps = ilo.phase_steps(*self.tables(currents, rows_from(currents, range(40, 81, 2))), LOW, HIGH)
        self.assertEqual(figures["phase_step_pairs"], 34)
        self.assertEqual([code for code, _ in steps], list(range(43, 77)))
        figures, _ = ilo.phase_steps(*self.tables(currents, rows_from(currents, range(42, 93, 2))), 42, 92)
        self.assertEqual(figures["phase_step_pairs"], 42)

    def test_largest_step_in_either_order(self):
        steps = [(50, 0.02), (51, -0.05), (52, 0.04)]
        self.assertEqual(ilo.largest_step(steps), (0.05, 51, 3))
        self.assertEqual(ilo.largest_step(steps[::-1]), (0.05, 51, 3))
        with self.assertRaises(ValueError):
            ilo.largest_step([])


class MismatchSteps(Folder):
    def sweep(self, name, currents, column="current_ua"):
        path = self.path / name
        path.write_text(" v-sweep  %s\n" % column +
                        "".join(" %d  %.9e\n" % (code, value) for code, value in enumerate(currents)))
        return path

    def corner_tables(self):
        currents = uniform_currents()
        self.tables(currents, rows_from(currents, range(40, 81, 2)))
        table_io.write_table(self.path / "ring_lock.txt", "test lock edges",
                       [("lock_low_code", LOW), ("lock_high_code", HIGH)])
        return self.sweep("nominal.txt", [0.8 * value for value in currents])

    def test_sample_steps_scale_with_the_deck_nominal(self):
        nominal = self.corner_tables()
        wide = [0.8 * value for value in uniform_currents()]
        for code in range(61, link.CODE_MAX + 1):
            wide[code] += 0.8 * LSB_UA
        turned = [0.8 * value for value in uniform_currents()]
        for code in range(51, link.CODE_MAX + 1):
            turned[code] -= 0.8 * 2.5 * LSB_UA
        found = ilo.mismatch_steps(self.path, nominal, [self.sweep("wide.txt", wide), self.sweep("turned.txt", turned)])
        self.assertAlmostEqual(found[0][1], 0.06, places=6)
        self.assertEqual(found[0][2], 60)
        self.assertAlmostEqual(found[1][1], 0.045, places=6)
        self.assertEqual(found[1][2], 50)

    def test_bad_sweeps_fail(self):
        nominal = self.corner_tables()
        with self.assertRaises(link.SimError):
            ilo.mismatch_steps(self.path, nominal, [self.sweep("short.txt", uniform_currents()[:-1])])
        with self.assertRaises(link.SimError):
            ilo.mismatch_steps(self.path, nominal, [self.sweep("other.txt", uniform_currents(), "v(vring)")])
        with self.assertRaises(link.SimError):
            ilo.mismatch_steps(self.path, self.path / "none.txt", [nominal])


class HeldRows(unittest.TestCase):
    class Run:
        def __init__(self, phases):
            self.phases = list(phases)

        def hold(self, code):
            phase = self.phases.pop(0)
            return None if phase is None else Row(code, phase, 1.0)

    def test_hold_until_two_rows_agree(self):
        row = phase_table.held_row(self.Run([120.0, 109.0, 108.2, 50.0]), 47, Row(47, 140.0, 1.0))
        self.assertEqual(row.ring_ps, 108.2)
        self.assertTrue(row.held and row.settled)

    def test_first_row_that_agrees_is_kept(self):
        row = phase_table.held_row(self.Run([140.5, 50.0]), 47, Row(47, 140.0, 1.0))
        self.assertEqual(row.ring_ps, 140.5)

    def test_ringing_phase_fails(self):
        with self.assertRaises(link.SimError):
            phase_table.held_row(self.Run([120.0, 100.0, 80.0, 60.0]), 47, Row(47, 140.0, 1.0))

    def test_lost_lock_fails(self):
        with self.assertRaises(link.SimError):
            phase_table.held_row(self.Run([None]), 47, Row(47, 140.0, 1.0))


class SweepCorner(Folder):
    def test_corner_from_the_run_header(self):
        folder = self.path / "ss"
        folder.mkdir()
        (folder / "header.spice").write_text("* run at ss\n.temp 105\n.param vdd=1.71\n")
        env = phase_sweep.corner_environment(folder)
        self.assertEqual((env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"], env["SIGNOFF_CORNER"]), ("105", "1.71", "ss"))
        self.assertEqual(env["SIGNOFF_NETLIST"], str(folder / "cells.spice"))

    def test_header_without_temperature_fails(self):
        (self.path / "header.spice").write_text(".param vdd=1.71\n")
        with self.assertRaises(link.SimError):
            phase_sweep.corner_environment(self.path)


class LockedRails(unittest.TestCase):
    def test_rails_between_rows_and_beyond_them(self):
        rows = [Row(40, 0.0, 0.80), Row(50, 0.0, 0.90), Row(60, 0.0, 1.10), Row(55, 0.0, 5.0, settled=False)]
        rails = phase_table.locked_rails(rows)
        self.assertEqual(len(rails), link.CODE_MAX + 1)
        self.assertAlmostEqual(rails[0], 0.80)
        self.assertAlmostEqual(rails[45], 0.85)
        self.assertAlmostEqual(rails[55], 1.00)
        self.assertAlmostEqual(rails[127], 1.10)

    def test_last_row_at_a_code_stands(self):
        rails = phase_table.locked_rails([Row(40, 0.0, 0.80), Row(50, 0.0, 0.70), Row(50, 0.0, 0.90)])
        self.assertAlmostEqual(rails[45], 0.85)
        self.assertAlmostEqual(rails[50], 0.90)

    def test_no_rail_fails(self):
        with self.assertRaises(link.SimError):
            phase_table.locked_rails([Row(40, 0.0, None)])


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------
class BadTables(Folder):
    def test_missing_tables_fail(self):
        currents = uniform_currents()
        current_path, rows_path = self.tables(currents, rows_from(currents, range(40, 81, 2)))
        with self.assertRaises(link.SimError):
            ilo.phase_steps(self.path / "none.txt", rows_path, LOW, HIGH)
        with self.assertRaises(link.SimError):
            ilo.phase_steps(current_path, self.path / "none.txt", LOW, HIGH)

    def test_garbled_tables_fail(self):
        currents = uniform_currents()
        current_path, rows_path = self.tables(currents, rows_from(currents, range(40, 81, 2)))
        with self.assertRaises(link.SimError):
            ilo.phase_steps(CASES / "ilo_current_garbled.txt", rows_path, LOW, HIGH)
        with self.assertRaises(link.SimError):
            ilo.phase_steps(current_path, CASES / "ilo_rows_garbled.txt", LOW, HIGH)
        with self.assertRaises(link.SimError):
            ilo.phase_steps(current_path, CASES / "ilo_rows_not_codes.txt", LOW, HIGH)

    def test_current_table_without_every_code_fails(self):
        currents = uniform_currents()
        rows = rows_from(currents, range(40, 81, 2))
        current_path, rows_path = self.tables(currents[:-1], rows)
        with self.assertRaises(link.SimError):
            ilo.phase_steps(current_path, rows_path, LOW, HIGH)
        table_io.write_table(current_path, "code 57 left out", columns=["code", "vring_v", "current_ua"],
                       rows=[[code, 0.9, 100.0 + LSB_UA * code] for code in range(link.CODE_MAX + 2) if code != 57])
        with self.assertRaises(link.SimError):
            ilo.phase_steps(current_path, rows_path, LOW, HIGH)

    def test_rows_that_do_not_bracket_every_code_fail(self):
        currents = uniform_currents()
        with self.assertRaises(ValueError):
            ilo.phase_steps(*self.tables(currents, rows_from(currents, range(50, 81, 2))), LOW, HIGH)
        with self.assertRaises(ValueError):
            ilo.phase_steps(*self.tables(currents, rows_from(currents, range(40, 75, 2))), LOW, HIGH)

    def test_rows_at_equal_current_fail(self):
        currents = uniform_currents()
        rows = rows_from(currents, range(40, 81, 2))
        currents[62] = currents[60]
        with self.assertRaises(ValueError):
            ilo.phase_steps(*self.tables(currents, rows), LOW, HIGH)


if __name__ == "__main__":
    unittest.main()
