* ilo_ring stand-in for the run.sh tests, one device and one extracted capacitor
.subckt ilo_ring injp injn vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
X0 ph0 ph4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 ph0 vss 5e-15
.ends ilo_ring
