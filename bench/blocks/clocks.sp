clocks block testbench
* ==============================================================================
* clocks.sp -- strobe receiver, tap mux, clock buffer and divider bench
* ==============================================================================

.include channel/interposer.spice

.param ui     = 833.33p
.param per    = {2*ui}
.param ncycle = 8                     $ ring periods at each rail level, two per tap
.param tgroup = {ncycle*per}
.param trph   = 80p                   $ ring phase edge
.param rph    = 500                   $ ring phase source impedance
.param vr0    = 0.6
.param vr1    = 0.9
.param vr2    = 1.3
.csparam vdd_c = {vdd}  per_c = {per}  ui_c = {ui}
.csparam vr0_c = {vr0}  vr1_c = {vr1}  vr2_c = {vr2}

vdd   vdd  0 {vdd}
vvref vref 0 0.9

* ------------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------------
* A 460 ohm source into the strobe line gives a 400 ps RC edge, so the far pad
* settles to about 0.2 to 1.6 V at 600 MHz.
vstb  stb  0 pulse(0 {vdd} 0 60p 60p {ui-60p} {per})
rstb  stb  near 460
xline near pad vdd interposer1
xsrx  pad vref sp sn vdd 0 strobe_rx
cw_sp sp 0 5f                                $ wire, receiver to gate and divider
cw_sn sn 0 5f                                $ wire
ven   en 0 {vdd}
xinj  sp sn en injp injn vdd 0 inj_gate
cw_ip injp 0 4f                              $ wire, gate to ring switches
cw_in injn 0 4f                              $ wire
csw_p injp 0 8f                              $ two W=2 ring switch gates, estimate
csw_n injn 0 8f                              $ two W=2 ring switch gates, estimate
xs1   sp sn t1 t1b vdd 0 div2
xs2   t1 t1b t2 t2b vdd 0 div2
xs3   t2 t2b t3 t3b vdd 0 div2
xs4   t3 t3b t4 t4b vdd 0 div2
xs5   t4 t4b strobe_div t5b vdd 0 div2

* ------------------------------------------------------------------------------
* Ring phases
* ------------------------------------------------------------------------------
* Bench phases in place of ilo_ring isolate the spacing error of the mux itself.
* Three stacked pulse trains step the ring rail from vr0 to vr1 to vr2, one
* group of ncycle periods each.
.subckt ring_phase out k=0
vg0 n0   0  pulse(0 {vr0} {k*per/8}          {trph} {trph} {ui-trph} {per} {ncycle})
vg1 n1   n0 pulse(0 {vr1} {tgroup+k*per/8}   {trph} {trph} {ui-trph} {per} {ncycle})
vg2 n2   n1 pulse(0 {vr2} {2*tgroup+k*per/8} {trph} {trph} {ui-trph} {per} {ncycle})
rs  n2   out {rph}
.ends ring_phase

xph0 ph0 ring_phase k=0
xph1 ph1 ring_phase k=1
xph2 ph2 ring_phase k=2
xph3 ph3 ring_phase k=3
xph4 ph4 ring_phase k=4
xph5 ph5 ring_phase k=5
xph6 ph6 ring_phase k=6
xph7 ph7 ring_phase k=7
cw_p0 ph0 0 3f                               $ wire, equal on every phase
cw_p1 ph1 0 3f                               $ wire
cw_p2 ph2 0 3f                               $ wire
cw_p3 ph3 0 3f                               $ wire
cw_p4 ph4 0 3f                               $ wire
cw_p5 ph5 0 3f                               $ wire
cw_p6 ph6 0 3f                               $ wire
cw_p7 ph7 0 3f                               $ wire

* tap select, stepping 0, 1, 2, 3 every two periods
vs0   s0d 0 pulse(0 {vdd} {2.25*per} 100p 100p {2*per-100p} {4*per})
vs1   s1d 0 pulse(0 {vdd} {4.25*per} 100p 100p {4*per-100p} {8*per})
rs0   s0d s0 1k
rs1   s1d s1 1k

* ------------------------------------------------------------------------------
* Tap mux and its loads
* ------------------------------------------------------------------------------
xtap  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 clkp clkn vdd 0 tap_mux
cw_cp clkp 0 30f                             $ wire, clock spine across nine pins
cw_cn clkn 0 30f                             $ wire

.subckt pin_clock clkp clkn ckp ckn vdd
xcb   clkp clkn ckp ckn vdd 0 clk_buf
cw_cp ckp 0 6f                               $ wire, buffer to sampler A and demux A
cw_cn ckn 0 6f                               $ wire
csa   ckp 0 6.8f                             $ sampler clock pin, measured at tt
csb   ckn 0 6.8f                             $ sampler clock pin, measured at tt
cda   ckp 0 20.6f                            $ demux4 clock pin, measured at tt
cdb   ckn 0 20.6f                            $ demux4 clock pin, measured at tt
.ends pin_clock

* Pin 0 carries its real samplers and demux4. The other eight carry the clock pin
* capacitance of those cells, measured by charge at tt, to keep the run short.
vdin  din 0 0.95
xcb0  clkp clkn ckp0 ckn0 vdd 0 clk_buf
cw_kp ckp0 0 6f                              $ wire, buffer to sampler A and demux A
cw_kn ckn0 0 6f                              $ wire
xsa0  din vref ckp0 da0 dab0 vdd 0 sampler
xsb0  din vref ckn0 db0 dbb0 vdd 0 sampler
cw_qa da0 0 2f                               $ wire
cw_qb db0 0 2f                               $ wire
xda0  da0 ckp0 clkdiv_a qa0 qa1 qa2 qa3 vdd 0 demux4
xdb0  db0 ckn0 clkdiv_b qb0 qb1 qb2 qb3 vdd 0 demux4

xpin1 clkp clkn ckp1 ckn1 vdd pin_clock
xpin2 clkp clkn ckp2 ckn2 vdd pin_clock
xpin3 clkp clkn ckp3 ckn3 vdd pin_clock
xpin4 clkp clkn ckp4 ckn4 vdd pin_clock
xpin5 clkp clkn ckp5 ckn5 vdd pin_clock
xpin6 clkp clkn ckp6 ckn6 vdd pin_clock
xpin7 clkp clkn ckp7 ckn7 vdd pin_clock
xpin8 clkp clkn ckp8 ckn8 vdd pin_clock

* demux load clocks and word clock
xa1   clkn clkp a1 a1b vdd 0 div2
xa2   a1 a1b clkdiv_a a2b vdd 0 div2
xb1   clkp clkn u1 u1b vdd 0 div2
xb2   u1 u1b clkdiv_b u2b vdd 0 div2
xw1   clkdiv_b u2b word_clk w1b vdd 0 div2
cw_da clkdiv_a 0 30f                         $ wire, clkdiv spine across nine pins
cw_db clkdiv_b 0 30f                         $ wire
cdiva clkdiv_a 0 {8*20.8f}                   $ clkdiv pins of the other eight demux4
cdivb clkdiv_b 0 {8*20.8f}                   $ clkdiv pins of the other eight demux4
clog  word_clk 0 20f                         $ logic clock tree input, estimate

* ------------------------------------------------------------------------------
* Phase buffers, ctl_clk and dummies
* ------------------------------------------------------------------------------
xpb0  ph0 ph4 pclk  vdd 0 phase_buf
xpb1  ph1 ph5 pdum1 vdd 0 phase_buf
xpb2  ph2 ph6 pdum2 vdd 0 phase_buf
xpb3  ph3 ph7 pdum3 vdd 0 phase_buf
cw_pc pclk  0 3f                             $ wire
cd_p1 pdum1 0 3f                             $ wire, dummy leg
cd_p2 pdum2 0 3f                             $ wire, dummy leg
cd_p3 pdum3 0 3f                             $ wire, dummy leg

* phase_buf has no complement and div2 clocks on clk alone, so clkb is grounded
xc1   pclk 0 c1 c1b vdd 0 div2
xc2   c1 c1b c2 c2b vdd 0 div2
xc3   c2 c2b ctl_clk c3b vdd 0 div2

* ------------------------------------------------------------------------------
* Divider toggle check
* ------------------------------------------------------------------------------
* Seven stacked pulse trains give one clock that steps through seven frequencies,
* eight cycles each, with 50 ps edges (a sixth of the period at the top steps).
* The divider under test is loaded by a second divider, and its clkb is grounded.
* A step that fails leaves its measures out of range, which ends the search.
.param nstep = 8
.param f0 = 1.0g  f1 = 1.4g  f2 = 2.0g  f3 = 2.8g  f4 = 4.0g  f5 = 5.6g  f6 = 8.0g
.param tw0 = 0.2n
.param tw1 = {tw0 + nstep/f0}
.param tw2 = {tw1 + nstep/f1}
.param tw3 = {tw2 + nstep/f2}
.param tw4 = {tw3 + nstep/f3}
.param tw5 = {tw4 + nstep/f4}
.param tw6 = {tw5 + nstep/f5}
.csparam tw0_c = {tw0}  tw1_c = {tw1}  tw2_c = {tw2}  tw3_c = {tw3}
.csparam tw4_c = {tw4}  tw5_c = {tw5}  tw6_c = {tw6}

.subckt step_train out in f=1g tw=0
.param te = {min(50p, 1/(6*f))}
vk out in pulse(0 {vdd} {tw} {te} {te} {1/(2*f)-te} {1/f} {nstep})
.ends step_train

xk0 k0 0  step_train f={f0} tw={tw0}
xk1 k1 k0 step_train f={f1} tw={tw1}
xk2 k2 k1 step_train f={f2} tw={tw2}
xk3 k3 k2 step_train f={f3} tw={tw3}
xk4 k4 k3 step_train f={f4} tw={tw4}
xk5 k5 k4 step_train f={f5} tw={tw5}
xk6 k6 k5 step_train f={f6} tw={tw6}
rk    k6 kclk 100
xdut  kclk 0 kq kqb vdd 0 div2
xdld  kq kqb kr krb vdd 0 div2

* KLU takes about a third off the run time of this deck.
.options klu
.tran 20p 57n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
run
let vh   = vdd_c / 2
let per  = per_c
let ui   = ui_c

* ------------------------------------------------------------------------------
* Strobe receiver, both edges of the 20th period
* ------------------------------------------------------------------------------
meas tran pad_r when v(pad)=0.9 rise=20 > /dev/null
meas tran sp_r  when v(sp)=$&vh rise=1 td=$&pad_r > /dev/null
meas tran pad_f when v(pad)=0.9 fall=20 > /dev/null
meas tran sp_f  when v(sp)=$&vh fall=1 td=$&pad_f > /dev/null
let strobe_rx_delay_ps = 1e12 * (sp_r - pad_r)
if sp_f - pad_f > sp_r - pad_r
  let strobe_rx_delay_ps = 1e12 * (sp_f - pad_f)
end
echo "strobe_rx_delay_ps = $&strobe_rx_delay_ps"
meas tran sd1 when v(strobe_div)=$&vh cross=1 > /dev/null
meas tran sd2 when v(strobe_div)=$&vh cross=2 > /dev/null
let strobe_div_period_ns = 2e9 * (sd2 - sd1)
echo "strobe_div_period_ns = $&strobe_div_period_ns"

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* Window w holds ring rail group g and tap t and is measured in its second period.
let vring   = vector(3)
let vring[0] = vr0_c
let vring[1] = vr1_c
let vring[2] = vr2_c
let phase   = vector(12)
let nphase  = vector(12)
let duty    = vector(12)
let skew    = vector(12)
let w = 0
while w < 12
  let g = floor(w / 4)
  let vth = vring[g] / 2
  let t0 = (2 * w + 1) * per
  let tph = 0
  let tcp = 0
  let tcpf = 0
  let tcn = 0
  let tbp = 0
  let tbpf = 0
  let tbn = 0
  let tbnf = 0
  meas tran tph  when v(ph0)=$&vth rise=1 td=$&t0 > /dev/null
  meas tran tcp  when v(clkp)=$&vh rise=1 td=$&tph > /dev/null
  meas tran tcpf when v(clkp)=$&vh fall=1 td=$&tcp > /dev/null
  meas tran tcn  when v(clkn)=$&vh rise=1 td=$&tcp > /dev/null
  meas tran tbp  when v(ckp0)=$&vh rise=1 td=$&tph > /dev/null
  meas tran tbnf when v(ckn0)=$&vh fall=1 td=$&tph > /dev/null
  meas tran tbpf when v(ckp0)=$&vh fall=1 td=$&tbp > /dev/null
  meas tran tbn  when v(ckn0)=$&vh rise=1 td=$&tbp > /dev/null
  let phase[w]  = (tcp - tph) / ui
  let nphase[w] = (tcn - tph) / ui
  let duty[w]   = 100 * (tcpf - tcp) / per
  let skew[w]   = 1e12 * abs(tbp - tbnf)
  if abs(tbpf - tbn) > abs(tbp - tbnf)
    let skew[w] = 1e12 * abs(tbpf - tbn)
  end
  let w = w + 1
end

let tap_step_ui_0 = phase[4]
let tap_step_ui_1 = phase[5]
let tap_step_ui_2 = phase[6]
let tap_step_ui_3 = phase[7]
echo "tap_step_ui_0 = $&tap_step_ui_0"
echo "tap_step_ui_1 = $&tap_step_ui_1"
echo "tap_step_ui_2 = $&tap_step_ui_2"
echo "tap_step_ui_3 = $&tap_step_ui_3"
let mux_phase_ui_vring06 = phase[0]
let mux_phase_ui_vring13 = phase[8]
echo "mux_phase_ui_vring06 = $&mux_phase_ui_vring06"
echo "mux_phase_ui_vring13 = $&mux_phase_ui_vring13"

* spacing over taps 0 to 3 and on to clkn of tap 0, at every rail level
let tap_spacing_error_ui = 0
let clkn_offset_ui = 0
let g = 0
while g < 3
  let b = 4 * g
  let k = 0
  while k < 4
    if k < 3
      let e = abs(phase[b+k+1] - phase[b+k] - 0.25)
    else
      let e = abs(nphase[b] - phase[b+3] - 0.25)
    end
    if e > tap_spacing_error_ui
      let tap_spacing_error_ui = e
    end
    let e = abs(nphase[b+k] - phase[b+k] - 1)
    if e > clkn_offset_ui
      let clkn_offset_ui = e
    end
    let k = k + 1
  end
  let g = g + 1
end
echo "tap_spacing_error_ui = $&tap_spacing_error_ui"
echo "clkn_offset_ui = $&clkn_offset_ui"

* duty cycle furthest from 50 %, and worst buffer skew
let clkp_duty_pct = duty[0]
let clk_buf_skew_ps = 0
let w = 0
while w < 12
  if abs(duty[w] - 50) > abs(clkp_duty_pct - 50)
    let clkp_duty_pct = duty[w]
  end
  if skew[w] > clk_buf_skew_ps
    let clk_buf_skew_ps = skew[w]
  end
  let w = w + 1
end
echo "clkp_duty_pct = $&clkp_duty_pct"
echo "clk_buf_skew_ps = $&clk_buf_skew_ps"

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
meas tran cc1 when v(ctl_clk)=$&vh cross=2 > /dev/null
meas tran cc2 when v(ctl_clk)=$&vh cross=4 > /dev/null
let ctl_clk_period_ns = 1e9 * (cc2 - cc1)
echo "ctl_clk_period_ns = $&ctl_clk_period_ns"

* The toggle limit is the highest step whose output period is twice its input
* period, with every lower step passing too, measured after two cycles of each step.
let fstep = vector(7)
let fstep[0] = 1.0e9
let fstep[1] = 1.4e9
let fstep[2] = 2.0e9
let fstep[3] = 2.8e9
let fstep[4] = 4.0e9
let fstep[5] = 5.6e9
let fstep[6] = 8.0e9
let tw = vector(7)
let tw[0] = tw0_c
let tw[1] = tw1_c
let tw[2] = tw2_c
let tw[3] = tw3_c
let tw[4] = tw4_c
let tw[5] = tw5_c
let tw[6] = tw6_c
let div2_fmax_ghz = 0
let ok = 1
let i = 0
while i < 7
  let ts = tw[i] + 2 / fstep[i]
  let qa = 0
  let qb = 0
  meas tran qa when v(kq)=$&vh rise=1 td=$&ts > /dev/null
  meas tran qb when v(kq)=$&vh rise=2 td=$&ts > /dev/null
  let ratio = (qb - qa) * fstep[i]
  if abs(ratio - 2) > 0.02
    let ok = 0
  end
  if ok > 0
    let div2_fmax_ghz = fstep[i] / 1e9
  end
  let i = i + 1
end
echo "div2_fmax_ghz = $&div2_fmax_ghz"

* clkdiv edge into the nine demux4
let v20 = 0.2 * vdd_c
let v80 = 0.8 * vdd_c
meas tran clkdiv_edge trig v(clkdiv_a) val=$&v20 rise=2 targ v(clkdiv_a) val=$&v80 rise=2 > /dev/null
let clkdiv_edge_ps = 1e12 * clkdiv_edge
echo "clkdiv_edge_ps = $&clkdiv_edge_ps"

.endc
.end
