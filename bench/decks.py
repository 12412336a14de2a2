#!/usr/bin/env python3
# ==============================================================================
# decks.py -- netlist pieces of the lane and clock decks
# ==============================================================================

import re
from pathlib import Path

from link import (CLKDIV_LOAD_FF, CODE_OHM, DIV2_CLOCK_FF, DUMMY_PINS, FAST_OPTIONS, GEARBOX_INPUT_FF, PAD_FF,
                  PAD_WIRE_FF, PERIOD_PS, PIN_CLOCK_FF, RING_PHASES, RING_RAIL, SAMPLER_CLOCK_FF,
                  SAMPLER_OUTPUT_FF, SimError, SLIP_PIN_FF, SLIP_SEEN_FF, SOURCE_OHM, SPINE_INPUT_FF, TAPS,
                  TX_CLOCK_START_PS, TX_EDGE_PS, VREF_DECAP_PF, VREF_OHM, code_sources, static_bit)
from simulate import ROOT
from table_io import parse_number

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
