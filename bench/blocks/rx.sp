sampler and demux4 block testbench
* ==============================================================================
* rx.sp -- sampler and demux4 delay, aperture and load window
* ==============================================================================

.include channel/interposer.spice

* ------------------------------------------------------------------------------
* Stimulus parameters
* ------------------------------------------------------------------------------
* Aperture runs test clk edge 2. The data steps from l1 to l2 at t1 and to l3
* at t2 (source times, 50 % points). Load-window runs send alternating bits and
* raise clkdiv off after clk edges 5 and 8.
.param tcyc   = 1.6667n  tstart = 0.3n   edge = 50p
.param en_clk = 1        en_alt = 0      en_div = 0
.param l1     = 0.2      l2     = 1.6    l3     = 1.6
.param t1     = 1.5n     t2     = 10n
.param off    = 1.0n

vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* The clk inverter matches the output stage of clk_buf, and the clkdiv inverter
* the output stage of div2.
vck   cks  0 pulse({vdd} {vdd*(1-en_clk)} {tstart-30p} 60p 60p {tcyc/2-60p} {tcyc})
rck   cks  ckb 50
xckp  clk  ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckn  clk  ckb 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ck clk  0 6f                                                     $ wire, as in rx_pin
vmsk  clk  clk_s 0
vmdk  clk  clk_d 0

vdv   dvs  0 pwl(0 {vdd}
+ {tstart+4*tcyc+off-30p}    {vdd} {tstart+4*tcyc+off+30p}    {vdd*(1-en_div)}
+ {tstart+4*tcyc+off+1.97n}  {vdd*(1-en_div)} {tstart+4*tcyc+off+2.03n} {vdd}
+ {tstart+7*tcyc+off-30p}    {vdd} {tstart+7*tcyc+off+30p}    {vdd*(1-en_div)}
+ {tstart+7*tcyc+off+1.97n}  {vdd*(1-en_div)} {tstart+7*tcyc+off+2.03n} {vdd})
rdv   dvs  dvb 50
xdvp  clkdiv dvb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdvn  clkdiv dvb 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dv clkdiv 0 5f                                                   $ wire
vmdv  clkdiv clkdiv_d 0

* ------------------------------------------------------------------------------
* Data and reference
* ------------------------------------------------------------------------------
* The two data sources add. The pad sees 50 ohm and its 150 fF, about what the
* far end of the interposer presents to fast kickback.
va    das  dab pwl(0 {l1} {t1-edge/2} {l1} {t1+edge/2} {l2} {t2-edge/2} {l2} {t2+edge/2} {l3}) ac 1
vb    dab  0   pulse({0.7*en_alt} {-0.7*en_alt} {tstart+tcyc/2} {edge} {edge} {tcyc-edge} {2*tcyc})
rda   das  pad 50
xpad  pad  vdd  pad_esd
vmin  pad  in_s 0

vrf   rfs  0 {vdd/2}
rrf   rfs  ref 1k
crf   ref  0 1p

* ------------------------------------------------------------------------------
* Sampler and demux4
* ------------------------------------------------------------------------------
xs    in_s ref clk_s q qb vdd 0 sampler
cw_q  q    0 2f                                                     $ wire
cw_qb qb   0 2f                                                     $ wire
xd    q clk_d clkdiv_d q0 q1 q2 q3 vdd 0 demux4
cl_0  q0   0 5f                                                     $ RTL flop input and wire
cl_1  q1   0 5f
cl_2  q2   0 5f
cl_3  q3   0 5f

.control
* state kept across runs
let vh        = 0.9
let tnom      = 0.3e-9 + 1.6667e-9
let xval      = 0
let lnew      = 0
let lold      = 0
let d0        = 0
let lo        = 0
let hi        = 0
let mid       = 0
let ok        = 0
let tchk      = 0
let tfrom     = 0
let tto       = 0
let su_meas   = 0
let ho_meas   = 0
let setup     = -1
let hold      = -1
let dly_rise  = 0
let dly_fall  = 0
let dly_small = 0
let charge_s  = 0
let charge_d  = 0
let charge_v  = 0
let vin0      = 0
let vref0     = 0
let kick_in   = 0
let kick_ref  = 0
let flip0     = 0
let flip1     = 0
let vprev     = 0
let early     = 0
let late      = 0
let e_meas    = 0
let l_meas    = 0
let bad       = 0

* ------------------------------------------------------------------------------
* Input capacitance at reset
* ------------------------------------------------------------------------------
op
let vh = v(vdd) / 2
ac lin 1 600meg 600meg
let cin_in_ff = real(imag(i(vmin) / v(in_s)) / (2 * pi * 600e6) * 1e15)
echo "cin_in_ff = $&cin_in_ff"

* ------------------------------------------------------------------------------
* Delay, setup and hold for both data polarities
* ------------------------------------------------------------------------------
* Setup and hold are data-to-clk times at 10 % push-out of clk to q, with a
* full-swing step (0.2 V to 1.6 V) against the reference at vdd/2. A search
* that never passes leaves 1 ns, so the failure shows in the figures.
foreach pol 1 0
  let xval = $pol
  let lnew = 0.2 + 1.4 * xval
  let lold = 1.8 - lnew

  * delay with settled data
  alterparam l1 = $&lold
  alterparam l2 = $&lnew
  alterparam l3 = $&lnew
  let tchk = tnom - 0.6e-9
  alterparam t1 = $&tchk
  alterparam t2 = 10n
  reset
  tran 5p 3.2n
  meas tran tclk2 when v(clk_s)=$&vh rise=2 > /dev/null
  if xval gt 0.5
    meas tran tq when v(q)=$&vh rise=1 td=$&tclk2 > /dev/null
    let d0 = tq - tclk2
    let dly_rise = d0
  else
    meas tran tq when v(q)=$&vh fall=1 td=$&tclk2 > /dev/null
    let d0 = tq - tclk2
    let dly_fall = d0
  end
  let tfrom = tclk2 - 0.15e-9
  let tto = tclk2 + 0.35e-9
  meas tran qs integ i(vmsk) from=$&tfrom to=$&tto > /dev/null
  meas tran qd integ i(vmdk) from=$&tfrom to=$&tto > /dev/null
  let charge_s = qs
  let charge_d = qd

  * setup: data goes from old to new mid before clk edge 2
  let su_meas = 1e-9
  let lo = -0.4e-9
  let hi = 0.3e-9
  repeat 9
    let mid = (lo + hi) / 2
    let tchk = tnom - mid
    alterparam t1 = $&tchk
    reset
    tran 5p 3.2n
    meas tran tclk2 when v(clk_s)=$&vh rise=2 > /dev/null
    meas tran tcross when v(in_s)=$&vh cross=1 > /dev/null
    let tchk = tclk2 + 1.1 * d0
    meas tran vq find v(q) at=$&tchk > /dev/null
    let ok = (vq gt vh) * xval + (vq lt vh) * (1 - xval)
    if ok gt 0.5
      let hi = mid
      let su_meas = tclk2 - tcross
    else
      let lo = mid
    end
  end
  if su_meas gt setup
    let setup = su_meas
  end

  * hold: data is new from 0.7 ns before clk edge 2 until mid after it
  alterparam l3 = $&lold
  let tchk = tnom - 0.7e-9
  alterparam t1 = $&tchk
  let ho_meas = 1e-9
  let lo = -0.2e-9
  let hi = 0.5e-9
  repeat 9
    let mid = (lo + hi) / 2
    let tchk = tnom + mid
    alterparam t2 = $&tchk
    reset
    tran 5p 3.2n
    meas tran tclk2 when v(clk_s)=$&vh rise=2 > /dev/null
    meas tran tcross when v(in_s)=$&vh cross=2 > /dev/null
    let tchk = tclk2 + 1.1 * d0
    meas tran vq find v(q) at=$&tchk > /dev/null
    let ok = (vq gt vh) * xval + (vq lt vh) * (1 - xval)
    if ok gt 0.5
      let hi = mid
      let ho_meas = tcross - tclk2
    else
      let lo = mid
    end
  end
  if ho_meas gt hold
    let hold = ho_meas
  end
end

* ------------------------------------------------------------------------------
* Kickback with the input 20 mV above the reference
* ------------------------------------------------------------------------------
let lnew = vh + 0.02
alterparam l1 = $&lnew
alterparam l2 = $&lnew
alterparam l3 = $&lnew
reset
tran 5p 5.4n
let vin0 = v(in_s)[0]
let vref0 = v(ref)[0]
meas tran inmax max v(in_s) from=2n to=5.3n > /dev/null
meas tran inmin min v(in_s) from=2n to=5.3n > /dev/null
meas tran refmax max v(ref) from=2n to=5.3n > /dev/null
meas tran refmin min v(ref) from=2n to=5.3n > /dev/null
let kick_in = 1000 * (inmax - vin0)
if vin0 - inmin gt inmax - vin0
  let kick_in = 1000 * (vin0 - inmin)
end
let kick_ref = 1000 * (refmax - vref0)
if vref0 - refmin gt refmax - vref0
  let kick_ref = 1000 * (vref0 - refmin)
end

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* Edge 1 decides a large input of either sign, edge 2 is searched for its
* trip point. The difference between the two trip points is the memory.
foreach prev 1 0
  let vprev = vh - 0.1 + 0.2 * $prev
  alterparam l1 = $&vprev
  let tchk = tnom - 0.6e-9
  alterparam t1 = $&tchk
  alterparam t2 = 10n
  let lo = vh - 0.032
  let hi = vh + 0.032
  repeat 9
    let mid = (lo + hi) / 2
    alterparam l2 = $&mid
    alterparam l3 = $&mid
    reset
    tran 5p 3.2n
    meas tran tclk2 when v(clk_s)=$&vh rise=2 > /dev/null
    let tchk = tclk2 + 0.8e-9
    meas tran vq find v(q) at=$&tchk > /dev/null
    if vq gt vh
      let hi = mid
    else
      let lo = mid
    end
  end
  if $prev gt 0
    let flip1 = (lo + hi) / 2
  else
    let flip0 = (lo + hi) / 2
  end
end

* ------------------------------------------------------------------------------
* Delay at 5 mV overdrive about the trip point
* ------------------------------------------------------------------------------
foreach pol 1 0
  let xval = $pol
  let lnew = (flip0 + flip1) / 2 - 0.005 + 0.01 * xval
  let lold = 2 * (flip0 + flip1) / 2 - lnew
  alterparam l1 = $&lold
  alterparam l2 = $&lnew
  alterparam l3 = $&lnew
  let tchk = tnom - 0.6e-9
  alterparam t1 = $&tchk
  alterparam t2 = 10n
  reset
  tran 5p 3.2n
  meas tran tclk2 when v(clk_s)=$&vh rise=2 > /dev/null
  if xval gt 0.5
    meas tran tq when v(q)=$&vh rise=1 td=$&tclk2 > /dev/null
  else
    meas tran tq when v(q)=$&vh fall=1 td=$&tclk2 > /dev/null
  end
  let d0 = tq - tclk2
  if d0 gt dly_small
    let dly_small = d0
  end
end

* ------------------------------------------------------------------------------
* Demux load window
* ------------------------------------------------------------------------------
* Alternating bits make every register bit change at every clk edge, so a
* clkdiv edge that comes too early or too late loads a wrong word. The words
* after clk edges 5 and 8 are 1010 and 0101 (q0 first).
alterparam en_alt = 1
alterparam en_div = 1
alterparam l1 = 0.9
alterparam l2 = 0.9
alterparam l3 = 0.9

* earliest clkdiv edge
let e_meas = 1e-9
let lo = 0
let hi = 0.6e-9
repeat 7
  let mid = (lo + hi) / 2
  alterparam off = $&mid
  reset
  tran 5p 15.5n
  meas tran tc5 when v(clk_d)=$&vh rise=5 > /dev/null
  meas tran tv1 when v(clkdiv_d)=$&vh rise=1 > /dev/null
  meas tran tv2 when v(clkdiv_d)=$&vh rise=2 > /dev/null
  let tchk = tv1 + 1e-9
  meas tran a0 find v(q0) at=$&tchk > /dev/null
  meas tran a1 find v(q1) at=$&tchk > /dev/null
  meas tran a2 find v(q2) at=$&tchk > /dev/null
  meas tran a3 find v(q3) at=$&tchk > /dev/null
  let tchk = tv2 + 1e-9
  meas tran b0 find v(q0) at=$&tchk > /dev/null
  meas tran b1 find v(q1) at=$&tchk > /dev/null
  meas tran b2 find v(q2) at=$&tchk > /dev/null
  meas tran b3 find v(q3) at=$&tchk > /dev/null
  let bad = (a0 lt vh) + (a1 gt vh) + (a2 lt vh) + (a3 gt vh) + (b0 gt vh) + (b1 lt vh) + (b2 gt vh) + (b3 lt vh)
  if bad gt 0.5
    let lo = mid
  else
    let hi = mid
    let e_meas = tv1 - tc5
  end
end
let early = e_meas

* latest clkdiv edge
let l_meas = 0
let lo = 1.2e-9
let hi = 2.2e-9
repeat 7
  let mid = (lo + hi) / 2
  alterparam off = $&mid
  reset
  tran 5p 15.5n
  meas tran tc5 when v(clk_d)=$&vh rise=5 > /dev/null
  meas tran tv1 when v(clkdiv_d)=$&vh rise=1 > /dev/null
  meas tran tv2 when v(clkdiv_d)=$&vh rise=2 > /dev/null
  let tchk = tv1 + 1e-9
  meas tran a0 find v(q0) at=$&tchk > /dev/null
  meas tran a1 find v(q1) at=$&tchk > /dev/null
  meas tran a2 find v(q2) at=$&tchk > /dev/null
  meas tran a3 find v(q3) at=$&tchk > /dev/null
  let tchk = tv2 + 1e-9
  meas tran b0 find v(q0) at=$&tchk > /dev/null
  meas tran b1 find v(q1) at=$&tchk > /dev/null
  meas tran b2 find v(q2) at=$&tchk > /dev/null
  meas tran b3 find v(q3) at=$&tchk > /dev/null
  let bad = (a0 lt vh) + (a1 gt vh) + (a2 lt vh) + (a3 gt vh) + (b0 gt vh) + (b1 lt vh) + (b2 gt vh) + (b3 lt vh)
  if bad gt 0.5
    let hi = mid
  else
    let lo = mid
    let l_meas = tv1 - tc5
  end
end
let late = l_meas
let tfrom = tv1 - 0.15e-9
let tto = tv1 + 0.35e-9
meas tran qv integ i(vmdv) from=$&tfrom to=$&tto > /dev/null
let charge_v = qv

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let dly_rise_ps      = dly_rise * 1e12
let dly_fall_ps      = dly_fall * 1e12
let dly_small_ps     = dly_small * 1e12
let setup_ps         = setup * 1e12
let hold_ps          = hold * 1e12
let aperture_ps      = (setup + hold) * 1e12
let kick_in_mv       = kick_in
let kick_ref_mv      = kick_ref
let hysteresis_mv    = 1000 * (flip0 - flip1)
let trip_mv          = 1000 * ((flip0 + flip1) / 2 - vh)
let cclk_sampler_ff  = charge_s / (2 * vh) * 1e15
let cclk_demux_ff    = charge_d / (2 * vh) * 1e15
let cclkdiv_demux_ff = charge_v / (2 * vh) * 1e15
let load_early_ns    = early * 1e9
let load_late_ns     = late * 1e9
let load_setup_ns    = 0.35 - early * 1e9
let load_hold_ns     = late * 1e9 - 1.45
echo "dly_rise_ps = $&dly_rise_ps"
echo "dly_fall_ps = $&dly_fall_ps"
echo "dly_small_ps = $&dly_small_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "aperture_ps = $&aperture_ps"
echo "kick_in_mv = $&kick_in_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_mv = $&trip_mv"
echo "cclk_sampler_ff = $&cclk_sampler_ff"
echo "cclk_demux_ff = $&cclk_demux_ff"
echo "cclkdiv_demux_ff = $&cclkdiv_demux_ff"
echo "load_early_ns = $&load_early_ns"
echo "load_late_ns = $&load_late_ns"
echo "load_setup_ns = $&load_setup_ns"
echo "load_hold_ns = $&load_hold_ns"
.endc
.end
