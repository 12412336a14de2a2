* ==============================================================================
* ilo_ring.spice -- four-stage injection-locked ring on its own rail
* ==============================================================================

.subckt ilo_ring injp injn vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
* Each ph_k is driven from ph_(k+3), so ph_k lags ph0 by k x 45 deg, and each
* stage's keeper pair holds ph_k and ph_(k+4) complementary.

* stage 1, ph1 and ph5
xmp1   ph1 ph4 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ LVT, 1 GHz at tt from a 1.2 V rail
xmn1   ph1 ph4 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS, even rise and fall at 0.6 to 1.2 V
xmp5   ph5 ph0 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5   ph5 ph0 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp1   ph1 ph5 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the main inverter, strong enough to reject the latched mode
xkn1   ph1 ph5 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ half the main inverter
xkp5   ph5 ph1 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn5   ph5 ph1 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2, ph2 and ph6
xmp2   ph2 ph5 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2   ph2 ph5 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6   ph6 ph1 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6   ph6 ph1 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp2   ph2 ph6 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn2   ph2 ph6 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp6   ph6 ph2 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn6   ph6 ph2 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 3, ph3 and ph7
xmp3   ph3 ph6 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3   ph3 ph6 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp7   ph7 ph2 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn7   ph7 ph2 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp3   ph3 ph7 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn3   ph3 ph7 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp7   ph7 ph3 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn7   ph7 ph3 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 4, ph4 and ph0
xmp4   ph4 ph7 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4   ph4 ph7 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0   ph0 ph3 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0   ph0 ph3 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp4   ph4 ph0 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn4   ph4 ph0 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp0   ph0 ph4 vring vring     sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn0   ph0 ph4 vss vss         sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection
* The ring draws its rail from a current source, so switches that only pull its
* nodes take charge from vring whichever way the phase is wrong, and the lock
* range then lies almost wholly above the calibrated frequency. The strobe
* therefore gates rail current by phase. Current leaves vring while the strobe
* agrees with ph0 and enters it from vdd, through the mirror, while the strobe
* agrees with ph4, so the ring locks with ph0 near quadrature to the strobe.
xgs0   vring ph0 ns0 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38             $ sets the range above, standard Vt so it narrows at ff
xss0   ns0 injp vss vss        sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ small drop under the phase device
xgs4   vring ph4 ns4 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38
xss4   ns4 injn vss vss        sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xgf4   nfeed ph4 nf4 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78             $ sets the range below, which the DAC must still reach at ff
xsf4   nf4 injp vss vss        sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xgf0   nfeed ph0 nf0 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78
xsf0   nf0 injn vss vss        sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfd   nfeed nfeed vdd vdd     sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58             $ LVT, keeps the feed devices saturated at ss
xmfo   vring nfeed vdd vdd     sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58             $ as the diode, 16 um to stay saturated under the 1.31 V locked rail at ss

* replica stacks on the other phases, the injection stacks with their
* switches held off, so every phase drives the same gate, the same series
* node and the same drain rail, and no current flows
xda1   vring ph1 ns1 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38             $ as xgs0
xdsa1  ns1 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ as xss0, held off
xdb1   nfeed ph1 nf1 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78             $ as xgf0
xdsb1  nf1 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ as xsf0, held off
xda2   vring ph2 ns2 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38
xdsa2  ns2 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb2   nfeed ph2 nf2 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78
xdsb2  nf2 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xda3   vring ph3 ns3 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38
xdsa3  ns3 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb3   nfeed ph3 nf3 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78
xdsb3  nf3 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xda5   vring ph5 ns5 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38
xdsa5  ns5 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb5   nfeed ph5 nf5 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78
xdsb5  nf5 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xda6   vring ph6 ns6 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38
xdsa6  ns6 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb6   nfeed ph6 nf6 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78
xdsb6  nf6 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xda7   vring ph7 ns7 vss       sky130_fd_pr__nfet_01v8      w=1.9   l=0.15 nf=1  ad=0.551 as=0.551 pd=4.38 ps=4.38
xdsa7  ns7 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb7   nfeed ph7 nf7 vss       sky130_fd_pr__nfet_01v8      w=1.6   l=0.15 nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78
xdsb7  nf7 vss vss vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail decoupling
xcr    vring vss               sky130_fd_pr__cap_mim_m3_1 w=23 l=23                                                            $ 1 pF, injection ripple under 30 mV
.ends ilo_ring
