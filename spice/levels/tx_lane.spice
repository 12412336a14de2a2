* ==============================================================================
* tx_lane.spice -- one transmit pin, mux to pad
* ==============================================================================

.subckt tx_lane d0 d1 clk clkb pad vdd vss
xmux  d0 d1 clk clkb mx vdd vss ddr_mux
cw_mx mx vss 5f                            $ wire, mux to pre-driver
xpre  mx pg ng vdd vss tx_predriver
cw_pg pg vss 30f                           $ wire, pull-up gate across 40 fingers
cw_ng ng vss 15f                           $ wire, pull-down gate across 16 fingers
xdrv  pg ng pad vdd vss tx_driver
cw_pd pad vss 20f                          $ wire, driver to bump
.ends tx_lane
