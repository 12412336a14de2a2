slip detector change point sweep
* ==============================================================================
* slip_change.sp -- slip detector change points, one two-period sweep
* ==============================================================================

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* The circuit is that of bench/blocks/slip.sp with clear held high. The clock's
* phase, its rising edge's delay behind the strobe's at the dividers' clock
* pins, sweeps up from first by sweep degrees at rate degrees a period, so
* the sample shows where it changes.
.param per    = 1.66667n
.param t0     = 1n                    $ first strobe source rising 50 % crossing
.param edge   = 50p
.param first  = 180                   $ degrees
.param sweep  = 720                   $ two periods, both change points
.param rate   = 4                     $ degrees a period
.csparam per_c = {per}  t0_c = {t0}  vdd_c = {vdd}  edge_c = {edge}
.csparam first_c = {first}  sweep_c = {sweep}  rate_c = {rate}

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
* Detector
* ------------------------------------------------------------------------------
xdet  shalf shalfb rhalf clear flag vdd 0 slip_det
cl_f  flag 0 5f                                $ synchroniser input and wire
vclr  clear 0 {vdd}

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
let nsweep = ceil(sweep_c / rate_c)
* sweep from six periods in, where the sample has settled
let kup = 6
let kend = kup + nsweep + 2
let sk = vector(5)
let sp = vector(5)
let sk[0] = 0
let sp[0] = first_c
let sk[1] = kup
let sp[1] = first_c
let sk[2] = kup + nsweep
let sp[2] = first_c + sweep_c
let sk[3] = kend + 2
let sp[3] = first_c + sweep_c
let sk[4] = kend + 4
let sp[4] = first_c + sweep_c

* Each edge's centre solves x = k + phase(x) / 360 in strobe periods, by three
* passes from phase(k), as the timeline moves at most 90 degrees a period.
let nper = kend + 1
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
      while j < 3 and sk[j + 1] <= x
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

let tstop = t0 + kend * per
tran 20p $&tstop

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* strobe driver delay, source to the divider's clock pin
let fr = t0 - per / 4
let tstb = -1
meas tran tstb when v(stb)=$&half rise=1 from=$&fr > /dev/null
let dstb = tstb - t0

* Change points, from the clock edges that fed the ring_half edges on either
* side of each change. The sweep moves the clock by two periods, so ring_half
* crosses one rising and one falling edge of strobe_half, whose delays differ,
* and the sample changes twice. Each ring_half edge comes from the clock edge
* less than 0.9 periods before it and moves the sample less than 1.9 periods
* before the sample crosses.
let fr = t0 + kup * per
let to = t0 + (kup + nsweep + 1) * per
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

if found_ok eq 0 or tstb lt t0
  echo "slip_change: the sample did not change once in each sweep"
  quit 1
end

echo "change1_low_deg = $&change1_low_deg"
echo "change1_high_deg = $&change1_high_deg"
echo "change2_low_deg = $&change2_low_deg"
echo "change2_high_deg = $&change2_high_deg"
.endc
.end
