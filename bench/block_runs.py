#!/usr/bin/env python3
# ==============================================================================
# block_runs.py -- pulse response, sampler timing and slip detector
# ==============================================================================

import math
from pathlib import Path

from decks import batch_tail, supplies, tx_clock, vref_source
from link import (FAST_OPTIONS, PULSE_HIGH_BITS, PULSE_SPACING_BITS, PULSE_SPAN_BITS, PULSE_STEP_PS,
                  PULSE_TAIL, SAMPLER_INPUT_FF, SimError, TX_CLOCK_START_PS, UI_PS, tx_sources)
from simulate import ROOT, run_spice, run_tool
from waveforms import crossings, mean_between, read_wave, value_at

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
