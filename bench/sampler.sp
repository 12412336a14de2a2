sampler input offset
* ==============================================================================
* sampler.sp -- input offset of one sampler by bisection
* ==============================================================================

* ------------------------------------------------------------------------------
* Sources and loads
* ------------------------------------------------------------------------------
* The input reaches the pad through the interposer from a 100 ohm driver, and
* the reference comes through 1 kohm onto 50 pF, as in the lane. Clock edge 1
* decides an input 100 mV below the reference, and edge 2 is searched for its
* trip point.
.include channel/interposer.spice

.param tcyc  = 1.6667n  tstart = 0.3n  trial = 0

vdd   vdd  0 {vdd}

vck   cks  0 pulse({vdd} 0 {tstart-30p} 60p 60p {tcyc/2-60p} {tcyc})
rck   cks  ckb 50
xckp  clk  ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the clk_buf output stage
xckn  clk  ckb 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ck clk  0 6f                                                                                  $ wire

vin   ins  0 pwl(0 {vdd/2-0.1} {tstart+0.5*tcyc-50p} {vdd/2-0.1} {tstart+0.5*tcyc+50p} {vdd/2+trial})
rin   ins  near 100
* pad diode supply, off the core vdd as in the timing deck
vio   vio  0 {vdd}
xch   near pad vio interposer1

vrf   rfs  0 {vdd/2}
rrf   rfs  ref 1k
crf   ref  0 50p

xs    pad ref clk q qb vdd 0 sampler
xd    q clk 0 d0 d1 d2 d3 vdd 0 demux4
cw_qb qb   0 4f                                                                                  $ wire and a second demux input

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Ten steps over +-64 mV resolve 0.125 mV. The run keeps its mismatch sample
* across reset. The sampler remembers its last decision by less than 0.2 mV,
* so one history is enough.
.control
let lo    = -0.064
let hi    = 0.064
let trial = 0
let vh    = 0
repeat 10
  let trial = (lo + hi) / 2
  alterparam trial = $&trial
  reset
  tran 10p 3.5n
  let vh = v(vdd)[0] / 2
  meas tran q_trial find v(q) at=3.45n > /dev/null
  if q_trial gt vh
    let hi = trial
  else
    let lo = trial
  end
end
let offset_mv = 1000 * (lo + hi) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
