* ==============================================================================
* slip_det.spice -- ring slip detector, divided strobe sampled by divided ring
* ==============================================================================

.subckt slip_det strobe strobeb clk clear flag vdd vss
* input buffers
* One inverter on each input keeps the pins to one small gate each. The flop
* then samples the inverted strobe, which the comparison below does not mind.
xmpi1  sb1 strobe vdd vdd      sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, strobe_half also clocks the logic's divider
xmni1  sb1 strobe vss vss      sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ P twice N
xmpc1  ckb clk vdd vdd         sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, light load on ring_half, which is ctl_clk's
xmnc1  ckb clk vss vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ P twice N
xmpc2  ck ckb vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, 40 ps edges on four clock gates at ss
xmnc2  ck ckb vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ P twice N

* strobeb load, the gate area on strobe again, so the divider's complements stay balanced
xmpd   vdd strobeb vdd vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ PMOS gate area on strobe
xmnd   vss strobeb vss vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ NMOS gate area on strobe

* sample, C2MOS flop on the rising clock edge
xmpm1a pm1 sb1 vdd vdd         sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, drives two gates
xmpm1b m1 ck pm1 vdd           sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ clock device next to the output
xmnm1b m1 ckb nm1 vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ half the PMOS width
xmnm1a nm1 sb1 vss vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ half the PMOS width
xmps1a ps1 m1 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, five gates on q1
xmps1b q1 ckb ps1 vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ clock device next to the output
xmns1b q1 ck ns1 vss           sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ half the PMOS width
xmns1a ns1 m1 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ half the PMOS width

* previous sample, C2MOS flop on the falling clock edge
* It takes q1 half a period after q1 moves, so neither flop races the other.
xmpm2a pm2 q1 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ as the first flop
xmpm2b m2 ckb pm2 vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ as the first flop
xmnm2b m2 ck nm2 vss           sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as the first flop
xmnm2a nm2 q1 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as the first flop
xmps2a ps2 m2 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ as the first flop
xmps2b q2 ck ps2 vdd           sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ as the first flop
xmns2b q2 ckb ns2 vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as the first flop
xmns2a ns2 m2 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as the first flop

* complements
xmpq1  q1b q1 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmnq1  q1b q1 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ P twice N
xmpq2  q2b q2 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmnq2  q2b q2 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ P twice N

* change, q1 xor q2
* set is high for about half a period after the sample moves, and cannot glitch
* while the sample stands still, because then no input of the gate switches.
xmpx1a px1 q1 vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, set stays high a strobe period
xmpx1b set q2b px1 vdd         sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmpx2a px2 q1b vdd vdd         sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmpx2b set q2 px2 vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmnx1a set q1 nx1 vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmnx1b nx1 q2 vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmnx2a set q1b nx2 vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmnx2b nx2 q2b vss vss         sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum

* sticky flag, NOR latch that only clear resets
xmpl1a pl1 set vdd vdd         sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, the latch has no speed target
xmpl1b heldb held pl1 vdd      sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmnl1a heldb set vss vss       sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmnl1b heldb held vss vss      sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmpl2a pl2 clear vdd vdd       sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum, light load on the logic's output
xmpl2b held heldb pl2 vdd      sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xmnl2a held clear vss vss      sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmnl2b held heldb vss vss      sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum

* output
xmpo   flag heldb vdd vdd      sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ one synchroniser input and wire, no edge target
xmno   flag heldb vss vss      sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ P twice N
.ends slip_det
