#!/usr/bin/env python3
# ==============================================================================
# ilo.py -- lock range and phase against detune of the locked ring
# ==============================================================================
"""ilo bench of titratedstrobe, a command bench of the sign-off tool.

Calibrates the transistor ring, finds its lock edges and measures the locked
phase of the sampling edge across the lock range, then prints the lock range
against 600 MHz and the phase figures over the codes that training applies.
"""

import math
import sys
from pathlib import Path

import block_runs
import characterise
import link
import lock
import phase_table
import simulate
import table_io
import waveforms

TRAIN_REACH = link.TRAIN_REACH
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
SPAN_RESET_UI = -90.0 / 256.0


def line_error(codes, phases, centre, half, span):
    """Worst distance of phases from c + span (d - d_c) / D_L, with the offset c that makes it least."""
    residuals = [p - span * (d - centre) / half for d, p in zip(codes, phases)]
    return (max(residuals) - min(residuals)) / 2.0


# ------------------------------------------------------------------------------
# Phase step of one code
# ------------------------------------------------------------------------------
# The held rows stand up to 20 codes apart, so the step of each single code
# comes from the I-DAC's current at every code, scaled by the phase per unit
# current between the two held rows that bracket it. A step of either sign
# counts by its magnitude.
def write_rows_table(path, corner_name, rows, delay_ps, centre_code):
    """Every held locked row: code, sampling-edge phase (UI) and mean rail (V)."""
    by_code = {row.code: row for row in rows if row.settled}
    ordered = [by_code[code] for code in sorted(by_code)]
    phases = phase_table.unwrap_phases(ordered, delay_ps, centre_code)
    table_io.write_table(path, "held locked rows, sampler A's clk_local, tap 0, corner %s" % corner_name,
                   columns=["code", "phase_ui", "rail_v"],
                   rows=[[code, phase, row.rail_v] for (code, phase), row in zip(phases, ordered)])


def read_current_table(path):
    """Current (uA) at each code 0..127 from an I-DAC current table."""
    _, rows = table_io.read_table(path, columns=3, min_rows=link.CODE_MAX + 1, max_rows=link.CODE_MAX + 1)
    for expected, row in enumerate(rows):
        if row[0] != expected:
            raise link.SimError("%s: code %g where %d is expected" % (path, row[0], expected))
    return [row[2] for row in rows]


def read_rows_table(path):
    """(code, phase_ui) of every held locked row, codes rising."""
    _, rows = table_io.read_table(path, columns=3, min_rows=2)
    for row in rows:
        if row[0] != int(row[0]) or not 0 <= row[0] <= link.CODE_MAX:
            raise link.SimError("%s: %g is not a DAC code" % (path, row[0]))
    return [(int(row[0]), row[1]) for row in rows]


def phase_per_ua(current_ua, phases, code):
    """Phase per unit current (UI/uA) between the nearest rows at or below code and above it."""
    below = [(c, p) for c, p in phases if c <= code]
    above = [(c, p) for c, p in phases if c >= code + 1]
    if not below or not above:
        raise ValueError("no locked rows on both sides of codes %d to %d" % (code, code + 1))
    (c0, p0), (c1, p1) = below[-1], above[0]
    span_ua = current_ua[c1] - current_ua[c0]
    if span_ua == 0.0:
        raise ValueError("equal currents at rows %d and %d" % (c0, c1))
    return (p1 - p0) / span_ua


def one_code_steps(current_ua, phases, low, high):
    """Phase step (UI) from each trainable code d to d + 1, as (d, step_ui)."""
    codes = trainable_codes(low, high)
    return [(code, phase_per_ua(current_ua, phases, code) * (current_ua[code + 1] - current_ua[code]))
            for code in codes[:-1]]


def largest_step(steps):
    """Magnitude and lower code of the largest one-code step, and the number of steps."""
    if not steps:
        raise ValueError("no one-code steps")
    code, step = max(steps, key=lambda item: abs(item[1]))
    return abs(step), code, len(steps)


def phase_steps(current_path, rows_path, low, high):
    """phase_step_ui, phase_step_code and phase_step_pairs from the current and row tables."""
    steps = one_code_steps(read_current_table(current_path), read_rows_table(rows_path), low, high)
    step, code, count = largest_step(steps)
    return {"phase_step_ui": step, "phase_step_code": code, "phase_step_pairs": count}, steps


def sweep_currents(path):
    """Currents (uA) at codes 0..127 from an idac_dnl.txt of the DNL deck."""
    wave = waveforms.read_wave(path)
    if [round(v) for v in wave.get("v-sweep", [])] != list(range(link.CODE_MAX + 1)):
        raise link.SimError("%s: not a sweep of codes 0..%d" % (path, link.CODE_MAX))
    if "current_ua" not in wave:
        raise link.SimError("%s: no current_ua column" % path)
    return wave["current_ua"]


def mismatch_steps(tables, nominal_path, sample_paths):
    """Largest one-code phase step of each mismatch sample of the I-DAC.

    The DNL deck runs at one rail voltage, so the phase per unit current is
    taken between the ilo bench's rows (tables of the same corner) on the
    deck's own nominal currents (nominal_path), and each sample's current
    steps are scaled by it. Returns (path, step_ui, code) for each sample.
    """
    keys, _ = table_io.read_table(tables / "ring_lock.txt", keys=("lock_low_code", "lock_high_code"))
    low, high = int(keys["lock_low_code"]), int(keys["lock_high_code"])
    nominal = sweep_currents(nominal_path)
    phases = read_rows_table(tables / "ring_rows.txt")
    codes = trainable_codes(low, high)[:-1]
    scale = {code: phase_per_ua(nominal, phases, code) for code in codes}
    found = []
    for path in sample_paths:
        current = sweep_currents(path)
        step, code, _ = largest_step([(d, scale[d] * (current[d + 1] - current[d])) for d in codes])
        found.append((path, step, code))
    return found


# ------------------------------------------------------------------------------
# Slip detector margin
# ------------------------------------------------------------------------------
# The detector samples strobe/2 with ring/2. Its sample changes near where
# restored ph0 crosses the received strobe's rising edge, at one of two
# points that the dividers' parity picks, as ring_half then meets a rising
# or a falling edge of strobe_half. The slip sweep finds both, and the held
# rows at the trainable limits give ph0's phase (phase_table.anchor_rows).
def slip_margin_deg(limits_deg, changes):
    """Least distance (degrees) from the phases at the trainable limits to either change point.

    Each change spans (low, high) degrees, so its half width is taken off the
    distance to its centre; a phase inside a change reads negative.
    """
    values = list(limits_deg) + [end for change in changes for end in change]
    if (not limits_deg or not changes or any(len(change) != 2 for change in changes) or
            not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)):
        raise ValueError("slip margin from %r to %r" % (limits_deg, changes))
    margins = []
    for low, high in changes:
        if high < low:
            raise ValueError("change from %g to %g degrees runs backwards" % (low, high))
        centre, half = (low + high) / 2.0, (high - low) / 2.0
        margins += [waveforms.circular_distance(phase, centre, 360.0) - half for phase in limits_deg]
    return min(margins)


def slip_figures(rows, low, high, changes):
    """slip_margin_deg and the phases it comes from, from the held limit rows and the change points."""
    first, last = lock.trainable_limits(low, high)
    phases = {row.code: row.detector_deg for row in rows if row.detector_deg is not None}
    for code in (first, last):
        if code not in phases:
            raise link.SimError("no restored ph0 phase at trainable limit %d" % code)
    figures = {
        "slip_margin_deg": slip_margin_deg([phases[first], phases[last]], changes),
        "slip_first_limit_deg": phases[first],
        "slip_last_limit_deg": phases[last],
    }
    for number, (change_low, change_high) in enumerate(changes, 1):
        figures["slip_change%d_low_deg" % number] = change_low
        figures["slip_change%d_high_deg" % number] = change_high
    return figures


# ------------------------------------------------------------------------------
# Lock range and phase figures
# ------------------------------------------------------------------------------
def ilo_figures(f_mhz, phase_ui, taps_ui, low, high, span_ui=SPAN_RESET_UI):
    """Lock range and phase figures from f(code), phase(code), tap offsets and the lock edges.

    phase_span_ui is this corner's S for the training estimate
    p = 0.25 t + S (d - d_c) / D_L, the least-squares slope over the
    trainable codes times D_L (negative where the sampling edge moves earlier
    as the code rises). linear_error_ui is the worst distance of the measured
    phase from the estimate with the S that the logic applies (span_ui), and
    linear_error_own_ui the same with this corner's own S.
    """
    if len(taps_ui) != link.TAPS - 1:
        raise ValueError("%d tap offsets, %d expected" % (len(taps_ui), link.TAPS - 1))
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
        "lock_below_pct": (link.STROBE_MHZ - f_mhz(low)) / link.STROBE_MHZ * 100.0,
        "lock_above_pct": (f_mhz(high) - link.STROBE_MHZ) / link.STROBE_MHZ * 100.0,
        "phase_range_ui": longest_run(every_tap, PHASE_GAP_UI),
        "phase_span_ui": span,
        "linear_error_ui": line_error(codes, phases, centre, half, span_ui),
        "linear_error_own_ui": line_error(codes, phases, centre, half, span),
    }


def main():
    corner = simulate.Corner()
    started = simulate.children_cpu_s()
    found = characterise.characterise(corner, data=False)
    figures = ilo_figures(found.f_mhz, found.phase_ui, found.taps_ui, found.lock_low, found.lock_high)

    watch = characterise.Stopwatch()
    tables = corner.tables()
    write_rows_table(tables / "ring_rows.txt", corner.name, found.held, found.delay_ps, found.cal_code)
    steps_found, steps = phase_steps(tables / "idac_current.txt", tables / "ring_rows.txt",
                                     found.lock_low, found.lock_high)
    figures.update(steps_found)
    table_io.write_table(tables / "phase_steps.txt", "phase step from each code to the next, corner %s" % corner.name,
                   columns=["code", "step_ui"], rows=[[code, step] for code, step in steps])
    watch.lap("phase steps")
    figures.update(slip_figures(found.held, found.lock_low, found.lock_high, block_runs.slip_detector(corner)))
    watch.lap("slip detector")

    print("cal_code = %d" % found.cal_code)
    print("lock_low_code = %d" % found.lock_low)
    print("lock_high_code = %d" % found.lock_high)
    for name in ("lock_below_pct", "lock_above_pct", "phase_range_ui", "phase_step_ui",
                 "phase_span_ui", "linear_error_ui", "linear_error_own_ui"):
        print("%s = %.4f" % (name, figures[name]))
    for name in ("slip_margin_deg", "slip_first_limit_deg", "slip_last_limit_deg", "slip_change1_low_deg",
                 "slip_change1_high_deg", "slip_change2_low_deg", "slip_change2_high_deg"):
        print("%s = %.2f" % (name, figures[name]))
    print("phase_step_code = %d" % figures["phase_step_code"])
    print("phase_step_pairs = %d" % figures["phase_step_pairs"])
    print("ilo_cpu_s = %.0f" % (simulate.children_cpu_s() - started))
    print("shared_cpu_s = %.0f" % characterise.shared_cpu_s)
    return 0


def mismatch_main(tables, nominal, samples):
    """Print the largest one-code step of each DNL sample and the worst of them."""
    found = mismatch_steps(Path(tables), Path(nominal), [Path(s) for s in samples])
    for path, step, code in found:
        print("%s  step %.4f UI at codes %d to %d" % (path, step, code, code + 1))
    path, step, code = max(found, key=lambda item: item[1])
    print("worst_step_ui = %.4f" % step)
    print("worst_step_code = %d" % code)
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 4 and sys.argv[1] == "--mismatch":
            sys.exit(mismatch_main(sys.argv[2], sys.argv[3], sys.argv[4:]))
        sys.exit(main())
    except (link.SimError, ValueError) as err:
        print("ilo: %s" % err, file=sys.stderr)
        sys.exit(1)
