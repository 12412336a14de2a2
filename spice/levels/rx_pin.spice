* ==============================================================================
* rx_pin.spice -- one receive pin, clock buffer to demux
* ==============================================================================

.subckt rx_pin pad vref clkp clkn clkdiv_a clkdiv_b qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3
+ vdd_cb vdd_sa vdd_dm vss
xcb   clkp clkn ckp ckn vdd_cb vss clk_buf
cw_cp ckp vss 6f                           $ wire, buffer to sampler A and demux A
cw_cn ckn vss 6f                           $ wire, buffer to sampler B and demux B
cw_in pad vss 15f                          $ wire, bump to both sampler inputs

* samplers on opposite phases
xsa   pad vref ckp da dab vdd_sa vss sampler
xsb   pad vref ckn db dbb vdd_sa vss sampler
cw_da da vss 2f                            $ wire
cw_db db vss 2f                            $ wire

* demux to 150 MHz
xda   da ckp clkdiv_a qa0 qa1 qa2 qa3 vdd_dm vss demux4
xdb   db ckn clkdiv_b qb0 qb1 qb2 qb3 vdd_dm vss demux4
.ends rx_pin
