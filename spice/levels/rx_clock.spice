* ==============================================================================
* rx_clock.spice -- strobe receiver, ring, taps, dividers and slip detector
* ==============================================================================

.subckt rx_clock pad vref en b0 b1 b2 b3 b4 b5 b6 s0 s1 slip_clear clkp clkn
+ clkdiv_a clkdiv_b ring_half ring_halfb strobe_half strobe_halfb slip_seen
+ vdd_srx vdd_dac vdd_tap vdd_pb vdd_div vss

* strobe receive and injection
xsrx  pad vref sp sn vdd_srx vss strobe_rx
cw_sp sp vss 5f                            $ wire, receiver to gate, divider and slip detector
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
xpb2  ph6 ph2 pslip vdd_pb vss phase_buf
xpb3  ph3 ph7 pdum3 vdd_pb vss phase_buf
cw_pc pclk vss 3f                          $ wire
cd_p1 pdum1 vss 3f                         $ wire, dummy leg
cw_ps pslip vss 3f                         $ wire
cd_p3 pdum3 vss 3f                         $ wire, dummy leg

* slip detector, the received strobe sampled by restored ph6
* Near the lock centre restored ph0 falls on the strobe's falling edge, where the
* sample would toggle, so the third leg restores ph6 instead. Over the trainable
* codes its rising edge lies 50 to 161 degrees after the strobe's at tt, 69 to
* 191 at ss and 15 to 134 at ff, inside the span where the sample holds still.
xslip sp sn pslip slip_clear slip_seen vdd_div vss slip_det

* first stages of the ctl_clk and calibration dividers; phase_buf has one
* output, so the first clkb is tied off
xc1   pclk vss ring_half ring_halfb vdd_div vss div2
xs1   sp sn strobe_half strobe_halfb vdd_div vss div2

* demux load clocks, each from the opposite sampling phase
xa1   clkn clkp a1 a1b vdd_div vss div2
xa2   a1 a1b clkdiv_a a2b vdd_div vss div2
xb1   clkp clkn u1 u1b vdd_div vss div2
xb2   u1 u1b clkdiv_b u2b vdd_div vss div2
.ends rx_clock
