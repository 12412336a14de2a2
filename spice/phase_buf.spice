* ==============================================================================
* phase_buf.spice -- one fixed tap_mux leg, full-swing ring phase
* ==============================================================================

.subckt phase_buf inp inn clk vdd vss
* bias
xrbias pbias vss vss           sky130_fd_pr__res_high_po w=0.35 l=10                                                       $ 10.9 kOhm at tt, 33 uA reference
xmpb   pbias pbias vdd vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.5  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ long channel, matches the tails

* leg, as in tap_mux with its switch held on; the tap mux's tristate stacks
* are twice these, for the bus that its drawing carries
xmt    tail pbias vdd vdd      sky130_fd_pr__pfet_01v8  w=4     l=0.5  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 of the reference, 58 uA at tt
xmip   dp inp tail vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ PMOS pair senses the low ring common mode
xmin   dn inn tail vdd         sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ steers the whole tail with 0.5 V of swing
xmdp   dp dp vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ diode load, low-impedance drain
xmdn   dn dn vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin of the diode above
xmsp   op dp vss vss           sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ x2 sink pulls the output low
xmsn   on dn vss vss           sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin sink
xmfp   mp dn vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ x1 feed to the PMOS mirror
xmfn   mn dp vss vss           sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ twin feed
xmmp   mp mp vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ mirror diode
xmmn   mn mn vdd vdd           sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin mirror diode
xmup   op mp vdd vdd           sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ x2 source pulls the output high
xmun   on mn vdd vdd           sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ twin source
xmptpa tpu op vdd vdd          sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ stack of two, as strong as a 1/0.5 inverter
xmptpb busp vss tpu vdd        sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntpb busp vdd tpd vss        sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ enable next to the bus
xmntpa tpd op vss vss          sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ half the PMOS width
xmptna tnu on vdd vdd          sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ stack of two, as strong as a 1/0.5 inverter
xmptnb busn vss tnu vdd        sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ enable next to the bus
xmntnb busn vdd tnd vss        sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ enable next to the bus
xmntna tnd on vss vss          sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ half the PMOS width

* restore
xmprp1 rp1 busp vdd vdd        sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ light load on the bus
xmnrp1 rp1 busp vss vss        sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ P twice N
xmprp2 rp2 rp1 vdd vdd         sky130_fd_pr__pfet_01v8  w=5     l=0.15 nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58             $ fanout of about three
xmnrp2 rp2 rp1 vss vss         sky130_fd_pr__nfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ P twice N
xmprp3 clk rp2 vdd vdd         sky130_fd_pr__pfet_01v8  w=12    l=0.15 nf=1  ad=3.48 as=3.48 pd=24.58 ps=24.58             $ as in tap_mux, so the leg delay matches
xmnrp3 clk rp2 vss vss         sky130_fd_pr__nfet_01v8  w=6     l=0.15 nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58             $ P twice N
* The unused half carries the same first stage, so inp and inn stay balanced.
xmprn1 rn1 busn vdd vdd        sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ twin of the first restore stage
xmnrn1 rn1 busn vss vss        sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ P twice N
.ends phase_buf
