#!/usr/bin/env python3
# ==============================================================================
# phase_table.py -- held rows, I-DAC currents and the phase table
# ==============================================================================

from link import CODE_MAX, EXACT_OPTIONS, PERIOD_PS, SimError, UI_PS
from lock import LockRun, trainable_limits
from simulate import run_spice
from table_io import write_table
from waveforms import crossings, interpolate, phases_against, read_wave

# ------------------------------------------------------------------------------
# Held rows
# ------------------------------------------------------------------------------
HOLD_AGREE_PS = 1.5                         # two holds this close have settled
HOLD_MOST = 4


def held_row(run, code, first):
    """A row at code, held again until two successive rows agree within HOLD_AGREE_PS.

    A row decided after a few periods can still ring by tens of picoseconds,
    so it is not taken until a further hold at the same code reads the same.
    """
    rows = [first]
    while len(rows) < HOLD_MOST:
        row = run.hold(code)
        if row is None:
            raise SimError("the ring lost lock while held at code %d" % code)
        rows.append(row)
        if abs(rows[-1].ring_ps - rows[-2].ring_ps) < HOLD_AGREE_PS:
            row.held = row.settled = True
            return row
    raise SimError("the locked phase at code %d did not settle in %d holds: %s ps"
                   % (code, HOLD_MOST, " ".join("%.1f" % r.ring_ps for r in rows)))


def anchor_codes(low, high, cal_code):
    """Codes held for the phase table: each trainable limit, the code inside it, and the calibrated code."""
    first, last = trainable_limits(low, high)
    if last - first < 3:
        raise SimError("trainable codes %d to %d are too few for a phase table" % (first, last))
    pairs = [(first, first + 1), (last, last - 1)]
    if first + 1 < cal_code < last - 1:
        pairs.append((cal_code,))
    return pairs


# The slip detector samples strobe/2 with ring/2, so its sample changes near
# where restored ph0 (pclk) crosses the received strobe's rising edge (sp).
# Every held row times the one against the other in rx_clock itself.
DETECTOR_CLOCK = "v(xclk.pclk)"
DETECTOR_STROBE = "v(xclk.sp)"
DETECTOR_PERIODS = 4                        # strobe periods at the end of a held row


def detector_phase_deg(wave, vdd, periods=DETECTOR_PERIODS):
    """Restored ph0's rising edge behind the received strobe's, degrees in 0..360.

    The mean over the rising edges of the last periods, each taken after the
    latest strobe rising edge and unwrapped against the one before it.
    """
    for name in ("time", DETECTOR_CLOCK, DETECTOR_STROBE):
        if name not in wave:
            raise SimError("no %s in the held row's wave" % name)
    times = wave["time"]
    period = PERIOD_PS * 1e-12
    strobe = crossings(times, wave[DETECTOR_STROBE], vdd / 2.0, True)
    clock = crossings(times, wave[DETECTOR_CLOCK], vdd / 2.0, True, times[-1] - periods * period)
    delays = phases_against(clock, strobe, period)
    if len(delays) < periods - 1:
        raise SimError("%d restored ph0 edges after a strobe edge in the last %d periods"
                       % (len(delays), periods))
    return (sum(delays) / len(delays) / period * 360.0) % 360.0


def anchor_rows(corner, rows, groups):
    """Held rows at every code of groups, one run a group.

    Each run starts from the locked state of the walk's row nearest the
    group's first code and steps one code at a time through the group, so
    every held row after the first comes from a small step. Each held row
    also carries the slip detector's clock phase (detector_deg).
    """
    found = []
    for group in groups:
        start = min(reversed(rows), key=lambda r: abs(r.code - group[0]))
        run = LockRun(corner, "anchor_%d" % group[0], group[0], start.rail_v, state=start.ring_ic,
                      saves=(DETECTOR_CLOCK, DETECTOR_STROBE))
        try:
            for i, code in enumerate(group):
                row = run.trial(code, row=True) if i > 0 else None
                if row is None:
                    row = run.pull_in(code)
                if row is None:
                    raise SimError("the ring does not hold lock at code %d" % code)
                found.append(held_row(run, code, row))
                found[-1].detector_deg = detector_phase_deg(run.session.wave(), corner.vdd)
        finally:
            run.close()
    return found


def per_code_phases(held, current_a, delay_ps, centre_code, low, high):
    """(code, phase_ui) at every code from low to high, from held rows and the I-DAC's current.

    Between two held rows the phase is taken linear in the DAC's output
    current at the locked rail, so each code's own current step, carries
    included, reaches the table. Outside the outermost held rows the pair
    at that end carries on, which only the lock search's codes use.
    """
    by_code = {}
    for row in held:
        by_code[row.code] = row
    ordered = [by_code[c] for c in sorted(by_code)]
    if len(ordered) < 2:
        raise SimError("%d held rows, too few for a phase table" % len(ordered))
    phases = unwrap_phases(ordered, delay_ps, centre_code)
    steps = [b[1] - a[1] for a, b in zip(phases, phases[1:])]
    if any(step * steps[0] <= 0.0 for step in steps):
        raise SimError("held phases do not move one way with code: %s"
                       % " ".join("%d:%.4f" % cp for cp in phases))
    table = []
    for code in range(low, high + 1):
        i = max(0, min(len(phases) - 2, sum(1 for c, _ in phases if c <= code) - 1))
        (c0, p0), (c1, p1) = phases[i], phases[i + 1]
        span = current_a[c1] - current_a[c0]
        if span == 0.0:
            raise SimError("equal DAC currents at held codes %d and %d" % (c0, c1))
        table.append((code, p0 + (p1 - p0) * (current_a[code] - current_a[c0]) / span))
    return table

def unwrap_phases(rows, delay_ps, centre_code):
    """Sampling-edge phase of each row (UI, against time zero), continuous across rows.

    The row nearest the centre code lies in 0..2 UI and the others follow it
    without jumps of a strobe period.
    """
    raw = [(row.code, ((row.ring_ps + delay_ps) % PERIOD_PS) / UI_PS) for row in rows]
    if not raw:
        raise ValueError("no rows")
    start = min(range(len(raw)), key=lambda i: abs(raw[i][0] - centre_code))
    phases = {start: raw[start][1]}
    for order in (range(start + 1, len(raw)), range(start - 1, -1, -1)):
        previous = start
        for i in order:
            value = raw[i][1]
            value += 2.0 * round((phases[previous] - value) / 2.0)
            phases[i] = value
            previous = i
    return [(raw[i][0], phases[i]) for i in range(len(raw))]


# ------------------------------------------------------------------------------
# I-DAC current at the locked rail
# ------------------------------------------------------------------------------
def code_bit_sources(node, vdd):
    """b0..b6 from the voltage at node, read as a code and split into its bits."""
    whole = "floor(v(%s) + 0.5)" % node
    return "".join("bb%d b%d 0 v = %g * (floor(%s / %d) - 2 * floor(%s / %d))\n"
                   % (bit, bit, vdd, whole, 1 << bit, whole, 2 << bit) for bit in range(7))


def locked_rails(rows):
    """Ring rail (V) at every code: the settled rows' mean rail, piecewise linear between them.

    The last row at a code stands. Codes outside the rows' span take the rail
    of the nearest row end.
    """
    points = sorted({r.code: r.rail_v for r in rows if r.settled and r.rail_v is not None}.items())
    if not points:
        raise SimError("no settled locked row carries its rail voltage")
    first, last = points[0], points[-1]
    return {code: first[1] if code <= first[0] else last[1] if code >= last[0] else interpolate(points, code)
            for code in range(CODE_MAX + 1)}


def dac_currents(corner, rails_v):
    """Output current (A) of the I-DAC alone at every code, its vring held at rails_v[code].

    One DC sweep of the code on the netlist under test, the rail following
    the code through a piecewise-linear source.
    """
    vdd = corner.vdd
    codes = range(CODE_MAX + 1)
    if sorted(rails_v) != list(codes):
        raise SimError("a rail voltage is needed at every code 0..%d" % CODE_MAX)
    rail = ",\n".join("+ %d, %.6g" % (code, rails_v[code]) for code in codes)
    text = ("I-DAC output current at every code, vring at the locked rail\n"
            ".include %s\n.include %s\n" % (corner.header, corner.netlist) +
            "vdd_dac vdd_dac 0 %g\nvcode code 0 0\n" % vdd + code_bit_sources("code", vdd) +
            "brl rail 0 v = pwl(v(code),\n%s)\nvsense vring rail 0\n" % rail +
            "xdac b0 b1 b2 b3 b4 b5 b6 vring vdd_dac 0 idac\n" + EXACT_OPTIONS +
            ".control\ndc vcode 0 %d 1\nlet current_a = vsense#branch\n" % CODE_MAX +
            "set filetype=ascii\nwrdata idac_current.txt v(vring) current_a\n.endc\n.end\n")
    folder, _ = run_spice(corner, "idac_current", text)
    wave = read_wave(folder / "idac_current.txt")
    sweep = wave.get("v-sweep")
    if sweep is None or "current_a" not in wave or len(sweep) != CODE_MAX + 1:
        raise SimError("idac_current: the sweep did not give one current at each of %d codes" % (CODE_MAX + 1))
    for code, value in zip(codes, sweep):
        if abs(value - code) > 1e-6:
            raise SimError("idac_current: sweep point %g where code %d is expected" % (value, code))
    for code, value in zip(codes, wave["v(vring)"]):
        if abs(value - rails_v[code]) > 1e-4:
            raise SimError("idac_current: vring %.4f V at code %d, %.4f V wanted" % (value, code, rails_v[code]))
    return dict(zip(codes, wave["current_a"]))


def write_current_table(path, corner_name, rails_v, currents_a):
    write_table(path, "I-DAC output current, vring at the locked rail, corner %s" % corner_name,
                columns=["code", "vring_v", "current_ua"],
                rows=[[code, rails_v[code], currents_a[code] * 1e6] for code in sorted(currents_a)])
