I-DAC differential nonlinearity at a fixed rail
* ==============================================================================
* idac_dnl.sp -- I-DAC steps and DNL over all 128 codes
* ==============================================================================

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The code is swept as one voltage and split into its seven bits, so a single
* DC sweep visits every code. vring sits at the locked rail of the trainable
* codes at tt (1.10 V). The locked rail is about 1.24 V at ss and 1.00 V at ff
* (ilo bench), and signoff sim --at vring=V sets it there.
.param vring = 1.1

vdd   vdd    0  {vdd}
vrl   vring  0  {vring}
vcode code   0  0

bb0   b0  0  v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bb1   b1  0  v = {vdd} * (floor((floor(v(code) + 0.5)) / 2)  - 2 * floor((floor(v(code) + 0.5)) / 4))
bb2   b2  0  v = {vdd} * (floor((floor(v(code) + 0.5)) / 4)  - 2 * floor((floor(v(code) + 0.5)) / 8))
bb3   b3  0  v = {vdd} * (floor((floor(v(code) + 0.5)) / 8)  - 2 * floor((floor(v(code) + 0.5)) / 16))
bb4   b4  0  v = {vdd} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
bb5   b5  0  v = {vdd} * (floor((floor(v(code) + 0.5)) / 32) - 2 * floor((floor(v(code) + 0.5)) / 64))
bb6   b6  0  v = {vdd} * (floor((floor(v(code) + 0.5)) / 64) - 2 * floor((floor(v(code) + 0.5)) / 128))

xdac  b0 b1 b2 b3 b4 b5 b6 vring vdd 0 idac

* ------------------------------------------------------------------------------
* Sweep and figures
* ------------------------------------------------------------------------------
* dnl_worst_lsb is the largest |step / mean step - 1|, dnl_code the lower code
* of that step, and step_ratio the largest step over the mean step. Every
* code's current goes to idac_dnl.txt for the phase scaling.
.control
dc vcode 0 127 1
let current_ua = vrl#branch * 1e6
let lsb_ua = (current_ua[127] - current_ua[0]) / 127
let dnl = vector(127)
let step_ratio = 0
let dnl_worst_lsb = 0
let dnl_code = 0
let k = 0
while k < 127
  let dnl[k] = (current_ua[k + 1] - current_ua[k]) / lsb_ua - 1
  if abs(dnl[k]) > dnl_worst_lsb
    let dnl_worst_lsb = abs(dnl[k])
    let dnl_code = k
  end
  if dnl[k] + 1 > step_ratio
    let step_ratio = dnl[k] + 1
  end
  let k = k + 1
end
print lsb_ua
print dnl_worst_lsb
print dnl_code
print step_ratio
set filetype=ascii
set wr_singlescale
set wr_vecnames
wrdata idac_dnl.txt current_ua
.endc
.end
