#!/usr/bin/env python3
# ==============================================================================
# ring_phases.py -- phase spacing of the ring's eight outputs
# ==============================================================================
"""ring_phases bench of titratedstrobe, a command bench of the sign-off tool.

Runs the ring free, fed by its DAC and loaded by the tap mux and the four
phase_buf legs as in rx_clock, at three codes in one stepped transient. At each
code it times the rising mid-swing crossing of every phase against ph0 and
prints the worst distance from k/8 of a period, in UI at 1.2 Gb/s with the ring
at 600 MHz (one period is 2 UI). A second run locks the ring to the 600 MHz
strobe through its injection gate, at the code interpolated from the first
run's frequencies, and measures the spacing the same way. The ring is the
configuration's netlist, extracted from the layout; its neighbours are their
schematics.
"""

import math
import sys

import decks
import link
import simulate
import waveforms

CODES = (24, 64, 104)
SETTLE_PS = 4000.0                          # rail and wave settle after a code step
WINDOW_PS = 12000.0                         # four periods at the slowest code at ss
LOCK_SETTLE_PERIODS = 16                    # strobe periods from the start to the locked window
LOCK_WINDOW_PERIODS = 8
LOCK_TOLERANCE = 1e-3                       # locked ring's frequency off the strobe's, at most
STROBE_EDGE_PS = 50.0
UI_PER_PERIOD = 2.0
PHASES = ["ph%d" % k for k in range(8)]
NEIGHBOURS = ("idac", "tap_mux", "phase_buf", "inj_gate")


def spacing_errors(times, waves, start, stop):
    """Each phase's mean delay after ph0 less k/8, in periods, over [start, stop].

    Crossings are the rising ones at each phase's own mid-swing in the window.
    The result is wrapped into [-0.5, 0.5).
    """
    if stop <= start:
        raise link.SimError("empty window %g to %g s" % (start, stop))
    inside = [i for i, t in enumerate(times) if start <= t <= stop]
    if len(inside) < 10:
        raise link.SimError("too few points between %g and %g s" % (start, stop))
    edges = {}
    for name in PHASES:
        if name not in waves:
            raise link.SimError("no wave for %s" % name)
        values = [waves[name][i] for i in inside]
        level = 0.5 * (min(values) + max(values))
        edges[name] = waveforms.crossings(times, waves[name], level, True, start)
        edges[name] = [t for t in edges[name] if t <= stop]
    reference = edges["ph0"]
    if len(reference) < 3:
        raise link.SimError("ph0 has %d rising edges in the window" % len(reference))
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    errors = []
    for k, name in enumerate(PHASES):
        delays = []
        for r in reference[:-1]:
            later = [t for t in edges[name] if t >= r]
            if not later:
                continue
            delays.append((later[0] - r) / period)
        if len(delays) < 2:
            raise link.SimError("%s has %d edges after ph0 in the window" % (name, len(delays)))
        error = sum(delays) / len(delays) - k / 8.0
        errors.append((error + 0.5) % 1.0 - 0.5)
    return errors, 1e-6 / period


def worst(errors):
    if not errors:
        raise ValueError("no errors")
    return max(abs(e) for e in errors)


def worse(free_ui, locked_ui):
    """The larger of the free-running and the locked spacing."""
    for value in (free_ui, locked_ui):
        if not value >= 0.0 or math.isinf(value):
            raise ValueError("spacing %r is not a distance" % (value,))
    return max(free_ui, locked_ui)


def code_near(frequencies, target_mhz):
    """DAC code whose free-running frequency is nearest target_mhz.

    frequencies maps code to MHz. The frequency is taken as linear between
    neighbouring measured codes and along the end segments beyond them, and
    the code is rounded and held inside 0..127.
    """
    points = sorted(frequencies.items())
    if len(points) < 2:
        raise ValueError("%d measured codes, two are needed" % len(points))
    for (c0, f0), (c1, f1) in zip(points, points[1:]):
        if not (math.isfinite(f0) and math.isfinite(f1) and f1 > f0 > 0.0):
            raise link.SimError("frequency does not rise from code %d to %d (%r to %r MHz)" % (c0, c1, f0, f1))
    index = 0
    while index < len(points) - 2 and points[index + 1][1] < target_mhz:
        index += 1
    (c0, f0), (c1, f1) = points[index], points[index + 1]
    code = c0 + (target_mhz - f0) * (c1 - c0) / (f1 - f0)
    return int(round(min(max(code, 0), link.CODE_MAX)))


def check_locked(f_mhz, strobe_mhz, tolerance=LOCK_TOLERANCE):
    if not abs(f_mhz / strobe_mhz - 1.0) <= tolerance:
        raise link.SimError("ring at %.3f MHz is not locked to the %.3f MHz strobe" % (f_mhz, strobe_mhz))


def deck(corner, title, sources):
    """The ring, its DAC, injection gate and loads, fed by sources (bits b0..b6, sp, sn, en)."""
    vdd = corner.vdd
    text = title + "\n"
    text += ".include %s\n.include %s\n" % (corner.header, corner.netlist)
    text += "".join(".include %s\n" % (simulate.ROOT / "spice" / ("%s.spice" % n)) for n in NEIGHBOURS)
    text += "vdd vdd 0 %g\nvss vss 0 0\n" % vdd
    text += sources + link.static_bit("s0", "s0", 0, vdd) + link.static_bit("s1", "s1", 0, vdd)
    text += ("xinj sp sn en injp injn vdd vss inj_gate\n"
             "cw_ip injp vss 4f\ncw_in injn vss 4f\n"
             "xdac b0 b1 b2 b3 b4 b5 b6 vring vdd vss idac\ncw_vr vring vss 10f\n"
             "xring injp injn vring %s vdd vss ilo_ring\n" % " ".join(PHASES))
    text += ("xtap %s s0 s1 clkp clkn vdd vss tap_mux\n" % " ".join(PHASES) +
             "csp clkp vss %gf\ncsn clkn vss %gf\n" % (link.SPINE_INPUT_FF, link.SPINE_INPUT_FF))
    for leg in range(4):
        text += "xpb%d ph%d ph%d pb%d vdd vss phase_buf\ncpb%d pb%d vss 3f\n" % (
            leg, leg, leg + 4, leg, leg, leg)

    # the lane's travelling-wave start, on this deck's top-level ring nodes
    state = {name.replace("xclk.", ""): v for name, v in decks.travelling_wave(vdd).items()}
    text += decks.ring_state_ic(state)
    return text + link.EXACT_OPTIONS


def free_netlist(corner):
    """Injection off, the codes stepped one segment each."""
    vdd = corner.vdd
    segment = SETTLE_PS + WINDOW_PS
    sources = ""
    for bit in range(7):
        levels = [vdd * ((code >> bit) & 1) for code in CODES]
        points = ["0 %g" % levels[0]]
        for i in range(1, len(CODES)):
            points.append("%gp %g %gp %g" % (i * segment, levels[i - 1], i * segment + 50.0, levels[i]))
        sources += "vb%d b%d_s 0 pwl(%s)\nrb%d b%d_s b%d %g\n" % (
            bit, bit, " ".join(points), bit, bit, bit, link.CODE_OHM)
    sources += (link.static_bit("sp", "sp", 0, vdd) + link.static_bit("sn", "sn", 1, vdd) +
                link.static_bit("en", "en", 0, vdd))
    text = deck(corner, "ring phase spacing at codes %s" % ", ".join(str(c) for c in CODES), sources)
    probes = ["v(%s)" % name for name in PHASES]
    return text + decks.batch_tail(len(CODES) * segment, probes, "phases.txt")


def locked_netlist(corner, code):
    """Injection on at code, the strobe as rail-to-rail complements from time 0."""
    vdd = corner.vdd
    period = link.PERIOD_PS
    high = 0.5 * period - STROBE_EDGE_PS
    sources = link.code_sources(code, vdd) + link.static_bit("en", "en", 1, vdd)
    sources += "vsp sp 0 pulse(0 %g 0 %gp %gp %gp %gp)\n" % (vdd, STROBE_EDGE_PS, STROBE_EDGE_PS, high, period)
    sources += "vsn sn 0 pulse(%g 0 0 %gp %gp %gp %gp)\n" % (vdd, STROBE_EDGE_PS, STROBE_EDGE_PS, high, period)
    text = deck(corner, "ring phase spacing locked at code %d" % code, sources)
    probes = ["v(%s)" % name for name in PHASES]
    stop = (LOCK_SETTLE_PERIODS + LOCK_WINDOW_PERIODS) * period
    return text + decks.batch_tail(stop, probes, "phases.txt")


def phase_waves(folder):
    wave = waveforms.read_wave(folder / "phases.txt")
    return wave["time"], {name: wave["v(%s)" % name] for name in PHASES if "v(%s)" % name in wave}


def main():
    try:
        corner = simulate.Corner()

        # free-running, one segment a code
        folder, _ = simulate.run_spice(corner, "ring_phases", free_netlist(corner))
        times, waves = phase_waves(folder)
        segment = (SETTLE_PS + WINDOW_PS) * 1e-12
        free_ui = 0.0
        frequencies = {}
        for i, code in enumerate(CODES):
            start = i * segment + SETTLE_PS * 1e-12
            errors, f_mhz = spacing_errors(times, waves, start, start + WINDOW_PS * 1e-12)
            spacing_ui = UI_PER_PERIOD * worst(errors)
            free_ui = max(free_ui, spacing_ui)
            frequencies[code] = f_mhz
            print("f_code%d_mhz = %.2f" % (code, f_mhz))
            print("phase_spacing_code%d_ui = %.5f" % (code, spacing_ui))
        print("phase_spacing_free_ui = %.5f" % free_ui)

        # locked to the strobe near the code of 600 MHz
        code = code_near(frequencies, link.STROBE_MHZ)
        folder, _ = simulate.run_spice(corner, "ring_phases_locked", locked_netlist(corner, code))
        times, waves = phase_waves(folder)
        start = LOCK_SETTLE_PERIODS * link.PERIOD_PS * 1e-12
        stop = (LOCK_SETTLE_PERIODS + LOCK_WINDOW_PERIODS) * link.PERIOD_PS * 1e-12
        errors, f_mhz = spacing_errors(times, waves, start, stop)
        print("locked_code = %d" % code)
        print("f_locked_mhz = %.3f" % f_mhz)
        check_locked(f_mhz, link.STROBE_MHZ)
        locked_ui = UI_PER_PERIOD * worst(errors)
        print("phase_spacing_locked_ui = %.5f" % locked_ui)
        print("phase_spacing_ui = %.5f" % worse(free_ui, locked_ui))
    except (link.SimError, ValueError) as err:
        print("ring_phases: %s" % err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
