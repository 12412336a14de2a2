# ==============================================================================
# test_shared_stage.py -- characterisation stages shared between benches
# ==============================================================================
import contextlib
import io
import pickle
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import characterise  # noqa: E402
import link  # noqa: E402
import simulate  # noqa: E402
import waveforms  # noqa: E402

NETLIST = "* cells of bench %s\n.subckt cell a vss\nc1 a vss 1f\n.ends cell\n"
HEADER = "* %s\n.temp 27\n.param vdd=1.8\n"


class Bench:
    """A corner as one bench sees it: its own folder, header and netlist."""

    def __init__(self, root, name, corner="tt", vdd="1.8", netlist=None, header=None):
        folder = Path(root) / name
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(header if header is not None else HEADER % corner)
        (folder / "cells.spice").write_text(netlist if netlist is not None else NETLIST % name)
        self.corner = simulate.Corner({"SIGNOFF_HEADER": str(folder / "header.spice"),
                                 "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                                 "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner,
                                 "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "27"})


def never(*_):
    raise AssertionError("measured again")


class Store(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = Path(self.scratch.name)
        self.store = self.root / "store"
        self.before = characterise.shared_cpu_s

    def tearDown(self):
        characterise.shared_cpu_s = self.before
        self.scratch.cleanup()

    def measure(self, bench, value):
        def run():
            (bench.corner.tables() / "table.txt").write_text("value %d\n" % value)
            print("measured %d" % value)
            return {"value": value}
        return run

    def stage(self, bench, measure, name="locked"):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            found = characterise.shared_stage(bench.corner, name, ("table.txt",), measure, store=self.store)
        return found, out.getvalue()

    def test_second_bench_takes_the_stage_and_its_tables(self):
        ilo, lane = Bench(self.root, "ilo"), Bench(self.root, "lane")
        found, printed = self.stage(ilo, self.measure(ilo, 7))
        self.assertEqual(found, {"value": 7})
        self.assertEqual(printed, "measured 7\n")
        found, printed = self.stage(lane, never)
        self.assertEqual(found, {"value": 7})
        self.assertEqual((lane.corner.tables() / "table.txt").read_text(), "value 7\n")
        self.assertTrue(printed.startswith(characterise.SHARED_MARK + "locked stage measured in %s" % ilo.corner.folder))
        self.assertIn(characterise.SHARED_MARK + "measured 7\n", printed)

    def test_stored_cpu_is_counted_as_shared(self):
        ilo, lane = Bench(self.root, "ilo"), Bench(self.root, "lane")
        folder = self.store / characterise.stage_key(ilo.corner, "locked")
        folder.mkdir(parents=True)
        (folder / "table.txt").write_text("value 3\n")
        (folder / "stage.pickle").write_bytes(pickle.dumps(
            {"found": 3, "by": "ilo/tt", "cpu_s": 123.0, "printed": "cpu: lock range 123 s\n"}))
        found, printed = self.stage(lane, never)
        self.assertEqual(found, 3)
        self.assertAlmostEqual(characterise.shared_cpu_s - self.before, 123.0)
        self.assertIn("ilo/tt, 123 CPU s there", printed)
        self.assertIn(characterise.SHARED_MARK + "cpu: lock range 123 s", printed)

    def test_other_corner_stage_or_netlist_measures_again(self):
        ilo = Bench(self.root, "ilo")
        self.stage(ilo, self.measure(ilo, 1))
        for bench, stage, value in ((Bench(self.root, "ss", corner="ss"), "locked", 2),
                                    (Bench(self.root, "vdd", vdd="1.71"), "locked", 3),
                                    (Bench(self.root, "free"), "free-running", 4),
                                    (Bench(self.root, "cap", netlist=NETLIST.replace("1f", "2f") % "cap"),
                                     "locked", 5)):
            found, _ = self.stage(bench, self.measure(bench, value), stage)
            self.assertEqual(found, {"value": value}, bench.corner.folder.name)

    def test_comment_lines_leave_the_key(self):
        ilo, model = Bench(self.root, "ilo"), Bench(self.root, "model", header="* another title\n.temp 27\n"
                                                                             ".param vdd=1.8\n")
        self.assertEqual(characterise.stage_key(ilo.corner, "locked"), characterise.stage_key(model.corner, "locked"))
        other = Bench(self.root, "hot", header=HEADER.replace("27", "105") % "tt")
        self.assertNotEqual(characterise.stage_key(ilo.corner, "locked"), characterise.stage_key(other.corner, "locked"))

    def test_failed_measurement_stores_nothing(self):
        ilo, lane = Bench(self.root, "ilo"), Bench(self.root, "lane")

        def broken():
            raise link.SimError("lock run failed")
        with self.assertRaises(link.SimError):
            self.stage(ilo, broken)
        found, _ = self.stage(lane, self.measure(lane, 9))
        self.assertEqual(found, {"value": 9})

    def test_garbled_store_fails(self):
        ilo, lane = Bench(self.root, "ilo"), Bench(self.root, "lane")
        folder = self.store / characterise.stage_key(ilo.corner, "locked")
        folder.mkdir(parents=True)
        (folder / "table.txt").write_text("value 3\n")
        (folder / "stage.pickle").write_bytes(b"not a pickle")
        with self.assertRaises(link.SimError):
            self.stage(lane, never)

    def test_missing_stored_table_fails(self):
        ilo, lane = Bench(self.root, "ilo"), Bench(self.root, "lane")
        self.stage(ilo, self.measure(ilo, 4))
        (self.store / characterise.stage_key(ilo.corner, "locked") / "table.txt").unlink()
        with self.assertRaises(link.SimError):
            self.stage(lane, never)


# ------------------------------------------------------------------------------
# Session start
# ------------------------------------------------------------------------------
RC_DECK = """rc step
vin in 0 PULSE(0 1 100p 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 100f
.options klu
"""


class SessionStart(unittest.TestCase):
    """The first pause comes after the probe steps, and the run goes on from there."""

    def test_probe_then_stop_times(self):
        with tempfile.TemporaryDirectory() as root:
            bench = Bench(root, "rc")
            with simulate.Session(bench.corner, "rc", RC_DECK, ["v(out)"], "rc-test", step_ps=10.0) as session:
                session.run_to(500.0)
                self.assertEqual(session.time_ps, 500.0)
                wave = session.wave()
                session.run_to(900.0)
                later = session.wave()
            log = (bench.corner.folder / "rc" / "run.log").read_text()
            self.assertIn("stop when time > 20p", log)
            self.assertIn("stop when time > 500p", log)
            self.assertGreaterEqual(wave["time"][-1], 500e-12)
            self.assertLess(wave["time"][-1], 600e-12)
            self.assertGreaterEqual(later["time"][-1], 900e-12)
            # 1 - exp(-0.4 ns / 0.1 ns) of the step at 500 ps
            out = waveforms.value_at(later["time"], later["v(out)"], 500e-12)
            self.assertAlmostEqual(out, 1.0 - 2.718281828 ** -3.9, delta=0.02)

    def test_stop_before_the_end_of_the_probe_is_kept(self):
        with tempfile.TemporaryDirectory() as root:
            bench = Bench(root, "rc")
            with simulate.Session(bench.corner, "rc", RC_DECK, ["v(out)"], "rc-short", step_ps=10.0) as session:
                session.run_to(15.0)
                self.assertEqual(session.time_ps, 15.0)
                with self.assertRaises(link.SimError):
                    session.run_to(15.0)


if __name__ == "__main__":
    unittest.main()
