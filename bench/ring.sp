ring free-running range and ctl_clk
* ==============================================================================
* ring.sp -- ring range at codes 0 and 127, ctl_clk toggling
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Code 0 holds until tstep and code 127 follows. Each frequency is the mean over
* a fixed count of ring periods (2 at code 0 from tlow, 4 at code 127 from thigh),
* and ctl_clk edges are counted from tcount to the end at code 127.
.param    tstep  = 17.5n  tstop = 36n  tedge = 60p
.csparam  tstop  = {tstop}
.csparam  tlow   = 5.5n
.csparam  thigh  = 23.5n
.csparam  tcount = 18n
.csparam  vsup   = {vdd}

vdd   vdd   0  {vdd}
vss   vss   0  0

* ------------------------------------------------------------------------------
* I-DAC code, 0 then 127
* ------------------------------------------------------------------------------
vcode code  0  pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
rb0   code  b0 500
rb1   code  b1 500
rb2   code  b2 500
rb3   code  b3 500
rb4   code  b4 500
rb5   code  b5 500
rb6   code  b6 500

* ------------------------------------------------------------------------------
* Strobe into the gate, injection off
* ------------------------------------------------------------------------------
* A 600 MHz source with 60 ps edges drives a bench inverter pair in place of
* strobe_rx, and en stays low.
vstb  sraw  0  pulse(0 {vdd} 0.2n {tedge} {tedge} {0.8333n-tedge} 1.6667n)
rstb  sraw  sin 50
xsip  sn sin vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsin  sn sin vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xspp  sp sn  vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xspn  sp sn  vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_sp sp    vss 5f                         $ wire, receiver to gate and divider
cw_sn sn    vss 5f                         $ wire
ven   en    0  0
xinj  sp sn en injp injn vdd vss inj_gate
cw_ip injp  vss 4f                         $ wire, gate to ring switches
cw_in injn  vss 4f                         $ wire

* ------------------------------------------------------------------------------
* Ring and DAC, loaded as in rx_clock
* ------------------------------------------------------------------------------
xdac  b0 b1 b2 b3 b4 b5 b6 vring vdd vss idac
cw_vr vring vss 10f                        $ wire, DAC to ring rail
xring injp injn vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ilo_ring

* tap mux on tap 0
* Its outputs carry the spine wire alone. The clock buffers and dividers behind
* them in the lane do not reach the ring.
vs0   s0    0  0
vs1   s1    0  0
xtap  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 clkp clkn vdd vss tap_mux
cw_cp clkp  vss 30f                        $ wire, clock spine
cw_cn clkn  vss 30f                        $ wire

* restore legs, ph0/ph4 to ctl_clk and three dummies
xpb0  ph0 ph4 pclk  vdd vss phase_buf
xpb1  ph1 ph5 pdum1 vdd vss phase_buf
xpb2  ph2 ph6 pdum2 vdd vss phase_buf
xpb3  ph3 ph7 pdum3 vdd vss phase_buf
cw_pc pclk  vss 3f                         $ wire
cd_p1 pdum1 vss 3f                         $ wire, dummy leg
cd_p2 pdum2 vss 3f                         $ wire, dummy leg
cd_p3 pdum3 vss 3f                         $ wire, dummy leg

* ctl_clk, ring divided by 8
xc1   pclk vss c1 c1b      vdd vss div2
xc2   c1 c1b   c2 c2b      vdd vss div2
xc3   c2 c2b   ctl_clk c3b vdd vss div2
cw_cc ctl_clk vss 20f                      $ wire, estimate to the logic's clock pins

* Start the ring from a travelling wave at the code-0 rail, so that no time is
* spent growing out of the balanced point.
.ic v(vring)=0.79 v(ph0)=0.8 v(ph1)=0.7 v(ph7)=0.7 v(ph2)=0.4 v(ph6)=0.4
+   v(ph3)=0.1 v(ph5)=0.1 v(ph4)=0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* KLU runs this deck in about two thirds of the time of the default solver.
.options klu

.control
tran 20p $&tstop
let dph = v(ph0) - v(ph4)

* ring periods between rising crossings of ph0 - ph4
meas tran tl0 when dph=0 rise=1 td=$&tlow
meas tran tl1 when dph=0 rise=3 td=$&tlow
meas tran th0 when dph=0 rise=1 td=$&thigh
meas tran th1 when dph=0 rise=5 td=$&thigh
let fmin = 2 / (tl1 - tl0) / 1e6
let fmax = 4 / (th1 - th0) / 1e6

* ctl_clk edges, as its total swing over the window in units of vdd
let slew = abs(deriv(v(ctl_clk)))
meas tran swing integ slew from=$&tcount to=$&tstop
let toggles = floor(swing / vsup + 0.5)

echo "f_code_min_mhz = $&fmin"
echo "f_code_max_mhz = $&fmax"
echo "ctl_clk_toggles = $&toggles"
.endc
.end
