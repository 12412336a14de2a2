* ==============================================================================
* inj_gate.spice -- strobe complements to the ring injection switches
* ==============================================================================

.subckt inj_gate inp inn en injp injn vdd vss
* injp = inp and en
xnap1  xp inp vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum NAND2, light load on the receiver
xnap2  xp en vdd vdd           sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnan1  xp inp mp vss           sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ stack of two, as strong as the PMOS
xnan2  mp en vss vss           sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ en next to the rail
xdrp1  injp xp vdd vdd         sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ two switch gates and 4 fF of wire, 60 ps edges
xdrn1  injp xp vss vss         sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ holds the switches off at 0 V while en is low

* injn = inn and en
xnap3  xn inn vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnap4  xn en vdd vdd           sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnan3  xn inn mn vss           sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnan4  mn en vss vss           sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrp2  injn xn vdd vdd         sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrn2  injn xn vss vss         sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends inj_gate
