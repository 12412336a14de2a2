#!/usr/bin/env python3
# ==============================================================================
# lane.py -- link model and transistor lane of one corner
# ==============================================================================
"""model and lane benches of titratedstrobe, command benches of the sign-off tool.

`model` measures the blocks of the corner, runs the link model with the
Verilated logic on their tables, checks the logic's calibration code on the
transistor ring and prints the model's figures. `lane` goes on to run the
whole transistor lane at the tap and code that the logic chose and compares
the PRBS7 bits, the eye and the margins with the model.
"""

import math
import os
import sys

import characterise as ch
from characterise import (PERIOD_PS, UI_PS, TX_CLOCK_START_PS, PRBS7_SEED, AGGRESSOR_A, AGGRESSOR_B,
                          SAMPLING_CLOCK, SAMPLER_INPUT_FF, SimError)

# ------------------------------------------------------------------------------
# Run lengths, by count
# ------------------------------------------------------------------------------
LOCK_PERIODS = 8                            # strobe periods from the locked state before bits count
COMPARE_BITS = 136                          # bits simulated after lock
LATENCY_PERIODS = 6                         # sampler, demux and divider pipeline
CLEAR_PERIODS = 2                           # from the end of slip_clear to the compared bits
MODEL_BITS = 1000000
MODEL_SJ_UI = 0.15
MODEL_SJ_MHZ = 5.0
MODEL_RJ_PS = 3.0
MODEL_SEED = 1
DRIFT_LIMIT_UI = 0.02                       # the sampling edge's drift that proves lock

LANE_OPTIONS = ch.FAST_OPTIONS


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def edge_drift_ui(edges, reference):
    """Spread of the sampling edge's phase against the transmit clock over a run, in UI."""
    phases = ch.phases_against(edges, reference, PERIOD_PS * 1e-12)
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


def circular_distance(a, b, period=1.0):
    d = abs(a - b) % period
    return min(d, period - d)


def cal_error_pct(f_mhz):
    return abs(f_mhz - ch.STROBE_MHZ) / ch.STROBE_MHZ * 100.0


# ------------------------------------------------------------------------------
# Link model
# ------------------------------------------------------------------------------
MODEL_KEYS = ("cal_code", "cal_done", "cal_timeout", "lock_low_code", "lock_high_code", "train_tap",
              "train_code", "train_phase_ui", "train_done", "train_fail", "model_eye_width_ui",
              "model_margin_left_ui", "model_margin_right_ui", "model_sampling_ui", "model_eye_centre_ui",
              "jtol_errors", "jtol_bits", "jtol_sj_ui", "jtol_sj_mhz", "jtol_rj_ps")
MODEL_COUNTS = ("cal_code", "cal_done", "cal_timeout", "lock_low_code", "lock_high_code", "train_tap",
                "train_code", "train_done", "train_fail", "jtol_errors", "jtol_bits")


def link_model(corner):
    figures = ch.run_tool("link_model", [
        "--tables", corner.folder / "tables", "--bits", MODEL_BITS, "--sj-ui", MODEL_SJ_UI,
        "--sj-mhz", MODEL_SJ_MHZ, "--rj-ps", MODEL_RJ_PS, "--seed", MODEL_SEED,
        "--trace", corner.folder / "training_trace.txt"])
    missing = [k for k in MODEL_KEYS if k not in figures]
    if missing:
        raise SimError("link_model printed no %s" % ", ".join(missing))
    return figures


def trained(model):
    return model["cal_done"] == 1 and model["train_done"] == 1 and model["train_fail"] == 0


CALIBRATION_KEYS = ("cal_code", "cal_count", "cal_done", "cal_timeout", "no_strobe")


def link_model_calibration(corner):
    """The logic's calibration alone, on the corner and f(code) tables."""
    figures = ch.run_tool("link_model", ["--tables", corner.folder / "tables", "--cal-only"])
    missing = [k for k in CALIBRATION_KEYS if k not in figures]
    if missing:
        raise SimError("link_model --cal-only printed no %s" % ", ".join(missing))
    return figures


def calibration_check(corner, found, code):
    """Free-running frequency at the logic's calibration code, default tolerance."""
    rail = ch.interpolate(sorted(found.rails.items()), code)
    run = ch.FreeRun(corner, "cal_check", code, rail, ch.EXACT_OPTIONS, ch.EXACT_EVENTS)
    try:
        f_mhz, _ = run.measure(code, found.f_mhz(code))
    finally:
        run.close()
    return f_mhz


# ------------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------------
def lane_netlist(corner, code, tap, state, stop_ps, shift_ps=0.0):
    """The lane: TX pins, channel, strobe path, ring, taps, the spine and the victim pin."""
    vdd = corner.vdd
    nbits = int(stop_ps / UI_PS) + 8
    victim = ch.prbs7(nbits)
    aggr_a = ch.lfsr_bits(AGGRESSOR_A[0], AGGRESSOR_A[1], AGGRESSOR_A[2], nbits)
    aggr_b = ch.lfsr_bits(AGGRESSOR_B[0], AGGRESSOR_B[1], AGGRESSOR_B[2], nbits)
    text = ("transistor lane, code %d tap %d\n" % (code, tap) + corner.includes() + ch.supplies() +
            ch.vref_source(vdd) + ch.tx_clock(vdd))

    # victim between two aggressors, on a clock of their own when moved
    clock = "txck txckb"
    if shift_ps:
        text += ch.data_clock(vdd, shift_ps)
        clock = "dck dckb"
    text += (ch.tx_sources("va", aggr_a, vdd, shift_ps) + ch.tx_sources("vv", victim, vdd, shift_ps) +
             ch.tx_sources("vb", aggr_b, vdd, shift_ps))
    text += "xtxa va_d0 va_d1 %s tpa vdd_dummy 0 tx_lane\n" % clock
    text += "xtxv vv_d0 vv_d1 %s tpv vdd_tx 0 tx_lane\n" % clock
    text += "xtxb vb_d0 vb_d1 %s tpb vdd_dummy 0 tx_lane\n" % clock
    text += "xch tpa tpv tpb rpa rpv rpb vdd_io interposer3\n"
    for pad in ("rpa", "rpb"):
        text += "cl_%s %s 0 %gf\n" % (pad, pad, 2 * SAMPLER_INPUT_FF)

    # strobe, ring and clock spine
    text += ch.strobe_path()
    lock_ps, _, _ = lane_times_ps()
    text += ch.code_sources(code, vdd) + ch.rx_clock_instance(1, vdd, tap, lock_ps - CLEAR_PERIODS * PERIOD_PS)
    text += ch.clock_spine(True) + ch.victim_pin("rpv")
    text += ch.ring_state_ic(state)
    return text + LANE_OPTIONS, victim


def lane_times_ps():
    """Start of the compared bits, their length and the end of the lane run, in ps."""
    lock_ps = TX_CLOCK_START_PS + LOCK_PERIODS * PERIOD_PS
    compare_ps = COMPARE_BITS * UI_PS
    return lock_ps, compare_ps, lock_ps + compare_ps + LATENCY_PERIODS * PERIOD_PS


def lane_run(corner, code, tap, state, sampler, shift_ps=0.0):
    lock_ps, compare_ps, stop_ps = lane_times_ps()
    names = ch.PIN_SUPPLIES + ch.SHARED_SUPPLIES
    measures = "".join(
        "meas tran q_%s integ i(vdd_%s) from=%gp to=%gp\necho \"q_%s = $&q_%s\"\n"
        % (n, n, lock_ps, lock_ps + compare_ps, n, n) for n in names)
    measures += ("meas tran t_tx0 when v(txck)=%g rise=%d\n" % (corner.vdd / 2, LOCK_PERIODS) +
                 "meas tran t_tx1 when v(txck)=%g rise=%d\n" % (corner.vdd / 2, LOCK_PERIODS + 40) +
                 "let tx_period = (t_tx1 - t_tx0) / 40\necho \"tx_period_s = $&tx_period\"\n")
    bits = ["v(q%s%d)" % (side, k) for side in ("a", "b") for k in range(4)]
    # the slip detector's inputs and flag are written for reading, and print no figure
    probes = (["v(txck)", "v(rpv)", "v(rpa)", "v(rpb)", SAMPLING_CLOCK, "v(clkdiv_a)", "v(clkdiv_b)"] + bits +
              ["v(xclk.sp)", "v(xclk.pslip)", "v(slip_seen)"])
    text, _ = lane_netlist(corner, code, tap, state, stop_ps, shift_ps)
    text += ch.batch_tail(stop_ps, probes, "lane.txt", measures, ["i(vdd_%s)" % n for n in names])
    folder, fig = ch.run_spice(corner, "lane", text)
    wave_path = folder / "lane.txt"
    for key in ["tx_period_s"] + ["q_" + n for n in names]:
        if key not in fig:
            raise SimError("lane run printed no %s" % key)

    result = {}
    result["bit_rate_gbps"] = 2.0 / fig["tx_period_s"] / 1e9
    check = ch.run_tool("prbs_check", [
        "--wave", wave_path, "--vdd", corner.vdd, "--start-ns", lock_ps / 1000.0, "--seed", PRBS7_SEED,
        "--a-clkdiv", "v(clkdiv_a)", "--a-bits", ",".join(bits[:4]),
        "--b-clkdiv", "v(clkdiv_b)", "--b-bits", ",".join(bits[4:])])
    result["bits_checked"] = check["bits_checked"]
    result["bit_errors"] = check["bit_errors"]

    window = ["--start-ns", lock_ps / 1000.0, "--stop-ns", (lock_ps + compare_ps) / 1000.0]
    eye = ch.run_tool("eye_measure", [
        "--wave", wave_path, "--signal", "v(rpv)", "--vref", corner.vdd / 2, "--ui-ps", UI_PS,
        "--ref", "v(txck)", "--vdd", corner.vdd, "--clk", SAMPLING_CLOCK,
        "--csv", folder / "eye.csv"] + window)
    result["eye_width_ui"] = eye["eye_width_ui"]
    result["eye_centre_ui"] = eye["eye_centre_ui"]
    result["clk_phase_ui"] = eye["clk_phase_ui"]
    # distances from the sampling edge to the eye edges, aperture not taken off
    result["sampling_left_ui"] = eye["margin_left_ui"]
    result["sampling_right_ui"] = eye["margin_right_ui"]
    result["margin_left_ui"], result["margin_right_ui"] = margins(
        eye["margin_left_ui"], eye["margin_right_ui"], sampler["setup_ps"], sampler["hold_ps"])
    result["train_offset_ui"] = circular_distance(eye["clk_phase_ui"], eye["eye_centre_ui"])
    edges = [ch.run_tool("eye_measure", [
        "--wave", wave_path, "--signal", pad, "--vref", corner.vdd / 2, "--ui-ps", UI_PS,
        "--ref", "v(txck)", "--vdd", corner.vdd] + window)["crossings"]
        for pad in ("v(rpa)", "v(rpb)")]
    result["aggressor_edges"] = min(edges)

    # lock proof and far-end pad extremes over the compared bits
    wave = ch.read_wave(wave_path)
    times = wave["time"]
    start, stop = lock_ps * 1e-12, (lock_ps + compare_ps) * 1e-12
    reference = ch.crossings(times, wave["v(txck)"], corner.vdd / 2.0, True)
    sampling = [t for t in ch.crossings(times, wave[SAMPLING_CLOCK], corner.vdd / 2.0, True, start) if t <= stop]
    result["lock_drift_ui"] = edge_drift_ui(sampling, reference)
    pad = [v for t, v in zip(times, wave["v(rpv)"]) if start <= t <= stop]
    result["pad_min_v"] = min(pad)
    result["pad_max_v"] = max(pad)

    # energy: the pin's own blocks, plus the shared ones over nine pins
    joules = lambda n: -fig["q_" + n] * corner.vdd
    pin_j = sum(joules(n) for n in ch.PIN_SUPPLIES)
    shared_j = sum(joules(n) for n in ch.SHARED_SUPPLIES)
    result["energy_pj_per_bit"] = (pin_j + shared_j / 9.0) / COMPARE_BITS * 1e12
    for n in names:
        result["energy_%s_pj_per_bit" % n] = joules(n) / COMPARE_BITS * 1e12
    return result


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
COUNTS = ("bits_checked", "bit_errors", "aggressor_edges")


def show(name, value, count=False):
    print(("%s = %d" if count else "%s = %.4f") % (name, value))


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    if mode not in ("model", "lane"):
        print("usage: [%s=1.6] lane.py model|lane" % ch.RATE_VARIABLE, file=sys.stderr)
        return 2
    corner = ch.Corner()
    started = ch.children_cpu_s()

    # The logic calibrates on the f(code) table first, so a ring that cannot
    # be calibrated still reports its calibration row before lock is needed.
    found = ch.characterise_free_running(corner)
    calibration = link_model_calibration(corner)
    f_cal = calibration_check(corner, found, int(calibration["cal_code"]))
    if calibration["cal_done"] != 1:
        for key in CALIBRATION_KEYS:
            show(key, calibration[key], True)
        show("cal_f_free_mhz", f_cal)
        show("cal_error_pct", cal_error_pct(f_cal))
        show("%s_cpu_s" % mode, ch.children_cpu_s() - started)
        print("lane: the logic did not calibrate (cal_timeout %d, no_strobe %d), so lock, training and the "
              "jitter run were not measured" % (calibration["cal_timeout"], calibration["no_strobe"]),
              file=sys.stderr)
        return 0

    ch.characterise_locked(corner, found, data=True)
    show("char_cal_code", found.cal_code, True)
    show("char_lock_low_code", found.lock_low, True)
    show("char_lock_high_code", found.lock_high, True)
    show("sampling_delay_ps", found.delay_ps)
    for key in ("offset_mv", "setup_ps", "hold_ps"):
        show("sampler_%s" % key, found.sampler[key])

    watch = ch.Stopwatch()
    model = link_model(corner)
    watch.lap("link model")
    if not trained(model):
        # A ring that calibrates but cannot train reports its calibration row,
        # and the rows that need training are left unmeasured.
        for key in MODEL_KEYS:
            if not key.startswith(("jtol_", "model_")):
                show(key, model[key], key in MODEL_COUNTS)
        show("cal_f_free_mhz", f_cal)
        show("cal_error_pct", cal_error_pct(f_cal))
        show("%s_cpu_s" % mode, ch.children_cpu_s() - started)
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
        # make margin moves the transmitted data against the strobe
        shift_ui = float(os.environ.get("LANE_DATA_SHIFT_UI", "0"))
        if shift_ui:
            show("data_shift_ui", shift_ui)
        result = lane_run(corner, code, tap, start.ring_ic, found.sampler, shift_ui * UI_PS)
        watch.lap("lane")
        result["margin_model_error_pct"] = model_error_pct(
            (model["model_margin_left_ui"], model["model_margin_right_ui"]),
            (result["margin_left_ui"], result["margin_right_ui"]))
        for key in sorted(result):
            show(key, result[key], key in COUNTS)
        if result["lock_drift_ui"] >= DRIFT_LIMIT_UI:
            show("%s_cpu_s" % mode, ch.children_cpu_s() - started)
            raise SimError("the sampling edge drifted %.4f UI over the compared bits, so the ring was not "
                           "locked" % result["lock_drift_ui"])
    show("%s_cpu_s" % mode, ch.children_cpu_s() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimError, ValueError) as err:
        print("lane: %s" % err, file=sys.stderr)
        sys.exit(1)
