* ==============================================================================
* clk_buf.spice -- per-pin sampling clock buffer
* ==============================================================================

.subckt clk_buf inp inn clkp clkn vdd vss
xmpp1  p1 inp vdd vdd          sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58             $ small input, nine buffers share the spine
xmnp1  p1 inp vss vss          sky130_fd_pr__nfet_01v8  w=0.75  l=0.15 nf=1  ad=0.2175 as=0.2175 pd=2.08 ps=2.08           $ P twice N
xmpn1  n1 inn vdd vdd          sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58             $ twin
xmnn1  n1 inn vss vss          sky130_fd_pr__nfet_01v8  w=0.75  l=0.15 nf=1  ad=0.2175 as=0.2175 pd=2.08 ps=2.08           $ P twice N

* skew pairs
* The cross-coupled pairs pull the two halves into step, taking out the skew that
* arrives on inp and inn and the one between the P and N pull-ups.
xmpxp  n1 p1 vdd vdd           sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ two thirds of the stage it pairs with
xmnxp  n1 p1 vss vss           sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ P twice N
xmpxn  p1 n1 vdd vdd           sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ two thirds of the stage it pairs with
xmnxn  p1 n1 vss vss           sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ P twice N
xmpyp  clkn clkp vdd vdd       sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58             $ a third of the output stage
xmnyp  clkn clkp vss vss       sky130_fd_pr__nfet_01v8  w=0.75  l=0.15 nf=1  ad=0.2175 as=0.2175 pd=2.08 ps=2.08           $ P twice N
xmpyn  clkp clkn vdd vdd       sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58             $ a third of the output stage
xmnyn  clkp clkn vss vss       sky130_fd_pr__nfet_01v8  w=0.75  l=0.15 nf=1  ad=0.2175 as=0.2175 pd=2.08 ps=2.08           $ P twice N

* outputs
xmpp2  clkp p1 vdd vdd         sky130_fd_pr__pfet_01v8  w=5.5   l=0.15 nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58           $ sampler and demux4 clock pins and wire, 33 fF
xmnp2  clkp p1 vss vss         sky130_fd_pr__nfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ P 2.2 times N balances the skew at every corner
xmpn2  clkn n1 vdd vdd         sky130_fd_pr__pfet_01v8  w=5.5   l=0.15 nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58           $ twin
xmnn2  clkn n1 vss vss         sky130_fd_pr__nfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ P 2.2 times N balances the skew at every corner
.ends clk_buf
