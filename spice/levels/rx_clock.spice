* ==============================================================================
* rx_clock.spice -- strobe receiver, ring, taps, dividers and slip detector
* ==============================================================================

.subckt rx_clock pad vref en b0 b1 b2 b3 b4 b5 b6 s0 s1 slip_clear clkp clkn
+ clkdiv_a clkdiv_b ring_half ring_halfb strobe_half strobe_halfb slip_seen
+ vdd_srx vdd_dac vdd_tap vdd_pb vdd_div vss

* strobe receive and injection
xsrx  pad vref sp sn vdd_srx vss strobe_rx
cw_sp sp vss 5f                            $ wire, receiver to gate and divider
cw_sn sn vss 5f                            $ wire
xinj  sp sn en injp injn vdd_srx vss inj_gate
cw_ip injp vss 4f                          $ wire, gate to ring switches
cw_in injn vss 4f                          $ wire

* ring and its current DAC
xdac  b0 b1 b2 b3 b4 b5 b6 vring vdd_dac vss idac
cw_vr vring vss 10f                        $ wire, DAC to ring rail
xring injp injn vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_dac vss ilo_ring

* tap mux to the nine pins
xtap  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 clkp clkn vdd_tap vss tap_mux
cw_cp clkp vss 30f                         $ wire, clock spine across nine pins
cw_cn clkn vss 30f                         $ wire

* fixed restore for ctl_clk, one leg per phase pair so every phase sees the same load
xpb0  ph0 ph4 pclk vdd_pb vss phase_buf
xpb1  ph1 ph5 pdum1 vdd_pb vss phase_buf
xpb2  ph6 ph2 pdum2 vdd_pb vss phase_buf
xpb3  ph3 ph7 pdum3 vdd_pb vss phase_buf
cw_pc pclk vss 3f                          $ wire
cd_p1 pdum1 vss 3f                         $ wire, dummy leg
cd_p2 pdum2 vss 3f                         $ wire, dummy leg
cd_p3 pdum3 vss 3f                         $ wire, dummy leg

* first stages of the ctl_clk and calibration dividers; phase_buf has one
* output, so the first clkb is tied off
xc1   pclk vss ring_half ring_halfb vdd_div vss div2
xs1   sp sn strobe_half strobe_halfb vdd_div vss div2

* slip detector, strobe/2 sampled by ring/2
* Both halves have a period of two strobe periods while locked, so the sample
* stands still. It changes only near where restored ph0 crosses the strobe's
* rising edge, at one of two points that the dividers' parity picks, because
* strobe_half rises and falls with different delays. A slipped ring cycle
* moves ring_half by half its period and always flips the sample. Restored
* ph0 travels about 105 degrees over the trainable codes and keeps about
* 78 degrees from the nearer point at ss, the least of the three corners in
* the ilo bench.
xslip strobe_half strobe_halfb ring_half slip_clear slip_seen vdd_div vss slip_det

xa1   clkn clkp a1 a1b vdd_div vss div2
xa2   a1 a1b clkdiv_a a2b vdd_div vss div2
xb1   clkp clkn u1 u1b vdd_div vss div2
xb2   u1 u1b clkdiv_b u2b vdd_div vss div2
.ends rx_clock
