.. ==============================================================================
.. design_review.rst -- findings against the plan and their coverage
.. ==============================================================================

=====================
titratedstrobe review
=====================

1. Findings
===========

The plan was read against the specification and the locked limits, and each
finding below was shown by a concrete failing case. R1 to R9 and S1 to S3
came from the first round, R10 to R18 from a second round after the first
transistor lane, E1 from the extraction of the drawn ring, R19 to R33
from a third round after the whole specification was built, which asked of
every judged figure whether it measures what its row claims, and R34 to R45
from a fourth round on the tree of 968fd59 and the plan revised after it. The table gives
the case, its severity, the fix that the design carries and the test or run
that covers it. The datasheet gives the
figures of those runs, and a part that is not built yet is on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss a 0.70 UI eye centred at 0.375 UI lies between taps 1 and 2. Both
       taps pass every detune code, both centre on detune 0, and the tie leaves
       the sampling point 0.125 UI off centre with 0.185 UI on the short side.
     - serious
     - Every setting gets a phase from Adler's relation and the measured lock
       range, all taps are merged into one map, and the setting nearest the
       middle of the widest window is applied.
     - logic bench case train_between_taps (train_centred); margin_left and
       margin_right at ss in the lane bench.
   * - R2
     - At tt with an 8 % lock range a fixed detune of 15 codes runs out of
       lock, and codes 12 to 13 step the phase by 0.062 UI.
     - serious
     - Training measures the lock range in codes and applies only
       \|d - d_c\| <= 0.7 D_L. The lock target is 15 %.
     - ilo bench phase_step over the trainable codes at every corner; logic
       bench case train_narrow_lock.
   * - R3
     - The reference resistor rises 16 % at res high and 105 C, so code 127
       gives about 713 MHz at ss, under the 720 MHz limit.
     - serious
     - Design range 350 to 1000 MHz at tt, logic timed for a 1.33 GHz ring.
     - ring bench ring_low and ring_high at every corner.
   * - R4
     - A ring that cannot reach 600 MHz ends its search and fails verify before
       a 12-window time-out, so cal_timeout is never set. A stopped ring
       leaves busy high with no flag.
     - serious
     - Verify failures restart the search with windows counted across
       restarts (TIMEOUT 24), an empty window sets no_strobe, and a watchdog on
       strobe_div flags a stopped ctl_clk.
     - logic bench cases cal_timeout_480_to_560_mhz (cal_timeout_flagged),
       no_strobe and stopped_ring_watchdog.
   * - R5
     - At ff the ring rail sits near 0.7 to 0.9 V, so a TSPC divider clocked
       directly by a ring phase keeps its clocked PMOS on and ctl_clk never
       toggles.
     - serious
     - phase_buf restores ph0/ph4 to full swing like one tap_mux leg, and the
       other three phase pairs carry dummy legs so every phase sees the same
       load.
     - ring bench ctl_clk_toggles at every corner; the lane at ff.
   * - R6
     - With res_xhigh_po alone, 30 K of warming after training moves the
       locked phase about 0.2 UI while the FLL count stays at 1024.
     - serious
     - Reference from res_high_po and res_xhigh_po in series with cancelling
       temperature coefficients, drift budget of 3 % over 0 to 105 C,
       lock_lost in run mode and RETRAIN.
     - ring frequency at codes 0 and 127 at 0 and 105 C (make crossed, tt_0c
       and tt_105c); the model's drift case (make drift).
   * - R7
     - A thermometer cell at half weight still calibrates within 0.3 %, so a
       planted fault of that kind moves no row.
     - moderate
     - The model-row fault is a decoder that never enables its top three
       cells, and the second circuit fault is aimed at the ring bench.
     - superseded by R17; the fault entries idac_top_cells and
       idac_short_resistor.
   * - R8
     - The bench table summed to 140 CPU minutes and faults rerun their rows
       at every corner, about 40 minutes of CI on eight cores.
     - moderate
     - Stepped transients, per-bench budgets and faults on short benches.
     - CPU time of each bench, recorded in the datasheet.
   * - R9
     - Centring by code inside one tap leaves up to 0.106 UI of error at ss,
       and a 1 % model-to-transistor code error moves the sampling point about
       0.031 UI. Neither was budgeted.
     - moderate
     - Merged phase map (R1) and a centring line of 0.03 UI in the budget.
     - lane bench train_offset_ui, the trained point's distance from the
       transistor eye centre, at every corner.
   * - S1
     - The merged map runs from -0.247 to 0.997 UI and was searched as a line.
       An ss eye of 0.62 UI centred at 0.875 UI is cut at the end of the map,
       training picks 0.78 UI, and the short side is about 0.16 UI after
       centring error and jitter.
     - serious
     - The passing window is searched on a circular map, with the phase taken
       modulo 1 UI, and the setting nearest its middle is applied.
     - logic bench case train_wrapping_eye, an eye centred at 0.875 UI.
   * - S2
     - div2 has no reset, so word_clk starts in any of eight strobe periods and
       a 16-bit word can arrive at any of 16 bit offsets. RETRAIN can move the
       offset with every flag clear.
     - serious
     - After the final setting is applied, rx_gearbox is aligned to a known
       training word with a bit slip of 0 to 15, on first training and on
       RETRAIN. No matching slip sets train_fail.
     - logic bench cases align_word_offset_0 to align_word_offset_15, each
       with a retrain after word_clk is moved.
   * - S3
     - At ss a ring that locks over 22 % is still locked at detune +31, so the
       lock-range search never sees its end condition and D_L reads 31.5
       codes instead of 36, a 0.037 UI phase error.
     - serious
     - Detune covers every DAC code, the design lock range has a maximum that
       keeps both edges within codes 0 to 127 at every corner, and the search
       ends at either code limit with train_fail.
     - ilo bench lock edges at every corner; logic bench case
       lock_past_code_limit, which must end in train_fail.
   * - R10
     - The ring is injected by steering its rail current, and its locked
       phase moves almost linearly with detune. Adler's asin estimate puts
       the sampling point about 0.1 UI off at d - d_c = 0.7 D_L.
     - serious
     - Linear estimate p = 0.25 t + S (d - d_c) / D_L with a signed S in the
       LOCK register, reset to the least-squares slope of the tt phase table
       over the trainable codes.
     - ilo bench linear_error_ui (the estimate's worst deviation from the
       measured table over the trainable codes) at every corner; the model
       trains on each corner's measured table.
   * - R11
     - A ring 0.2 % off frequency slides only 0.27 UI over 136 bits, so an
       unlocked ring passes a 0.93 UI eye and the lane proves no lock.
     - serious
     - The lane measures the sampling edge against the transmit clock over
       the compared bits and fails the run at a drift of 0.02 UI or more.
     - lane bench lock_drift_ui at every corner.
   * - R12
     - Code-by-code characterisation at about 1 CPU second per simulated
       nanosecond puts the longest bench at 30 to 60 CPU minutes.
     - serious
     - f(code) by stepped transients at every eighth code and along the
       calibration path, the chosen code re-run at default tolerance, phase
       at 5 to 7 codes, lock edges by bisection.
     - CPU figures printed by the ilo, model and lane benches, in the
       datasheet's CPU table, and the CI wall time.
   * - R13
     - Setup and hold measured against the clk pin and margins taken at
       clk_local differ by the local buffer's delay, enough alone to break
       the 20 % model agreement.
     - moderate
     - Setup and hold against clk_local (sampler_timing bench), one
       reference in the lane and the model.
     - measurement tests of the aperture tool with a known shifted edge;
       margin_left, margin_right and model_agreement in the lane bench.
   * - R14
     - A training case whose lock range runs past a code limit can only end
       in train_fail, so it cannot also be a train_centred case.
     - moderate
     - That case expects train_fail; train_centred is judged on cases with
       both lock edges inside codes 0 to 127.
     - logic bench cases lock_past_code_limit and the three centring cases.
   * - R15
     - At ss an eye centre 0.17 UI past a tap can be reached at 0.83 D_L, and
       a 3 % drift after training then unlocks the ring.
     - moderate
     - Among settings of nearly equal estimated phase, training applies the
       one with the smaller \|d - d_c\|.
     - the model's drift case both ways (make drift).
   * - R16
     - One slipped ring cycle moves every pin by 2 bits and the word boundary
       with them while the 4096-cycle count stays at 1024.
     - moderate
     - A sticky slip flag (slip_seen) from a slip detector sets lock_lost in
       run. The detector (slip_det) samples the received strobe divided by
       two on restored ph0 divided by two, and compares each sample with the
       one before, so a slipped ring cycle flips the sample (R24).
     - logic bench case slip_in_run; block run bench/blocks/slip.sp at tt,
       ss and ff (tests/test_slip_bench.py); the lane carries the detector,
       and in a lane run at tt its flag stayed low over the compared bits.
   * - R17
     - A decoder fault that disables the top three I-DAC cells changes
       nothing below code 80, so it cannot move the calibration row.
     - moderate
     - That fault is aimed at ring_high on the ring bench, and the
       calibration row gets the reference resistor drawn a decade short.
     - fault entries idac_top_cells (ring_high, confirmed by a ring bench run
       on a patched copy) and idac_short_resistor (calibration).
   * - R18
     - The far-end pad swung from -0.70 to 2.38 V at ff, because the driver's
       output resistance was far below the line's 49 ohm and the pad model
       had no diodes.
     - serious
     - Driver output through a kit poly resistor (30 to 56 ohm over the
       corners), a slew-controlled pre-driver, and the kit's ESD diode pair
       in the pad model.
     - lane bench pad_min_v and pad_max_v at every corner; far_low_v and
       far_high_v of the transmit testbench at the locked and crossed
       corners.
   * - E1
     - The ring was sized with 3 fF of estimated wire on each phase. The
       drawn ring, with equal-length phase tracks across all eight columns,
       carries 15 to 17 fF, and code 127 at ss fell to 601 MHz, under the
       720 MHz row.
     - serious
     - Every I-DAC cell and switch doubled (offset cell by 1.28), so the
       extracted ring spans 239 to 793 MHz at ss and 384 to 1239 MHz at ff;
       the estimated phase wire taken out of the schematic path.
     - ring bench on the extracted ring at every corner (ring_low,
       ring_high); ilo bench phase_step; ring_phases on signoff/ring.toml.
   * - R19
     - phase_step was the largest step of an interpolation through at most
       seven table rows, so at ss a carry step of 0.062 UI among steps of
       0.030 UI read 0.033 UI and passed.
     - serious
     - The ilo bench takes every one-code step over the trainable codes from
       the I-DAC's output current at all 128 codes, at the locked rail
       voltage, scaled by the measured phase per unit current between held
       rows (each trainable limit, the code inside it and the calibrated
       code, each held until two holds agree, because the lock walk's rows
       had not settled), and counts a reversal as a step. It prints
       phase_step_pairs, the number of one-code steps measured.
     - locked row phase_step at every corner (ilo bench); measurement tests
       tests/test_ilo.py; the I-DAC's DNL in phase terms from a 30-sample
       mismatch run of bench/idac_dnl.sp at ss and ff, in the datasheet.
   * - R20
     - prbs_check preferred the alignment with fewer errors, so a 136-bit
       stream with its first or last bit flipped read 0 errors in 134 bits.
     - serious
     - The check aligns on the middle of the stream and counts every bit of
       that serial order, and fails when fewer bits are compared than eight
       a demux word pair. bit_rate_gbps is taken from the received clkdiv
       period.
     - measurement tests in model/tests/test_prbs.cpp (a flip of the first,
       last and middle bit each reads one error) and tests/test_lane.py
       (clkdiv rate); locked rows prbs_errors, prbs_bits and prbs_rate.
   * - R21
     - Most logic-bench cases only printed pass or MISS. With the slip path
       taken out of lock_meter and the watchdog tied low, two cases missed
       and every locked logic row still passed.
     - serious
     - The logic bench prints case_misses over all its cases.
     - project row logic_cases (case_misses at 0); on the copy above
       case_misses reads 2.
   * - R22
     - With each corner's phase table shifted over 32 strobe-to-data skews,
       the logic on the model trained up to 0.097 UI off the eye centre at
       ss, and the ss transistor lane at the worst skew kept 0.360 UI on one
       side.
     - serious
     - The characterisation holds the ring at each trainable limit, the
       code inside it and the calibrated code until two holds agree, and
       takes the phase at every code between them linear in the I-DAC's
       current, so the table that the model trains on is per code. Against
       one-code pulls at every code it is within 0.005 UI, and the logic's
       straight-line estimate with its reset S is within 0.02 UI of it, so
       the estimate was kept. The model bench trains at 32 skews across
       1 UI and takes the centring error from the centre of the eye less
       setup and hold, and the ss lane runs at the skew with the least
       margin, trained on the model there.
     - project rows phase_estimate (ilo bench), skew_training, skew_centring,
       skew_margin (model bench), lane_margin_skew_left and
       lane_margin_skew_right (ss lane at the worst skew); measurement tests
       model/tests/test_link_skew.cpp, tests/test_skew.py and the per-code
       table in tests/test_characterise.py; per-code pulls by
       bench/phase_sweep.py at tt, ss and ff, outside CI.
   * - R23
     - 90 mV of 37.5 MHz ripple on every supply at tt moved the sampling
       edge 0.437 UI against the transmit clock and left a 0.590 UI eye at
       the sampler, because the I-DAC reference current follows vdd.
     - serious
     - The I-DAC's reference branch carries (vreg - Vsg)/R from vreg, a node
       regulated by a bandgap loop inside idac.spice, and its current
       reaches the vdd-sourced diode that the cells mirror through a long
       NMOS mirror. A small feed from vdd into the reference diode cancels
       the cells' own output conductance. A start-up device makes the zero
       state no DC solution, and bench/startup.sp ramps vdd from 0 V with no
       .ic and counts the ring's and ctl_clk's edges at every corner. The
       lane_ripple bench runs the transistor lane at tt with 90 mV of
       37.5 MHz on every vdd_* source, folds the eye at the sampler against
       each sampler's own clk_local and proves lock from the mean phase of
       the first and last ripple period.
     - project rows ripple_margin_left, ripple_margin_right,
       ripple_bit_errors, ripple_bits and ripple_lock (lane_ripple at tt),
       startup_ring_toggles, startup_ctl_clk_toggles and startup_vreg (every
       corner), with the DAC range rows ring_low and ring_high; measurement
       tests model/tests/test_sampler_eye.cpp, tests/test_ripple.py and
       tests/test_startup_bench.py; the ss case with 45 mV about 1.755 V
       and the ripple shares by supply group, outside CI (datasheet
       section 9.2).
   * - R24
     - The slip detector kept 7.4 degrees of margin at ss, its bench ran on
       ideal sources, and the lane printed nothing from slip_seen.
     - serious
     - The lane prints slip_seen_high over the compared bits. The detector
       now samples strobe_half on ring_half (both dividers already there),
       so its sample changes only near where restored ph0 crosses the
       strobe's rising edge, at one of two points that the dividers' parity
       picks, and a slipped ring cycle still flips it. bench/blocks/slip.sp
       drives the detector through both dividers from kit-gate clocks, and
       the ilo bench times restored ph0 against the strobe in the held rows
       at both trainable limits and runs a sweep deck (bench/slip_change.sp)
       for both change points.
     - project rows lane_slip and slip_margin (ilo bench, at least 30
       degrees) at every corner; block run bench/blocks/slip.sp at tt, ss
       and ff with a slip each way (tests/test_slip_bench.py); measurement
       tests tests/test_slip_margin.py.
   * - R25
     - The lane included $SIGNOFF_NETLIST as given, so a lost layout key
       would have put the schematic ring back with every row still labelled
       extracted.
     - moderate
     - The lane and model benches read the netlist and fail unless every
       leaf block is there on kit devices and ilo_ring carries its extracted
       capacitors.
     - project rows lane_netlist (netlist_leaf_blocks at least 14) and
       lane_ring_extracted (ring_extracted 1); tests/test_lane.py on small
       netlists in tests/cases.
   * - R26
     - Margins were taken at sampler A's clk_local only, so sampler B,
       which decides half the bits, was never timed.
     - minor
     - Margins at both samplers' clk_local, the worse of the two on each
       side, with the four figures printed beside them.
     - locked rows margin_left, margin_right and model_agreement on the
       worse figures; tests/test_lane.py.
   * - R27
     - The lane's VREF carried two of the byte's eighteen samplers.
     - moderate
     - Replicas of the other pins' samplers, eight times as wide, on each
       clock phase behind a far-end pad replica. The 5 pF reference
       decoupling moved 16.4 mV at tt with them and is now 50 pF.
     - project row vref_kick (vref_kick_mv at most 5 mV) at every corner.
   * - R28
     - word_clk was timed at 11 ns although it runs near 6.5 ns during
       calibration at ff, and every synchroniser crossing was a full false
       path, one of them fed by a combinational OR.
     - moderate
     - The word domain is held in reset while injection is off unless the
       host holds the codes, word_clk is timed at 10 ns (the ring at
       800 MHz, past the lock search's trial codes), each crossing is
       bounded to one destination period with no hold check, and every
       synchroniser is fed from a register. Timing word_clk at 6 ns was
       tried and did not close in the routed layout.
     - locked flow rows (setup and hold slack at both corners with the
       tightened constraints, route violations).
   * - R29
     - The harness's stand-in slip detector hid the run-mode count check,
       the harness read S without its sign, and the reset test asserted
       rst_n only at time 0 with the clocks running.
     - moderate
     - A case with slip_seen held low, S sign-extended, and a reset
       asserted mid-run with every clock stopped.
     - logic bench case ring_out_of_range_slip_seen_low (logic_cases);
       model/tests/test_link_harness.cpp and test_link_model.cpp
       (phase_estimate_recomputed); locked row logic_reset.
   * - R30
     - make drift stopped without a figure, so the margin lost to
       temperature after training is unknown.
     - moderate
     - The lock search converges at 0 and 105 C (a third start of a paused
       session from its own first transient point, and a pull-in from a
       healthy code inside an edge that does not pull in after a beat).
       make drift runs the model bench at tt, ss and ff at both ends, as
       simulated and with the res_xhigh_po body's coefficient applied by
       hand (bench/xhigh_tc.py), trains on one end and runs on the other
       both ways. The lane can run its transistors at another temperature
       than it trained at (LANE_RUN_TEMP_C). The logic retrains on its own
       every N units of 256 run windows (TIMEOUT[15:8]), held off while
       lock_lost is set, and the datasheet gives the retrain rule in C.
     - project rows ring_drift and ring_drift_tc (ring_drift bench, every
       corner); logic bench cases retrain_interval_one_unit and
       retrain_interval_off (logic_cases); unit tests in tb/unit_tb.sv;
       tests/test_xhigh_tc.py, tests/test_ring_drift.py and the walk and
       run-temperature tests in tests/test_characterise.py and
       tests/test_lane.py; make drift and the two transistor drift lanes,
       outside CI (datasheet section 12.1).
   * - R31
     - The crossed-corner table predated the drawn ring and the doubled
       I-DAC, named no run and ran the schematic ring.
     - moderate
     - make crossed extracts the ring and runs it at every crossed corner,
       the table names its tree, and sampler offsets without mismatch are
       labelled systematic.
     - make crossed, recorded in section 13 of the datasheet.
   * - R32
     - ph0 carries more capacitance to vss and less to ph7 than the other
       phases, the dummy gates do not replicate the injection stacks, and
       phase spacing is measured free-running only.
     - moderate
     - A vss shield track on each side of every phase track, so every
       track has the same neighbours. The columns without injection carry
       replica stacks (a phase gate with its drain on vring or nfeed over a
       switch held off at vss) in the layout and the schematic alike. The
       feed mirror was doubled to keep its headroom under the slower ring,
       and the I-DAC's full scale raised (failure notes 20.1 and 20.5).
       ring_phases also locks the ring to a 600 MHz strobe and times the
       phases there.
     - phase_spacing row of signoff/ring.toml (ring_phases prints the worse
       of phase_spacing_free_ui and phase_spacing_locked_ui) at every
       corner, with tests/test_ring_phases.py; LVS of the drawn ring.
   * - R33
     - The flow took 13 to 29 minutes for 11,739 cells, with about 416
       re-registered bits, a reset on every flip-flop and two sites of
       padding at 50 % utilisation.
     - moderate
     - The PRBS7 generator's word register removed (144 bits; the gearbox
       copy and the DBI decoder's output register carry timing and stay),
       no reset on pure pipeline views, one site of padding at both
       placements at 50 % utilisation. The flow still takes about 22
       minutes on 4 cores, listed on signoff/pending (flow_time).
     - locked flow rows; the flow's wall time in the datasheet.
   * - R34
     - When the retrain interval ran out the sequencer left RUN on its own,
       so tx_word carried PRBS7 in place of the host's words with no flag,
       a start or RETRAIN written while busy was lost, and a write to
       ERRORS during the sweep cleared the setting's count.
     - serious
     - The logic raises retrain_req (STATUS and an output pin) and keeps
       the host's words until the host grants the window with RETRAIN. A
       command written outside IDLE and RUN is held by state, a second one
       sets the sticky cmd_dropped, and ERRORS writes reach the checkers
       only in IDLE and RUN (failure notes 26.1 to 26.3).
     - logic bench cases retrain_request_waiting, retrain_interval_one_unit,
       start_after_start, retrain_twice_while_busy and
       errors_written_in_training (logic_cases); unit tests in
       tb/unit_tb.sv; the reset test with both new outputs.
   * - R35
     - The start-up deck ran the whole ring for 500 ns to watch one
       regulator settle, 1,100 CPU s at ff.
     - moderate
     - bench/startup_idac.sp runs the I-DAC alone from ramps of 4 ns and
       100 us over microseconds and carries startup_vreg, and
       bench/startup.sp counts the ring's and ctl_clk's edges from 60 to
       100 ns. The start-up devices were shortened so the ring is up
       within that window at ss (failure note 27.1).
     - startup_vreg, startup_ring_toggles and startup_ctl_clk_toggles at
       every corner, with tests/test_startup_bench.py.
   * - R36
     - Supply rejection was judged at the one ripple frequency that the
       bench uses, and 75 MHz left less margin than 37.5 MHz.
     - serious
     - Not built: the ripple lane at 10 to 150 MHz (make ripple-sweep) and
       CI's ripple lane at the worst frequency. Listed on signoff/pending.
     - ripple rows at 37.5 MHz only.
   * - R37
     - Nothing checked the regulator's loop, and the comments claimed weak
       inversion and more than 55 degrees of phase margin.
     - moderate
     - bench/vreg_loop.py breaks the loop at the error amplifier's output
       and reads the margin from Middlebrook's two injections, with every
       load of vreg in place. The comments give what it shows (failure
       note 27.2).
     - regulator_phase_margin row (45 degrees or more) at every corner,
       with tests/test_vreg_loop.py.
   * - R38
     - The CPU, flow and CI figures on signoff/pending were taken while
       other runs shared the cores.
     - moderate
     - The benches share their characterisation at a corner, the sessions
       at 0 C start once (failure notes 23.2 and 23.3), and the timing
       table of the datasheet comes from a whole .ci/run on a clean clone
       with nothing else running.
     - datasheet section 14, which names its run.
   * - R39
     - The third ss drift attempt was reverted for the 460 ns start-up
       window, while its limit was the pass device's headroom.
     - moderate
     - The reference resistors in generic poly and vreg lifted to about
       1.36 V at tt with a smaller PTAT share, which leaves the pass device
       0.43 V at 1.71 V and ss (failure notes 25.1 and 25.2), judged with
       R35's start-up decks.
     - ring_drift, ring_drift_tc and the start-up rows at every corner.
   * - R40
     - Comments claimed a slip margin of 80 degrees at every corner, weak
       inversion for the pass device and more than 55 degrees of phase
       margin.
     - minor
     - The comments in spice/levels/rx_clock.spice and spice/idac.spice
       give the figures of the runs.
     - slip_margin and regulator_phase_margin rows.
   * - R41
     - Pending rows had grown into paragraphs.
     - minor
     - One line a row on signoff/pending, with the figure, its limit, the
       run and the attempts by failure-note number.
     - signoff/pending, printed by CI.
   * - R42
     - A ripple deck of the I-DAC and ring alone cannot find the worst
       frequency, and the tap mux's tails mirrored (vdd - Vsg)/R from their
       own supply.
     - serious
     - The tap mux's tails take their current from a beta multiplier with
       a start-up, drawn in its layout (failure note 24.1). The same bias in
       phase_buf lowered the margins and was reverted (24.2), and clk_trim
       is not built; both are on signoff/pending with the ripple sweep of
       R36.
     - ripple_margin_left and ripple_margin_right at 37.5 MHz;
       signoff/tap_mux.toml.
   * - R43
     - A current trim's delay is not a straight line about its middle
       code, so its reach and a one-step conversion fail.
     - serious
     - Not built: clk_trim comes with per-bit deskew. Listed on
       signoff/pending.
     - none yet.
   * - R44
     - The mean of a pin's failing phases is biased, and the 0.03 UI
       per-pin budget does not close.
     - serious
     - Not built: per-bit deskew. Listed on signoff/pending.
     - none yet.
   * - R45
     - A retrain granted while codes are held ends in train_fail, trims
       written under hold are lost, and a RETRAIN held across a calibration
       time-out is dropped silently.
     - serious
     - While hold is set the interval counter stops, retrain_req stays low
       and a start or RETRAIN is refused with cmd_dropped. Commands are
       held by state, and a held RETRAIN that reaches IDLE without cal_done
       sets cmd_dropped. The TRIM registers come with per-bit deskew and
       are listed on signoff/pending.
     - logic bench cases retrain_under_hold and retrain_over_cal_timeout
       (logic_cases); unit tests hold_stops_interval, start_under_hold and
       retrain_held_over_cal_timeout.
