channel pulse response and S21 of the victim line
* ==============================================================================
* channel_pulse.sp -- victim pulse response and S21 for the FFT check
* ==============================================================================

.include channel/interposer.spice

vs   src 0 dc 0 ac 1 PULSE(0 1 100p 30p 30p 400p)
rs   src a2 50
rt1a a1 0 50
rt3a a3 0 50
xch  a1 a2 a3 b1 b2 b3 interposer3
rl   b2 0 50
rt1b b1 0 50
rt3b b3 0 50

.control
set wr_singlescale
set wr_vecnames
ac lin 4000 10meg 40g
let h = v(b2)
wrdata channel_ac.txt h
tran 1p 20n
wrdata channel_tran.txt v(b2)
.endc
.end
