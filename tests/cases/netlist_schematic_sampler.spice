* Test netlist: the schematic sampler, its wire capacitor on an inner node only
* ilo_ring, extracted
.subckt ilo_ring injp injn vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
X0 ph4 ph7 vring vring sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X1 ph0 ph4 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 ph0 vss 5.1e-15
C1 ph1 vss 5.0e-15
C2 ph2 ph3 2.8e-15
C3 ph3 vss 4.9e-15
C4 ph4 vring 2.9e-15
C5 ph5 vss 5.0e-15
C6 ph6 ph7 2.9e-15
C7 ph7 vss 5.6e-15
.ends ilo_ring

.subckt ddr_mux d0 d1 clk clkb out vdd vss
xpo out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1
xno out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
cw_mid mid vss 1f
.ends ddr_mux

.subckt tx_predriver in pg ng vdd vss
xppg pg in vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=9
+ ad=8.7 as=8.7 pd=62.9 ps=62.9
xnpg pg in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
.ends tx_predriver

.subckt tx_driver pg ng pad vdd vss
xmp drv pg vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40
xmn drv ng vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
xrs drv pad sky130_fd_pr__res_generic_po w=20 l=9 r={2*sw_rcp1/55}
.ends tx_driver

.subckt strobe_rx pad vref outp outn vdd vss
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=20
xmip outp pad vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
xmin outn vref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
.ends strobe_rx

.subckt inj_gate inp inn en injp injn vdd vss
xdrp1 injp inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
xdrn1 injn inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
.ends inj_gate

.subckt idac b0 b1 b2 b3 b4 b5 b6 vring vdd vss
xm0 vring b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1   $ one cell
xcap vring vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends idac

.subckt tap_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 clkp clkn vdd vss
xm0 clkp ph0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xm1 clkn ph4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
Cw0 ph0 vss 3.1e-15
Cw1 ph1 vss 3.1e-15
Cw2 ph2 vss 3.1e-15
Cw3 ph3 vss 3.1e-15
Cw4 ph4 vss 3.1e-15
Cw5 ph5 vss 3.1e-15
Cw6 ph6 vss 3.1e-15
Cw7 ph7 vss 3.1e-15
Cw8 clkp vss 9e-15
Cw9 clkn vss 9e-15
.ends tap_mux

.subckt phase_buf inp inn clk vdd vss
xm0 clk inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends phase_buf

.subckt clk_buf inp inn clkp clkn vdd vss
xm0 clkp inp vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1
xm1 clkn inn vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1
.ends clk_buf

.subckt sampler in ref clk q qb vdd vss
xin q in tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4
xref qb ref tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4
cw_lin latch_in vss 1f
.ends sampler

.subckt demux4 d clk clkdiv q0 q1 q2 q3 vdd vss
xm0 q0 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends demux4

.subckt div2 clk clkb q qb vdd vss
xm0 q clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends div2

.subckt slip_det strobe strobeb clk clear flag vdd vss
xm0 flag clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends slip_det
