* ==============================================================================
* div2.spice -- TSPC divide-by-2 with complementary outputs
* ==============================================================================

.subckt div2 clk clkb q qb vdd vss
* input stage, transparent while clk is low
xmp1a  na d vdd vdd            sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ near-minimum devices toggle past 4 GHz at ss
xmp1b  x clk na vdd            sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ stack of two, twice the NMOS
xmn1   x d vss vss             sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum

* precharge stage
xmp2   y clk vdd vdd           sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ precharges y in half a period at 4 GHz
xmn2a  y x nb vss              sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ stack of two
xmn2b  nb clk vss vss          sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ stack of two

* output stage, evaluates while clk is high
xmp3   d y vdd vdd             sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ matches the NMOS stack
xmn3a  d clk nc vss            sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ stack of two
xmn3b  nc y vss vss            sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ stack of two

* outputs
* q is built up over three stages because clkdiv_a and clkdiv_b each reach the
* clkdiv pins of nine demux4, about 190 fF with their wire.
xmp4   dn d vdd vdd            sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ light load on the dynamic node
xmn4   dn d vss vss            sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ P twice N
xmp5   qi dn vdd vdd           sky130_fd_pr__pfet_01v8  w=2.5   l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58             $ fanout of three
xmn5   qi dn vss vss           sky130_fd_pr__nfet_01v8  w=1.25  l=0.15 nf=1  ad=0.3625 as=0.3625 pd=3.08 ps=3.08           $ P twice N
xmp6   q qi vdd vdd            sky130_fd_pr__pfet_01v8  w=8     l=0.15 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58             $ nine demux4 clkdiv pins and wire at ss
xmn6   q qi vss vss            sky130_fd_pr__nfet_01v8  w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ P twice N
xmp7   qb q vdd vdd            sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ the clkb dummy of the next div2
xmn7   qb q vss vss            sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ P twice N

* clkb load
* The flop needs clk alone. clkb carries a gate load equal to that on clk, so the
* driving pair stays balanced, and clkb may be tied to vss where no complement exists.
xmpk   vdd clkb vdd vdd        sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ PMOS gate area on clk
xmnk   vss clkb vss vss        sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ NMOS gate area on clk
.ends div2
