#!/usr/bin/env python3
# ==============================================================================
# link.py -- link constants, loads, run lengths and patterns
# ==============================================================================

import math
import os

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
