#!/usr/bin/env python3
# ==============================================================================
# lane.py -- link model and transistor lane of one corner
# ==============================================================================
"""model and lane benches of titratedstrobe, command benches of the sign-off tool.

`model` measures the blocks of the corner, runs the link model with the
Verilated logic on their tables, sweeps the strobe-to-data skew over 1 UI on
the model, checks the logic's calibration code on the transistor ring and
prints the model's figures. `lane` goes on to run the whole transistor lane
at the tap and code that the logic chose and compares the PRBS7 bits, the
eye and the margins with the model. At ss the lane and the model run that
it is compared with have the data late by the sweep's worst skew.
"""

import math
import os
import re
import sys
import tomllib

import characterise
import decks
import free_running
import link
import simulate
import waveforms
from link import (PERIOD_PS, UI_PS, TX_CLOCK_START_PS, PRBS7_SEED, AGGRESSOR_A, AGGRESSOR_B,
                  SAMPLING_CLOCK, SAMPLER_INPUT_FF, SimError)

# ------------------------------------------------------------------------------
# Run lengths, by count
# ------------------------------------------------------------------------------
LOCK_PERIODS = 12                           # strobe periods from the locked state before bits count
DRIFT_LOCK_PERIODS = 20                     # the same, from a state locked at another temperature
COMPARE_BITS = 136                          # bits simulated after lock
LATENCY_PERIODS = 6                         # sampler, demux and divider pipeline
CLEAR_PERIODS = 2                           # from the end of slip_clear to the compared bits
MODEL_BITS = 1000000
MODEL_SJ_UI = 0.15
MODEL_SJ_MHZ = 5.0
MODEL_RJ_PS = 3.0
MODEL_SEED = 1
SKEW_POINTS = 32                            # strobe-to-data skews across 1 UI
SKEW_LANE_CORNER = "ss"                     # the lane runs at the model's worst skew here
DRIFT_LIMIT_UI = 0.02                       # the sampling edge's drift that proves lock
DEMUX_BITS = 8                              # bits a clkdiv period, four in each demux
SAMPLER_CLOCKS = (("a", link.SAMPLING_CLOCK), ("b", "v(xpin.xsb.clk_local)"))
RIPPLE_VARIABLE = "LANE_RIPPLE_MV"
RIPPLED_VARIABLE = "LANE_RIPPLE_SUPPLIES"
RIPPLE_FIGURES = {"eye_width_ui": "ripple_eye_ui", "margin_left_ui": "ripple_margin_left_ui",
                  "margin_right_ui": "ripple_margin_right_ui", "sampling_left_ui": "ripple_sampling_left_ui",
                  "sampling_right_ui": "ripple_sampling_right_ui", "edge_move_ui": "ripple_edge_move_ui",
                  "lock_drift_ui": "ripple_lock_drift_ui"}

LANE_OPTIONS = link.FAST_OPTIONS


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def edge_drift_ui(edges, reference):
    """Spread of the sampling edge's phase against the transmit clock over a run, in UI."""
    phases = waveforms.phases_against(edges, reference, PERIOD_PS * 1e-12)
    if len(phases) < 2:
        raise SimError("fewer than two sampling edges to measure drift on")
    return (max(phases) - min(phases)) * 1e12 / UI_PS


def margins(sampling_left_ui, sampling_right_ui, setup_ps, hold_ps):
    """Margins at the sampler: eye edges to the sampling edge, less setup on the left and hold on the right."""
    return sampling_left_ui - setup_ps / UI_PS, sampling_right_ui - hold_ps / UI_PS


def model_error_pct(model, transistor):
    """Worse side's |model - transistor| / transistor, in %, over (left, right) pairs."""
    worst = 0.0
    for m, t in zip(model, transistor):
        if not t > 0.0:
            raise SimError("transistor margin %.4f UI leaves no agreement to measure" % t)
        worst = max(worst, abs(m - t) / t * 100.0)
    return worst


def worse_margins(per_sampler):
    """Worse left and worse right margin over the samplers' (left, right) pairs."""
    if not per_sampler:
        raise SimError("no sampler margins to compare")
    return min(m[0] for m in per_sampler), min(m[1] for m in per_sampler)


def clkdiv_rate_gbps(times, values, vdd, start, stop):
    """Bit rate from the received clkdiv period over [start, stop], eight bits a period.

    clkdiv must keep toggling to within two of its periods of either end,
    so a divider that stops or starts late fails rather than reading fast.
    """
    edges = [t for t in waveforms.crossings(times, values, vdd / 2.0, True, start) if t <= stop]
    if len(edges) < 3:
        raise SimError("clkdiv has %d rising edges over the compared bits, too few for a rate" % len(edges))
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if edges[0] - start > 2 * period or stop - edges[-1] > 2 * period:
        raise SimError("clkdiv toggles from %.3f to %.3f ns only, short of the compared bits (%.3f to %.3f ns)"
                       % (edges[0] * 1e9, edges[-1] * 1e9, start * 1e9, stop * 1e9))
    return DEMUX_BITS / period / 1e9


def slip_seen_high(times, clear, seen, vdd, stop):
    """1 when slip_seen is above vdd/2 anywhere from slip_clear's fall to stop, else 0."""
    falls = waveforms.crossings(times, clear, vdd / 2.0, False)
    if not falls:
        raise SimError("slip_clear never falls, so the slip detector was never armed")
    released = falls[-1]
    if released >= stop:
        raise SimError("slip_clear falls at %.3f ns, after the compared bits" % (released * 1e9))
    window = [v for t, v in zip(times, seen) if released < t <= stop]
    if not window:
        raise SimError("no slip_seen samples between slip_clear's fall and the end of the compared bits")
    return 1 if max(window) > vdd / 2.0 else 0


def vref_kick_mv(times, values, start, stop):
    """Largest excursion of VREF from its time-weighted mean over [start, stop], and that mean, in mV and V."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(points) < 2 or points[-1][0] - points[0][0] < 0.5 * (stop - start):
        raise SimError("VREF is not written over the compared bits")
    area = sum((t1 - t0) * (v0 + v1) / 2.0 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    mean = area / (points[-1][0] - points[0][0])
    return max(abs(v - mean) for _, v in points) * 1e3, mean


def sampled_kick_mv(times, values, instants, mean):
    """Largest distance of VREF from mean at the given sampling instants, in mV."""
    if not instants:
        raise SimError("no sampling instants to read VREF at")
    return max(abs(waveforms.value_at(times, values, t) - mean) for t in instants) * 1e3


def ripple_setting(environ):
    """Ripple amplitude in mV and the rippled supplies, from LANE_RIPPLE_MV and LANE_RIPPLE_SUPPLIES."""
    names = decks.LANE_SUPPLIES
    text = environ.get(RIPPLE_VARIABLE)
    if text is None:
        if environ.get(RIPPLED_VARIABLE):
            raise ValueError("%s is set without %s" % (RIPPLED_VARIABLE, RIPPLE_VARIABLE))
        return 0.0, names
    try:
        ripple_mv = float(text)
    except ValueError:
        ripple_mv = math.nan
    if not (math.isfinite(ripple_mv) and ripple_mv > 0.0):
        raise ValueError("%s = %r is not a ripple amplitude in mV" % (RIPPLE_VARIABLE, text))
    chosen = [n.strip() for n in environ.get(RIPPLED_VARIABLE, ",".join(names)).split(",") if n.strip()]
    unknown = [n for n in chosen if n not in names]
    if not chosen or unknown:
        raise ValueError("%s = %r names no supply of the lane (%s)"
                         % (RIPPLED_VARIABLE, environ.get(RIPPLED_VARIABLE), ", ".join(names)))
    return ripple_mv, tuple(chosen)


def cal_error_pct(f_mhz):
    return abs(f_mhz - link.STROBE_MHZ) / link.STROBE_MHZ * 100.0


# ------------------------------------------------------------------------------
# What the lane simulates
# ------------------------------------------------------------------------------
KIT_PREFIX = "sky130_fd_pr__"
RING = "ilo_ring"
RING_PHASE_NETS = ["ph%d" % k for k in range(2 * link.TAPS)]

# Each drawn block and the nets that its extraction loads and its schematic
# leaves bare.
DRAWN_NETS = {
    RING:      RING_PHASE_NETS,
    "sampler": ["in", "ref", "clk", "q", "qb"],
    "tap_mux": RING_PHASE_NETS + ["clkp", "clkn"],
}
ASSIGNMENT = re.compile(r"\s*\w+\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def library_cells(config=simulate.ROOT / "signoff/lane.toml"):
    with open(config, "rb") as f:
        cells = tomllib.load(f).get("library", {}).get("cells")
    if not cells:
        raise SimError("%s lists no [library] cells" % config)
    return list(cells)


def read_subckts(path):
    """Every .subckt of a netlist as name -> list of bodies, each a list of element lines."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as err:
        raise SimError("cannot read the netlist %s: %s" % (path, err))
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SimError("%s: continuation line before any element" % path)
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise SimError("%s: .subckt inside .subckt %s" % (path, current[0] if current else "?"))
            current = (words[1], [])
        elif keyword == ".ends":
            if current is None:
                raise SimError("%s: .ends without .subckt" % path)
            subckts.setdefault(current[0], []).append(current[1])
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise SimError("%s: .subckt %s has no .ends" % (path, current[0]))
    if not subckts:
        raise SimError("%s holds no .subckt, so it is no netlist of cells" % path)
    return subckts


def element_model(line):
    """The model or subcircuit that an element line names, its last word that is no assignment."""
    words = ASSIGNMENT.sub(" ", line).split()
    return words[-1] if len(words) > 1 else ""


def kit_only(body):
    """True when every element is a kit device or a plain capacitor."""
    for line in body:
        kind = line[0].lower()
        if kind == "c":
            continue
        if kind in "xd" and element_model(line).startswith(KIT_PREFIX):
            continue
        return False
    return bool(body)


def capacitor_nets(body):
    nets = set()
    for line in body:
        if line[0].lower() == "c":
            nets.update(line.split()[1:3])
    return nets


def netlist_proof(path, cells):
    """Leaf blocks on kit devices only, and which drawn blocks carry extracted capacitors.

    Returns the count of leaf blocks defined once on kit devices, 1 when the
    ring carries its extracted capacitors, the count of drawn blocks that do,
    and the cells that are missing or not on kit devices.
    """
    subckts = read_subckts(path)
    present = [c for c in cells if len(subckts.get(c, [])) == 1 and kit_only(subckts[c][0])]
    extracted = [c for c, nets in DRAWN_NETS.items()
                 if c in present and set(nets) <= capacitor_nets(subckts[c][0])]
    return len(present), int(RING in extracted), len(extracted), [c for c in cells if c not in present]


# ------------------------------------------------------------------------------
# Link model
# ------------------------------------------------------------------------------
MODEL_KEYS = ("cal_code", "cal_done", "cal_timeout", "lock_low_code", "lock_high_code", "train_tap",
              "train_code", "train_phase_ui", "train_done", "train_fail", "model_eye_width_ui",
              "model_margin_left_ui", "model_margin_right_ui", "model_sampling_ui", "model_eye_centre_ui",
              "jtol_errors", "jtol_bits", "jtol_sj_ui", "jtol_sj_mhz", "jtol_rj_ps")
MODEL_COUNTS = ("cal_code", "cal_done", "cal_timeout", "lock_low_code", "lock_high_code", "train_tap",
                "train_code", "train_done", "train_fail", "jtol_errors", "jtol_bits")


def link_model(corner, skew_ui=0.0):
    """Training and the jitter run, with the data skew_ui late against the strobe."""
    figures = simulate.run_tool("link_model", [
        "--tables", corner.folder / "tables", "--bits", MODEL_BITS, "--sj-ui", MODEL_SJ_UI,
        "--sj-mhz", MODEL_SJ_MHZ, "--rj-ps", MODEL_RJ_PS, "--seed", MODEL_SEED,
        "--trace", corner.folder / "training_trace.txt", "--skew", skew_ui])
    missing = [k for k in MODEL_KEYS + ("skew_ui",) if k not in figures]
    if missing:
        raise SimError("link_model printed no %s" % ", ".join(missing))
    if abs(figures["skew_ui"] - skew_ui) > 1e-5:
        raise SimError("link_model ran at a skew of %.5f UI, not %.5f" % (figures["skew_ui"], skew_ui))
    return figures


SWEEP_KEYS = ("skew_centring_error_ui", "skew_eye_centre_error_ui", "skew_margin_ui", "skew_worst_ui")


def skew_sweep(corner):
    """Training at SKEW_POINTS skews across 1 UI, with the table of each written beside the run."""
    figures = simulate.run_tool("link_model", [
        "--tables", corner.folder / "tables", "--skew-sweep", corner.folder / "skew_sweep.txt",
        "--skew-points", SKEW_POINTS])
    return sweep_figures(figures)


def sweep_figures(figures):
    """The sweep's figures, checked: every point trained, or else only the count of failures."""
    for key in ("skew_points", "skew_train_failures"):
        if key not in figures:
            raise SimError("link_model --skew-sweep printed no %s" % key)
    if figures["skew_points"] != SKEW_POINTS:
        raise SimError("the skew sweep ran %d points, not %d" % (figures["skew_points"], SKEW_POINTS))
    if figures["skew_train_failures"] == 0:
        missing = [k for k in SWEEP_KEYS if k not in figures]
        if missing:
            raise SimError("link_model --skew-sweep printed no %s" % ", ".join(missing))
    return figures


def lane_skew_ui(mode, corner_name, sweep):
    """The skew that the lane runs at: the sweep's worst at SKEW_LANE_CORNER, else none."""
    if mode != "lane" or corner_name != SKEW_LANE_CORNER:
        return 0.0
    if sweep["skew_train_failures"] != 0:
        raise SimError("training failed at %d of the %d skews, so the lane has no worst skew to run at"
                       % (sweep["skew_train_failures"], sweep["skew_points"]))
    return sweep["skew_worst_ui"]


SHIFT_VARIABLE = "LANE_DATA_SHIFT_UI"


def data_shift_ps(skew_ui, environ):
    """Transmitted data late against the strobe: the lane's skew plus make margin's shift, in ps."""
    return (skew_ui + float(environ.get(SHIFT_VARIABLE, "0"))) * UI_PS


def trained(model):
    return model["cal_done"] == 1 and model["train_done"] == 1 and model["train_fail"] == 0


CALIBRATION_KEYS = ("cal_code", "cal_count", "cal_done", "cal_timeout", "no_strobe")


def link_model_calibration(corner):
    """The logic's calibration alone, on the corner and f(code) tables."""
    figures = simulate.run_tool("link_model", ["--tables", corner.folder / "tables", "--cal-only"])
    missing = [k for k in CALIBRATION_KEYS if k not in figures]
    if missing:
        raise SimError("link_model --cal-only printed no %s" % ", ".join(missing))
    return figures


def calibration_check(corner, found, code):
    """Free-running frequency at the logic's calibration code, default tolerance."""
    rail = waveforms.interpolate(sorted(found.rails.items()), code)
    run = free_running.FreeRun(corner, "cal_check", code, rail, link.EXACT_OPTIONS, link.EXACT_EVENTS)
    try:
        f_mhz, _ = run.measure(code, found.f_mhz(code))
    finally:
        run.close()
    return f_mhz


# ------------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------------
RUN_TEMP_VARIABLE = "LANE_RUN_TEMP_C"
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)


def run_corner(corner, environ):
    """The corner that the lane runs at: this one, or at LANE_RUN_TEMP_C with the same codes.

    Only the deck's .temp moves, and with DRIFT_XHIGH_TC the res_xhigh_po
    bodies are rescaled for the run's temperature.
    """
    text = environ.get(RUN_TEMP_VARIABLE)
    if not text:
        return corner
    temp_c = float(text)
    if not -40.0 <= temp_c <= 150.0:
        raise ValueError("%s = %r is no temperature in C" % (RUN_TEMP_VARIABLE, text))
    header = open(corner.header).read()
    if len(TEMP_LINE.findall(header)) != 1:
        raise SimError("the header %s holds no single .temp line" % corner.header)
    folder = corner.folder / "run_temp"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(TEMP_LINE.sub(".temp %g" % temp_c, header))
    env = dict(environ)
    env.update({"SIGNOFF_HEADER": str(path), "SIGNOFF_TEMP": "%g" % temp_c, "SIGNOFF_DIR": str(folder)})
    return simulate.Corner(env)


def lane_netlist(corner, code, tap, state, stop_ps, shift_ps=0.0, ripple=(0.0, None)):
    """The lane: TX pins, channel, strobe path, ring, taps, the spine and the victim pin."""
    vdd = corner.vdd
    nbits = int(stop_ps / UI_PS) + 8
    victim = link.prbs7(nbits)
    aggr_a = link.lfsr_bits(AGGRESSOR_A[0], AGGRESSOR_A[1], AGGRESSOR_A[2], nbits)
    aggr_b = link.lfsr_bits(AGGRESSOR_B[0], AGGRESSOR_B[1], AGGRESSOR_B[2], nbits)
    text = ("transistor lane, code %d tap %d\n" % (code, tap) + corner.includes() +
            decks.supplies(ripple_mv=ripple[0], rippled=ripple[1]) + decks.vref_source(vdd) + decks.tx_clock(vdd))

    # victim between two aggressors, on a clock of their own when moved
    clock = "txck txckb"
    if shift_ps:
        text += decks.data_clock(vdd, shift_ps)
        clock = "dck dckb"
    text += (link.tx_sources("va", aggr_a, vdd, shift_ps) + link.tx_sources("vv", victim, vdd, shift_ps) +
             link.tx_sources("vb", aggr_b, vdd, shift_ps))
    text += "xtxa va_d0 va_d1 %s tpa vdd_dummy 0 tx_lane\n" % clock
    text += "xtxv vv_d0 vv_d1 %s tpv vdd_tx 0 tx_lane\n" % clock
    text += "xtxb vb_d0 vb_d1 %s tpb vdd_dummy 0 tx_lane\n" % clock
    text += "xch tpa tpv tpb rpa rpv rpb vdd_io interposer3\n"
    for pad in ("rpa", "rpb"):
        text += "cl_%s %s 0 %gf\n" % (pad, pad, 2 * SAMPLER_INPUT_FF)

    # strobe, ring and clock spine
    text += decks.strobe_path()
    lock_ps, _, _ = lane_times_ps()
    text += link.code_sources(code, vdd) + decks.rx_clock_instance(1, vdd, tap, lock_ps - CLEAR_PERIODS * PERIOD_PS)
    text += decks.clock_spine(True, corner.netlist, replicas=True) + decks.replica_samplers("rpa", corner.netlist)
    text += decks.victim_pin("rpv")
    text += decks.ring_state_ic(state)
    return text + LANE_OPTIONS, victim


def lane_times_ps():
    """Start of the compared bits, their length and the end of the lane run, in ps."""
    periods = DRIFT_LOCK_PERIODS if os.environ.get(RUN_TEMP_VARIABLE) else LOCK_PERIODS
    lock_ps = TX_CLOCK_START_PS + periods * PERIOD_PS
    compare_ps = COMPARE_BITS * UI_PS
    return lock_ps, compare_ps, lock_ps + compare_ps + LATENCY_PERIODS * PERIOD_PS


def lane_run(corner, code, tap, state, sampler, shift_ps=0.0, ripple=(0.0, None)):
    lock_ps, compare_ps, stop_ps = lane_times_ps()
    names = decks.PIN_SUPPLIES + decks.SHARED_SUPPLIES
    measures = "".join(
        "meas tran q_%s integ i(vdd_%s) from=%gp to=%gp\necho \"q_%s = $&q_%s\"\n"
        % (n, n, lock_ps, lock_ps + compare_ps, n, n) for n in names)
    bits = ["v(q%s%d)" % (side, k) for side in ("a", "b") for k in range(4)]
    # the slip detector's inputs are written for reading, and print no figure
    probes = (["v(txck)", "v(rpv)", "v(rpa)", "v(rpb)"] + [clk for _, clk in SAMPLER_CLOCKS] +
              ["v(clkdiv_a)", "v(clkdiv_b)"] + bits +
              ["v(strobe_half)", "v(ring_half)", "v(slip_clear)", "v(slip_seen)", "v(vref)"])
    text, _ = lane_netlist(corner, code, tap, state, stop_ps, shift_ps, ripple)
    text += decks.batch_tail(stop_ps, probes, "lane.txt", measures, ["i(vdd_%s)" % n for n in names])
    folder, fig = simulate.run_spice(corner, "lane", text)
    wave_path = folder / "lane.txt"
    for key in ["q_" + n for n in names]:
        if key not in fig:
            raise SimError("lane run printed no %s" % key)

    result = {}
    check = simulate.run_tool("prbs_check", [
        "--wave", wave_path, "--vdd", corner.vdd, "--start-ns", lock_ps / 1000.0, "--seed", PRBS7_SEED,
        "--a-clkdiv", "v(clkdiv_a)", "--a-bits", ",".join(bits[:4]),
        "--b-clkdiv", "v(clkdiv_b)", "--b-bits", ",".join(bits[4:])])
    result["bits_checked"] = check["bits_checked"]
    result["bit_errors"] = check["bit_errors"]

    # both samplers against the eye at the pad, each less setup and hold
    window = ["--start-ns", lock_ps / 1000.0, "--stop-ns", (lock_ps + compare_ps) / 1000.0]
    per_sampler = []
    for side, clk in SAMPLER_CLOCKS:
        eye = simulate.run_tool("eye_measure", [
            "--wave", wave_path, "--signal", "v(rpv)", "--vref", corner.vdd / 2, "--ui-ps", UI_PS,
            "--ref", "v(txck)", "--vdd", corner.vdd, "--clk", clk] +
            (["--csv", folder / "eye.csv"] if side == "a" else []) + window)
        left, right = margins(eye["margin_left_ui"], eye["margin_right_ui"], sampler["setup_ps"], sampler["hold_ps"])
        result["margin_%s_left_ui" % side] = left
        result["margin_%s_right_ui" % side] = right
        result["clk_phase_%s_ui" % side] = eye["clk_phase_ui"]
        per_sampler.append((left, right))
        if side == "a":
            result["eye_width_ui"] = eye["eye_width_ui"]
            result["eye_centre_ui"] = eye["eye_centre_ui"]
            result["clk_phase_ui"] = eye["clk_phase_ui"]
            # distances from the sampling edge to the eye edges, aperture not taken off
            result["sampling_left_ui"] = eye["margin_left_ui"]
            result["sampling_right_ui"] = eye["margin_right_ui"]
            result["train_offset_ui"] = waveforms.circular_distance(eye["clk_phase_ui"], eye["eye_centre_ui"])
    result["margin_left_ui"], result["margin_right_ui"] = worse_margins(per_sampler)
    edges = [simulate.run_tool("eye_measure", [
        "--wave", wave_path, "--signal", pad, "--vref", corner.vdd / 2, "--ui-ps", UI_PS,
        "--ref", "v(txck)", "--vdd", corner.vdd] + window)["crossings"]
        for pad in ("v(rpa)", "v(rpb)")]
    result["aggressor_edges"] = min(edges)

    # under ripple, the eye as each sampler's own clock sees it
    if ripple[0]:
        folded = simulate.run_tool("sampler_eye", [
            "--wave", wave_path, "--signal", "v(rpv)", "--vref", "v(vref)",
            "--clk", ",".join(clk for _, clk in SAMPLER_CLOCKS), "--ref", "v(txck)", "--ui-ps", UI_PS,
            "--vdd", corner.vdd, "--setup-ps", sampler["setup_ps"], "--hold-ps", sampler["hold_ps"],
            "--period-ns", 1e3 / decks.RIPPLE_MHZ] + window)
        missing = [k for k in RIPPLE_FIGURES if k not in folded]
        if missing:
            raise SimError("sampler_eye printed no %s" % ", ".join(missing))
        for key, name in RIPPLE_FIGURES.items():
            result[name] = folded[key]

    # lock proof and far-end pad extremes over the compared bits
    wave = waveforms.read_wave(wave_path)
    times = wave["time"]
    start, stop = lock_ps * 1e-12, (lock_ps + compare_ps) * 1e-12
    reference = waveforms.crossings(times, wave["v(txck)"], corner.vdd / 2.0, True)
    sampling = [t for t in waveforms.crossings(times, wave[SAMPLING_CLOCK], corner.vdd / 2.0, True, start) if t <= stop]
    result["lock_drift_ui"] = edge_drift_ui(sampling, reference)
    pad = [v for t, v in zip(times, wave["v(rpv)"]) if start <= t <= stop]
    result["pad_min_v"] = min(pad)
    result["pad_max_v"] = max(pad)

    # received rate, slip detector and the kick on VREF over the compared bits
    result["bit_rate_gbps"] = clkdiv_rate_gbps(times, wave["v(clkdiv_a)"], corner.vdd, start, stop)
    result["slip_seen_high"] = slip_seen_high(times, wave["v(slip_clear)"], wave["v(slip_seen)"], corner.vdd, stop)
    result["vref_kick_mv"], vref_mean = vref_kick_mv(times, wave["v(vref)"], start, stop)
    result["vref_shift_mv"] = (vref_mean - corner.vdd / 2.0) * 1e3
    instants = [t for _, clk in SAMPLER_CLOCKS
                for t in waveforms.crossings(times, wave[clk], corner.vdd / 2.0, True, start) if t <= stop]
    result["vref_sampled_kick_mv"] = sampled_kick_mv(times, wave["v(vref)"], instants, vref_mean)

    # energy: the pin's own blocks, plus the shared ones over nine pins
    joules = lambda n: -fig["q_" + n] * corner.vdd
    pin_j = sum(joules(n) for n in decks.PIN_SUPPLIES)
    shared_j = sum(joules(n) for n in decks.SHARED_SUPPLIES)
    result["energy_pj_per_bit"] = (pin_j + shared_j / 9.0) / COMPARE_BITS * 1e12
    for n in names:
        result["energy_%s_pj_per_bit" % n] = joules(n) / COMPARE_BITS * 1e12
    return result


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
COUNTS = ("bits_checked", "bit_errors", "aggressor_edges", "slip_seen_high")


def show(name, value, count=False):
    print(("%s = %d" if count else "%s = %.4f") % (name, value))


def show_cpu(mode, started):
    """The bench's own CPU and that of the characterisation stages it took from another bench."""
    show("%s_cpu_s" % mode, simulate.children_cpu_s() - started)
    show("shared_cpu_s", characterise.shared_cpu_s)


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    if mode not in ("model", "lane"):
        print("usage: [%s=1.6] lane.py model|lane" % link.RATE_VARIABLE, file=sys.stderr)
        return 2
    corner = simulate.Corner()
    ripple = ripple_setting(os.environ)
    started = simulate.children_cpu_s()

    # the netlist must hold every leaf block on kit devices, the drawn ones extracted
    blocks, ring, drawn, short = netlist_proof(corner.netlist, library_cells())
    show("netlist_leaf_blocks", blocks, True)
    show("ring_extracted", ring, True)
    show("drawn_extracted", drawn, True)
    if short or drawn < len(DRAWN_NETS):
        raise SimError("the netlist %s lacks %s on kit devices, and %d of the %d drawn blocks (%s) carry "
                       "extracted capacitors" % (corner.netlist, ", ".join(short) or "nothing", drawn,
                                                 len(DRAWN_NETS), ", ".join(DRAWN_NETS)))

    # The logic calibrates on the f(code) table first, so a ring that cannot
    # be calibrated still reports its calibration row before lock is needed.
    found = characterise.characterise_free_running(corner)
    calibration = link_model_calibration(corner)
    f_cal = calibration_check(corner, found, int(calibration["cal_code"]))
    if calibration["cal_done"] != 1:
        for key in CALIBRATION_KEYS:
            show(key, calibration[key], True)
        show("cal_f_free_mhz", f_cal)
        show("cal_error_pct", cal_error_pct(f_cal))
        show_cpu(mode, started)
        print("lane: the logic did not calibrate (cal_timeout %d, no_strobe %d), so lock, training and the "
              "jitter run were not measured" % (calibration["cal_timeout"], calibration["no_strobe"]),
              file=sys.stderr)
        return 0

    characterise.characterise_locked(corner, found, data=True)
    show("char_cal_code", found.cal_code, True)
    show("char_lock_low_code", found.lock_low, True)
    show("char_lock_high_code", found.lock_high, True)
    show("sampling_delay_ps", found.delay_ps)
    for key in ("offset_mv", "setup_ps", "hold_ps"):
        show("sampler_%s" % key, found.sampler[key])

    # skew sweep on the model; at ss the lane runs at its worst skew
    before = simulate.children_cpu_s()
    sweep = skew_sweep(corner)
    show("skew_sweep_cpu_s", simulate.children_cpu_s() - before)
    show("skew_points", sweep["skew_points"], True)
    show("skew_train_failures", sweep["skew_train_failures"], True)
    for key in SWEEP_KEYS:
        if key in sweep:
            show(key, sweep[key])
    if sweep["skew_train_failures"]:
        print("lane: training failed at %d of the %d skews, so the sweep's centring error and margin were not "
              "measured" % (sweep["skew_train_failures"], sweep["skew_points"]), file=sys.stderr)
    skew_ui = lane_skew_ui(mode, corner.name, sweep)

    watch = characterise.Stopwatch()
    model = link_model(corner, skew_ui)
    watch.lap("link model")
    if not trained(model):
        # A ring that calibrates but cannot train reports its calibration row,
        # and the rows that need training are left unmeasured.
        for key in MODEL_KEYS:
            if not key.startswith(("jtol_", "model_")):
                show(key, model[key], key in MODEL_COUNTS)
        show("cal_f_free_mhz", f_cal)
        show("cal_error_pct", cal_error_pct(f_cal))
        show_cpu(mode, started)
        print("lane: the logic did not train on the model (train_done %d, train_fail %d), so the jitter run "
              "and the lane were not measured" % (model["train_done"], model["train_fail"]), file=sys.stderr)
        return 0
    for key in MODEL_KEYS:
        show(key, model[key], key in MODEL_COUNTS)
    if model["cal_code"] != calibration["cal_code"]:
        raise SimError("the full model run calibrated to code %d, the calibration run to %d"
                       % (model["cal_code"], calibration["cal_code"]))
    show("cal_f_free_mhz", f_cal)
    show("cal_error_pct", cal_error_pct(f_cal))

    if mode == "lane":
        code, tap = int(model["train_code"]), int(model["train_tap"])
        start = found.row_nearest(code)
        print("lane: code %d tap %d, started from the locked state at code %d" % (code, tap, start.code))
        show("lane_skew_ui", skew_ui)
        if os.environ.get(SHIFT_VARIABLE):
            show("data_shift_ui", float(os.environ[SHIFT_VARIABLE]))
        running = run_corner(corner, os.environ)
        if running is not corner:
            show("run_temp_c", running.temp)
            show("lock_periods", DRIFT_LOCK_PERIODS, True)
        if ripple[0]:
            show("ripple_mv", ripple[0])
            show("ripple_mhz", decks.RIPPLE_MHZ)
            print("lane: %g mV of ripple on vdd_%s" % (ripple[0], ", vdd_".join(ripple[1])))
        result = lane_run(running, code, tap, start.ring_ic, found.sampler, data_shift_ps(skew_ui, os.environ),
                          ripple)
        watch.lap("lane")
        if not ripple[0]:
            result["margin_model_error_pct"] = model_error_pct(
                (model["model_margin_left_ui"], model["model_margin_right_ui"]),
                (result["margin_left_ui"], result["margin_right_ui"]))
        for key in sorted(result):
            show(key, result[key], key in COUNTS)

        # Under ripple the edge moves within each ripple period by design, so
        # lock is proven from whole periods at both ends of the compared bits.
        if ripple[0]:
            show("ripple_bits", result["bits_checked"], True)
            show("ripple_bit_errors", result["bit_errors"], True)
            if result["ripple_lock_drift_ui"] > DRIFT_LIMIT_UI:
                show_cpu(mode, started)
                raise SimError("the sampling edge's mean phase moved %.4f UI from the first ripple period to the "
                               "last, so the ring was not locked" % result["ripple_lock_drift_ui"])
        elif result["lock_drift_ui"] >= DRIFT_LIMIT_UI:
            show_cpu(mode, started)
            raise SimError("the sampling edge drifted %.4f UI over the compared bits, so the ring was not "
                           "locked" % result["lock_drift_ui"])
    show_cpu(mode, started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimError, ValueError) as err:
        print("lane: %s" % err, file=sys.stderr)
        sys.exit(1)
