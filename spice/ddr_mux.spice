* ==============================================================================
* ddr_mux.spice -- 2:1 DDR serialiser mux, clocked-inverter legs
* ==============================================================================

.subckt ddr_mux d0 d1 clk clkb out vdd vss

* d0 leg, on while clk is high
* Data devices sit on the rail side of each stack, so data moving after its leg
* closes only recharges an inner node. out is undisturbed for data that moves
* 25 ps or more after the closing clock edge.
xp0d  p0     d0     vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.5   l=0.15 nf=1  ad=1.595  as=1.595  pd=11.58  ps=11.58  $ 3.7x the NMOS for equal rise and fall
xp0c  mid    clkb   p0   vdd  sky130_fd_pr__pfet_01v8 w=5.5   l=0.15 nf=1  ad=1.595  as=1.595  pd=11.58  ps=11.58  $ same as the data device
xn0c  mid    clk    n0   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ clock device next to mid launches the edge
xn0d  n0     d0     vss  vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ same as the clock device

* d1 leg, on while clk is low
xp1d  p1     d1     vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.5   l=0.15 nf=1  ad=1.595  as=1.595  pd=11.58  ps=11.58  $ mirror of the d0 leg
xp1c  mid    clk    p1   vdd  sky130_fd_pr__pfet_01v8 w=5.5   l=0.15 nf=1  ad=1.595  as=1.595  pd=11.58  ps=11.58  $ mirror of the d0 leg
xn1c  mid    clkb   n1   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ mirror of the d0 leg
xn1d  n1     d1     vss  vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ mirror of the d0 leg

* output inverter
xpo   out    mid    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5   l=0.15 nf=1  ad=1.305  as=1.305  pd=9.58   ps=9.58   $ 3x the NMOS for equal rise and fall
xno   out    mid    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ drives about 30 fF of pre-driver input and wire
cw_mid mid vss 1f $ wire
.ends ddr_mux
