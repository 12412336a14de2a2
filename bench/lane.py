#!/usr/bin/env python3
# ==============================================================================
# lane.py -- calibrate, train and run the transistor lane
# ==============================================================================
"""Lane bench of titratedstrobe.

Run as a command bench of the sign-off tool, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and the corner variables. `lane` calibrates the
transistor ring, searches a tap and detune, then runs the whole transistor
lane and compares the PRBS7 bits.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"

# ------------------------------------------------------------------------------
# Link constants
# ------------------------------------------------------------------------------
BIT_RATE_GBPS = 1.2
UI_PS = 1000.0 / BIT_RATE_GBPS
PERIOD_PS = 2.0 * UI_PS                     # strobe and TX clock, one bit per edge
TX_EDGE_PS = 50.0                           # bench clock and data edges
TX_CLOCK_START_PS = 200.0
DATA_LAUNCH_PS = 100.0                      # serialiser flop clock-to-out
SOURCE_OHM = 100.0                          # bench driver impedance
VREF_OHM = 1000.0                           # bench reference impedance
VREF_DECAP_PF = 5.0                         # byte's reference decoupling, holds sampler kickback
CODE_OHM = 1000.0                           # static control bits from the logic
TAPS = 4

PRBS7_SEED = 0x55
AGGRESSOR_A = (9, 5, 0x1a5)                 # PRBS9, x^9 + x^5 + 1
AGGRESSOR_B = (11, 9, 0x5c3)                # PRBS11, x^11 + x^9 + 1

# ------------------------------------------------------------------------------
# Run lengths, by count
# ------------------------------------------------------------------------------
CAL_SETTLE_PERIODS = 4                      # free-running periods ignored
CAL_COUNT_PERIODS = 4                       # free-running periods timed
SEARCH_DETUNES = (0, -6, 6)                 # detune 0 first, so the start-up lies in its window
SEARCH_WINDOW_PERIODS = 14                  # strobe periods per detune step
SEARCH_SKIP_PERIODS = 6                     # of those, left for relock
LOCK_PERIODS = 16                           # strobe periods before bits count
COMPARE_BITS = 136                          # bits simulated after lock
DUMMY_PINS = 8                              # other clk_buf loads on the spine
CAL_SLOWEST_MHZ = 300.0                     # first free-running run is long enough for this
TRAN_STEP_PS = 50.0
# KLU and a relative tolerance of 2e-3 ran a free-running deck 2.3 times
# faster than the defaults and moved its frequency by 0.3 %.
SIM_OPTIONS = ".options klu reltol=2e-3\n"
SAMPLER_INPUT_FF = 7.5                      # one sampler's input pin
PIN_CLOCK_FF = 33.0                         # one sampler and one demux4 clock pin, and wire
CLKDIV_LOAD_FF = 8 * 20.8 + 30.0            # the other pins' demux4 clkdiv pins, and wire
GEARBOX_INPUT_FF = 5.0                      # gearbox flop input and wire
DIV2_CLOCK_FF = 4.0                         # next div2's clock pin and wire
EYE_SETTLE_BITS = 12                        # channel and driver start-up
EYE_PROBE_BITS = 64
LOCK_SPREAD_UI = 0.1                        # a locked window's edge spread
LATENCY_PERIODS = 6                         # sampler, demux and divider pipeline


# The StrongARM's tail switches on its own buffered clock, 100 to 140 ps after
# the clk pin, so phases are taken at that node.
SAMPLING_CLOCK = "v(xpin.xsa.clk_local)"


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


def tx_sources(name, bits, vdd):
    """Bench serialiser for one pin: d0 launched at clk fall, d1 at clk rise."""
    even, odd = ddr_inputs(bits)
    d0 = pwl_steps(even, TX_CLOCK_START_PS + PERIOD_PS / 2 + DATA_LAUNCH_PS, PERIOD_PS, vdd)
    d1 = pwl_steps(odd, TX_CLOCK_START_PS + PERIOD_PS + DATA_LAUNCH_PS, PERIOD_PS, vdd)
    return (
        "v%s_d0 %s_d0s 0 %s\nr%s_d0 %s_d0s %s_d0 %g\n"
        "v%s_d1 %s_d1s 0 %s\nr%s_d1 %s_d1s %s_d1 %g\n"
        % (name, name, d0, name, name, name, SOURCE_OHM,
           name, name, d1, name, name, name, SOURCE_OHM)
    )


def code_bits(code):
    if not 0 <= code <= 127:
        raise ValueError("DAC code %d outside 0..127" % code)
    return [(code >> i) & 1 for i in range(7)]


def code_sources(codes, window_ps, vdd):
    """DAC bits b0..b6 through the logic's output impedance, one code per window."""
    lines = []
    for i in range(7):
        values = [code_bits(c)[i] for c in codes]
        src = pwl_steps(values, window_ps, window_ps, vdd) if len(codes) > 1 else \
            "DC %g" % (vdd * values[0])
        lines.append("vb%d bs%d 0 %s\nrb%d bs%d b%d %g" % (i, i, src, i, i, i, CODE_OHM))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Corner and simulation
# ------------------------------------------------------------------------------
class Corner:
    def __init__(self):
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if not self.header or not self.netlist:
            raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        for f in (self.header, self.netlist):
            if not Path(f).is_file():
                raise SimError("missing %s" % f)

    def includes(self):
        files = [self.header, self.netlist,
                 ROOT / "spice/levels/tx_lane.spice",
                 ROOT / "spice/levels/rx_pin.spice",
                 ROOT / "spice/levels/rx_clock.spice",
                 ROOT / "channel/interposer.spice"]
        return "".join(".include %s\n" % f for f in files)


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s+=\s+([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                     r"simulation interrupted|no such vector)", re.I)


def run_spice(corner, name, text):
    """Run one deck in its own folder and return the figures that it echoed."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        "set ngbehavior=hsa\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    text_log = (folder / "run.log").read_text(errors="replace")
    bad = [l for l in text_log.splitlines() if FAILURE.search(l)
           and not l.lstrip().startswith("*")]
    if done.returncode != 0 or bad:
        raise SimError("%s failed (exit %d): %s" % (name, done.returncode,
                                                     "; ".join(bad[:3]) or "see run.log"))
    figures = {}
    for line in text_log.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return folder, figures


def run_tool(tool, args):
    """Run one of the project's measurement tools and return its figures."""
    exe = BIN / tool
    if not exe.is_file():
        raise SimError("measurement tool %s is not built (make model)" % exe)
    done = subprocess.run([str(exe)] + [str(a) for a in args],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimError("%s failed: %s" % (tool, done.stderr.strip()[:400]))
    figures = {}
    for line in done.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
PIN_SUPPLIES = ("tx", "cb", "sa", "dm")                 # one pin's own blocks
SHARED_SUPPLIES = ("txs", "srx", "dac", "tap", "pb", "div")  # shared by the nine pins


def supplies():
    names = PIN_SUPPLIES + SHARED_SUPPLIES + ("dummy",)
    return "".join("vdd_%s vdd_%s 0 {vdd}\n" % (n, n) for n in names)


def clock_spine_load():
    """The other eight pins on the clock spine, each with its own clk_buf.

    Their samplers and demux stand in as the clock-pin capacitance that the
    victim's clk_buf drives, and the aggressors' far ends carry the victim's
    sampler input capacitance.
    """
    lines = []
    for k in range(DUMMY_PINS):
        lines.append("xcbd%d clkp clkn dcp%d dcn%d vdd_dummy 0 clk_buf" % (k, k, k))
        lines.append("cdp%d dcp%d 0 %gf" % (k, k, PIN_CLOCK_FF))
        lines.append("cdn%d dcn%d 0 %gf" % (k, k, PIN_CLOCK_FF))
    return "\n".join(lines) + "\n"


def rx_clock_instance(enable, vdd, tap):
    s0, s1 = tap & 1, (tap >> 1) & 1
    return (
        "ven en_s 0 DC %g\nren en_s en %g\n" % (vdd * enable, CODE_OHM) +
        "vs0 s0_s 0 DC %g\nrs0 s0_s s0 %g\n" % (vdd * s0, CODE_OHM) +
        "vs1 s1_s 0 DC %g\nrs1 s1_s s1 %g\n" % (vdd * s1, CODE_OHM) +
        "xclk spad vref en b0 b1 b2 b3 b4 b5 b6 s0 s1 clkp clkn clkdiv_a clkdiv_b "
        "ring_half ring_halfb strobe_half strobe_halfb vdd_srx vdd_dac vdd_tap vdd_pb vdd_div 0 rx_clock\n"
        # the later divider stages feed the logic only, so their clock pins stand in
        "cl_rh ring_half 0 %gf\ncl_rhb ring_halfb 0 %gf\ncl_sh strobe_half 0 %gf\ncl_shb strobe_halfb 0 %gf\n"
        % ((DIV2_CLOCK_FF,) * 4)
    )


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


def ring_kick(vdd):
    # the ring's symmetric operating point would sit still, so start it off balance
    return ".ic v(xclk.ph0)=0 v(xclk.ph4)=%g\n" % (vdd / 2)


def free_running_deck(corner, code, slowest_mhz):
    """Ring with injection off and the strobe pad quiet, timed over a count of periods."""
    vdd = corner.vdd
    periods = CAL_SETTLE_PERIODS + CAL_COUNT_PERIODS + 1.5
    stop_ps = periods * 1e6 / slowest_mhz
    return (
        "free-running ring at code %d\n" % code + corner.includes() + supplies() +
        vref_source(vdd) + "rsq spad vref 1k\n" +
        code_sources([code], 0, vdd) + rx_clock_instance(0, vdd, 0) + clock_spine_load() +
        ring_kick(vdd) + SIM_OPTIONS +
        ".save v(xclk.pclk)\n"
        ".control\n"
        "tran %gp %gp\n" % (TRAN_STEP_PS, stop_ps) +
        "meas tran t_first when v(xclk.pclk)=%g rise=%d\n" % (vdd / 2, CAL_SETTLE_PERIODS) +
        "meas tran t_last when v(xclk.pclk)=%g rise=%d\n" % (vdd / 2, CAL_SETTLE_PERIODS + CAL_COUNT_PERIODS) +
        "let f_free = %d / (t_last - t_first) / 1e6\n" % CAL_COUNT_PERIODS +
        "echo \"f_free_mhz = $&f_free\"\n"
        ".endc\n.end\n"
    )


def lane_deck(corner, title, codes, window_ps, tap, stop_ps, probes, wave,
              data=True, clock=True, measures="", saves=()):
    """The lane deck: TX pins, channel, strobe path, ring, taps and the victim pin.

    With data False the receive clock runs alone (victim samplers on VREF);
    with clock False the data path runs alone into samplers held in reset.
    """
    vdd = corner.vdd
    nbits = int(stop_ps / UI_PS) + 8
    victim = prbs7(nbits)
    aggr_a = lfsr_bits(AGGRESSOR_A[0], AGGRESSOR_A[1], AGGRESSOR_A[2], nbits)
    aggr_b = lfsr_bits(AGGRESSOR_B[0], AGGRESSOR_B[1], AGGRESSOR_B[2], nbits)
    text = title + "\n" + corner.includes() + supplies() + vref_source(vdd) + tx_clock(vdd)

    if data:
        # victim between two aggressors
        text += tx_sources("va", aggr_a, vdd) + tx_sources("vv", victim, vdd) + tx_sources("vb", aggr_b, vdd)
        text += "xtxa va_d0 va_d1 txck txckb tpa vdd_dummy 0 tx_lane\n"
        text += "xtxv vv_d0 vv_d1 txck txckb tpv vdd_tx 0 tx_lane\n"
        text += "xtxb vb_d0 vb_d1 txck txckb tpb vdd_dummy 0 tx_lane\n"
        text += "xch tpa tpv tpb rpa rpv rpb interposer3\n"
        victim_pad = "rpv"
    else:
        victim_pad = "vref"

    if data:
        for pad in ("rpa", "rpb"):
            text += "cl_%s %s 0 %gf\n" % (pad, pad, 2 * SAMPLER_INPUT_FF)

    if clock:
        # strobe: the same TX chain with d0 high and d1 low
        text += "rtie1 vdd_txs shi 1k\nrtie0 0 slo 1k\n"
        text += "xtxs shi slo txck txckb tps vdd_txs 0 tx_lane\n"
        text += "xchs tps spad interposer1\n"
        text += code_sources(codes, window_ps, vdd) + rx_clock_instance(1, vdd, tap)
        text += clock_spine_load()
        text += "cl_cda clkdiv_a 0 %gf\ncl_cdb clkdiv_b 0 %gf\n" % (CLKDIV_LOAD_FF, CLKDIV_LOAD_FF)
        text += ("xpin %s vref clkp clkn clkdiv_a clkdiv_b qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 "
                 "vdd_cb vdd_sa vdd_dm 0 rx_pin\n" % victim_pad)
        for q in ("qa0", "qa1", "qa2", "qa3", "qb0", "qb1", "qb2", "qb3"):
            text += "cl_%s %s 0 %gf\n" % (q, q, GEARBOX_INPUT_FF)
        text += ring_kick(vdd)
    else:
        # victim far end loaded by its two samplers held in reset
        for side in ("a", "b"):
            text += "xs%s rpv vref 0 o%s ob%s vdd_sa 0 sampler\n" % (side, side, side)
        text += "cw_rpv rpv 0 15f\n"

    kept = [p for p in probes if p.startswith("v(")] + list(saves)
    text += SIM_OPTIONS + ".save %s\n" % " ".join(kept)
    text += ".control\nset wr_singlescale\nset wr_vecnames\n"
    text += "tran %gp %gp\n" % (TRAN_STEP_PS, stop_ps)
    text += measures
    text += "wrdata %s %s\n" % (wave, " ".join(probes))
    text += ".endc\n.end\n"
    return text, victim


# ------------------------------------------------------------------------------
# Calibration by bisection of the free-running frequency
# ------------------------------------------------------------------------------
def free_running_mhz(corner, code, table):
    if code not in table:
        # the DAC is monotonic, so the fastest code measured below this one bounds its period
        below = [f for c, f in table.items() if c < code]
        slowest_mhz = 0.9 * max(below) if below else CAL_SLOWEST_MHZ
        _, fig = run_spice(corner, "cal_code%03d" % code, free_running_deck(corner, code, slowest_mhz))
        if "f_free_mhz" not in fig:
            raise SimError("no free-running frequency at code %d" % code)
        table[code] = fig["f_free_mhz"]
        print("cal: code %3d  f_free = %.1f MHz" % (code, table[code]))
    return table[code]


def calibrate(corner, target_mhz=600.0):
    """Seven-step successive approximation, then keep code or code + 1."""
    table = {}
    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        if free_running_mhz(corner, trial, table) <= target_mhz:
            code = trial
    low = free_running_mhz(corner, code, table)
    high = free_running_mhz(corner, min(code + 1, 127), table)
    if abs(high - target_mhz) < abs(low - target_mhz):
        code = min(code + 1, 127)
    return code, table[code], table


# ------------------------------------------------------------------------------
# Tap and detune search
# ------------------------------------------------------------------------------
def circular_distance(a, b, period=1.0):
    d = abs(a - b) % period
    return min(d, period - d)


def choose_setting(candidates, centre_ui):
    """Setting whose sampling phase lies nearest the eye centre, modulo 1 UI.

    candidates are (tap, detune, phase_ui). The two samplers fire 1 UI apart,
    so the map of phases is circular and a window that wraps is not cut.
    """
    if not candidates:
        raise SimError("no locked setting to choose from")
    return min(candidates, key=lambda c: (circular_distance(c[2], centre_ui), abs(c[1]), c[0]))


def eye_probe(corner):
    """Data path alone: where the eye centre lies against the TX clock."""
    stop_ps = TX_CLOCK_START_PS + (EYE_SETTLE_BITS + EYE_PROBE_BITS) * UI_PS
    text, _ = lane_deck(corner, "data path eye probe", [0], 0, 0, stop_ps,
                        ["v(txck)", "v(rpv)"], "eye.txt", clock=False)
    folder, _ = run_spice(corner, "eye_probe", text)
    return run_tool("eye_measure", [
        "--wave", folder / "eye.txt", "--signal", "v(rpv)", "--vref", corner.vdd / 2,
        "--ui-ps", UI_PS, "--ref", "v(txck)", "--vdd", corner.vdd,
        "--start-ns", (TX_CLOCK_START_PS + EYE_SETTLE_BITS * UI_PS) / 1000.0])


def clock_probe(corner, cal_code):
    """Clock path alone, tap 0, one window per detune: phase of each setting."""
    detunes = [d for d in SEARCH_DETUNES if 0 <= cal_code + d <= 127]
    window_ps = SEARCH_WINDOW_PERIODS * PERIOD_PS
    stop_ps = len(detunes) * window_ps
    taps = ["tap%d" % k for k in range(TAPS)]
    lets = "".join("let tap%d = v(xclk.ph%d) - v(xclk.ph%d)\n" % (k, k, k + 4) for k in range(TAPS))
    text, _ = lane_deck(corner, "clock path detune probe", [cal_code + d for d in detunes],
                        window_ps, 0, stop_ps, ["v(txck)", SAMPLING_CLOCK] + taps, "clock.txt",
                        data=False, measures=lets,
                        saves=["v(xclk.ph%d)" % k for k in range(2 * TAPS)])
    folder, _ = run_spice(corner, "clock_probe", text)

    candidates = []
    for w, detune in enumerate(detunes):
        window = ["--start-ns", (w * window_ps + SEARCH_SKIP_PERIODS * PERIOD_PS) / 1000.0,
                  "--stop-ns", (w + 1) * window_ps / 1000.0]
        common = ["--wave", folder / "clock.txt", "--ref", "v(txck)", "--period-ps", PERIOD_PS,
                  "--vdd", corner.vdd] + window
        clk = run_tool("edge_phase", common + ["--signal", SAMPLING_CLOCK])
        locked = clk["phase_spread_ps"] < LOCK_SPREAD_UI * UI_PS
        print("search: detune %+d  clk %.1f ps  spread %.1f ps  %s" % (
            detune, clk["phase_ps"], clk["phase_spread_ps"], "locked" if locked else "unlocked"))
        if not locked:
            continue
        ring = [run_tool("edge_phase", common + ["--signal", name, "--signal-level", 0])["phase_ps"]
                for name in taps]
        for tap in range(TAPS):
            phase_ps = clk["phase_ps"] + (ring[tap] - ring[0]) % PERIOD_PS
            candidates.append((tap, detune, (phase_ps / UI_PS) % 1.0))
    return candidates


# ------------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------------
def lane_run(corner, code, tap):
    lock_ps = TX_CLOCK_START_PS + LOCK_PERIODS * PERIOD_PS
    compare_ps = COMPARE_BITS * UI_PS
    stop_ps = lock_ps + compare_ps + LATENCY_PERIODS * PERIOD_PS
    names = PIN_SUPPLIES + SHARED_SUPPLIES
    measures = "".join(
        "meas tran q_%s integ i(vdd_%s) from=%gp to=%gp\necho \"q_%s = $&q_%s\"\n"
        % (n, n, lock_ps, lock_ps + compare_ps, n, n) for n in names)
    measures += ("meas tran t_tx0 when v(txck)=%g rise=%d\n" % (corner.vdd / 2, LOCK_PERIODS) +
                 "meas tran t_tx1 when v(txck)=%g rise=%d\n" % (corner.vdd / 2, LOCK_PERIODS + 40) +
                 "let tx_period = (t_tx1 - t_tx0) / 40\necho \"tx_period_s = $&tx_period\"\n")
    bits = ["v(q%s%d)" % (side, k) for side in ("a", "b") for k in range(4)]
    probes = ["v(txck)", "v(rpv)", "v(rpa)", "v(rpb)", SAMPLING_CLOCK, "v(clkdiv_a)", "v(clkdiv_b)"] + bits
    text, _ = lane_deck(corner, "transistor lane, code %d tap %d" % (code, tap), [code], 0, tap,
                        stop_ps, probes, "lane.txt", measures=measures,
                        saves=["i(vdd_%s)" % n for n in names])
    folder, fig = run_spice(corner, "lane", text)
    wave = folder / "lane.txt"
    for key in ["tx_period_s"] + ["q_" + n for n in names]:
        if key not in fig:
            raise SimError("lane run printed no %s" % key)

    result = {}
    result["bit_rate_gbps"] = 2.0 / fig["tx_period_s"] / 1e9
    check = run_tool("prbs_check", [
        "--wave", wave, "--vdd", corner.vdd, "--start-ns", lock_ps / 1000.0, "--seed", PRBS7_SEED,
        "--a-clkdiv", "v(clkdiv_a)", "--a-bits", ",".join(bits[:4]),
        "--b-clkdiv", "v(clkdiv_b)", "--b-bits", ",".join(bits[4:])])
    result["bits_checked"] = check["bits_checked"]
    result["bit_errors"] = check["bit_errors"]

    window = ["--start-ns", lock_ps / 1000.0, "--stop-ns", (lock_ps + compare_ps) / 1000.0]
    eye = run_tool("eye_measure", [
        "--wave", wave, "--signal", "v(rpv)", "--vref", corner.vdd / 2, "--ui-ps", UI_PS,
        "--ref", "v(txck)", "--vdd", corner.vdd, "--clk", SAMPLING_CLOCK,
        "--csv", folder / "eye.csv"] + window)
    result["eye_width_ui"] = eye["eye_width_ui"]
    result["eye_centre_ui"] = eye["eye_centre_ui"]
    result["clk_phase_ui"] = eye["clk_phase_ui"]
    # distances from the sampling edge to the eye edges, aperture not taken off
    result["sampling_left_ui"] = eye["margin_left_ui"]
    result["sampling_right_ui"] = eye["margin_right_ui"]
    edges = [run_tool("eye_measure", [
        "--wave", wave, "--signal", pad, "--vref", corner.vdd / 2, "--ui-ps", UI_PS,
        "--ref", "v(txck)", "--vdd", corner.vdd] + window)["crossings"]
        for pad in ("v(rpa)", "v(rpb)")]
    result["aggressor_edges"] = min(edges)

    # energy: the pin's own blocks, plus the shared ones over nine pins
    joules = lambda n: -fig["q_" + n] * corner.vdd
    pin_j = sum(joules(n) for n in PIN_SUPPLIES)
    shared_j = sum(joules(n) for n in SHARED_SUPPLIES)
    result["energy_pj_per_bit"] = (pin_j + shared_j / 9.0) / COMPARE_BITS * 1e12
    for n in names:
        result["energy_%s_pj_per_bit" % n] = joules(n) / COMPARE_BITS * 1e12
    return result


def main(argv):
    mode = argv[1] if len(argv) > 1 else "lane"
    if mode != "lane":
        print("usage: lane.py lane", file=sys.stderr)
        return 2
    corner = Corner()
    started = os.times()

    code, f_cal, _ = calibrate(corner)
    print("cal_code = %d" % code)
    print("cal_f_free_mhz = %.2f" % f_cal)

    eye = eye_probe(corner)
    candidates = clock_probe(corner, code)
    tap, detune, phase_ui = choose_setting(candidates, eye["eye_centre_ui"])
    print("probe_eye_centre_ui = %.4f" % eye["eye_centre_ui"])
    print("probe_eye_width_ui = %.4f" % eye["eye_width_ui"])
    print("train_tap = %d" % tap)
    print("train_detune = %d" % detune)
    print("train_phase_ui = %.4f" % phase_ui)

    result = lane_run(corner, code + detune, tap)
    for key in sorted(result):
        value = result[key]
        print(("%s = %d" if key in ("bits_checked", "bit_errors", "aggressor_edges") else "%s = %.4f")
              % (key, value))
    used = os.times()
    cpu = (used.children_user + used.children_system) - (started.children_user + started.children_system)
    print("lane_cpu_s = %.0f" % cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimError, ValueError) as err:
        print("lane: %s" % err, file=sys.stderr)
        sys.exit(1)
