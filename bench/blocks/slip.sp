slip detector block testbench
* ==============================================================================
* slip.sp -- slip detector window, flag locked, slipped and cleared
* ==============================================================================

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* Event times count strobe periods from the first strobe rising edge, and the
* clock's phase is its rising edge's delay behind the strobe's. While clear is
* still high from the start, the phase sweeps down from 90 degrees and then up
* from 90 degrees at 3 degrees a period, so the sample shows where it changes.
* The clock then sits at 90 - 37 degrees, moves to 90 + 37 degrees as detune
* moves a locked ring, gains one period, is cleared, and then loses one.
.param per    = 1.66667n
.param t0     = 1n                    $ first strobe rising 50 % crossing
.param edge   = 50p
.param early  = 53                    $ locked clock phases, degrees
.param late   = 127
.param low    = -20                   $ ends of the sweeps
.param high   = 220
.param kdown  = 2                     $ sweep down from 90 degrees
.param kback  = 39
.param kup    = 41                    $ sweep up from 90 degrees
.param kearly = 88                    $ at early from here
.param kclr   = 90                    $ clear falls
.param kmove  = 155                   $ from early to late
.param kstay  = 163
.param kgain  = 227                   $ the clock gains one period over nslip periods
.param nslip  = 4
.param kclr2  = 247                   $ second clear, 8 periods as one ctl_clk cycle
.param nclr2  = 8
.param kloss  = 287                   $ the clock loses one period over nslip periods
.param kend   = 303
.param sharp  = 7.4                   $ tanh gain for 50 ps 20-80 % clock edges
.csparam per_c = {per}  t0_c = {t0}  vdd_c = {vdd}  early_c = {early}
.csparam kdown_c = {kdown}  kback_c = {kback}  kup_c = {kup}  kearly_c = {kearly}
.csparam kclr_c = {kclr}  kgain_c = {kgain}  kclr2_c = {kclr2}  nclr2_c = {nclr2}
.csparam kloss_c = {kloss}  kend_c = {kend}

vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Strobe, clock and clear
* ------------------------------------------------------------------------------
vstb  stb  0 pulse(0 {vdd} {t0-edge/2} {edge} {edge} {per/2-edge} {per})
vstbb stbb 0 pulse({vdd} 0 {t0-edge/2} {edge} {edge} {per/2-edge} {per})

* clock phase in degrees, as a voltage
vphi  phi  0 pwl(0 90
+ {t0+kdown*per}         90
+ {t0+kback*per}         {low}
+ {t0+kup*per}           90
+ {t0+(kearly-3)*per}    {high}
+ {t0+kearly*per}        {early}
+ {t0+kmove*per}         {early}
+ {t0+kstay*per}         {late}
+ {t0+kgain*per}         {late}
+ {t0+(kgain+nslip)*per} {late-360}
+ {t0+kloss*per}         {late-360}
+ {t0+(kloss+nslip)*per} {late})
bclk  ck   0 v = {vdd/2} * (1 + tanh({sharp} * sin(2*pi*(time - {t0})/{per} - v(phi)*pi/180)))

vclr  clr  0 pwl(0 {vdd}
+ {t0+kclr*per-edge/2}           {vdd} {t0+kclr*per+edge/2}           0
+ {t0+kclr2*per-edge/2}          0     {t0+kclr2*per+edge/2}          {vdd}
+ {t0+(kclr2+nclr2)*per-edge/2}  {vdd} {t0+(kclr2+nclr2)*per+edge/2}  0)

* sense sources for the input charge
vmst  stb  strobe  0
vmsb  stbb strobeb 0
vmck  ck   clk     0
vmcl  clr  clear   0

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
xdet  strobe strobeb clk clear flag vdd 0 slip_det
cl_f  flag 0 5f                                $ synchroniser input and wire

.tran 10p {t0+kend*per}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
run
let per  = per_c
let t0   = t0_c
let vd   = vdd_c
let half = vd / 2

* window, the clock phases a period before the sample first changes in each
* sweep, so each lies less than 3 degrees inside the true edge
let fr = t0 + kdown_c * per
let tdown = -1
meas tran tdown when v(xdet.q1)=$&half cross=1 from=$&fr > /dev/null
let fr = t0 + (kup_c + 1) * per
let tup = -1
meas tran tup when v(xdet.q1)=$&half cross=1 from=$&fr > /dev/null
let tdown = tdown - per
let tup = tup - per
meas tran window_low_deg find v(phi) at=$&tdown > /dev/null
meas tran window_high_deg find v(phi) at=$&tup > /dev/null

* flag while locked, from a period after clear to the gain
let fr = t0 + (kclr_c + 1) * per
let to = t0 + kgain_c * per
let flag_locked_max_v = -1
meas tran flag_locked_max_v max v(flag) from=$&fr to=$&to > /dev/null

* gain of one period, set time from its start, and the flag held until clear
let tgain = t0 + kgain_c * per
let tset = -1
meas tran tset when v(flag)=$&half rise=1 from=$&tgain > /dev/null
let gain_set_ns = (tset - tgain) * 1e9
let fr = tset + 0.5e-9
let tclr = t0 + kclr2_c * per
let flag_gained_min_v = -1
meas tran flag_gained_min_v min v(flag) from=$&fr to=$&tclr > /dev/null

* clear, its delay and the flag while locked after it
let tfall = -1
meas tran tfall when v(flag)=$&half fall=1 from=$&tclr > /dev/null
let clear_ns = (tfall - tclr) * 1e9
let fr = t0 + (kclr2_c + nclr2_c + 1) * per
let to = t0 + kloss_c * per
let flag_cleared_max_v = -1
meas tran flag_cleared_max_v max v(flag) from=$&fr to=$&to > /dev/null

* loss of one period
let tloss = t0 + kloss_c * per
let tset2 = -1
meas tran tset2 when v(flag)=$&half rise=1 from=$&tloss > /dev/null
let loss_set_ns = (tset2 - tloss) * 1e9
let fr = tset2 + 0.5e-9
let to = t0 + kend_c * per
let flag_lost_min_v = -1
meas tran flag_lost_min_v min v(flag) from=$&fr to=$&to > /dev/null

* input charge over each rising edge, as a capacitance: 64 edges of each input
* while the clock sits at its early phase, and the rising edge of the second clear
let q_stb  = 0
let q_stbb = 0
let q_ck   = 0
let k = kclr_c + 1
while k < kclr_c + 65
  let fr = t0 + (k - 0.25) * per
  let to = t0 + (k + 0.25) * per
  meas tran qe integ i(vmst) from=$&fr to=$&to > /dev/null
  let q_stb = q_stb + qe
  let fr = fr + per / 2
  let to = to + per / 2
  meas tran qe integ i(vmsb) from=$&fr to=$&to > /dev/null
  let q_stbb = q_stbb + qe
  let fr = fr - per / 2 + per * early_c / 360
  let to = to - per / 2 + per * early_c / 360
  meas tran qe integ i(vmck) from=$&fr to=$&to > /dev/null
  let q_ck = q_ck + qe
  let k = k + 1
end
let fr = tclr - 0.25 * per
let to = tclr + 0.25 * per
meas tran q_clr integ i(vmcl) from=$&fr to=$&to > /dev/null
let cin_strobe_ff  = q_stb / vd / 64 * 1e15
let cin_strobeb_ff = q_stbb / vd / 64 * 1e15
let cin_clk_ff     = q_ck / vd / 64 * 1e15
let cin_clear_ff   = q_clr / vd * 1e15

* A failed measure keeps the value set before it, so each is checked.
if flag_locked_max_v < 0 or flag_gained_min_v < 0 or flag_cleared_max_v < 0 or flag_lost_min_v < 0
  echo "slip: a flag level was not measured"
  quit 1
end
if tset < 0 or tfall < 0 or tset2 < 0
  echo "slip: the flag did not switch"
  quit 1
end
if tdown < t0 + kdown_c * per or tdown > t0 + kback_c * per or tup < t0 + kup_c * per or tup > t0 + (kearly_c - 3) * per
  echo "slip: the sample did not change in both sweeps"
  quit 1
end

echo "window_low_deg = $&window_low_deg"
echo "window_high_deg = $&window_high_deg"
echo "flag_locked_max_v = $&flag_locked_max_v"
echo "gain_set_ns = $&gain_set_ns"
echo "flag_gained_min_v = $&flag_gained_min_v"
echo "clear_ns = $&clear_ns"
echo "flag_cleared_max_v = $&flag_cleared_max_v"
echo "loss_set_ns = $&loss_set_ns"
echo "flag_lost_min_v = $&flag_lost_min_v"
echo "cin_strobe_ff = $&cin_strobe_ff"
echo "cin_strobeb_ff = $&cin_strobeb_ff"
echo "cin_clk_ff = $&cin_clk_ff"
echo "cin_clear_ff = $&cin_clear_ff"
.endc
.end
