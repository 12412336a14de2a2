#!/usr/bin/env python3
# ==============================================================================
# free_running.py -- free-running ring frequency against code
# ==============================================================================

from decks import clock_netlist, travelling_wave
from link import (COARSE_EVENTS, CODE_MAX, EXACT_EVENTS, EXACT_OPTIONS, FAST_OPTIONS, FLL_COUNT,
                  FREE_FIRST_SETTLE, NEAR_PCT, RING_PHASES, RING_RAIL, SimError, STROBE_MHZ, TAPS,
                  code_values)
from simulate import Session
from waveforms import aitken, crossings, difference, interpolate, value_at

# ------------------------------------------------------------------------------
# Free-running frequency against code
# ------------------------------------------------------------------------------
RING_DIFF = (RING_PHASES[0], RING_PHASES[TAPS])
FREE_SAVES = list(RING_DIFF) + [RING_RAIL]
FREE_SLOWEST_MHZ = 100.0                    # no edge in this long counts as stopped


class FreeRun:
    """Free-running frequency at a sequence of codes in one stepped transient.

    The ring's rising and falling zero crossings of ph0 - ph4 each end a
    period, so a period is timed every half period. After each code step the
    last three such periods are carried to their limit, which spares most of
    the rail's settling.
    """

    def __init__(self, corner, name, first_code, rail_v, options, events):
        text = clock_netlist(corner, "free-running ring from code %d" % first_code, first_code,
                             strobe=False, state=travelling_wave(corner.vdd, rail_v), options=options)
        self.session = Session(corner, name, text, FREE_SAVES, "free-running")
        self.corner = corner
        self.code = first_code
        self.events = events
        self.fresh = True
        self.period_ps = None

    def measure(self, code, guess_mhz=None):
        """Frequency (MHz) and rail (V) at code, from the present state."""
        if code != self.code:
            self.session.alter(code_values(code, self.corner.vdd))
            self.code = code
        need = self.events + (2 * FREE_FIRST_SETTLE if self.fresh else 0)
        self.fresh = False
        start_ps = self.session.time_ps
        if guess_mhz:
            guess_ps = 1e6 / (0.95 * guess_mhz)
        elif self.period_ps:
            guess_ps = self.period_ps
        else:
            guess_ps = 1e6 / 400.0
        stop_ps = start_ps + (0.5 * need + 0.05) * guess_ps
        while True:
            self.session.run_to(stop_ps)
            wave = self.session.wave()
            ring = difference(wave, *RING_DIFF)
            edges = sorted(crossings(wave["time"], ring, 0.0, True, start_ps * 1e-12) +
                           crossings(wave["time"], ring, 0.0, False, start_ps * 1e-12))
            if len(edges) >= need:
                break
            if len(edges) >= 2:
                period_ps = 2.0 * (edges[-1] - edges[0]) / (len(edges) - 1) * 1e12
            elif stop_ps - start_ps > 3e6 / FREE_SLOWEST_MHZ:
                raise SimError("ring stopped at code %d" % code)
            else:
                period_ps = 0.5e6 / FREE_SLOWEST_MHZ
            stop_ps += (0.5 * (need - len(edges)) + 0.15) * period_ps
        edges = edges[:need]
        frequencies = [1e-6 / (edges[i] - edges[i - 2]) for i in range(need - 3, need)]
        self.period_ps = 1e6 / frequencies[-1]
        rail_v = value_at(wave["time"], wave[RING_RAIL], edges[-1])
        return aitken(frequencies), rail_v

    def close(self):
        self.session.close()


def fll_count(f_mhz):
    return FLL_COUNT * STROBE_MHZ / f_mhz


def calibration_path(f_of_code):
    """Codes that the FLL visits on a ring of f_of_code(code) MHz, and the one it keeps.

    Seven-step successive approximation from bit 6 (a count above 1024 keeps
    the bit), then code or code + 1, whichever count lies nearer 1024.
    """
    trials = []
    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        trials.append(trial)
        if fll_count(f_of_code(trial)) > FLL_COUNT:
            code = trial
    above = min(code + 1, CODE_MAX)
    trials += [code, above]
    if abs(fll_count(f_of_code(above)) - FLL_COUNT) < abs(fll_count(f_of_code(code)) - FLL_COUNT):
        code = above
    return trials, code


def fcode(corner):
    """f(code): every eighth code, then the calibration path at the default tolerance.

    Returns the measured points {code: MHz} (default tolerance where both were
    run), the calibration code and the rail voltage at every measured code.
    """
    # Upward steps, because the rail charges from the DAC and settles faster
    # than it discharges through the ring.
    coarse_codes = list(range(0, CODE_MAX, 8)) + [CODE_MAX]
    points, rails, exact, order = {}, {}, set(), []
    run = FreeRun(corner, "fcode_coarse", coarse_codes[0], None, FAST_OPTIONS, COARSE_EVENTS)
    try:
        for code in coarse_codes:
            guess = None
            if len(order) >= 2:
                (c1, f1), (c2, f2) = [(c, points[c]) for c in order[-2:]]
                guess = f2 + (f2 - f1) * (code - c2) / (c2 - c1)
            order.append(code)
            points[code], rails[code] = run.measure(code, guess)
            print("fcode: code %3d  %.2f MHz (reltol 2e-3)" % (code, points[code]))
    finally:
        run.close()

    table = lambda: sorted(points.items())
    run = None
    try:
        for _ in range(4):
            trials, code = calibration_path(lambda c: interpolate(table(), c))
            wanted = {c for c in trials
                      if abs(interpolate(table(), c) / STROBE_MHZ - 1.0) * 100.0 < NEAR_PCT}
            wanted |= {c for c in (code - 1, code, code + 1) if 0 <= c <= CODE_MAX}
            wanted -= exact
            if not wanted:
                return points, code, rails
            for c in sorted(wanted):
                guess = interpolate(table(), c)
                if run is None:
                    run = FreeRun(corner, "fcode_exact", c, interpolate(sorted(rails.items()), c),
                                  EXACT_OPTIONS, EXACT_EVENTS)
                points[c], rails[c] = run.measure(c, guess)
                exact.add(c)
                print("fcode: code %3d  %.2f MHz" % (c, points[c]))
    finally:
        if run is not None:
            run.close()
    raise SimError("the calibration path did not settle on measured codes")
