I-DAC regulated reference from a fast and a slow supply ramp
* ==============================================================================
* startup_idac.sp -- I-DAC regulator up from vdd at 0 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Two I-DACs start from vdd at 0 V with no initial condition, one on a 4 ns
* ramp and one on a 100 us ramp, and both run in the same transient. Each is
* compared over 1 us, starting 2 us after the end of its own ramp, with a third
* I-DAC held at the final supply from its own operating point. The regulator
* has no oscillator, and its loop crosses over near 7 MHz, so a maximum step of
* 5 ns resolves its settling.
.param    tfast  = 4n  tslow = 100u
.param    tstop  = {tslow + 3u}
.csparam  tstop  = {tstop}
.csparam  fast_from = {tfast + 2u}
.csparam  fast_to   = {tfast + 3u}
.csparam  slow_from = {tslow + 2u}
.csparam  slow_to   = {tslow + 3u}

vdd_f vdd_f 0  pwl(0 0 {tfast} {vdd})
vdd_s vdd_s 0  pwl(0 0 {tslow} {vdd})
vdd_r vdd_r 0  {vdd}
vss   vss   0  0

* ------------------------------------------------------------------------------
* I-DACs at code 64
* ------------------------------------------------------------------------------
* b6 follows each copy's own supply through a resistor, so the code is 64 at
* every instant. The ring rail is a resistor that puts code 64 near 1.1 V at
* tt. vreg feeds only the reference branch, the amplifier's bias and the
* bandgap core, and the cells hang from vdd on pbias, so the ring itself would
* load the regulator no differently and would only add its oscillation.
.param    rring = 2.1k

rb6_f vdd_f b6_f 500
xdacf vss vss vss vss vss vss b6_f vring_f vdd_f vss idac
rrl_f vring_f 0 {rring}
cw_vf vring_f vss 10f                      $ wire, DAC to ring rail

rb6_s vdd_s b6_s 500
xdacs vss vss vss vss vss vss b6_s vring_s vdd_s vss idac
rrl_s vring_s 0 {rring}
cw_vs vring_s vss 10f                      $ wire

xdacr vss vss vss vss vss vss vdd_r vring_r vdd_r vss idac
rrl_r vring_r 0 {rring}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
tran 1n $&tstop 0 5n

let gap_f = v(xdacf.vreg) - v(xdacr.vreg)
let gap_s = v(xdacs.vreg) - v(xdacr.vreg)
meas tran fast_high max gap_f from=$&fast_from to=$&fast_to
meas tran fast_low  min gap_f from=$&fast_from to=$&fast_to
meas tran slow_high max gap_s from=$&slow_from to=$&slow_to
meas tran slow_low  min gap_s from=$&slow_from to=$&slow_to
meas tran vreg_end  avg v(xdacr.vreg) from=$&fast_from to=$&slow_to
meas tran fast_peak max v(xdacf.vreg) from=0 to=$&fast_to

* worst distance either side, then the worse ramp
let fast_mv = (abs(fast_high) + abs(fast_low) + abs(abs(fast_high) - abs(fast_low))) / 2 * 1e3
let slow_mv = (abs(slow_high) + abs(slow_low) + abs(abs(slow_high) - abs(slow_low))) / 2 * 1e3
let worst_mv = (fast_mv + slow_mv + abs(fast_mv - slow_mv)) / 2
let vreg_v = vreg_end
let peak_v = fast_peak

echo "startup_vreg_v = $&vreg_v"
echo "startup_vreg_peak_v = $&peak_v"
echo "startup_vreg_fast_error_mv = $&fast_mv"
echo "startup_vreg_slow_error_mv = $&slow_mv"
echo "startup_vreg_error_mv = $&worst_mv"
.endc
.end
