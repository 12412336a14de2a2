tap mux spacing against ideal ring phases
* ==============================================================================
* tap_spacing.sp -- tap spacing, delay, skew and duty of the tap mux
* ==============================================================================

.param ui     = 833.33p
.param per    = {2*ui}
.param nwin   = 8                     $ ring periods per tap
.param nskip  = 4                     $ periods left to settle; ss needs three
.param tph0   = 200p                  $ start of the ph0 rising edge
.csparam vdd_c = {vdd}  per_c = {per}  ui_c = {ui}  nwin_c = {nwin}  nskip_c = {nskip}

vdd   vdd  0 {vdd}

* ------------------------------------------------------------------------------
* Ring phases
* ------------------------------------------------------------------------------
* Eight ideal phases 45 degrees apart at 600 MHz, with the swing and edges of
* the free-running extracted ring near 600 MHz at tt: 0 to 1.15 V, 20 to 80 %
* in 190 ps rising and 130 ps falling. Each trapezoid crosses mid-swing half a
* period after its rising crossing.
.param vr  = 1.15
.param trr = {190p/0.6}
.param trf = {130p/0.6}
.param tpw = {per/2 - trr/2 - trf/2}
.csparam t0_c = {tph0 + trr/2}

.subckt ring_phase out k=0
vph out 0 pulse(0 {vr} {tph0 + k*per/8} {trr} {trf} {tpw} {per})
.ends ring_phase

xph0 ph0 ring_phase k=0
xph1 ph1 ring_phase k=1
xph2 ph2 ring_phase k=2
xph3 ph3 ring_phase k=3
xph4 ph4 ring_phase k=4
xph5 ph5 ring_phase k=5
xph6 ph6 ring_phase k=6
xph7 ph7 ring_phase k=7

* ------------------------------------------------------------------------------
* Select and loads
* ------------------------------------------------------------------------------
* Taps 0, 1, 2 and 3 in turn, nwin periods each, from sources through 1 kohm.
* Each clock carries its 30 fF of spine wire and nine clk_buf inputs.
.param tsw = {nwin*per}
vs0   s0d 0 pwl(0 0  {tsw} 0  {tsw+100p} {vdd}  {2*tsw} {vdd}  {2*tsw+100p} 0
+                {3*tsw} 0  {3*tsw+100p} {vdd})
vs1   s1d 0 pwl(0 0  {2*tsw} 0  {2*tsw+100p} {vdd})
rs0   s0d s0 1k
rs1   s1d s1 1k

xdut  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 clkp clkn vdd 0 tap_mux
cw_cp clkp 0 30f                             $ wire, clock spine across nine pins
cw_cn clkn 0 30f                             $ wire
cb_cp clkp 0 36f                             $ nine clk_buf inputs
cb_cn clkn 0 36f                             $ nine clk_buf inputs

.tran 1p {4*tsw + per} 0 10p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* In the window of tap k, each rising mid-supply crossing of clkp is timed
* against the ideal rising mid-swing crossing of ph(k), and of clkn against
* ph(k+4), modulo one period. A tap's delay is the mean over the periods left
* after settling, less the last, whose clkn edge and clkp fall would reach into
* the next select change.
.control
run
let vh    = vdd_c / 2
let per   = per_c
let ui    = ui_c
let nmeas = nwin_c - nskip_c - 1
let dp    = vector(4)
let dn    = vector(4)
let duty  = vector(4)
let skew  = vector(4)
let k = 0
while k < 4
  let tref = t0_c + k * per / 8
  let tw   = (k * nwin_c + nskip_c) * per
  let sump = 0
  let sumn = 0
  let sumd = 0
  let sums = 0
  let n = 1
  while n <= nmeas
    let tcp  = 0
    let tcpf = 0
    let tcn  = 0
    meas tran tcp  when v(clkp)=$&vh rise=$&n td=$&tw > /dev/null
    meas tran tcpf when v(clkp)=$&vh fall=1 td=$&tcp > /dev/null
    meas tran tcn  when v(clkn)=$&vh rise=1 td=$&tcp > /dev/null
    let x = tcp - tref
    let sump = sump + x - per * floor(x / per)
    let x = tcn - tref - per / 2
    let sumn = sumn + x - per * floor(x / per)
    let sumd = sumd + 100 * (tcpf - tcp) / per
    let sums = sums + (tcn - tcp - per / 2)
    let n = n + 1
  end
  let dp[k]   = sump / nmeas
  let dn[k]   = sumn / nmeas
  let duty[k] = sumd / nmeas
  let skew[k] = sums / nmeas
  let k = k + 1
end

* spacing: each tap's delay against tap 0's, wrapped into half a period
let tap_spacing_error_clkp_ui = 0
let tap_spacing_error_clkn_ui = 0
let k = 1
while k < 4
  let x = dp[k] - dp[0] + per / 2
  let e = abs(x - per * floor(x / per) - per / 2) / ui
  if e > tap_spacing_error_clkp_ui
    let tap_spacing_error_clkp_ui = e
  end
  let x = dn[k] - dn[0] + per / 2
  let e = abs(x - per * floor(x / per) - per / 2) / ui
  if e > tap_spacing_error_clkn_ui
    let tap_spacing_error_clkn_ui = e
  end
  let k = k + 1
end
let tap_spacing_error_ui = tap_spacing_error_clkp_ui
if tap_spacing_error_clkn_ui > tap_spacing_error_ui
  let tap_spacing_error_ui = tap_spacing_error_clkn_ui
end
echo "tap_spacing_error_ui = $&tap_spacing_error_ui"
echo "tap_spacing_error_clkp_ui = $&tap_spacing_error_clkp_ui"
echo "tap_spacing_error_clkn_ui = $&tap_spacing_error_clkn_ui"

* datasheet figures: delays, worst skew and the duty furthest from 50 %
let mux_delay_ps = 1e12 * mean(dp)
echo "mux_delay_ps = $&mux_delay_ps"
let tap_delay_ps_0 = 1e12 * dp[0]
let tap_delay_ps_1 = 1e12 * dp[1]
let tap_delay_ps_2 = 1e12 * dp[2]
let tap_delay_ps_3 = 1e12 * dp[3]
echo "tap_delay_ps_0 = $&tap_delay_ps_0"
echo "tap_delay_ps_1 = $&tap_delay_ps_1"
echo "tap_delay_ps_2 = $&tap_delay_ps_2"
echo "tap_delay_ps_3 = $&tap_delay_ps_3"
let clk_skew_ps = 0
let clkp_duty_pct = duty[0]
let k = 0
while k < 4
  if 1e12 * abs(skew[k]) > clk_skew_ps
    let clk_skew_ps = 1e12 * abs(skew[k])
  end
  if abs(duty[k] - 50) > abs(clkp_duty_pct - 50)
    let clkp_duty_pct = duty[k]
  end
  let k = k + 1
end
echo "clk_skew_ps = $&clk_skew_ps"
echo "clkp_duty_pct = $&clkp_duty_pct"
.endc

.end
