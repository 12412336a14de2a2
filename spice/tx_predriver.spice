* ==============================================================================
* tx_predriver.spice -- break-before-make gate drive for the pad pair
* ==============================================================================

.subckt tx_predriver in pg ng vdd vss

* The NAND waits for nb (ng one stage early) and the NOR for pb (pg one stage
* early). The waiting side then needs three more stages against one on the
* releasing side. The last stages turn the pad devices off fast and on
* slowly: the weak pg pull-down and ng pull-up set the pad slew, which holds
* the far-end crosstalk inside the rail budget at ff, and the strong opposite
* devices keep 90 to 225 ps of dead time across the corners.

* The slow ng rise comes from a PMOS and the slow pg fall from an NMOS, and
* the PMOS threshold rises about 0.25 V from 105 to 0 C against 0.09 V for
* the NMOS. The pb rise and the nb fall are made slow as well, so each path
* to the pad holds one slow stage of each type and the duty cycle stays
* balanced over temperature and N/P skew.

* pull-up side, pg falls once ng is on its way down
xpnand1 pa     in     vdd  vdd  sky130_fd_pr__pfet_01v8 w=7     l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ parallel pull-up, fast release of the pad PMOS
xpnand2 pa     nb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=7     l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ parallel pull-up
xnnand2 pa     nb     pan  vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ late input next to the output
xnnand1 pan    in     vss  vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ series pair
xppb  pb     pa     vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.7   l=0.15 nf=1  ad=1.653  as=1.653  pd=11.98  ps=11.98  $ slow PMOS stage in the pad rise path, offsets xpng
xnpb  pb     pa     vss  vss  sky130_fd_pr__nfet_01v8 w=4.6   l=0.15 nf=1  ad=1.334  as=1.334  pd=9.78   ps=9.78   $ fanout about 3.5
xppg  pg     pb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=54    l=0.15 nf=9  ad=8.7    as=8.7    pd=62.9   ps=62.9   $ fast turn-off of about 260 fF of pad PMOS gate and wire
xnpg  pg     pb     vss  vss  sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  $ slow pg fall sets the pad rise slew

* pull-down side, ng rises once pg is on its way up
xpnor1 na0    in     vdd  vdd  sky130_fd_pr__pfet_01v8 w=7     l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ series pair
xpnor2 na     pb     na0  vdd  sky130_fd_pr__pfet_01v8 w=7     l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ late input next to the output
xnnor1 na     in     vss  vss  sky130_fd_pr__nfet_01v8 w=2.3   l=0.15 nf=1  ad=0.667  as=0.667  pd=5.18   ps=5.18   $ parallel pull-down, fast release of the pad NMOS
xnnor2 na     pb     vss  vss  sky130_fd_pr__nfet_01v8 w=2.3   l=0.15 nf=1  ad=0.667  as=0.667  pd=5.18   ps=5.18   $ parallel pull-down
xpnb  nb     na     vdd  vdd  sky130_fd_pr__pfet_01v8 w=7     l=0.15 nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ drives the ng stage and the NAND
xnnb  nb     na     vss  vss  sky130_fd_pr__nfet_01v8 w=0.95  l=0.15 nf=1  ad=0.2755 as=0.2755 pd=2.48   ps=2.48   $ slow NMOS stage in the pad fall path, offsets xnpg
xpng  ng     nb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.4   l=0.15 nf=2  ad=0.928  as=1.856  pd=6.98   ps=13.96  $ slow ng rise sets the pad fall slew, delay matched to the rise
xnng  ng     nb     vss  vss  sky130_fd_pr__nfet_01v8 w=5     l=0.15 nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ fast turn-off of about 110 fF of pad NMOS gate and wire

* internal wires
cw_pa pa vss 1f $ wire
cw_pb pb vss 2f $ wire
cw_na na vss 1f $ wire
cw_nb nb vss 2f $ wire
.ends tx_predriver
