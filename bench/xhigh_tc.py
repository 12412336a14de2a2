#!/usr/bin/env python3
# ==============================================================================
# xhigh_tc.py -- res_xhigh_po body temperature coefficient by hand
# ==============================================================================
"""The kit's res_xhigh_po body coefficient, applied by rescaling each length.

The body of sky130_fd_pr__res_xhigh_po is a voltage-dependent expression, and
ngspice applies no temperature coefficient to it, although the kit's combined
models give it one (.model resbody, tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6,
tnom = 25 C). The body is rs (l - dl) / weff, so scaling l - dl by
k = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 gives the body that the kit
describes at T. The heads keep the coefficient that ngspice already applies.
"""

import os
import re
import sys
from pathlib import Path

DEVICE = "sky130_fd_pr__res_xhigh_po"
VARIABLE = "DRIFT_XHIGH_TC"
RS_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"


class CoefficientError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------
def kit_folder(environ=None):
    env = os.environ if environ is None else environ
    return Path(env.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BodyModel:
    """tc1 = tc1_base + tc1_per_ohm rs, tc2, tnom and the length offset of the body."""

    def __init__(self, tc1_base, tc1_per_ohm, tc2, tnom_c, dl_um):
        self.tc1_base = tc1_base
        self.tc1_per_ohm = tc1_per_ohm
        self.tc2 = tc2
        self.tnom_c = tnom_c
        self.dl_um = dl_um

    def tc1(self, rs_ohm):
        return self.tc1_base + self.tc1_per_ohm * rs_ohm

    def scale(self, temp_c, rs_ohm):
        """Body value at temp_c against tnom."""
        dt = temp_c - self.tnom_c
        return 1.0 + self.tc1(rs_ohm) * dt + self.tc2 * dt * dt

    def length(self, l_um, temp_c, rs_ohm):
        """The drawn length whose body at the simulator's fixed value equals the kit's at temp_c."""
        if not l_um > self.dl_um:
            raise CoefficientError("length %g um is not longer than the body offset %g um" % (l_um, self.dl_um))
        return (l_um - self.dl_um) * self.scale(temp_c, rs_ohm) + self.dl_um


def read_body_model(path):
    """The body coefficients and length offset from the kit's models_resistors.spice."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise CoefficientError("cannot read %s: %s" % (path, err))
    body = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % DEVICE, text, re.M | re.S | re.I)
    if not body:
        raise CoefficientError("%s holds no subckt %s" % (path, DEVICE))
    body = body.group(1)
    model = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*(%s)\s*-\s*(%s)\s*\*\s*%s\s*\}"
                      r"\s+tc2\s*=\s*(%s)\s+tnom\s*=\s*(%s)" % (NUMBER, NUMBER, RS_PARAMETER, NUMBER, NUMBER),
                      body, re.M | re.I)
    leff = re.search(r"leff\s*=\s*\{\s*l\s*-\s*(%s)\s*\}" % NUMBER, body)
    if not model or not leff:
        raise CoefficientError("%s: the %s body model or its leff is not in the expected form" % (path, DEVICE))
    return BodyModel(float(model.group(1)), -float(model.group(2)), float(model.group(3)),
                     float(model.group(4)), float(leff.group(1)))


def header_parameter(text, name):
    m = re.search(r"^\.param\s+%s\s*=\s*(%s)\s*$" % (name, NUMBER), text, re.M | re.I)
    return float(m.group(1)) if m else None


def sheet_ohm(header_path):
    """rs of the res corner that the header includes, with its corner_factor."""
    try:
        header = Path(header_path).read_text()
    except OSError as err:
        raise CoefficientError("cannot read the header %s: %s" % (header_path, err))
    included = re.findall(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", header, re.M | re.I)
    if len(included) != 1:
        raise CoefficientError("%s includes %d res parameter files, not one" % (header_path, len(included)))
    try:
        parameters = Path(included[0]).read_text()
    except OSError as err:
        raise CoefficientError("cannot read %s: %s" % (included[0], err))
    m = re.search(r"^\.param\s+%s\s*=\s*\{\s*(%s)\s*\+\s*corner_factor\s*\*\s*(%s)\s*\}"
                  % (RS_PARAMETER, NUMBER, NUMBER), parameters, re.M | re.I)
    if not m:
        raise CoefficientError("%s gives %s in no expected form" % (included[0], RS_PARAMETER))
    factor = header_parameter(header, "corner_factor")
    if factor is None:
        raise CoefficientError("%s sets no corner_factor" % header_path)
    return float(m.group(1)) + factor * float(m.group(2))


# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Lines with their '+' continuations joined, each as (first line index, last index, text)."""
    lines = text.splitlines()
    out = []
    for i, line in enumerate(lines):
        if line.startswith("+") and out:
            first, _, joined = out[-1]
            out[-1] = (first, i, joined + " " + line[1:])
        else:
            out.append((i, i, line))
    return lines, out


def strip_comment(line):
    return re.split(r"\s\$|;", line, maxsplit=1)[0]


def is_device_line(words):
    return (len(words) > 1 and words[0][0] in "xX" and
            any(w.lower() == DEVICE for w in words[1:] if "=" not in w))


LENGTH = re.compile(r"^l=(.*)$", re.I)


def rewrite(text, temp_c, rs_ohm, model):
    """The netlist with every res_xhigh_po length rescaled; returns (text, [(old, new)])."""
    lines, logical = logical_lines(text)
    changed = []
    out = []
    for first, last, joined in logical:
        words = strip_comment(joined).replace(" = ", "=").split()
        if not is_device_line(words):
            out.extend(lines[first:last + 1])
            continue
        lengths = [i for i, w in enumerate(words) if LENGTH.match(w)]
        if len(lengths) != 1:
            raise CoefficientError("%s instance %s has %d lengths" % (DEVICE, words[0], len(lengths)))
        value = LENGTH.match(words[lengths[0]]).group(1)
        if not re.fullmatch(NUMBER, value):
            raise CoefficientError("%s instance %s has length %r, not a number in um" % (DEVICE, words[0], value))
        new = model.length(float(value), temp_c, rs_ohm)
        words[lengths[0]] = "l=%.6g" % new
        out.append(" ".join(words))
        changed.append((float(value), new))
    if not changed:
        raise CoefficientError("the netlist holds no %s instance" % DEVICE)
    return "\n".join(out) + "\n", changed


def mentions(text):
    """Lines outside comments that name res_xhigh_po in any form."""
    return [l for l in text.splitlines()
            if not l.lstrip().startswith("*") and "res_xhigh_po" in strip_comment(l).lower()]


def write_netlist(header_path, netlist_path, temp_c, out_path, environ=None):
    """Write the rewritten netlist at temp_c for the header's res corner; returns (path, devices).

    A netlist that names res_xhigh_po nowhere is written unchanged with no
    devices, because the coefficient has nothing to act on. One that names it
    in a form that rewrite does not take fails there.
    """
    model = read_body_model(kit_folder(environ) / "models_resistors.spice")
    rs_ohm = sheet_ohm(header_path)
    try:
        text = Path(netlist_path).read_text()
    except OSError as err:
        raise CoefficientError("cannot read the netlist %s: %s" % (netlist_path, err))
    if mentions(text):
        rewritten, changed = rewrite(text, temp_c, rs_ohm, model)
    else:
        rewritten, changed = text, []
    Path(out_path).write_text("* %s bodies rescaled for %g C by bench/xhigh_tc.py from %s\n"
                              % (DEVICE, temp_c, netlist_path) + rewritten)
    print("xhigh_tc: %d %s at %g C, rs %g Ohm, tc1 %.4g, body x %.4f" % (
        len(changed), DEVICE, temp_c, rs_ohm, model.tc1(rs_ohm), model.scale(temp_c, rs_ohm)))
    return str(out_path), len(changed)


def enabled(environ=None):
    """DRIFT_XHIGH_TC=1 turns the coefficient on; unset, empty or 0 leaves it off."""
    env = os.environ if environ is None else environ
    value = env.get(VARIABLE, "").strip()
    if value in ("", "0"):
        return False
    if value == "1":
        return True
    raise CoefficientError("%s = %r is neither 0 nor 1" % (VARIABLE, value))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 5:
        print("usage: xhigh_tc.py HEADER NETLIST TEMP_C OUT", file=sys.stderr)
        return 2
    try:
        write_netlist(argv[1], argv[2], float(argv[3]), argv[4])
    except (CoefficientError, ValueError) as err:
        print("xhigh_tc: %s" % err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
