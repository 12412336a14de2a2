# ==============================================================================
# tap_mux.tcl -- layout of the differential 4:1 ring tap mux
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tap_mux.tcl
#
# The four legs are columns 8.4 um wide side by side, leg 0 at the left, each
# drawn by one loop body and stacked in five tiers. From the bottom up:
#
#   tier 0   the four input pairs, over the band of phase tracks
#   tier 1   the mirror feeds and the tail
#   tier 2   the diode loads, sinks, mirror diodes and sources
#   tier 3   the two tristate stacks, under the busp and busn tracks
#   tier 4   the select decode
#
# Every tier but the first is one NMOS row under one PMOS row, with a band of
# met3 gate tracks between them and a met3 drain band beside each row. A net
# that leaves its band climbs a met4 spine at its own place in the column.
# The restore chain sits to the right of the legs, in the frame of tier 3, so
# that the bus tracks run straight into it. The tails' beta multiplier and its
# start-up take a tier of their own below the restore chain.
#
# The eight input devices sit side by side at the left of tier 0, at a
# 1.75 um pitch with their tap rings abutting, so each phase track spans only
# the pairs (13.7 um, against 29 um when each pair sat under its own leg).
# The tracks are 0.14 um met2 at the ring's own 1.2 um pitch, because met2 is
# thinner than met3 and couples less to its neighbours, and no shield runs
# beside any phase. A vss track closes each end of the bundle, so that ph0 and
# ph7 see a neighbour as the others do. Every met1 riser crosses all eight
# phase tracks, so every phase carries the same wire, the same crossings and
# the same gate area.
#
# dp, dn and tail of each pair reach the spines of their leg on met2 runs in
# tier 0, up to 16 um long for leg 3. dp and dn cost about 3 ps of delay a fF
# at ss, so no run crosses another, and leg 0, whose pair sits under its own
# column, carries dummy runs that bring its delay closer to the other legs.
#
# Narrow legs keep the bus short. It runs on two 0.3 um met3 tracks 2.4 um
# apart, over the vdd rail of the tristates, where no leg output passes under
# it. Only static decode wires and the bus spines cross it. The en spine runs
# between the busp and op spines, because op of the legs not selected, coupled
# into busp, shows as tap spacing.

set out "build/gds/tap_mux.gds"
file mkdir [file dirname $out]

drc off
snap internal
load tap_mux -force
select top cell

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# m1 to m2 cut, centred, with both pads long in y
proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m3 cut with both pads, centred
proc via2 {x y} {
    rect m2   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect m3   [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m3 to m4 cut with both pads, centred
proc via3 {x y} {
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4   [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A single-finger transistor from the kit's generator, placed with its origin
# at (x, y), inside its own tap ring, as in the ring's layout script. The
# returned dict holds the centres of the two diffusion strips (left, right),
# the gate contact, and the diffusion and ring extents for nf = 1.
proc fet {name model w l x y gate body} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p topc    [expr {$gate eq "top"}]
    dict set p botc    [expr {$gate eq "bottom"}]
    dict set p viagt   [expr {$body eq "top" ? 100 : 0}]
    dict set p viagb   [expr {$body eq "bottom" ? 100 : 0}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name {*}$p

    set pmos [string match "*pfet*" $model]
    set left  [expr {$x + 0.57}]
    set right [expr {$x + 0.86 + $l}]
    set gx    [expr {($left + $right) / 2.0}]
    if {$gate eq "bottom"} {
        set dbot [expr {$y + ($pmos ? 0.835 : 0.785)}]
        set dtop [expr {$dbot + $w}]
        set gy   [expr {$y + ($pmos ? 0.515 : 0.51)}]
        set rtop [expr {$dtop + 0.56}]
    } else {
        set dbot [expr {$y + 0.475}]
        set dtop [expr {$dbot + $w}]
        set gy   [expr {$dtop + ($pmos ? 0.32 : 0.275)}]
        set rtop [expr {$dtop + ($pmos ? 0.92 : 0.87)}]
    }
    return [dict create pmos $pmos left $left right $right gx $gx gy $gy w $w l $l \
                dbot $dbot dtop $dtop rbot [expr {$y - 0.085}] rtop $rtop \
                rleft [expr {$x - 0.085}] rright [expr {$right + 0.655}]]
}

# ------------------------------------------------------------------------------
# Tiers
# ------------------------------------------------------------------------------
#
# A tier is set by the top of its NMOS diffusion (yn), its number of gate
# tracks and its widest NMOS and PMOS. The procs below draw in the current
# tier. Gate tracks and drain tracks are at a 0.8 um pitch.

proc tier {yn ng wn wp} {
    set ::yn    $yn
    set ::ym0   [expr {$yn + 0.9}]
    set ::yp    [expr {$yn + 0.9 + 0.8 * ($ng - 1) + 1.1}]
    set ::yt0   [expr {$::yp + 1.7}]
    set ::yb0   [expr {$yn - 1.0}]
    set ::y_vss [expr {$yn - $wn - 0.4}]             ;# top of the vss rail
    set ::y_vdd [expr {$::yp + 0.835 + $wp + 0.365}] ;# bottom of the vdd rail
}
proc ym {t} { return [expr {$::ym0 + 0.8 * $t}] }
proc yt {j} { return [expr {$::yt0 + 0.8 * $j}] }
proc yb {j} { return [expr {$::yb0 - 0.8 * $j}] }

# lowest NMOS diffusion top that clears a tier whose highest drawing is at top
proc next_yn {top nb wn} {
    return [expr {$top + 0.8 + max(1.0 + 0.8 * ($nb - 1) + 0.21, $wn + 0.95)}]
}

# ------------------------------------------------------------------------------
# Device and wiring procs
# ------------------------------------------------------------------------------

# PMOS in the row: gate at the bottom, body metal at the top
proc pfet {name w l x} {
    return [fet $name sky130_fd_pr__pfet_01v8 $w $l $x $::yp bottom top]
}

# NMOS in the row: diffusion tops aligned at yn, gate at the top
proc nfet {name w l x} {
    return [fet $name sky130_fd_pr__nfet_01v8 $w $l $x [expr {$::yn - 0.475 - $w}] top bottom]
}

proc is_pmos {d} { return [dict get $d pmos] }

proc strip_x {d side} {
    return [dict get $d [expr {$side eq "L" ? "left" : "right"}]]
}

# source strip to its rail
proc to_rail {d side rail} {
    set x [strip_x $d $side]
    if {[is_pmos $d]} {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $d dtop] - 0.05}] [expr {$x + 0.115}] [expr {$rail + 0.05}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$rail - 0.05}] [expr {$x + 0.115}] [expr {[dict get $d dbot] + 0.05}]
    }
}

# body metal to the rail, for a device whose source is off the rail
proc body_tie {d rail} {
    set gx [dict get $d gx]
    if {[is_pmos $d]} {
        rect m1 [expr {$gx - 0.115}] [expr {[dict get $d rtop] - 0.2}] [expr {$gx + 0.115}] [expr {$rail + 0.05}]
    } else {
        rect m1 [expr {$gx - 0.115}] [expr {$rail - 0.05}] [expr {$gx + 0.115}] [expr {[dict get $d rbot] + 0.2}]
    }
}

# diffusion strip up (PMOS) or down (NMOS) to a met3 track at y
proc dstub {d side y} {
    set x [strip_x $d $side]
    set w [dict get $d w]
    if {[is_pmos $d]} {
        set yv [expr {[dict get $d dbot] + min(0.3, $w / 2.0)}]
    } else {
        set yv [expr {[dict get $d dtop] - min(0.3, $w / 2.0)}]
    }
    via1 $x $yv
    rect m2 [expr {$x - 0.13}] [expr {min($yv, $y)}] [expr {$x + 0.13}] [expr {max($yv, $y)}]
    via2 $x $y
}

# gate contact to a met3 track at y; the cut sits off the diffusion side
proc gstub {d y} {
    set x [dict get $d gx]
    set yv [expr {[dict get $d gy] + ([is_pmos $d] ? -0.03 : 0.05)}]
    via1 $x $yv
    rect m2 [expr {$x - 0.13}] [expr {min($yv, $y)}] [expr {$x + 0.13}] [expr {max($yv, $y)}]
    via2 $x $y
}

# first metal across the gap between two neighbouring diffusion strips
proc link {d1 side1 d2 side2} {
    set ylo [expr {max([dict get $d1 dbot], [dict get $d2 dbot])}]
    set yhi [expr {min([dict get $d1 dtop], [dict get $d2 dtop])}]
    set y [expr {($ylo + $yhi) / 2.0}]
    rect m1 [strip_x $d1 $side1] [expr {$y - 0.115}] [strip_x $d2 $side2] [expr {$y + 0.115}]
    return $y
}

# first metal between the gate contacts of two neighbours
proc glink {d1 d2} {
    set y [dict get $d1 gy]
    rect m1 [dict get $d1 gx] [expr {$y - 0.115}] [dict get $d2 gx] [expr {$y + 0.115}]
}

# gate contact to its own drain strip
proc diode {d side} {
    set x  [strip_x $d $side]
    set gx [dict get $d gx]
    set gy [dict get $d gy]
    # a long gate's contact is wide, so the joint covers it up to the gate's centre
    set reach [expr {[dict get $d l] > 0.2 ? 0.13 : -0.095}]
    if {$side eq "L"} {
        set x1 [expr {$x - 0.115}]
        set x2 [expr {max($x + 0.115, $gx + $reach)}]
    } else {
        set x1 [expr {min($x - 0.115, $gx - $reach)}]
        set x2 [expr {$x + 0.115}]
    }
    if {[is_pmos $d]} {
        rect m1 $x1 [expr {$gy - 0.115}] $x2 [expr {[dict get $d dbot] + 0.1}]
    } else {
        rect m1 $x1 [expr {[dict get $d dtop] - 0.1}] $x2 [expr {$gy + 0.115}]
    }
}

# met3 track between two cut centres, as tall as a via2 pad so that no
# notch opens between two cuts on one track
proc track {y x1 x2 {h 0.42}} {
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$y - $h / 2.0}] [expr {max($x1, $x2) + 0.25}] [expr {$y + $h / 2.0}]
}

# met4 spine through the tracks at each y
proc stitch {x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.15}] [expr {$lo - 0.23}] [expr {$x + 0.15}] [expr {$hi + 0.23}]
    foreach y $ys { via3 $x $y }
}

# a local net: met3 tracks at each y from its spine at xs to every x listed
# for that y, then the spine through them
proc net {xs spans} {
    set ys {}
    foreach {y ends} $spans {
        set all [concat [list $xs] $ends]
        track $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
        if {[lsearch $ys $y] < 0} { lappend ys $y }
    }
    stitch $xs $ys
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set dev_pitch 2.1        ;# device pitch in a row; rings 0.35 um apart
set leg_pitch [expr {4 * $dev_pitch}]
set x0        0.45       ;# origin of leg 0
set x_edge    0.0        ;# left edge, where the phase pins sit
set x_vss     [expr {$x0 + 4 * $leg_pitch + 1.0}]   ;# met2 vss strap
set x_vdd     [expr {$x0 + 4 * $leg_pitch + 2.2}]   ;# met1 vdd strap
set axis      [expr {$x_vdd + 14.3}]                 ;# mirror axis of the restore halves

# phase band: ph(k) at y_ph + 1.2 k, a vss track below ph0 and above ph7
set dy_ph     1.2
set y_ph      1.2
set pair_dev   1.75      ;# device pitch of the input pairs; rings abut
set pair_pitch [expr {2 * $pair_dev}]
set x_ph1     [expr {$x0 + 3 * $pair_pitch + $pair_dev + 0.79}]  ;# last riser

# spines, as offsets in a leg
array set spine {
    dp   0.4   tail 1.2   en   1.37  op   2.4   mp   3.2   dn   4.0
    mn   4.8   on   5.6   enb  6.4   busp 0.57  busn 7.31  inv  7.6
}

# tier frames, bottom up: NMOS diffusion top, gate tracks, widest NMOS and PMOS
proc frame {name yn ng wn wp top_extra} {
    upvar #0 $name t
    tier $yn $ng $wn $wp
    array set t [list args [list $yn $ng $wn $wp] yn $yn yp $::yp y_vss $::y_vss y_vdd $::y_vdd \
                     top [expr {max($::y_vdd + 0.6, $::yt0 + $top_extra)}]]
}
proc use {name} {
    upvar #0 $name t
    tier {*}$t(args)
}

set y_top_ph [expr {$y_ph + 8 * $dy_ph}]
frame T0 [expr {$y_top_ph + 0.3 - 2.0}] 1 0 2 9.85
frame T1 [next_yn $T0(top) 1 1]    3 1    4    0.25
frame T2 [next_yn $T1(top) 1 2]    4 2    4    0.25
frame T3 [next_yn $T2(top) 2 2]    5 2    4    6.65
frame T4 [next_yn $T3(top) 1 0.42] 5 0.42 1.68 0.25

# ------------------------------------------------------------------------------
# Rails, straps and wells
# ------------------------------------------------------------------------------
#
# Each tier has its own rails across the legs. The vdd rails end on a met1
# strap, and the vss rails stop short of it on a met2 strap, which steps over
# the vdd rails.

set y_vdd_r   [expr {$T3(yp) + 13.2}]                ;# bottom of the restore's vdd rail
set y_vss_r   [expr {$T3(yn) - 6.4}]                 ;# top of the restore's vss rail
set y_top_vdd [expr {max($T4(y_vdd), $y_vdd_r) + 0.55}]
rect m1 [expr {$x_vdd - 0.25}] $T0(y_vdd) [expr {$x_vdd + 0.25}] $y_top_vdd
rect m2 [expr {$x_vss - 0.2}] [expr {$y_ph - $dy_ph - 0.2}] [expr {$x_vss + 0.2}] $T4(y_vss)

foreach name {T0 T1 T2 T3 T4} {
    array set f [array get $name]
    rect m1 [expr {$x0 - 0.3}] $f(y_vdd) [expr {$x_vdd + 0.25}] [expr {$f(y_vdd) + 0.55}]
    rect nwell [expr {$x0 - 0.35}] [expr {$f(yp) - 0.265}] [expr {$x0 + 4 * $leg_pitch - 0.3}] [expr {$f(y_vdd) + 0.6}]
    if {$name ne "T0"} {
        rect m1 [expr {$x0 - 0.3}] [expr {$f(y_vss) - 0.55}] [expr {$x_vss + 0.2}] $f(y_vss)
        via1 $x_vss [expr {$f(y_vss) - 0.275}]
    }
}

# ------------------------------------------------------------------------------
# Phase tracks
# ------------------------------------------------------------------------------
#
# Both end tracks run on to the vss strap. Only the ends beyond the last riser
# differ from the phase tracks, and no phase runs beside them there.

for {set k 0} {$k < 8} {incr k} {
    set y [expr {$y_ph + $k * $dy_ph}]
    rect m2 $x_edge [expr {$y - 0.07}] [expr {$x_ph1 + 0.25}] [expr {$y + 0.07}]
}
foreach y [list [expr {$y_ph - $dy_ph}] $y_top_ph] {
    rect m2 $x_edge [expr {$y - 0.07}] $x_vss [expr {$y + 0.07}]
}

# gate contact run down past ph0 in met1, cut onto the phase track at y
proc riser {d y} {
    set x [dict get $d gx]
    set yv [expr {[dict get $d gy] - 0.03}]
    set yend [expr {$::y_ph - 0.35}]
    rect m1 [expr {$x - 0.13}] [expr {$yv - 0.16}] [expr {$x + 0.13}] [expr {$yv + 0.16}]
    rect m1 [expr {$x - 0.07}] $yend [expr {$x + 0.07}] $yv
    via1 $x $y
}

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------
#
# Leg k compares ph(k) with ph(k+4). Every leg is drawn by this one body and
# differs only in the phase tracks its inputs drop onto and in the select
# tracks of its decode. NMOS sit half a device pitch right of the PMOS.

# met2 run at y from x1 to a cut onto the spine at x2; a short run is as
# tall as the cut's pad, so that no notch opens between the pad and the stub
proc m2_run {x1 y x2} {
    set h [expr {abs($x1 - $x2) < 1.0 ? 0.2 : 0.07}]
    rect m2 [expr {min($x1, $x2) - 0.07}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.07}] [expr {$y + $h}]
    via2 $x2 $y
}

# drain strip up to its run in met2, then along it to the spine at xs
proc m2_stub {d side y xs} {
    set x  [strip_x $d $side]
    set yv [expr {[dict get $d dbot] + 0.3}]
    via1 $x $yv
    rect m2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] [expr {$y + 0.07}]
    m2_run $x $y $xs
}

# tier 0 tracks of the dp, dn and tail runs of each leg, from its pair to
# its column. Leg 3 takes the lowest three and leg 0 the highest, because
# the runs of a leg pass over the pairs of the legs to its right. In a leg
# the run from the rightmost strip (dn) is the lowest, so no stub crosses a run.
set dummy_run [expr {2 * ($leg_pitch - $pair_pitch)}]
set pair_tracks {
    {dn 10 tail 11 dp 12}
    {dn 6 tail 7  dp 8}
    {dn 3 tail 4  dp 5}
    {dn 0 tail 1  dp 2}
}

proc px {x i} { return [expr {$x + $::dev_pitch * $i}] }
proc nx {x i} { return [expr {$x + $::dev_pitch * ($i + 0.5)}] }

for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x0 + $k * $leg_pitch}]
    foreach {name off} [array get spine] { set at($name) [expr {$x + $off}] }

    # tier 0: input pair, sources joined in met1
    use T0
    set xp [expr {$x0 + $k * $pair_pitch}]
    set ip [pfet xmip$k 2 0.15 $xp]
    set in [pfet xmin$k 2 0.15 [expr {$xp + $pair_dev}]]
    body_tie $ip $y_vdd
    body_tie $in $y_vdd
    set y_tail [link $ip R $in L]
    set x_tail [expr {([strip_x $ip R] + [strip_x $in L]) / 2.0}]
    via1 $x_tail $y_tail
    foreach {net j} [lindex $pair_tracks $k] { set y0_$net [yt $j] }
    rect m2 [expr {$x_tail - 0.13}] $y_tail [expr {$x_tail + 0.13}] $y0_tail
    m2_run $x_tail $y0_tail $at(tail)
    m2_stub $ip L $y0_dp $at(dp)
    m2_stub $in R $y0_dn $at(dn)
    riser $ip [expr {$y_ph + $k * $dy_ph}]
    riser $in [expr {$y_ph + ($k + 4) * $dy_ph}]
    set x0_dp   [strip_x $ip L]
    set x0_dn   [strip_x $in R]

    # leg 0 sits over its own column, so its tier 0 tracks run on by a
    # dummy length that loads dp, dn and tail as the runs of the other legs do
    if {$k == 0} {
        foreach {y xs} [list $y0_dp $x0_dp $y0_tail $x_tail $y0_dn $x0_dn] {
            rect m2 $xs [expr {$y - 0.07}] [expr {$xs + $dummy_run}] [expr {$y + 0.07}]
        }
    }

    # tier 1: mirror feeds and tail
    use T1
    set fp [nfet xmfp$k 1 0.15 [nx $x 0]]
    set fn [nfet xmfn$k 1 0.15 [nx $x 1]]
    set tl [pfet xmt$k  4 0.5  [px $x 1]]
    to_rail $fp R $y_vss
    to_rail $fn L $y_vss
    to_rail $tl R $y_vdd
    dstub $fp L [yb 0]
    dstub $fn R [yb 0]
    dstub $tl L [yt 0]
    gstub $fp [ym 0]
    gstub $fn [ym 1]
    gstub $tl [ym 2]
    net $at(tail) [list $y0_tail {} [yt 0] [strip_x $tl L]]
    set y1_dn [ym 0]
    set y1_dp [ym 1]
    set x1_dn [dict get $fp gx]
    set x1_dp [dict get $fn gx]
    set y1_mp [yb 0]
    set y1_mn [yb 0]
    set x1_mp [strip_x $fp L]
    set x1_mn [strip_x $fn R]

    # tier 2: sinks and diode loads under sources and mirror diodes
    use T2
    set up [pfet xmup$k 4 0.15 [px $x 0]]
    set mp [pfet xmmp$k 2 0.15 [px $x 1]]
    set mn [pfet xmmn$k 2 0.15 [px $x 2]]
    set un [pfet xmun$k 4 0.15 [px $x 3]]
    set sp  [nfet xmsp$k 2 0.15 [nx $x 0]]
    set dp  [nfet xmdp$k 1 0.15 [nx $x 1]]
    set dn  [nfet xmdn$k 1 0.15 [nx $x 2]]
    set sn  [nfet xmsn$k 2 0.15 [nx $x 3]]
    foreach {d side} [list $up L $mp L $mn R $un R] { to_rail $d $side $y_vdd }
    foreach {d side} [list $sp L $dp L $dn R $sn R] { to_rail $d $side $y_vss }
    glink $up $mp
    glink $mn $un
    glink $sp $dp
    glink $dn $sn
    diode $mp R
    diode $mn L
    diode $dp R
    diode $dn L
    gstub $dp [ym 0]
    gstub $dn [ym 1]
    gstub $mn [ym 2]
    gstub $mp [ym 3]
    dstub $up  R [yt 0]
    dstub $un  L [yt 0]
    dstub $sp R [yb 0]
    dstub $sn  L [yb 0]
    net $at(dp) [list $y0_dp {} $y1_dp $x1_dp [ym 0] [dict get $dp gx]]
    net $at(dn) [list $y0_dn {} $y1_dn $x1_dn [ym 1] [dict get $dn gx]]
    net $at(mp) [list $y1_mp $x1_mp [ym 3] [dict get $mp gx]]
    net $at(mn) [list $y1_mn $x1_mn [ym 2] [dict get $mn gx]]
    set y2_op [list [yt 0] [strip_x $up R] [yb 0] [strip_x $sp R]]
    set y2_on [list [yt 0] [strip_x $un L] [yb 0] [strip_x $sn L]]

    # tier 3: tristate stacks, enable next to the bus
    use T3
    set c0 [pfet xmptp${k}b 4 0.15 [px $x 0]]
    set c1 [pfet xmptp${k}a 4 0.15 [px $x 1]]
    set c2 [pfet xmptn${k}a 4 0.15 [px $x 2]]
    set c3 [pfet xmptn${k}b 4 0.15 [px $x 3]]
    set n0 [nfet xmntp${k}b 2 0.15 [nx $x 0]]
    set n1 [nfet xmntp${k}a 2 0.15 [nx $x 1]]
    set n2 [nfet xmntn${k}a 2 0.15 [nx $x 2]]
    set n3 [nfet xmntn${k}b 2 0.15 [nx $x 3]]
    to_rail $c1 R $y_vdd
    to_rail $c2 L $y_vdd
    to_rail $n1 R $y_vss
    to_rail $n2 L $y_vss
    foreach d [list $c0 $c3] { body_tie $d $y_vdd }
    foreach d [list $n0 $n3] { body_tie $d $y_vss }
    link $c0 R $c1 L
    link $c2 R $c3 L
    link $n0 R $n1 L
    link $n2 R $n3 L
    gstub $n0 [ym 0]
    gstub $n3 [ym 0]
    gstub $c1 [ym 1]
    gstub $n1 [ym 1]
    gstub $c2 [ym 1]
    gstub $n2 [ym 1]
    gstub $c0 [ym 2]
    gstub $c3 [ym 2]
    dstub $c0 L [yt 5]
    dstub $c3 R [yt 8]
    dstub $n0 L [yb 1]
    dstub $n3 R [yb 0]
    net $at(op) [concat $y2_op [list [ym 1] [list [dict get $c1 gx] [dict get $n1 gx]]]]
    net $at(on) [concat $y2_on [list [ym 1] [list [dict get $c2 gx] [dict get $n2 gx]]]]
    net $at(busp) [list [yb 1] [strip_x $n0 L] [yt 5] {}]
    net $at(busn) [list [yb 0] [strip_x $n3 R] [yt 8] {}]
    set y3_en  [list [ym 0] [list [dict get $n0 gx] [dict get $n3 gx]]]
    set y3_enb [list [ym 2] [list [dict get $c0 gx] [dict get $c3 gx]]]

    # tier 4: select decode, a NOR2 and its inverter
    use T4
    set t_sa [ym [expr {$k & 1 ? 1 : 0}]]
    set t_sb [ym [expr {$k & 2 ? 3 : 2}]]
    set pa [pfet xmpe${k}a 1.68 0.15 [px $x 0]]
    set pb [pfet xmpe${k}b 1.68 0.15 [px $x 1]]
    set pi [pfet xmpeb$k   0.84 0.15 [px $x 2]]
    set na [nfet xmne${k}a 0.42 0.15 [nx $x 0]]
    set nb [nfet xmne${k}b 0.42 0.15 [nx $x 1]]
    set ni [nfet xmneb$k   0.42 0.15 [nx $x 2]]
    to_rail $pa L $y_vdd
    to_rail $pi L $y_vdd
    to_rail $na R $y_vss
    to_rail $nb L $y_vss
    to_rail $ni L $y_vss
    body_tie $pb $y_vdd
    link $pa R $pb L
    gstub $pa $t_sa
    gstub $na $t_sa
    gstub $pb $t_sb
    gstub $nb $t_sb
    gstub $pi [ym 4]
    gstub $ni [ym 4]
    dstub $pb R [yt 0]
    dstub $pi R [yt 0]
    dstub $na L [yb 0]
    dstub $nb R [yb 0]
    dstub $ni R [yb 0]
    net $at(en) [concat $y3_en [list [yt 0] [strip_x $pb R] [yb 0] [list [strip_x $na L] [strip_x $nb R]] \
                                   [ym 4] [list [dict get $pi gx] [dict get $ni gx]]]]
    net $at(enb) [concat $y3_enb [list [yt 0] [strip_x $pi R] [yb 0] [strip_x $ni R]]]
}

# ------------------------------------------------------------------------------
# Bus, select lines and bias
# ------------------------------------------------------------------------------
#
# busp and busn are 0.3 um met3 tracks 2.4 um apart, both ending alike past
# the axis of the restore.

use T3
track [yt 5] [expr {$x0 + $spine(busp)}] [expr {$axis + 2.6}] 0.3
track [yt 8] [expr {$x0 + $spine(busp)}] [expr {$axis + 2.6}] 0.3

# select lines, s0 s0b s1 s1b from the bottom; each inverter sits in the spare
# slot of the decode of leg 0 or 1
use T4
set x_sel [expr {$x0 + 3 * $leg_pitch + 1.5 * $dev_pitch + 0.79}]
for {set i 0} {$i < 4} {incr i} {
    track [ym $i] [expr {$x_edge + 0.25}] $x_sel
}
foreach {i t_in t_out} {0 0 1  1 2 3} {
    set x [expr {$x0 + $i * $leg_pitch}]
    set pd [pfet xmps${i}b 0.84 0.15 [px $x 3]]
    set nd [nfet xmns${i}b 0.42 0.15 [nx $x 3]]
    to_rail $pd L $y_vdd
    to_rail $nd L $y_vss
    gstub $pd [ym $t_in]
    gstub $nd [ym $t_in]
    dstub $pd R [yt 0]
    dstub $nd R [yb 0]
    net [expr {$x + $spine(inv)}] [list [yt 0] [strip_x $pd R] [yb 0] [strip_x $nd R] [ym $t_out] {}]
}

# bias reference diode, in the spare slot of leg 0's tail tier
use T1
set mpb [pfet xmpb 2 0.5 [px $x0 3]]
to_rail $mpb R $y_vdd
diode $mpb L
gstub $mpb [ym 2]
set y_pbias [ym 2]
set y_vdd_t1 $y_vdd

# ------------------------------------------------------------------------------
# Beta multiplier
# ------------------------------------------------------------------------------
#
# The multiplier and its start-up take a tier of their own to the right of
# the straps, under the restore chain, with the resistor above it. pbias
# reaches the diode on the tier 1 gate track.

tier 10.0 3 8 8
set xb 39.6
set x_gnd_tie 56.515

# rails and well
rect m1 [expr {$x_vss - 0.2}] [expr {$y_vss - 0.55}] [expr {$x_gnd_tie + 0.4}] $y_vss
via1 $x_vss [expr {$y_vss - 0.275}]
rect m1 [expr {$x_vdd - 0.25}] $y_vdd [expr {$x_gnd_tie + 6.1}] [expr {$y_vdd + 0.55}]
rect nwell [expr {$xb - 0.35}] [expr {$yp - 0.265}] [expr {$x_gnd_tie + 6.1}] [expr {$y_vdd + 0.6}]

# NMOS mirror and start-up
set mnd [nfet xmnd 8    2 $xb]
set mnm [nfet xmnm 8    2 43.55]
set sun [nfet xsun 1    1 47.5]
set suk [nfet xsuk 0.42 4 50.45]
to_rail $mnd L $y_vss
to_rail $mnm R $y_vss
to_rail $sun L $y_vss
to_rail $suk R $y_vss
diode $mnd R
glink $mnd $mnm
glink $mnm $sun
gstub $mnd [ym 1]
gstub $suk [ym 0]
dstub $mnm L [yb 0]
dstub $suk L [yb 0]
dstub $sun R [yb 1]

# x8 PMOS in two halves, sources joined, and the start-up pull-up
set pka [pfet xmpka 8    0.5 $xb]
set pkb [pfet xmpkb 8    0.5 42.05]
set sup [pfet xsup  0.42 8   51.8]
body_tie $pka $y_vdd
body_tie $pkb $y_vdd
to_rail $sup R $y_vdd
set y_nr [link $pka R $pkb L]
gstub $pka [ym 2]
gstub $pkb [ym 2]
dstub $pka L [yt 0]
dstub $pkb R [yt 0]
dstub $sup L [yt 1]

# xsup's gate drops to the vss rail clear of the NMOS row
rect m1 [expr {$x_gnd_tie - 0.115}] [expr {$y_vss - 0.05}] [expr {$x_gnd_tie + 0.115}] [expr {[dict get $sup gy] + 0.115}]

# spines
set x_nr 41.8
set x_ng 42.2
set x_pb 44.5
set x_su 50.5
net $x_ng [list [ym 1] [dict get $mnd gx] [yt 0] [list [strip_x $pka L] [strip_x $pkb R]]]
net $x_su [list [yb 1] [strip_x $sun R] [ym 0] [dict get $suk gx] [yt 1] [strip_x $sup L]]
net $x_pb [list [yb 0] [list [strip_x $mnm L] [strip_x $suk L]] \
                [ym 2] [list [dict get $pka gx] [dict get $pkb gx]] \
                $y_pbias [expr {$x0 + $dev_pitch + 0.965}]]

# resistor from the tier 1 vdd rail down to the sources of the x8 PMOS
set x_res [expr {$x_vdd + 1.0}]
set r_len 6.5
set y_res [expr {$y_vdd_t1 + 0.275 - $r_len / 2.0 - 6.895}]
set xr    [expr {$x_res + 0.74}]
box ${x_res}um ${y_res}um ${x_res}um ${y_res}um
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p w 0.35
dict set p l $r_len
dict set p viagb 100
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrbias {*}$p
# The generator centres the resistor on the box, with each head's contact
# from 3.2 to 5.3 um off the centre.
set y_rc   [expr {$y_res + $r_len / 2.0 + 2.645}]
set y_rtop [expr {$y_rc + 4.25}]
set y_rbot [expr {$y_rc - 4.25}]
rect m1 [expr {$x_vdd - 0.25}] [expr {$y_rtop - 0.16}] [expr {$xr + 0.13}] [expr {$y_rtop + 0.16}]
via1 $xr $y_rbot
rect m2 [expr {$xr - 0.13}] [expr {$y_rbot - 0.16}] [expr {$x_nr + 0.13}] [expr {$y_rbot + 0.16}]
rect m2 [expr {$x_nr - 0.13}] $y_nr [expr {$x_nr + 0.13}] [expr {$y_rbot + 0.16}]
via1 $x_nr $y_nr

# ------------------------------------------------------------------------------
# Restore chain and duty-cycle pairs
# ------------------------------------------------------------------------------
#
# Each half is drawn by one body, mirrored about the axis: s = -1 draws the
# busp to clkp half to the left, s = +1 the busn to clkn half to the right.
# From the axis outward each half holds the first restore inverter, the
# cross-coupled inverter onto its output, the second inverter, the second
# cross-coupled inverter and the output inverter, PMOS over NMOS half a pitch
# apart. Only the gate tracks of the two cross-coupled nets differ between the
# halves, because their spans cross the axis.

use T3
set pitch 2.5
rect m1 [expr {$x_vdd - 0.25}] $y_vdd_r [expr {$axis + 12.6}] [expr {$y_vdd_r + 0.55}]
rect m1 [expr {$x_vdd + 0.5}] [expr {$y_vss_r - 0.55}] [expr {$axis + 13.7}] $y_vss_r
via1 [expr {$x_vdd + 0.75}] [expr {$y_vss_r - 0.275}]
rect m2 [expr {$x_vss - 0.2}] [expr {$y_vss_r - 0.435}] [expr {$x_vdd + 0.88}] [expr {$y_vss_r - 0.115}]
rect nwell [expr {$axis - 12.6}] [expr {$T3(yp) - 0.265}] [expr {$axis + 12.6}] [expr {$y_vdd_r + 0.6}]

proc ax {s d} { return [expr {$::axis + $s * $d}] }

# device with its gate at distance d from the axis on side s
proc half_pfet {name w d s} { return [pfet $name $w 0.15 [expr {[ax $s $d] - 0.79}]] }
proc half_nfet {name w d s} { return [nfet $name $w 0.15 [expr {[ax $s $d] - 0.79}]] }

foreach {s bus_track r1 rx r2 ry r3} [list \
    -1 5 rp1 xn rp2 yn rp3 \
    1  8 rn1 xp rn2 yp rn3] {
    set inner [expr {$s < 0 ? "R" : "L"}]
    set outer [expr {$s < 0 ? "L" : "R"}]
    set t_own1   [expr {$s < 0 ? 1 : 2}]
    set t_other1 [expr {$s < 0 ? 2 : 1}]
    set t_own2   [expr {$s < 0 ? 3 : 4}]
    set t_other2 [expr {$s < 0 ? 4 : 3}]

    foreach {i stage pw nw t_gate} [list \
            0 $r1 2   1    0 \
            1 $rx 1   0.5  $t_other1 \
            2 $r2 5   2.5  $t_own1 \
            3 $ry 2.5 1.25 $t_other2 \
            4 $r3 12  6    $t_own2] {
        set dp [expr {1.5 + $pitch * $i}]
        set dn [expr {2.75 + $pitch * $i}]
        set pd [half_pfet xmp$stage $pw $dp $s]
        set nd [half_nfet xmn$stage $nw $dn $s]
        to_rail $pd $inner $y_vdd_r
        to_rail $nd $inner $y_vss_r
        gstub $pd [ym $t_gate]
        gstub $nd [ym $t_gate]
        dstub $pd $outer [yt 0]
        dstub $nd $outer [yb 0]
    }

    # bus down to the first inverter
    track [ym 0] [ax $s 1.5] [ax $s 2.75]
    stitch [ax $s 2.1] [list [yt $bus_track] [ym 0]]

    # first and second outputs, with the far half's cross-coupled gates
    track [yt 0] [ax $s 1.72] [ax $s 4.22]
    track [yb 0] [ax $s 2.97] [ax $s 5.47]
    track [ym $t_own1] [ax $s -5.25] [ax $s 7.75]
    stitch [ax $s 3.4] [list [yt 0] [ym $t_own1] [yb 0]]
    track [yt 0] [ax $s 6.72] [ax $s 9.22]
    track [yb 0] [ax $s 7.97] [ax $s 10.47]
    track [ym $t_own2] [ax $s -10.25] [ax $s 12.75]
    stitch [ax $s 8.5] [list [yt 0] [ym $t_own2] [yb 0]]

    # clock output
    track [yt 0] [ax $s 11.72] [ax $s 12.3]
    track [yb 0] [ax $s 12.3] [ax $s 12.97]
    stitch [ax $s 12.3] [list [yt 0] [yb 0]]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

for {set k 0} {$k < 8} {incr k} {
    set y [expr {$y_ph + $k * $dy_ph}]
    pin ph$k m2 $x_edge [expr {$y - 0.07}] [expr {$x_edge + 0.55}] [expr {$y + 0.07}]
}
use T4
foreach {name t} {s0 0 s1 2} {
    set y [ym $t]
    pin $name m3 $x_edge [expr {$y - 0.21}] [expr {$x_edge + 0.55}] [expr {$y + 0.21}]
}
use T3
foreach {name s} {clkp -1 clkn 1} {
    set xc [ax $s 12.0]
    pin $name m3 [expr {$xc - 0.2}] [expr {[yt 0] - 0.15}] [expr {$xc + 0.2}] [expr {[yt 0] + 0.15}]
}
pin vdd m1 [expr {$x_vdd - 0.25}] [expr {$y_top_vdd - 1.0}] [expr {$x_vdd + 0.25}] [expr {$y_top_vdd - 0.5}]
pin vss m2 [expr {$x_vss - 0.2}] [expr {$T4(y_vss) - 1.0}] [expr {$x_vss + 0.2}] [expr {$T4(y_vss) - 0.5}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $out
quit -noprompt
