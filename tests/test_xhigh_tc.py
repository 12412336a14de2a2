# ==============================================================================
# test_xhigh_tc.py -- res_xhigh_po body coefficient by hand
# ==============================================================================
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import xhigh_tc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KIT = xhigh_tc.kit_folder()


def header_text(res="nom", temp_c=27):
    """A corner header in the form that the sign-off tool writes, tt devices."""
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_%s" % res, "parameters_cap_nom", "models_global",
                 "models_fet", "models_resistors", "models_capacitors"):
        lines.append(".include %s/%s.spice" % (KIT, name))
    lines.append(".temp %g" % temp_c)
    return "\n".join(lines) + "\n"


class BodyModel(unittest.TestCase):
    def setUp(self):
        self.model = xhigh_tc.read_body_model(KIT / "models_resistors.spice")

    def test_kit_coefficients(self):
        self.assertAlmostEqual(self.model.tc1(2000.0), -2.47e-3, places=9)
        self.assertAlmostEqual(self.model.tc2, 2.7e-6, places=12)
        self.assertEqual(self.model.tnom_c, 25.0)
        self.assertAlmostEqual(self.model.dl_um, 0.0592, places=9)

    def test_scale_hot_and_cold(self):
        # 1 - 2.47e-3 * 80 + 2.7e-6 * 80^2 and 1 + 2.47e-3 * 25 + 2.7e-6 * 25^2
        self.assertAlmostEqual(self.model.scale(105.0, 2000.0), 0.81968, places=5)
        self.assertAlmostEqual(self.model.scale(0.0, 2000.0), 1.0634375, places=6)
        self.assertAlmostEqual(self.model.scale(25.0, 2000.0), 1.0, places=12)

    def test_sheet_moves_tc1(self):
        # the high res corner's 2300 Ohm makes tc1 -2.62e-3
        self.assertAlmostEqual(self.model.scale(105.0, 2300.0), 1 - 2.62e-3 * 80 + 2.7e-6 * 6400, places=6)

    def test_length_keeps_the_offset(self):
        self.assertAlmostEqual(self.model.length(0.735, 105.0, 2000.0), 0.6758 * 0.81968 + 0.0592, places=5)

    def test_model_file_without_coefficient_fails(self):
        with self.assertRaises(xhigh_tc.CoefficientError):
            xhigh_tc.read_body_model(CASES / "xhigh_models_bad.spice")


class Rewrite(unittest.TestCase):
    def setUp(self):
        self.model = xhigh_tc.read_body_model(KIT / "models_resistors.spice")

    def test_continued_length_is_rescaled_and_others_kept(self):
        text, changed = xhigh_tc.rewrite((CASES / "xhigh_reference.spice").read_text(), 105.0, 2000.0, self.model)
        self.assertEqual(len(changed), 1)
        self.assertAlmostEqual(changed[0][1], 0.61314, places=4)
        self.assertIn("l=22.3", text)
        self.assertIn("l=0.61314", text)
        self.assertNotIn("l=0.735", text)

    def test_netlist_without_the_device_fails(self):
        with self.assertRaises(xhigh_tc.CoefficientError):
            xhigh_tc.rewrite((CASES / "xhigh_none.spice").read_text(), 105.0, 2000.0, self.model)

    def test_netlist_that_names_no_device_is_left_as_it_is(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            header = folder / "header.spice"
            header.write_text(header_text("nom", 105))
            out = folder / "out.spice"
            path, devices = xhigh_tc.write_netlist(header, CASES / "xhigh_none.spice", 105.0, out)
            self.assertEqual(devices, 0)
            self.assertTrue(out.read_text().endswith((CASES / "xhigh_none.spice").read_text()))

    def test_device_named_in_a_form_not_taken_fails(self):
        text = ".subckt pair a b\nxr a b b sky130_fd_pr__res_xhigh_po_0p69 l=0.735\n.ends pair\n"
        self.assertEqual(len(xhigh_tc.mentions(text)), 1)
        with self.assertRaises(xhigh_tc.CoefficientError):
            xhigh_tc.rewrite(text, 105.0, 2000.0, self.model)

    def test_garbled_length_fails(self):
        with self.assertRaises(xhigh_tc.CoefficientError):
            xhigh_tc.rewrite((CASES / "xhigh_garbled.spice").read_text(), 105.0, 2000.0, self.model)


class Switch(unittest.TestCase):
    def test_values(self):
        self.assertFalse(xhigh_tc.enabled({}))
        self.assertFalse(xhigh_tc.enabled({"DRIFT_XHIGH_TC": "0"}))
        self.assertTrue(xhigh_tc.enabled({"DRIFT_XHIGH_TC": "1"}))
        with self.assertRaises(xhigh_tc.CoefficientError):
            xhigh_tc.enabled({"DRIFT_XHIGH_TC": "yes"})


class Sheet(unittest.TestCase):
    def test_res_corners(self):
        with tempfile.TemporaryDirectory() as folder:
            for res, rs in (("nom", 2000.0), ("high", 2300.0), ("low", 1700.0)):
                path = Path(folder) / ("%s.spice" % res)
                path.write_text(header_text(res))
                self.assertAlmostEqual(xhigh_tc.sheet_ohm(path), rs, places=6)

    def test_header_without_res_parameters_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(header_text().replace("parameters_res_nom", "parameters_cap_low"))
            with self.assertRaises(xhigh_tc.CoefficientError):
                xhigh_tc.sheet_ohm(path)


# ------------------------------------------------------------------------------
# ngspice reads the rescaled body
# ------------------------------------------------------------------------------
class Simulated(unittest.TestCase):
    def test_rescaled_resistor_at_105_c(self):
        # The kit's body is read from two lengths at 105 C, where ngspice
        # leaves it at its tnom value, and the rescaled resistor must read
        # the heads plus that body times 0.81968.
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            header = folder / "header.spice"
            header.write_text(header_text("nom", 105))
            netlist = folder / "netlist.spice"
            netlist.write_text(".subckt probe a vss\nxr a vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.735\n"
                               ".ends probe\n")
            rewritten = folder / "rewritten.spice"
            _, devices = xhigh_tc.write_netlist(header, netlist, 105.0, rewritten)
            self.assertEqual(devices, 1)
            deck = ("xhigh body at 105 C\n.include header.spice\n.include rewritten.spice\n"
                    "v1 a 0 0.1\nxr1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=0.735\n"
                    "v2 b 0 0.1\nxr2 b 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=1.47\n"
                    "v3 c 0 0.1\nx3 c 0 probe\n"
                    ".control\nop\nlet r1 = -0.1/i(v1)\nlet r2 = -0.1/i(v2)\nlet r3 = -0.1/i(v3)\n"
                    "echo \"r1 = $&r1\"\necho \"r2 = $&r2\"\necho \"r3 = $&r3\"\n.endc\n.end\n")
            (folder / "deck.sp").write_text(deck)
            (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=120, env=dict(os.environ))
            values = {}
            for line in done.stdout.splitlines():
                words = line.split()
                if len(words) == 3 and words[1] == "=" and words[0] in ("r1", "r2", "r3"):
                    values[words[0]] = float(words[2])
            self.assertEqual(done.returncode, 0, done.stdout[-400:])
            self.assertEqual(sorted(values), ["r1", "r2", "r3"], done.stdout[-400:])
            body = (values["r2"] - values["r1"]) * (0.735 - 0.0592) / 0.735
            expected = values["r1"] - body * (1.0 - 0.81968)
            self.assertGreater(body, 1800.0)
            self.assertAlmostEqual(values["r3"] / expected, 1.0, delta=0.002)


if __name__ == "__main__":
    unittest.main()
