channel loss and pad capacitance
* ==============================================================================
* channel.sp -- interposer S21 loss and pad capacitance
* ==============================================================================

.include channel/interposer.spice

* The ESD diodes make the pads' capacitance depend on bias. Every line and pad
* sits at vdd/2, the middle of the signal swing, where the diode pair is near
* its smallest, so neither figure is read at a flattering bias.
vio  vio 0 {vdd}
vmid mid 0 {vdd/2}

* ------------------------------------------------------------------------------
* Victim S21 in a 50 ohm reference, neighbours terminated
* ------------------------------------------------------------------------------
vs   src mid dc 0 ac 1
rs   src a2 50
rt1a a1 mid 50
rt3a a3 mid 50
xch  a1 a2 a3 b1 b2 b3 vio interposer3
rl   b2 mid 50
rt1b b1 mid 50
rt3b b3 mid 50

* ------------------------------------------------------------------------------
* Pad capacitance from its admittance
* ------------------------------------------------------------------------------
vp   pad 0 dc {vdd/2} ac 1
xpad pad vio pad_esd

.control
ac lin 1 600meg 600meg
let s21 = 2 * v(b2) / v(src)
let loss = real(-db(s21))
let cpad = real(-imag(i(vp)) / (2 * pi * 600e6) * 1e15)
echo "loss_db = $&loss"
echo "pad_cap_ff = $&cpad"
.endc
.end
