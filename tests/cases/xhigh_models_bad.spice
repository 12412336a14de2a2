* a resistor model file whose res_xhigh_po body carries no coefficient
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
rbody r0 r1 r = {2000*leff/w}
.ends sky130_fd_pr__res_xhigh_po
