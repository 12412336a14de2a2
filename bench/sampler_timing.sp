sampler setup and hold against its local clock
* ==============================================================================
* sampler_timing.sp -- sampler setup and hold against clk_local
* ==============================================================================

.include channel/interposer.spice

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Setup and hold are times from the pad's vdd/2 crossing to the clk_local edge
* at which a full-swing step is still decided right with at most 10 % push-out
* of clk_local to q. Push-out is read at the latch outputs set and clear, which
* reset every cycle, so a test that follows a failed one is still judged.
*
* Clock edge 0 settles the sampler, and edges 1 and 2 decide settled data (1,
* then 0) for the nominal delays. From edge 3 on, each group of four edges tests
* setup of a rising and of a falling step, then hold of a high and of a low bit.
* Every group moves its tested data edges one step closer to clk_local, so one
* transient sweeps setup from 40 to -36 ps and hold from 144 to 30 ps, wide
* enough for the extracted sampler's hold at ss. A limit outside that window
* makes the measurement fail rather than clip. The control section sets the
* values below.
.param tcyc  = 1.6667n  tstart = 0.3n   tedge  = 100p
.param dclk  = 0.2n     ddata  = 0.08n
.param setup_first = 40p  setup_step = 4p  hold_first = 144p  hold_step = 6p

vdd   vdd  0 {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* clk_buf as in the lane. The unused half carries one sampler and one demux4
* clock pin and wire.
vckp  ckps 0 pulse(0 {vdd} {tstart-30p} 60p 60p {tcyc/2-60p} {tcyc})
vckn  ckns 0 pulse({vdd} 0 {tstart-30p} 60p 60p {tcyc/2-60p} {tcyc})
rckp  ckps inp 50
rckn  ckns inn 50
xcb   inp inn clk clkn vdd 0 clk_buf
cw_ck clk  0 6f                                                     $ wire, buffer to sampler and demux
cl_cn clkn 0 33f

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Four sources in series with 100 ps edges drive the line through 100 ohm. They
* are timed so that the pad crosses vdd/2 at the offsets wanted from clk_local
* (dclk and ddata are the clock and data path delays).
* vdr makes the reference bits, vds the setup steps (period 4 tcyc plus the
* setup step), vdh the two-bit window of the hold tests and vdk the hold steps
* inside it (period 4 tcyc less the hold step).
vdr   dr   0   pulse(0 {vdd} {tstart+0.5*tcyc+dclk-ddata-tedge/2} {tedge} {tedge} {tcyc-tedge} 1)
vds   ds   dr  pulse(0 {vdd} {tstart+3*tcyc+dclk-setup_first-ddata-tedge/2} {tedge} {tedge} {tcyc-tedge} {4*tcyc+setup_step})
vdh   dh   ds  pulse(0 {vdd} {tstart+4.5*tcyc+dclk-ddata-tedge/2} {tedge} {tedge} {2*tcyc-tedge} {4*tcyc})
vdk   dsrc dh  pulse(0 {-vdd} {tstart+5*tcyc+dclk+hold_first-ddata-tedge/2} {tedge} {tedge} {tcyc-tedge} {4*tcyc-hold_step})
rdat  dsrc near 100

* The pad diodes get a source of their own. On the core vdd, ngspice 45 stopped
* with a time step too small at tt once the clock buffer was on the same source.
vio   vio  0 {vdd}
xch   near pad vio interposer1

vrf   rfs  0 {vdd/2}
rrf   rfs  ref 1k
crf   ref  0 50p

* ------------------------------------------------------------------------------
* Sampler and demux4
* ------------------------------------------------------------------------------
xs    pad ref clk q qb vdd 0 sampler
xd    q clk 0 d0 d1 d2 d3 vdd 0 demux4
cw_qb qb   0 4f                                                     $ wire and a second demux input

.control
* sweep plan
let period      = 1.6667e-9
let start       = 0.3e-9
let groups      = 20
let setup_first = 40e-12
let setup_step  = 4e-12
let hold_first  = 144e-12
let hold_step   = 6e-12

* clock and data path delays at this corner
tran 10p 2.5n
let vh = v(vdd)[0] / 2
meas tran t_src_clk  when v(ckps)=$&vh rise=2 > /dev/null
meas tran t_local    when v(xs.clk_local)=$&vh rise=2 > /dev/null
meas tran t_src_data when v(dsrc)=$&vh rise=1 > /dev/null
meas tran t_pad      when v(pad)=$&vh rise=1 > /dev/null
let dclk  = t_local - t_src_clk
let ddata = t_pad - t_src_data

* sweep
alterparam tcyc        = $&period
alterparam tstart      = $&start
alterparam dclk        = $&dclk
alterparam ddata       = $&ddata
alterparam setup_first = $&setup_first
alterparam setup_step  = $&setup_step
alterparam hold_first  = $&hold_first
alterparam hold_step   = $&hold_step
reset
let stop = start + (3 + 4 * groups) * period
tran 5p $&stop
* waveform for build/bin/aperture
set wr_singlescale
set wr_vecnames
wrdata sampler_timing.txt v(clk) v(xs.clk_local) v(pad) v(xs.set) v(xs.clear) v(q)
.endc
.end
