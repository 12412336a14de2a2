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

Each pin is sent by a 2:1 DDR mux, a non-overlapping pre-driver and a
push-pull driver whose output passes through a kit poly resistor, so that the
driver is matched to the line's 49 ohm. The strobe uses the same chain with
its data inputs tied. At the far end the strobe receiver restores the strobe
to rail-to-rail complements, which are injected into a four-stage
pseudo-differential ring running from its own rail. The ring, the samplers
and the tap mux are drawn (section 5), and every lane figure is simulated on
their extracted netlists. A 7-bit segmented I-DAC sources the ring's rail current and so sets
its free-running frequency. The
tap mux restores one of four phase pairs to full swing for the nine clock
buffers of the byte, and each pin's two StrongARM samplers fire 1 UI apart on
clkp and clkn. A TSPC 1:4 demux per sampler brings the data to 150 MHz, and
the logic's gearbox makes a 16-bit word per pin at 75 MHz.

The ring is injected by steering its rail current with the strobe: current
leaves the rail while the strobe agrees with ph0 and enters it while the
strobe agrees with ph4. The logic calibrates the free-running frequency to
600 MHz with injection off, measures the lock range, and then slides the
locked phase by detuning the ring while it is locked. Across the lock range
the sampling edge moves almost linearly with code, and earlier as the code
rises, so the four taps and the detune together cover more than 1 UI.

2. Pins and registers
=====================

The control logic, phy_ctrl, has the ports below. Pin 8 of each bus is the
DBI pin, which carries DBI_n, low when the byte is inverted.

================  =========  =====  =====================================================
Port              Direction  Width  Function
================  =========  =====  =====================================================
rst_n             in         1      reset, asserted asynchronously
ctl_clk           in         1      ring divided by 8 through phase_buf, 75 MHz locked
word_clk          in         1      clk_p divided by 8, 75 MHz, follows the tap
strobe_div        in         1      received strobe divided by 32, 18.75 MHz
rx_bits           in         9x8    demux groups, one per half word_clk period
slip_seen         in         1      sticky flag of the slip detector
slip_clear        out        1      clears slip_seen before run
dac_code          out        7      I-DAC code
inj_en            out        1      injection enable
tap               out        2      tap mux select
rx_pattern        out        2      far-end pattern: data, PRBS7 or alignment word
wr_data           in         8x16   host write data, word_clk
tx_word           out        9x16   DBI-encoded write data, PRBS7 while training
rd_data           out        8x16   aligned, DBI-decoded read data, word_clk
addr, wdata, we   in         3, 16  register bus, ctl_clk
rdata             out        16     register read data
status flags      out        7      cal_done, cal_timeout, no_strobe, train_done,
                                    train_fail, lock_lost, busy
retrain_req       out        1      retrain interval ran out, waiting for RETRAIN
cmd_dropped       out        1      a start or RETRAIN was not taken, sticky
ctl_clk_stopped   out        1      watchdog, strobe_div domain
================  =========  =====  =====================================================

The registers are listed below. The bus is synchronous to ctl_clk, and rdata
is registered, so it shows the register addressed in the cycle before.

=======  =========  ==============================================================
Address  Name       Fields
=======  =========  ==============================================================
0        CTRL       [0] start (pulse), [1] calibrate only, [2] injection off,
                    [3] hold codes, [4] retrain (pulse, also the grant of
                    retrain_req), [5] LOCK reads S
1        STATUS     [0] cal_done, [1] cal_timeout, [2] no_strobe, [3] train_done,
                    [4] train_fail, [5] lock_lost, [6] busy, [7] retrain_req,
                    [8] cmd_dropped; a write of 1 to [8] clears cmd_dropped
2        DAC        [6:0] active code; a write sets the code held under CTRL.hold
3        PHASE      [1:0] tap, [10:4] code, [15:12] slip; tap and slip writable
                    under CTRL.hold
4        CAL_COUNT  [12:0] last FLL window count
5        LOCK       {hi[14:8], lo[6:0]} lock-edge codes, or S when CTRL[5] is set;
                    a write of [8:0] sets S
6        ERRORS     PRBS7 errors summed over the pins, saturating; a write in IDLE
                    or RUN clears it, and one in any other state is ignored
7        TIMEOUT    [7:0] calibration window limit, reset 24; [15:8] retrain
                    interval in units of 256 run windows, after which
                    retrain_req rises, reset 0 (off)
=======  =========  ==============================================================

The PHY never takes the data path off the host's words by itself. When the
retrain interval runs out in run, retrain_req rises and tx_word goes on
carrying the host's words until the host grants the window by writing
CTRL.retrain. The host may also let the request wait. This is the
request-and-grant pattern of a PHY-initiated update in the DDR PHY Interface
(DFI) specification. The handshake runs as in the table below. Cycles are
ctl_clk edges, counted from n, the edge at which the run window that ends
the interval closes, and from g, the edge that samples the host's write of
CTRL.retrain. The word_clk crossings were measured in the
retrain_interval_one_unit case of the logic bench on the model.

============  ==================  ================================================
Event         Edge                Pins
============  ==================  ================================================
request       n + 1               retrain_req high, in STATUS[7] and on its pin
grant         g + 1               retrain_req and train_done low, the sequencer
                                  leaves run
              g + 2               busy high
PRBS7 window  g + 4               first PRBS7 word on tx_word
train_done    t                   train_done high, the sequencer enters run
              t + 1               busy low
              t + 2               last PRBS7 word on tx_word
              t + 3               host's words on tx_word again
============  ==================  ================================================

A start or RETRAIN that is written while the sequencer is in any state but
IDLE or RUN is held and taken when it next reaches IDLE or RUN. The hold is
keyed on the state and not on the busy pin, which follows it a cycle late,
so a command written the cycle after a start is held too. A start and a
RETRAIN in one write count as a start. cmd_dropped is set, and stays set
until a 1 is written to STATUS[8], when a command is not taken:

* a second start or RETRAIN is written while one is held,
* a RETRAIN is taken in IDLE without cal_done (after a calibration time-out),
* a start or RETRAIN is written while CTRL.hold is set.

While CTRL.hold is set the retrain interval's count stops where it stands
and retrain_req stays low, because a training under held codes can only end
in train_fail. retrain_req also falls at a start.

3. Operating corners
====================

The sign-off corners are those of the locked limits. The crossed corners of
section 13 are run outside sign-off.

======  =======  =========  ==========  ==========
Corner  Process  Supply, V  Temp, °C    Res / cap
======  =======  =========  ==========  ==========
tt      tt       1.80       27          nominal
ss      ss       1.71       105         high
ff      ff       1.89       0           low
======  =======  =========  ==========  ==========

4. Blocks
=========

The leaf blocks and their ports are listed below. Every block has vdd and vss
as its last two ports.

============  ==========================================  ===========================================
Block         Ports                                       Function
============  ==========================================  ===========================================
ddr_mux       d0 d1 clk clkb out                          2:1 DDR mux, d0 while clk is high
tx_predriver  in pg ng                                    non-overlapping, slew-controlled gate drive
tx_driver     pg ng pad                                   push-pull through a kit poly resistor
strobe_rx     pad vref outp outn                          strobe receiver to rail-to-rail complements
inj_gate      inp inn en injp injn                        gates injection
ilo_ring      injp injn vring ph0..ph7                    four-stage ring with injection, drawn
idac          b0..b6 vring                                7-bit segmented current DAC into the rail
tap_mux       ph0..ph7 s0 s1 clkp clkn                    differential 4:1 mux with full-swing restore
phase_buf     inp inn clk                                 one tap_mux leg, fixed, for ctl_clk
clk_buf       inp inn clkp clkn                           per-pin clock buffer to two samplers
sampler       in ref clk q qb                             StrongARM with set-reset latch
demux4        d clk clkdiv q0..q3                         1:4 demux, q0 the oldest bit
div2          clk clkb q qb                               TSPC divide-by-2
slip_det      strobe strobeb clk clear flag               strobe/2 sampled on ring/2, sticky flag    
============  ==========================================  ===========================================

The channel model (channel/interposer.spice) is a three-line coupled RLGC
ladder with skin and dielectric branches. Each pad holds 116 fF of bond pad
and bump capacitance and the kit's ESD diode pair (sky130_fd_pr__diode_pd2nw_05v5_esd
to the I/O supply and sky130_fd_pr__diode_pw2nd_05v5_esd to ground), so an
overshoot is clamped as in silicon. Pad capacitance is read at vdd/2, where
the diodes hold least. Its loss is plotted below from an AC run of the
channel model (`python3 doc/plots.py`), 1.56 dB at 600 MHz.

.. image:: channel_loss.png

5. Drawn blocks
===============

Three blocks are drawn: the ring with its injection devices, the StrongARM
sampler and the tap mux. Each has a short Magic script in layout/
(ilo_ring.tcl, sampler.tcl, tap_mux.tcl) that places every device from the
kit's generators (Magic's gencell), draws the wiring, taps and labels with
explicit boxes, and writes build/gds/CELL.gds (`make layout`). Each has an
analog configuration (signoff/ring.toml, signoff/sampler.toml,
signoff/tap_mux.toml) that checks the layout with the kit's KLayout deck and
Magic's full rules, extracts it with Magic (capacitance to substrate and
between nets), matches it to the schematic with netgen, runs its own rows on
the extracted netlist at tt, ss and ff, and plants one layout fault.
signoff/lane.toml gives all three the same layouts, so every bench that
instantiates them (ring, ilo, model, lane, the sampler benches and the
start-up deck) simulates the extracted netlists, and the lane bench fails
unless the netlist it is given carries all three extractions. The
schematics carry no estimated wire on the nets that the drawings now hold.
Wire between blocks (the bump to the samplers, the clock spine, the sampler
outputs to the demux) is not drawn and stays as estimated capacitors in the
levels. The figures below are drawn from the built GDS by doc/layout_plot.py.

The table gives the size and wiring of each block as drawn, from the
configurations' DRC, LVS and extraction in the CI run of commit f4f6346
(section 8). Sizes are the GDS bounding boxes. The capacitances of the
critical nets in sections 5.1 to 5.3 come from the extracted netlists
(build/extracted/CELL.spice, written by `signoff extract`) of the trees
named there, whose drawings are those of f4f6346.

==============================================  ===============  ===============  ===============
Drawn block                                     ilo_ring         sampler          tap_mux
==============================================  ===============  ===============  ===============
size, um                                        68.50 x 35.05    32.02 x 31.89    64.30 x 77.10
area, um²                                       2401.1           1021.0           4957.5
DRC errors, KLayout deck and Magic              0                0                0
LVS                                             match            match            match
devices matched                                 67               31               134
extracted wiring, all nets, fF                  298.2            103.1            519.5
run                                             CI of f4f6346    CI of f4f6346    CI of f4f6346
==============================================  ===============  ===============  ===============

5.1 Ring
--------

.. image:: ring_layout.png
   :width: 100 %

The eight phase columns stand side by side at a 4.5 um pitch, ph0 to ph7 from
left to right. Each column holds the main and keeper PMOS above, level with
each other in one n-well on vring, and the main and keeper NMOS below, each
device in its own tap ring. The eight phases run between the two rows as
met3 tracks of one length (36 um, 0.3 um wide at a 2.0 um pitch) across
every column, with a 0.3 um vss shield track midway between each pair of
tracks and beyond the two end tracks, so every phase track has the same
neighbours (design review R32). Each column drops its output and its two
gates onto the tracks through the same minimum-width riser shapes, so every
phase carries the same wire, the same crossings and the same gate area.
Under the vss rail each column carries the two gates that its phase drives:
the injection stacks (1.9 and 1.6 um phase gates over 2 um switches) in
columns 0 and 4, and replica stacks of the same sizes in the others, whose
phase gates sit on vring and nfeed as the injection devices do, over
switches held off at vss. The 1 pF MIM is to the left of the columns, its
top plate strapped in met4 to the vring rail above and to the vring line
below, and its bottom plate joins the shields. The feed mirror (16/0.5 LVT
PMOS) sits at the right end of the vring rail in an n-well of its own on
vdd.

The table gives each phase's extracted wire on the tree of 663f83e (the
ring of f4f6346), and the same before the repairs (tree of 94b2590).

==========================================  ================  ================
Ring phase wire, fF                         before R32        as drawn
==========================================  ================  ================
to vss, ph0                                 6.38              11.72
to vss, the other phases                    4.92 to 5.62      11.14 to 11.83
to the neighbouring phase tracks            0.49 to 2.87      0.43 to 0.69
total, over the eight phases                15.22 to 16.63    17.51 to 18.43
==========================================  ================  ================

The shields cost the ring speed. The wire on each phase grew by about 2 fF,
and with the drawn tap mux on its phases the ring runs about 9 % slower at a
fixed code than with the unshielded ring and the schematic mux. The shield
pitch, minimum-width risers and straps and the level keeper bring most of it
back, the feed mirror was doubled to keep its headroom, and the I-DAC's
cells carry an eighth more current through switches twice as wide (failure
notes 20.1 to 20.6 and 21.9).

The ring's own row, phase_spacing, is held by the bench ring_phases
(bench/ring_phases.py). It runs the extracted ring fed by its I-DAC and
loaded by the tap mux and the four phase_buf legs, free at codes 24, 64 and
104, then locked through inj_gate to a 600 MHz strobe at the code that its
free-running frequencies put nearest 600 MHz, settled for 16 strobe periods
and timed over 8, and times the rising mid-swing crossing of every phase
against ph0. It prints the worse of the free-running and locked spacing.
Its limit is a third of the tap mux's 0.03 UI spacing budget. The figures
are from `signoff run signoff/ring.toml` in the CI run of f4f6346.

==============================================  ==============  ==============  ==============  ==========
Ring phase spacing (ring_phases, extracted)     tt              ss              ff              limit
==============================================  ==============  ==============  ==============  ==========
ring at codes 24, 64 and 104, MHz               526, 776, 936   425, 628, 750   671, 973, 1166
free-running spacing error, UI at 600 MHz       0.0026          0.0033          0.0026
locked code, ring frequency, MHz                36, 600.01      58, 599.89      15, 600.01
locked spacing error, UI                        0.0035          0.0024          0.0039
phase_spacing, the worse of the two, UI         0.0035          0.0033          0.0039          0.01 max
==============================================  ==============  ==============  ==============  ==========

5.2 Sampler
-----------

.. image:: sampler_layout.png
   :width: 45 %

The StrongARM core is stacked on the cell's vertical axis, with the in side
to the left and the ref side to the right, mirrored. From the bottom up it
holds a p-tap strip, the tail (one device of six fingers), the input pair in
A B B A order in one diffusion with shared tail strips and a dummy finger at
each end inside a p-tap guard ring, the NMOS latch pair as two-finger
devices mirrored about the axis with dummies outside them, a channel of three
metal-2 tracks (latch_in, clk_local, latch_ref), and the PMOS row (latch
pair, dummies, the drain and latch resets and the set and clear PMOS) under
an n-tap strip. Each latch node is a metal-3 jog of about 1 um between the
NMOS latch and the PMOS row, and each drain rises in metal 3 at the same
distance either side of the axis. The clock buffer and the output latch sit
in rows above the core, where their wire does not load the regenerating
nodes. The pair is common-centroid because its gradients set the offset;
the latch pairs and their tracks are mirror images, with clk_local between
the two latch tracks so that it couples to both alike (2.13 and 2.15 fF in
the first drawing). The generator leaves one asymmetry: the top gate contact
of xnlat_in is on its inner finger and that of xnlat_ref on its outer one.

The table gives the extracted wire on the sampler's critical nets (tree of
88466db).

==================  ======  ======  ==========  ==========  ========  =========  ====  =========  ====  =====  ====  ====
net                 in      ref     drain_in    drain_ref   latch_in  latch_ref  tail  clk_local  set   clear  q     qb
==================  ======  ======  ==========  ==========  ========  =========  ====  =========  ====  =====  ====  ====
wire, fF            2.13    1.86    5.00        5.04        5.74      5.58       7.11  18.71      6.39  6.75   8.04  8.31
==================  ======  ======  ==========  ==========  ========  =========  ====  =========  ====  =====  ====  ====

The drawn wire on the drains and latch nodes lengthens the regeneration, so
the first drawing, with every finger in its own tap ring and 11 to 18 fF on
those nodes, read 75.8 ps of aperture at tt against the 67 ps row. The
compact drawing above brought the aperture back to the schematic's (failure
notes 22.1 to 22.5). The latch resets were widened from 0.5 to 1.5 um so
that the drawn latch node is restored within the low phase of the clock
(note 22.2).

signoff/sampler.toml holds four rows on the extracted sampler at tt, ss and
ff: the offset over 30 mismatch samples (every sample within ±33 mV, and the
mean and three sigma), from bench/sampler.sp, and setup plus hold against
clk_local at most 67 ps, from bench/sampler_timing.sp with its aperture
post-processor. Its layout fault (tests/faults/sampler_latch_gate.patch)
drops the ref side's latch gates onto latch_ref, and LVS catches it.

The table sets the schematic and the extracted sampler side by side. The
extracted figures come from `signoff run signoff/sampler.toml` on the tree
of 88466db, and the CI run of f4f6346 gave the same worst offset (14.31 mV
at ff), three-sigma bound (21.29 mV at ff) and aperture (63.78 ps at ss).
The schematic ones come from `signoff sim signoff/sampler.toml BENCH
--schematic` on the tree of e419754 (the same sampler).

==================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Sampler, mV and ps                  tt sch.     tt ext.     ss sch.     ss ext.     ff sch.     ff ext.     limit
==================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
offset, worst of 30 samples         16.44       11.19       14.06       9.56        19.44       14.31       33
offset, mean - 3 sigma              -9.98       -7.62       -11.97      -8.78       -7.31       -5.83       -33
offset, mean + 3 sigma              24.03       17.98       21.62       16.08       26.97       21.29       33
setup against clk_local             4.24        -12.40      3.37        -16.54      2.16        -11.12
hold against clk_local              46.28       61.37       59.73       80.31       36.30       47.92
setup plus hold                     50.52       48.97       63.10       63.78       38.46       36.80       67
==================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

In the extracted sampler clk_local arrives later against the clk pin (92.6
against 67.0 ps at tt), so setup and hold both move while their sum stays
near the schematic's. The offset is smaller on the extracted sampler at
every corner.

5.3 Tap mux
-----------

.. image:: tap_mux_layout.png
   :width: 60 %

The four legs are identical columns 8.4 um wide, side by side with leg 0 at
the left, each drawn by one loop body, in five tiers from the bottom: the
input pair, the mirror feeds and tail, the diode loads with sinks, mirror
diodes and sources, the tristate stacks, and the select decode. The eight
input pairs are packed side by side at the left of the bottom tier, so the
phase inputs are eight 13.7 um met2 tracks at the ring's 1.2 um pitch, with
a vss track at each end, and every minimum-width met1 riser crosses all
eight tracks, so each phase sees the same length, crossings and gate area.
The phase pins sit on the left edge in the ring's order, so the two blocks
abut. Each pair's drain and tail wires run in met2 to its own leg, stacked
so that none crosses another leg's wiring, and leg 0, whose pair sits under
its own column, carries dummy runs of the same kind. busp and busn run as
met3 tracks 2.4 um apart over the tristates' vdd rail, with the static
enable spine between each leg's output and busp spines. The restore chain
sits to the right, its two halves mirror images about one axis, so clkp and
clkn carry 6.56 and 6.45 fF. The tails' reference is a beta multiplier
(the bias resistor in the source of an x8 PMOS against the PMOS diode, a
1:1 NMOS mirror and a three-device start-up), drawn as a tier of its own
below the restore chain, so the tails hold 58 uA within 4 % over 1.71 to
1.89 V at tt (failure note 24.1). The area is that of the drawing before
it.

The table gives the extracted wire on the mux's critical nets (tree of
75e22a5).

================  ===========  ======  ======  ======  ======  =====
net               ph0 to ph7   busp    busn    clkp    clkn    pbias
================  ===========  ======  ======  ======  ======  =====
wire, fF          2.94-2.98    28.50   29.95   6.56    6.45    10.27
================  ===========  ======  ======  ======  ======  =====

The first drawing ran the four legs in one row at a 35 um pitch, with each
phase input a 139 um track across every leg. It put 24.5 fF on each ring
phase and 50 fF on each bus, which took the ring to 593 MHz at code 127 at
ss against the 720 MHz row and the mux's delay to 1027 ps at tt (failure
notes 21.1 to 21.6). The tiered legs, the packed pairs and tristate stacks
twice as wide (4 and 2 um) brought that back to the figures below (notes
21.7 to 21.10). Even so, the extracted mux is about 1.75 times slower than
its schematic, mostly through the bus wire that the tristates drive.

signoff/tap_mux.toml holds one row, the tap spacing error at most 0.01 UI,
from bench/tap_spacing.sp. The deck drives the extracted mux with eight
ideal, equally spaced trapezoid phases at 600 MHz (0 to 1.15 V, 190 ps rise
and 130 ps fall from 20 to 80 %, read from the free-running ring at tt),
selects each tap in turn through 1 kohm, loads clkp and clkn with the spine
(30 fF of wire and nine clk_buf inputs each), and times both outputs'
rising mid-supply crossings against the phases. The error is the worst
distance of tap k's delay from tap 0's plus k x 0.25 UI. Its layout fault
(tests/faults/tap_mux_swapped_inputs.patch) swaps every leg's two phase
inputs at the tracks, and LVS catches it.

The table sets the schematic and the extracted mux side by side. The
extracted figures come from `signoff run signoff/tap_mux.toml` on the tree
of 75e22a5, which the CI run of f4f6346 repeated to the last digit, the
schematic ones from `signoff sim signoff/tap_mux.toml tap_spacing
--schematic` with the same tristates.

==================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Tap mux                             tt sch.     tt ext.     ss sch.     ss ext.     ff sch.     ff ext.     limit
==================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tap spacing error, UI               0.00004     0.0072      0.00011     0.0083      0.00011     0.0054      0.01
mean delay, ps                      448.4       785.5       567.3       987.0       351.9       623.5
clkp to clkn skew, ps               0.0         14.8        0.0         21.1        0.0         10.4
clkp duty cycle, %                  49.73       49.08       49.64       48.54       49.62       49.17
==================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

5.4 Lane with the drawn blocks
------------------------------

The table sets the lane with the sampler and tap mux from their schematics,
from the CI run of 795abb2 (the ring's first drawing and the I-DAC of that
tree), against the lane with all three blocks drawn, from the CI run of
f4f6346. The two runs also differ in the ring's repairs, the I-DAC's full
scale, the reset S and the lane's twelve periods of settling, so the table
shows the drawn design against the one before it, not the drawings alone.
The ss lane ran at the model's worst skew of each run (0.84 and 0.19 UI).

==================================  ====================  ====================  ====================
Lane, schematic / drawn blocks      tt                    ss                    ff
==================================  ====================  ====================  ====================
PRBS7 errors in 136 bits            0 / 0                 0 / 0                 0 / 0
margin left, worse sampler, UI      0.433 / 0.435         0.398 / 0.415         0.434 / 0.433
margin right, worse sampler, UI     0.453 / 0.447         0.452 / 0.414         0.462 / 0.461
eye width at the sampler, UI        0.948 / 0.948         0.928 / 0.928         0.944 / 0.944
model against transistor, %         2.7 / 5.6             4.4 / 7.7             4.1 / 4.1
VREF kick, mV                       1.93 / 2.10           1.62 / 1.77           2.25 / 2.38
energy, pJ/bit                      3.06 / 3.40           2.77 / 3.08           3.46 / 3.85
ripple margin left / right, UI      0.348 / 0.348 and
                                    0.316 / 0.297
==================================  ====================  ====================  ====================

The margins hold, because training centres on the extracted sampler's own
setup and hold and on the phase that the drawn clock path gives. The
ripple margins fall, because the drawn tap mux takes 785 ps against 448 ps
on its schematic and more of the supply's move reaches the sampling edge
through that longer delay; the right margin misses its 0.30 UI row
(signoff/pending). The energy rises by about a tenth at tt (3.050 to 3.403
pJ/bit per pin): the two samplers by 0.215 pJ/bit (0.366 to 0.581), whose
drawn clk_local, latch and output wire the local clock buffer and the wider
resets charge every cycle, the tap mux's share by 0.053 (0.169 to 0.222),
which drives its drawn bus, and the I-DAC and ring's share by 0.026 (0.084
to 0.110), with the larger full scale.

5.5 Schematic against the extracted ring, first drawing
-------------------------------------------------------

When the ring was first drawn, before the shields, the replica stacks and
the drawn sampler and tap mux, the table below set the schematic and the
extracted ring side by side on one tree. The schematic figures come from
`signoff sim signoff/lane.toml BENCH --corner C --schematic`, the extracted
ones from the same benches without --schematic (runs of the tree of commit
3c72cfd, with the I-DAC of that tree). The schematic ring at ff runs at
575 MHz at code 0, so it calibrates at code 1, its lock range runs past code
0, and the logic ends that lane in train_fail. The largest phase step in this
table is the figure that the ilo bench printed then, an interpolation between
phase-table rows, and margins are sampler A's alone. Section 11 gives the
one-code step of the present bench.

==================================  =============  =============  =============  =============  =============  =============
Bench figure                        tt schematic   tt extracted   ss schematic   ss extracted   ff schematic   ff extracted
==================================  =============  =============  =============  =============  =============  =============
ring at code 0 / 127, MHz           449.8 / 1449   296.7 / 997.8  352.4 / 1143   238.9 / 792.7  575.3 / 1786   384.0 / 1239
calibration code                    10             36             22             61             1              18
lock range below / above, %         19.5 / 19.4    19.9 / 20.7    19.8 / 20.4    13.6 / 17.6    4.0 / 15.4     20.4 / 20.4
phase range, UI                     1.041          1.351          1.318          1.215          0.029          1.329
largest phase step, UI              0.0462         0.0207         0.0295         0.0318         0.0616         0.0313
trained tap, code                   0, 13          3, 31          2, 20          2, 62          train_fail     1, 23
PRBS7 errors in bits                0 in 136       0 in 136       0 in 136       0 in 136       not run        0 in 136
eye width at the sampler, UI        0.947          0.948          0.928          0.928                         0.944
margin left / right, UI             0.388 / 0.492  0.437 / 0.444  0.409 / 0.437  0.427 / 0.419                 0.432 / 0.461
ilo bench CPU, s                    157            228            211            227            229            297
lane bench CPU, s                   617            722            542            596            264            897
==================================  =============  =============  =============  =============  =============  =============

6. Logic
========

The control logic is synthesisable SystemVerilog in rtl/, one module a file,
with phy_ctrl on top. It runs in three clock domains: ctl_clk (the ring
divided by 8 through phase_buf, so a tap change cannot glitch it), word_clk
(clk_p divided by 8, which follows the tap) and strobe_div (the received
strobe divided by 32). Reset is asserted asynchronously and released through
a two-flop synchroniser in each domain. The word domain is also held in reset
while injection is off, unless the host holds the codes, because calibration
walks the free ring up to 1.24 GHz at ff, past the period that word_clk is
timed at. A held code outside the lock range with injection on likewise runs
word_clk faster than it is timed, so the word domain's results are not
defined there.

The modules are listed below.

===========  ==========  ============================================================
Module       Clock       Function
===========  ==========  ============================================================
sync2        any         two-flop synchroniser, also the reset release of each domain
rx_gearbox   word_clk    older 8-bit group on the falling edge, newer on the rising
                         edge, 16-bit word per pin with a slip of 0 to 15 bits
dbi_enc      word_clk    DBI-dc per bit-time byte, DBI_n low when the byte is inverted
dbi_dec      word_clk    inverse of dbi_enc
prbs7_gen    word_clk    x^7 + x^6 + 1 on the transmit words while training
prbs7_chk    word_clk    self-synchronising checker per pin, errors of each half word
fll_cal      ctl_clk     4096-cycle count window, 7-step successive approximation,
                         code or code + 1, verify, retries across TIMEOUT windows
lock_meter   ctl_clk     1024-cycle lock windows, lock-edge search by steps of 4 codes
                         and bisection, run-mode lock watch and slip flag
eye_train    ctl_clk     sweep, linear phase estimate, circular pass map, centring,
                         word alignment
sequencer    ctl_clk     states, flags and the registered analog controls
watchdog     strobe_div  flags a ctl_clk that has stopped
regs         ctl_clk     register block
phy_ctrl     all         top, with the crossings into ctl_clk
===========  ==========  ============================================================

Every ctl_clk path between registers does at most one comparison or one
addition of up to 13 bits, because the logic must close at 6 ns with the slow
corner's cells. eye_train therefore carries the phase sum S (d - d_c) / D_L
along with its walk, adding or subtracting 2S/D_L in two 10-bit halves at
each code step, and its phase views (magnitude of the offset, phase, distance
to the middle, the trainable test) are registered one operation a stage, so
the walk waits three cycles after a step in the sweep and four in the search
for each tap's nearest setting. The first setting's sum, -S, is reached by
stepping down from zero. The scan of the circular map turns both 128-bin maps
through bin 0 and judges each bin in the cycle after it is read, counting the
gap and the run length instead of subtracting indices. lock_meter and fll_cal
register each window's comparisons before they decide, the lane's error total
is summed over three word_clk stages, and rdata and busy leave registers.
No register only copies another: the PRBS7 generator's word is decoded from
its history, and the stages that remain (rx_gearbox's rising-edge copy and
the DBI decoder's output) carry timing (failure note 14.3). Every output
register and all control state keep an asynchronous reset, and only the
gearbox's pipeline and eye_train's phase views, which refill from registers
that are reset, have none. Nothing combinational enters a synchroniser.

The sequencer moves through the states below. A failure returns to IDLE with
its flag set. busy is high outside IDLE and RUN.

===========  ==================================================================
State        Action
===========  ==================================================================
IDLE         waits for CTRL.start or takes a held command; RETRAIN is taken
             here once cal_done is set and otherwise sets cmd_dropped
CALIBRATE    injection off, fll_cal searches the code; cal_done, or cal_timeout
             after TIMEOUT windows, or no_strobe on a window without a strobe_div edge
LOCK_WAIT    inj_en high at the calibrated code for 256 ctl_clk cycles
LOCK_SEARCH  lock edges above and below the calibrated code; train_fail at a
             code limit still locked or for a lock range under 8 codes
TRAIN        sweep of every tap and trainable code, centring, then word
             alignment; train_fail with no passing setting or no matching slip
SLIP_CLEAR   pulses slip_clear and clears the checkers, 8-cycle guard
RUN          train_done; lock_lost on a 4096-cycle count outside 1024 ± 2 or
             on slip_seen; retrain_req at the retrain interval; LOCK_WAIT
             on RETRAIN
===========  ==================================================================

In run the sequencer counts the lock meter's run windows, and when the
retrain interval N in TIMEOUT[15:8] is not zero it raises retrain_req after N
units (section 2). It stays in run until the host writes RETRAIN, which takes
the path of every RETRAIN, so the lock search and training start again from
the calibrated code and the word alignment is repeated. A unit is 14.0 ms at
the locked ctl_clk of 75 MHz, which gives intervals of 14.0 ms to 3.57 s.
N = 0 turns the interval off. The count starts again each time run is
entered and at every write of TIMEOUT, so a new N is counted from its write,
and it stops while CTRL.hold is set. The unit is a sequencer parameter
(RETRAIN_UNIT_WINDOWS), which phy_ctrl leaves at its default.

Note that the lane carries the training patterns and no data from the grant
to train_done, with busy high and train_done low. On the logic bench's
narrow lock range (codes 44 to 54) a granted retrain took 13,828 ctl_clk
cycles (184 µs) from the grant to train_done, in the retrain_interval_one_unit
case on the model at f8f589c. A wider lock range takes longer, because the lock
search and the sweep cover more codes. A lost lock does not clear the request,
and lock_lost stays set beside it until the host issues RETRAIN or a new start
(retrain_request_waiting case).

The timing of the loops is set by the parameters below.

========================================  =====================
Parameter                                 Value
========================================  =====================
FLL window, settle before it              4096, 64 ctl_clk cycles
FLL target, verify tolerance              1024, ± 10 counts
calibration time-out (TIMEOUT reset)      24 windows
lock window, lock criterion               1024 cycles, 256 ± 1 counts
lock search step, settle per window       4 codes, 64 cycles
trainable codes                           \|d - d_c\| <= 0.85 D_L
per setting: settle, checked              16 words, at least 32 words
first setting, final setting settle       256, 64 cycles
alignment word, run to accept             0xC5A3, 4 words
circular map, gap that breaks a run       128 bins, 8 bins (0.0625 UI)
run lock window, tolerance                4096 cycles, 1024 ± 2 counts
watchdog                                  8 strobe_div cycles without a ctl_clk/16 toggle
========================================  =====================

The estimated phase of a setting (tap t, code d) is p = 0.25 t + S (d - d_c) /
D_L, taken modulo 1 UI, where d_c and D_L are the centre and half-width of the
measured lock range. S is a signed Q1.8 fraction of a UI in the LOCK register.
Among settings whose estimates lie within half a phase step of the middle of
the widest passing run, the one with the smallest \|d - d_c\| is applied.

The training trace below is the logic's sweep on the model at ss, on the
tables of the CI run of 423a366 (the lane bench's training_trace.txt,
`doc/plots.py training`). Each point is a setting at the phase that the
model gives it, and the star is the setting that the logic applied (tap 2,
code 62), 0.029 UI from the centre of the transistor eye.

.. image:: training_ss.png

6.1 Logic timing
----------------

flow/run.sh runs the kit's stock OpenROAD flow (ORFS, sky130hd) on phy_ctrl,
reading the SystemVerilog through Yosys's built-in slang front end, and
bench/flow.py reads the slack at each corner and the route violations from
the flow's own reports. flow/constraint.sdc times the clocks below, each with
input and output delays of 20 % of its period on its ports, a buf_4 driver, a
10 fF load and a 5 % derate on cells and nets. Every synchroniser's first
stage is bounded to one period of its own clock, from the launching clock or
port, with no hold check, and its input leaves a register. The 16-bit
checker snapshot, which its request and acknowledge hold still for two
ctl_clk cycles, has a 6 ns maximum delay, and the quasi-static slip select
into the gearbox is a two-cycle path.

===========  ==========  ================================================================
Clock        Period, ns  Why
===========  ==========  ================================================================
ctl_clk      6.0         ring / 8 with the ring at 1.24 GHz during calibration at ff
word_clk     10.0        clk_p / 8 with the ring at 800 MHz, past the lock search's
                         unlocked trial codes; held in reset while injection is off
demux_load   5.0         virtual, the demux4 load clock that launches rx_bits
strobe_div   44.4        the received strobe / 32, 20 % fast
===========  ==========  ================================================================

Timing word_clk at the calibration's 6.46 ns was tried first and did not close
in the routed layout (failure notes 14.2 to 14.6), so the word domain is held
in reset while injection is off (section 6). flow/config.mk keeps maj3, or3
and or4 cells out of synthesis, because ABC maps with the typical Liberty,
where they are quick, and they are two to three times slower at the slow
corner (failure note 8.5). Placement pads each cell by one site at global
and at detailed placement at a utilisation of 50 %, global routing leaves
most of met1 to pin access and a tenth of met2 to met5 in reserve
(flow/fastroute.tcl), and timing is repaired once after global route, over
all violating endpoints, with a 0.05 ns setup margin.

The flow bench ran in the CI run of commit 3b4de90 and gave the figures below
from the routed layout, at ss_100C_1v60 (slow) and ff_n40C_1v95 (fast). The
cell and flip-flop counts are from the CI run of f8c07c7, on the same logic.

===================================  =============  ==================
Flow figure                          Limit          CI run of 3b4de90
===================================  =============  ==================
setup slack, slow, ns                0 min          0.376
hold slack, slow, ns                 0 min          0.108
setup slack, fast, ns                0 min          3.460
hold slack, fast, ns                 0 min          0.073
detailed-route violations            0              0
cells after synthesis                               11,959
flip-flops, instances besides fill                  2,304, 15,706
wall time on 4 cores                 about 10 min   21 min 43 s
===================================  =============  ==================

The flow took 21 min 43 s in CI with the benches sharing the machine (19 min
20 s in the CI run of f8c07c7), and 21 min 49 s (1309 s) in the run of
5b6f163 outside CI, with a load average of
0.4 to 3.2 from other work, against the 8 minutes of the architecture's bench
table and the 10 minutes aimed at. Detailed route took 876 s of the latter (a
first pass that leaves about 3,500 violations, then repair passes and a
second pass after antenna repair) and global route with timing repair 152 s.
Cutting the padding and raising the utilisation did not shorten detailed
route, and denser placements failed to route (failure note 14.5). The time
is on signoff/pending (flow_time).

7. Link model
=============

The link model (model/) is a bit-by-bit C++ simulator around the Verilated
phy_ctrl. One small class holds the equations of each block.

===========  ====================================================================
Class        Equation or rule
===========  ====================================================================
Channel      v(t) = v_low + Σ b_k p_v(t - k UI) + Σ a_k x_a(t - k UI) + Σ c_k x_b(t - k UI),
             with the victim pulse response p_v and the two crosstalk responses
Ring         free-running f(code) by a monotone cubic through the measured points;
             locked between the measured lock edges; outside them the Adler beat
             f_avg = f_strobe + sign(Δf) √(Δf² - f_L²)
Injection    dψ/dt = 2π (Δf - f_L g(ψ)), where g is the measured static curve of
             phase against detune, normalised to the lock range, in place of sin ψ
RingClock    strobe edge n at n T + θ(n T); ring edges free, locked or beating
Sampler      decides on v(t_s) - vref - offset; a data crossing within setup
             before or hold after t_s counts as an error
Jitter       θ(t) = A sin(2π f t), common to strobe and data, and random jitter
             drawn for every data launch and every sampling edge from one seed
===========  ====================================================================

The harness drives ctl_clk and word_clk at f_ring/8 and strobe_div at
f_strobe/32 in time order, so the FLL counts real edges of the model ring,
and feeds rx_bits with the decisions of all nine pins. The far end sends
PRBS7 on each pin (PRBS9 and PRBS11 on the aggressors), the alignment word,
or loop-back data, as rx_pattern asks.

Each bench writes its corner's tables into its own run folder. The first
bench of a corner to reach a stage measures it, and the others of the same
inputs take it from a store in build/characterise/ (section 14). The model
reads the tables below.

==============  ============================================================================
Table           Content and how it is measured
==============  ============================================================================
corner.txt      supply, temperature and strobe frequency
ring_fcode.txt  free-running f(code), injection off: a stepped transient at every eighth
                code, the calibration path, then the chosen code and its neighbours
                again at the default tolerance
ring_lock.txt   lowest and highest locked code, found by walking out from the
                calibrated code and bisecting each edge, with the strobe through its
                real path
ring_phase.txt  phase of sampler A's clk_local against the TX clock at 5 to 7 locked
                codes, tap 0, and the offsets of taps 1 to 3
pulse.txt       victim pulse response and both crosstalk responses at the victim's far
                pad, through the real drivers, pads and channel
sampler.txt     offset, and setup and hold against clk_local (sampler_timing deck)
==============  ============================================================================

The jitter that the model assumes is listed below. It is an assumption, and
every rate from the model is an estimate under it.

==================================  =====================================
Jitter                              Value
==================================  =====================================
sinusoidal, common to strobe, data  0.15 UI at 5 MHz
random, on strobe and on data       3 ps rms each, independent, seed 1
device noise                        none (ngspice devices are noiseless)
==================================  =====================================

8. Results
==========

The table gives every row of the specification and every project row at each
corner, from one run of `.ci/run` on a clean clone of commit 015f0ce
(`signoff run` on signoff/ring.toml, signoff/sampler.toml,
signoff/tap_mux.toml and signoff/lane.toml), on an 8-core machine with no
other work on it. The ring's range at codes 0 and 127 and the lock range are
simulated without mismatch. Under the kit's mismatch some samples fail to
lock 8 % below 600 MHz at their calibrated code, and at ss some run below
720 MHz at code 127 (section 11). The lane, ilo, model, ring, start-up and
sampler benches
simulate the three drawn blocks (ring, sampler and tap mux) from their
extracted netlists (Magic, capacitance to substrate and between nets) with
every other block from its schematic, marked "3 drawn" below, and the lane
bench proves that from the netlist it is given (netlist_leaf_blocks,
ring_extracted, drawn_extracted). The I-DAC-alone start-up deck and the
regulator's loop bench run the schematic I-DAC. The jitter rows and the
skew sweep come from the model and the logic rows from the logic bench,
which closes its loops around the model. A transistor lane run proves no
low error rate, because ngspice's devices carry no noise in a transient
run, so it gives its bit count. The lane at ss runs at the skew with the
least margin in the model's sweep (0.94 UI in this run), so the ss rows are
judged there. The logic's flow rows come from the flow bench in the same
run, on the routed layout of phy_ctrl (setup slack 0.378 and 3.385 ns, hold
slack 0.111 and 0.074 ns at slow and fast, no route violations).

==========================================================  ================  =========  =========  =========  ==============
Row                                                         Limit             tt         ss         ff         Source
==========================================================  ================  =========  =========  =========  ==============
PRBS7 bit errors                                            0                 0          0          0          3 drawn
PRBS7 bits compared                                         127 min           136        136        136        3 drawn
bit rate from clkdiv, Gb/s                                  1.2 min           1.20       1.20       1.20       3 drawn
margin left, worse sampler, UI                              0.2 min at ss     0.434      0.418      0.441      3 drawn
margin right, worse sampler, UI                             0.2 min at ss     0.445      0.410      0.452      3 drawn
eye width at the sampler input, UI                          0.55 min at ss    0.948      0.928      0.944      3 drawn
quieter aggressor's edges                                   60 min            63         63         63         3 drawn
model against transistor margin, %                          20 max            6.0        7.3        4.6        3 drawn
energy, pJ/bit                                              10 max at tt      3.40       3.08       3.84       3 drawn
ring at code 0, MHz                                         480 max           283.9      221.9      375.3      3 drawn
ring at code 127, MHz                                       720 min           954.0      735.6      1203.1     3 drawn
lock range below 600 MHz, %                                 8 min             20.2       10.5       21.9       3 drawn
lock range above 600 MHz, %                                 8 min             20.5       16.1       19.6       3 drawn
phase range, UI                                             1.0 min           1.328      1.287      1.322      3 drawn
largest one-code phase step, UI                             0.04 max          0.0216     0.0142     0.0334     3 drawn
calibration error, %                                        1 max             0.03       0.16       0.11       3 drawn
ring phase spacing, UI (ring.toml)                          0.01 max          0.0036     0.0032     0.0036     drawn ring
sampler aperture, ps (sampler.toml)                         67 max            49.0       63.8       36.8       drawn sampler
sampler offset, worst of 30, mV                             33 max            11.2       9.6        14.3       drawn sampler
tap spacing error, UI (tap_mux.toml)                        0.01 max          0.0067     0.0071     0.0055     drawn mux
PRBS7 errors at 1.6 Gb/s (stretch)                          0                 0                                3 drawn
jitter run errors (model)                                   0                 0          0          0          model
jitter run bits (model)                                     10^6 min          1000000    1000000    1000000    model
channel loss at 600 MHz, dB                                 1.5 to 1.6        1.560      1.561      1.560      channel model
pad capacitance, fF                                         150 min           157.0      163.5      151.0      channel model
sampler offset, mean and 3 sigma, mV                        33 max            18.0       16.1       21.3       drawn sampler
logic: calibration converges                                1                 1                                logic bench
logic: calibration times out                                1                 1                                logic bench
logic: training centres                                     1                 1                                logic bench
logic: DBI errors, bytes                                    0                 0                                logic bench
logic: unknown outputs after reset                          0                 0                                Icarus
logic: cases missed (project row)                           0                 0                                logic bench
leaf blocks on kit devices (project)                        14 min            14         14         14         lane netlist
ring extracted (project row)                                1                 1          1          1          lane netlist
drawn blocks extracted (project row)                        3                 3          3          3          lane netlist
VREF kick, mV (project row)                                 5 max             2.10       1.81       2.39       3 drawn
slip flag after clear (project row)                         0                 0          0          0          3 drawn
phase estimate error, UI (project)                          0.02 max          0.0091     0.0173     0.0116     3 drawn
skews that failed to train (project)                        0                 0          0          0          model
skew centring error, UI (project)                           0.03 max          0.0166     0.0174     0.0309     model
worst margin over skews, UI (project)                       0.35 min at ss               0.413                 model
margin left at worst skew (project)                         0.35 min at ss               0.418                 3 drawn
margin right at worst skew (project)                        0.35 min at ss               0.410                 3 drawn
sampler aperture in the lane (project)                      67 max            49.0       63.8       36.8       drawn sampler
slip detector margin, deg (project)                         30 min            113.2      92.3       93.9       3 drawn
ring drift from 27 °C to 0 or 105 °C, larger, % (project)   ± 1.5             -1.05      -1.30      +0.41      3 drawn
the same with the coefficient by hand, % (project)          ± 1.5             -1.05      -1.30      +0.41      3 drawn
ripple margin left, UI (project)                            0.30 min at tt    0.321                            3 drawn
ripple margin right, UI (project)                           0.30 min at tt    0.304                            3 drawn
ripple errors (project)                                     0                 0                                3 drawn
ripple bits (project)                                       127 min           136                              3 drawn
ripple lock, UI (project)                                   0.02 max at tt    0.0029                           3 drawn
start-up ring edges in 40 ns (project)                      16 min            76         54         95         3 drawn
start-up ctl_clk edges (project)                            2 min             10         6          12         3 drawn
start-up vreg error, mV (project)                           5 max             0.0015     0.00083    0.0024     schematic
regulator phase margin, deg (project)                       45 min            55.2       62.8       54.2       schematic
==========================================================  ================  =========  =========  =========  ==============

The ring, sampler and tap mux configurations ended SIGNOFF PASS (zero DRC
errors in the KLayout deck and Magic's rules, an LVS match, their rows met
at every corner and their layout faults caught). The lane configuration
ended SIGNOFF OPEN with 61 of its 62 row items met and its three planted
faults caught. The one miss is the model's skew centring at ff, 0.0309 UI
against 0.03, which is on signoff/pending with its attempts (failure note
28.1). The run before it, of commit 0c8213e, which differed only in that
line of signoff/pending, met the same 61 items with the same skew centring
figure and ended SIGNOFF FAIL because the row was not yet listed.

9. Lane and timing margins
==========================

The lane bench (bench `lane`) measures the blocks of its corner, runs the
logic on the model with those tables, and then runs the whole transistor lane
at the tap and code that the logic chose. The victim pin sends PRBS7 between
two aggressors (PRBS9 and PRBS11) through the three-line interposer model,
and the strobe runs through its own line, strobe_rx, the injection gate and
the ring. The victim's far end carries its two samplers, clk_buf and two
demux4. The tap mux drives a copy of clk_buf eight times as wide, built from
the netlist because ngspice ignores m on an instance of a subcircuit of kit
devices (failure note 11.1), and its outputs clock replicas of the other
pins' samplers, eight times as wide, on each phase, whose inputs follow a
far-end pad replica carrying the first aggressor's data. So VREF (1 kohm,
50 pF) carries the kick of all eighteen samplers, as in the byte (failure
note 11.2). The ring and its rail start from the locked state that the
characterisation reached at the nearest code, and twelve strobe periods pass
before bits count. The lane fails its run if the sampling edge drifts by 0.02
UI or more against the transmit clock over the compared bits.

Before it simulates, the bench reads the netlist that it is given and fails
unless all fourteen leaf blocks are defined there on kit devices alone and
the three drawn blocks carry their extracted capacitors (ilo_ring on every
phase, the sampler on each of its ports and the tap mux on every phase input
and both outputs). The PRBS7 check
aligns on the middle of the stream and then counts every bit of both demux
streams in that serial order, and fails if fewer bits are compared than eight
a demux word pair. The bit rate is eight bits over the mean period of the
received clkdiv_a over the compared bits. slip_seen_high is 1 if the slip
flag rose above vdd/2 after slip_clear fell, within the compared bits.

Margins are the distances from each sampler's sampling edge (its own
clk_local) to the eye edges at the sampler input, less setup on the left and
hold on the right, both measured against clk_local at the same corner. The
margin on each side is the worse of the two samplers, and the model agreement
is taken on those worse figures. The model's margins are taken the same way
on the model's eye at the trained point.

The lane figures below are from the same CI run of commit 3b4de90, on the
extracted ring, with the jitter run from the model. The tt and ff lanes run
with no skew and the ss lane with the data 0.75 UI late, the skew with the
least margin in its own model sweep (section 9.1), trained on the model at
that skew.

==========================================  ================  ================  ================
Lane (extracted ring, jitter row model)     tt                ss                ff
==========================================  ================  ================  ================
data late against the strobe, UI            0                 0.75              0
calibration code (logic on the model)       36                61                18
free-running frequency at that code, MHz    602.33            600.33            600.52
lock edges, codes                           19 to 57          42 to 92          7 to 31
trained tap, code                           3, 32             1, 65             0, 15
bits compared, errors                       136, 0            136, 0            136, 0
sampling-edge drift over the bits, UI       0.0071            0.0064            0.0051
eye width at the sampler input, UI          0.949             0.928             0.944
margin left, sampler A / B, UI              0.435 / 0.437     0.399 / 0.402     0.433 / 0.435
margin right, sampler A / B, UI             0.454 / 0.452     0.455 / 0.452     0.466 / 0.463
margin left, worse / model, UI              0.435 / 0.446     0.399 / 0.413     0.433 / 0.451
margin right, worse / model, UI             0.452 / 0.451     0.452 / 0.450     0.463 / 0.457
model against transistor, worse side, %     2.6               3.7               4.2
trained point to eye centre, UI             0.035             0.062             0.037
setup / hold against clk_local, ps          4.0 / 46.0        3.3 / 59.1        2.1 / 36.0
far-end pad lowest / highest, V             -0.168 / 2.006    -0.146 / 1.876    -0.198 / 2.130
VREF kick, whole run / at the edges, mV     1.92 / 0.71       1.59 / 0.71       2.26 / 0.76
slip flag after clear                       0                 0                 0
jitter run (model), errors in bits          0 in 1000000      0 in 1000000      0 in 1000000
==========================================  ================  ================  ================

Sampler B sits 0.002 to 0.004 UI from sampler A's place, so the two
samplers' margins differ by a few thousandths of a UI at every corner. The
trained point's distance from the eye centre includes half the difference
of hold and setup (0.020 to 0.033 UI), because training centres the eye
less the sampler's aperture; at ss the two margins differ by 0.053 UI on
transistors against 0.036 UI on the model.

The eye below folds the victim's far-end pad, the samplers' input, over the
136 compared bits of the transistor lane at ss on the extracted ring, with
the data 0.75 UI late and the trained sampling edge (clk_local of sampler A)
at 0.099 UI against the transmit clock (CI run of 3b4de90, `doc/plots.py
eye`).

.. image:: eye_ss.png

The stretch bench lane_1g6 runs the same lane at 1.6 Gb/s (an 800 MHz strobe,
UI = 625 ps) at tt, with the rate set by LANE_BIT_RATE_GBPS=1.6: the blocks
are characterised at that rate, the logic calibrates and trains on the model,
and the transistor lane runs on its tap and code from the locked state
(CI run of 3b4de90, extracted ring). Its row gates nothing.

==========================================  ================
Lane at 1.6 Gb/s (lane_1g6, tt)             Figure
==========================================  ================
calibration code, free-running, MHz         73, 798.43
lock edges, codes                           49 to 112
trained tap, code                           2, 80
bits compared, errors                       136, 0
sampling-edge drift over the bits, UI       0.0084
eye width at the sampler input, UI          0.930
margin left / right, worse sampler, UI      0.418 / 0.428
margin left / right, model, UI              0.434 / 0.430
trained point to eye centre, UI             0.041
VREF kick, mV                               1.79
energy, pJ/bit                              2.98
lane bench CPU, s                           810
==========================================  ================

The lock range at 800 MHz runs from -14.8 % to +18.3 %, and the phase table
comes from held rows and the I-DAC's current as at 1.2 Gb/s.

The bathtub is the model's, at ss on the tables of the CI run of 423a366 (the
lane bench at ss), stepping the
sampling point about the trained one with 20,000 bits a step, 0.15 UI of
sinusoidal jitter at 5 MHz and 3 ps rms of random jitter assumed on strobe
and data (`link_model --bathtub`, `doc/plots.py bathtub`). No step within
0.40 UI on either side gave an error, and the curve is the estimate under
that jitter, not a measured rate.

.. image:: bathtub_ss.png

9.1 Deskew at every skew
------------------------

The strobe-to-data skew of a byte can take any value, so training must
centre the sampling point at every skew. The model bench, and the lane
bench, which runs the same model before its transistor lane, moves the data
late against the strobe by k/32 UI (k = 0 to 31) in the phase table that
the logic trains on, lets the Verilated logic train at each skew (the
first from reset, the others from a RETRAIN, as a host would) and takes
the trained point's distance from the centre of the eye less setup and
hold. That centre is where both margins are equal, and it is what training
centres, because the passing window is the eye less the sampler's
aperture. The distance from the eye centre itself is printed beside it and
includes half the difference of hold and setup, which no training that
balances the margins removes (failure note 15.1). The ss lane bench then
runs the transistor lane at the skew with the least margin, trained on the
model at that skew, so the locked ss rows are judged there. The figures
below are from the CI run of 3b4de90, on the extracted ring.

The table gives the sweep of each corner's model bench and the ss lane at
its worst skew.

==========================================  ================  ================  ================
Skew sweep (model) and ss lane              tt                ss                ff
==========================================  ================  ================  ================
skews trained, of 32                        32                32                32
centring error, worst, UI (0.03 max)        0.0176            0.0180            0.0160
distance from the eye centre, worst, UI     0.0427            0.0515            0.0288
margin, worst side and skew, UI             0.431             0.413             0.438
skew with the least margin, UI              0.938             0.750             0.781
sweep CPU, s                                27                26                14
lane at that skew, margin left / right, UI                    0.399 / 0.452
lane at that skew, bits compared, errors                      136, 0
==========================================  ================  ================  ================

The plot gives the trained point against the window centre and both
margins at every skew and corner (`doc/plots.py skew` on the skew_sweep.txt
of each corner's model bench in the same run). The point moves by up to
half a one-code step as the skew walks across each tap's reach, and jumps
back as training moves to the next tap.

.. image:: skew.png

The logic's estimate is unchanged: p = 0.25 t + S (d - d_c) / D_L, with S
at its reset value (-0.352 UI since the sampler and tap mux were drawn,
-0.363 UI in the runs of this section) and d_c and D_L from the lock edges that
training measures. It is judged against the phase at every code. The ilo,
model and lane benches hold the ring at each trainable limit, the code
inside it and the calibrated code until two holds agree, and take the
phase at every code between them linear in the I-DAC's current at the
locked rail. One-code pulls through every trainable code, each held until
two holds agree (bench/phase_sweep.py, outside CI, on the ilo runs of the
tree of 51cb117), give the per-code phase against which both the bench's
table and the estimate were checked.

The table gives the estimate against the bench's table and the largest
step from the CI run of 3b4de90, and the pulls against the estimate and
against the bench's tables of the same ilo runs of 51cb117. The bench's
table is taken less its constant offset, which comes from the sampling
delay that the pulls leave out.

==========================================  ================  ================  ================
Phase against code (extracted ring)         tt                ss                ff
==========================================  ================  ================  ================
trainable codes                             22 to 54          46 to 88          9 to 29
estimate against the bench's table, UI      0.0088            0.0098            0.0166
same with each corner's own S, UI           0.0078            0.0073            0.0066
largest one-code step, bench, UI            0.0250            0.0169            0.0347
largest one-code step, pulls, UI            0.0238            0.0180            0.0357
estimate against the pulls, UI              0.0109            0.0112            0.0173
bench's table against the pulls, UI         0.0046            0.0041            0.0019
==========================================  ================  ================  ================

The seven-row table of the lock walk bent inside each half of the lock
range at ss, because its rows were decided before the phase had settled,
and no straight estimate followed it (failure note 15.2). The per-code
phase is nearly straight at every corner, so neither the injection nor the
estimate had to change.

9.2 Supply ripple
-----------------

The ripple bench (bench `lane_ripple`, `env LANE_RIPPLE_MV=90 python3
bench/lane.py lane`) runs at tt only. It measures the blocks and trains on
the model without ripple as the lane bench does, so the lane runs at the tap
and code that the logic chose there. The transistor lane then starts
from the locked state with a sine of 90 mV amplitude at 37.5 MHz (16 strobe
periods) on every vdd_* source of the lane deck, all in one phase, so every
supply swings from 1.71 to 1.89 V, the specification's range. The compared
bits (136) span 4.25 ripple periods. Outside the bench, which clears it,
LANE_RIPPLE_SUPPLIES can name a subset of the sources.

The table lists what carries ripple in the ripple bench.

=====================================================  ================
Source                                                 Ripple
=====================================================  ================
vdd_tx, vdd_cb, vdd_sa, vdd_dm (victim pin)            90 mV, 37.5 MHz
vdd_txs, vdd_srx, vdd_dac, vdd_tap, vdd_pb, vdd_div    90 mV, 37.5 MHz
vdd_dummy (aggressors, other clk_buf, replicas)        90 mV, 37.5 MHz
vdd_io (pad ESD rail)                                  90 mV, 37.5 MHz
VREF (own source, 1 kohm, 50 pF)                       none
transmit clock, data and the logic's static bits       none
=====================================================  ================

The ring's edge moves within each ripple period by design, so the lane's
own lock proof (drift over all the compared bits under 0.02 UI) does not
apply and is not judged. The ripple bench proves lock instead from the mean
phase of the sampling edge against the transmit clock over the first and
over the last ripple period of the compared bits, which must differ by no
more than 0.02 UI, or the run fails. A ring 0.2 % off frequency moves about
0.2 UI between those periods. Because the sampler sees its own clock, the
margins are taken with the eye at the sampler input (v(rpv) against VREF)
folded against each sampler's own clk_local edges, each data crossing
against its nearest edge (build/bin/sampler_eye). Setup is taken off on the
left and hold on the right, as in the lane, and the worse sampler on each
side is reported. The peak-to-peak movement of the sampling edge against the
transmit clock over the compared bits is printed beside them. The rows are
ripple_margin_left and ripple_margin_right (at least 0.30 UI, the supply
rejection budget of Architecture, section 9), ripple_bit_errors (0),
ripple_bits (at least 127) and ripple_lock (at most 0.02 UI).

The table gives the lane at tt with and without ripple, on the extracted
ring, from `signoff sim signoff/lane.toml lane_ripple --corner tt`. The
I-DAC reference ran from vdd on the tree of commit 6f70cd7 and from its
regulated node on the tree of e8ddd42. Both trees calibrate and train to the
same codes. The columns without ripple are the same lane decks with every
source steady, run by ngspice in a folder of their own and measured by the
same tools.

==========================================  ==============  ==============  ==============  ==============
Lane at tt (extracted ring)                 6f70cd7 steady  6f70cd7 90 mV   e8ddd42 steady  e8ddd42 90 mV
==========================================  ==============  ==============  ==============  ==============
calibration code, trained tap and code      36, 3, 32       36, 3, 32       36, 3, 32       36, 3, 32
bits compared, errors                       136, 0          136, 0          136, 0          136, 0
sampling edge movement, peak to peak, UI    0.007           0.442           0.008           0.295
first to last ripple period, UI             0.0002          0.0002          0.0002          0.0005
eye folded against clk_local, UI            0.947           0.604           0.947           0.756
sampling edge to eye edges, UI              0.441 / 0.505   0.277 / 0.326   0.439 / 0.507   0.353 / 0.403
margin left / right, worse sampler, UI      0.436 / 0.450   0.273 / 0.271   0.434 / 0.452   0.348 / 0.348
setup / hold against clk_local, ps          4.0 / 46.0      4.0 / 46.0      4.0 / 46.0      4.0 / 46.0
lane bench CPU, s                                           841                             872
==========================================  ==============  ==============  ==============  ==============

With the regulated reference every ripple row is met at tt. The lane bench's
own figures against the transmit clock (its lock drift of 0.295 UI among
them) are printed by the ripple bench but judged by no row.

With the sampler and the tap mux drawn, the extracted mux took 785 ps
against 448 ps on its schematic, and its tails still mirrored (vdd - Vsg)/R
from their own supply, so the right margin fell to 0.297 UI (CI run of
f4f6346). The tap mux now takes its tail current from a beta multiplier
with a start-up, drawn in its layout (failure note 24.1). The table gives
the ripple lane at tt on the three drawn blocks.

==========================================  ================  ================  ================
Ripple lane at tt, 90 mV at 37.5 MHz        f4f6346 (CI)      1f9e0c9           0c8213e (CI)
==========================================  ================  ================  ================
tap mux bias                                (vdd - Vsg)/R     beta multiplier   beta multiplier
I-DAC reference resistors                   high-res poly     high-res poly     generic poly
bits compared, errors                       136, 0            136, 0            136, 0
margin left / right, worse sampler, UI      0.316 / 0.297     0.323 / 0.328     0.321 / 0.304
first to last ripple period, UI             0.0035            0.0038            0.0029
==========================================  ================  ================  ================

The run of 1f9e0c9 is `signoff sim signoff/lane.toml lane_ripple --corner
tt`. The generic-poly reference of section 12.1 doubled the I-DAC's current
change over 1.71 to 1.89 V at a fixed rail (0.53 against 0.26 %), and with
it the right margin read 0.024 UI less. The same bias in phase_buf and
in the strobe receiver was tried and reverted (failure notes 24.2 and
24.3).

Each share below is the same lane deck with the sine left on the named
sources only, as LANE_RIPPLE_SUPPLIES sets them, run by ngspice in a folder
of its own and measured by sampler_eye and prbs_check with the bench's
arguments (tt, extracted ring). Every share ran error-free over 136 bits,
and none moved the mean phase by more than 0.001 UI between the first and
the last ripple period. The shares do not add, because the strobe's and the
data's transmit chains move the same way.

The table gives the share of each group of supplies on the tree of commit
6f70cd7, with the I-DAC reference on vdd.

==========================================  ==========  ==========  ===============
Sources with ripple (I-DAC from vdd)        edge, UI    eye, UI     margin L / R, UI
==========================================  ==========  ==========  ===============
none                                        0.007       0.947       0.436 / 0.450
vdd_dac (I-DAC reference and mirrors)       0.167       0.797       0.356 / 0.380
vdd_srx, vdd_tap, vdd_pb, vdd_div           0.159       0.801       0.369 / 0.372
vdd_srx (strobe receiver, injection gate)   0.055       0.907       0.412 / 0.433
vdd_tap, vdd_pb (tap mux, phase buffers)    0.111       0.851       0.392 / 0.398
vdd_cb (the victim's clk_buf)               0.030       0.930       0.427 / 0.442
vdd_sa, vdd_dm (samplers and demux4)        0.008       0.945       0.435 / 0.449
vdd_txs (strobe transmit chain)             0.113       0.848       0.387 / 0.400
vdd_tx, vdd_dummy, vdd_io (data side)       0.008       0.869       0.391 / 0.416
vdd_tx, vdd_txs, vdd_dummy, vdd_io          0.113       0.894       0.417 / 0.416
every source but vdd_dac                    0.285       0.764       0.348 / 0.356
every source                                0.442       0.604       0.273 / 0.271
==========================================  ==========  ==========  ===============

The table gives the shares on the tree of commit e8ddd42, with the I-DAC
reference on its regulated node. The supplies other than vdd_dac feed the
same blocks as before.

==========================================  ==========  ==========  ===============
Sources with ripple (regulated I-DAC)       edge, UI    eye, UI     margin L / R, UI
==========================================  ==========  ==========  ===============
none                                        0.008       0.947       0.434 / 0.452
vdd_dac (I-DAC reference and mirrors)       0.062       0.908       0.419 / 0.427
vdd_srx, vdd_tap, vdd_pb, vdd_div, vdd_cb   0.179       0.783       0.357 / 0.363
vdd_tx, vdd_txs, vdd_dummy, vdd_io          0.113       0.891       0.415 / 0.416
every source                                0.295       0.756       0.348 / 0.348
==========================================  ==========  ==========  ===============

The regulated reference leaves about a third of the I-DAC's share, from the
cells' own output conductance on vdd (failure note 17.7). The clock path from
the strobe receiver to clk_buf is now the largest share, and the tap mux with
the phase buffers carries most of it.

The ss case ran once, outside CI, so that 45 mV of ripple about 1.755 V
stays inside 1.71 to 1.89 V. Like the ss lane it runs at the model's worst
skew. With the I-DAC reference on vdd (tree of commit 82a5a3a) it ran in a
run folder of its own with the same script (`env LANE_RIPPLE_MV=45 python3
bench/lane.py lane` under the signoff header of ss at 1.755 V); the logic
calibrated at code 57 and trained at tap 1 and code 56 with the data 0.75 UI
late. With the regulated reference it first stopped in the
characterisation's lock walk, which did not pull the ring in again at code
92 near the upper lock edge (failure note 18.2). After the walk was mended
(note 18.3) it ran as `LANE_RIPPLE_MV=45 signoff sim signoff/lane.toml lane
--corner ss --at vdd=1.755` on the tree of commit 450ea05; the logic
calibrated at code 60, found the lock edges at codes 40 and 92 and trained
at tap 1 and code 68 with the data 0.625 UI late, the model's worst skew
there. That run also judged the lane's own rows at 1.755 V, of which the bit
rate from clkdiv (1.1999 Gb/s under ripple) and the model agreement (not
printed under ripple) do not apply to a rippled lane.

==========================================  ================  ================
ss, 45 mV about 1.755 V                     82a5a3a, vdd      450ea05, vreg
==========================================  ================  ================
bits compared, errors                       136, 0            136, 0
sampling edge movement, peak to peak, UI    0.256             0.188
first to last ripple period, UI             0.0004            0.0045
eye folded against clk_local, UI            0.736             0.816
sampling edge to eye edges, UI              0.307 / 0.424     0.357 / 0.459
margin left / right, worse sampler, UI      0.303 / 0.355     0.353 / 0.390
setup / hold against clk_local, ps          3.0 / 56.9        3.0 / 56.9
lane bench CPU, s                           735               1155
==========================================  ================  ================

10. Energy
==========

Energy is integrated per block supply over the compared bits of the lane at
tt, on the extracted ring, in the CI run of commit 3b4de90. Each pin's own
blocks count in full, and the shared blocks (strobe driver, strobe receiver
and injection gate, ring and I-DAC, tap mux, phase buffers, dividers and the
slip detector) are divided over nine pins. The other pins' clock buffers and
the replica samplers on VREF run from a supply of their own and are not
counted, because each pin's own blocks stand for them.

====================================  ========  ========  ==============
Block (tt, extracted ring)            Kind      pJ/bit    pJ/bit per pin
====================================  ========  ========  ==============
victim pin's transmit chain           pin       1.421     1.421
clock buffer                          pin       0.222     0.222
two samplers                          pin       0.366     0.366
two demux4                            pin       0.110     0.110
strobe transmit chain                 shared    2.900     0.322
strobe receiver and injection gate    shared    1.103     0.123
I-DAC and ring                        shared    0.755     0.084
tap mux                               shared    1.518     0.169
phase buffers                         shared    1.678     0.186
dividers and slip detector            shared    0.419     0.047
total                                                     3.050
====================================  ========  ========  ==============

The tap mux's share rose from 1.452 to 1.518 pJ/bit once the spine carried a
clock buffer eight times as wide for the other pins in place of a single
one (failure note 11.1).

11. Block results
=================

The block figures below were run on the schematic, one corner a run, on the
tree of commit dbcd7a5, with `make blocks BLOCKS=DECK CORNER=CORNER` (which
runs bench/blocks/run.sh) or with `signoff sim signoff/lane.toml BENCH
--corner CORNER`. The ring and ilo benches at the end of this section are
the exception, from CI on the extracted ring. Each testbench drives its block
through a source impedance with real edges and loads it with its next stage.

The transmit figures are from `make blocks BLOCKS=tx` at tt, ss and ff, on
the schematic, with the victim between two switching aggressors and its far
end loaded by two samplers.

==============================================  ======  ======  ======  ===============
Transmit path (bench/blocks/tx.sp)              tt      ss      ff      design budget
==============================================  ======  ======  ======  ===============
20-80 % edge at the near-end pad, worst, ps     114.3   142.4   97.7    150 at ss
duty-cycle distortion at the far end, UI        0.0016  0.0007  0.0155  0.03
output device overlap, ps                       0       0       0       10
far-end pad lowest, V                           -0.171  -0.147  -0.198  -0.3
far-end pad highest, V                          2.003   1.874   2.126   vdd + 0.3
far-end eye width, UI                           0.955   0.933   0.952
chain energy with PRBS7, pJ/bit                 1.52    1.40    1.67
==============================================  ======  ======  ======  ===============

Before the driver was matched, the same bench gave a far-end pad of -0.285
to 2.049 V at tt and -0.474 to 2.311 V at ff. The driver's output resistance
in triode is now 44 and 39 ohm (up and down) at tt, 56 and 53 ohm at ss and
35 and 30 ohm at ff, of which the poly resistor is 27, 36 and 21 ohm.

The strobe receiver, tap mux, clock buffer and divider figures are from
`make blocks BLOCKS=clocks` at tt, ss and ff, on the schematic. The deck
drives the tap mux from bench ring phases, so no ring netlist enters it.

==============================================  ======  ======  ======  ===============
Clocks (bench/blocks/clocks.sp)                 tt      ss      ff      design budget
==============================================  ======  ======  ======  ===============
strobe_rx delay, ps                             217     264     176     400 at ss
tap spacing error, worst of three vring, UI     0.0014  0.0023  0.0027  0.03
clk_buf output skew, ps                         1.25    1.32    2.90    10
div2 highest toggle frequency, GHz              5.6     4.0     5.6     1.4 at ff
==============================================  ======  ======  ======  ===============

The slip detector samples the received strobe divided by two (strobe_half,
from the first divider of the calibration chain) on restored ph0 divided by
two (ring_half, from the first divider of the ctl_clk chain), and sets a
sticky flag when a sample differs from the one before. While the ring is
locked both run at half the strobe frequency, so the sample holds still
wherever ph0 falls, except near the strobe's rising edge. A slipped ring
cycle moves ring_half by half its period, which always flips the sample.
strobe_half rises and falls at different delays after the strobe, so the
sample changes at one of two points 20 to 36 degrees apart, picked by the
two dividers' parity at start-up and swapped at every slip.

The block figures are from `make blocks BLOCKS=slip` at tt, ss and ff, on
the schematic (tree of 7b35007). The strobe and an undivided clock come
from 600 MHz sources through bench inverter pairs of kit devices and then
through the two div2 blocks into the detector. The clock first sweeps two
strobe periods against the strobe at 3 degrees a period while clear is
high, to find both change points, then sits at 100 and 290 degrees, gains
one period, is cleared, and loses one. tests/test_slip_bench.py runs the
deck at each corner.

==============================================  ===============  ===============  ===============
Slip detector (bench/blocks/slip.sp)            tt               ss               ff
==============================================  ===============  ===============  ===============
first change point, clock after strobe, deg     4.8 to 10.7      4.4 to 10.2      5.0 to 11.0
second change point, clock after strobe, deg    25.5 to 31.4     37.0 to 43.0     19.8 to 25.6
divider delay, strobe / ring, ps                172.0 / 167.2    223.6 / 219.9    137.6 / 133.2
flag set after a gained / lost period, ns       6.82 / 5.70      7.03 / 5.91      6.64 / 5.79
clear delay, ns                                 0.180            0.248            0.136
==============================================  ===============  ===============  ===============

The flag stayed below 23 uV while locked and after clear at every corner,
and each of the detector's pins loads its driver with 1.39 to 1.75 fF.
The margin row (slip_margin) comes from the ilo bench, which times
restored ph0 against the received strobe in the held rows at both
trainable limits and runs a short sweep deck of the same circuit
(bench/slip_change.sp) at its corner for both change points. Its figures
are in section 11.

The sampler's setup and hold are measured by bench/sampler_timing.sp against
clk_local, the sampler's own buffered clock, which is the node at which the
lane and the model take the sampling edge. The deck sweeps data edges of both
polarities against clk_local in one transient, and build/bin/aperture takes a
decision as good when it is right with at most 10 % push-out of clk_local to
q. The figures are from `signoff sim signoff/lane.toml sampler_timing
--corner tt` (and ss, ff), on the schematic.

==============================================  =========  =========  =========  ===============
Sampler (bench/sampler_timing.sp)               tt         ss         ff         design budget
==============================================  =========  =========  =========  ===============
setup against clk_local, ps                     4.0        3.3        2.1
hold against clk_local, ps                      46.0       59.1       36.0
aperture, setup plus hold, ps                   50.0       62.4       38.1       67
clk pin to clk_local, ps                        66.4       84.6       53.5
clk_local to q, rise and fall, ps               142, 147   189, 207   113, 109
==============================================  =========  =========  =========  ===============

The setup, hold and aperture are from the sampler_timing bench of the CI run
of 3b4de90, and the rest of the table from the tree of dbcd7a5, before the
latch change (after it, clk_local to q read 185 and 194 ps at ss on the tree
of 28ed74c). The latch
PMOS and the latch resets were narrowed to 0.5 um, so the latch nodes fall
faster, which took the aperture at ss from 68.3 to 62.4 ps, inside the 0.08
UI of the block table (project row sampler_aperture, failure note 2.5). The
offset rose by 0.1 to 0.4 mV in every sample, from kickback rather than
mismatch. The hold at ff (36.0 ps) is 6 ps above the start of the deck's
hold sweep, so a faster sampler would make the deck fail rather than read.

The ring bench (bench/ring.sp) runs the I-DAC and ring loaded as in the lane,
injection off, at code 0 and then code 127 in one stepped transient, and
counts ctl_clk edges through phase_buf and three div2 stages. The ilo bench
(bench/ilo.py) measures the lock edges with injection on and the phase at
every code of the lock range (section 9.1). linear_error is the worst
distance of that phase from the logic's estimate with S at its reset value
(-0.363 UI in that run, -0.352 UI now, section 8) over the trainable codes,
and S is each corner's own
least-squares value. The slip figures are the phases of restored ph0 behind
the received strobe at the two trainable limits, in the held rows, and the
slip detector's two change points from a sweep deck of the same circuit
(bench/slip_change.sp). The figures are from the ring and ilo benches of
`signoff run signoff/lane.toml` in the CI run of commit 3b4de90, on the
extracted ring, without mismatch. No bench of the project runs the ring's
range or lock range under mismatch. In scratch runs with the kit's mismatch
on the ring, its I-DAC, the injection gate, the tap mux and the clock
buffers, some samples fail to lock 8 % below 600 MHz at the code they
calibrate to, at tt, ss and ff, and at ss some run below 720 MHz at code 127.
The weakest sample at ss still calibrates and trains at 600 MHz.

==========================================  ================  ================  ================
Ring and ilo benches (extracted ring)       tt                ss                ff
==========================================  ================  ================  ================
free-running at code 0, MHz                 296.6             238.9             384.0
free-running at code 127, MHz               997.7             792.7             1238.9
calibration code, ilo bench                 36                61                18
lock edges, codes                           19 to 57          42 to 92          7 to 31
lock range below / above 600 MHz, %         19.9 / 20.7       13.6 / 17.6       20.4 / 20.4
phase range over the trainable codes, UI    1.351             1.347             1.323
largest one-code phase step, UI             0.0250            0.0169            0.0347
codes of that step                          22 to 23          46 to 47          9 to 10
one-code steps measured                     32                42                20
S, least squares, UI                        -0.355            -0.354            -0.343
linear estimate error, reset S / own S, UI  0.0088 / 0.0078   0.0098 / 0.0073   0.0166 / 0.0066
restored ph0 at the trainable limits, deg   251.2, 142.7      280.6, 172.4      218.5, 114.5
slip change points, deg                     23.0-31.1,        38.8-46.9,        15.2-23.1,
                                            2.8-10.8          2.6-10.5          3.2-11.0
slip detector margin, deg                   111.5             82.0              91.5
ilo bench CPU, s                            352               334               405
==========================================  ================  ================  ================

The largest phase step is a step of exactly one code over the trainable
codes. A DC sweep of the I-DAC alone, on the netlist under test, gives its
current at all 128 codes with vring at each code's locked rail voltage, and
every one-code current step is scaled by the phase per unit current between
the two held rows that bracket it (each trainable limit, the code inside it
and the calibrated code, each held until two holds agree within 1.5 ps). A
step whose current or phase turns back counts by its magnitude.
phase_step_pairs is the number of one-code steps measured. One-code pulls
through every trainable code (bench/phase_sweep.py, outside CI) gave
0.0238, 0.0180 and 0.0357 UI on the tree of 51cb117 (section 9.1).

The I-DAC's DNL under mismatch comes from bench/idac_dnl.sp (the I-DAC alone
at a fixed vring, all 128 codes), run with `signoff sim signoff/lane.toml
idac_dnl --corner C --samples 30 --at vring=V` at each corner's locked rail,
and scaled to phase by the per-code sweep's phase per unit current
(`bench/ilo.py --mismatch`, tree of d2d3abf). The figures are from the
schematic I-DAC over 30 mismatch samples.

==============  ==========  ====================  ====================  ===================
Corner          vring, V    worst DNL, LSB        worst step, UI        samples over
                            (all codes)           (trainable codes)     0.04 UI
==============  ==========  ====================  ====================  ===================
tt              1.10        0.640 at 15 to 16     0.0308 at 23 to 24    0
ss              1.24        0.622 at 15 to 16     0.0266 at 47 to 48    0
ff              0.995       0.596 at 15 to 16     0.0460 at 15 to 16    3
==============  ==========  ====================  ====================  ===================

At ff three of the thirty samples step more than 0.04 UI at the 15 to 16
thermometer carry (0.0460, 0.0407 and 0.0401 UI), where one code is 1.3 to
1.6 % of 600 MHz. The nominal DNL is within 0.025 LSB. This is listed on
signoff/pending (idac_mismatch_step).

11.1 I-DAC reference and start-up
---------------------------------

The I-DAC's reference branch runs from a regulated node, vreg. An 8-unit
PMOS diode at the cells' current density carries (vreg - Vsg)/R through a
generic-poly resistor, and a long NMOS mirror carries 4.5 times that current
into the 32-unit diode on vdd that every cell mirrors. The cells therefore
still see a diode on their own supply, while the current it carries no longer
follows vdd. vreg comes from a bandgap loop of two vertical PNP branches (one
and eight units), a five-transistor amplifier and a PMOS pass device from
vdd. The pass device's gate is decoupled to vdd, so its current holds still
under ripple above the loop's bandwidth. A divider above the bandgap core sets
vreg near 1.36 V at tt, and a small PTAT share in the core makes it fall
about 80 mV from 27 to 105 °C, because the fall of Vsg alone would raise the
current too steeply this far below vdd. The current still rises about 9 %
over that range at tt, which cancels most of the ring's own slowing at a
fixed current. The branch resistor and the feed-forward resistor are generic
poly of one width, whose temperature coefficient trims that rise at every
corner while the two track (failure notes 25.1 and 25.2). The reference holds
no res_xhigh_po (failure note 17.3), so the temperature coefficient that
ngspice leaves out of that body does not bear on the drift. A resistor and a
0.12 pF capacitor from vdd into the reference diode cancel the cells' own
output conductance, which no reference can remove (failure note 17.7). While
vreg is below about 0.8 V a start-up device pulls the pass device's gate
down, so the zero-current state is no DC solution.

The operating point below is from a scratch deck of the I-DAC alone (code
36, the calibrated code at tt, vring held at 1.1 V), on the schematic I-DAC
of commit ef348ae, each corner at its own temperature.

======================================  ==========  ==========  ==========
Operating point                         tt, 27 °C   ss, 105 °C  ff, 0 °C
======================================  ==========  ==========  ==========
vreg, V                                 1.316       1.240       1.344
reference branch (xmreg), uA            20.6        17.5        26.0
diode on vdd (xmref), uA                86.9        73.9        111.3
pass device, uA                         53.9        46.3        66.8
I-DAC supply at code 36, uA             451.9       379.4       588.4
======================================  ==========  ==========  ==========

The reference takes about 157 uA of the I-DAC's supply at tt, against
95.5 uA for the old reference in the same deck.

The supply figures below compare the old reference (commit 741bdb7) with the
new one (commit ef348ae) at tt, on the schematic I-DAC. The I-DAC-alone
figures are from scratch decks with vring held at 1.1 V and the code at 36.
The ring figures are from scratch decks of the ring bench's circuit (extracted
ring) at code 36 with injection off and only the I-DAC's supply moved or
rippled, and the frequency ripple is the amplitude of a sine fitted at
37.5 MHz to the period-by-period frequency over three ripple periods.

===========================================================  ==========  ==========
Supply rejection at tt                                       old         new
===========================================================  ==========  ==========
vreg, 1.71 to 1.89 V, mV                                     --          -4.9
I-DAC output, 1.71 to 1.89 V, %                              19.9        0.26
I-DAC output under 90 mV at 37.5 MHz, peak to peak, %        14.4        5.9
ring frequency, 1.71 to 1.89 V on the I-DAC, %               11.12       0.15
ring frequency under 90 mV at 37.5 MHz, amplitude, %         3.77        1.41
===========================================================  ==========  ==========

At DC the I-DAC's output and the ring's frequency move about 75 times less
than before. Under ripple at 37.5 MHz they move 2.4 and 2.7 times less.
With an ideal reference (pbias held a fixed Vsg below vdd) the ring at code
36 still moved 3.59 % from 1.71 to 1.89 V and 2.02 % in amplitude under the
ripple, from the cells' own output conductance and capacitance (failure note
17.7), so a further cut at 37.5 MHz needs a change to the cells. The lane's
margins under ripple, which are what the design budget holds, are in section
9.2.

The drift below is the free-running frequency at a fixed code against its
value at 27 °C, at tt, from scratch decks of the ring bench's circuit on the
tree of commit ef348ae. With no res_xhigh_po in the I-DAC, the run with that
body's temperature coefficient applied by hand is the same run.

=====================  ===========  ==========  ==========
Drift at a fixed code  f at 27 °C   0 °C        105 °C
=====================  ===========  ==========  ==========
code 36, old           600.8 MHz    -0.67 %     0.00 %
code 36, new           601.2 MHz    -1.32 %     +0.76 %
code 64, old           752.8 MHz    -0.22 %     -1.09 %
code 64, new           753.2 MHz    -0.84 %     -0.15 %
=====================  ===========  ==========  ==========

The old rows are as ngspice simulates them, without the res_xhigh_po
coefficient. The new reference meets the ± 1.5 % budget at both codes, with
0.18 % left at 0 °C at the calibrated code. In scratch runs at codes 20 and
110 (commit f599f2e, 0.45 % less reference current) it drifted -1.70 % and
+1.75 %, and -0.23 % and -2.15 %, so the budget holds over the middle of the
range and not at its ends.

The range rows below are from `signoff sim signoff/lane.toml BENCH --corner
CORNER` on commit ef348ae, with the extracted ring.

==========================================  ==========  ==========  ==========  ==========
Range                                       tt          ss          ff          limit
==========================================  ==========  ==========  ==========  ==========
free-running at code 0, MHz                 296.9       239.9       383.8       480 max
free-running at code 127, MHz               999.8       795.2       1239.9      720 min
==========================================  ==========  ==========  ==========  ==========

Start-up is proven by two decks, both with no initial condition and the
I-DAC at code 64. The I-DAC deck (bench/startup_idac.sp) runs the I-DAC alone
into a 2.1 kOhm ring rail from a 4 ns and a 100 us vdd ramp in one transient
and compares vreg 2 to 3 us after each ramp with a third I-DAC held at the
final supply. A resistor stands for the ring because vreg feeds only the
reference branch, the amplifier's bias and the bandgap core, so the ring
would only add its oscillation. The ring deck (bench/startup.sp) ramps vdd in
4 ns under the ring, tap mux, phase buffers and dividers and counts edges from
60 to 100 ns. Each deck sees only its corner's temperature. The figures below
are from `signoff sim signoff/lane.toml BENCH --corner CORNER` on commit
eda9afb, with the schematic I-DAC and the extracted ring.

==========================================  ==========  ==========  ==========  ==========
Start-up                                    tt          ss          ff          limit
==========================================  ==========  ==========  ==========  ==========
ph0 - ph4 edges from 60 to 100 ns           78          58          95          16 min
ctl_clk edges from 60 to 100 ns             9           7           12          2 min
vreg error after the 4 ns ramp, mV          0.0016      0.0008      0.0026
vreg error after the 100 us ramp, mV        < 0.0001    < 0.0001    < 0.0001
vreg error, worse ramp, mV                  0.0016      0.0008      0.0026      5 max
vreg peak after the 4 ns ramp, V            1.775       1.650       1.853
ring deck, CPU s                            60          49          115
I-DAC deck, CPU s                           64          59          59
==========================================  ==========  ==========  ==========  ==========

The regulator's loop gain is measured by the vreg_loop bench, which breaks
the loop at the error amplifier's output with a 0 V source and takes the loop
gain from a voltage and a current injection there (Middlebrook's double
injection), at the closed loop's DC point and with every load of vreg in
place. The figures below are from the same commit.

==========================================  ==========  ==========  ==========  ==========
Regulator loop                              tt          ss          ff          limit
==========================================  ==========  ==========  ==========  ==========
phase margin, degrees                       54.0        63.8        52.1        45 min
crossover, MHz                              4.98        2.62        6.82
DC loop gain, dB                            28.4        27.7        28.5
==========================================  ==========  ==========  ==========  ==========

The ilo bench at ss and ff and the model bench at ff were run once on commit
ef348ae and met every row. At ss the ilo bench calibrated at code 60, locked
from code 40 to 91 (14.9 and 17.6 % below and above 600 MHz) with a largest
one-code step of 0.0204 UI, an estimate error of 0.0118 UI and a slip margin
of 76.2 degrees. At ff it calibrated at code 18, locked from 7 to 31 (20.5
and 20.3 %), with 0.0351 UI, 0.0169 UI and 91.7 degrees. The model bench at
ff calibrated to within 0.033 % and counted 14 leaf blocks on kit devices.

The regulator overshoots to near vdd after a 4 ns ramp and settles within
the 2 us that the I-DAC deck waits (failure note 17.6). Nothing uses the
reference before the host writes start, so the ring deck does not wait for it.

12. Longer runs
===============

`make margin CORNER=ss` runs the transistor lane at the trained code with the
transmitted data moved 0.2 UI early and then 0.2 UI late against the
strobe, and counts the errors. `make drift` trains the model at one end of
the temperature range and runs it at the other (section 12.1). Neither runs
in CI.

The margin run (`make margin CORNER=ss`, on the tree of commit e38441c) ran
the transistor lane with the ring's schematic and the I-DAC before it was
doubled, and gave the figures below. The logic trained on tap 2 and code 61.

=========================================  ==============  ==============
Lane at ss, data moved against the strobe  0.2 UI early    0.2 UI late
=========================================  ==============  ==============
bit errors, of bits compared               0 of 136        0 of 136
margin left, UI                            0.604           0.201
margin right, UI                           0.244           0.646
sampling-edge drift, UI                    0.0070          0.0071
lane CPU, s                                767             810
=========================================  ==============  ==============

Both moves of 0.2 UI left the lane error-free, and the margins moved by the
0.2 UI applied, so the margin rows at ss were confirmed directly on that
tree. The run has not been repeated on the extracted ring.

12.1 Drift and retrain
----------------------

The I-DAC's reference current rises with temperature and cancels most of
the ring's slowing at a fixed code. What is left of the drift moves the
locked phase, and so the trained sampling point, after training, and
RETRAIN takes it back.

ngspice applies no temperature coefficient to the res_xhigh_po body in the
kit's combined models, because the body is a voltage-dependent expression.
With the I-DAC's reference on vdd, whose resistor pair held a res_xhigh_po
segment, every drift figure is therefore given twice, as simulated and with
the kit's body coefficient applied by hand (bench/xhigh_tc.py). The body is
rs (l - 0.0592) / weff, so each res_xhigh_po length is rewritten to
(l - 0.0592) k + 0.0592 with k = 1 + tc1 (T - 25) + tc2 (T - 25)^2,
tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 (models_resistors.spice of the
kit, .model resbody). rs is the sheet value of the corner's res parameters.
The heads keep the coefficient that ngspice already applies. With
DRIFT_XHIGH_TC=1 the characterisation of the ilo, model and lane benches
simulates the rewritten netlist, and CI never sets it. A netlist that names
no res_xhigh_po is simulated unchanged, as with the regulated reference,
which uses res_high_po alone. The factors at each end are given below.

=======  ========  ===========  ===========
Corner   rs, ohm   k at 0 °C    k at 105 °C
=======  ========  ===========  ===========
tt       2000      1.0634       0.8197
ss       2300      1.0672       0.8077
ff       1700      1.0597       0.8317
=======  ========  ===========  ===========

The ring_drift bench runs the free-running ring with its DAC and every lane
load at one code, at 27, 0 and 105 °C, at the corner's process and supply,
once as simulated and once with the coefficient. The code is the one nearest
600 MHz at 27 °C as simulated, found by a short search from the corner's
calibrated code of the last CI run (36, 61 and 18 at tt, ss and ff). Each
frequency is the third of three count-based windows from a run started at
the rail of that code. The rows ring_drift and ring_drift_tc hold the
larger change from 27 °C within ± 1.5 % at every corner (Architecture,
section 9). The table gives the runs with the I-DAC's reference fed from
vdd, on the tree of commit 4280b50 at ss and of 3f46995 at tt and ff, whose
bench is the same.

==========================================  ================  ================  ================
Ring at a fixed code, reference from vdd    tt                ss                ff
==========================================  ================  ================  ================
code                                        36                64                18
as simulated, 27 °C, MHz                    602.37            598.33            599.47
as simulated, 0 / 105 °C, %                 -0.69 / +0.05     -1.85 / +2.28     +0.18 / -0.54
ring_drift, % (± 1.5)                       -0.69             +2.28             -0.54
with the coefficient, 27 °C, MHz            602.62            598.65            599.69
with the coefficient, 0 / 105 °C, %         -1.30 / +1.39     -2.52 / +3.72     -0.36 / +0.63
ring_drift_tc, % (± 1.5)                    +1.39             +3.72             +0.63
bench CPU, s                                123               117               138
==========================================  ================  ================  ================

At ss both rows miss. The ring runs faster hot at ss even as simulated, so
the reference over-compensates there, and the coefficient adds 1.2 to 1.4 %
at 105 °C at every corner, because it takes the body about a fifth below
the value that ngspice simulates. At tt and ff both rows are met.

The regulated reference (merged from commit 1854624) holds no res_xhigh_po,
so the coefficient has nothing to act on there (xhigh_tc_devices = 0), and
both rows read the same figure. The table gives the runs on the tree of
commit 423fb0c.

==========================================  ================  ================  ================
Ring at a fixed code, regulated reference   tt                ss                ff
==========================================  ================  ================  ================
code                                        36                65                18
27 °C, MHz                                  602.84            599.72            602.30
0 / 105 °C, %                               -1.35 / +0.81     -2.47 / +2.98     -0.34 / +0.36
ring_drift and ring_drift_tc, % (± 1.5)     -1.35             +2.98             +0.36
bench CPU, s                                137               132               129
==========================================  ================  ================  ================

With the regulated reference both rows are met at tt and ff and missed at
ss, where the ring still runs faster hot (2.98 % at 105 °C) and slower
cold (2.47 % at 0 °C) than at 27 °C. The ss reading is worse than with the
reference on vdd as simulated, and better than it with the coefficient.
A third attempt lifted vreg to 1.51 V with a generic-poly branch resistor
and met both rows at every corner (-1.29 / +1.18 % at ss), but its
regulator no longer settled inside the start-up deck's window at ss
(startup_vreg 27.9 mV against 5 mV), so it was reverted (failure note
19.7).

The shielded ring, the drawn tap mux and the larger full scale then took
ff to +1.69 % at 105 °C in the CI run of f4f6346 (tt -1.50 / +1.26 %, ss
-2.51 / +3.08 %). Generic-poly branch and feed-forward resistors and a
faster fall of vreg (failure notes 25.1 and 25.2) meet both rows at every
corner. The table gives the runs of `signoff sim signoff/lane.toml
ring_drift` on the tree of commit 25a57d3, with the extracted ring, tap mux
and sampler and the schematic I-DAC.

==========================================  ================  ================  ================
Ring at a fixed code, generic-poly branch   tt                ss                ff
==========================================  ================  ================  ================
code                                        39                75                19
27 °C, MHz                                  599.89            598.34            598.07
0 / 105 °C, %                               -0.43 / -1.03     -1.32 / +0.71     +0.38 / -0.28
ring_drift and ring_drift_tc, % (± 1.5)     -1.03             -1.32             +0.38
bench CPU, s                                191               185               320
==========================================  ================  ================  ================

The ss corner is now the tightest, 0.18 % inside the budget at 0 °C, and tt
at 105 °C is 0.47 % inside. make drift was run on this reference at ss
alone (DRIFT_PROCESSES=ss DRIFT_MODES=sim, tree of abe9f76). The ring
calibrated at code 78 at 0 °C and 74 at 105 °C and trained on tap 0 at
codes 98 and 83, with 0.438 and 0.416 UI of margin on the worse side.
Trained at 0 °C and run at 105 °C it lost 0.190 UI on the left, and
0.130 UI on the right the other way, both locked with no errors in 10^6
bits. The ring drifts only 2.0 % from 0 to 105 °C at code 75, so the loss
no longer follows the ring's drift as it did on the earlier references
below (0.030 UI for each 1 %). The cause was not analysed, and the retrain
rule at the end of this section was not derived again on this tree. The
loss stays on signoff/pending (drift_margin_ss). The tables below come from
the earlier references.

`make drift` (bench/drift.sh) runs the model bench at tt, ss and ff, each at
its corner's supply and res corner, at 0 and 105 °C, as simulated and with
the coefficient (twelve model-bench runs, `signoff sim ... model --corner X
--at temp=0,105`). For each case the model is trained on the tables of one
end and run on those of the other with the trained tap and code
(`link_model --tables A --run-tables B`). The margin lost is the margin
trained and run at the first end less the margin at the same setting on the
second end's tables, on the worse side. Setup and hold are taken off as in
the lane. A way that unlocks would count as the whole margin, and every way
below stayed locked with no errors in its 10^6-bit jitter run.

The first table gives the runs on the tree of commit 4280b50, with the
I-DAC's reference fed from vdd. "tc" marks the runs with the coefficient,
and the margin is the least of the two sides on the model.

==========================================  ==========  ==========  ==========  ==========  ==========  ==========
make drift (model), reference from vdd      tt          tt, tc      ss          ss, tc      ff          ff, tc
==========================================  ==========  ==========  ==========  ==========  ==========  ==========
calibrated code, 0 / 105 °C                 36 / 35     37 / 34     67 / 61     68 / 59     18 / 18     18 / 18
lock edges at 0 °C, codes                   20 to 59    20 to 60    42 to 106   43 to 108   7 to 31     7 to 31
lock edges at 105 °C, codes                 20 to 55    20 to 53    42 to 92    39 to 89    8 to 30     8 to 29
trained at 0 °C, tap and code               0, 46       0, 46       2, 73       2, 74       0, 15       0, 15
trained at 105 °C, tap and code             3, 34       3, 33       2, 64       2, 62       0, 17       0, 17
margin trained at 0 °C, UI                  0.442       0.434       0.442       0.442       0.451       0.449
margin trained at 105 °C, UI                0.424       0.415       0.428       0.425       0.441       0.433
lost from 0 to 105 °C, UI (0.1)             0.024       0.064       0.138       0.187       0.083       0.050
lost from 105 to 0 °C, UI (0.1)             0.007       0.003       0.080       0.118       0.067       0.034
==========================================  ==========  ==========  ==========  ==========  ==========  ==========

Every way stayed locked at the other end. At ss the margin lost exceeds the
0.1 UI budget both ways with the coefficient and from 0 to 105 °C as
simulated. There the loss follows the ring's drift, about 0.03 UI for each
1 % between 0 and 105 °C in the ring_drift runs (0.138 UI for 4.13 % as
simulated, 0.187 UI for 6.24 % with the coefficient). At ff the ring drifts
less than 1 %, and most of the loss comes from the eye centre, which moves
from 0.067 to 0.112 UI on the model's tables from 0 to 105 °C, and from the
sampling delay of the strobe path and clock tree (514 to 541 ps).

The lock search now converges at both ends at every process (failure notes
19.1 and 19.2), and
the model bench at ss at 105 °C and at ff at 0 °C, the corners of CI, gave
the lock edges, calibrated codes and skew-sweep figures of the last CI run
exactly, as did the ilo bench at ff (ilo bench at ff on the tree of
3f46995: lock range -20.4 and +20.4 %, phase step 0.0347 UI, phase estimate
0.0166 UI, slip margin 91.5 degrees).

With the regulated reference the runs were made as simulated only, on the
tree of commit 423fb0c, because with no res_xhigh_po in the netlist the
runs with the coefficient simulate the same decks.

==========================================  ==============  ==============  ==============
make drift (model), regulated reference     tt              ss              ff
==========================================  ==============  ==============  ==============
calibrated code, 0 / 105 °C                 37 / 35         69 / 60         18 / 17
lock edges at 0 °C, codes                   20 to 60        44 to 109       7 to 31
lock edges at 105 °C, codes                 20 to 54        40 to 91        8 to 29
trained at 0 °C, tap and code               0, 46           2, 74           0, 15
trained at 105 °C, tap and code             3, 32           2, 64           0, 16
margin trained at 0 °C, UI                  0.434           0.450           0.452
margin trained at 105 °C, UI                0.429           0.424           0.438
lost from 0 to 105 °C, UI (0.1)             0.052           0.164           0.054
lost from 105 to 0 °C, UI (0.1)             -0.011          0.102           0.040
==========================================  ==============  ==============  ==============

The worst margin lost is 0.164 UI, from 0 to 105 °C at ss, against the
0.1 UI budget of Architecture, section 9, and from 105 to 0 °C at ss it is
0.102 UI. This is listed on signoff/pending (drift_margin_ss). At ss the loss is again 0.030 UI for each 1 % of the ring's drift
(5.45 % from 0 to 105 °C). At tt the eye at 0 °C is wider than at 105 °C,
so going back to 0 °C gains margin on both sides. The model benches cost
368 to 622 CPU s each.

The transistor lane was run once at each of two corners with
LANE_RUN_TEMP_C set: the bench characterises the blocks and trains the logic
on the model at the corner's own temperature, and then runs the transistor
lane on the same tap and code with only the deck's .temp moved. The ring
starts from the state locked at the training temperature, and the lane
waits 20 strobe periods instead of 8 before bits count, so that the ring
pulls in at the new temperature. The ss lane runs at the model's worst
skew, as in CI. The model's margins beside them are those at the training
temperature, so the model agreement printed by the lane is not the
agreement row here, and the loss is read against them. Both lanes ran as
simulated, with the reference on vdd (tree of 3f46995) and with the
regulated reference (tree of 350d0da). A lane with the coefficient was not
run, because the regulated reference holds no res_xhigh_po.

==========================================  ==============  ==============  ==============  ==============
Transistor drift lane                       ss, vdd ref     ss, regulated   ff, vdd ref     ff, regulated
==========================================  ==============  ==============  ==============  ==============
trained at, run at, °C                      105, 0          105, 0          0, 105          0, 105
calibrated code, lock edges                 61, 42 to 92    60, 40 to 91    18, 7 to 31     18, 7 to 31
trained tap, code                           1, 65           1, 58           0, 15           0, 15
data late against the strobe, UI            0.750           0.844           0               0
bits compared, errors                       136, 0          136, 0          136, 0          136, 0
margin left / right, worse sampler, UI      0.503 / 0.352   0.507 / 0.346   0.508 / 0.386   0.482 / 0.411
model at the training temperature, UI       0.413 / 0.450   0.415 / 0.448   0.451 / 0.457   0.452 / 0.456
margin lost, worse side, UI                 0.098           0.102           0.071           0.045
sampling-edge drift over the bits, UI       0.0062          0.0065          0.0072          0.0058
slip flag after clear                       0               0               0               0
lane bench CPU, s                           846             986             982             1062
==========================================  ==============  ==============  ==============  ==============

Every drift lane was error-free over its 136 bits and locked within the
0.02 UI drift of the lock proof, so 20 periods were enough for the ring to
pull in from the state locked at the other end. In every lane the right
margin shrank and the left one grew, and the worse side kept at least
0.346 UI. Each lane's loss lies within 0.02 UI of the model's loss the same
way in make drift (0.080 and 0.102 UI at ss, 0.083 and 0.054 UI at ff,
reference on vdd and regulated), although the ss lane runs at another skew
and code than the model bench.

RETRAIN restores the trained point, so the retrain rule is the temperature
change after which the margin lost reaches the 0.1 UI budget. The runs give
the loss at the two ends only. It is taken to grow with the ring's
free-running drift at a fixed code, as it does at ss, and that drift is not
linear in temperature. At ss with the regulated reference the ring moves
2.47 % from 0 to 27 °C and 2.98 % from 27 to 105 °C, so below 27 °C one
degree moves it 1.76 times as much as the mean degree over the range. The
worst loss per degree is then 0.164 UI / 105 °C × 1.76 = 0.0028 UI/°C, and
the budget is spent after 36 °C. The same reading of the runs with the
reference on vdd and the coefficient gives 0.187 UI, a factor of 1.57 and
36 °C.

RETRAIN must therefore be issued before the die temperature has moved
35 °C from that of the last training. The host sets the RETRAIN interval
field of the TIMEOUT register, which retrains every N units of 256 run
windows (14.0 ms a unit at the locked ctl_clk, section 6), so that this
interval is shorter than the time the die can take to move 35 °C. Above 27 °C alone the ss loss is 0.0012 UI/°C and the budget
would last 87 °C, and at tt and ff, where the loss over the whole range is
at most 0.054 UI, no retrain is needed for temperature alone.

13. Crossed corners
===================

Each block's shortest bench was run once, outside sign-off, at the crossings
of the specification's ranges that are not locked corners. The corners are
listed below.

==========  =======  =========  ========  =========  ==================================
Corner      Process  Supply, V  Temp, °C  Res / cap  Crossing
==========  =======  =========  ========  =========  ==================================
ss_0c       ss       1.71       0         high       slow and cold
ff_105c_lv  ff       1.71       105       low        fast and hot at low supply
ff_105c     ff       1.89       105       low        the fast corner moved hot
ss_rclo     ss       1.71       105       low        slow transistors, low passives
ff_rchi     ff       1.89       0         high       fast transistors, high passives
sf_105c_lv  sf       1.71       105       nominal    N/P skew at the slowest edges
fs_105c_lv  fs       1.71       105       nominal    P/N skew at the slowest edges
==========  =======  =========  ========  =========  ==================================

The figures below come from `make crossed` (bench/crossed.sh) on the tree of
commit 91bdb17, whose decks and block netlists are those of dbcd7a5. The
ring bench simulates the ring's extracted netlist, the one that `signoff
extract signoff/lane.toml ilo_ring` writes from the drawn ring and that the
sign-off benches simulate, and every other block is simulated from its
schematic. The sampler bench runs without mismatch at these corners, so its
offset is the systematic offset alone, not the figure that the sampler_offset
row judges over 30 mismatch samples.

=====================================  ======  ========  =======  =======  =======  ========  ========
Figure (limit or budget)               ss_0c   ff_105c   ff_105c  ss_rclo  ff_rchi  sf_105c   fs_105c
                                               _lv                                  _lv       _lv
=====================================  ======  ========  =======  =======  =======  ========  ========
ring, extracted, code 0, MHz (480)     231.4   364.6     399.7    281.3    328.0    264.6     322.1
ring, extracted, code 127, MHz (720)   790.2   1053      1154     834.5    1120     855.0     936.5
sampler systematic offset, mV          3.56    5.94      8.19     3.69     8.56     5.81      3.69
channel loss, dB (1.5 to 1.6)          1.561   1.560     1.560    1.561    1.560    1.560     1.561
pad capacitance, fF (150 min)          161.6   153.3     152.4    163.5    151.0    154.3     162.5
strobe_rx delay, ps (400)              263.8   210.2     193.1    256.7    181.0    224.1     242.9
tap spacing error, UI (0.03)           0.0015  0.0009    0.0024   0.0020   0.0015   0.0012    0.0021
clk_buf skew, ps (10)                  7.32    6.47      6.27     1.03     2.57     1.48      4.35
div2 highest frequency, GHz (1.4)      4.0     5.6       5.6      4.0      5.6      5.6       4.0
demux load setup, ns (0.1)             0.074   0.217     0.232    0.130    0.216    0.156     0.219
tx 20-80 % edge, ps (150)              129.6   114.0     107.4    128.3    111.1    126.5     128.0
tx duty-cycle distortion, UI (0.03)    0.0208  0.0117    0.0123   0.0013   0.0142   0.0145    0.0016
far-end pad lowest, V (-0.3)           -0.147  -0.154    -0.188   -0.136   -0.206   -0.152    -0.151
far-end pad highest, V (vdd + 0.3)     1.886   1.885     2.099    1.869    2.126    1.882     1.878
=====================================  ======  ========  =======  =======  =======  ========  ========

Every figure meets its limit or budget except the demux load setup at ss_0c.
The earliest clkdiv edge on which bench/blocks/rx.sp still loads the right
word comes 0.276 ns after the clk edge there, so 0.074 ns is left of the
0.35 ns window against the 0.1 ns that the architecture gives as demux4
setup at ss. The demux's register stages are slowest at ss_0c, as expected
of low-overdrive stages in the cold. At the locked ss corner, at 105 °C, the
earliest edge comes at 0.220 ns and 0.130 ns of load setup is left (`make
blocks BLOCKS=rx CORNER=ss`, on the schematic, on the tree of dbcd7a5). No
circuit was changed.

The ring's code-0 frequency is highest at ff_105c, 399.7 MHz on the extracted
ring. The ring's schematic, which has no wire on its phases and which the
crossed runs included before, gives 494.0 MHz at ff_rchi beside the doubled
I-DAC, over the 480 MHz row (`bash bench/blocks/run.sh ff_rchi bench/ring.sp`
without RING_NETLIST, on the tree of dbcd7a5). The extracted ring gives
328.0 MHz there (failure note 12.1).
At tt on the extracted ring (bench/ring.sp at tt_0c, tt and tt_105c through
`bash bench/blocks/run.sh` with RING_NETLIST set to the extracted netlist,
on the tree of dbcd7a5), the ring at code 127 moves +0.38 % at 0 °C and
-3.62 % at 105 °C against 27 °C, and at code 0 -1.69 % and +3.22 %.

Two crossings failed in earlier runs on the schematic and were mended. With
the first matched driver, the far-end pad reached 2.311 V and -0.474 V at
ff_rchi and 2.239 V at ff_105c, the ringing of the unmatched driver, which
the driver repair fixed. The slowed pre-driver then gave 0.037 UI of
duty-cycle distortion at ss_0c, which the rebalanced pre-driver fixed
(failure note 1.11).

14. CPU and CI time
===================

CPU time of one thread per bench and corner, as printed by each bench, from
the same run as section 8, on an 8-core machine with nothing else running.
The benches shared the cores with each other and with the flow's four
threads, and CPU time grows with that load. The ilo, model and lane benches
of a corner share their characterisation (failure note 23.3). The first
bench to reach a stage measures it and the others take it from the store,
so each cell gives the bench's own CPU and, in brackets, the CPU of the
stages it took from another bench. lane_1g6 characterises at its own rate
and shares nothing.

============  ==========  ==========  ==========  ==========
Bench         Budget, s   tt, s       ss, s       ff, s
============  ==========  ==========  ==========  ==========
ilo           360         461         467 (125)   579 (141)
model         360         53 (537)    147 (554)   57 (786)
lane          1080        819 (426)   735 (528)   1052 (548)
lane_1g6      1080        1114
lane_ripple   1080        632 (537)
ring_drift                181         168         216
============  ==========  ==========  ==========  ==========

Measured whole, a corner's characterisation cost about 540 CPU s at tt and
790 s at ff, so a bench that measures most of it runs over the 360 s of the ilo
and model budgets. At ff and 0 C the sessions now start once (failure note
23.2), and no bench came near its time-out. The deck benches took these
wall times: the ring 50, 42 and 68 s at tt, ss and ff, the whole-ring
start-up deck 70, 46 and 200 s, the I-DAC start-up deck 76, 87 and 79 s
(its two ramps and reference in one transient), and sampler_timing 79 to
93 s. Before the start-up was split (failure note 27.1) its one deck ran
500 ns of the ring and took 20 minutes of wall time at ff in CI. The flow
bench ran its stock flow in 1297 s (21.6 min) on four threads, against the
8 minutes of the architecture's bench table.

The whole `.ci/run` of commit 015f0ce took 55 min 35 s (3335 s) of wall time on 8 cores,
on a clean clone beside a copy of the shared folder with an empty HOME and
no other work on the machine. `signoff run signoff/lane.toml` spent 1994 s
on its 62 row items and 521 s on its three fault entries, and the
project's 449 tests passed. The run before it, of commit 0c8213e, took
49 min 15 s. The time is over the 30 minutes aimed at and is
on signoff/pending (ci_time), as are the benches' CPU (bench_cpu) and the
flow's time (flow_time).

The characterisation was split into modules along what they do
(bench/link.py, simulate.py, waveforms.py, table_io.py, decks.py,
free_running.py, lock.py, phase_table.py, block_runs.py and
characterise.py, none over 800 lines). The ilo, model and lane benches at
tt printed the same figures and wrote the same tables before and after
(signoff sim at tt on the trees of 4769887 and 265e30b, command logs
compared line by line less their CPU lines).

15. Open items
==============

signoff/pending lists every row that is not met and every part, figure and
fault that is open or not built, one line each with its figure, its run and
its attempts, and CI prints it with every run. The items are summarised
below. One row of the specification is missed, at one corner. Every other
row, and every planted fault, passed in the run of section 8.

=====================  ===========================================================  ==============================
Item                   State                                                        Best figure
=====================  ===========================================================  ==============================
skew_centring          model's skew sweep at ff, S at its reset value               0.0309 UI, limit 0.03
                                                                                    (failure note 28.1)
drift_margin_ss        margin lost at ss from 0 to 105 °C after training (model)    0.190 UI, budget 0.1 UI
bench_cpu              ilo, model and lane benches against their budgets            section 14
flow_time              stock flow of phy_ctrl, detailed route most of it            section 14, aim 8 min
ci_time                whole .ci/run                                                section 14, aim 30 min
idac_mismatch_step     one-code step of the I-DAC under mismatch at ff              0.0460 UI in 3 of 30 samples,
                                                                                    on an older I-DAC
demux_setup_ss_0c      demux load window at the crossed corner ss_0c                0.074 ns, budget 0.1 ns
ripple_sweep           ripple lane at 10 to 150 MHz and CI at the worst (R36)       not built
phase_buf_bias         phase_buf's tails from a supply-independent bias (R42)       tried and reverted (24.2)
clk_trim               the clock trim of per-bit deskew (R42, R43)                  not built
per_bit_deskew         per-pin centring and training (R44)                          not built
trim_registers         TRIM0 to TRIM2 (R45)                                         not built
=====================  ===========================================================  ==============================
