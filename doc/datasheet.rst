.. ==============================================================================
.. datasheet.rst -- titratedstrobe lane datasheet
.. ==============================================================================

=========================
titratedstrobe datasheet
=========================

1. Design
=========

titratedstrobe is the transmit-and-receive slice of an HBM-style memory PHY
on SKY130. A byte carries eight data pins, a DBI pin and a forwarded 600 MHz
strobe at 1.2 Gb/s per pin (UI = 833.3 ps) over a 3 mm silicon-interposer
trace. Supply is 1.8 V ± 5 % and the junction runs from 0 to 105 °C.

Each pin is sent by a 2:1 DDR mux, a non-overlapping pre-driver and an
unterminated push-pull driver. The strobe uses the same chain with its data
inputs tied. At the far end the strobe receiver restores the strobe to
rail-to-rail complements, which are injected into a four-stage
pseudo-differential ring running from its own rail. A 7-bit segmented I-DAC
sources the ring's rail current and so sets its free-running frequency. The
tap mux restores one of four phase pairs to full swing for the nine clock
buffers of the byte, and each pin's two StrongARM samplers fire 1 UI apart on
clkp and clkn. A TSPC 1:4 demux per sampler brings the data to 150 MHz.

The ring is injected by steering its rail current with the strobe: current
leaves the rail while the strobe agrees with ph0 and enters it while the
strobe agrees with ph4. Detuning the ring by DAC code while it is locked
slides the locked phase between taps.

2. Operating corners
====================

The corners are those of the locked limits.

======  =======  =========  ==========  ==========
Corner  Process  Supply, V  Temp, °C    Res / cap
======  =======  =========  ==========  ==========
tt      tt       1.80       27          nominal
ss      ss       1.71       105         high
ff      ff       1.89       0           low
======  =======  =========  ==========  ==========

3. Blocks
=========

The leaf blocks and their ports are listed below. Every block has vdd and vss
as its last two ports.

============  ==========================================  ===========================================
Block         Ports                                       Function
============  ==========================================  ===========================================
ddr_mux       d0 d1 clk clkb out                          2:1 DDR mux, d0 while clk is high
tx_predriver  in pg ng                                    non-overlapping gate drive
tx_driver     pg ng pad                                   unterminated push-pull, data and strobe
strobe_rx     pad vref outp outn                          strobe receiver to rail-to-rail complements
inj_gate      inp inn en injp injn                        gates injection
ilo_ring      injp injn vring ph0..ph7                    four-stage ring with injection devices
idac          b0..b6 vring                                7-bit segmented current DAC into the rail
tap_mux       ph0..ph7 s0 s1 clkp clkn                    differential 4:1 mux with full-swing restore
phase_buf     inp inn clk                                 one tap_mux leg, fixed, for ctl_clk
clk_buf       inp inn clkp clkn                           per-pin clock buffer to two samplers
sampler       in ref clk q qb                             StrongARM with set-reset latch
demux4        d clk clkdiv q0..q3                         1:4 demux, q0 the oldest bit
div2          clk clkb q qb                               TSPC divide-by-2
============  ==========================================  ===========================================

4. Lane results
===============

The lane bench (bench/lane.py, bench `lane` of signoff/lane.toml) runs the
whole transistor lane at each corner. It drives the victim pin between two
aggressor pins and the strobe from bench sources of 100 ohm with 50 ps edges,
through the three-line interposer model and the strobe line. The victim's
far end carries its two samplers, clk_buf and two demux4, and the tap mux
drives eight more clk_buf instances loaded like the victim's. The victim
sends PRBS7 and the aggressors PRBS9 and PRBS11. The dividers that feed only
the logic (ctl_clk and the divide-by-32 of the strobe) are present by their
first stage, loaded by the next stage's clock pin, and the ring bench runs
the whole ctl_clk chain.

Before the lane run, the script chooses its own codes, because the logic is
not built yet. It calibrates the ring by a seven-step successive
approximation on the free-running frequency of the transistor ring, then
keeps the code or code + 1, whichever is nearer 600 MHz. A data-path run
finds the eye centre against the TX clock, and a clock-path run with
injection on steps the detune through 0, -6 and +6 codes and measures the
sampling edge inside the sampler for each, with the ring phases giving the
other taps. The setting nearest the eye centre, taken modulo 1 UI, is
applied. The lane run then waits 16 strobe periods and compares the bits at
the demux outputs with the PRBS7 sent (build/bin/prbs_check).

The table gives the figures of one run of `.ci/run` on a clean clone of
commit a82318d (`signoff run signoff/lane.toml`), on the schematic. Energy is
integrated per block supply over the compared bits, with the strobe path, DAC
and ring, tap mux, phase buffers and dividers divided over nine pins.

==========================================  ========  ========  ========
Lane (schematic)                            tt        ss        ff
==========================================  ========  ========  ========
calibration code                            36        65        16
free-running frequency at that code, MHz    600.70    600.27    601.27
tap, detune                                 0, +6     2, -6     0, -6
bits compared                               130       136       136
bit errors                                  0         0         0
eye width at the sampler input, UI          0.954     0.931     0.971
sampling edge to left eye edge, UI          0.448     0.449     0.446
sampling edge to right eye edge, UI         0.507     0.483     0.525
quieter aggressor's edges in the window     64        64        64
energy, pJ/bit                              2.90      2.62      3.31
==========================================  ========  ========  ========

The distances from the sampling edge to the eye edges are taken at the
sampler's own buffered clock (the node that switches its tail), with no
aperture taken off, so they are not the margin rows of the specification.
The search's first window (detune 0) also holds the ring's start-up, and at
ff it read as unlocked (edge spread 193 ps), so that setting was not offered
there. The other two windows locked at every corner.

The eye at tt from the same run is in doc/eye_tt.png, with the sampling edge
marked, and the channel's S21 and crosstalk in doc/channel_loss.png.

5. Block results
================

The figures below come from the block testbenches under bench/blocks/, run
on the schematic with `make blocks CORNER=...` (bench/blocks/run.sh). Each
testbench drives its block through a source impedance with real edges and
loads it with its next stage. The transmit figures are from bench/blocks/tx.sp.

==============================================  ======  ======  ======  ===============
Transmit path (bench/blocks/tx.sp)              tt      ss      ff      design budget
==============================================  ======  ======  ======  ===============
20-80 % edge at the near-end pad, worst, ps     90.9    103.8   80.7    150 at ss
duty-cycle distortion at the far end, UI        0.0046  0.0094  0.0038  0.03
output device overlap, ps                       0       0       0       10
clk to far-end 50 %, worst, ps                  449     574     358
chain energy with PRBS7, pJ/bit                 1.36    1.24    1.50
==============================================  ======  ======  ======  ===============

The strobe receiver, tap mux, clock buffer and divider figures are from
bench/blocks/clocks.sp, which drives the tap mux with eight bench phases of
0 to vring (0.6, 0.9 and 1.3 V) and the strobe receiver through the real
strobe line.

==============================================  ======  ======  ======  ===============
Clocks (bench/blocks/clocks.sp)                 tt      ss      ff      design budget
==============================================  ======  ======  ======  ===============
strobe_rx delay, ps                             217     264     176     400 at ss
tap spacing error, worst of three vring, UI     0.0015  0.0022  0.0027  0.03
clkp duty cycle, furthest from 50, %            49.69   49.59   49.63
clk_buf output skew, ps                         1.25    1.32    2.91    10
div2 highest toggle frequency, GHz              5.6     4.0     5.6     1.4 at ff
==============================================  ======  ======  ======  ===============

The sampler and demux figures are from bench/blocks/rx.sp. Setup and hold
are taken at 10 % push-out of clk to q, against the clk pin.

==============================================  ======  ======  ======  ===============
Sampler and demux (bench/blocks/rx.sp)          tt      ss      ff      design budget
==============================================  ======  ======  ======  ===============
clk to q, full swing, rise, ps                  221     288     177
clk to q, full swing, fall, ps                  224     304     170
clk to q at 5 mV overdrive, ps                  303     405     231
aperture, setup plus hold, ps                   16.6    34.3    14.2    67 at ss
kickback peak on in, mV                         11.7    9.2     14.8
earliest clkdiv edge that loads, ns             0.18    0.22    0.13    0.35
latest clkdiv edge that loads, ns               1.68    1.68    1.69    1.45
==============================================  ======  ======  ======  ===============

The ring bench (bench/ring.sp, bench `ring` of signoff/lane.toml) runs the
I-DAC and ring loaded as in the lane, with injection off, at code 0 and then
code 127 in one stepped transient, and counts ctl_clk edges through
phase_buf and three div2 stages. In the same run it gave the figures below.

==========================================  ========  ========  ========
Ring bench (schematic)                      tt        ss        ff
==========================================  ========  ========  ========
free-running frequency at code 0, MHz       346.5     273.5     446.2
free-running frequency at code 127, MHz     991.6     795.9     1235.5
ctl_clk edges counted at code 127           4         3         5
==========================================  ========  ========  ========

Design-time runs of the ring, whose decks are not kept in the project,
measured a lock range of -21.1 % to +21.1 % at tt, -18.2 % to +19.9 % at ss
and -18.5 % to +16.7 % at ff after calibration, a drift of -1.4 % at code 36
from 27 to 105 C at tt, and an injection leakage with en low of about 1e-8 of
the on current. The ilo bench that will make these figures in CI is on the
pending list.

6. CPU time
===========

CPU time of one thread, measured by the lane script over its ngspice runs
(lane_cpu_s) in the same run: 964 s at tt, 783 s at ss and 1468 s at ff,
above the budget of about 10 CPU minutes a corner. In an earlier run at tt the
seven calibration runs took about 3 minutes, the clock-path search 4 minutes
and the lane run itself 11 minutes. The spec check of that `signoff run`
took 1470 s of wall time on 8 cores, most of it the three lanes in parallel,
and the whole `.ci/run` about 30 minutes. The ring bench takes 27 to 42 CPU
seconds a corner and the sampler bench about 10 CPU seconds a mismatch
sample.

7. Open items
=============

signoff/pending lists every row of the specification that is not met or not
built yet, with its reason and best figure. CI prints it with every run.
