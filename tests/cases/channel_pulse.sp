channel pulse response and S21 of the victim line
* ==============================================================================
* channel_pulse.sp -- victim pulse response and S21 for the FFT check
* ==============================================================================

* kit diode models for the pads' ESD pair, typical corner
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include channel/interposer.spice

vio  vio 0 1.8

vs   src 0 dc 0 ac 1 PULSE(0 1 100p 30p 30p 400p)
rs   src a2 50
rt1a a1 0 50
rt3a a3 0 50
xch  a1 a2 a3 b1 b2 b3 vio interposer3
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
