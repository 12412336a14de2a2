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
.param t0     = 1n                    $ first strobe source rising 50 % crossing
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
.csparam per_c = {per}  t0_c = {t0}  vdd_c = {vdd}  edge_c = {edge}  early_c = {early}
.csparam late_c = {late}  low_c = {low}  high_c = {high}  kdown_c = {kdown}  kback_c = {kback}
.csparam kup_c = {kup}  kearly_c = {kearly}  kclr_c = {kclr}  kmove_c = {kmove}  kstay_c = {kstay}
.csparam kgain_c = {kgain}  nslip_c = {nslip}  kclr2_c = {kclr2}  nclr2_c = {nclr2}
.csparam kloss_c = {kloss}  kend_c = {kend}

vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------------
* Each complement comes from a 600 MHz source with 50 ps edges through a bench
* inverter pair of kit devices, as in the ring bench, in place of strobe_rx's
* stronger output stage.
vstb  sraw  0 pulse(0 {vdd} {t0-edge/2} {edge} {edge} {per/2-edge} {per})
vstbb sbraw 0 pulse({vdd} 0 {t0-edge/2} {edge} {edge} {per/2-edge} {per})
rstb  sraw  sin  50
rstbb sbraw sbin 50
xsip  s1  sin  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsin  s1  sin  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xspp  stb s1   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xspn  stb s1   0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbip sb1 sbin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsbin sb1 sbin 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbpp stbb sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsbpn stbb sb1 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_st stb  0 5f                                $ wire, receiver to gate, divider and detector
cw_sb stbb 0 5f                                $ wire

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* The phase comes from a delay stepped every period. The control section below
* writes this source as one 50 ps rising and one falling edge a period, each at
* the phase that the timeline gives at its own time, which is what a pulse
* source gives with its delay stepped through the sweep period by period. A
* bench inverter pair as in the ring bench, weaker than phase_buf's output
* stage, then gives the detector a gate's edges and drive, so every phase below
* is measured between the detector's own pins.
vck   ckraw 0 pwl(0 0 1n 0)
rck   ckraw cin 50
xcip  c1  cin  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcin  c1  cin  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpp  ck  c1   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcpn  ck  c1   0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ck ck   0 3f                                $ wire, phase_buf leg to detector

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
vclr  clr  0 pwl(0 {vdd}
+ {t0+kclr*per-edge/2}           {vdd} {t0+kclr*per+edge/2}           0
+ {t0+kclr2*per-edge/2}          0     {t0+kclr2*per+edge/2}          {vdd}
+ {t0+(kclr2+nclr2)*per-edge/2}  {vdd} {t0+(kclr2+nclr2)*per+edge/2}  0)

* sense sources for the input charge, between each driver's wire and its pin
vmst  stb  strobe  0
vmsb  stbb strobeb 0
vmck  ck   clk     0
vmcl  clr  clear   0

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
xdet  strobe strobeb clk clear flag vdd 0 slip_det
cl_f  flag 0 5f                                $ synchroniser input and wire

.control
let per  = per_c
let t0   = t0_c
let vd   = vdd_c
let half = vd / 2
let edge = edge_c

* ------------------------------------------------------------------------------
* Clock source
* ------------------------------------------------------------------------------
* timeline corners, strobe periods and degrees
let sk = vector(13)
let sp = vector(13)
let sk[0]  = 0
let sp[0]  = 90
let sk[1]  = kdown_c
let sp[1]  = 90
let sk[2]  = kback_c
let sp[2]  = low_c
let sk[3]  = kup_c
let sp[3]  = 90
let sk[4]  = kearly_c - 3
let sp[4]  = high_c
let sk[5]  = kearly_c
let sp[5]  = early_c
let sk[6]  = kmove_c
let sp[6]  = early_c
let sk[7]  = kstay_c
let sp[7]  = late_c
let sk[8]  = kgain_c
let sp[8]  = late_c
let sk[9]  = kgain_c + nslip_c
let sp[9]  = late_c - 360
let sk[10] = kloss_c
let sp[10] = late_c - 360
let sk[11] = kloss_c + nslip_c
let sp[11] = late_c
let sk[12] = kend_c + 2
let sp[12] = late_c

* Each edge's centre solves x = k + phase(x) / 360 in strobe periods, by three
* passes from phase(k), as the timeline moves at most 90 degrees a period.
let nper = kend_c + 1
let wave = vector(2 + 8 * nper) * 0
let n = 2
let k = 0
while k < nper
  let side = 0
  while side < 2
    let xk = k + side / 2
    let x = xk
    let pass = 0
    while pass < 3
      let j = 0
      while j < 11 and sk[j + 1] <= x
        let j = j + 1
      end
      let phase = sp[j] + (sp[j + 1] - sp[j]) * (x - sk[j]) / (sk[j + 1] - sk[j])
      let x = xk + phase / 360
      let pass = pass + 1
    end
    let tc = t0 + x * per
    let level0 = vd * side
    let level1 = vd - level0
    let wave[$&n] = tc - edge / 2
    let n = n + 1
    let wave[$&n] = level0
    let n = n + 1
    let wave[$&n] = tc + edge / 2
    let n = n + 1
    let wave[$&n] = level1
    let n = n + 1
    let side = side + 1
  end
  let k = k + 1
end
alter @vck[pwl] = wave

let tstop = t0 + kend_c * per
tran 10p $&tstop

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* strobe driver delay, source to pin
let fr = t0 - per / 4
let tstb = -1
meas tran tstb when v(strobe)=$&half rise=1 from=$&fr > /dev/null
let dstb = tstb - t0

* window, the phase between the pins of the last clock edge before the sample
* first changes in each sweep, so each lies less than 3 degrees inside the true
* edge. The edge that moved the sample is the first one after 0.9 periods
* before the sample crossed, and the edge before it is the last one inside.
let fr = t0 + kdown_c * per
let tdown = -1
meas tran tdown when v(xdet.q1)=$&half cross=1 from=$&fr > /dev/null
let fr = tdown - 0.9 * per
let tfire = -1
meas tran tfire when v(clk)=$&half rise=1 from=$&fr > /dev/null
let fr = tfire - 1.4 * per
let tinside = -1
meas tran tinside when v(clk)=$&half rise=1 from=$&fr > /dev/null
let x = (tinside - t0 - dstb) / per
let window_low_deg = (x - floor(x + 1 / 12)) * 360
let down_fire_ok = 0
let down_fire_ok = tfire lt tdown and tinside lt tfire - 0.5 * per

let fr = t0 + (kup_c + 1) * per
let tup = -1
meas tran tup when v(xdet.q1)=$&half cross=1 from=$&fr > /dev/null
let fr = tup - 0.9 * per
let tfire = -1
meas tran tfire when v(clk)=$&half rise=1 from=$&fr > /dev/null
let fr = tfire - 1.4 * per
let tinside = -1
meas tran tinside when v(clk)=$&half rise=1 from=$&fr > /dev/null
let x = (tinside - t0 - dstb) / per
let window_high_deg = (x - floor(x + 1 / 12)) * 360
let up_fire_ok = 0
let up_fire_ok = tfire lt tup and tinside lt tfire - 0.5 * per

* locked phases between the pins, ten periods into each stay
let k = kclr_c + 10
let fr = t0 + (k + early_c / 360 - 0.25) * per
let tearly = -1
meas tran tearly when v(clk)=$&half rise=1 from=$&fr > /dev/null
let locked_early_deg = ((tearly - t0 - dstb) / per - k) * 360
let k = kstay_c + 10
let fr = t0 + (k + late_c / 360 - 0.25) * per
let tlate = -1
meas tran tlate when v(clk)=$&half rise=1 from=$&fr > /dev/null
let locked_late_deg = ((tlate - t0 - dstb) / per - k) * 360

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
if tstb lt t0 or tearly lt t0 or tlate lt t0 or down_fire_ok eq 0 or up_fire_ok eq 0
  echo "slip: the clock edges at the window were not found"
  quit 1
end

echo "window_low_deg = $&window_low_deg"
echo "window_high_deg = $&window_high_deg"
echo "locked_early_deg = $&locked_early_deg"
echo "locked_late_deg = $&locked_late_deg"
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
