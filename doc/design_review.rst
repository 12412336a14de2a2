.. ==============================================================================
.. design_review.rst -- findings against the plan and their coverage
.. ==============================================================================

=====================
titratedstrobe review
=====================

1. Findings
===========

The plan was read against the specification and the locked limits, and each
finding below was shown by a concrete failing case. The table gives the case,
its severity, the fix that the design carries and the test or run that covers
it. A cover marked *not yet run* belongs to a part that is still on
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
     - logic bench train_centred with an eye between two taps (not yet run);
       margin_left and margin_right at ss (not yet met). The lane script's
       own search already chooses on a phase map across taps.
   * - R2
     - At tt with an 8 % lock range a fixed detune of 15 codes runs out of
       lock, and codes 12 to 13 step the phase by 0.062 UI.
     - serious
     - Training measures the lock range in codes and applies only
       \|d - d_c\| <= 0.7 D_L. The lock target is 15 %.
     - ilo bench phase_step over the trainable codes at every corner; logic
       bench case with a narrow lock range (both not yet run).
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
     - logic bench cases for an out-of-range ring, no strobe and a stopped
       ring (not yet run).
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
     - ring drift at a fixed code over 0 to 105 C (block run); the model's
       drift case (not yet run).
   * - R7
     - A thermometer cell at half weight still calibrates within 0.3 %, so a
       planted fault of that kind moves no row.
     - moderate
     - The model-row fault is a decoder that never enables its top three
       cells, and the second circuit fault is aimed at the ring bench.
     - the fault entries themselves (not yet built).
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
     - lane bench distance of the trained point from the transistor eye
       centre (not yet printed).
   * - S1
     - The merged map runs from -0.247 to 0.997 UI and was searched as a line.
       An ss eye of 0.62 UI centred at 0.875 UI is cut at the end of the map,
       training picks 0.78 UI, and the short side is about 0.16 UI after
       centring error and jitter.
     - serious
     - The passing window is searched on a circular map, with the phase taken
       modulo 1 UI, and the setting nearest its middle is applied.
     - The lane script's search folds phase modulo 1 UI. Logic bench case with
       the eye centred at 0.875 UI (not yet run).
   * - S2
     - div2 has no reset, so word_clk starts in any of eight strobe periods and
       a 16-bit word can arrive at any of 16 bit offsets. RETRAIN can move the
       offset with every flag clear.
     - serious
     - After the final setting is applied, rx_gearbox is aligned to a known
       training word with a bit slip of 0 to 15, on first training and on
       RETRAIN. No matching slip sets train_fail.
     - Logic bench case with a word clock started at each offset and a
       retrain that moves it (not yet run).
   * - S3
     - At ss a ring that locks over 22 % is still locked at detune +31, so the
       lock-range search never sees its end condition and D_L reads 31.5
       codes instead of 36, a 0.037 UI phase error.
     - serious
     - Detune covers every DAC code, the design lock range has a maximum that
       keeps both edges within codes 0 to 127 at every corner, and the search
       ends at either code limit with train_fail.
     - ilo bench lock edges against the code limits at every corner; logic
       bench case with a lock range wider than the detune span (not yet run).
       The lane's bisection calibrates to codes 36, 65 and 16 at tt, ss and
       ff, so at ff the lower lock edge must lie within 16 codes, about 16 %
       of 600 MHz, for the search to find it.
