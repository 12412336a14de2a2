#!/usr/bin/env python3
# ==============================================================================
# ilo.py -- lock range and phase against detune of the locked ring
# ==============================================================================
"""ilo bench of titratedstrobe, a command bench of the sign-off tool.

Calibrates the transistor ring, finds its lock edges and measures the locked
phase of the sampling edge across the lock range, then prints the lock range
against 600 MHz and the phase figures over the codes that training applies.
"""

import sys

import characterise as ch

TRAIN_REACH = ch.TRAIN_REACH
PHASE_GAP_UI = 0.04                         # a wider gap between phases breaks the range


def trainable_codes(low, high, reach=TRAIN_REACH):
    """Codes d with |d - d_c| <= reach D_L for lock edges low and high."""
    if high <= low:
        raise ValueError("lock edges %d and %d do not make a range" % (low, high))
    centre, half = (low + high) / 2.0, (high - low) / 2.0
    return [d for d in range(low, high + 1) if abs(d - centre) <= reach * half + 1e-9]


def longest_run(values, gap):
    """Span of the longest run of sorted values with no gap wider than gap."""
    ordered = sorted(values)
    if not ordered:
        raise ValueError("no values")
    best, first = 0.0, ordered[0]
    for a, b in zip(ordered, ordered[1:]):
        if b - a > gap:
            first = b
        best = max(best, b - first)
    return best


# S at its reset value in the LOCK register (rtl/regs.sv), Q1.8
SPAN_RESET_UI = -93.0 / 256.0


def line_error(codes, phases, centre, half, span):
    """Worst distance of phases from c + span (d - d_c) / D_L, with the offset c that makes it least."""
    residuals = [p - span * (d - centre) / half for d, p in zip(codes, phases)]
    return (max(residuals) - min(residuals)) / 2.0


def ilo_figures(f_mhz, phase_ui, taps_ui, low, high, span_ui=SPAN_RESET_UI):
    """Lock range and phase figures from f(code), phase(code), tap offsets and the lock edges.

    phase_span_ui is this corner's S for the training estimate
    p = 0.25 t + S (d - d_c) / D_L, the least-squares slope over the
    trainable codes times D_L (negative where the sampling edge moves earlier
    as the code rises). linear_error_ui is the worst distance of the measured
    phase from the estimate with the S that the logic applies (span_ui), and
    linear_error_own_ui the same with this corner's own S.
    """
    if len(taps_ui) != ch.TAPS - 1:
        raise ValueError("%d tap offsets, %d expected" % (len(taps_ui), ch.TAPS - 1))
    codes = trainable_codes(low, high)
    if len(codes) < 2:
        raise ValueError("fewer than two trainable codes between %d and %d" % (low, high))
    phases = [phase_ui(d) for d in codes]
    centre, half = (low + high) / 2.0, (high - low) / 2.0
    mean_code = sum(codes) / len(codes)
    mean_phase = sum(phases) / len(phases)
    slope = (sum((d - mean_code) * (p - mean_phase) for d, p in zip(codes, phases)) /
             sum((d - mean_code) ** 2 for d in codes))
    span = slope * half
    every_tap = [p + offset for p in phases for offset in [0.0] + list(taps_ui)]
    return {
        "lock_below_pct": (ch.STROBE_MHZ - f_mhz(low)) / ch.STROBE_MHZ * 100.0,
        "lock_above_pct": (f_mhz(high) - ch.STROBE_MHZ) / ch.STROBE_MHZ * 100.0,
        "phase_step_ui": max(abs(b - a) for a, b in zip(phases, phases[1:])),
        "phase_range_ui": longest_run(every_tap, PHASE_GAP_UI),
        "phase_span_ui": span,
        "linear_error_ui": line_error(codes, phases, centre, half, span_ui),
        "linear_error_own_ui": line_error(codes, phases, centre, half, span),
    }


def main():
    corner = ch.Corner()
    started = ch.children_cpu_s()
    found = ch.characterise(corner, data=False)
    figures = ilo_figures(found.f_mhz, found.phase_ui, found.taps_ui, found.lock_low, found.lock_high)
    print("cal_code = %d" % found.cal_code)
    print("lock_low_code = %d" % found.lock_low)
    print("lock_high_code = %d" % found.lock_high)
    for name in ("lock_below_pct", "lock_above_pct", "phase_range_ui", "phase_step_ui",
                 "phase_span_ui", "linear_error_ui", "linear_error_own_ui"):
        print("%s = %.4f" % (name, figures[name]))
    print("ilo_cpu_s = %.0f" % (ch.children_cpu_s() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ch.SimError, ValueError) as err:
        print("ilo: %s" % err, file=sys.stderr)
        sys.exit(1)
