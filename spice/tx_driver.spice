* ==============================================================================
* tx_driver.spice -- source-matched push-pull pad driver
* ==============================================================================

.subckt tx_driver pg ng pad vdd vss

* The pair and the series poly resistor give 44 ohm up and 39 ohm down in
* triode at tt (56 and 53 at ss, 35 and 30 at ff) against the line's 49 ohm,
* so the far end's reflection is absorbed here and the far-end pad stays
* within the rail budget. The resistor carries most of it, which keeps the
* output linear across the swing.

* output pair
xmp   drv    pg     vdd  vdd  sky130_fd_pr__pfet_01v8 w=200   l=0.15 nf=40 ad=29     as=30.45  pd=211.6  ps=222.18 $ 17 ohm in triode at tt
xmn   drv    ng     vss  vss  sky130_fd_pr__nfet_01v8 w=64    l=0.15 nf=16 ad=9.28   as=10.44  pd=68.64  ps=77.22  $ 12 ohm, the stronger pull-down holds falling edges against crosstalk at ss

* series resistor
xrs   drv    pad    sky130_fd_pr__res_generic_po w=20 l=9 r={2*sw_rcp1/55}                                     $ 22 ohm body, and 55 contacts a head add 5 ohm at tt (8 at res high)
xcr0  drv    vss    sky130_fd_pr__model__parasitic__cap_p2ps w=20 l=9 m=0.5                                     $ poly to substrate, half at each end
xcr1  pad    vss    sky130_fd_pr__model__parasitic__cap_p2ps w=20 l=9 m=0.5
.ends tx_driver
