* a reference with no res_xhigh_po
.subckt ref_pair top mid vss
xrh    top mid vss          sky130_fd_pr__res_high_po  w=0.69 l=22.3
.ends ref_pair
