* ==============================================================================
* sampler.spice -- StrongARM comparator with set-reset output latch
* ==============================================================================

.subckt sampler in ref clk q qb vdd vss

* ------------------------------------------------------------------------------
* Local clock buffer
* ------------------------------------------------------------------------------
* Two inverters give the tail and resets a sharp edge whatever edge arrives on
* clk, so the aperture does not depend on the pin's clock buffer. They delay
* the sampling instant by 60 to 90 ps (ff to ss).
xclk1_p   clk_bar   clk       vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 7 fF on the clk pin
xclk1_n   clk_bar   clk       vss       vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435  as=0.87   pd=3.58  ps=7.16   $ switches early on a slow rising clk
xclk2_p   clk_local clk_bar   vdd       vdd  sky130_fd_pr__pfet_01v8     w=12   l=0.15 nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  $ 48 ps local edge at ss into the tail and resets
xclk2_n   clk_local clk_bar   vss       vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 nf=3 ad=1.16   as=1.16   pd=9.16  ps=9.16

* ------------------------------------------------------------------------------
* Clocked tail and input pair
* ------------------------------------------------------------------------------
xtail     tail      clk_local vss       vss  sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=6 ad=1.74   as=2.32   pd=13.74 ps=18.32  $ tail under 0.1 V 43 ps after the local edge at ss
xin       drain_in  in        tail      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.3  nf=4 ad=1.16   as=1.74   pd=9.16  ps=13.74  $ lvt for overdrive at 0.9 V, long channel for half the kickback
xref      drain_ref ref       tail      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.3  nf=4 ad=1.16   as=1.74   pd=9.16  ps=13.74  $ matched to xin

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------
xnlat_in  latch_in  latch_ref drain_in  vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435  as=0.87   pd=3.58  ps=7.16   $ refers 0.19 of its mismatch to the input
xnlat_ref latch_ref latch_in  drain_ref vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435  as=0.87   pd=3.58  ps=7.16
xplat_in  latch_in  latch_ref vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ weak, so it barely slows the falling node, 3.5 ps off the hold at ss
xplat_ref latch_ref latch_in  vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* reset while clk is low
xrst_lin  latch_in  clk_local vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ at w=0.5 a latch node with 17 fF of wire was not restored within the low phase, and the sampler remembered its last decision by 40 mV
xrst_lref latch_ref clk_local vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xrst_din  drain_in  clk_local vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ clears the pair drains so no decision is remembered
xrst_dref drain_ref clk_local vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* The latch nodes drive inverter inputs only. A gate whose drain follows the
* stored bit (a NAND latch, or q pull-ups hung on the latch nodes) loads them
* by that bit, which shows as 1 to 7 mV of hysteresis.
xset_p    set       latch_in  vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ small load on the latch node
xset_n    set       latch_in  vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xclr_p    clear     latch_ref vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xclr_n    clear     latch_ref vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xsetb_p   set_bar   set       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsetb_n   set_bar   set       vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
xclrb_p   clear_bar clear     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xclrb_n   clear_bar clear     vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

xq_up     q         set_bar   vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ q rises three stages after the latch
xq_down   q         clear     vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ q falls two stages after the latch
xqb_up    qb        clear_bar vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xqb_down  qb        set       vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58

* keeper, weak against the drivers above
xkeep_qp  q         qb        vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long channel, about a tenth of the drivers in W/L
xkeep_qn  q         qb        vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkeep_bp  qb        q         vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkeep_bn  qb        q         vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends sampler
