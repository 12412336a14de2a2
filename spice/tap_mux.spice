* ==============================================================================
* tap_mux.spice -- differential 4:1 ring tap mux, full swing
* ==============================================================================

.subckt tap_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 clkp clkn vdd vss
* bias
* A beta multiplier sets the reference, so the tails no longer carry
* (vdd - Vsg)/R. The resistor sits in the source of the wide PMOS, so the
* current is set by the x8 ratio against xmpb, by R and by the PMOS gain, and
* pbias rides on vdd at a fixed Vsg. 90 mV on vdd moves the tail current by
* about 4 %, against 16 % with the resistor to vss.
xrbias nr vdd vss              sky130_fd_pr__res_high_po w=0.35 l=6.5                                                      $ about 7.3 kOhm at tt with its heads, 33 uA, tails near 58 uA
xmpb   pbias pbias vdd vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.5  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ long channel, matches the tails
xmpka  ng pbias nr vdd         sky130_fd_pr__pfet_01v8  w=8     l=0.5  nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58             $ with xmpkb eight times xmpb, the multiplier's ratio
xmpkb  ng pbias nr vdd         sky130_fd_pr__pfet_01v8  w=8     l=0.5  nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58             $ second half of the x8 device
xmnd   ng ng vss vss           sky130_fd_pr__nfet_01v8  w=8     l=2    nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58             $ long and wide, low Vgs keeps xmnm saturated
xmnm   pbias ng vss vss        sky130_fd_pr__nfet_01v8  w=8     l=2    nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58             $ its drain sits near 0.37 V at tt

* start-up
* With no current anywhere ng is low and su is high, so xsuk pulls pbias
* down until ng rises and xsun takes su low again.
xsup   su vss vdd vdd          sky130_fd_pr__pfet_01v8  w=0.42  l=8    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ about 1.4 uA at tt
xsun   su ng vss vss           sky130_fd_pr__nfet_01v8  w=1     l=1    nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ holds su near vss once ng is up
xsuk   pbias su vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ weak, off in operation

* select decode
xmps0b s0b s0 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ static select, minimum size
xmns0b s0b s0 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmps1b s1b s1 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ static select, minimum size
xmns1b s1b s1 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpe0a ne0 s0 vdd vdd          sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack, twice the inverter PMOS
xmpe0b en0 s1 ne0 vdd          sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack
xmne0a en0 s0 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmne0b en0 s1 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpeb0 enb0 en0 vdd vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmneb0 enb0 en0 vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpe1a ne1 s0b vdd vdd         sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack, twice the inverter PMOS
xmpe1b en1 s1 ne1 vdd          sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack
xmne1a en1 s0b vss vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmne1b en1 s1 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpeb1 enb1 en1 vdd vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmneb1 enb1 en1 vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpe2a ne2 s0 vdd vdd          sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack, twice the inverter PMOS
xmpe2b en2 s1b ne2 vdd         sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack
xmne2a en2 s0 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmne2b en2 s1b vss vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpeb2 enb2 en2 vdd vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmneb2 enb2 en2 vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpe3a ne3 s0b vdd vdd         sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack, twice the inverter PMOS
xmpe3b en3 s1b ne3 vdd         sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NOR2 stack
xmne3a en3 s0b vss vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmne3b en3 s1b vss vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpeb3 enb3 en3 vdd vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmneb3 enb3 en3 vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum

* leg 0, ph0 against ph4
* Every leg runs whatever the select, so each phase sees the same load. The select
* acts only on the tristate inverters behind the legs.
xmt0   tail0 pbias vdd vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.5  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 of xmpb, about 58 uA at tt
xmip0  dp0 ph0 tail0 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ PMOS pair senses the low ring common mode
xmin0  dn0 ph4 tail0 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ steers the whole tail with 0.5 V of swing
xmdp0  dp0 dp0 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ diode load, low-impedance drain
xmdn0  dn0 dn0 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin of the diode above
xmsp0  op0 dp0 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ x2 sink pulls the output low
xmsn0  on0 dn0 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin sink
xmfp0  mp0 dn0 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ x1 feed to the PMOS mirror
xmfn0  mn0 dp0 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin feed
xmmp0  mp0 mp0 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ mirror diode
xmmn0  mn0 mn0 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin mirror diode
xmup0  op0 mp0 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 source pulls the output high
xmun0  on0 mn0 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ twin source
xmptp0a tp0u op0 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptp0b busp enb0 tp0u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntp0b busp en0 tp0d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntp0a tp0d op0 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width
xmptn0a tn0u on0 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptn0b busn enb0 tn0u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntn0b busn en0 tn0d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntn0a tn0d on0 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width

* leg 1, ph1 against ph5
xmt1   tail1 pbias vdd vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.5  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 of xmpb, about 58 uA at tt
xmip1  dp1 ph1 tail1 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ PMOS pair senses the low ring common mode
xmin1  dn1 ph5 tail1 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ steers the whole tail with 0.5 V of swing
xmdp1  dp1 dp1 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ diode load, low-impedance drain
xmdn1  dn1 dn1 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin of the diode above
xmsp1  op1 dp1 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ x2 sink pulls the output low
xmsn1  on1 dn1 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin sink
xmfp1  mp1 dn1 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ x1 feed to the PMOS mirror
xmfn1  mn1 dp1 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin feed
xmmp1  mp1 mp1 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ mirror diode
xmmn1  mn1 mn1 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin mirror diode
xmup1  op1 mp1 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 source pulls the output high
xmun1  on1 mn1 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ twin source
xmptp1a tp1u op1 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptp1b busp enb1 tp1u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntp1b busp en1 tp1d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntp1a tp1d op1 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width
xmptn1a tn1u on1 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptn1b busn enb1 tn1u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntn1b busn en1 tn1d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntn1a tn1d on1 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width

* leg 2, ph2 against ph6
xmt2   tail2 pbias vdd vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.5  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 of xmpb, about 58 uA at tt
xmip2  dp2 ph2 tail2 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ PMOS pair senses the low ring common mode
xmin2  dn2 ph6 tail2 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ steers the whole tail with 0.5 V of swing
xmdp2  dp2 dp2 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ diode load, low-impedance drain
xmdn2  dn2 dn2 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin of the diode above
xmsp2  op2 dp2 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ x2 sink pulls the output low
xmsn2  on2 dn2 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin sink
xmfp2  mp2 dn2 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ x1 feed to the PMOS mirror
xmfn2  mn2 dp2 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin feed
xmmp2  mp2 mp2 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ mirror diode
xmmn2  mn2 mn2 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin mirror diode
xmup2  op2 mp2 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 source pulls the output high
xmun2  on2 mn2 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ twin source
xmptp2a tp2u op2 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptp2b busp enb2 tp2u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntp2b busp en2 tp2d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntp2a tp2d op2 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width
xmptn2a tn2u on2 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptn2b busn enb2 tn2u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntn2b busn en2 tn2d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntn2a tn2d on2 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width

* leg 3, ph3 against ph7
xmt3   tail3 pbias vdd vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.5  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 of xmpb, about 58 uA at tt
xmip3  dp3 ph3 tail3 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ PMOS pair senses the low ring common mode
xmin3  dn3 ph7 tail3 vdd       sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ steers the whole tail with 0.5 V of swing
xmdp3  dp3 dp3 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ diode load, low-impedance drain
xmdn3  dn3 dn3 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin of the diode above
xmsp3  op3 dp3 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ x2 sink pulls the output low
xmsn3  on3 dn3 vss vss         sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin sink
xmfp3  mp3 dn3 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ x1 feed to the PMOS mirror
xmfn3  mn3 dp3 vss vss         sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin feed
xmmp3  mp3 mp3 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ mirror diode
xmmn3  mn3 mn3 vdd vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin mirror diode
xmup3  op3 mp3 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 source pulls the output high
xmun3  on3 mn3 vdd vdd         sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ twin source
xmptp3a tp3u op3 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptp3b busp enb3 tp3u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntp3b busp en3 tp3d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntp3a tp3d op3 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width
xmptn3a tn3u on3 vdd vdd       sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ stack of two, as strong as a 2/1 inverter, drives the bus wire
xmptn3b busn enb3 tn3u vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ enable next to the bus
xmntn3b busn en3 tn3d vss      sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntn3a tn3d on3 vss vss       sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half the PMOS width

* full-swing restore
xmprp1 rp1 busp vdd vdd        sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ light load on the bus
xmnrp1 rp1 busp vss vss        sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ P twice N
xmprp2 rp2 rp1 vdd vdd         sky130_fd_pr__pfet_01v8  w=5     l=0.15 nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58             $ fanout of about three
xmnrp2 rp2 rp1 vss vss         sky130_fd_pr__nfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ P twice N
xmprp3 clkp rp2 vdd vdd        sky130_fd_pr__pfet_01v8  w=12    l=0.15 nf=1  ad=3.48 as=3.48 pd=24.58 ps=24.58             $ nine clk_buf, two div2 and a 30 fF spine
xmnrp3 clkp rp2 vss vss        sky130_fd_pr__nfet_01v8  w=6     l=0.15 nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58             $ P twice N
xmprn1 rn1 busn vdd vdd        sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ light load on the bus
xmnrn1 rn1 busn vss vss        sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ P twice N
xmprn2 rn2 rn1 vdd vdd         sky130_fd_pr__pfet_01v8  w=5     l=0.15 nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58             $ fanout of about three
xmnrn2 rn2 rn1 vss vss         sky130_fd_pr__nfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ P twice N
xmprn3 clkn rn2 vdd vdd        sky130_fd_pr__pfet_01v8  w=12    l=0.15 nf=1  ad=3.48 as=3.48 pd=24.58 ps=24.58             $ same load as clkp
xmnrn3 clkn rn2 vss vss        sky130_fd_pr__nfet_01v8  w=6     l=0.15 nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58             $ P twice N

* duty-cycle pairs
* A leg rises through two mirrors and falls through one. The cross-coupled pairs make
* clkp and clkn switch together, which averages the two delays and holds the duty cycle.
xmpxp  rn1 rp1 vdd vdd         sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ half the stage it pairs with
xmnxp  rn1 rp1 vss vss         sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ P twice N
xmpxn  rp1 rn1 vdd vdd         sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ half the stage it pairs with
xmnxn  rp1 rn1 vss vss         sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ P twice N
xmpyp  rn2 rp2 vdd vdd         sky130_fd_pr__pfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ half the stage it pairs with
xmnyp  rn2 rp2 vss vss         sky130_fd_pr__nfet_01v8  w=1.25  l=0.15 nf=1  ad=0.3625 as=0.3625 pd=3.08 ps=3.08           $ P twice N
xmpyn  rp2 rn2 vdd vdd         sky130_fd_pr__pfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ half the stage it pairs with
xmnyn  rp2 rn2 vss vss         sky130_fd_pr__nfet_01v8  w=1.25  l=0.15 nf=1  ad=0.3625 as=0.3625 pd=3.08 ps=3.08           $ P twice N
.ends tap_mux
