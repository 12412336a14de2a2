* a reference pair as in idac, the low-sheet resistor written over two lines
.subckt ref_pair top mid vss
xrh    top mid vss          sky130_fd_pr__res_high_po  w=0.69 l=22.3
xrx    mid vss vss          sky130_fd_pr__res_xhigh_po w=0.69
+ l=0.735                                                        $ 2.4 kOhm
.ends ref_pair
