#!/usr/bin/env python3
# ==============================================================================
# ring_drift.py -- free-running ring drift at a fixed code
# ==============================================================================
"""ring_drift bench of titratedstrobe, a command bench of the sign-off tool.

The code is the one nearest the strobe frequency at 27 C on the simulated
ring, searched from the corner's last calibrated code. The ring then runs
free at that code at 27, 0 and 105 C, at the corner's process and supply,
once as simulated and once with the res_xhigh_po body coefficient applied by
hand (xhigh_tc.py).
"""

import math
import os
import re
import sys

import free_running
import link
import simulate
import xhigh_tc

TEMPS_C = (27.0, 0.0, 105.0)
REFERENCE_C = 27.0
START_CODES = {"tt": 36, "ss": 61, "ff": 18}    # calibrated codes of the CI run of 3489bbb
SEARCH_STEP = 4
SEARCH_MEASURES = 6
MEASURES = 3                                # the first two settle the rail and the wave


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def drift_pct(reference_mhz, f_mhz):
    """(f - f_ref) / f_ref in percent."""
    for value in (reference_mhz, f_mhz):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0):
            raise ValueError("%r is no frequency in MHz" % (value,))
    return (f_mhz - reference_mhz) / reference_mhz * 100.0


def largest_drift_pct(reference_mhz, others_mhz):
    """The signed drift of largest magnitude among others against the reference."""
    if not others_mhz:
        raise ValueError("no frequencies to compare")
    drifts = [drift_pct(reference_mhz, f) for f in others_mhz]
    return max(drifts, key=abs)


def nearest_code(measured, target_mhz):
    """The measured code whose frequency lies nearest the target, the lower on a tie."""
    if not measured:
        raise ValueError("no measured codes")
    return min(sorted(measured), key=lambda c: abs(measured[c] - target_mhz))


def next_code(measured, target_mhz):
    """The next code to measure: the secant through the two nearest, else None when done."""
    best = nearest_code(measured, target_mhz)
    side = 1 if measured[best] < target_mhz else -1
    if best + side in measured or not 0 <= best + side <= link.CODE_MAX:
        return None
    pair = sorted(measured, key=lambda c: abs(measured[c] - target_mhz))[:2]
    if len(pair) < 2:
        return min(max(best + side * SEARCH_STEP, 0), link.CODE_MAX)
    (c1, f1), (c2, f2) = [(c, measured[c]) for c in pair]
    if f1 == f2:
        return best + side
    guess = int(round(c1 + (target_mhz - f1) * (c2 - c1) / (f2 - f1)))
    guess = min(max(guess, 0), link.CODE_MAX)
    if guess in measured:
        guess = best + side
    return guess


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)


def corner_at(base, temp_c, coefficient, environ):
    """A Corner at temp_c in its own folder, with the coefficient on or off."""
    folder = base.folder / ("t%g_%s" % (temp_c, "tc" if coefficient else "sim"))
    folder.mkdir(parents=True, exist_ok=True)
    header = open(base.header).read()
    if len(TEMP_LINE.findall(header)) != 1:
        raise link.SimError("the header %s holds no single .temp line" % base.header)
    path = folder / "header.spice"
    path.write_text(TEMP_LINE.sub(".temp %g" % temp_c, header))
    env = dict(environ)
    env.update({"SIGNOFF_HEADER": str(path), "SIGNOFF_TEMP": "%g" % temp_c, "SIGNOFF_DIR": str(folder),
                xhigh_tc.VARIABLE: "1" if coefficient else "0"})
    return simulate.Corner(env)


def search_code(corner, start_code):
    """Code nearest the strobe frequency on a loose tolerance, and the rail there."""
    measured, rails = {}, {}
    run = free_running.FreeRun(corner, "search", start_code, None, link.FAST_OPTIONS, link.COARSE_EVENTS)
    try:
        code = start_code
        while code is not None and len(measured) < SEARCH_MEASURES:
            measured[code], rails[code] = run.measure(code)
            print("ring_drift: search code %3d  %.2f MHz" % (code, measured[code]))
            code = next_code(measured, link.STROBE_MHZ)
    finally:
        run.close()
    code = nearest_code(measured, link.STROBE_MHZ)
    return code, rails[code]


def free_mhz(corner, code, rail_v):
    """Frequency at code, default tolerance, from a run that starts at rail_v."""
    run = free_running.FreeRun(corner, "free", code, rail_v, link.EXACT_OPTIONS, link.EXACT_EVENTS)
    try:
        values = [run.measure(code)[0] for _ in range(MEASURES)]
    finally:
        run.close()
    print("ring_drift: code %d at %g C: %s MHz" % (code, corner.temp, " ".join("%.3f" % v for v in values)))
    return values[-1]


def show(name, value, count=False):
    print(("%s = %d" if count else "%s = %.4f") % (name, value))


def main():
    if xhigh_tc.enabled():
        raise link.SimError("%s is set, but this bench runs both cases itself" % xhigh_tc.VARIABLE)
    base = simulate.Corner()
    started = simulate.children_cpu_s()

    # fixed code, nearest the strobe at 27 C as simulated
    search = corner_at(base, REFERENCE_C, False, os.environ)
    code, rail_v = search_code(search, START_CODES.get(base.name, 48))
    show("code", code, True)

    # the ring at each temperature, as simulated and with the coefficient
    f, devices = {}, set()
    for coefficient in (False, True):
        for temp_c in TEMPS_C:
            corner = corner_at(base, temp_c, coefficient, os.environ)
            if coefficient:
                devices.add(corner.xhigh_tc_devices)
            f[coefficient, temp_c] = free_mhz(corner, code, rail_v)
    if len(devices) != 1:
        raise link.SimError("the coefficient reached %s res_xhigh_po at the three temperatures" % sorted(devices))
    show("xhigh_tc_devices", devices.pop(), True)
    for coefficient, prefix in ((False, ""), (True, "tc_")):
        reference = f[coefficient, REFERENCE_C]
        others = [f[coefficient, t] for t in TEMPS_C if t != REFERENCE_C]
        for temp_c in TEMPS_C:
            show("f_%s%dc_mhz" % (prefix, temp_c), f[coefficient, temp_c])
        for temp_c in TEMPS_C:
            if temp_c != REFERENCE_C:
                show("drift_%s%dc_pct" % (prefix, temp_c), drift_pct(reference, f[coefficient, temp_c]))
        show("drift_%spct" % prefix, largest_drift_pct(reference, others))
    show("ring_drift_cpu_s", simulate.children_cpu_s() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (link.SimError, ValueError, xhigh_tc.CoefficientError) as err:
        print("ring_drift: %s" % err, file=sys.stderr)
        sys.exit(1)
