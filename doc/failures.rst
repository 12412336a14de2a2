.. ==============================================================================
.. failures.rst -- design failures met on the way, with cause and fix
.. ==============================================================================

=======================
titratedstrobe failures
=======================

Each entry is a failure seen in a simulation of the schematic, or in DRC,
LVS or a simulation of the drawn ring, with its cause and the fix that the
design now carries.

1. Transmit path
================

1.1 Long pre-driver interlock
   The first pre-driver waited on the final pg and ng nets through four-stage
   tapers behind an input inverter, a nine-stage loop. It gave 145 ps of dead
   time and 624 ps of delay at tt. The NAND and NOR now wait on the stage ahead
   of ng and pg, with three-stage paths and no input inverter.

1.2 Duty-cycle distortion on the first sizing
   DCD was 0.056 UI at tt and 0.061 UI at ss against 0.03 UI, because the fall
   path through the pre-driver was 40 ps slower than the rise path. The stages
   were resized for equal rise and fall.

1.3 Skew that moved with the corner
   Balanced at tt alone, the chain still had 22 ps of skew at ss, because the
   NOR pull-down fights the series PMOS while its input rises and that fight
   slows more at ss. The NOR pull-down went to 2.3 um and the pad NMOS from 44
   to 52 um, chosen over tt, ss and ff together. The skew left is within 5 ps.

1.4 Slow testbench at ff
   DC sweeps for the device thresholds re-solved the whole three-lane bench at
   each point, 394 CPU seconds at ff. The thresholds now come from slow gate
   ramps on replica fingers inside the one transient, 48 CPU seconds.

1.5 Pad ringing above and below the rails
   The push-pull's output resistance was 12 to 26 ohm against the line's
   49 ohm, so the 150 fF pads and the line rang, and the lane's far-end pad
   swung from -0.67 to 2.34 V at ff (lane data-path deck, old driver). The
   driver now feeds the pad through a kit res_generic_po resistor (21 to 36
   ohm over the corners), which brings the output to 30 to 56 ohm.

1.6 Far-end crosstalk overshoot at ff
   With the driver matched, the far-end pad still reached 0.31 V over the
   supply at ff, and with the aggressors quiet only 0.11 V, so the rest was
   far-end crosstalk of the aggressors' 35 ps edges. The pre-driver's last
   stages now turn the pad devices on slowly and off fast, which slows the
   pad slew without overlap and leaves 0.24 V.

1.7 Slow falling edge at ss after matching
   The victim falling while both aggressors rise is held up by near-end
   crosstalk through 49 ohm, and the 20-80 % edge reached 158 ps at ss. The
   pull-down went from 52 to 64 um with 10 % less poly, giving 142 ps.

1.8 Overlap and duty cycle of the slowed pre-driver
   Shrinking the whole last stage gave 6.9 ps of overlap at ff, because the
   interlock is taken one stage early, so only the turn-on devices were
   shrunk. The asymmetric stages then gave 0.042 UI of duty-cycle distortion
   at ss, and the pull-down and pull-up sides were balanced again at 0.55 and
   0.45 of their old sizes (0.014 UI).

1.9 ESD diode models that stalled the transient
   The kit's plain diodes carry a 1 nOhm series resistance, and ngspice
   stopped at its first step with "Timestep too small". The _esd variants are
   used. The n+/p-well diode's sidewall model then stalled the transient once
   the pad went 0.1 V below ground, so its perimeter is 0 and its area larger,
   which keeps the capacitance and leaves the clamp about 6 mV weaker.

1.10 Pad diodes on the core supply
   With the pad diodes' vio on the same bench source as clk_buf, ngspice
   stopped with "Timestep too small" as a data edge reached the pad. Benches
   feed vio from a source of its own.

1.11 Duty cycle at slow and cold
   The crossed corner ss_0c (ss, 1.71 V, 0 C) gave 0.037 UI of duty-cycle
   distortion against 0.03 UI. The slow turn-on stages used one device type
   per edge, a PMOS for the pad fall and an NMOS for the pad rise, and the
   PMOS threshold moves 0.25 V from 105 to 0 C against 0.09 V for the NMOS.
   Each path now also holds a slow stage of the other type, so the two paths
   track, and the worst of ten corners is 0.021 UI.

2. Sampler and demux
====================

2.1 Wide aperture at ss
   The first StrongARM had a regular-Vt input pair with little overdrive at a
   0.9 V common mode, and its tail was switched by a 120 ps edge from a
   clk_buf-sized driver. The aperture was 112 ps at ss against 67 ps. An lvt
   input pair and a two-inverter local clock buffer brought it to 34 ps.

2.2 Hysteresis from the output latch
   A NAND set-reset latch loaded the StrongARM outputs differently with the
   stored bit, which gave 7 mV of hysteresis and made a bisection depend on
   the latch's start. Set and clear inverters between them cut it to 1 mV, and
   driving the q pull-ups from a second inverter to under 0.2 mV.

2.3 Offset from kickback
   Kickback through the input pair's gate-drain capacitance lands differently
   on a 150 fF pad and on the 1 pF reference, a systematic offset of 8.6 mV.
   An input pair of the same area at 8/0.3 in place of 16/0.15 halved it.

2.4 Reference kickback in the lane
   Ten samplers on a reference of 1 kOhm and 1 pF moved it by 50 mV around
   each evaluation and shifted a trip point by 19 mV. The lane now loads the
   reference with the victim's two samplers and the strobe receiver, and the
   byte's reference carries 5 pF of decoupling.

2.5 Aperture over the budget at ss
   The sampler_timing bench read an aperture of 68.3 ps at ss (setup 3.8 ps,
   hold 64.5 ps) against the 0.08 UI (67 ps) of the block table. Both limits
   were set by the 10 % push-out of a decided 1. With the pad at the rail the
   input device pulls its drain down within 40 ps of the clk_local edge, so
   a pad that is still rising at the edge, or falls soon after it, slows a 1
   far more than a 0. The latch PMOS (2 um) and the latch resets (1 um)
   loaded the latch nodes and fought their fall, and both are now 0.5 um.
   The bench then reads setup 3.3 ps, hold 59.1 ps and an aperture of
   62.4 ps at ss, 50.0 ps at tt and 38.1 ps at ff (schematic, tree of
   28ed74c). A latch node now returns to 90 % of vdd 440 ps after clk_local
   falls at ss, against 310 ps before.

   The faster latch moved each of the 30 offset samples at tt by 0.125 to
   0.375 mV with sigma unchanged at 5.7 mV, so the worst offset went from
   16.3 to 16.7 mV and the mean plus three sigma from 23.9 to 24.2 mV. The
   rx block bench at tt read 11.52 mV of kick on the input (11.47 mV
   before), 6.34 mV on the reference (6.32 mV) and 6.81 fF on the clock
   pin, unchanged. The lane at ss (extracted ring) read margins of 0.405 and
   0.443 UI, an eye of 0.928 UI, 2.08 % between model and transistors and no
   error in 136 bits, against 0.406, 0.436, 0.928 UI and 2.04 % on bace473.
   The VREF kick rose from 1.606 to 1.625 mV over the compared bits and
   from 0.674 to 0.721 mV at the sampling edges, against the 5 mV row.

2.6 Aperture changes not kept
   Each change below was run on the sampler_timing deck at ss and, where it
   was a candidate, on the offset deck with the same 30 mismatch seeds at
   tt, on the tree of bace473 with the sampler alone changed.

   A 24 um tail in place of 12 um, with the 0.5 um latch PMOS, read setup
   2.8 ps and hold 58.9 ps, an aperture of 61.7 ps. The tail's faster fall
   kicked the pad harder: the rx block bench read 12.78 mV of input kick at
   tt, and every offset sample moved by 0.5 to 1.1 mV (worst 17.2 mV, mean
   plus three sigma 24.7 mV). The tail alone at 24 um gave 66.0 ps.

   A 2 um latch NMOS in place of 3 um, with the 0.5 um latch PMOS, read
   setup -0.4 ps and hold 57.7 ps, an aperture of 57.3 ps. Its own mismatch
   refers to the input, and the first three offset samples moved by 0.9 to
   1.4 mV, so it was not run further.

   A local clock stage of 18 um PMOS and 9 um NMOS loaded clk_bar and read
   69.2 ps. An 8 um tail read 69.9 ps. Set and clear inverters of 0.5 and
   0.42 um (1 and 0.5 um) read 62.0 ps only because clk_local to q grew by
   45 ps, which widens the push-out allowance, while the decision itself was
   not faster.

3. Strobe receiver and clock distribution
=========================================

3.1 Slow strobe receiver at ss
   With the pad low, the reference device needed about 0.8 V of Vgs, which
   left the NMOS tail in triode, and the falling edge took 351 ps at ss. A
   pair of W = 8 um and a tail of W = 16 um brought it to 264 ps. A
   self-biased complementary receiver had been tried first and took 494 ps,
   because in one of its two mirrored halves the pad acts only through the
   bias node.

3.2 Tap mux duty cycle
   Each leg rose through two mirrors and fell through one, so clkp had a 47 %
   duty cycle and 50 ps of skew to clkn, which moves the second sampler by the
   same amount. Cross-coupled pairs at two restore stages average the two
   delays, giving 49.6 %.

3.3 Clock buffer skew
   The output stage's P/N ratio of 2.4 suited the bench's edges and not the
   tap mux's, and the skew between clkp and clkn was 9 to 13 ps. A ratio of 2.2
   and a weak cross-coupled pair at the output give 1.3 to 2.9 ps.

3.4 Weak divider output
   Each clkdiv net carries nine demux4 clkdiv pins, about 190 fF, far beyond a
   minimum output inverter. div2 now ends in a three-stage driver with a
   252 ps edge at ss.

4. Ring, I-DAC and injection
============================

4.1 Lock range all above the calibrated frequency
   Strobe-gated pull-downs on ph0 and ph4 gave a lock range of -0.2 % and
   +26 % at tt, because the ring's rail is fed by a current source and every
   conflict takes charge from it, whichever way the phase is wrong. The strobe
   now steers rail current by phase: current leaves vring while the strobe
   agrees with ph0 and enters it from vdd through a mirror while it agrees
   with ph4.

4.2 Pull-ups from vdd at ff
   NMOS pull-ups from vdd drove the ring nodes above vring at ff and fed the
   rail, a lock range of -51 % and +7 %. The rail-current scheme of 4.1
   replaced them.

4.3 Weak feed path at ss
   A standard-Vt feed mirror starved the feed devices at ss and the lower
   lock edge sat at -15 %. The mirror is now LVT.

4.4 Lower lock edge past code 0 at ff
   LVT phase devices made the injection so strong at ff that the lower lock
   edge (-38 %) lay beyond code 0 (-26 %), where training could never find it.
   The phase devices are standard Vt, and the drain devices are 1.9/1.6 of the
   feed devices so the upper side at ff stays at 16.7 %.

4.5 Small carry at ss in the DAC
   With every switch of one width, the 15 to 16 step was only 0.22 LSB at ss.
   Each switch is now sized with its cell's weight, and the DNL is within
   0.035 LSB and monotonic at every corner.

4.6 Range compressed at ff
   With unit cells of L = 0.5 um the current depended on vring, and code 0
   reached 470 MHz at ff against 480 MHz. The units are L = 0.7 um.

4.7 Bias kick on a code step
   A step from code 0 to 127 pulled the DAC bias down by 23 mV and overshot
   the frequency by 2 % for about 10 ns. Smaller unit gate area and a 32-unit
   reference removed it.

4.8 Drift at a fixed code
   The ring slows about 9 % at a fixed current from 27 to 105 C, and the
   simulated drift was -3.8 %. ngspice applies no temperature coefficient to
   the res_xhigh_po body, so the 4.8 to 1 resistor pair cancels nothing in
   simulation. Low-density DAC units and a 60 kOhm bleed beside the reference
   diode bring the simulated drift to -1.4 % at 105 C. On silicon the current
   is expected about 3.5 % higher at 105 C than simulated, which is an
   estimate and was not simulated.

4.9 Slow ring bench
   The first ring bench took 6 min 51 s of CPU at a 2 ps step. A 20 ps
   maximum step, count-based windows, a travelling-wave initial condition, a
   1 pF rail capacitor in the bench and KLU brought it to 27 to 42 s.

4.10 Ring bench voided by a slow ring
   Under the planted I-DAC decoder fault, code 127 ran at 653 MHz at ss, and
   the seventh rising edge after the code step fell past the end of the
   transient. The measure failed and voided the run instead of failing
   ring_high. Code 127 is now timed over four periods and the transient runs
   to 36 ns, which holds a code-127 ring down to about 400 MHz.

5. Logic and model
==================

5.1 Stale code at the start of training
   eye_train's code register kept its reset value until its first setting
   was computed, so code 0 reached the DAC for about 22 ctl_clk cycles at the
   start of TRAIN and unlocked the ring. The sequencer now holds the
   calibrated code until eye_train is active, and eye_train starts at its
   first setting.

5.2 Tie rule that cost centring
   A fixed tolerance for equal estimated phases let a neighbouring code of
   the same tap win and cost up to 0.008 UI. Each tap now offers its setting
   nearest the middle of the passing run, and offers within half a phase step
   of the best count as equal, where the smallest \|d - d_c\| wins.

5.3 Watchdog toggle sampled as a constant
   At lock ctl_clk is exactly four strobe_div cycles, so a ctl_clk/2 toggle
   is sampled at the same phase every time and read as a stopped clock. The
   watchdog samples a ctl_clk/16 toggle.

5.4 Rounded UI in the model
   The pulse table gives ui_ps = 833.333, rounded, while the strobe period
   is 1666.667 ps. Over about 10^6 UI the model's data drifted 0.4 UI against
   the strobe and training centred on a crossing. The model takes the UI
   from f_strobe_mhz and checks ui_ps against it within 0.1 %.

5.5 Sign of the phase slope
   The logic's phase estimate first held S as an unsigned fraction with a
   positive reset value, as for a ring whose locked phase rises with detune.
   The characterised ring's sampling edge moves earlier as the code rises
   (tt: from 0.62 UI at code 16 to -0.21 UI at code 60), so the model at tt
   trained 0.16 UI off the eye centre, with margins of 0.27 and 0.62 UI. S is
   now signed (Q1.8), and its reset value is the ilo bench's least-squares
   slope at tt, -0.363 UI.

6. Characterisation and benches
===============================

6.1 Snapshots off 27 °C
   ngspice 45 recomputes device temperature parameters at 27 °C when it
   reloads a snapshot, so a reloaded ss run drove the ring at about 840 MHz
   and read false unlocks. The lock search steps forward only, and after a
   beat it pulls the ring in again at a known locked code.

6.2 Pause at ff
   A transient whose operating point needed gmin stepping reported a pause
   as "Too many iterations without convergence" and could not resume. Each
   paused session starts from nodesets taken from one batch operating point,
   and the iteration limits of the characterisation decks are raised.

6.3 Beats read as lock
   A fit of the first periods took the slow start of a beat just past the
   lock edge for lock (tt, code 15). The lock criterion now calls a ring
   locked when its phase settles or overshoots and returns, and unlocked when
   it slips half a ring cycle or drifts one way at a rate that does not fall.
   Measured step responses from tt are its test cases.

6.4 Downward code steps
   Stepping codes downward settled slowly, up to 2.4 % low, because the rail
   discharges only through the ring. Codes step upward.

6.5 Slow lock search
   The first lock search cost 469 CPU s at tt. A looser time-step tolerance
   on the lock deck (same edges, phases within 1.3 ps at tt), steps aligned
   to a ring edge and a step size set by the detune brought it to 70 to 300 s.

6.6 Phase step read across the bend
   The phase table held rows at codes 3, 7 and 12 at ff, and the step over
   the trainable codes 5 to 26 was read as 0.0402 UI from the straight line
   between codes 3 and 7, across the bend at the lock edge, which missed the
   0.04 UI row in the CI run of e2e9f50. The table now holds rows at the
   trainable limits, and the step at ff reads 0.0301 UI.

6.7 Planted resistor fault that stopped the bench
   With the I-DAC's reference resistor a decade short, the ring at ff ran
   near 1.8 GHz at code 127 and the f(code) transient stopped with "Too many
   iterations without convergence", so the model bench gave no value and the
   fault was not caught. A ring that calibrates but cannot train also stopped
   the bench. The bench now reports the logic's calibration before it needs
   lock, and reports calibration and training flags without the jitter run
   when training fails. The planted fault draws the resistor at a quarter of
   its length, which the bench runs through at every corner.

7. Drawn ring
=============

7.1 Via ends without enclosure
   The first layout drew each first-to-second-metal cut as a bare 0.26 um
   square, so a wire that ended at a cut had 0.055 um of metal past it where
   via.5a and m2.5 ask for 0.085 um on two opposite sides. KLayout and Magic
   both found them (11 and 46 places), and the stacked via to the MIM's top
   plate left a met3 pad under the 0.24 um² minimum area. Every cut now carries
   first and second metal pads 0.32 um long in y, and the met3 pad of a
   third-metal cut is 0.5 um square.

7.2 Notch between a strap and its via pad
   The drain straps were 0.3 um tall and the via pads 0.32 um, so each strap
   met its pad with a 0.01 um step that Magic and KLayout read as met2
   spacing to the output riser (24 places). The straps now share the pads'
   height.

7.3 Extracted ring a quarter slower
   The ring was sized with 3 fF of estimated wire on each phase. Magic
   extracted 15 to 17 fF on each phase of the drawn ring, 3 to 4 fF of it to
   the neighbouring tracks, and the ring at code 127 fell from 797 to
   601 MHz at ss, under the 720 MHz row. Spacing the tracks from 0.5 to
   0.9 um traded the coupling for longer risers and gave 597 MHz. The ring's
   rail voltage at code 127 stayed at 1.24 V with or without the wire, so the
   frequency there is set by the DAC's current and the node capacitance. Every
   I-DAC cell and switch was doubled (the offset cell by 1.28), which gives
   239 to 793 MHz at ss and 384 to 1239 MHz at ff on the extracted ring. The
   phase step, which had fallen to 0.0157 UI at ff with the slower ring, rose
   with the larger LSB to 0.0313 UI.

8. Logic flow
=============

8.1 Ripple carries at the slow corner
   The stock adder mapping built ripple carries, and the first flow of
   phy_ctrl stood at -19.8 ns of setup slack on ctl_clk at the floorplan,
   where the clock-tree repair ground on it. An empty ADDER_MAP_FILE and
   Booth multipliers in synthesis brought it to -14.6 ns.

8.2 Per-corner slack not in the stock reports
   The flow's own final report gives the worst slack over both corners
   together, and report_worst_slack has no corner option in this OpenROAD.
   flow/corner_slack.tcl, run after extraction, writes each corner's setup and
   hold slack with report_checks on that corner alone.

8.3 Unclocked inputs and false paths that matched nothing
   rst_n and slip_seen had no input delay, so the timer warned and the false
   paths from them matched no path. Both are now given a zero input delay on
   ctl_clk, and every false path names its synchroniser's first stage through
   a helper that stops the flow on a pattern that matches nothing.

8.4 Control logic too deep for 6 ns at ss
   With those fixed, the routed logic still missed setup by 13.7 ns at the
   slow corner and 0.5 ns at the fast one, and the flow took 58 min 45 s on
   4 cores, most of it routing 24,280 instances. eye_train's NEAREST state
   formed the 31-bit product of slope and offset, the circular distance and
   the compare in one ctl_clk cycle while the walk stepped a code a cycle.
   The phase sum now moves with the walk by one addition a step, in two
   10-bit halves, and every view of it is a registered stage; the 512-bin map
   became 128 bins that the scan turns through bin 0 instead of reading by
   index; lock_meter and fll_cal register each window's comparisons before
   deciding; the nine 16-bit checker counters became per-word counts summed
   into one total over three word_clk stages; rdata and busy leave
   registers. Training chose the same tap and code in every logic bench case
   before and after.

8.5 Ripple carries that ABC judged fast
   ABC maps with the kit's typical Liberty and no delay target of its own,
   then recovers area on every path shorter than the longest. maj3 carries
   and or4 gates are quick there and two to three times slower at the slow
   corner, so comparators and adders came out as maj3 ripples: a 12-bit
   subtract took 6 ns at ss. Keeping maj3 and or4 out (DONT_USE_CELLS) took
   the worst ctl_clk path of the synthesised netlist from 8.0 to 5.9 ns, and
   the register stages above brought the rest under 6 ns.

8.6 Pin access and met1 shorts in the router (flow time open)
   Pin access took 3.5 minutes on 4 cores at global and again at detailed
   route, and detailed route's first pass left 6,268 violations, most of them
   met1 shorts and spacing between neighbouring cells' pin stubs, which took
   the router over half an hour to clear. A two-site pad at global placement
   and one at detailed placement cut pin access to about a minute. Global
   routing on met2 and above only failed on congestion at 50 % utilisation,
   so flow/fastroute.tcl instead leaves 80 % of met1 to pin access, which
   took the first pass to about 3,600 violations. The flow still takes 29
   minutes in CI, most of it detailed route, against about 10.

9. Slip detector
================

9.1 Restored ph0 on the strobe's edge
   The plan had the detector clocked by restored ph0, taken to sit near
   quadrature to the strobe. Lock runs of rx_clock with the restore legs
   probed showed the locked phase moving about 0.82 UI across the lock range
   at tt, so restored ph0 swings about 70 degrees either side and falls 199
   degrees after the strobe at the lock centre, 5 degrees from where the
   sample changes. The third phase_buf leg, a dummy before, now restores ph6
   for the detector, which keeps at least 8 degrees from the strobe edge
   over the trainable codes at every corner.

9.2 Sampling window off centre
   With two inverters on the strobe input the sample held still only from 17
   to 191 degrees at tt, because the flop's setup adds to the strobe path.
   One inverter widens it to 2 to 194 degrees, with the trip points within
   1 degree across corners.

9.3 Input capacitance read near zero
   The block run first read 0.02 fF on clear, because ngspice's current in a
   0 V sense source is positive into its + node and the negative part had
   been taken. The deck now integrates the signed current over a
   quarter-period window around each rising edge, which agrees within 2 %
   at 10 and 2 ps steps.

10. Logic bench and harness
===========================

10.1 Cases that gated nothing
   The logic bench judged only its calibration, training and DBI cases. The
   watchdog, no-strobe, lock-limit, alignment and run-mode cases printed pass
   or MISS and nothing read them, so a copy of the logic with the slip path
   taken out of lock_meter and the watchdog's output tied low missed
   stopped_ring_watchdog and slip_in_run and still met every locked logic
   row. The bench now prints case_misses over all its cases, and the row
   logic_cases holds it at 0. The same copy gives case_misses = 2.

10.2 Run-mode count check hidden by the slip path
   The harness stands in for the slip detector by raising slip_seen whenever
   the model ring is not locked, so ring_out_of_range_in_run set lock_lost
   through the slip path alone. A copy of lock_meter without the count
   against 1024 ± 2 still passed it. The case ring_out_of_range_slip_seen_low
   drives slip_seen low from reset, so only the count can set lock_lost, and
   it misses on that copy.

10.3 Unsigned read of S
   The harness read S from the LOCK register's span view as the low byte
   over 256, so the reset S of -0.363 UI read +0.637 UI. The logic trained
   on its own register and was not affected, but the printed estimate
   train_phase_ui was wrong wherever the trained code lies off the lock
   centre: 0.515 UI for 0.884 UI on the model at tt (tap 3, code 31, lock
   19 to 57). The harness now sign-extends the 9-bit field and refuses a
   view whose upper bits disagree with bit 8.

11. Transistor lane
===================

11.1 Dummy clock buffer of one width
   The other eight pins of the lane hung on one clk_buf instance with
   m = 8. ngspice ignores m on an instance of a subcircuit whose devices are
   the kit's own subcircuits, so that instance was a single buffer driving
   eight pins' clock load, and the spine carried two clk_buf inputs where the
   byte has nine. Its outputs ran 190 ps behind the victim's at tt. The lane
   now builds a copy of clk_buf eight times as wide from the netlist, and its
   edges fall within 1 ps of the victim's. The replica samplers are built the
   same way.

11.2 Reference kick from eighteen samplers
   With eight-fold replicas of the other pins' samplers on each clock phase,
   a VREF of 1 kOhm and 5 pF moved by up to 16.4 mV from its mean over the
   compared bits of the lane at tt (5.8 mV at the samplers' own clock
   edges), against the 5 mV of the sampler's budget. A 30 ns deck of the
   lane's spine, replicas and victim pin on ideal 600 MHz clocks at tt read
   16.9 mV for the same reference and 4.5 mV with 20 pF. 20 pF behind
   250 Ohm gave the same 4.5 mV, because the kick is over in tens of
   picoseconds, long before the source impedance acts. 50 pF gave 1.7 mV
   there and is now the byte's reference decoupling, about 0.025 mm² of MIM
   capacitor. The lane reads 1.87 mV at tt, 1.61 mV at ss and 2.19 mV at ff
   with it.

12. Crossed corners and the slip bench
======================================

12.1 Schematic ring in the crossed corners
   bench/blocks/run.sh includes every netlist under spice/, so the crossed
   corners ran the ring's schematic, which has no wire on its phases, beside
   the I-DAC that was doubled for the drawn ring's wire (note 7.3). The
   schematic ring gave 494.0 MHz at code 0 at ff_rchi, over the 480 MHz row.
   run.sh now takes RING_NETLIST in place of spice/ilo_ring.spice, and
   bench/crossed.sh sets it to the netlist that `signoff extract` writes from
   the drawn ring, the one that the sign-off benches simulate. The extracted
   ring gives 328.0 MHz there, and 296.6 MHz at tt as the ring bench does.

12.2 Comparison read as a redirection
   The first run of the slip bench on kit drivers compared two times with
   "<" in a control-section let. ngspice took it as input redirection, the
   vector was never made, and the check built on it tested nothing. The
   comparisons now use lt, and each flag starts at 0 so that a comparison
   that does not evaluate fails the run.

13. I-DAC phase step
====================

13.1 Phase step averaged across table rows
   phase_step was the largest step of an interpolation through at most seven
   table rows, so a single large step at a DAC carry was averaged over the
   codes between two rows (R19). The ilo bench now takes the step of each
   trainable code from the I-DAC's output current at every code, at the
   locked rail, scaled by the phase per unit current between the locked
   rows that bracket it.

13.2 Walk rows that had not settled
   The lock walk decides a row after six to nine strobe periods, and the
   locked phase can still ring by tens of picoseconds then. At ss the walk's
   row at code 88, the upper trainable limit, read 0.11 UI off the same code
   held until it settled. One-code pulls through every trainable code
   (bench/phase_sweep.py, outside CI) read the steepest step at the lower
   trainable limit at tt and ff (0.0253 and 0.0354 UI), where the walk's
   rows stood two to five codes apart and the step read 0.0210 and 0.0312
   UI. The ilo bench now runs each trainable limit and the code beside it,
   from the walk's locked state, and holds each code until two holds agree
   within 1.5 ps, which reads 0.0255 and 0.0349 UI there. Inside the limits
   the scale still comes from the walk's rows, so at ss the bench reads
   0.0363 UI at codes 47 to 48 where the pulls read 0.0180 UI.

13.3 Downward step read as a beat
   The first limit runs stepped from the upper trainable limit one code
   down. At ss the phase after the step from 88 to 87 started slowly and
   then moved 10 ps a period towards its new value, which the lock criterion
   reads as a beat, and the bench stopped. Each pair is now taken with an
   upward step, and a trial that reads unlocked is pulled in again at the
   same code before the bench fails.

13.4 DAC mismatch read without the unit count
   The first mismatch run of the I-DAC alone (bench/idac_dnl.sp, three
   samples at ss) read a worst DNL of 2.8 LSB at the 15 to 16 carry. The
   kit's models divide the threshold mismatch by sqrt(l w mult), and the
   DAC's cells gave m alone, so a cell of 32 units drew the mismatch of a
   single unit. Every multiplied DAC device now carries mult equal to its m.
   The nominal currents are unchanged, and the same three samples read 0.31
   to 0.61 LSB.

14. Logic timing, reset and flow time
=====================================

14.1 Reset test that a synchronous reset would pass
   The reset test asserted rst_n only at time 0 with every clock running, so
   outputs reset by their clocks passed as if reset asynchronously. It now
   also stops ctl_clk and word_clk mid-run, waits for the watchdog to flag
   the stopped clock, stops strobe_div, asserts rst_n and checks every output
   bit against its reset value, then restarts the clocks inside reset and
   runs again. On the logic of 0084cf2 it counted no output that missed its
   reset value, with 167 output bits away from reset when rst_n fell. A copy
   in which tx_word and the applied DAC setting were reset synchronously
   counted 76.

14.2 Word domain timed slower than it runs
   constraint.sdc timed word_clk at 11 ns, but word_clk is ring/8 from the
   tap and follows every code the DAC carries, including code 127 during
   calibration and a held code with injection on, so it runs near 6.5 ns at
   ff. Holding the word domain in reset until injection is on would not have
   covered a held code, so word_clk is timed at 6 ns and the demux load at
   3 ns. Synthesised and timed at the slow corner before placement, the PRBS7
   checker's 16-bit count then missed by 1.08 ns. Each checker now counts the
   two half words apart, a zero word sets bit 0 of the low count instead of
   adding one, and the lane total adds the six half counts of three pins in
   its first stage; or3 joins maj3 and or4 outside synthesis. The word
   domain then kept 0.48 ns before placement.

14.3 Stages that 6 ns keeps
   Of the registers that copy another register, only the PRBS7 generator's
   word register (144 bits) could go: the word is now decoded from the
   history, which starts one word back to keep the sequence. Without
   rx_gearbox's rising-edge copy of both halves, the slip read the
   falling-edge register and the rx_bits inputs directly, in half a word_clk
   cycle, and missed 3 ns by 0.16 ns through two mux4 cells at the slow
   corner before placement, so the copy stays. Without the DBI decoder's
   output register, rd_data was decoded after rx_word's register and, with
   1.5 ns of clock-tree latency and the 1.2 ns output budget, missed setup by
   0.027 ns at the slow corner in the routed flow, so that register stays
   too. The gearbox's own stages and eye_train's pipeline views keep no
   reset, because they refill from registers that do.

14.4 Gates into synchronisers
   The checker clear entered its word_clk synchroniser from an OR of three
   controls, and the run enable from the sequencer's state decode, so a
   glitch of either could be caught. Both now leave a ctl_clk register
   first, and every synchroniser input is bounded to one period of its own
   clock with no hold check in place of a false path.

14.5 Placements too dense to route
   With the padding at global placement cut from two sites to one, the
   utilisation was raised in steps. At 60 % the uniform placement density
   was 0.87 with the padding, and the detailed placement inside clock-tree
   synthesis could not fit the clock buffers (DPL-0036). At 55 % global
   routing stopped on congestion (GRT-0232) twice, after timing repair and,
   with a tenth in place of a fifth of met2 to met5 held back, after the
   antenna diodes; the first global route had already overflowed in 56
   gcells, horizontally, where the gearbox's slip muxes meet the rx_bits
   pins. At 52 % the flow routed with no violation, but with the DBI
   decoder's register back the antenna repair's fifth round of diodes
   stopped global routing again, so the flow runs at 50 %.

14.6 Slip paths stretched by routing (open)
   At 52 % the routed flow missed setup at the slow corner by 0.027 ns, on
   rd_data (note 14.3). At 50 % with one site of padding it missed by
   1.109 ns, from the slip synchroniser through the gearbox's slip muxes,
   where global routing had estimated 0.05 ns of slack after repair: a
   mux2i_1 drove about 60 fF of routed wire with a 2.1 ns edge. Because slip
   is quasi-static, its path into rx_gearbox's word is now a two-cycle path.
   The next run still missed by 0.861 ns, from rx_gearbox's current word
   through the same kind of stretched wire. The word domain at 6 ns is not
   yet closed in the routed layout.

14.7 Flow time (open)
   The flow still takes over 20 minutes on 4 cores. In the last run it took
   1343 s with the machine's load average between 0.2 and 3.8; detailed
   route took 13.6 minutes of it, a first pass that left 3,485
   violations (about as many as before), repair passes, and a second routing
   after antenna repair. Cutting the padding and raising the utilisation did
   not shorten detailed route, and dense placements failed to route (note
   14.5).

14.8 Word domain held in reset while injection is off
   With the word domain at 6 ns still open in the routed layout (note 14.6),
   the other fix for the fast word_clk was taken. The word domain's reset
   synchroniser is now also asserted while inj_en is low, unless the host
   holds the codes, through a ctl_clk register of inj_en or hold, so the
   word domain never runs while calibration walks the free ring to
   1.24 GHz. word_clk and the demux load are timed at 10 and 5 ns, the ring
   at 800 MHz, a third above the strobe, which covers the unlocked trial
   codes of the lock search just past the upper lock edge (at ff the edge
   is 20.4 % above 600 MHz and a trial lies at most four codes of 1.3 to
   1.6 % past it). A held code outside the lock range with injection on
   still runs word_clk faster than that, which the datasheet states. The
   reset test first failed because its outputs stayed at their reset
   values with injection off, and passes with the codes held. The flow
   then closed at both corners: setup +0.376 ns slow and +3.460 ns fast,
   hold +0.108 and +0.073 ns, no route violation (flow bench on the tree of
   5b6f163, 1309 s on 4 cores).

15. Strobe-to-data skew
=======================

15.1 Centring read from the eye centre
   Trained at each of 32 skews across 1 UI, the logic on the model first
   landed up to 0.0439, 0.0996 and 0.0458 UI from the eye centre at tt, ss
   and ff (model bench on the tree of 4c8eab2, seven phase rows a corner).
   Part of that is not an error. Training centres the passing window, which
   is the eye less setup and hold, and the sampler's hold exceeds its setup
   (tt: 50.9 and 5.0 ps, ss: 64.5 and 3.8 ps, ff: 39.6 and 3.1 ps), so a
   point with equal margins sits 0.028, 0.036 and 0.022 UI before the eye
   centre at every skew, and at ss no training that balances the margins
   could meet 0.03 UI against the eye centre. The centring error is now the
   distance from the centre of the eye less setup and hold, where both
   margins are equal, which is half the difference of the two margins. The
   distance from the eye centre itself is printed beside it
   (skew_eye_centre_error_ui).

15.2 Phase table bent by rows that had not settled
   Measured from the window centre, the trained point still lay up to 0.016,
   0.063 and 0.024 UI off at tt, ss and ff on the seven-row tables. The ss
   table bent inside each half of the lock range (0.030, 0.0097, 0.0141 and
   0.0038 UI a code over codes 46 to 50, 50 to 61, 61 to 75 and 75 to 88),
   which no straight estimate follows. One-code pulls through the trainable
   codes, each code held until two holds agree within 1.5 ps
   (bench/phase_sweep.py, outside CI, on the ilo runs of the tree of
   51cb117), show the phase nearly straight: the logic's estimate with its
   reset S is within 0.0109, 0.0112 and 0.0173 UI of them at tt, ss and ff,
   and the largest trainable step is 0.0238, 0.0180 and 0.0357 UI. The bends
   came from the lock walk's rows, decided after six to nine periods while
   the phase still rang, which at ss put code 50 about 0.06 UI and code 88
   0.12 UI off their settled values. So neither the circuit route nor an
   estimate that follows a shape was needed. The characterisation now holds
   the ring at each trainable limit, the code inside it and the calibrated
   code until two holds agree, and takes the phase at every code between them
   linear in the I-DAC's current at the locked rail. That table lies within
   0.0046, 0.0041 and 0.0019 UI of the pulls at tt, ss and ff, once its
   constant offset is taken off. On it the unchanged logic trains within
   0.0188, 0.0174 and 0.0221 UI of the window centre at every skew, with at
   least 0.426, 0.411 and 0.429 UI of margin (model bench tables of the trees
   of 51cb117 at tt and ss and d3b3b04 at ff).

15.3 Cost of the held rows
   The held rows cost 106 to 167 CPU s a bench, on top of the lock walk. Each
   confirming hold first ran four periods and was judged there, which took
   the ilo bench's held rows at ff from 167 to about 120 CPU s. In the CI run
   of d536077 the hold after the pull-in at code 46 at ss caught the phase
   still ringing back (115.8, 118.4, 125.4, 131.8 ps), which the lock
   criterion reads as a beat, and the ilo, model and lane benches at ss
   stopped (and lane_1g6 at code 54 the same way). A hold that ran until the
   criterion called the phase settled, as at first, read the same four
   periods as a beat (ilo bench at ss on the tree of 95e3029), where the
   pull-in now started 4 ps from where it had on the tree of 51cb117 (274.8
   against 278.6 ps). A hold at a code where the ring has just locked now
   reads lost lock only from a slip of half a ring cycle, and otherwise holds
   on until the phase settles or nine periods pass; it cost 66 CPU s of held
   rows at ss.

   Another saving was tried and taken out. After a beat the lock walk pulled
   the ring in again from the last locked row's own state in a new run rather
   than from the beat, which took six periods at ff instead of 18. At ss the
   restarted ring beside the upper edge (code 92) did not pull in at all,
   because it runs free until the strobe reaches the injection gate. With
   restarts kept to rows locked with margin, the walk at ss reached the lower
   edge by another path, stepped from code 45 while its phase was still
   moving, read code 44 as a beat and put the edge at 45 instead of 42. With
   the lock centre moved, the logic's estimate missed the phase table by
   0.0265 UI (ilo bench at ss, on the tree of 765c2af). The walk pulls in
   from the beat as before. The benches' CPU is on signoff/pending
   (bench_cpu).

16. Slip detector margin
========================

16.1 One undivided phase short of 30 degrees
   Restored ph6 sampling the received strobe held still from 8.0 to 199.3
   degrees at ss and from 5.5 to 187.8 at ff (slip block run on the tree of
   dbcd7a5), because the sample changes at both strobe edges. Over the
   trainable codes restored ph6 sat 69 to 191 degrees behind the strobe at
   ss and 15 to 134 at ff, which left 8.3 and 9.5 degrees against the 30
   that R24 asks for. The phase moves about 120 degrees over the trainable
   codes and about 55 more between corners, so neither one phase nor a
   choice between phases 45 degrees apart could keep 30 degrees at every
   corner. The detector now samples strobe_half with ring_half, both from
   the dividers that rx_clock already had. Both have twice the strobe
   period, so the sample changes only near where restored ph0 crosses the
   strobe's rising edge (note 16.2), and a slipped ring cycle moves
   ring_half by half its period, which always flips the sample. Restored ph0 sits 142.8 to
   251.4 degrees behind the strobe at tt, 172.5 to 280.6 at ss and 114.6 to
   218.4 at ff at the trainable limits, and the nearer change point lies
   111.4, 82.1 and 91.5 degrees away (ilo bench, schematic blocks).

16.2 Second change point
   The first sweep, one period up and back, found a single change at 25.5
   to 32.0 degrees at tt, while a finer sweep from -2 degrees found it at
   5.9 to 8.8. ring_half meets a rising edge of strobe_half at one of these
   points and a falling edge at the other, and the two edges reach the flop
   at different times (at tt strobe_half rose 171 ps and fell 230 ps after
   the strobe's rising edge in the finer sweep). Which point applies is set
   by the two dividers' parity at power-up and changes at every slip. The
   sweeps now move the clock by two periods, which crosses both, and the
   margin is taken to the nearer. At ss the two lie at 2.6 to 10.5 and 38.8
   to 46.9 degrees.

16.3 Start-up taken for a change
   The two-period sweep first started two strobe periods into the run. The
   sample was still settling from its initial state there, and its first
   crossing was read as a change point, so the run failed its check of two
   changes. The sweeps now start six periods in.

16.4 Slip deck too long for the ilo bench
   The ilo bench first ran the whole slip block deck for the change point,
   65 to 71 CPU s a corner, which took the bench to 397, 408 and 512 CPU s
   at tt, ss and ff against its 360 s budget. It now runs a deck of the
   same circuit with only the two-period sweep at 4 degrees a period, 26 to
   37 CPU s, and the bench took 357, 382 and 456 CPU s at tt, ss and ff. The
   lock range took 215 CPU s of the last against 130 and 145 at tt and ss,
   on a machine that other runs kept at a load of about 10, so ff still
   sits over the budget (open).

17. I-DAC reference supply
==========================

17.1 Reference bodies on vdd
   The first reference branch on vreg kept the bodies of its diode and of
   the copy on vdd. With 90 mV of 37.5 MHz ripple on vdd the body effect
   moved the diode's Vsg by 31 mV peak to peak, against 0.5 mV once both
   bodies sat on vreg in a well of their own (scratch deck of the I-DAC
   alone into a fixed 1.1 V rail, code 64, tt, schematic).

17.2 Temperature slope with a flat vreg
   With vreg flat at 1.40 V the current at code 64 rose 21.6 % from 27 to
   105 C, against about 15 % that holds the ring's frequency. The branch
   sees 0.72 V of vreg - Vsg against 1.28 V of vdd - Vsg before, so the same
   fall of Vsg is a larger share, and the ratio of the cells to xmref itself
   rises 9 % over that range because the cells' drains sit higher than the
   diode's. A divider above the bandgap core (xra, xrb) now makes vreg fall
   about 70 mV from 27 to 105 C, and the bleed resistor is gone (drift
   figures in section 11.1 of the datasheet).

17.3 Operating point across res_xhigh_po
   With the old pair's res_xhigh_po segment in the branch, 3 of 81 operating
   points over corners, temperatures, supplies and codes settled with 114 V,
   -105 V and 547 V across it and no current in the DAC. Its model scales
   the body by a voltage term that turns negative beyond about 8 V, so those
   points are solutions of the model, which the loop lets the solver reach.
   A 5.73 by 5 um segment moved that voltage to about 37 V and cleared the
   grid once, but the next retune found 547 V again. The resistor is now
   res_high_po alone, so the coefficient that ngspice leaves out of the
   res_xhigh_po body no longer applies, and the 81 points all settle.

17.4 Start-up held at vdd
   With the amplifier's inputs tapped 53 um above the emitters, vreg rose to
   vdd at start-up and stayed there at tt, ss and ff in the DAC-only ramp.
   At that vreg the taps sit near 1.2 V, the input pair's drains leave it
   no headroom and the amplifier cannot pull vp back up. The taps are now
   15 um above the emitters, and vreg settles at every corner.

17.5 Start-up device outside the model
   A start-up pull-up of 0.42 by 20 um stopped the ss operating point
   (BSIM4 parameter check, Pclm negative). It is 0.42 by 10 um.

17.6 Settling after start-up
   The start-up pulls vp down until vreg passes about 0.8 V, and because the
   pass device is wide for its current (moderate inversion, note 27.2) vreg
   overshoots to about 1.74 V. The
   amplifier then brings vp back at a few volts a microsecond, so vreg
   settles about 250 ns after the ramp at tt and ff and 450 ns at ss.
   Cutting xcl shortened that by about 100 ns but nearly doubled the ring's
   frequency ripple under supply ripple (2.48 against 1.31 % amplitude at
   code 64), and a weaker start-up, a clamp on vp and degenerated inputs did
   not shorten it. The start-up deck therefore ran 500 ns, and it cost 239 s
   at ss and 807 s at ff in scratch runs of the deck, against the 40 CPU s a
   corner that it was planned at. The settling is now judged by a deck of
   the I-DAC alone over microseconds and the ring's start by a 100 ns deck
   (note 27.1).

17.7 Supply ripple floor of the cells
   With an ideal reference, pbias held a fixed Vsg below vdd, the ring's
   free-running frequency still moved 3.83 % over 1.71 to 1.89 V on the
   I-DAC's supply and by 2.03 % amplitude under 90 mV of 37.5 MHz ripple,
   against 10.80 % and 3.69 % with the old reference (scratch ring decks at
   code 64, tt). That floor is the cells' own output conductance and
   capacitance, which a regulated reference cannot remove. xrc feeds a
   share of vdd into the reference diode to cancel the conductance at DC,
   and xcc leads that path at 37.5 MHz. A resistor alone took the ripple
   from 2.41 to 2.80 % amplitude, because the correction reaches pbias late
   through the two mirrors, and xcc at 0.06, 0.12 and 0.24 pF gave 1.91,
   1.72 and 3.05 % (scratch variants at code 64). At the calibrated code
   the final I-DAC moves the ring 0.15 % over 1.71 to 1.89 V and 1.41 % in
   amplitude under the ripple, against 11.12 and 3.77 % before, which is
   2.7 times less at 37.5 MHz rather than the tenfold asked (open).

17.9 Short-resistor fault
   The planted fault that draws the reference resistor at a quarter of its
   length no longer ends in a calibration timeout. With four times the
   reference current the model bench's coarse f(code) transient at ff stops
   without convergence, and the calibration row fails for want of a value.
   At half the length the bench calibrated on code 2, so a smaller slip
   would pass unseen.

17.8 Lock walk past the upper edge at ss
   With the reference resistor at 55 um and then at 54.5 um, the ilo bench
   at ss failed with "the ring does not pull in again" at code 92 and then
   91. Its walk steps two codes at a time while the ring is within 19 % of
   the strobe, and the upper lock edge at ss lies near 17.6 %, so the walk
   stepped from the last locked code to an unlocked one and then had to pull
   the ring in again at a code that held lock from its neighbour (after 9
   periods) but did not pull in from a beat within 30 periods. The two
   lengths moved the codes by about one step each, which left the walk in
   the same place. At 54.75 um the edge code pulled in again after 16
   periods and the bench passed. The walk's two-code steps past an edge that
   sits inside its 19 % remain a hazard for any change of the ring's
   frequency table.

18. Supply ripple
=================

18.1 Locked phase followed the I-DAC's supply
   With 90 mV of 37.5 MHz ripple on every supply at tt, the lane with the
   I-DAC reference on vdd was error-free over 136 bits, but its sampling
   edge moved 0.442 UI against the transmit clock. With the eye folded
   against each sampler's clk_local it closed from 0.947 to 0.604 UI and
   left margins of 0.273 and 0.271 UI against the 0.30 UI budget
   (lane_ripple at tt, tree of 6f70cd7). The reference current
   (vdd - Vsg)/R follows vdd, and the lock turns the ring's change of
   free-running frequency into phase. Ripple on vdd_dac alone moved the
   edge 0.167 UI. The reference now runs from a regulated node (note 17),
   which took the vdd_dac share to 0.062 UI and gave margins of 0.348 and
   0.348 UI with the edge moving 0.295 UI (tree of e8ddd42). Most of what
   is left comes from the clock path and the strobe's transmit chain.

18.2 ss ripple case stopped in the lock walk
   The ss case with 45 mV about 1.755 V ran on the tree of 82a5a3a (I-DAC
   reference on vdd) and gave margins of 0.303 and 0.355 UI. On the tree
   of e8ddd42 it stopped in the characterisation before the lane ran,
   because the lock walk stepped from code 92, locked after 9 periods, to
   code 94, and the ring did not pull in again at 92 within 30 periods.
   This is the hazard of note 17.8 at a supply 45 mV above the ss corner.
   The walk was then mended (note 18.3).

18.3 Single steps back out to the edge
   After the beat at code 94, the ring pulled in at code 88, the nearest
   code inside that held lock with margin, and lost lock when it was
   stepped four codes straight to 92. The walk now steps the ring back out
   from such a pull-in one code at a time, as the logic's lock search
   steps, and a code that loses lock on the way is taken as the first
   unlocked one. The ss case at 1.755 V then found the upper lock edge at
   code 92 and ran (tree of commit 450ea05, datasheet section 9.2). The CI
   corners do not reach this path.

19. Temperature drift
=====================

19.1 Pause at 0 C
   make drift stopped at 0 C in the lock walk's first pause, at 9.3 ns, with
   "Too many iterations without convergence" (model bench at tt, 0 C, on the
   tree of 741bdb7). The locked ring's first transient point under its .ic
   took gmin stepping even when the session started again from nodesets of
   the deck's plain operating point, and a transient started that way cannot
   be paused. A session that still takes gmin stepping now starts a third
   time from nodesets of its own first transient point (a 2 ps batch
   transient under the same .ic), which started without gmin stepping and
   paused cleanly. Decks that start on the first or second try run as
   before, so the CI corners are unchanged.

19.2 No pull-in beside the edge at 105 C
   At tt and 105 C the walk up found code 57 unlocked, and the ring held at
   the last locked code, 55, crept back from 850 to 977 ps over the 30
   periods of the pull-in, against its locked 1014 ps, so the search
   stopped. The beat had left the phase far from lock, and beside the edge
   the ring pulls back slowly. When that pull-in fails, the walk now pulls
   the ring in at the nearest code inside that locked with margin (53),
   steps back to the edge row and goes on. In the same run code 55 locked
   again at 1014.1 ps and code 56 was the first unlocked.

19.3 Rail still settling in the drift bench
   The first ring_drift run at tt started each temperature from the
   travelling wave at 0.45 vdd and timed two windows, which differed by up
   to 0.23 %. Each run now starts at the rail that the code search read at
   27 C and takes the third of three windows, and the last two agreed within
   0.02 % at ss.

19.4 Drift at ss with the reference on vdd
   With the I-DAC's reference fed from vdd, the ring at ss at code 64 ran
   1.85 % slow at 0 C and 2.28 % fast at 105 C against 27 C as simulated,
   and -2.52 and +3.72 % with the res_xhigh_po coefficient, against the
   1.5 % budget (ring_drift at ss, tree of 4280b50). Trained at 0 C and run
   at 105 C, the model at ss lost 0.138 UI as simulated and 0.187 UI with
   the coefficient, against 0.1 UI (make drift, same tree). The reference
   over-compensated the ring's slowing at ss, and the coefficient, which
   takes the res_xhigh_po body about a fifth low at 105 C, added to that.
   The reference is now fed from the regulated node with res_high_po alone
   (notes 17.2 and 17.3), and the figures after it are in section 12.1 of
   the datasheet.

19.5 Coefficient run with no res_xhigh_po
   xhigh_tc.py first refused every netlist without a res_xhigh_po instance,
   so that a device it could not parse would not pass as none. The I-DAC's
   reference now uses res_high_po alone, so every run with the coefficient
   would have stopped. A netlist that names res_xhigh_po nowhere outside
   comments is now left as it is and reported with no devices (ring_drift
   prints xhigh_tc_devices), and one that names it in any form that the
   rewrite does not take still fails.

19.6 Drift at ss with the regulated reference (open)
   With the reference on the regulated node the ring at ss at code 65 runs
   2.47 % slow at 0 C and 2.98 % fast at 105 C against 27 C (ring_drift at
   ss, tree of 423fb0c), so ring_drift and ring_drift_tc, which read the
   same figure with no res_xhigh_po left, miss the 1.5 % budget there, while
   tt (-1.35 %) and ff (+0.36 %) meet it. Trained at 0 C and run at 105 C
   the model at ss loses 0.164 UI, and 0.102 UI the other way (make drift,
   same tree), against 0.1 UI. The reference's rise with temperature, set
   at tt, still outruns the ring's slowing at ss. No change was made here,
   and the retrain rule of the datasheet (35 C) keeps the loss within the
   budget in operation.

19.7 Drift at ss, third attempt (open)
   Scratch decks of the ring_drift circuit at codes 36, 65 and 18 (tt, ss,
   ff, tree of bb0dc97, schematic I-DAC and extracted ring) traced the ss
   drift of note 19.6 to the reference and not to the regulator. vreg held
   within 6 mV of its tt value at every temperature, and at ss, 1.71 V and
   0 C the pass device kept 0.38 V. With the DAC replaced by an ideal current
   at its 27 C value the ring moved +2.28 / -6.77 % at 0 / 105 C at tt,
   +1.98 / -5.94 % at ss and +2.60 / -7.91 % at ff, so the ring itself slows
   least at ss. The DAC's current into the ring moved -5.61 / +13.96 % at
   tt, -6.93 / +16.75 % at ss and -4.56 / +15.20 % at ff, and the frequency
   follows about the 0.61 power of the current. At ss the branch copy rose
   12.9 % from 27 to 105 C against 10.6 % at tt, because Vsg takes a larger
   share of vreg there (0.72 V of vreg - Vsg against 0.79 V) and xrc's share
   of the branch is larger (0.53 against 0.46). The cells' ratio to xmref
   rose 5.1 % against 3.8 %, because the ss rail leaves them less headroom.
   A change of slope alone cannot meet the budget, since ss needs at least
   590 ppm/K less current slope below 27 C and ff allows at most 390 ppm/K
   less above it. Scaling the whole rise by one factor meets every corner
   only between 0.77 and 0.80 of the present rise, and xrc cannot be cut,
   because its share sets the DC supply cancellation.

   xra was set to 55 um, which lifts vreg from 1.32 to 1.51 V at tt, so Vsg
   takes a smaller share of vreg and most of all at ss. xrh was drawn as
   res_generic_po of about 36 kOhm, whose temperature coefficient (0.89e-3
   per K against 0.51e-3 for the res_high_po body) trims the rise at every
   corner with the current at 27 C nearly unchanged (commit 6b6b707).
   ring_drift then read -0.42 / -0.96 % at tt (code 34), -1.29 / +1.18 % at
   ss (code 68) and +0.47 / -1.09 % at ff (code 16), and the ring bench at
   ss gave 229.9 and 779.6 MHz at codes 0 and 127 (397.5 and 1267 MHz at
   ff). The ilo bench at ss met its rows (code 66, lock range -14.6 and
   +17.5 %, phase step 0.0178 UI), and the model bench at ff calibrated
   within 0.20 %. In the scratch decks at code 36, tt, the ring moved
   -0.08 % over 1.71 to 1.89 V on the I-DAC against +0.15 % before, and its
   37.5 MHz ripple amplitude was unchanged (0.718 % in both, in this deck,
   which reads lower than the ring bench's circuit of note 17.7).

   The startup bench at ss failed, with startup_vreg at 27.9 mV against
   5 mV and vreg at 1.455 V over the 460 to 500 ns window. In an I-DAC-only
   ramp at ss vreg was still 10 mV high at 500 ns and within 0.2 mV at
   700 ns, against settled by 460 ns before. The pass device keeps about
   0.27 V at 105 C and 1.71 V, against 0.47 V before, and the loop recovers
   from the overshoot more slowly there. A 0.2 pF xcg settled within 3.7 mV
   in that window but undershot, with the ripple amplitude at 0.703 %, and a
   pass device of twice the width did not help. The circuit was reverted
   to that of bb0dc97 (commit 08b304c), so the rows stay open at ss. The
   drift at ss wants vreg high, the start-up window wants headroom above it
   at 1.71 V, and no value tried here met both.

20. Drawn ring repairs
======================

20.1 Shielded ring too slow for the feed mirror at ss
   Shields between all phase tracks turned each track's coupling to its
   45 degree neighbours, which move with it, into coupling to vss. The wire
   on each phase grew from 16 to 20 fF and the ring ran about 9 % slower at
   a fixed code (ring bench, code 127 at ss, 795 to 727 MHz). At 600 MHz
   the ss rail rose to 1.31 V, and the 8/0.5 feed mirror's output lost its
   headroom: lock_below at ss fell from 14.9 to 6.8 % and the phase
   estimate error rose to 0.050 UI. Both mirror devices were doubled to
   16/0.5, which gave back 14.4 % and 0.0113 UI. The headroom cause is
   inferred from the rail voltage and the recovery, and the mirror's
   operating point was not probed.

20.2 Shields beside the end tracks only
   Shields beside ph0 and ph7 alone kept the frequency (760 MHz at code 64
   at tt), but the free-running spacing at tt rose to 0.0094 UI with the
   shield 0.9 um from the track and to 0.0085 UI at 2.1 um. The end tracks
   still lack one moving neighbour, and a fixed shield does not load them
   in the same way. The shields between all tracks were kept (0.0019 UI).

20.3 Replica switch gate under the first-metal minimum area
   A replica switch whose gate contact was tied to its tap ring in local
   interconnect alone left the contact's met1 pad under 0.083 um² (met1.6,
   36 errors). A met1 strap beside the local interconnect now runs up to
   the ring.

20.4 Shield strap beside the MIM plate
   A separate met3 strap that tied the shields to the vss rail ran 0.29 um
   from the MIM's bottom plate (met3.2, and met3.3d, which asks 0.4 um
   beside metal wider than 3 um). The shields now join the bottom plate,
   which is vss.

20.5 I-DAC full scale against the slower ring
   The shielded ring gave 727 MHz at code 127 at ss, 1 % above the 720 MHz
   row. xnm's ratio to xnd was raised from 4 to 4.5, so every cell carries
   12.5 % more current, and code 127 rose only to 746.6 MHz at ss and
   949.3 MHz at tt (ring bench, schematic tap mux). At the top code the
   cells run out of headroom under the ss rail, so the frequency there
   follows the current far less than the 0.61 power seen lower in the
   range. The ilo bench at ss then calibrated at code 67 with the lock
   range from code 48 to 100 (12.2 % below, 15.8 % above).

20.6 Wider shield gaps give little back
   With the drawn tap mux as its load the shielded ring gave 698.8 MHz at
   code 127 at ss. Magic fits met3 sidewall coupling as about 74 aF/um
   divided by the gap plus 0.4 um, so doubling the gap from 0.4 to 0.9 um
   cuts the shield capacitance by about a third, while each micrometre of
   ring height lengthens the three risers of every phase by about 0.2 fF.
   The two balance near a 2.0 um pitch, which gains only 0.4 fF a phase
   (713.0 MHz). Minimum-width risers and straps (0.85 fF, mainly their
   crossings under the shields) and the keeper PMOS level with the main one
   (about 0.4 fF) brought each phase from 20.0 to 17.8 fF and the ring to
   734.8 MHz.

20.7 Shields against the MIM plate corner
   At a 2.0 um pitch one vss shield ran 0.25 um under the top edge of the
   MIM's bottom plate, which is large met3 (met3.3c). ph0's track was
   lowered so that every shield keeps 0.4 um from that edge.

20.8 Notch at the narrowed gate riser
   With 0.14 um gate risers, ph0's via at the lowest track sat 0.06 um
   above the NMOS gate contact of column 5, and both pads were wider than
   the riser between them (met1.2). Every main riser now has a foot of the
   contact's width from the gate contact up to the lowest track.

21. Drawn tap mux
=================

21.1 Bus coupled as a Miller load
   The first tap mux layout ran busp and busn on neighbouring 0.42 um met3
   tracks 0.38 um apart over 157 um. The two complementary nets coupled by
   14.3 fF, the extracted delay at tt was 1058 ps and the clkn spacing
   error 0.065 UI. The bus tracks were made 0.3 um wide and moved apart
   with a vss track between them, and the coupling fell to 1.45 fF.

21.2 Tap spacing from the legs not selected
   With the bus on a track that crossed the op and on drain strips of the
   4 um output PMOS, the extracted spacing error at tt was 0.019 UI. The
   slow bus turned 0.74 fF of coupling from the other legs' outputs, which
   switch at other phases for each tap, into a tap-dependent delay. Moving
   only those capacitors to ground in a copy of the deck gave 0.003 UI. The
   bus was moved clear of every drain strip, and the error fell to
   0.0041 UI.

21.3 Legs not alike under a short phase bundle
   Phase tracks cut to the span of the input pairs left some stitches of
   the outer legs outside the tracks and those of the inner legs inside, so
   the legs coupled to the phases differently. The tracks were extended
   across every leg.

21.4 Spacing bench read taps that had not settled
   With two strobe periods of settling after each select change, tap 1
   read 29 ps late at ss (0.034 UI). Four periods give 0.0049 UI. The last
   measured period of each tap also reached into the next select change
   and showed as a 0.077 UI clkn error on the schematic, so that period is
   no longer measured.

21.5 Notches between via pads
   Via pads wider than the 0.3 um met3 tracks left notches under 0.3 um
   (m3.2), and two drain stubs 0.44 um apart violated m2.2 where one ended
   at a via2 pad. Drain-band tracks are 0.42 um tall, the tail joins the
   input device in met1, and one stub jogs sideways. A met1 strap 0.25 um
   wide meeting a 0.26 um via1 pad below the bias resistor's head gave two
   m1.2 errors, and the strap was made as wide as the pad.

21.6 One row of legs loaded the ring and the bus
   The first drawing placed the four legs side by side in one PMOS row and
   one NMOS row at a 35 um pitch, with the eight phase inputs as 138.7 um
   tracks across every leg. Each phase carried 24.5 fF and each bus 50 fF.
   With it as the ring's load the ring bench gave 593 MHz at code 127 at ss
   against the 720 MHz row (795 MHz with the schematic mux), and the mux
   took 1027 ps at tt against 431 ps on the schematic. The legs were
   redrawn as 8.4 um columns in five tiers with the phase bundle over the
   input pairs alone (29 um), which brought each phase to 5.5 fF and each
   bus to 29 fF.

21.7 Weak tristates behind the drawn bus
   With the bus wire the extracted delay at tt was 835 ps. In a copy of the
   deck, removing the bus wire gave 628 ps and all wire 431 ps. The
   tristate stacks were doubled (PMOS 2 to 4 um, NMOS 1 to 2 um), which
   raised the schematic delay from 430.7 to 448.4 ps and cut the extracted
   delay to 783 ps. A vss fence between the bus spines of neighbouring legs
   cut busp to busn from 5.6 to 3.7 fF without moving the delay, and was
   left out.

21.8 Leg outputs into busp through the spines
   In the tiered layout each leg's op spine ran 1.4 um from its busp spine
   and coupled 0.30 fF into it, and tap spacing at ss read 0.0100 UI with
   tap 3 8 ps early. The static en spine was put between the two, which cut
   the coupling to 0.18 fF and the error to 0.0085 UI, and the doubled
   tristates brought it to 0.0050 UI.

21.9 Phase load worth more than its capacitance
   5.7 fF on each phase took the ring from 795.2 to 728.7 MHz at code 127
   at ss (8.4 %). In copies of the deck, removing the 0.36 fF between the
   risers of ph(k) and ph(k+4), which swing in opposite directions, gave
   737.4 MHz, and removing the neighbour couplings gave 747.0 MHz.
   Minimum-width risers brought the load to 5.50 fF and the ring to
   732.0 MHz.

21.10 Packed input pairs and the far legs' drain wires
   With the eight input pairs packed together the phase bundle fell from
   29 to 13.7 um and each phase from 5.5 to 3.0 fF, but the far legs got
   long dp and dn wires. On 0.8 um met3 tracks these crossed the stubs and
   spines of the neighbouring legs (dn1 to dp2 0.55 fF), and tap spacing at
   ss rose from 0.0050 to 0.0119 UI, mostly on clkn. In a copy of the
   extracted deck, 1.2 fF more on dp1 and dn1 delayed tap 1 by 7 ps. The
   runs were rebuilt in met2, stacked by leg so that none crosses another
   leg's wiring, and leg 0 was given dummy runs, which brought the spacing
   at ss back to 0.0083 UI. With the mux's wire at 3.0 fF a phase the ring
   gave 717.0 MHz at code 127 at ss before the ring's own risers were
   narrowed (note 20.6), and 2.96 against 3.18 fF added only 0.9 MHz, so
   what the mux still puts on the phases is mostly its pairs' gates.

21.11 Notch at a short tail run
   With the pair rings touching, the short met2 tail run of leg 0 left a
   0.135 um notch between its via pad and its stub (met2 spacing 0.14 um).
   Runs shorter than 1 um are now drawn as tall as the via pad.

21.12 A wider bus gap
   Moving busn from 2.4 to 4.8 um away from busp cut their coupling only
   from 5.59 to 4.83 fF, added 1.9 fF to busn and did not shorten the delay,
   so the bus went back to 2.4 um.

22. Drawn sampler
=================

22.1 Wire of the first drawing
   The first sampler layout put every finger in its own tap ring and ran
   long mirrored metal-2 tracks. The extracted drains carried 14.5 and
   16.3 fF and the latch nodes 18.8 and 17.5 fF, and neither tt nor ss gave
   an aperture value. The drain tracks lay side by side (3.7 fF between
   them) and latch_in lay next to clk_local (2.1 fF against 0.6 fF on
   latch_ref). With two-finger input devices sharing their drain, the
   drains lifted in metal 3, a vss track between them and clk_local
   between the latch tracks, the drains carried 10.9 and 11.1 fF, but the
   aperture still read 75.8 ps at tt against the 67 ps row.

22.2 Latch reset too weak for the drawn latch node
   With xrst_lin and xrst_lref at 0.5 um, the latch node of the first
   drawing (about 17 fF) was not restored within the low phase of the
   clock. The extracted sampler's nominal offset at tt read +25.9 mV after
   a low decision and -14.1 mV after a high one. At 1.5 um it reads +6.19
   and +6.06 mV, a memory of 0.13 mV (ngspice by hand on the offset deck
   that signoff wrote). The resize costs the schematic 2.3 ps of aperture
   at tt and 2.6 ps at ss. It was kept for the compact drawing, whose
   memory was not measured again.

22.3 Extracted sampler outside the setup and hold sweep
   The timing deck swept setup from 20 to -12 ps and hold from 78 to 30 ps,
   so the first extracted sampler (hold 85 ps at tt) failed without a
   value. The sweep now runs from 40 to -36 ps and from 144 to 30 ps at the
   same steps, about twice the transient.

22.4 Aperture out of reach with that wire
   On the schematic, 2 fF on each drain and 3 fF on each latch node raised
   the ss aperture from 60.5 to 75.9 ps. Resets three and two times wider,
   the latch pair two and four times, tail and pair two and three times and
   the PMOS latch three times, each with the drawn wire lumped, never
   measured under 76 ps at ss. So the wire had to go, not the sizes.

22.5 Compact redraw
   The StrongARM core was stacked on its axis from multi-finger devices
   without tap rings of their own, the input pair in A B B A order in one
   diffusion and the latch nodes as short metal-3 jogs between the NMOS
   latch and the PMOS row. Latch tracks drawn across the whole PMOS row
   carried 6.80 and 6.86 fF and gave 68.2 ps at ss. Cut to each side's own
   span and thinned they carry 5.74 and 5.58 fF, the drains 5.00 and
   5.04 fF, the total wiring fell from 177.9 to 103.1 fF, and the aperture
   reads 48.97, 63.78 and 36.80 ps at tt, ss and ff.

22.6 Split gate contacts on short multi-finger devices
   Below 0.26 um of gate length Magic's generator puts the poly contacts of
   alternate fingers at the bottom and the top. A poly bar over the
   diffusion joins every finger, and the unused bottom contacts, which left
   first metal under the minimum area (m1.6), were widened to 0.29 um.

22.7 Notches between contacts of one net
   Via pads wider than the tracks and jogs they sat on left notches (40
   met1.2, 36 met2.2 and 32 met3.2 errors in Magic). The jogs are drawn as
   wide as the contacts, the NMOS and PMOS latch drops are one metal-3
   shape with one via2, and the latch tracks' ends cover their via2 pads.

22.8 Guard ring reaching vss through the substrate alone
   The first-metal link from the pair's guard ring to the vss rail had no
   via1 onto the vss track, and LVS reported that xset_n's source reached
   its net only through the substrate. The via1 was added.

22.9 GDS path overwritten in the layout script
   A loop variable named out replaced the GDS path, so Magic wrote the
   layout to a file named after the last loop value and make stopped only
   on the missing GDS. The variable was renamed.

22.10 Aperture at ff moved by a small change of wire
   The first compact pass read 62.1 ps at ff (hold 69.2 ps), because one
   high-bit hold test failed on a 43 ps push-out at 64 ps. After the latch
   tracks were trimmed by about 1 fF, ff reads 36.8 ps, close to the
   schematic's 38.5 ps. The cause was not analysed.

23. Lane with three drawn blocks
================================

23.1 Bit rate read short by the settling after the lane's start
   The first lane at tt with the drawn sampler and tap mux read
   bit_rate_gbps 1.1999 against the 1.2 Gb/s row, with 0 errors in 136
   bits. The lane starts from the characterisation's locked state at the
   nearest held code (48) and runs at the trained code (44). The first
   clkdiv_a edge of the compared bits sat 4.5 ps early against the rest,
   which agreed within 0.6 ps, so the ring's phase was still settling
   after eight strobe periods under the heavier load of the drawn tap mux.
   A least-squares period over the same edges read 1.199991 Gb/s against
   1.199937 from the first and last edge. The lane now waits twelve strobe
   periods before bits count.

23.2 Three starts of every session at 0 C
   In the CI run of 50c8520 the ilo bench at ff took 1096 CPU s and 18.6 min
   of its 20, against 462 s at tt, and the model bench at ff timed out. At ff
   and 0 C the operating point of every free-running and locked session took
   gmin stepping, so each of the six sessions paused into a failure, started
   again from its own operating point, failed again and started a third time
   from its own first transient point (note 19.1). Each simulated its first
   9 to 11 ns of ring three times and ran two operating points with gmin
   stepping besides. A session's first pause now comes after two time steps,
   so a start that fails costs its operating point alone, and the deck's own
   first transient point is tried before its operating point, which started
   no session at ff. The ilo bench at ff then took 830 CPU s with the first
   change and 619 s with both (signoff sim at ff, trees of 4769887 and
   ce6ab07, other runs sharing the cores), with the same figures in both
   runs. Against the CI run the phase step moved from 0.0323 to 0.0328 UI and
   the phase estimate from 0.0109 to 0.0111 UI.

23.3 One characterisation measured three times a corner
   The ilo, model and lane benches of one corner each measured f(code), the
   lock range, the held rows and the DAC currents on the same netlist, and
   the model and lane benches the pulse responses and the sampler's timing
   as well, about 450 CPU s at tt each time, and the ripple lane at tt a
   fourth time. Each stage is now stored under build/characterise/ with a
   digest of the corner, the bit rate, the header and netlist without their
   comment lines, and every bench, level, channel and model-tool file. A
   bench whose digest is already stored waits for it and takes the stage
   from there. It prints what the measuring bench printed, marked
   "shared:", and the CPU that the stage took there as shared_cpu_s. In
   signoff sim runs at tt on the tree of 4769887 the ilo bench measured the
   ring stages (441 CPU s) and the model bench the pulse and sampler (88 s),
   so the model bench took 141 CPU s of its own and the lane 771 s. The
   1.6 Gb/s lane characterises at its own rate and shares nothing.

24. Supply ripple with three drawn blocks
=========================================

24.1 Tap mux tails mirrored from their own supply
   The ripple lane at tt read 0.2974 UI on the right against 0.30 in the CI
   run of f4f6346. On the extracted tap mux alone, with 90 mV at 37.5 MHz on
   its supply, the delay from ph0 to clkp moved 155 ps peak to peak, and the
   tail current moved by 16 % between 1.71 and 1.89 V, because the tails
   mirrored (vdd - Vsg)/R. With pbias held at a fixed Vsg below vdd the delay
   moved 106 ps. A beta multiplier now sets the reference: the resistor in
   the source of an x8 PMOS against xmpb, a 1:1 NMOS mirror of length 2 um
   and a three-device start-up. It is drawn as a tier of its own below the
   restore chain, and the area is unchanged. The tails hold 58 uA within 4 %,
   the mux alone moves 126 ps, and the ripple margins read 0.3229 / 0.3277 UI
   with 0 errors in 136 bits (lane_ripple at tt, tree of 1f9e0c9). The first
   start-up sizing left su at 1.4 V in operation, so xsuk stayed on and the
   tail read 74 uA within 13 %. A wider, shorter xsun fixed it. The first
   drawing tied the resistor's lower head with a pad at the position the old
   script used. The generator centres the resistor on the box, so the pad
   landed on the guard ring's first-metal bar and LVS found nr shorted to
   vss. The heads are now placed from the centre.

24.2 Constant phase_buf tails against the ring
   The same bias in phase_buf, on top of 24.1, lowered the ripple margins to
   0.3176 / 0.3020 UI and raised the sampling edge's movement from 0.338 to
   0.364 UI (tree of e106aba). phase_buf clocks only the dividers and the
   slip detector, so it reaches the sampling edge only through its input
   pairs' load on the ring phases. With the tail following vdd, that load
   appears to cancel part of the ring's own movement. The cause was not
   analysed further. The change was reverted.

24.3 Strobe receiver bias made constant, no gain on the right
   After 24.1 the bus stage of the tap mux moved the most (48 ps peak to
   peak on the mux alone). Stacks 1.5 and 2 times wider saved only 3 ps,
   because the bus is self-loaded, so the strobe receiver's (vdd - Vgs)/R
   tail was replaced by an NMOS beta multiplier with the same start-up. Its
   tail current held within 2 % against 7 %, but the margins read
   0.3241 / 0.3276 UI against 0.3229 / 0.3277 UI (tree of 2e86c16). The
   right margin did not rise, so the change was reverted.

25. Temperature drift at ff
===========================

25.1 Resistor coefficient across every corner
   Scratch decks of the ring_drift circuit at code 20 at ff (tree of
   40b9606, schematic I-DAC, extracted ring, tap mux and sampler) split the
   ff drift of +1.69 % at 105 C. With the DAC replaced by an ideal current at
   its 27 C value (326.8 uA) the ring moved +2.41 / -7.39 % at 0 / 105 C,
   against +2.60 / -7.91 % before the shields and the drawn tap mux, and the
   DAC's current into the ring moved -4.60 / +16.71 %. The frequency follows
   about the 0.61 power of the current, so ff met the budget only while the
   current rose at most 16.2 % at 105 C. Operating points of the I-DAC alone
   at the same rails, which gave the transient's currents within 0.01 %, put
   6.2 points of the rise in the reference branch, 3.0 in the copy into the
   NMOS mirror and 6.9 in the cells' ratio to xmref, because the diode's Vsd
   falls as pbias rises hot. The CI figures (tt -1.50 / +1.26 %, ss -2.51 /
   +3.08 %) showed a rise too steep at every corner. xrh and xrc were drawn
   as res_generic_po of one width, 0.5 um by 242.4 and 971.2 um, with their
   tt values at 27 C unchanged, so the larger coefficient of generic poly
   (0.89e-3 against 0.51e-3 per K) trims the rise while the two resistors
   track and the supply cancellation keeps its ratio (commit 7649afe).
   ring_drift then read -0.12 / +0.73 % at ff (code 19), -1.04 / +0.27 % at
   tt (code 39) and -2.08 / +2.13 % at ss (code 76). The ring bench gave
   740.8 MHz at code 127 at ss and 374.1 MHz at code 0 at ff, startup_vreg
   was 2.12 mV at ss and 0.0074 mV at ff, and the ilo bench at ff met its
   rows (code 19, lock range -22.1 and +19.3 %, phase step 0.0337 UI, phase
   estimate 0.0117 UI, slip margin 94.9 degrees). Generic poly spreads wider
   over the res corners, so the 27 C current fell about 5 % at ss and rose
   about 2 % at ff. A uniform trim could not meet ss on its own, because ss
   needs at 0 C a trim that would take tt past -1.5 % at 105 C. The change
   was kept and 25.2 followed.

25.2 Faster vreg fall with vreg lifted
   The remaining ss drift came from the reference branch. pref sits lowest at
   ss (0.73 V against 0.79 V at tt and 0.86 V at ff), so the fall of Vsg is
   the largest share there. In I-DAC-only operating points with xrh retuned
   to the tt current, xra alone gave little (ss rise from 14.1 to 13.3 % at
   45 um with xrc unchanged), and a smaller PTAT share alone trimmed every
   corner alike. The PTAT resistors xr2a and xr2c went from 96 to 66 um, so
   vreg falls about 80 mV from 27 to 105 C at tt. xra at 48 um lifts vreg
   to 1.36 V at tt, so Vsg takes less of it at ss, and xrh at 264.7 um keeps
   the tt current. xrc was left alone, since its value sets the supply
   cancellation (commit 25a57d3). ring_drift read +0.38 / -0.28 % at ff
   (code 19), -0.43 / -1.03 % at tt (code 39) and -1.32 / +0.71 % at ss
   (code 75), within the budget at every corner. The ring bench gave 221.9
   and 735.8 MHz at codes 0 and 127 at ss and 375.0 and 1202.2 MHz at ff.
   startup_vreg was 2.41 mV at ss in the 500 ns deck, with vreg at 1.275 V,
   which leaves the pass device 0.43 V at 1.71 V against 0.27 V in note
   19.7, and 0.0059 mV at ff. The ilo bench met its rows at ff (code 19,
   lock range -22.0 and +19.5 %, phase step 0.0330 UI, phase estimate
   0.0118 UI, slip margin 94.1 degrees) and at ss (code 74, lock range -10.4
   and +16.1 %, phase step 0.0143 UI, phase estimate 0.0171 UI, slip margin
   92.5 degrees). The lower lock range at ss fell from 14.7 % in the CI run
   of f4f6346, where ss calibrated lower. In an I-DAC-only operating point at
   tt the current fell 0.53 % over 1.71 to 1.89 V at a fixed rail, against
   0.26 % before.

26. Retrain handshake
=====================

26.1 Automatic retrain replaced the host's words
   When the retrain interval ran out, the sequencer entered LOCK_WAIT by
   itself, so tx_word switched from the host's words to PRBS7 within about
   five ctl_clk cycles, with no flag. The logic bench's
   retrain_interval_one_unit case and the unit tests of the interval had
   been written to expect that exit. The sequencer now raises retrain_req
   and stays in run until the host writes RETRAIN. Both tests were rewritten
   for the request. With the automatic exit put back, the
   retrain_request_waiting case misses.

26.2 Commands lost while busy and under hold
   The sequencer read start and RETRAIN only in IDLE and RUN, so a command
   written in any other state, including the cycle after a start, was lost.
   A RETRAIN taken in IDLE without cal_done was also ignored silently.
   Commands are now held by the sequencer's state and taken at the next IDLE
   or RUN. cmd_dropped is set by a second command, by a RETRAIN without
   cal_done and by any command written under hold. While hold is set the
   interval count stops and retrain_req stays low. With held starts ignored,
   the start_after_start case misses.

26.3 ERRORS write cleared the sweep's count
   A host write to ERRORS cleared the checkers in every state, so writes
   during training erased the failing settings' counts. In the
   errors_written_in_training case training then centred 0.125 UI off,
   against a limit of 0.04 UI. The clear now reaches the checkers only in
   IDLE and RUN, and the same case centres within 0.016 UI.

27. Start-up decks and the regulator loop
=========================================

27.1 Ring start at ss after the 100 ns deck's window
   With the ring deck cut to 100 ns, the rows failed at ss with 3 ring edges
   and no ctl_clk edge from 60 to 100 ns (signoff sim startup --corner ss,
   tree of 9aabc24, extracted ring), against 57 and 7 at tt. The weak start-up
   pull-up (0.42 by 10 um, about 1 uA) took about 40 ns to raise the gate of
   the pull-down. That pull-down (0.42 by 4 um) then took about 40 ns more to
   pull vp, held at vdd by xcg, from 1.7 to 0.9 V. So at 105 C and 1.71 V vreg
   came up at about 80 ns and the ring at 97 ns (scratch copy of the deck to
   200 ns). The 500 ns deck had hidden this delay. The pull-up is now 0.42 by
   5 um and the pull-down 0.42 by 2 um. vreg is up by about 45 ns, the ss deck
   counts 58 and 7 edges (59 and 7 at 0 C), and the peak of vreg after the
   ramp rose from 1.634 to 1.650 V at ss (tree of eda9afb). Neither device
   conducts once vreg has started.

27.2 Phase margin below the value given for xcg
   The loop-gain bench, broken at the error amplifier's output with
   Middlebrook's two injections, gives 54.0, 63.8 and 52.1 degrees at tt, ss
   and ff, with crossovers at 4.98, 2.62 and 6.82 MHz (tree of eda9afb). A
   scratch run at tt and 0 C gives 51.4 degrees. The comment on xcg claimed
   more than 55 degrees. The second pole is set by the pass device's gm
   against vreg's load and capacitor, and the pass device runs in moderate
   inversion, not weak. The design is unchanged, the comments give what the
   runs show, and the regulator_phase_margin row holds 45 degrees at every
   corner.

28. Skew centring at ff
=======================

28.1 Centring error over the row after the generic-poly reference (open)
   In the CI run of 0c8213e the model's skew sweep at ff read a worst
   centring error of 0.0309 UI against 0.03 (0.0166 at tt, 0.0174 at ss),
   where the model bench at ff on the tree of 4769887, before the reference
   of notes 25.1 and 25.2 and the tap mux bias of note 24.1, read 0.0174 UI.
   At ff the ring locks from code 7 to 32 with one-code phase steps up to
   0.0334 UI, and with the logic's linear estimate, S at its reset value
   (-90/256 UI), eight of the 32 skews train more than 0.02 UI from the
   window centre. The worst is at 0.28125 UI, where code 19 puts the
   sampling point at 0.063 UI against a centre at 0.032 UI. Three settings
   of S's reset
   value were tried on the model alone, with the tables of that CI run at
   every corner (link_model --skew-sweep, rebuilt logic). At -87/256 the ff
   error stayed 0.0309 UI. At -84/256 it fell to 0.0251 UI with tt 0.0202 and
   ss 0.0174 UI, but the phase estimate row at tt, which judges S at its
   reset value, rose from 0.0091 to 0.0262 UI against 0.02. At -94/256 ff
   read 0.0204 UI and ss 0.0295 UI, and the phase estimate rose to 0.0295
   UI at ss and 0.0228 UI at ff. Choosing the nearest tap's offer without
   the half-step preference for codes near the lock centre gave 0.0462 UI
   at ff. No reset value serves both rows at every corner, so the logic
   was left as it is and the row is on signoff/pending. S measured at each
   training from one eye edge on two adjacent taps (design review R44)
   takes the reset value out of the estimate.
