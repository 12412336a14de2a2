#!/usr/bin/env python3
# ==============================================================================
# characterise.py -- block measurements and tables for the link model
# ==============================================================================
"""Corner, deck and run helpers, and the block measurements of one corner.

Every measurement runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
writes its table into the tables folder of the bench's run folder.
"""

import array
import fcntl
import hashlib
import io
import math
import os
import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

import xhigh_tc

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"

# ------------------------------------------------------------------------------
# Link constants
# ------------------------------------------------------------------------------
NOMINAL_BIT_RATE_GBPS = 1.2
RATE_VARIABLE = "LANE_BIT_RATE_GBPS"


def bit_rate_gbps(environ):
    """The lane's bit rate: LANE_BIT_RATE_GBPS when set, else 1.2 Gb/s."""
    text = environ.get(RATE_VARIABLE)
    if text is None:
        return NOMINAL_BIT_RATE_GBPS
    try:
        rate = float(text)
    except ValueError:
        rate = math.nan
    if not (math.isfinite(rate) and rate > 0.0):
        raise ValueError("%s = %r is not a bit rate in Gb/s" % (RATE_VARIABLE, text))
    return rate


# The rate is read once, so every deck and table of a run shares it.
BIT_RATE_GBPS = bit_rate_gbps(os.environ)
UI_PS = 1000.0 / BIT_RATE_GBPS
PERIOD_PS = 2.0 * UI_PS                     # strobe and TX clock, one bit per edge
STROBE_MHZ = 1e6 / PERIOD_PS
PERIOD_SCALE = NOMINAL_BIT_RATE_GBPS / BIT_RATE_GBPS    # of the strobe period at 1.2 Gb/s
TX_EDGE_PS = 50.0                           # bench clock and data edges
TX_CLOCK_START_PS = 200.0
DATA_LAUNCH_PS = 100.0                      # serialiser flop clock-to-out
SOURCE_OHM = 100.0                          # bench driver impedance
VREF_OHM = 1000.0                           # bench reference impedance
VREF_DECAP_PF = 50.0                        # byte's reference decoupling, holds the kick of 18 samplers
CODE_OHM = 1000.0                           # static control bits from the logic
TAPS = 4
CODE_MAX = 127
FLL_COUNT = 1024                            # FLL window count on target

PRBS7_SEED = 0x55
AGGRESSOR_A = (9, 5, 0x1a5)                 # PRBS9, x^9 + x^5 + 1
AGGRESSOR_B = (11, 9, 0x5c3)                # PRBS11, x^11 + x^9 + 1

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
DUMMY_PINS = 8                              # other clk_buf loads on the spine
SAMPLER_INPUT_FF = 7.5                      # one sampler's input pin
PIN_CLOCK_FF = 33.0                         # one sampler and one demux4 clock pin, and wire
CLKDIV_LOAD_FF = 8 * 20.8 + 30.0            # the other pins' demux4 clkdiv pins, and wire
GEARBOX_INPUT_FF = 5.0                      # gearbox flop input and wire
DIV2_CLOCK_FF = 4.0                         # next div2's clock pin and wire
SLIP_PIN_FF = 1.6                           # one slip_det input pin, block bench at tt
SLIP_SEEN_FF = 5.0                          # slip_seen synchroniser input and wire
SPINE_INPUT_FF = 9 * 4.0                    # nine clk_buf inputs on each spine wire
SAMPLER_CLOCK_FF = 6.8                      # one sampler's clock pin, clocks block bench at tt
SAMPLER_OUTPUT_FF = 2.0                     # sampler to demux4 wire
PAD_FF = 150.0                              # far-end pad and ESD, as in the channel model
PAD_WIRE_FF = 15.0                          # bump to both sampler inputs

# ------------------------------------------------------------------------------
# Run lengths, by count
# ------------------------------------------------------------------------------
COARSE_EVENTS = 5                           # ring half periods a code in the coarse run
EXACT_EVENTS = 7                            # and at the default tolerance
FREE_FIRST_SETTLE = 2                       # more periods at a run's first code, which starts from its .ic
NEAR_PCT = 3.0                              # decisions this close to the strobe are run at the default tolerance
LOCK_GUESS_PCT = 17.0                       # lock range expected each side, for the first trial codes
LOCK_NEAR_PCT = 19.0                        # detune within which the walk still steps two codes
ROW_FRACTIONS = (0.5,)                      # phase rows on the way to each lock edge
TRAIN_REACH = 0.85                          # training applies |d - d_c| <= 0.85 D_L
LOCK_MIN_PERIODS = 4                        # periods after a code step before a lock decision
LOCK_MAX_PERIODS = 9
LOCKIN_MAX_PERIODS = 30
DELAY_PERIODS = 2                           # timed periods of the sampling-delay run, after one
PULSE_SPACING_BITS = 8                      # between the isolated bits of the pulse run
PULSE_SPAN_BITS = 6                         # length of each response in the table
PULSE_HIGH_BITS = 8                         # run of ones that sets v_high
PULSE_TAIL = 0.01                           # of the swing, most that a response may keep at its end
PULSE_STEP_PS = 5.0

# KLU and a relative tolerance of 2e-3 ran a free-running deck 2.3 times
# faster than the defaults and moved its frequency by 0.3 %, so runs whose
# figures are judged against calibration keep the default tolerance. In the
# locked ring the strobe line's time steps set the pace, and trtol = 20 ran
# the lock search at tt in 0.64 of the time with the same lock edges and
# every locked phase within 1.3 ps.
# A code step of the DAC in a paused run stopped ngspice with "Too many
# iterations without convergence" at 0 C and on a fast ring, so the iteration
# limits are raised; a run that converges is not changed by them.
ITERATIONS = " itl1=500 itl2=200 itl4=50"
FAST_OPTIONS = ".options klu reltol=2e-3" + ITERATIONS + "\n"
EXACT_OPTIONS = ".options klu" + ITERATIONS + "\n"
LOCK_OPTIONS = ".options klu reltol=2e-3 trtol=20" + ITERATIONS + "\n"

# The StrongARM's tail switches on its own buffered clock, 100 to 140 ps after
# the clk pin, so phases are taken at that node.
SAMPLING_CLOCK = "v(xpin.xsa.clk_local)"
RING_PHASES = ["v(xclk.ph%d)" % k for k in range(2 * TAPS)]
RING_RAIL = "v(xclk.vring)"


class SimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------
def lfsr_bits(order, tap, seed, count):
    """Bits of b[n] = b[n - order] xor b[n - tap], seeded with `order` bits."""
    if seed <= 0 or seed >= (1 << order):
        raise ValueError("seed must be a nonzero %d-bit value" % order)
    bits = [(seed >> (order - 1 - i)) & 1 for i in range(order)]
    while len(bits) < count:
        n = len(bits)
        bits.append(bits[n - order] ^ bits[n - tap])
    return bits[:count]


def prbs7(count, seed=PRBS7_SEED):
    return lfsr_bits(7, 6, seed, count)


def ddr_inputs(bits):
    """Split a serial stream into the mux's d0 (clk high) and d1 (clk low) bits."""
    if len(bits) % 2:
        bits = bits + [0]
    return bits[0::2], bits[1::2]


def pwl_steps(values, first_change_ps, step_ps, vdd, edge_ps=TX_EDGE_PS):
    """PWL of a 0/1 sequence holding values[k] from change k - 1 on."""
    level = [0.0, vdd]
    points = [(0.0, level[values[0]])]
    for k in range(1, len(values)):
        if values[k] == values[k - 1]:
            continue
        t = first_change_ps + (k - 1) * step_ps
        points.append((t, level[values[k - 1]]))
        points.append((t + edge_ps, level[values[k]]))
    return "PWL(" + " ".join("%.1fp %.4g" % p for p in points) + ")"


def tx_sources(name, bits, vdd, shift_ps=0.0):
    """Bench serialiser for one pin: d0 launched at clk fall, d1 at clk rise."""
    even, odd = ddr_inputs(bits)
    d0 = pwl_steps(even, TX_CLOCK_START_PS + shift_ps + PERIOD_PS / 2 + DATA_LAUNCH_PS, PERIOD_PS, vdd)
    d1 = pwl_steps(odd, TX_CLOCK_START_PS + shift_ps + PERIOD_PS + DATA_LAUNCH_PS, PERIOD_PS, vdd)
    return (
        "v%s_d0 %s_d0s 0 %s\nr%s_d0 %s_d0s %s_d0 %g\n"
        "v%s_d1 %s_d1s 0 %s\nr%s_d1 %s_d1s %s_d1 %g\n"
        % (name, name, d0, name, name, name, SOURCE_OHM,
           name, name, d1, name, name, name, SOURCE_OHM)
    )


def code_bits(code):
    if not 0 <= code <= CODE_MAX:
        raise ValueError("DAC code %d outside 0..127" % code)
    return [(code >> i) & 1 for i in range(7)]


def code_sources(code, vdd):
    """DAC bits b0..b6 through the logic's output impedance, altered by name."""
    return "".join(static_bit("b%d" % i, "b%d" % i, bit, vdd) for i, bit in enumerate(code_bits(code)))


def code_values(code, vdd):
    return {"vb%d" % i: vdd * bit for i, bit in enumerate(code_bits(code))}


def static_bit(name, node, value, vdd):
    return "v%s %s_s 0 DC %g\nr%s %s_s %s %g\n" % (name, name, vdd * value, name, name, node, CODE_OHM)


# ------------------------------------------------------------------------------
# Corner and simulation
# ------------------------------------------------------------------------------
class Corner:
    def __init__(self, environ=None):
        env = os.environ if environ is None else environ
        self.header = env.get("SIGNOFF_HEADER")
        self.netlist = env.get("SIGNOFF_NETLIST")
        self.folder = Path(env.get("SIGNOFF_DIR", "."))
        self.name = env.get("SIGNOFF_CORNER", "tt")
        if not self.header or not self.netlist:
            raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        for f in (self.header, self.netlist):
            if not Path(f).is_file():
                raise SimError("missing %s" % f)
        try:
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise SimError("SIGNOFF_VDD and SIGNOFF_TEMP must be set to numbers")

        # res_xhigh_po body coefficient, applied by hand when asked for
        self.xhigh_tc_devices = None
        try:
            if xhigh_tc.enabled(env):
                self.folder.mkdir(parents=True, exist_ok=True)
                self.netlist, self.xhigh_tc_devices = xhigh_tc.write_netlist(
                    self.header, self.netlist, self.temp, self.folder / "netlist_xhigh_tc.spice", env)
        except xhigh_tc.CoefficientError as err:
            raise SimError(str(err))

    def includes(self):
        files = [self.header, self.netlist,
                 ROOT / "spice/levels/tx_lane.spice",
                 ROOT / "spice/levels/rx_pin.spice",
                 ROOT / "spice/levels/rx_clock.spice",
                 ROOT / "channel/interposer.spice"]
        return "".join(".include %s\n" % f for f in files)

    def tables(self):
        folder = self.folder / "tables"
        folder.mkdir(parents=True, exist_ok=True)
        return folder


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s+=\s+([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                     r"simulation interrupted|no such vector)", re.I)
SPICE_INIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
              "set ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\nset filetype=binary\n")


def run_spice(corner, name, text):
    """Run one deck in its own folder and return the folder and the figures that it echoed."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    text_log = (folder / "run.log").read_text(errors="replace")
    bad = [l for l in text_log.splitlines() if FAILURE.search(l)
           and not l.lstrip().startswith("*")]
    if done.returncode != 0 or bad:
        raise SimError("%s failed (exit %d): %s" % (name, done.returncode,
                                                     "; ".join(bad[:3]) or "see run.log"))
    return folder, figures_in(text_log)


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def run_tool(tool, args):
    """Run one of the project's measurement tools and return its figures."""
    exe = BIN / tool
    if not exe.is_file():
        raise SimError("measurement tool %s is not built (make model)" % exe)
    done = subprocess.run([str(exe)] + [str(a) for a in args],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimError("%s failed: %s" % (tool, done.stderr.strip()[:400]))
    return figures_in(done.stdout)


def children_cpu_s():
    used = os.times()
    return used.children_user + used.children_system


class Session:
    """One ngspice process in pipe mode, paused and resumed by time.

    A transient can stop at any time, be read, have its sources altered and go
    on. ngspice 45 reloads a snapshot (snload) with its devices at 27 C
    whatever the corner's temperature, so no run here branches from one. A
    transient whose operating point took gmin stepping reports a pause as a
    failure to converge and cannot go on, so every session starts from
    nodesets, tried in turn until one starts without gmin stepping: those
    that last started a deck of its kind in this run, the deck's own first
    transient point under its .ic, and the deck's own operating point. The
    first pause comes after PROBE_STEPS time steps, so a start that still
    takes gmin stepping costs its operating point and not a stretch of ring.
    """

    LONG_STOP_PS = 5e6                      # the transient's nominal end, never reached
    PROBE_STEPS = 2                         # time steps before the first pause
    WAYS = {"kind": "the last deck of its kind that started", "initial": "its own first transient point",
            "own": "its own operating point"}
    nodeset_memo = {}                       # kind: .nodeset lines, for this process only

    def __init__(self, corner, name, text, saves, kind, step_ps=20.0):
        self.folder = corner.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICE_INIT)
        self.text = text
        self.saves = list(saves)
        self.log = open(self.folder / "run.log", "w")
        self.count = 0
        self.step_ps = step_ps
        self.started = False
        self.time_ps = 0.0
        self.key = (str(corner.folder), kind)
        if self.key not in Session.nodeset_memo:
            Session.nodeset_memo[self.key] = self.nodesets()
        self.start(text + Session.nodeset_memo[self.key])

    def start(self, text):
        (self.folder / "run.sp").write_text(text + ".save %s\n.end\n" % " ".join(self.saves))
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("source run.sp")

    def command(self, text, check=True):
        """Send commands and return what ngspice printed until they were done."""
        self.count += 1
        mark = "@@done%d" % self.count
        self.log.write(text + "\n")
        try:
            self.process.stdin.write(text + "\necho " + mark + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimError("%s: ngspice has ended" % self.folder.name)
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SimError("%s: ngspice ended during '%s'" % (self.folder.name, text.splitlines()[0]))
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line.rstrip("\n"))
        if check:
            self.check(lines)
        return lines

    def run_to(self, stop_ps):
        """Go on with the transient until stop_ps."""
        if stop_ps <= self.time_ps:
            raise SimError("%s: stop at %g ps is not after %g ps" % (self.folder.name, stop_ps, self.time_ps))
        if not self.started:
            probe_ps = min(stop_ps, self.PROBE_STEPS * self.step_ps)
            begin = "stop when time > %gp\ntran %gp %gp" % (probe_ps, self.step_ps, self.LONG_STOP_PS)
            lines = self.command(begin, check=False)
            for way in list(self.WAYS)[1:]:
                if not any("gmin stepping" in l for l in lines):
                    break
                self.log.write("* gmin stepping: starting again from nodesets of %s\n" % self.WAYS[way])
                self.restart(self.nodesets(initial=(way == "initial")))
                lines = self.command(begin, check=False)
            self.check(lines)
            self.started = True
            self.time_ps = probe_ps
            if stop_ps <= probe_ps:
                return
        self.command("delete all\nstop when time > %gp\nresume" % stop_ps)
        self.time_ps = stop_ps

    def restart(self, nodesets):
        self.close_process()
        Session.nodeset_memo[self.key] = nodesets
        self.start(self.text + nodesets)

    def check(self, lines):
        paused = any("pause requested" in l for l in lines)
        bad = [l for l in lines if FAILURE.search(l) and "->" not in l
               and not (paused and "simulation interrupted" in l)]
        if bad:
            self.log.flush()
            raise SimError("%s: %s" % (self.folder.name, "; ".join(bad[:3])))

    def nodesets(self, initial=False):
        """The deck's operating point as .nodeset lines, less nodes that a source drives.

        With initial, the point is the transient's first, under the deck's .ic.
        """
        folder = self.folder / ("op_initial" if initial else "op")
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(SPICE_INIT)
        if initial:
            analysis = "tran %gp %gp" % (0.05 * self.step_ps, 0.1 * self.step_ps)
            body = self.text
        else:
            analysis = "op"
            body = re.sub(r"^\.ic .*$", "", self.text, flags=re.M)
        (folder / "op.sp").write_text(body + ".control\n%s\nwrnodev op.txt\n.endc\n.end\n" % analysis)
        with open(folder / "op.log", "w") as log:
            subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if not (folder / "op.txt").is_file():
            raise SimError("%s: no operating point for nodesets" % self.folder.name)
        driven = {"0"}
        for line in self.text.splitlines():
            words = line.split()
            if len(words) >= 3 and words[0][0] in "vV":
                driven.update(words[1:3])
        lines = []
        for line in (folder / "op.txt").read_text().splitlines():
            m = re.match(r"^\.ic v\(([^)]+)\)\s*=\s*(\S+)", line)
            if m and m.group(1) not in driven:
                lines.append(".nodeset v(%s)=%s" % (m.group(1), m.group(2)))
        return "\n".join(lines) + "\n"

    def alter(self, values):
        self.command("\n".join("alter %s dc=%.6g" % (name, value) for name, value in sorted(values.items())))

    def wave(self):
        """Every saved vector since the start of the transient."""
        self.command("write wave.raw %s" % " ".join(self.saves))
        return read_raw(self.folder / "wave.raw")

    def close_process(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass

    def close(self):
        self.close_process()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# ------------------------------------------------------------------------------
# Waves and edges
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a binary ngspice raw file of real data, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise SimError("cannot read %s: %s" % (path, err.strerror))
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SimError("%s: not a binary raw file" % path)
    header = data[:mark].decode(errors="replace").splitlines()
    names, count, points = [], None, None
    for i, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [header[i + 1 + k].split()[1] for k in range(count or 0)]
        elif line.startswith("Flags:") and "real" not in line:
            raise SimError("%s: complex data" % path)
    if not names or not count or points is None:
        raise SimError("%s: header without variables or points" % path)
    values = array.array("d")
    values.frombytes(data[mark + len("Binary:\n"):mark + len("Binary:\n") + 8 * count * points])
    if len(values) != count * points:
        raise SimError("%s: %d values for %d points of %d variables" % (path, len(values), points, count))
    return {name: values[k::count] for k, name in enumerate(names)}


def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    number = 1
    try:
        with open(path) as f:
            names = f.readline().split()
            if not names:
                raise SimError("%s: no header" % path)
            columns = [[] for _ in names]
            for number, line in enumerate(f, 2):
                words = line.split()
                if len(words) != len(names):
                    raise SimError("%s:%d: %d values for %d columns" % (path, number, len(words), len(names)))
                for column, word in zip(columns, words):
                    column.append(float(word))
    except OSError as err:
        raise SimError("cannot read %s: %s" % (path, err.strerror))
    except ValueError:
        raise SimError("%s:%d: a value is not a number" % (path, number))
    if not columns[0]:
        raise SimError("%s: no rows" % path)
    return dict(zip(names, columns))


def crossings(times, values, level=0.0, rising=True, start=None):
    """Times at which values cross level in one direction, by linear interpolation."""
    found = []
    first = 1
    if start is not None:
        lo, hi = 0, len(times)
        while lo < hi:
            mid = (lo + hi) // 2
            if times[mid] < start:
                lo = mid + 1
            else:
                hi = mid
        first = max(1, lo)
    for i in range(first, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0.0 <= b) if rising else (a >= 0.0 > b):
            t = times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a)
            if start is None or t >= start:
                found.append(t)
    return found


def difference(wave, plus, minus):
    return [a - b for a, b in zip(wave[plus], wave[minus])]


def value_at(times, values, t):
    """Linear interpolation of a wave at time t inside it."""
    if not times[0] <= t <= times[-1]:
        raise SimError("time %g s outside the wave" % t)
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    if times[hi] == times[lo]:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / (times[hi] - times[lo])


def phases_against(edges, reference, period):
    """Each edge's delay after the latest reference edge, unwrapped into a sequence.

    Successive phases that jump by more than half a period are taken to have
    wrapped, so a ring that beats against the reference gives a steady drift.
    """
    phases = []
    r = 0
    for t in edges:
        while r + 1 < len(reference) and reference[r + 1] <= t:
            r += 1
        if not reference or reference[r] > t:
            continue
        phase = (t - reference[r]) % period
        if phases:
            turns = round((phases[-1] - phase) / period)
            phase += turns * period
        phases.append(phase)
    return phases


def aitken(values):
    """Limit of a sequence that converges geometrically, from its last three values.

    A sequence that does not converge monotonically keeps its last value.
    """
    if len(values) < 3:
        raise ValueError("three values are needed")
    x0, x1, x2 = values[-3:]
    d1, d2 = x1 - x0, x2 - x1
    if d1 * d2 > 0.0 and abs(d2) < abs(d1):
        return x2 + d2 * d2 / (d1 - d2)
    return x2


def circular_distance(a, b, period=1.0):
    """Distance between two phases the short way round a circle of period."""
    d = abs(a - b) % period
    return min(d, period - d)


def interpolate(points, x):
    """Piecewise-linear value of sorted (x, y) points at x, inside their span."""
    if not points:
        raise ValueError("no points")
    if not points[0][0] <= x <= points[-1][0]:
        raise ValueError("%g outside %g..%g" % (x, points[0][0], points[-1][0]))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
PIN_SUPPLIES = ("tx", "cb", "sa", "dm")                 # one pin's own blocks
SHARED_SUPPLIES = ("txs", "srx", "dac", "tap", "pb", "div")  # shared by the nine pins
LANE_SUPPLIES = PIN_SUPPLIES + SHARED_SUPPLIES + ("dummy", "io")  # every source of the lane deck
RIPPLE_MHZ = 37.5                           # supply ripple, 16 strobe periods at 1.2 Gb/s


def supplies(names=LANE_SUPPLIES, ripple_mv=0.0, rippled=None):
    """One source a supply; those in rippled (every one by default) carry ripple_mv of sine, in one phase."""
    rippled = names if rippled is None else rippled
    ripple = "DC {vdd} SIN({vdd} %gm %gmeg)" % (ripple_mv, RIPPLE_MHZ)
    return "".join("vdd_%s vdd_%s 0 %s\n" % (n, n, ripple if ripple_mv and n in rippled else "{vdd}")
                   for n in names)


def vref_source(vdd):
    return "vvr vref_s 0 DC %g\nrvr vref_s vref %g\ncvr vref 0 %gp\n" % (vdd / 2, VREF_OHM, VREF_DECAP_PF)


def tx_clock(vdd):
    high = PERIOD_PS / 2 - TX_EDGE_PS
    return (
        "vck ck_s 0 PULSE(0 %g %gp %gp %gp %gp %gp)\nrck ck_s txck %g\n"
        "vckb ckb_s 0 PULSE(%g 0 %gp %gp %gp %gp %gp)\nrckb ckb_s txckb %g\n"
        % (vdd, TX_CLOCK_START_PS, TX_EDGE_PS, TX_EDGE_PS, high, PERIOD_PS, SOURCE_OHM,
           vdd, TX_CLOCK_START_PS, TX_EDGE_PS, TX_EDGE_PS, high, PERIOD_PS, SOURCE_OHM)
    )


def data_clock(vdd, shift_ps):
    """TX clock of the data pins alone (dck, dckb), moved by shift_ps against the strobe's."""
    high = PERIOD_PS / 2 - TX_EDGE_PS
    start = TX_CLOCK_START_PS + shift_ps
    return (
        "vdck dck_s 0 PULSE(0 %g %gp %gp %gp %gp %gp)\nrdck dck_s dck %g\n"
        "vdckb dckb_s 0 PULSE(%g 0 %gp %gp %gp %gp %gp)\nrdckb dckb_s dckb %g\n"
        % (vdd, start, TX_EDGE_PS, TX_EDGE_PS, high, PERIOD_PS, SOURCE_OHM,
           vdd, start, TX_EDGE_PS, TX_EDGE_PS, high, PERIOD_PS, SOURCE_OHM)
    )


def strobe_path():
    """The strobe: the data TX chain with d0 high and d1 low, and its own line."""
    return ("rtie1 vdd_txs shi 1k\nrtie0 0 slo 1k\n"
            "xtxs shi slo txck txckb tps vdd_txs 0 tx_lane\n"
            "xchs tps spad vdd_io interposer1\n")


def rx_clock_instance(enable, vdd, tap, clear_ps):
    """rx_clock with its control bits, slip_clear held high until clear_ps as before run."""
    return (
        static_bit("en", "en", enable, vdd) +
        static_bit("s0", "s0", tap & 1, vdd) +
        static_bit("s1", "s1", (tap >> 1) & 1, vdd) +
        "vsc sc_s 0 PWL(0 %g %gp %g %gp 0)\nrsc sc_s slip_clear %g\n"
        % (vdd, clear_ps, vdd, clear_ps + TX_EDGE_PS, CODE_OHM) +
        "xclk spad vref en b0 b1 b2 b3 b4 b5 b6 s0 s1 slip_clear clkp clkn clkdiv_a clkdiv_b "
        "ring_half ring_halfb strobe_half strobe_halfb slip_seen vdd_srx vdd_dac vdd_tap vdd_pb vdd_div 0 rx_clock\n"
        # the later divider stages feed the logic only, so their clock pins stand in
        "cl_rh ring_half 0 %gf\ncl_rhb ring_halfb 0 %gf\ncl_sh strobe_half 0 %gf\ncl_shb strobe_halfb 0 %gf\n"
        % ((DIV2_CLOCK_FF,) * 4) +
        "cl_cda clkdiv_a 0 %gf\ncl_cdb clkdiv_b 0 %gf\n" % (CLKDIV_LOAD_FF, CLKDIV_LOAD_FF) +
        "cl_ss slip_seen 0 %gf\n" % SLIP_SEEN_FF
    )


def clock_spine(victim, netlist_path, replicas=False):
    """The clock spine: the other eight pins' clk_buf, and the victim's own.

    The other pins' samplers and demux stand in as the clock-pin capacitance
    that each clk_buf drives. The eight are identical and equally loaded, so
    one buffer of eight times the width carries them. With victim False a
    ninth buffer of the same kind takes the victim pin's place. With
    replicas, the samplers of replica_samplers() are real on dcp and dcn, and
    their clock pins come out of the capacitance.
    """
    count = DUMMY_PINS + (0 if victim else 1)
    pin_ff = PIN_CLOCK_FF - (SAMPLER_CLOCK_FF if replicas else 0.0)
    return (scaled_cell(netlist_path, "clk_buf", count) +
            "xcbd clkp clkn dcp dcn vdd_dummy 0 clk_buf_x%d\n" % count +
            "cdp dcp 0 %gf\ncdn dcn 0 %gf\n" % (count * pin_ff, count * pin_ff))


SCALED_WIDTHS = ("w", "nf", "ad", "as", "pd", "ps")


def subckt_lines(text, cell):
    """The body of one .subckt in a netlist, continuation lines joined."""
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if inside or body:
                raise SimError("%s is defined twice" % cell)
            inside = True
            body.append(line)
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            return body
        if line.startswith("+"):
            body[-1] += " " + line[1:]
        else:
            body.append(line)
    raise SimError("no complete .subckt %s" % cell)


def scaled_cell(netlist_path, cell, factor):
    """A copy of a cell from the netlist with every device and capacitor factor times wider.

    ngspice ignores m on an instance of a subcircuit whose devices are the
    kit's own subcircuits, so an instance with m = 8 is one copy. The scaled
    copy carries factor parallel devices in one instance: width, fingers,
    junction areas and perimeters and wire capacitors grow by factor.
    """
    text = Path(netlist_path).read_text()
    lines = subckt_lines(text, cell)
    name = "%s_x%d" % (cell, factor)
    out = [lines[0].replace(cell, name, 1)]
    for line in lines[1:]:
        body, _, comment = line.partition("$")
        words = body.split()
        kind = words[0][0].lower()
        if kind == "x" and any(w.startswith("sky130_fd_pr__") and ("fet" in w) for w in words):
            scaled = []
            for word in words:
                key, eq, value = word.partition("=")
                if eq and key.lower() in SCALED_WIDTHS:
                    word = "%s=%.6g" % (key, parse_number(value, cell) * factor)
                scaled.append(word)
            out.append(" ".join(scaled))
        elif kind == "c" and len(words) == 4:
            out.append("%s %s %s %.6g" % (words[0], words[1], words[2], spice_number(words[3]) * factor))
        else:
            raise SimError("%s: cannot scale the line '%s'" % (cell, line.strip()))
    return "\n".join(out) + "\n.ends %s\n" % name


SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    m = re.match(r"^([-+0-9.eE]+?)(meg|[fpnumkg])?$", text.strip().lower())
    if not m:
        raise SimError("not a number: %s" % text)
    return float(m.group(1)) * SPICE_SUFFIX.get(m.group(2) or "", 1.0)


def replica_samplers(data_pad, netlist_path):
    """The other eight pins' samplers on the shared VREF, one on each clock phase.

    The byte hangs nine samplers on VREF at each clock edge, so the victim's
    two are joined by a sampler of eight times the width on each output of
    the dummy clk_buf. Their inputs share one far-end pad of eight times the
    size, driven through the bench driver impedance with a copy of data_pad,
    so they decide on live data at the victim's own timing.
    """
    count = DUMMY_PINS
    return (scaled_cell(netlist_path, "sampler", count) +
            "erep rep_s 0 %s 0 1\nrrep rep_s rep_pad %g\ncrep rep_pad 0 %gf\n"
            % (data_pad, SOURCE_OHM / count, count * (PAD_FF + PAD_WIRE_FF)) +
            "xsrp rep_pad vref dcp rqa rqab vdd_dummy 0 sampler_x%d\n" % count +
            "xsrn rep_pad vref dcn rqb rqbb vdd_dummy 0 sampler_x%d\n" % count +
            "".join("cl_%s %s 0 %gf\n" % (q, q, count * SAMPLER_OUTPUT_FF) for q in ("rqa", "rqab", "rqb", "rqbb")))


def victim_pin(pad):
    text = ("xpin %s vref clkp clkn clkdiv_a clkdiv_b qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 "
            "vdd_cb vdd_sa vdd_dm 0 rx_pin\n" % pad)
    for q in ("qa0", "qa1", "qa2", "qa3", "qb0", "qb1", "qb2", "qb3"):
        text += "cl_%s %s 0 %gf\n" % (q, q, GEARBOX_INPUT_FF)
    return text


CORE_PORTS = ("pad vref en b0 b1 b2 b3 b4 b5 b6 s0 s1 clkp clkn\n"
              "+ vdd_srx vdd_dac vdd_tap vdd_pb vdd_div vss")
DIVIDERS = ("xc1", "xa1", "xa2", "xb1", "xb2")
DETECTOR = ("xslip",)
STROBE_RECEIVE = ("xsrx", "xs1")


def clock_core(name, dropped):
    """rx_clock less some of its instances, each replaced by the load that it put on its inputs.

    The dividers behind phase_buf and the tap mux load nothing that the ring or
    the sampling clock sees but their clock pins, and cost a fifth of a clock
    run, so their clock-pin capacitance stands in for them. The slip detector
    likewise loads the divided strobe and ring with its input pins alone, and
    its pins stand in for it on every divider output that is still driven.
    With the strobe receiver dropped as well, its outputs are held at the
    levels of a quiet strobe.
    """
    lines = (ROOT / "spice/levels/rx_clock.spice").read_text().splitlines()
    body, pins, inside, seen = [], {}, False, set()
    detector_pins, undriven = [], set()
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "rx_clock"]:
            inside = True
            continue
        if not inside or not words or line.startswith("*") or line.startswith("+"):
            continue
        if words[0] == ".ends":
            break
        seen.add(words[0])
        if words[0] in dropped:
            if words[0] in DIVIDERS:
                for node in words[1:3]:
                    pins[node] = pins.get(node, 0) + 1
            elif words[0] in DETECTOR:
                detector_pins += words[1:4]
            if words[-1] == "div2":
                undriven.update(words[3:5])
            continue
        body.append(line)
    missing = [d for d in dropped if d not in seen]
    if missing:
        raise SimError("rx_clock has no instance %s" % ", ".join(missing))
    body += ["csd_%s %s vss %gf" % (node, node, SLIP_PIN_FF) for node in detector_pins if node not in undriven]
    internal = ("vss", "a1", "a1b", "u1", "u1b")
    for node, count in sorted(pins.items()):
        if node not in internal:
            body.append("cdv_%s %s vss %gf" % (node, node, count * DIV2_CLOCK_FF))
    if "xs1" in dropped:
        body.append("rq_sp sp vss 1k\nrq_sn sn vdd_srx 1k")
    else:
        body.append("cdv_sh strobe_half vss %gf\ncdv_shb strobe_halfb vss %gf" % (DIV2_CLOCK_FF, DIV2_CLOCK_FF))
    return ".subckt %s %s\n%s\n.ends %s\n" % (name, CORE_PORTS, "\n".join(body), name)


def clock_netlist(corner, title, code, tap=0, strobe=True, pins=False, state=None, options=FAST_OPTIONS):
    """The ring with every load that it has in the lane, with or without the strobe.

    With strobe, the strobe runs through its TX chain, line, receiver and
    injection gate. Without, the strobe receiver is left out and injection is
    off. The spine is the nine clk_buf inputs' capacitance, because nothing
    behind the tap mux reaches the ring. With pins, the spine carries the nine
    clk_buf and the victim pin as in the lane, its pad held at a steady 1
    through the bench data impedance, so its samplers decide at once.
    """
    vdd = corner.vdd
    text = title + "\n" + corner.includes() + supplies() + vref_source(vdd) + tx_clock(vdd)
    if strobe:
        text += strobe_path() + clock_core("rx_clock_core", DIVIDERS + DETECTOR)
    else:
        text += static_bit("sq", "spad", 0, vdd) + clock_core("rx_clock_core", DIVIDERS + DETECTOR + STROBE_RECEIVE)
    text += code_sources(code, vdd)
    text += (static_bit("en", "en", 1 if strobe else 0, vdd) +
             static_bit("s0", "s0", tap & 1, vdd) + static_bit("s1", "s1", (tap >> 1) & 1, vdd) +
             "xclk spad vref en b0 b1 b2 b3 b4 b5 b6 s0 s1 clkp clkn "
             "vdd_srx vdd_dac vdd_tap vdd_pb vdd_div 0 rx_clock_core\n")
    if not pins:
        text += "csp clkp 0 %gf\ncsn clkn 0 %gf\n" % (SPINE_INPUT_FF, SPINE_INPUT_FF)
    else:
        text += clock_spine(True, corner.netlist)
        # the demux load clocks come from the dividers that the core leaves out
        text += "cl_cda clkdiv_a 0 %gf\ncl_cdb clkdiv_b 0 %gf\n" % (CLKDIV_LOAD_FF, CLKDIV_LOAD_FF)
        text += static_bit("cda", "clkdiv_a", 0, vdd) + static_bit("cdb", "clkdiv_b", 0, vdd)
        text += "vdat dat_s 0 DC %g\nrdat dat_s dat %g\n" % (0.75 * vdd, SOURCE_OHM)
        text += victim_pin("dat")
    text += ring_state_ic(state or travelling_wave(vdd))
    return text + options


def ring_state_ic(state):
    """.ic of ring nodes from a dict of vector name to volts."""
    return ".ic " + " ".join("%s=%.6g" % (k, v) for k, v in sorted(state.items())) + "\n"


def travelling_wave(vdd, rail_v=None):
    """A ring state near oscillation, ph0 at its high and ph4 at its low.

    The ring's symmetric operating point would sit still, so it starts from a
    wave already travelling and spends no time growing out of balance.
    """
    rail = 0.45 * vdd if rail_v is None else rail_v
    shape = [1.0, 0.875, 0.5, 0.125, 0.0, 0.125, 0.5, 0.875]
    state = {RING_PHASES[k]: rail * shape[k] for k in range(2 * TAPS)}
    state[RING_RAIL] = rail
    return state


def batch_tail(stop_ps, probes, wave, measures="", saves=()):
    kept = [p for p in probes if p.startswith("v(")] + list(saves)
    return (".save %s\n" % " ".join(kept) +
            ".control\ntran 20p %gp\n" % stop_ps + measures +
            "set filetype=ascii\nwrdata %s %s\n" % (wave, " ".join(probes)) + ".endc\n.end\n")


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


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
PULSE_FIRST_BIT = 8                         # zeros before the first isolated bit


def pulse_patterns():
    """Victim, aggressor A and aggressor B bits, one isolated even bit each, then ones on the victim."""
    first = PULSE_FIRST_BIT
    spacing = PULSE_SPACING_BITS
    total = first + 3 * spacing + PULSE_HIGH_BITS + 4
    victim, aggr_a, aggr_b = [0] * total, [0] * total, [0] * total
    victim[first] = 1
    aggr_a[first + spacing] = 1
    aggr_b[first + 2 * spacing] = 1
    ones = first + 3 * spacing
    for k in range(ones, ones + PULSE_HIGH_BITS):
        victim[k] = 1
    return victim, aggr_a, aggr_b, (first, first + spacing, first + 2 * spacing, ones)


def data_netlist(corner, title, victim, aggr_a, aggr_b):
    """The three TX pins, the channel and the far-end loads as in the lane, no clock path.

    The victim's far end carries its two samplers, held in reset, and the bump
    wire; each aggressor's carries two samplers' input capacitance.
    """
    vdd = corner.vdd
    text = title + "\n" + corner.includes() + supplies() + vref_source(vdd) + tx_clock(vdd)
    text += tx_sources("va", aggr_a, vdd) + tx_sources("vv", victim, vdd) + tx_sources("vb", aggr_b, vdd)
    text += "xtxa va_d0 va_d1 txck txckb tpa vdd_dummy 0 tx_lane\n"
    text += "xtxv vv_d0 vv_d1 txck txckb tpv vdd_tx 0 tx_lane\n"
    text += "xtxb vb_d0 vb_d1 txck txckb tpb vdd_dummy 0 tx_lane\n"
    text += "xch tpa tpv tpb rpa rpv rpb vdd_io interposer3\n"
    for pad in ("rpa", "rpb"):
        text += "cl_%s %s 0 %gf\n" % (pad, pad, 2 * SAMPLER_INPUT_FF)
    for side in ("a", "b"):
        text += "xs%s rpv vref 0 o%s ob%s vdd_sa 0 sampler\n" % (side, side, side)
    text += "cw_rpv rpv 0 15f\n"
    return text


def pulse_response(corner):
    """Response at the victim's far-end pad to one isolated 1 bit on each line.

    Returns the table keys and rows: t_ps from the bit's launch (time zero plus
    its index times the UI), and the victim's pad less the all-zeros level
    for the victim's own bit and for each aggressor's.
    """
    victim, aggr_a, aggr_b, (kv, ka, kb, ones) = pulse_patterns()
    stop_ps = TX_CLOCK_START_PS + (len(victim) - 2) * UI_PS
    text = data_netlist(corner, "pulse responses at the victim's far-end pad", victim, aggr_a, aggr_b)
    text += FAST_OPTIONS + batch_tail(stop_ps, ["v(txck)", "v(rpv)"], "pulse.txt")
    folder, _ = run_spice(corner, "pulse", text)
    wave = read_wave(folder / "pulse.txt")
    times, pad = wave["time"], wave["v(rpv)"]
    zero = crossings(times, wave["v(txck)"], corner.vdd / 2.0, True)
    if not zero:
        raise SimError("pulse: no TX clock edge")
    zero = zero[0]
    ui = UI_PS * 1e-12
    v_low = mean_between(times, pad, zero + (kv - 4) * ui, zero + (kv - 1) * ui)
    v_high = mean_between(times, pad, zero + (ones + PULSE_HIGH_BITS - 3) * ui,
                          zero + (ones + PULSE_HIGH_BITS - 1) * ui)
    swing = v_high - v_low
    if not swing > 0.0:
        raise SimError("pulse: the victim's ones sit at %.3f V, not above its zeros at %.3f V" % (v_high, v_low))
    rows = []
    steps = int(round(PULSE_SPAN_BITS * UI_PS / PULSE_STEP_PS))
    for i in range(steps):
        t = i * PULSE_STEP_PS * 1e-12
        rows.append([i * PULSE_STEP_PS] + [value_at(times, pad, zero + k * ui + t) - v_low for k in (kv, ka, kb)])
    tail = max(abs(v) for row in rows[-int(UI_PS / PULSE_STEP_PS):] for v in row[1:])
    if tail > PULSE_TAIL * swing:
        raise SimError("pulse: a response still holds %.3f V after %d UI" % (tail, PULSE_SPAN_BITS))
    keys = {"ui_ps": UI_PS, "step_ps": PULSE_STEP_PS, "v_low": v_low, "v_high": v_high, "vref_v": corner.vdd / 2.0}
    return keys, rows


def mean_between(times, values, start, stop):
    """Time average of a piecewise-linear wave over [start, stop]."""
    area, span = 0.0, 0.0
    for i in range(1, len(times)):
        lo, hi = max(times[i - 1], start), min(times[i], stop)
        if hi <= lo:
            continue
        dt = times[i] - times[i - 1]
        at = lambda t: values[i - 1] + (values[i] - values[i - 1]) * (t - times[i - 1]) / dt
        area += 0.5 * (at(lo) + at(hi)) * (hi - lo)
        span += hi - lo
    if span <= 0.0:
        raise SimError("no samples between %g and %g s" % (start, stop))
    return area / span


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------
SAMPLER_TIMING_DECK = ROOT / "bench/sampler_timing.sp"
SAMPLER_OFFSET_DECK = ROOT / "bench/sampler.sp"
APERTURE_NETS = ["--clk", "v(xs.clk_local)", "--pin", "v(clk)", "--data", "v(pad)", "--set", "v(xs.set)",
                 "--clear", "v(xs.clear)", "--q", "v(q)", "--skip", "1", "--references", "2",
                 "--order", "setup,setup,hold,hold"]


def corner_deck(corner, deck):
    """A project deck with the corner's header and cells after its title, includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimError("%s is empty" % deck)
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and not Path(words[1]).is_absolute():
            line = ".include %s" % (ROOT / words[1])
        body.append(line)
    return "\n".join([lines[0], ".include %s" % corner.header, ".include %s" % corner.netlist] + body) + "\n"


def sampler_timing(corner):
    """Setup and hold against clk_local from the sampler's timing deck, and its offset."""
    for deck in (SAMPLER_TIMING_DECK, SAMPLER_OFFSET_DECK):
        if not deck.is_file():
            raise SimError("missing %s" % deck)
    folder, _ = run_spice(corner, "sampler_timing", corner_deck(corner, SAMPLER_TIMING_DECK))
    timing = run_tool("aperture", ["--wave", folder / "sampler_timing.txt", "--vdd", corner.vdd] + APERTURE_NETS)
    _, offset = run_spice(corner, "sampler_offset", corner_deck(corner, SAMPLER_OFFSET_DECK))
    for name, figures in (("setup_ps", timing), ("hold_ps", timing), ("offset_mv", offset)):
        if name not in figures:
            raise SimError("sampler run printed no %s" % name)
    return {"offset_mv": offset["offset_mv"], "setup_ps": timing["setup_ps"], "hold_ps": timing["hold_ps"]}


# ------------------------------------------------------------------------------
# Slip detector
# ------------------------------------------------------------------------------
SLIP_DECK = ROOT / "bench/slip_change.sp"
SLIP_CHANGE_WIDEST_DEG = 30.0               # a wider change is no single change point
SLIP_CHANGES = ("change1", "change2")


def slip_changes(figures):
    """Both change points of the slip detector's sample, as (low, high) degrees, from the sweep's figures."""
    found = []
    for change in SLIP_CHANGES:
        ends = []
        for end in ("low", "high"):
            name = "%s_%s_deg" % (change, end)
            if name not in figures:
                raise SimError("the slip sweep printed no %s" % name)
            if not math.isfinite(figures[name]):
                raise SimError("the slip sweep printed %s = %r" % (name, figures[name]))
            ends.append(figures[name])
        if not 0.0 <= ends[1] - ends[0] < SLIP_CHANGE_WIDEST_DEG:
            raise SimError("the slip sweep's %s runs from %g to %g degrees" % (change, ends[0], ends[1]))
        found.append(tuple(ends))
    return found


def slip_detector(corner):
    """Both change points of the slip detector's sample at this corner, from its sweep deck."""
    if not SLIP_DECK.is_file():
        raise SimError("missing %s" % SLIP_DECK)
    _, figures = run_spice(corner, "slip_change", corner_deck(corner, SLIP_DECK))
    return slip_changes(figures)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def write_table(path, title, keys=(), columns=None, rows=()):
    """One table: a title comment, `name = value` keys, then rows under a column comment."""
    lines = ["# %s" % title]
    for name, value in keys:
        if not re.match(r"^[A-Za-z_][A-Za-z_0-9]*$", name):
            raise ValueError("bad key name %r" % name)
        lines.append("%s = %s" % (name, format_number(value)))
    if columns:
        lines.append("# " + "  ".join(columns))
        for row in rows:
            if len(row) != len(columns):
                raise ValueError("row of %d values under %d columns" % (len(row), len(columns)))
            lines.append("  ".join(format_number(v) for v in row))
    elif rows:
        raise ValueError("rows without columns")
    Path(path).write_text("\n".join(lines) + "\n")


def format_number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("%r is not a finite number" % (value,))
    if isinstance(value, int):
        return "%d" % value
    return "%.6g" % value if abs(value) < 1e-3 and value != 0.0 else "%.6f" % value


def read_table(path, keys=(), columns=0, min_rows=0, max_rows=None, rising=True):
    """Keys and rows of a table; a missing key, a bad row or rows out of order fail with the line."""
    found, rows = {}, []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise SimError("cannot read %s: %s" % (path, err.strerror))
    for number, line in enumerate(lines, 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        where = "%s:%d" % (path, number)
        if "=" in body:
            name, _, value = body.partition("=")
            name = name.strip()
            if not re.match(r"^[A-Za-z_][A-Za-z_0-9]*$", name):
                raise SimError("%s: bad key name %r" % (where, name))
            if name in found:
                raise SimError("%s: key %s given twice" % (where, name))
            found[name] = parse_number(value.strip(), where)
            continue
        row = [parse_number(word, where) for word in body.split()]
        if len(row) != columns:
            raise SimError("%s: %d values, %d expected" % (where, len(row), columns))
        if rising and rows and not row[0] > rows[-1][0]:
            raise SimError("%s: first column does not rise" % where)
        rows.append(row)
    for name in keys:
        if name not in found:
            raise SimError("%s: no key %s" % (path, name))
    if len(rows) < min_rows or (max_rows is not None and len(rows) > max_rows):
        raise SimError("%s: %d rows" % (path, len(rows)))
    return found, rows


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimError("%s: %r is not a number" % (where, text))
    if not math.isfinite(value):
        raise SimError("%s: %r is not finite" % (where, text))
    return value


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
class Characterisation:
    """What the block measurements of one corner found, as written to its tables."""

    def __init__(self):
        self.points = {}                    # code: free-running MHz
        self.rails = {}                     # code: ring rail V
        self.cal_code = None
        self.lock_low = None
        self.lock_high = None
        self.rows = []                      # locked Rows, codes rising
        self.held = []                      # held Rows of the phase table
        self.current_a = {}                 # I-DAC current at each code, locked rail
        self.phases = []                    # (code, phase_ui) of the table, unwrapped
        self.taps_ui = []                   # offsets of taps 1..3
        self.delay_ps = None
        self.sampler = None

    def f_mhz(self, code):
        return interpolate(sorted(self.points.items()), code)

    def phase_ui(self, code):
        return interpolate(self.phases, code)

    def row_nearest(self, code):
        return min(self.rows, key=lambda r: (abs(r.code - code), r.code))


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


class Stopwatch:
    """Children's CPU seconds of each stage, printed as the stages end."""

    def __init__(self):
        self.last = children_cpu_s()

    def lap(self, stage):
        now = children_cpu_s()
        print("cpu: %s %.0f s" % (stage, now - self.last))
        self.last = now


def characterise(corner, data=True):
    """Measure the blocks of one corner and write their tables; data adds pulse and sampler."""
    found = characterise_free_running(corner)
    return characterise_locked(corner, found, data)


def characterise_free_running(corner):
    """f(code) of the free-running ring, with the corner and f(code) tables."""
    return shared_stage(corner, "free-running", ("corner.txt", "ring_fcode.txt"),
                        lambda: measure_free_running(corner))


def characterise_locked(corner, found, data=True):
    """Lock range, phase table and, with data, pulse and sampler tables."""
    locked = shared_stage(corner, "locked", ("ring_lock.txt", "idac_current.txt", "ring_phase.txt"),
                          lambda: measure_locked(corner, found))
    found.__dict__.update(locked.__dict__)
    if data:
        found.sampler = shared_stage(corner, "data", ("pulse.txt", "sampler.txt"),
                                     lambda: measure_data(corner))
    return found


def measure_free_running(corner):
    tables = corner.tables()
    found = Characterisation()
    watch = Stopwatch()
    write_table(tables / "corner.txt", "corner %s" % corner.name,
                [("vdd_v", corner.vdd), ("temp_c", corner.temp), ("f_strobe_mhz", STROBE_MHZ)])

    found.points, found.cal_code, found.rails = fcode(corner)
    watch.lap("f(code)")
    write_table(tables / "ring_fcode.txt", "free-running ring, injection off, corner %s" % corner.name,
                columns=["code", "f_mhz"], rows=[[c, f] for c, f in sorted(found.points.items())])
    return found


def measure_locked(corner, found):
    tables = corner.tables()
    watch = Stopwatch()
    found.lock_low, found.lock_high, found.rows, _ = lock_range(corner, found.points, found.rails,
                                                                  found.cal_code)
    write_table(tables / "ring_lock.txt", "lowest and highest locked code, corner %s" % corner.name,
                [("f_strobe_mhz", STROBE_MHZ), ("lock_low_code", found.lock_low),
                 ("lock_high_code", found.lock_high)])
    watch.lap("lock range")

    found.delay_ps = sampling_delay(corner, found.cal_code, found.rails[found.cal_code],
                                    1e6 / found.points[found.cal_code])
    watch.lap("sampling delay")

    # phase at every code, from held rows and the DAC's current steps
    found.held = anchor_rows(corner, found.rows, anchor_codes(found.lock_low, found.lock_high, found.cal_code))
    found.rows = sorted(found.rows + found.held, key=lambda r: r.code)
    watch.lap("held rows")
    rails_v = locked_rails(found.held)
    found.current_a = dac_currents(corner, rails_v)
    write_current_table(tables / "idac_current.txt", corner.name, rails_v, found.current_a)
    found.phases = per_code_phases(found.held, found.current_a, found.delay_ps, found.cal_code,
                                   found.lock_low, found.lock_high)
    watch.lap("DAC current")
    found.taps_ui = [sum(r.taps_ps[k] for r in found.rows) / len(found.rows) / UI_PS for k in range(TAPS - 1)]
    write_table(tables / "ring_phase.txt",
                "sampler A's clk_local against time zero, tap 0, locked, corner %s" % corner.name,
                [("tap%d_ui" % (k + 1), found.taps_ui[k]) for k in range(TAPS - 1)],
                ["code", "phase_ui"], [[c, p] for c, p in found.phases])
    return found


def measure_data(corner):
    """Pulse and crosstalk responses and the sampler's timing; returns the sampler's figures."""
    tables = corner.tables()
    watch = Stopwatch()
    keys, rows = pulse_response(corner)
    write_table(tables / "pulse.txt", "victim far-end pad less the all-zeros level, corner %s" % corner.name,
                [(k, keys[k]) for k in ("ui_ps", "step_ps", "v_low", "v_high", "vref_v")],
                ["t_ps", "victim_v", "xtalk_a_v", "xtalk_b_v"], rows)
    watch.lap("pulse")
    sampler = sampler_timing(corner)
    write_table(tables / "sampler.txt", "sampler against clk_local, corner %s" % corner.name,
                [(k, sampler[k]) for k in ("offset_mv", "setup_ps", "hold_ps")])
    watch.lap("sampler")
    return sampler


# ------------------------------------------------------------------------------
# Stages shared between benches
# ------------------------------------------------------------------------------
# The ilo, model and lane benches of one corner characterise the same netlist
# the same way. Each stage is stored under a digest of everything that it
# reads, and a bench whose digest is stored takes the stage from the store,
# waiting while another bench is still measuring it. What the measuring bench
# printed is printed again, each line marked as shared.
SHARED = ROOT / "build" / "characterise"
KEY_SOURCES = ("bench/*.py", "bench/*.sp", "bench/blocks/*", "spice/*.spice", "spice/levels/*",
               "channel/*", "build/bin/*")
SHARED_MARK = "shared: "
shared_cpu_s = 0.0                          # CPU of the stages taken from the store, this process


def simulated_lines(path):
    """The lines of a netlist that ngspice reads as circuit, comments and blank lines left out."""
    return [line for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def stage_key(corner, stage, root=None):
    """Digest of a stage's inputs: corner, bit rate, header, netlist and the project's sources."""
    root = ROOT if root is None else Path(root)
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(label.encode() + b"\0" + data + b"\0")

    add("stage", stage.encode())
    add("corner", repr((corner.name, corner.vdd, corner.temp, BIT_RATE_GBPS)).encode())
    add("header", "\n".join(simulated_lines(corner.header)).encode())
    add("netlist", "\n".join(simulated_lines(corner.netlist)).encode())
    for pattern in KEY_SOURCES:
        for path in sorted(root.glob(pattern)):
            if path.is_file():
                add(str(path.relative_to(root)), path.read_bytes())
    return digest.hexdigest()[:32]


class Tee(io.TextIOBase):
    """Writes to the bench's output and keeps a copy."""

    def __init__(self, stream):
        self.stream = stream
        self.kept = []

    def write(self, text):
        self.kept.append(text)
        return self.stream.write(text)

    def flush(self):
        self.stream.flush()


def shared_stage(corner, stage, table_names, measure, store=None):
    """What measure() returns, measured here or taken from the store with its tables."""
    global shared_cpu_s
    folder = (SHARED if store is None else Path(store)) / stage_key(corner, stage)
    folder.mkdir(parents=True, exist_ok=True)
    tables = corner.tables()
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = folder / "stage.pickle"
        if stored.is_file():
            try:
                record = pickle.loads(stored.read_bytes())
                found, by, cpu_s, printed = (record["found"], record["by"], float(record["cpu_s"]),
                                             record["printed"])
                for name in table_names:
                    shutil.copyfile(folder / name, tables / name)
            except (OSError, pickle.UnpicklingError, EOFError, KeyError, TypeError, ValueError) as err:
                raise SimError("stored %s stage in %s cannot be read: %s" % (stage, folder, err))
            print("%s%s stage measured in %s, %.0f CPU s there" % (SHARED_MARK, stage, by, cpu_s))
            for line in printed.splitlines():
                print(SHARED_MARK + line)
            shared_cpu_s += cpu_s
            return found

        before = children_cpu_s()
        tee = Tee(sys.stdout)
        sys.stdout = tee
        try:
            found = measure()
        finally:
            sys.stdout = tee.stream
        record = {"found": found, "by": str(corner.folder), "cpu_s": children_cpu_s() - before,
                  "printed": "".join(tee.kept)}
        for name in table_names:
            shutil.copyfile(tables / name, folder / name)
        part = folder / "stage.part"
        part.write_bytes(pickle.dumps(record))
        part.rename(stored)
        return found
