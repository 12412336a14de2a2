slip detector block testbench
* ==============================================================================
* slip.sp -- slip detector change point, flag locked, slipped and cleared
* ==============================================================================

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* The detector samples strobe_half with ring_half, each from its own div2 as in
* rx_clock, so both dividers' delays are in every figure. Event times count
* strobe periods from the first strobe rising edge, and the clock's phase is
* the delay of its rising edge behind the strobe's, both at their dividers'
* clock pins, as restored ph0 and the received strobe are in rx_clock.
* While clear is still high from the start, the phase sweeps down by two
* whole periods at 3 degrees a period, so the sample shows both points where
* it changes. The clock then sits at the early phase, moves to the late one
* as detune moves a locked ring, gains one period, is cleared, and then loses
* one.
.param per    = 1.66667n
.param t0     = 1n                    $ first strobe source rising 50 % crossing
.param edge   = 50p
.param start  = 180                   $ sweep start and end, away from both changes
.param rate   = 3                     $ sweep, degrees a period
.param early  = 100                   $ locked clock phases, degrees
.param late   = 290
.param kup    = 6                     $ sweep down from start + 720, the sample settled
.param nsweep = 240                   $ periods of the sweep
.param kbase  = 248                   $ back at start
.param kearly = 250                   $ at early from here
.param kclr   = 252                   $ clear falls
.param kmove  = 262                   $ from early to late
.param kstay  = 274
.param kgain  = 284                   $ the clock gains one period over nslip periods
.param nslip  = 4
.param kclr2  = 298                   $ second clear, 8 periods as one ctl_clk cycle
.param nclr2  = 8
.param kloss  = 316                   $ the clock loses one period over nslip periods
.param kend   = 332
.csparam per_c = {per}  t0_c = {t0}  vdd_c = {vdd}  edge_c = {edge}  start_c = {start}  rate_c = {rate}
.csparam early_c = {early}  late_c = {late}  kup_c = {kup}  nsweep_c = {nsweep}
.csparam kbase_c = {kbase}  kearly_c = {kearly}  kclr_c = {kclr}  kmove_c = {kmove}  kstay_c = {kstay}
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
cw_st stb  0 5f                                $ wire, receiver to gate and divider
cw_sb stbb 0 5f                                $ wire

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* The phase comes from a delay stepped every period. The control section below
* writes this source as one 50 ps rising and one falling edge a period, each at
* the phase that the timeline gives at its own time, which is what a pulse
* source gives with its delay stepped through the sweep period by period. A
* bench inverter pair as in the ring bench, weaker than phase_buf's output
* stage, then gives the divider a gate's edges and drive.
vck   ckraw 0 pwl(0 0 1n 0)
rck   ckraw cin 50
xcip  c1  cin  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcin  c1  cin  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpp  ck  c1   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcpn  ck  c1   0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ck ck   0 3f                                $ wire, phase_buf leg to divider

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* As xs1 and xc1 in rx_clock, with the logic's divider stages as their pins.
xdivs stb stbb shalf shalfb vdd 0 div2
xdivc ck  0    rhalf rhalfb vdd 0 div2
cl_sh  shalf  0 4f                             $ next div2 clock pin and wire
cl_shb shalfb 0 4f                             $ its clkb pin and wire
cl_rh  rhalf  0 4f                             $ next div2 clock pin and wire
cl_rhb rhalfb 0 4f                             $ its clkb pin and wire

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
vclr  clr  0 pwl(0 {vdd}
+ {t0+kclr*per-edge/2}           {vdd} {t0+kclr*per+edge/2}           0
+ {t0+kclr2*per-edge/2}          0     {t0+kclr2*per+edge/2}          {vdd}
+ {t0+(kclr2+nclr2)*per-edge/2}  {vdd} {t0+(kclr2+nclr2)*per+edge/2}  0)

* sense sources for the input charge, between each driver's wire and its pin
vmst  shalf  strobe  0
vmsb  shalfb strobeb 0
vmck  rhalf  clk     0
vmcl  clr    clear   0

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
let sp[0]  = start_c + nsweep_c * rate_c
let sk[1]  = kup_c
let sp[1]  = start_c + nsweep_c * rate_c
let sk[2]  = kup_c + nsweep_c
let sp[2]  = start_c
let sk[3]  = kbase_c
let sp[3]  = start_c
let sk[4]  = kearly_c
let sp[4]  = early_c
let sk[5]  = kmove_c
let sp[5]  = early_c
let sk[6]  = kstay_c
let sp[6]  = late_c
let sk[7]  = kgain_c
let sp[7]  = late_c
let sk[8]  = kgain_c + nslip_c
let sp[8]  = late_c + 360
let sk[9]  = kloss_c
let sp[9]  = late_c + 360
let sk[10] = kloss_c + nslip_c
let sp[10] = late_c
let sk[11] = kend_c + 2
let sp[11] = late_c
let sk[12] = kend_c + 4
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
tran 20p $&tstop

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* strobe driver delay, source to the divider's clock pin
let fr = t0 - per / 4
let tstb = -1
meas tran tstb when v(stb)=$&half rise=1 from=$&fr > /dev/null
let dstb = tstb - t0

* divider delays, clock pin to output, at the first locked period
let fr = t0 + (kclr_c + 1 - 0.25) * per
let tsh = -1
meas tran tsh when v(shalf)=$&half rise=1 from=$&fr > /dev/null
let tpin = -1
let fr = tsh - 0.9 * per
meas tran tpin when v(stb)=$&half rise=1 from=$&fr > /dev/null
let strobe_div_ps = (tsh - tpin) * 1e12
let fr = t0 + (kclr_c + 1 - 0.25) * per
let trh = -1
meas tran trh when v(rhalf)=$&half rise=1 from=$&fr > /dev/null
let tpin = -1
let fr = trh - 0.9 * per
meas tran tpin when v(ck)=$&half rise=1 from=$&fr > /dev/null
let ring_div_ps = (trh - tpin) * 1e12

* Change points, from the clock edges that fed the ring_half edges on either
* side of each change. The sweep moves the clock by two periods, so ring_half
* crosses one rising and one falling edge of strobe_half, whose delays differ,
* and the sample changes twice. Each ring_half edge comes from the clock edge
* less than 0.9 periods before it and moves the sample less than 1.9 periods
* before the sample crosses.
let fr = t0 + kup_c * per
let to = t0 + (kup_c + nsweep_c + 1) * per
let tc1 = -1
let tc2 = -1
let tclast = -1
meas tran tc1 when v(xdet.q1)=$&half cross=1 from=$&fr to=$&to > /dev/null
meas tran tc2 when v(xdet.q1)=$&half cross=2 from=$&fr to=$&to > /dev/null
meas tran tclast when v(xdet.q1)=$&half cross=last from=$&fr to=$&to > /dev/null
let found_ok = 1
if tc1 lt fr or tc2 lt tc1 + 30 * per or tclast gt tc2 + 1e-12
  let found_ok = 0
end
let changes = vector(4)
let j = 0
while j < 2
  let tc = tc1
  if j eq 1
    let tc = tc2
  end
  let fr = tc - 1.9 * per
  let trfire = -1
  meas tran trfire when v(rhalf)=$&half rise=1 from=$&fr > /dev/null
  let fr = trfire - 0.9 * per
  let tfire = -1
  meas tran tfire when v(ck)=$&half rise=1 from=$&fr > /dev/null
  let fr = trfire - 2.9 * per
  let trinside = -1
  meas tran trinside when v(rhalf)=$&half rise=1 from=$&fr > /dev/null
  let fr = trinside - 0.9 * per
  let tinside = -1
  meas tran tinside when v(ck)=$&half rise=1 from=$&fr > /dev/null
  if trinside lt trfire - 2.5 * per or trinside gt trfire - 1.5 * per or tinside gt trinside or tfire gt trfire
    let found_ok = 0
  end
  let x = (tinside - t0 - dstb) / per
  let pinside = (x - floor(x)) * 360
  let x = (tfire - t0 - dstb) / per
  let pfire = (x - floor(x)) * 360
  let pfire = pfire - 360 * floor((pfire - pinside) / 360 + 0.5)
  let low = pinside
  let high = pfire
  if pfire lt pinside
    let low = pfire
    let high = pinside
  end
  let shift = 360 * floor(low / 360)
  let i = 2 * j
  let changes[$&i] = low - shift
  let i = i + 1
  let changes[$&i] = high - shift
  let j = j + 1
end
let change1_low_deg = changes[0]
let change1_high_deg = changes[1]
let change2_low_deg = changes[2]
let change2_high_deg = changes[3]
if change1_high_deg gt change1_low_deg + 30 or change2_high_deg gt change2_low_deg + 30
  let found_ok = 0
end

* locked phases between the pins, five periods into each stay
let k = kclr_c + 5
let fr = t0 + (k + early_c / 360 - 0.25) * per
let tearly = -1
meas tran tearly when v(ck)=$&half rise=1 from=$&fr > /dev/null
let locked_early_deg = ((tearly - t0 - dstb) / per - k) * 360
let k = kstay_c + 5
let fr = t0 + (k + late_c / 360 - 0.25) * per
let tlate = -1
meas tran tlate when v(ck)=$&half rise=1 from=$&fr > /dev/null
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

* Input charge over each rising edge, as a capacitance: 16 rising edges of
* each divided input while the clock sits at its late phase, and the rising
* edge of the second clear.
let q_stb  = 0
let q_stbb = 0
let q_ck   = 0
let fr = t0 + (kstay_c + 1) * per
let count = 0
while count < 16
  let tedge = -1
  meas tran tedge when v(strobe)=$&half rise=1 from=$&fr > /dev/null
  let fr2 = tedge - 0.25 * per
  let to2 = tedge + 0.25 * per
  meas tran qe integ i(vmst) from=$&fr2 to=$&to2 > /dev/null
  let q_stb = q_stb + qe
  let tedgeb = -1
  meas tran tedgeb when v(strobeb)=$&half rise=1 from=$&fr > /dev/null
  let fr2 = tedgeb - 0.25 * per
  let to2 = tedgeb + 0.25 * per
  meas tran qe integ i(vmsb) from=$&fr2 to=$&to2 > /dev/null
  let q_stbb = q_stbb + qe
  let tedgec = -1
  meas tran tedgec when v(clk)=$&half rise=1 from=$&fr > /dev/null
  let fr2 = tedgec - 0.25 * per
  let to2 = tedgec + 0.25 * per
  meas tran qe integ i(vmck) from=$&fr2 to=$&to2 > /dev/null
  let q_ck = q_ck + qe
  if tedge lt fr or tedgeb lt fr or tedgec lt fr
    let found_ok = 0
  end
  let fr = tedge + 0.5 * per
  let count = count + 1
end
let fr = tclr - 0.25 * per
let to = tclr + 0.25 * per
meas tran q_clr integ i(vmcl) from=$&fr to=$&to > /dev/null
let cin_strobe_ff  = q_stb / vd / 16 * 1e15
let cin_strobeb_ff = q_stbb / vd / 16 * 1e15
let cin_clk_ff     = q_ck / vd / 16 * 1e15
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
if found_ok eq 0
  echo "slip: the sample did not change once in each sweep"
  quit 1
end
if tstb lt t0 or tearly lt t0 or tlate lt t0 or tsh lt t0 or trh lt t0
  echo "slip: the clock edges were not found"
  quit 1
end

echo "change1_low_deg = $&change1_low_deg"
echo "change1_high_deg = $&change1_high_deg"
echo "change2_low_deg = $&change2_low_deg"
echo "change2_high_deg = $&change2_high_deg"
echo "locked_early_deg = $&locked_early_deg"
echo "locked_late_deg = $&locked_late_deg"
echo "strobe_div_ps = $&strobe_div_ps"
echo "ring_div_ps = $&ring_div_ps"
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
