#!/usr/bin/env python3
# ==============================================================================
# vreg_loop.py -- loop gain and phase margin of the I-DAC regulator
# ==============================================================================
"""vreg_loop bench of titratedstrobe, a command bench of the sign-off tool.

The loop is broken at the error amplifier's output, between the drains of
xai2 and xal2 and the node vp that the pass device's gate, xcg and the
start-up pull-down share. A 0 V source there carries a voltage injection in
one AC run and a current injection into vp in another, so the DC point is
that of the closed loop. Middlebrook's two injections give the loop gain
with every load in place, and the bench prints the phase margin and the
crossover of the I-DAC at code 64 into the ring rail of startup_idac.
"""

import cmath
import math
import re
import sys
from pathlib import Path

import simulate
from link import SimError

AMPLIFIER_OUTPUTS = ("xai2", "xal2")
BROKEN_NODE = "vp"
AMPLIFIER_NODE = "vpa"
RING_RAIL_OHM = 2.1e3
SWEEP = "dec 40 1k 2g"


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def middlebrook(voltage_gain, current_gain):
    """Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) from the two injections."""
    denominator = voltage_gain + current_gain + 2.0
    if denominator == 0:
        raise ValueError("the two injections give no loop gain")
    return (voltage_gain * current_gain - 1.0) / denominator


def unwrapped_phase_deg(gains):
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase -= 360.0 * round((phase - last) / 360.0)
        phases.append(phase)
        last = phase
    return phases


def phase_margin(freqs_hz, gains):
    """Phase margin in degrees and crossover in Hz of a loop gain T(f).

    T must be a negative-feedback loop gain, real and above 1 at the first
    frequency, and its magnitude must fall through 1 inside the sweep. The
    first crossing is taken, interpolated in log frequency.
    """
    if len(freqs_hz) != len(gains) or len(gains) < 2:
        raise ValueError("a loop gain needs at least two points, one a frequency")
    for f, g in zip(freqs_hz, gains):
        if not (math.isfinite(f) and f > 0 and cmath.isfinite(g)):
            raise ValueError("point %r, %r is no loop gain" % (f, g))
    if any(b <= a for a, b in zip(freqs_hz, freqs_hz[1:])):
        raise ValueError("frequencies must rise")
    first = gains[0]
    if abs(first) <= 1.0:
        raise ValueError("the loop gain is %.3g at %.3g Hz, no loop to cross over" % (abs(first), freqs_hz[0]))
    if first.real <= 0 or abs(first.imag) > abs(first.real):
        raise ValueError("the loop gain starts at %.3g degrees, not negative feedback"
                         % math.degrees(cmath.phase(first)))
    phases = unwrapped_phase_deg(gains)
    for k in range(1, len(gains)):
        high, low = abs(gains[k - 1]), abs(gains[k])
        if high >= 1.0 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            log_f = math.log(freqs_hz[k - 1]) + share * (math.log(freqs_hz[k]) - math.log(freqs_hz[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return 180.0 + phase, math.exp(log_f)
    raise ValueError("the loop gain stays above 1 up to %.3g Hz" % freqs_hz[-1])


# ------------------------------------------------------------------------------
# Broken-loop netlist
# ------------------------------------------------------------------------------
def subcircuit(netlist_text, name):
    pattern = re.compile(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*$" % re.escape(name), re.M | re.S | re.I)
    found = pattern.findall(netlist_text)
    if len(found) != 1:
        raise SimError("the netlist holds %d definitions of %s" % (len(found), name))
    return found[0]


def broken_idac(idac_text):
    """The I-DAC as idac_loop, its amplifier output split from vp by vinj, with iinj into vp."""
    lines = idac_text.splitlines()
    moved = set()
    for k, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in AMPLIFIER_OUTPUTS:
            if len(fields) < 2 or fields[1].lower() != BROKEN_NODE:
                raise SimError("%s does not drive %s" % (fields[0], BROKEN_NODE))
            fields[1] = AMPLIFIER_NODE
            lines[k] = " ".join(fields)
            moved.add(fields[0].lower())
    if moved != set(AMPLIFIER_OUTPUTS):
        raise SimError("the I-DAC has no %s" % ", ".join(sorted(set(AMPLIFIER_OUTPUTS) - moved)))
    header = lines[0].split()
    if len(header) < 2 or header[0].lower() != ".subckt":
        raise SimError("the I-DAC definition does not start with .subckt")
    header[1] = "idac_loop"
    lines[0] = " ".join(header) + " vi_ac=0 ii_ac=0"
    lines[-1] = ".ends idac_loop"
    lines[-1:-1] = ["vinj %s %s dc 0 ac {vi_ac}" % (AMPLIFIER_NODE, BROKEN_NODE),
                    "iinj vss %s dc 0 ac {ii_ac}" % BROKEN_NODE]
    return "\n".join(lines) + "\n"


def loop_deck(corner, idac_text, vi_ac, ii_ac, data_name):
    return "\n".join([
        "I-DAC regulator loop, %s injection" % ("voltage" if vi_ac else "current"),
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        broken_idac(idac_text),
        "vdd vdd 0 %g" % corner.vdd,
        "vss vss 0 0",
        "rb6 vdd b6 500",
        "xdac vss vss vss vss vss vss b6 vring vdd vss idac_loop vi_ac=%g ii_ac=%g" % (vi_ac, ii_ac),
        "rrl vring 0 %g" % RING_RAIL_OHM,
        ".control",
        "ac %s" % SWEEP,
        "let forward_re = real(v(xdac.%s))" % BROKEN_NODE,
        "let forward_im = imag(v(xdac.%s))" % BROKEN_NODE,
        "let return_re = real(v(xdac.%s))" % AMPLIFIER_NODE,
        "let return_im = imag(v(xdac.%s))" % AMPLIFIER_NODE,
        "let through_re = real(i(v.xdac.vinj))",
        "let through_im = imag(i(v.xdac.vinj))",
        "wrdata %s forward_re forward_im return_re return_im through_re through_im" % data_name,
        ".endc",
        ".end",
        ""])


def read_columns(path, count):
    """Rows of wrdata's single-scale output: frequency and count values."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != count + 1:
            raise SimError("%s: %d columns where %d were written" % (path, len(fields), count + 1))
        rows.append([float(x) for x in fields])
    if len(rows) < 2:
        raise SimError("%s holds no sweep" % path)
    return rows


def loop_gain(voltage_rows, current_rows):
    """Frequencies and T from the rows of the voltage and the current injection."""
    freqs, gains = [], []
    if len(voltage_rows) != len(current_rows):
        raise SimError("the two injections swept %d and %d points" % (len(voltage_rows), len(current_rows)))
    for v_row, i_row in zip(voltage_rows, current_rows):
        if v_row[0] != i_row[0]:
            raise SimError("the two injections' sweeps differ at %g Hz" % v_row[0])
        forward, returned = complex(v_row[1], v_row[2]), complex(v_row[3], v_row[4])
        if forward == 0:
            raise SimError("no signal reached vp at %g Hz" % v_row[0])
        voltage_gain = -returned / forward
        from_amplifier = complex(i_row[5], i_row[6])
        into_load = from_amplifier + 1.0
        if into_load == 0:
            raise SimError("no current reached the load at %g Hz" % v_row[0])
        current_gain = -from_amplifier / into_load
        freqs.append(v_row[0])
        gains.append(middlebrook(voltage_gain, current_gain))
    return freqs, gains


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    try:
        corner = simulate.Corner()
        idac_text = subcircuit(Path(corner.netlist).read_text(), "idac")
        rows = {}
        for kind, vi_ac, ii_ac in (("voltage", 1, 0), ("current", 0, 1)):
            data = "%s.txt" % kind
            folder, _ = simulate.run_spice(corner, "loop_" + kind, loop_deck(corner, idac_text, vi_ac, ii_ac, data))
            rows[kind] = read_columns(folder / data, 6)
        freqs, gains = loop_gain(rows["voltage"], rows["current"])
        margin_deg, crossover_hz = phase_margin(freqs, gains)
    except (SimError, ValueError, OSError) as err:
        print("vreg_loop: %s" % err, file=sys.stderr)
        return 1

    print("vreg_loop: loop gain %.1f dB at %.3g Hz" % (20 * math.log10(abs(gains[0])), freqs[0]))
    print("regulator_phase_margin_deg = %.2f" % margin_deg)
    print("regulator_crossover_mhz = %.3f" % (crossover_hz / 1e6))
    print("regulator_dc_gain_db = %.2f" % (20 * math.log10(abs(gains[0]))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
