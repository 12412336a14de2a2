* ==============================================================================
* idac.spice -- 7-bit segmented current DAC into the ring rail
* ==============================================================================

.subckt idac b0 b1 b2 b3 b4 b5 b6 vring vdd vss

* ------------------------------------------------------------------------------
* Regulated reference
* ------------------------------------------------------------------------------
* A bandgap loop holds vreg near 1.36 V at tt, and the reference branch on vreg
* carries (vreg - Vsg)/R. Its falling Vsg raises the current by about 9 % from
* 27 to 105 C, which cancels the ring's own slowing at a fixed current. vreg
* falls about 80 mV over that range by design, because a flat vreg this far
* below vdd would make the rise too steep. The small PTAT share of vbg sets
* that fall, and xra lifts vreg by the same ratio, so Vsg takes a smaller share
* of it at ss, where the rise was steepest. The branch current is copied into
* xmref through a long NMOS mirror, so the cells still mirror a diode on vdd.

* bandgap core
xq1    vss vss qe1             sky130_fd_pr__pnp_05v5_W3p40L3p40  m=1  mult=1                      $ unit emitter
xq2    vss vss qe2             sky130_fd_pr__pnp_05v5_W3p40L3p40  m=8  mult=8                      $ eight units, 54 mV of dVbe at 27 C
xr3    yb qe2 vss              sky130_fd_pr__res_high_po    w=0.35 l=27                             $ dVbe across it sets the core current
xr2a   vbg xa vss              sky130_fd_pr__res_high_po    w=0.35 l=66                             $ PTAT share of vbg, with xr3, kept small so vreg falls faster
xr2b   xa qe1 vss              sky130_fd_pr__res_high_po    w=0.35 l=15                             $ input tap, see below
xr2c   vbg ya vss              sky130_fd_pr__res_high_po    w=0.35 l=66                             $ matched to xr2a
xr2d   ya yb vss               sky130_fd_pr__res_high_po    w=0.35 l=15                             $ matched to xr2b
xra    vreg vbg vss            sky130_fd_pr__res_high_po    w=0.35 l=48                             $ lifts vreg above vbg and sets its slope
xrb    vbg vss vss             sky130_fd_pr__res_high_po    w=0.35 l=216                            $ divider current near 5 uA

* error amplifier
* The inputs are tapped 15 um above the emitters. Tapped higher, the input pair
* left saturation when vreg overshot at start-up, and the loop held vreg at vdd.
xai1   ad ya at vss            sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58      $ weak inversion, LVT for headroom at 105 C
xai2   vp xa at vss            sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xal1   ad ad vdd vdd           sky130_fd_pr__pfet_01v8      w=2    l=2    nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror load
xal2   vp ad vdd vdd           sky130_fd_pr__pfet_01v8      w=2    l=2    nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xat    at tb vss vss           sky130_fd_pr__nfet_01v8      w=4    l=4    nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58      $ tail, twice the bias branch
xatd   tb tb vss vss           sky130_fd_pr__nfet_01v8      w=2    l=4    nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt    vreg tb vss             sky130_fd_pr__res_high_po    w=0.35 l=200                            $ biased from vreg, so the amplifier waits for start-up

* pass device and compensation
* The gate of the pass device follows vdd through xcg, so its current and vreg
* hold still under supply ripple well above the loop's bandwidth.
xpass  vreg vp vdd vdd         sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  nf=1  m=4  mult=4  ad=2.32 as=2.32 pd=16.58 ps=16.58    $ moderate inversion, 0.39 V of headroom at 1.71 V
xcg    vp vdd                  sky130_fd_pr__cap_mim_m3_1   w=14   l=14                             $ 0.4 pF, dominant pole, 51 to 64 degrees of phase margin
xcl    vreg vss                sky130_fd_pr__cap_mim_m3_1   w=32   l=32                             $ 2 pF against the pass device's own ripple

* start-up
* With no current anywhere the amplifier is off and vp floats high. xsuk pulls
* vp down until vreg passes about 0.8 V, so the zero state is no DC solution.
xsup   su vss vdd vdd          sky130_fd_pr__pfet_01v8      w=0.42 l=5    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 2 uA
xsun   su vreg vss vss         sky130_fd_pr__nfet_01v8      w=0.42 l=4    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ takes su low once vreg passes about 0.8 V
xsuk   vp su vss vss           sky130_fd_pr__nfet_01v8      w=0.42 l=2    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ vreg up within about 50 ns of a 4 ns ramp at ss

* reference branch
* R and xrc are generic poly of one width. Generic poly's temperature coefficient,
* larger than high-resistance poly's, trims the current's rise by about 2 % at
* 105 C at every corner, and the two track, so the supply cancellation holds.
* A res_xhigh_po segment would drift apart in simulation and silicon, since
* ngspice applies no coefficient to its body, and inside this loop the operating
* point settled with hundreds of volts across it.
xmreg  pref pref vreg vreg     sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=0.7  nf=1  m=8  mult=8  ad=1.624 as=1.624 pd=11.78 ps=11.78  $ 8 units at the cells' density, about 21 uA at tt
xrh    pref vss                sky130_fd_pr__res_generic_po w=0.5  l=264.7                          $ 28.7 kOhm at tt, puts code 64 near 775 MHz at tt
xmcp   nd pref vreg vreg       sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=0.7  nf=1  m=8  mult=8  ad=1.624 as=1.624 pd=11.78 ps=11.78  $ copy of xmreg into the NMOS mirror
xnd    nd nd vss vss           sky130_fd_pr__nfet_01v8      w=5    l=2    nf=1  m=2  mult=2  ad=1.45 as=1.45 pd=10.58 ps=10.58    $ long, so pbias following vdd barely moves the copy
xnm    pbias nd vss vss        sky130_fd_pr__nfet_01v8      w=5    l=2    nf=1  m=9  mult=9  ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 4.5 times xnd, about 96 uA into xmref, sets the full scale
xmref  pbias pbias vdd vdd     sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=0.7  nf=1  m=32 mult=32 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ 32 units on vdd, mirrored by every cell

* supply feed-forward
* The cells' own output conductance raises their current as vdd rises. xrc
* takes current from the reference diode in proportion to vdd to cancel that,
* and xcc leads the path to keep the cancellation in phase at 37.5 MHz.
xrc    vdd pref                sky130_fd_pr__res_generic_po w=0.5  l=971.2                          $ 105 kOhm, flat ring frequency from 1.71 to 1.89 V
xcc    vdd pref                sky130_fd_pr__cap_mim_m3_1   w=7.8  l=7.8                            $ 0.12 pF, least ring frequency ripple at 37.5 MHz

* ------------------------------------------------------------------------------
* Current cells
* ------------------------------------------------------------------------------
* offset cell, code 0 near 285 MHz at tt
xmoff  vring pbias vdd vdd     sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78     $ 32 units, about 106 uA at tt

* binary cells, weights 1 to 8
* An LSB is two units. The drawn ring carries about 16 fF of wire on each phase,
* which slowed it by a quarter at code 127, so every cell was doubled to bring
* the top of the range back above 720 MHz at ss. The shields between its phase
* tracks and the drawn tap mux slowed it by about a tenth more, which xnm's
* ratio of 4.5 to xnd, up from 4, gives back in every cell at once.
* Each switch is sized with its weight, so every cell sees the same drop.
xmb0   db0 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=2   mult=2   ad=1.624 as=1.624 pd=11.78 ps=11.78           $ unit of 3.3 uA at tt, W/L of 8 for a steep Vsg slope
xsb0   vring sb0 db0 vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.68  l=0.35 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ LVT, on with its gate at 0 V and vring as low as 0.6 V
xmb1   db1 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=4   mult=4   ad=1.624 as=1.624 pd=11.78 ps=11.78
xsb1   vring sb1 db1 vdd       sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2   db2 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=8   mult=8   ad=1.624 as=1.624 pd=11.78 ps=11.78
xsb2   vring sb2 db2 vdd       sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3   db3 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=16  mult=16  ad=1.624 as=1.624 pd=11.78 ps=11.78
xsb3   vring sb3 db3 vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
xib0p  sb0 b0 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ static code, minimum inverter
xib0n  sb0 b0 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p  sb1 b1 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib1n  sb1 b1 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p  sb2 b2 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib2n  sb2 b2 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3p  sb3 b3 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib3n  sb3 b3 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thermometer cells, 32 units each
xmt1   dt1 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78
xst1   vring st1 dt1 vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 nf=1  ad=4.64 as=4.64 pd=33.16 ps=33.16               $ weight 16, 0.5 um of switch per unit, so the top code keeps its headroom at ss
xmt2   dt2 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78
xst2   vring st2 dt2 vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 nf=1  ad=4.64 as=4.64 pd=33.16 ps=33.16
xmt3   dt3 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78
xst3   vring st3 dt3 vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 nf=1  ad=4.64 as=4.64 pd=33.16 ps=33.16
xmt4   dt4 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78
xst4   vring st4 dt4 vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 nf=1  ad=4.64 as=4.64 pd=33.16 ps=33.16
xmt5   dt5 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78
xst5   vring st5 dt5 vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 nf=1  ad=4.64 as=4.64 pd=33.16 ps=33.16
xmt6   dt6 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78
xst6   vring st6 dt6 vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 nf=1  ad=4.64 as=4.64 pd=33.16 ps=33.16
xmt7   dt7 pbias vdd vdd       sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=0.7  nf=1  m=32  mult=32  ad=1.624 as=1.624 pd=11.78 ps=11.78
xst7   vring st7 dt7 vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35 nf=1  ad=4.64 as=4.64 pd=33.16 ps=33.16

* thermometer decoder, st_k low when b6..b4 >= k
* st1 = nor3(b6, b5, b4)
xd1p1  d1a b6 vdd vdd          sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1 ps=3.1             $ stack of three, 1.5 times the inverter PMOS
xd1p2  d1b b5 d1a vdd          sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd1p3  st1 b4 d1b vdd          sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd1n1  st1 b6 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xd1n2  st1 b5 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n3  st1 b4 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* st2 = nor2(b6, b5)
xd2p1  d2a b6 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2p2  st2 b5 d2a vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n1  st2 b6 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n2  st2 b5 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* st3 = not(b6 or (b5 and b4))
xd3p1  d3a b6 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3p2  st3 b5 d3a vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3p3  st3 b4 d3a vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3n1  st3 b6 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3n2  st3 b5 d3b vss          sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3n3  d3b b4 vss vss          sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* st4 = not b6
xd4p   st4 b6 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4n   st4 b6 vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* st5 = not(b6 and (b5 or b4))
xd5p1  st5 b6 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5p2  d5a b5 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5p3  st5 b4 d5a vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5n1  st5 b6 d5b vss          sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5n2  d5b b5 vss vss          sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5n3  d5b b4 vss vss          sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* st6 = nand2(b6, b5)
xd6p1  st6 b6 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6p2  st6 b5 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6n1  st6 b6 d6a vss          sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6n2  d6a b5 vss vss          sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* st7 = nand3(b6, b5, b4)
xd7p1  st7 b6 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd7p2  st7 b5 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd7p3  st7 b4 vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd7n1  st7 b6 d7a vss          sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1 ps=3.1             $ stack of three
xd7n2  d7a b5 d7b vss          sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd7n3  d7b b4 vss vss          sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends idac
