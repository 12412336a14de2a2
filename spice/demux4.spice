* ==============================================================================
* demux4.spice -- 1:4 deserializer with TSPC flops
* ==============================================================================

.subckt demux4 d clk clkdiv q0 q1 q2 q3 vdd vss
cw_clk    clk       vss       3f                                                                                                  $ wire
cw_div    clkdiv    vss       3f                                                                                                  $ wire

* ------------------------------------------------------------------------------
* Shift register on clk
* ------------------------------------------------------------------------------
* Each TSPC flop inverts, so shift1 and shift3 hold the complement of their bit.
* shift1
xshift1_1 shift1_a  d         vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ series pair twice the NMOS width
xshift1_2 shift1_x  clk       shift1_a  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift1_3 shift1_x  d         vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ light load on the sampler output
xshift1_4 shift1_y  clk       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ precharge within the low half period
xshift1_5 shift1_y  shift1_x  shift1_b  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stack discharges the second node early in the high phase
xshift1_6 shift1_b  clk       vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift1_7 shift1    shift1_y  vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives the next flop and an output flop
xshift1_8 shift1    clk       shift1_c  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift1_9 shift1_c  shift1_y  vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* shift2, sized as shift1
xshift2_1 shift2_a  shift1    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift2_2 shift2_x  clk       shift2_a  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift2_3 shift2_x  shift1    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xshift2_4 shift2_y  clk       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift2_5 shift2_y  shift2_x  shift2_b  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift2_6 shift2_b  clk       vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift2_7 shift2    shift2_y  vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift2_8 shift2    clk       shift2_c  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift2_9 shift2_c  shift2_y  vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* shift3, sized as shift1
xshift3_1 shift3_a  shift2    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift3_2 shift3_x  clk       shift3_a  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift3_3 shift3_x  shift2    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xshift3_4 shift3_y  clk       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift3_5 shift3_y  shift3_x  shift3_b  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift3_6 shift3_b  clk       vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift3_7 shift3    shift3_y  vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift3_8 shift3    clk       shift3_c  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift3_9 shift3_c  shift3_y  vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* shift4, sized as shift1
xshift4_1 shift4_a  shift3    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift4_2 shift4_x  clk       shift4_a  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift4_3 shift4_x  shift3    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xshift4_4 shift4_y  clk       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift4_5 shift4_y  shift4_x  shift4_b  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift4_6 shift4_b  clk       vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift4_7 shift4    shift4_y  vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift4_8 shift4    clk       shift4_c  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xshift4_9 shift4_c  shift4_y  vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Output register on clkdiv
* ------------------------------------------------------------------------------
* load3 to load0, sized as shift1
* load3
xload3_1  load3_a   shift1    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload3_2  load3_x   clkdiv    load3_a   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload3_3  load3_x   shift1    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xload3_4  load3_y   clkdiv    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload3_5  load3_y   load3_x   load3_b   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload3_6  load3_b   clkdiv    vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload3_7  load3     load3_y   vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload3_8  load3     clkdiv    load3_c   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload3_9  load3_c   load3_y   vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* load2
xload2_1  load2_a   shift2    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload2_2  load2_x   clkdiv    load2_a   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload2_3  load2_x   shift2    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xload2_4  load2_y   clkdiv    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload2_5  load2_y   load2_x   load2_b   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload2_6  load2_b   clkdiv    vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload2_7  load2     load2_y   vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload2_8  load2     clkdiv    load2_c   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload2_9  load2_c   load2_y   vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* load1
xload1_1  load1_a   shift3    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload1_2  load1_x   clkdiv    load1_a   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload1_3  load1_x   shift3    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xload1_4  load1_y   clkdiv    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload1_5  load1_y   load1_x   load1_b   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload1_6  load1_b   clkdiv    vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload1_7  load1     load1_y   vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload1_8  load1     clkdiv    load1_c   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload1_9  load1_c   load1_y   vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* load0
xload0_1  load0_a   shift4    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload0_2  load0_x   clkdiv    load0_a   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload0_3  load0_x   shift4    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xload0_4  load0_y   clkdiv    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload0_5  load0_y   load0_x   load0_b   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload0_6  load0_b   clkdiv    vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload0_7  load0     load0_y   vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload0_8  load0     clkdiv    load0_c   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xload0_9  load0_c   load0_y   vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output drivers, one inverter more where the stored bit is inverted
xbuf3_p   buf3      load3     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xbuf3_n   buf3      load3     vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xout3_p   q3        buf3      vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 48 ps edge into 5 fF at ss
xout3_n   q3        buf3      vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xout2_p   q2        load2     vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xout2_n   q2        load2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xbuf1_p   buf1      load1     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xbuf1_n   buf1      load1     vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xout1_p   q1        buf1      vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xout1_n   q1        buf1      vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xout0_p   q0        load0     vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xout0_n   q0        load0     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
.ends demux4
