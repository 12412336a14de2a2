# ==============================================================================
# test_crossed_ring.py -- ring netlist of the block runs and the crossed table
# ==============================================================================
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "bench", "blocks", "run.sh")
CROSSED = os.path.join(ROOT, "bench", "crossed.sh")
CASES = os.path.join(ROOT, "tests", "cases")
ONE_RESISTOR = os.path.join(CASES, "one_resistor.sp")
STUB = os.path.join(CASES, "ilo_ring_extracted_stub.spice")
SCHEMATIC = os.path.join(ROOT, "spice", "ilo_ring.spice")


def run_block(folder, ring=None):
    env = dict(os.environ)
    env.pop("RING_NETLIST", None)
    if ring is not None:
        env["RING_NETLIST"] = ring
    done = subprocess.run(["bash", RUN, "tt", ONE_RESISTOR, folder], capture_output=True, text=True,
                          env=env, timeout=300)
    deck = os.path.join(folder, "run.sp")
    includes = []
    if os.path.exists(deck):
        with open(deck) as text:
            includes = [line.split(None, 1)[1].strip() for line in text if line.startswith(".include ")]
    return done.returncode, includes


# ------------------------------------------------------------------------------
# run.sh and RING_NETLIST
# ------------------------------------------------------------------------------
class RingNetlist(unittest.TestCase):
    def test_schematic_without_the_variable(self):
        with tempfile.TemporaryDirectory() as folder:
            status, includes = run_block(folder)
        self.assertEqual(status, 0)
        self.assertIn(SCHEMATIC, includes)

    def test_extracted_in_place_of_the_schematic(self):
        with tempfile.TemporaryDirectory() as folder:
            status, includes = run_block(folder, STUB)
        self.assertEqual(status, 0)
        self.assertIn(STUB, includes)
        self.assertNotIn(SCHEMATIC, includes)
        leaves = sorted(os.path.join(ROOT, "spice", name) for name in os.listdir(os.path.join(ROOT, "spice"))
                        if name.endswith(".spice") and name != "ilo_ring.spice")
        self.assertEqual(sorted(path for path in includes if path.startswith(os.path.join(ROOT, "spice"))),
                         leaves)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, includes = run_block(folder, os.path.join(folder, "ilo_ring.spice"))
        self.assertNotEqual(status, 0)
        self.assertEqual(includes, [])

    def test_schematic_given_as_extracted_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _ = run_block(folder, SCHEMATIC)
        self.assertNotEqual(status, 0)

    def test_netlist_without_the_ring_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _ = run_block(folder, os.path.join(CASES, "idac_only.spice"))
        self.assertNotEqual(status, 0)


# ------------------------------------------------------------------------------
# Crossed table title
# ------------------------------------------------------------------------------
def table_of(jobs):
    """Title lines of crossed.sh --table over job folders given as (name, tree, ring include, status)."""
    with tempfile.TemporaryDirectory() as folder:
        for name, tree, ring, status in jobs:
            job = os.path.join(folder, name)
            os.makedirs(job)
            if tree is not None:
                with open(os.path.join(job, "tree.txt"), "w") as out:
                    out.write(tree + "\n")
            if ring is not None:
                with open(os.path.join(job, "run.sp"), "w") as out:
                    out.write("title\n.include %s\n" % ring)
            with open(os.path.join(job, "status.txt"), "w") as out:
                out.write("%d\n" % status)
            with open(os.path.join(job, "cpu_s.txt"), "w") as out:
                out.write("1.0\n")
            with open(os.path.join(job, "figures.txt"), "w") as out:
                out.write("f_code_min_mhz = 300.5\n")
        env = dict(os.environ, BENCHES="ring", CORNERS="ss_0c ff_rchi")
        done = subprocess.run(["bash", CROSSED, "--table", folder], capture_output=True, text=True, env=env,
                              timeout=60)
        with open(os.path.join(folder, "table.txt")) as text:
            lines = text.read().splitlines()
    return done.returncode, lines


class CrossedTitle(unittest.TestCase):
    EXTRACTED = os.path.join(ROOT, "build", "extracted", "ilo_ring.spice")

    def test_extracted_ring_and_tree_named(self):
        status, lines = table_of([("ring_ss_0c", "abc1234", self.EXTRACTED, 0),
                                  ("ring_ff_rchi", "abc1234", self.EXTRACTED, 0)])
        self.assertEqual(status, 0)
        self.assertEqual(lines[0], "# crossed corners, tree abc1234")
        self.assertEqual(lines[1], "# ilo_ring extracted (build/extracted/ilo_ring.spice), every other block schematic")

    def test_schematic_ring_named(self):
        _, lines = table_of([("ring_ss_0c", "abc1234", SCHEMATIC, 0), ("ring_ff_rchi", "abc1234", SCHEMATIC, 0)])
        self.assertEqual(lines[1], "# ilo_ring schematic, every other block schematic")

    def test_mixed_runs_name_both(self):
        _, lines = table_of([("ring_ss_0c", "abc1234", self.EXTRACTED, 0),
                             ("ring_ff_rchi", "def5678 with changes", SCHEMATIC, 0)])
        self.assertEqual(lines[0], "# crossed corners, tree abc1234; tree def5678 with changes")
        self.assertIn("extracted (build/extracted/ilo_ring.spice)", lines[1])
        self.assertIn("schematic", lines[1].split(" and ")[-1])

    def test_unrecorded_tree_and_ring_read_unknown(self):
        status, lines = table_of([("ring_ss_0c", None, None, 0), ("ring_ff_rchi", None, None, 0)])
        self.assertEqual(status, 0)
        self.assertEqual(lines[0], "# crossed corners, tree unknown")
        self.assertEqual(lines[1], "# ilo_ring unknown, every other block schematic")

    def test_failed_job_fails(self):
        status, lines = table_of([("ring_ss_0c", "abc1234", self.EXTRACTED, 0),
                                  ("ring_ff_rchi", "abc1234", self.EXTRACTED, 1)])
        self.assertNotEqual(status, 0)
        self.assertTrue(any(line.split()[:2] == ["status", "ok"] for line in lines))
        self.assertIn("error", " ".join(lines))


if __name__ == "__main__":
    unittest.main()
