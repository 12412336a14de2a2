ring and ctl_clk from a supply ramp
* ==============================================================================
* startup.sp -- ring and ctl_clk up from vdd at 0 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* vdd ramps from 0 V over tramp, and nothing starts from an initial condition.
* Edges are counted over the last 40 ns, from tcount to tstop. The I-DAC's
* regulator may still be settling then, which only makes the ring faster, and
* its own settling is held by the startup_idac deck.
.param    tramp  = 4n  tstop = 100n
.csparam  tstop  = {tstop}
.csparam  tcount = 60n
.csparam  vsup   = {vdd}

vdd   vdd   0  pwl(0 0 {tramp} {vdd})
vss   vss   0  0

* ------------------------------------------------------------------------------
* I-DAC code, 64 from the start
* ------------------------------------------------------------------------------
* b6 follows the supply through a resistor, so the code is 64 at every instant.
rb6   vdd   b6 500
rb5   b5    0  500
rb4   b4    0  500
rb3   b3    0  500
rb2   b2    0  500
rb1   b1    0  500
rb0   b0    0  500

* ------------------------------------------------------------------------------
* Strobe into the gate, injection off
* ------------------------------------------------------------------------------
* The strobe source runs as in the ring bench. Its bench inverters ramp with
* vdd, and en stays low.
vstb  sraw  0  pulse(0 {vdd} 0.2n 60p 60p {0.8333n-60p} 1.6667n)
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

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Counts are whole edges, so the looser tolerance and the 50 ps step cost them
* nothing and shorten a deck that runs the whole ring.
.options klu reltol=2e-3

.control
tran 50p $&tstop

* ring edges, rising and falling crossings of ph0 - ph4, counted sample by
* sample inside the window
let ring_high = (v(ph0) - v(ph4)) gt 0
let clk_high = v(ctl_clk) gt (vsup / 2)
let points = length(time)
let inside = time[1,points-1] ge tcount
let ring_steps = abs(ring_high[1,points-1] - ring_high[0,points-2]) * inside
let clk_steps = abs(clk_high[1,points-1] - clk_high[0,points-2]) * inside
let ring_toggles = mean(ring_steps) * (points - 1)
let ctl_toggles = mean(clk_steps) * (points - 1)

echo "startup_ring_toggles = $&ring_toggles"
echo "startup_ctl_clk_toggles = $&ctl_toggles"
.endc
.end
