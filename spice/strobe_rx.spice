* ==============================================================================
* strobe_rx.spice -- strobe receiver to rail-to-rail complements
* ==============================================================================

.subckt strobe_rx pad vref outp outn vdd vss
* bias
xrbias vdd nbias vss           sky130_fd_pr__res_high_po w=0.35 l=20                                                       $ 20.9 kOhm at tt, 42 uA reference
xmnb   nbias nbias vss vss     sky130_fd_pr__nfet_01v8  w=2     l=0.5  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ long channel, matches the tail

* input pair
* NMOS, because the pad swings about mid-rail and above. With the pad low at ss the
* tail sits near 0.1 V in triode, which still leaves 260 ps of delay.
xmt    tail nbias vss vss      sky130_fd_pr__nfet_01v8  w=16    l=0.5  nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58             $ x8 of the reference, 290 uA at tt
xmip   dp pad tail vss         sky130_fd_pr__nfet_01v8  w=8     l=0.15 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58             $ wide for a low Vgs at 0.9 V
xmin   dn vref tail vss        sky130_fd_pr__nfet_01v8  w=8     l=0.15 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58             $ twin of the pad device
xmdp   dp dp vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ diode load
xmdn   dn dn vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin diode load

* symmetrical mirror outputs
xmup   oa dp vdd vdd           sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 source, oa high while the pad is above vref
xmun   ob dn vdd vdd           sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ twin source
xmfp   ma dn vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ x1 feed to the NMOS mirror
xmfn   mb dp vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin feed
xmma   ma ma vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ mirror diode
xmmb   mb mb vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin mirror diode
xmsa   oa ma vss vss           sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ x2 sink, oa low while the pad is below vref
xmsb   ob mb vss vss           sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin sink

* restore
xmpa1  a1 oa vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ light load on the mirror output
xmna1  a1 oa vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ P twice N
xmpb1  b1 ob vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin
xmnb1  b1 ob vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ P twice N
* The cross-coupled pair lines outp up with outn, so the injection pulses stay balanced.
xmpxa  b1 a1 vdd vdd           sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ half the stage it pairs with
xmnxa  b1 a1 vss vss           sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ P twice N
xmpxb  a1 b1 vdd vdd           sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ half the stage it pairs with
xmnxb  a1 b1 vss vss           sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ P twice N
xmpa2  outp a1 vdd vdd         sky130_fd_pr__pfet_01v8  w=6     l=0.15 nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58             $ inj_gate, the first div2 and 5 fF of wire
xmna2  outp a1 vss vss         sky130_fd_pr__nfet_01v8  w=3     l=0.15 nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58               $ P twice N
xmpb2  outn b1 vdd vdd         sky130_fd_pr__pfet_01v8  w=6     l=0.15 nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58             $ twin
xmnb2  outn b1 vss vss         sky130_fd_pr__nfet_01v8  w=3     l=0.15 nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58               $ P twice N
.ends strobe_rx
