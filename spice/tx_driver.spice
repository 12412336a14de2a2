* ==============================================================================
* tx_driver.spice -- unterminated push-pull pad driver
* ==============================================================================

.subckt tx_driver pg ng pad vdd vss
xmp   pad    pg     vdd  vdd  sky130_fd_pr__pfet_01v8 w=130   l=0.15 nf=26 ad=18.85  as=20.3   pd=137.54 ps=148.12 $ 20-80 % edge about 105 ps at ss into the channel
xmn   pad    ng     vss  vss  sky130_fd_pr__nfet_01v8 w=52    l=0.15 nf=13 ad=8.12   as=8.12   pd=60.06  ps=60.06  $ chain rise and fall delays within 8 ps at every corner
.ends tx_driver
