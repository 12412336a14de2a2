* a res_xhigh_po whose length is no plain number in um
.subckt ref_pair top mid vss
xrh    top mid vss          sky130_fd_pr__res_high_po  w=0.69 l=22.3
xrx    mid vss vss          sky130_fd_pr__res_xhigh_po w=0.69 l=0.7x35
.ends ref_pair
