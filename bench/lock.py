#!/usr/bin/env python3
# ==============================================================================
# lock.py -- lock criterion, lock search and sampling delay
# ==============================================================================

import math

from decks import batch_tail, clock_netlist, travelling_wave
from free_running import RING_DIFF
from link import (CODE_MAX, DELAY_PERIODS, FAST_OPTIONS, LOCK_GUESS_PCT, LOCK_MAX_PERIODS, LOCK_MIN_PERIODS,
                  LOCK_NEAR_PCT, LOCK_OPTIONS, LOCKIN_MAX_PERIODS, PERIOD_PS, PERIOD_SCALE, RING_PHASES,
                  RING_RAIL, ROW_FRACTIONS, SAMPLING_CLOCK, SimError, STROBE_MHZ, TAPS, TRAIN_REACH, UI_PS,
                  code_values)
from simulate import Session, run_spice
from waveforms import crossings, difference, interpolate, mean_between, phases_against, read_wave, value_at

# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------
# The phase thresholds were set on the 1.2 Gb/s strobe and scale with its
# period, so a ring's step response, which runs in strobe periods, is judged
# alike at every rate.
SETTLED_PS = 0.6 * PERIOD_SCALE             # drift a period below which the phase has settled
RETREAT_PS = 1.5 * PERIOD_SCALE             # a phase that comes back this far has turned
DRIFT_PS = 2.0 * PERIOD_SCALE               # drift a period that a locked ring has shed by the end
FIT_RADIUS = 0.85                           # decay a period of a response whose limit is taken
FIT_RESIDUAL_PS = 1.0 * PERIOD_SCALE
FIT_POINTS = 8
SLIP_PS = UI_PS                             # half a ring cycle from where the step left it
ALIGN_PS = 0.15 * PERIOD_PS                 # pause this long after a ring edge


def recurrence_fit(values):
    """Least squares of v[n + 2] = a v[n + 1] + b v[n] + c over a sequence.

    Returns a, b, c and the rms residual, or None when the sequence is too
    flat to fit. A locked ring's phase after a code step follows this
    second-order recurrence with both roots inside the unit circle, and its
    limit is c / (1 - a - b).
    """
    if len(values) < 5:
        raise ValueError("five values are needed")
    mean = sum(values) / len(values)
    rows = [(values[i + 1] - mean, values[i] - mean, 1.0, values[i + 2] - mean)
            for i in range(len(values) - 2)]
    m = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    v = [sum(r[i] * r[3] for r in rows) for i in range(3)]
    solution = solve3(m, v)
    if solution is None:
        return None
    a, b, c0 = solution
    residual = math.sqrt(sum((r[3] - a * r[0] - b * r[1] - c0) ** 2 for r in rows) / len(rows))
    return a, b, c0 + mean * (1.0 - a - b), residual


def solve3(m, v):
    """Gaussian elimination with partial pivoting; None when singular."""
    a = [row[:] + [x] for row, x in zip(m, v)]
    scale = max(abs(x) for row in m for x in row) or 1.0
    for col in range(3):
        pivot = max(range(col, 3), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) < 1e-9 * scale:
            return None
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(col + 1, 3):
            f = a[r][col] / a[col][col]
            for k in range(col, 4):
                a[r][k] -= f * a[col][k]
    x = [0.0, 0.0, 0.0]
    for r in range(2, -1, -1):
        x[r] = (a[r][3] - sum(a[r][k] * x[k] for k in range(r + 1, 3))) / a[r][r]
    return x


def spectral_radius(a, b):
    """Largest root magnitude of z^2 - a z - b."""
    disc = a * a + 4.0 * b
    if disc >= 0.0:
        root = math.sqrt(disc)
        return max(abs((a + root) / 2.0), abs((a - root) / 2.0))
    return math.sqrt(-b)


def settled_phase(phases_ps):
    """Where a locked ring's phase is going, once that is known well enough for a table row.

    Known when the phase has settled, or when a second-order recurrence with
    its roots well inside the unit circle fits at least six periods;
    otherwise None.
    """
    drifts = [b - a for a, b in zip(phases_ps, phases_ps[1:])]
    if len(drifts) >= 3 and all(abs(d) < SETTLED_PS for d in drifts[-3:]):
        return 0.5 * (phases_ps[-1] + phases_ps[-2])
    if len(phases_ps) >= 6:
        fit = recurrence_fit(phases_ps[-FIT_POINTS:])
        if fit is not None:
            a, b, c, residual = fit
            if 1.0 - a - b > 0.05 and spectral_radius(a, b) < FIT_RADIUS and residual < FIT_RESIDUAL_PS:
                limit = c / (1.0 - a - b)
                if abs(limit - phases_ps[-1]) < 10.0 * max(abs(drifts[-1]), SETTLED_PS):
                    return limit
    return None


def locked_phase(phases_ps):
    """Best estimate of a locked ring's phase: settled_phase, or the mean of the last two."""
    settled = settled_phase(phases_ps)
    return settled if settled is not None else 0.5 * (phases_ps[-1] + phases_ps[-2])


def retreat(phases_ps):
    """How far the phase has come back from its furthest excursion from the first phase."""
    furthest = max(phases_ps, key=lambda p: abs(p - phases_ps[0]))
    direction = 1.0 if furthest >= phases_ps[0] else -1.0
    return direction * (furthest - phases_ps[-1])


def lock_decision(phases_ps, final=False, pull_in=False):
    """Locked, unlocked or not yet known, from the ring's phase a period after a code step.

    A locked ring keeps its phase to the strobe: after the step its phase
    settles, or overshoots and comes back towards a limit. An unlocked ring
    beats: its phase only ever moves one way, at a rate that does not fall,
    or it slips by half a ring cycle. Just past a lock edge the beat passes a
    bottleneck where its rate falls for ten periods or more, which looks like
    a locked ring settling, so a phase that has neither settled nor come back
    is judged at the end of the run (final): locked if it moves less than
    DRIFT_PS a period. Returns ("locked", phase_ps), ("unlocked", None) or
    None. While the ring pulls in from a cold start it may slip before it
    locks, so pull_in judges convergence alone (settled_phase).
    """
    n = len(phases_ps)
    if n < 2:
        if final:
            raise ValueError("no phases to decide on")
        return None
    if pull_in:
        settled = settled_phase(phases_ps)
        if settled is not None:
            return ("locked", settled)
        return ("unlocked", None) if final else None
    if max(abs(p - phases_ps[0]) for p in phases_ps) > SLIP_PS:
        return ("unlocked", None)
    drifts = [b - a for a, b in zip(phases_ps, phases_ps[1:])]
    if len(drifts) >= 3 and all(abs(d) < SETTLED_PS for d in drifts[-3:]):
        return ("locked", locked_phase(phases_ps))
    turned = retreat(phases_ps) >= RETREAT_PS
    if turned and abs(drifts[-1]) < 0.5 * max(abs(d) for d in drifts):
        return ("locked", locked_phase(phases_ps))
    if not turned and len(drifts) >= 3:
        last = drifts[-3:]
        same_sign = last[0] * last[1] > 0.0 and last[1] * last[2] > 0.0
        if same_sign and abs(last[2]) >= DRIFT_PS and \
                abs(last[2]) >= 0.9 * abs(last[1]) and abs(last[1]) >= 0.9 * abs(last[0]):
            return ("unlocked", None)
    if final:
        if turned or abs(drifts[-1]) < DRIFT_PS:
            return ("locked", locked_phase(phases_ps))
        return ("unlocked", None)
    return None


def hold_decision(phases_ps, final=False):
    """Locked, unlocked or not yet known, for a ring held at a code where it has locked.

    The ring is known to lock here, so only a slip of half a ring cycle
    reads as lost lock; a phase still ringing back from the pull-in, which
    over a few periods can move one way as a beat does, is held on until it
    settles or the hold ends.
    """
    if len(phases_ps) < 2:
        if final:
            raise ValueError("no phases to decide on")
        return None
    if max(abs(p - phases_ps[0]) for p in phases_ps) > SLIP_PS:
        return ("unlocked", None)
    settled = settled_phase(phases_ps)
    if settled is not None:
        return ("locked", settled)
    return ("locked", locked_phase(phases_ps)) if final else None


class Row:
    """A locked setting: code, ring phase against time zero (ps), tap offsets, ring state.

    settled is False where the phase was still moving when the run ended;
    decided_after counts the periods that the lock decision took.
    """

    def __init__(self, code, ring_ps, taps_ps, ring_ic, settled=True, decided_after=0, rail_v=None):
        self.code = code
        self.ring_ps = ring_ps
        self.taps_ps = taps_ps
        self.ring_ic = ring_ic
        self.settled = settled
        self.decided_after = decided_after
        self.rail_v = rail_v                # mean ring rail over the last ring periods
        self.held = False                   # held until two holds agree
        self.detector_deg = None            # restored ph0 behind the received strobe, where measured

    def healthy(self):
        """Locked with margin: it rang back or settled within LOCK_MIN_PERIODS + 2 periods."""
        return self.decided_after <= LOCK_MIN_PERIODS + 2


LOCK_SAVES = ["v(txck)"] + RING_PHASES + [RING_RAIL]


class LockRun:
    """The ring locked to the strobe through its real path, one code step at a time.

    The run only goes forward: each trial steps the code from the present
    state, and after a beat the ring is pulled in again at a known locked code.
    """

    def __init__(self, corner, name, code, rail_v, options=LOCK_OPTIONS, state=None, saves=()):
        text = clock_netlist(corner, "locked ring from code %d" % code, code, strobe=True,
                             state=state or travelling_wave(corner.vdd, rail_v), options=options)
        self.session = Session(corner, name, text, LOCK_SAVES + list(saves), "locked")
        self.corner = corner
        self.code = code
        self.locked = None                  # the row whose end is the present state, if locked
        self.edge_ps = None                 # the present state's last ring edge, if locked
        self.trials = []

    def close(self):
        self.session.close()

    def pull_in(self, code):
        """Hold code until the ring converges from whatever state it is in; a Row or None."""
        return self.settle(code, LOCKIN_MAX_PERIODS, pull_in=True, row=True)

    def trial(self, code, row=False):
        """Step from the present locked state to code; a Row when the ring holds lock there."""
        if self.locked is None:
            raise SimError("a lock trial at code %d needs a locked ring to step from" % code)
        return self.settle(code, LOCK_MAX_PERIODS, row=row)

    def hold(self, code):
        """Hold code from a locked state until the phase settles or LOCK_MAX_PERIODS pass; a Row or None."""
        if self.locked is None:
            raise SimError("a hold at code %d needs a locked ring" % code)
        return self.settle(code, LOCK_MAX_PERIODS, held=True)

    def settle(self, code, most, pull_in=False, row=False, held=False):
        """Hold code from now until the lock decision, and return a Row or None.

        Each pause falls ALIGN_PS after a ring edge, so a code step from a locked
        state lands just after an edge and the next edge already carries a period
        of response. After a cold start or a beat the first edge is left out.
        With row set, a locked ring is held on until its phase is known well
        enough for a table row, or for most periods.
        """
        session = self.session
        if code != self.code:
            session.alter(code_values(code, self.corner.vdd))
            self.code = code
        start_ps = session.time_ps
        aligned = self.locked is not None and not pull_in
        skip = 0 if aligned else 1
        if aligned:
            target = self.edge_ps + LOCK_MIN_PERIODS * PERIOD_PS + ALIGN_PS
        else:
            target = start_ps + (LOCK_MIN_PERIODS + skip + 0.6) * PERIOD_PS
        decided_after = None
        while True:
            session.run_to(target)
            wave = session.wave()
            phases, ring_edges, reference = self.ring_phases(wave, start_ps)
            judged = phases[skip:]
            final = len(judged) >= most
            if len(judged) < 2:
                decision = None
            elif held:
                decision = hold_decision(judged, final)
            else:
                decision = lock_decision(judged, final, pull_in)
            if decision is not None and decision[0] == "locked":
                if decided_after is None:
                    decided_after = len(judged)
                if row and not final and settled_phase(judged) is None:
                    decision = None
            if decision is not None:
                break
            target = (ring_edges[-1] * 1e12 if ring_edges else target) + PERIOD_PS + ALIGN_PS
            while target <= session.time_ps:
                target += PERIOD_PS
        state, locked = decision
        self.trials.append((code, state, len(judged)))
        print("lock: code %3d  %s after %d periods: %s" % (code, state, len(judged),
                                                           " ".join("%.1f" % p for p in judged)))
        if state != "locked":
            self.locked = None
            self.edge_ps = None
            return None
        found = self.row(code, locked, wave, ring_edges)
        found.settled = settled_phase(judged) is not None
        found.decided_after = decided_after
        self.locked = found
        self.edge_ps = ring_edges[-1] * 1e12
        return found

    def ring_phases(self, wave, start_ps):
        times = wave["time"]
        reference = crossings(times, wave["v(txck)"], self.corner.vdd / 2.0, True)
        ring_edges = crossings(times, difference(wave, RING_PHASES[0], RING_PHASES[TAPS]), 0.0, True,
                               start_ps * 1e-12)
        phases = [p * 1e12 for p in phases_against(ring_edges, reference, PERIOD_PS * 1e-12)]
        return phases, ring_edges, reference

    def row(self, code, ring_ps, wave, ring_edges):
        """Phases of each tap pair against the ring pair over the last periods, and the ring state."""
        times = wave["time"]
        last = ring_edges[-3:]
        start = last[0] - 0.5 * PERIOD_PS * 1e-12
        offsets = []
        for pair in range(1, TAPS):
            edges = crossings(times, difference(wave, RING_PHASES[pair], RING_PHASES[pair + TAPS]),
                              0.0, True, start)
            offsets.append(mean_offset(last, edges, PERIOD_PS * 1e-12) * 1e12)
        # The sources repeat every strobe period from time 0, so the ring state
        # at a whole number of periods is one that a run starting at 0 can take.
        at = math.floor(times[-1] / (PERIOD_PS * 1e-12)) * PERIOD_PS * 1e-12
        ring_ic = {name: value_at(times, wave[name], at) for name in RING_PHASES + [RING_RAIL]}
        rail_v = mean_between(times, wave[RING_RAIL], last[0], last[-1])
        return Row(code, ring_ps, offsets, ring_ic, rail_v=rail_v)


def mean_offset(edges, others, period):
    """Mean delay from each edge to the first of others after it, modulo period."""
    delays = []
    for t in edges:
        after = [o for o in others if o >= t]
        if not after:
            continue
        delays.append((after[0] - t) % period)
    if not delays:
        raise SimError("no edges to time against")
    return sum(delays) / len(delays)


def edge_guess(points, centre, direction, percent=LOCK_GUESS_PCT):
    """Last code on one side of centre whose free-running ring is within percent of the strobe."""
    target = STROBE_MHZ * (1.0 + direction * percent / 100.0)
    code = centre
    while 0 <= code + direction <= CODE_MAX:
        f = interpolate(points, code + direction)
        if (f - target) * direction > 0.0:
            break
        code += direction
    return code


def walk_to_edge(run, direction, guess, fractions=ROW_FRACTIONS, far=None):
    """Last locked code on one side, walking out from the present locked state.

    Every locked trial is held until its phase is known well enough for a
    table row, because the trainable range ends close to the edges. The walk
    takes a row at each of fractions of the way to the guessed edge and at
    the guess, then steps on by two codes while far(code) says the edge is
    still some way off (without far, while the ring holds with margin), and
    by one code after that. A beat after a step of more than one code leaves a code untried, so
    the ring is pulled in again at the last locked code and the search
    bisects. Returns the edge row and the locked rows met on the way.
    """
    last = start = run.locked
    rows, unlocked = [], None
    span = guess - last.code
    targets = []
    for fraction in tuple(fractions) + (1.0,):
        code = last.code + int(round(fraction * span))
        if (code - last.code) * direction > 0 and code not in targets and 0 <= code <= CODE_MAX:
            targets.append(code)
    for code in targets:
        row = run.trial(code, row=True)
        if row is None:
            unlocked = code
            break
        last = row
        rows.append(row)
    while True:
        if unlocked is not None and last.code + direction == unlocked:
            return last, rows
        if unlocked is None and last.code in (0, CODE_MAX):
            return last, rows
        if run.locked is not last:
            again = run.pull_in(last.code)
            if again is None:
                again, lost = pull_in_inside(run, last, [start] + rows, direction)
                if lost is not None:
                    unlocked = lost
                    rows = [r for r in rows if (r.code - lost) * direction < 0]
            last = again
            if unlocked is not None and last.code + direction == unlocked:
                return last, rows
        if unlocked is None:
            if far is not None:
                step = 2 if far(last.code) else 1
            else:
                step = 2 if last.healthy() else 1
        else:
            step = max(1, abs(unlocked - last.code) // 2) if last.healthy() else 1
        code = min(max(last.code + direction * step, 0), CODE_MAX)
        row = run.trial(code, row=True)
        if row is None:
            unlocked = code
        else:
            last = row
            rows.append(row)


def pull_in_inside(run, last, rows, direction):
    """The ring stepped back out to last.code, one code at a time, from a pull-in inside it.

    Beside a lock edge a beat can leave the phase so far from lock that the
    ring creeps back for longer than LOCKIN_MAX_PERIODS (tt at 105 C, code
    55), while a code that held lock with margin pulls in within a few
    periods. From there the ring is stepped out by single codes, as the
    logic's lock search steps, because a code that held after a step of two
    can lose lock after a longer one (ss at 1.755 V, code 92). Returns the
    last locked row and the first code that lost lock, or None when last.code
    held again.
    """
    inside = [r for r in rows if (r.code - last.code) * direction < 0 and r.healthy()]
    if not inside:
        raise SimError("the ring does not pull in again at locked code %d, and no row inside it "
                       "locked with margin" % last.code)
    nearest = min(inside, key=lambda r: abs(r.code - last.code))
    row = run.pull_in(nearest.code)
    if row is None:
        raise SimError("the ring does not pull in again at locked code %d or %d" % (last.code, nearest.code))
    for code in range(nearest.code + direction, last.code + direction, direction):
        again = run.trial(code, row=True)
        if again is None:
            return row, code
        row = again
    return row, None


def trainable_limits(low, high, reach=TRAIN_REACH):
    """Lowest and highest code with |d - d_c| <= reach D_L for lock edges low and high."""
    centre, half = (low + high) / 2.0, (high - low) / 2.0
    return int(math.ceil(centre - reach * half - 1e-9)), int(math.floor(centre + reach * half + 1e-9))


def lock_range(corner, points, rails, cal_code):
    """Lock edges and locked rows, by a walk from the calibrated code out to each edge.

    The second side's first guess mirrors the first side's edge, a code inside
    it, and its walk starts by pulling the ring in half way there. Returns the
    lowest and highest locked code, every locked row between them and the
    trials. The rows give the phase table its starting states and rails, not
    its phases, because a walk decides a row before its phase has settled.
    """
    points = sorted(points.items())
    run = LockRun(corner, "lock", cal_code, interpolate(sorted(rails.items()), cal_code))
    try:
        centre = run.pull_in(cal_code)
        if centre is None:
            raise SimError("the ring does not lock at the calibrated code %d" % cal_code)
        far = lambda code: abs(interpolate(points, code) / STROBE_MHZ - 1.0) * 100.0 < LOCK_NEAR_PCT
        high, up_rows = walk_to_edge(run, 1, edge_guess(points, cal_code, 1), far=far)

        mirror = abs(interpolate(points, high.code) / STROBE_MHZ - 1.0) * 100.0
        guess = min(edge_guess(points, cal_code, -1, mirror) + 1, cal_code - 1)
        start = cal_code + int(round(ROW_FRACTIONS[0] * (guess - cal_code)))
        down_rows = []
        restart = run.pull_in(start) if start < cal_code else None
        if restart is None:
            restart = run.pull_in(cal_code)
            if restart is None:
                raise SimError("the ring does not pull in again at the calibrated code %d" % cal_code)
        else:
            down_rows.append(restart)
        low, rows = walk_to_edge(run, -1, guess, fractions=() if down_rows else ROW_FRACTIONS, far=far)
        down_rows += rows

        rows = [centre] + up_rows + down_rows
        rows = [r for r in rows if low.code <= r.code <= high.code]
        return low.code, high.code, sorted(rows, key=lambda r: r.code), run.trials
    finally:
        run.close()


def sampling_delay(corner, code, rail_v, period_ps):
    """Delay from the ring's ph0 - ph4 rising crossing to sampler A's clk_local, as in the lane.

    The victim pin hangs on the spine with its pad at a steady 1, and the ring
    runs free at code. The delay runs through the tap mux and full-swing
    buffers behind it, so one code serves every row.
    """
    periods = 1 + DELAY_PERIODS
    stop_ps = (periods + 0.6) * period_ps
    text = clock_netlist(corner, "sampling clock delay at code %d" % code, code, strobe=False, pins=True,
                         state=travelling_wave(corner.vdd, rail_v), options=FAST_OPTIONS)
    text += batch_tail(stop_ps, list(RING_DIFF) + [SAMPLING_CLOCK], "delay.txt")
    folder, _ = run_spice(corner, "sampling_delay", text)
    wave = read_wave(folder / "delay.txt")
    times = wave["time"]
    ring = crossings(times, difference(wave, *RING_DIFF), 0.0, True)
    local = crossings(times, wave[SAMPLING_CLOCK], corner.vdd / 2.0, True)
    if len(ring) < periods:
        raise SimError("sampling_delay: %d ring edges, %d wanted" % (len(ring), periods))
    return mean_offset(ring[-DELAY_PERIODS - 1:-1], local, period_ps * 1e-12) * 1e12
