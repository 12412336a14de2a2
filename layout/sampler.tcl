# ==============================================================================
# sampler.tcl -- layout of the StrongARM sampler
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl
#
# The StrongARM core is stacked on the axis x = 0, in side left and ref side
# right: the tail, the input pair in its guard ring, the NMOS latch and the
# PMOS row with the latch PMOS, the resets and the set and clear inverters'
# PMOS. Its devices come from the kit's generator as multi-finger devices
# without their own tap rings, so a drain or latch node is a short jog
# between two adjacent rows. Three second-metal tracks between the NMOS latch
# and the PMOS row carry latch_in, clk_local and latch_ref. The clock buffer
# and the output latch sit in two rows of ringed devices over the core, with
# their own channels and third-metal risers.

set out "build/gds/sampler.gds"
file mkdir [file dirname $out]

drc off
snap internal
load sampler -force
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

# first-metal strip, 0.23 wide like the generator's
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# A transistor of one or two fingers from the kit's generator with its origin
# at (x, y), the poly contacts on top and first metal on the left side of its
# tap ring. Two fingers share their drain in the middle strip and get one gate
# bar. The returned dict holds the centres of the body strip, the outer
# diffusion strips (left, right), the middle strip (mid) and the gate, and the
# diffusion and ring extents.
proc fet {name model w l x y {nf 1}} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc  1
    dict set p botc  0
    dict set p viagt 0
    dict set p viagb 0
    dict set p viagl 100
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name {*}$p

    set pmos  [string match "*pfet*" $model]
    set pitch [expr {$l + 0.29}]
    set left  [expr {$x + 0.57}]
    set right [expr {$left + $nf * $pitch}]
    set mid   [expr {$left + $pitch}]
    set dbot  [expr {$y + 0.475}]
    set dtop  [expr {$dbot + $w}]
    set gy    [expr {$dtop + ($pmos ? 0.32 : 0.275)}]
    if {$nf == 2} {
        set g1 [expr {$left + $pitch / 2.0}]
        set g2 [expr {$mid + $pitch / 2.0}]
        rect m1 [expr {$g1 - 0.145}] [expr {$gy - 0.115}] [expr {$g2 + 0.145}] [expr {$gy + 0.115}]
        set gx $mid
    } else {
        set gx [expr {($left + $right) / 2.0}]
    }
    return [dict create body $x left $left right $right mid $mid gx $gx gy $gy \
                dbot $dbot dtop $dtop rleft [expr {$x - 0.085}] rright [expr {$right + 0.655}] \
                rbot [expr {$y - 0.085}] rtop [expr {$dtop + ($pmos ? 0.92 : 0.87)}]]
}

# ring width, tap to tap
proc fet_width {l nf} {
    return [expr {1.31 + $nf * ($l + 0.29)}]
}

# ------------------------------------------------------------------------------
# Tracks and risers
# ------------------------------------------------------------------------------
#
# A channel is a list of nets, nearest the row first, one second-metal track
# each. Nets that share a track (a list of two) occupy disjoint spans. The
# span of every net on every channel grows with each tap and riser on it and
# is drawn once all rows are placed.

set pitch_track 0.54
array set track_y {}
array set span {}

proc channel {name nets y0 dir} {
    global track_y pitch_track
    set i 0
    foreach entry $nets {
        foreach net $entry {
            set track_y($name,$net) [expr {$y0 + $dir * $i * $pitch_track}]
        }
        incr i
    }
    return [expr {$y0 + $dir * ($i - 1) * $pitch_track}]
}

proc reach {name net x} {
    global span
    if {[info exists span($name,$net)]} {
        lassign $span($name,$net) lo hi
        set span($name,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($name,$net) [list $x $x]
    }
}

# a first-metal drop from (x, y) onto the net's track, carried on to y_end
proc drop {name net x y {y_end ""}} {
    global track_y
    set yt $track_y($name,$net)
    if {$y_end eq ""} {
        set y_end $yt
    }
    set ys [list $y $yt $y_end]
    strip $x [expr {[tcl::mathfunc::min {*}$ys] - 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.1}]
    via1 $x $yt
    reach $name $net $x
}

# third-metal riser at x through every listed channel's track of the net; a
# channel given as name:key reaches another track of the same net (a shield)
proc riser {net x channels} {
    global track_y
    set ys {}
    foreach entry $channels {
        lassign [split $entry :] name key
        if {$key eq ""} {
            set key $net
        }
        set y $track_y($name,$key)
        lappend ys $y
        via2 $x $y
        reach $name $key $x
    }
    rect m3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.21}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.21}]
}

proc draw_tracks {} {
    global track_y span
    foreach key [array names span] {
        lassign $span($key) lo hi
        set y $track_y($key)
        # the latch tracks end on a via2, whose pad is wider
        set e [expr {[string match "ch,*" $key] ? 0.2 : 0.13}]
        rect m2 [expr {$lo - $e}] [expr {$y - 0.13}] [expr {$hi + $e}] [expr {$y + 0.13}]
    }
}

# Rows
# ------------------------------------------------------------------------------
#
# A row is a list of fingers {name model w l source gate drain nf}, placed
# left to right from x0 with a gap between rings. A single finger left of the
# axis has its source on its left strip, one right of it on its right strip,
# so the row mirrors. A two-finger device has its sources outside and its
# drain in the middle. A finger named xd* is a dummy: every terminal is tied
# to its ring in first metal and only its body reaches the channel. The body
# strip and the sources and drains drop into the channel below (dch), the
# gates rise into the one above (gch). dstubs and gstubs map a net to the
# track that its drops or rises are carried on to, so that mirrored nets cross
# the same tracks. lifts maps a drain net to a channel above the row, which
# the middle strip reaches in third metal straight over the gates.

set ring_gap 0.5

proc row_width {fingers} {
    global ring_gap
    set total 0
    foreach f $fingers {
        set nf [expr {[llength $f] > 7 ? [lindex $f 7] : 1}]
        set total [expr {$total + [fet_width [lindex $f 3] $nf] + $ring_gap}]
    }
    return [expr {$total - $ring_gap}]
}

proc tie_dummy {d} {
    set ym [expr {([dict get $d dbot] + [dict get $d dtop]) / 2.0}]
    set xb [dict get $d body]
    rect m1 [expr {$xb - 0.115}] [expr {$ym - 0.115}] [expr {[dict get $d right] + 0.115}] [expr {$ym + 0.115}]
    set gy [dict get $d gy]
    rect m1 [expr {$xb - 0.115}] [expr {$gy - 0.115}] [expr {[dict get $d gx] + 0.145}] [expr {$gy + 0.115}]
}

proc stub_end {stubs chan net} {
    global track_y
    if {[dict exists $stubs $net]} {
        return $track_y($chan,[dict get $stubs $net])
    }
    return ""
}

proc place_row {fingers x0 y body_net dch gch dstubs gstubs lifts} {
    global ring_gap track_y
    set x $x0
    set placed {}
    foreach f $fingers {
        lassign $f name model w l source gate drain nf
        if {$nf eq ""} {
            set nf 1
        }
        set d [fet $name $model $w $l [expr {$x + 0.085}] $y $nf]
        dict set d nf $nf
        lappend placed $name $d
        set x [expr {[dict get $d rright] + $ring_gap}]
    }
    foreach f $fingers {
        lassign $f name model w l source gate drain
        set d [dict get $placed $name]
        drop $dch $body_net [dict get $d body] [expr {[dict get $d rbot] + 0.11}]
        if {[string match "xd*" $name]} {
            tie_dummy $d
            continue
        }
        if {[dict get $d nf] == 2} {
            set strips [list left $source right $source mid $drain]
        } elseif {[dict get $d gx] < 0} {
            set strips [list left $source right $drain]
        } else {
            set strips [list left $drain right $source]
        }
        foreach {side net} $strips {
            set xs [dict get $d $side]
            if {[dict exists $lifts $net]} {
                set chan [dict get $lifts $net]
                set ym [expr {([dict get $d dbot] + [dict get $d dtop]) / 2.0}]
                via1 $xs $ym
                via2 $xs $ym
                set yt $track_y($chan,$net)
                via2 $xs $yt
                rect m3 [expr {$xs - 0.15}] [expr {$ym - 0.21}] [expr {$xs + 0.15}] [expr {$yt + 0.21}]
                reach $chan $net $xs
            } else {
                drop $dch $net $xs [dict get $d dbot] [stub_end $dstubs $dch $net]
            }
        }
        drop $gch $gate [dict get $d gx] [dict get $d gy] [stub_end $gstubs $gch $gate]
    }
}


# ------------------------------------------------------------------------------
# Core devices
# ------------------------------------------------------------------------------
#
# A device without a tap ring, its bounding box at (x, y). Below 0.26 um of
# gate length the generator puts the poly contacts of alternate fingers at
# the bottom and top. The returned dict holds the strip and gate centres,
# the diffusion's bottom and top, and the centres of the top and bottom poly
# contacts.
proc gen {name model w l nf x y {topc 1} {botc 0}} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc $topc
    dict set p botc $botc
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name {*}$p

    set pmos  [string match "*pfet*" $model]
    set alt   [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29}]
    set x0    [expr {$x + ($pmos ? 0.325 : 0.145)}]
    if {$alt || $botc} {
        set dbot [expr {$y + ($pmos ? 0.5 : 0.44)}]
    } else {
        set dbot [expr {$y + ($pmos ? 0.31 : 0.13)}]
    }
    set dtop [expr {$dbot + $w}]
    set reach [expr {$pmos ? 0.32 : 0.275}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x0 + $k * $pitch}]
        if {$k < $nf} {
            lappend gates [expr {$x0 + ($k + 0.5) * $pitch}]
        }
    }
    if {$alt} {
        # one poly bar over the diffusion joins the fingers whose contact
        # is at the bottom to the ones contacted on top
        rect poly [expr {[lindex $gates 0] - $l / 2.0}] [expr {$dtop + 0.08}] \
                  [expr {[lindex $gates end] + $l / 2.0}] [expr {$dtop + 0.25}]
    }
    return [dict create strips $strips gates $gates dbot $dbot dtop $dtop \
                ptop [expr {$dtop + $reach}] pbot [expr {$dbot - $reach}]]
}

proc strip_x {d k} {
    return [lindex [dict get $d strips] $k]
}

proc gate_x {d k} {
    return [lindex [dict get $d gates] $k]
}

# dummy's gate tied to both strips in first metal over the top
proc tie_gate {d} {
    set x1 [expr {[strip_x $d 0] - 0.115}]
    set x2 [expr {[strip_x $d 1] + 0.115}]
    rect m1 $x1 [expr {[dict get $d dtop] - 0.115}] $x2 [expr {[dict get $d ptop] + 0.115}]
}

proc tie_gate_below {d} {
    set x1 [expr {[strip_x $d 0] - 0.115}]
    set x2 [expr {[strip_x $d 1] + 0.115}]
    rect m1 $x1 [expr {[dict get $d pbot] - 0.115}] $x2 [expr {[dict get $d dbot] + 0.1}]
}

# m1 to m3 stack
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# li to m1 contact
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc vbar {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hbar {layer y x1 x2 {half 0.13}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# horizontal substrate or well tap, first metal over it
proc tap_strip {ctype dtype x1 x2 y} {
    box ${x1}um ${y}um ${x2}um ${y}um
    box grow c 0.085um
    paint li
    pushbox
    box grow e -0.3um
    box grow w -0.3um
    paint $ctype
    popbox
    paint $dtype
    hbar m1 $y [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 0.145
    box [expr {$x1 + 0.3}]um [expr {$y - 0.085}]um [expr {$x2 - 0.3}]um [expr {$y + 0.085}]um
    paint mcon
}

# ------------------------------------------------------------------------------
# Clock buffer and output latch
# ------------------------------------------------------------------------------

set n   sky130_fd_pr__nfet_01v8
set nl  sky130_fd_pr__nfet_01v8_lvt
set p   sky130_fd_pr__pfet_01v8

# clock buffer and output latch, PMOS
set clock_p [list [list xclk1_p $p 2 0.15 vdd clk clk_bar]]
for {set k 0} {$k < 4} {incr k} {
    lappend clock_p [list xclk2_p$k $p 3 0.15 vdd clk_bar clk_local]
}
set out_p [list \
    [list xsetb_p  $p 1    0.15 vdd set       set_bar] \
    [list xq_up    $p 2    0.15 vdd set_bar   q] \
    [list xkeep_qp $p 0.42 0.3  vdd qb        q] \
    [list xkeep_bp $p 0.42 0.3  vdd q         qb] \
    [list xqb_up   $p 2    0.15 vdd clear_bar qb] \
    [list xclrb_p  $p 1    0.15 vdd clear     clear_bar]]

# clock buffer and output latch, NMOS
set clock_n {}
for {set k 0} {$k < 2} {incr k} {
    lappend clock_n [list xclk1_n$k $n 1.5 0.15 vss clk clk_bar]
}
for {set k 0} {$k < 3} {incr k} {
    lappend clock_n [list xclk2_n$k $n 2 0.15 vss clk_bar clk_local]
}
set out_n [list \
    [list xsetb_n  $n 0.5  0.15 vss set       set_bar] \
    [list xq_down  $n 1.5  0.15 vss clear     q] \
    [list xkeep_qn $n 0.42 0.3  vss qb        q] \
    [list xkeep_bn $n 0.42 0.3  vss q         qb] \
    [list xqb_down $n 1.5  0.15 vss set       qb] \
    [list xclrb_n  $n 0.5  0.15 vss clear     clear_bar]]

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------
#
# Six fingers in one diffusion, vss strips outside. vss and tail are strapped
# in second metal over the diffusion, clk_local on the top contacts.

set tail [gen xtail $n 2 0.15 6 -1.585 0]
set y_tap_tail [expr {[dict get $tail dbot] - 0.84}]
tap_strip psc psd -2.4 2.2 $y_tap_tail

set y_vss_bar  [expr {[dict get $tail dbot] + 0.35}]
set y_tail_bar [expr {[dict get $tail dtop] - 0.35}]
foreach k {0 2 4 6} {
    via1 [strip_x $tail $k] $y_vss_bar
}
hbar m2 $y_vss_bar -2.13 [expr {[strip_x $tail 6] + 0.13}]
vbar m2 -2.0 $y_tap_tail $y_vss_bar 0.13
via1 -2.0 $y_tap_tail
foreach k {1 3 5} {
    via1 [strip_x $tail $k] $y_tail_bar
}
hbar m2 $y_tail_bar [expr {[strip_x $tail 1] - 0.13}] [expr {[strip_x $tail 5] + 0.13}]

set y_clk_tail [dict get $tail ptop]
hbar m1 $y_clk_tail -2.23 [expr {[gate_x $tail 5] + 0.145}] 0.115
via1 -2.1 $y_clk_tail

# the bottom contacts carry nothing but need first metal of the minimum area
foreach k {0 2 4} {
    set xg [gate_x $tail $k]
    rect m1 [expr {$xg - 0.145}] [expr {[dict get $tail pbot] - 0.175}] [expr {$xg + 0.145}] [expr {[dict get $tail pbot] + 0.115}]
}

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
#
# A B B A in one diffusion with shared tail strips: xin_0 and xin_1 of two
# fingers at the ends, xref of four in the middle, so both devices have the
# same centroid on the axis. in is contacted on top, ref at the bottom. One
# dummy finger at each end stands in its own diffusion, tied to vss.

set y_pair [expr {[dict get $tail dtop] + 1.4}]
set xin0 [gen xin_0 $nl 2 0.3 2 -2.505 $y_pair]
set xref [gen xref  $nl 2 0.3 4 -1.325 [expr {$y_pair - 0.31}] 0 1]
set xin1 [gen xin_1 $nl 2 0.3 2  1.035 $y_pair]
set xdp0 [gen xdp0  $nl 2 0.3 1 -3.655 $y_pair]
set xdp1 [gen xdp1  $nl 2 0.3 1  2.775 $y_pair]

set pair_strips [concat [dict get $xin0 strips] [lrange [dict get $xref strips] 1 end] \
                        [lrange [dict get $xin1 strips] 1 end]]
set pd_bot [dict get $xin0 dbot]
set pd_top [dict get $xin0 dtop]

# straps, tail lowest so that it enters from below
set y_pair_tail [expr {$pd_bot + 0.35}]
set y_pair_dref [expr {$pd_bot + 1.0}]
set y_pair_din  [expr {$pd_bot + 1.65}]
foreach k {0 2 4 6 8} {
    via1 [lindex $pair_strips $k] $y_pair_tail
}
hbar m2 $y_pair_tail -2.49 2.49
vbar m2 0 $y_tail_bar $y_pair_tail 0.13
foreach k {3 5} {
    via1 [lindex $pair_strips $k] $y_pair_dref
}
foreach k {1 7} {
    via1 [lindex $pair_strips $k] $y_pair_din
}
hbar m2 $y_pair_dref -0.72 1.97
hbar m2 $y_pair_din  -1.97 1.97

# gates
set y_in  [dict get $xin0 ptop]
set y_ref [dict get $xref pbot]
hbar m1 $y_in  [expr {[gate_x $xin0 0] - 0.145}] [expr {[gate_x $xin1 1] + 0.145}] 0.115
hbar m1 $y_ref [expr {[gate_x $xref 0] - 0.145}] [expr {[gate_x $xref 3] + 0.145}] 0.115
set x_in_via  [gate_x $xin0 0]
set x_ref_via [gate_x $xref 3]
set x_port 4.6
set y_in_port  [expr {$y_in + 0.2}]
set y_ref_port [expr {$y_ref - 0.2}]
via1 $x_in_via $y_in_port
hbar m2 $y_in_port [expr {-$x_port}] $x_in_via
via1 $x_ref_via $y_ref_port
hbar m2 $y_ref_port $x_ref_via $x_port

# dummies tied over the top and to the guard ring in li
set y_ring_bot [expr {$y_pair - 0.65}]
set y_ring_top [expr {$pd_top + 0.78}]
set x_ring 4.15
set y_pair_mid [expr {($pd_bot + $pd_top) / 2.0}]
foreach d [list $xdp0 $xdp1] side {-1 1} {
    tie_gate $d
    set xs [strip_x $d [expr {$side < 0 ? 0 : 1}]]
    rect li [expr {min($xs, $side * $x_ring)}] [expr {$y_pair_mid - 0.2}] \
            [expr {max($xs, $side * $x_ring)}] [expr {$y_pair_mid + 0.2}]
}

box [expr {-$x_ring}]um ${y_ring_bot}um ${x_ring}um ${y_ring_top}um
sky130::guard_ring_draw psc psd

# ring to the vss rail under the tail
mcon -3.0 $y_ring_bot
vbar m1 -3.0 $y_tap_tail $y_ring_bot 0.145
via1 -3.0 $y_tap_tail

# ------------------------------------------------------------------------------
# NMOS latch
# ------------------------------------------------------------------------------
#
# The pair's drains rise in third metal at x = -1.77 and 1.77 from their
# straps, both from the lower strap's height, so the two risers are equal.

set y_nlat [expr {$y_ring_top + 0.335}]
set nlin  [gen xnlat_in  $n 1.5 0.15 2 -1.45 $y_nlat]
set nlref [gen xnlat_ref $n 1.5 0.15 2  0.2  $y_nlat]
set y_one [expr {$y_nlat + 0.31}]
set xdn0  [gen xdn0   $n 1.5 0.15 1 -2.48 $y_one]
set xdn1  [gen xdn1   $n 1.5 0.15 1  1.75 $y_one]
set setn  [gen xset_n $n 0.5 0.15 1 -3.655 $y_one]
set clrn  [gen xclr_n $n 0.5 0.15 1  2.925 $y_one]

set nl_bot [dict get $nlin dbot]
set nl_top [dict get $nlin dtop]
set y_nl_drain [expr {$nl_bot + 0.3}]
set y_nl_latch [expr {$nl_top - 0.35}]

foreach d [list $nlin $nlref] side {-1 1} {
    via1 [strip_x $d 0] $y_nl_drain
    via1 [strip_x $d 2] $y_nl_drain
    hbar m2 $y_nl_drain [expr {$side * 1.97}] [expr {$side * 0.215}] 0.2
    via2 [expr {$side * 1.77}] $y_nl_drain
    via12 [strip_x $d 1] $y_nl_latch
    set xg [gate_x $d 0]
    rect m1 [expr {$xg - 0.145}] [expr {[dict get $d pbot] - 0.175}] [expr {$xg + 0.145}] [expr {[dict get $d pbot] + 0.115}]
}

# dummies and the set and clear pull-downs reach the ring in li
foreach d [list $xdn0 $xdn1] k {0 1} {
    tie_gate $d
    set xs [strip_x $d $k]
    rect li [expr {$xs - 0.085}] [expr {$y_ring_top - 0.085}] [expr {$xs + 0.085}] [expr {[dict get $d dbot] + 0.1}]
}
foreach d [list $setn $clrn] k {0 1} {
    set xs [strip_x $d $k]
    rect li [expr {$xs - 0.085}] [expr {$y_ring_top - 0.085}] [expr {$xs + 0.085}] [expr {[dict get $d dbot] + 0.1}]
}

# ------------------------------------------------------------------------------
# Latch tracks
# ------------------------------------------------------------------------------
#
# clk_local runs between latch_in and latch_ref, so it couples to both alike.

set y_pmos [expr {$nl_top + 2.1}]
set pitch_track 0.6
channel ch {latch_in clk_local latch_ref} [expr {[dict get $nlin ptop] + 0.435}] 1
set pitch_track 0.54
set y_lin  $track_y(ch,latch_in)
set y_clk  $track_y(ch,clk_local)
set y_lref $track_y(ch,latch_ref)

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------
#
# From the axis out on each side: latch PMOS, dummy, drain reset, latch reset
# and the set or clear inverter's PMOS. Poly contacts at the bottom face the
# tracks, vdd strips rise to the well tap above.

set prow {}
foreach {name w side dx} {
    xplat_in  0.5 -1 0.35  xplat_ref 0.5 1 0.35
    xdl0      0.5 -1 1.38  xdl1      0.5 1 1.38
    xrst_din  1   -1 2.41  xrst_dref 1   1 2.41
    xrst_lin  1.5 -1 3.44  xrst_lref 1.5 1 3.44
    xset_p    1   -1 4.47  xclr_p    1   1 4.47} {
    if {$side < 0} {
        set x [expr {-$dx - 0.73 - 0.18}]
    } else {
        set x [expr {$dx - 0.18}]
    }
    dict set prow $name [gen $name $p $w 0.15 1 $x $y_pmos 0 1]
}
set pd0 [dict get $prow xplat_in]
set y_ptap [expr {[dict get [dict get $prow xrst_lin] dtop] + 0.45}]
set y_pvia [expr {[dict get $pd0 dbot] + 0.25}]
set y_pad  [dict get $pd0 pbot]

# strips: inner is the drain on every device but the set and clear PMOS
foreach {name side} {xplat_in -1 xplat_ref 1 xrst_din -1 xrst_dref 1 xrst_lin -1 xrst_lref 1 xset_p -1 xclr_p 1} {
    set d [dict get $prow $name]
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    if {[string match "xset_p" $name] || [string match "xclr_p" $name]} {
        lassign [list $inner $outer] outer inner
    }
    vbar m1 [strip_x $d $outer] [dict get $d dtop] $y_ptap 0.115
}
foreach name {xdl0 xdl1} {
    set d [dict get $prow $name]
    tie_gate_below $d
    vbar m1 [strip_x $d 0] [dict get $d dtop] $y_ptap 0.115
    vbar m1 [strip_x $d 1] [dict get $d dtop] $y_ptap 0.115
}
tap_strip nsc nsd -5.4 5.4 $y_ptap
rect nwell -5.7 $y_pmos 5.7 [expr {$y_ptap + 0.4}]

# ------------------------------------------------------------------------------
# Core wiring
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    if {$side < 0} {
        set own latch_in
        set other latch_ref
        set nl $nlin
        set nlo $nlref
        set plat [dict get $prow xplat_in]
        set rl [dict get $prow xrst_lin]
        set rd [dict get $prow xrst_din]
        set sp [dict get $prow xset_p]
        set sn $setn
    } else {
        set own latch_ref
        set other latch_in
        set nl $nlref
        set nlo $nlin
        set plat [dict get $prow xplat_ref]
        set rl [dict get $prow xrst_lref]
        set rd [dict get $prow xrst_dref]
        set sp [dict get $prow xclr_p]
        set sn $clrn
    }
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    set y_own $track_y(ch,$own)

    # latch node of the NMOS and PMOS latch and its reset
    set xn [strip_x $nl 1]
    set xp [strip_x $plat $inner]
    vbar m3 $xn $y_nl_latch [expr {$y_own + 0.21}]
    via2 $xn $y_own
    via12 $xp $y_pvia
    vbar m3 $xp $y_pvia [expr {$y_own - 0.21}]
    hbar m3 $y_own [expr {min($xn, $xp) - 0.15}] [expr {max($xn, $xp) + 0.15}] 0.21
    reach ch $own $xn
    set xs [strip_x $rl $inner]
    via12 $xs $y_pvia
    vbar m3 $xs $y_pvia $y_own
    via2 $xs $y_own
    reach ch $own $xs

    # gates on the node: the set or clear inverter
    foreach {xg yg} [list [gate_x $sp 0] [dict get $sp pbot] [gate_x $sn 0] [dict get $sn ptop]] {
        vbar m1 $xg $yg $y_own 0.145
        via1 $xg $y_own
        reach ch $own $xg
    }

    # resets on clk_local
    foreach d [list $rl $rd] {
        set xg [gate_x $d 0]
        vbar m1 $xg [dict get $d pbot] $y_clk 0.145
        via1 $xg $y_clk
        reach ch clk_local $xg
    }

    # drain riser from the pair to the latch and the drain reset
    set xr [expr {$side * 1.77}]
    set xs [strip_x $rd $inner]
    set y_rd [expr {[dict get $rd dbot] + 0.75}]
    vbar m3 $xr $y_pair_dref [expr {$y_rd + 0.21}]
    via12 $xs $y_rd
    hbar m3 $y_rd [expr {$xr - $side * 0.15}] $xs 0.21
    via2 $xr [expr {$side < 0 ? $y_pair_din : $y_pair_dref}]

    # set or clear out to its riser
    set xo [strip_x $sn $inner]
    via1 $xo [expr {[dict get $sn dbot] + 0.25}]
    set xo [strip_x $sp $outer]
    via1 $xo [expr {[dict get $sp dbot] + 0.5}]
}

# cross-coupled gates, one first-metal column a side from the NMOS latch's
# top contact to the PMOS latch's bottom contact
foreach nl [list $nlin $nlref] pl [list [dict get $prow xplat_in] [dict get $prow xplat_ref]] \
        net {latch_ref latch_in} {
    set xn [gate_x $nl 1]
    set xp [gate_x $pl 0]
    rect m1 [expr {min($xn, $xp) - 0.145}] [expr {[dict get $nl ptop] - 0.115}] \
            [expr {max($xn, $xp) + 0.145}] [expr {[dict get $pl pbot] + 0.115}]
    set xv [expr {($xn + $xp) / 2.0}]
    via1 $xv $track_y(ch,$net)
    reach ch $net $xv
}


# set and clear tracks for their risers
set x_set 5.8
set track_y(cn,set)   [expr {[dict get $setn dbot] + 0.25}]
set track_y(cn,clear) $track_y(cn,set)
set track_y(cp,set)   [expr {[dict get [dict get $prow xset_p] dbot] + 0.5}]
set track_y(cp,clear) $track_y(cp,set)
reach cn set   [strip_x $setn 1]
reach cn clear [strip_x $clrn 0]
reach cp set   [strip_x [dict get $prow xset_p] 0]
reach cp clear [strip_x [dict get $prow xclr_p] 1]

# clk_local onto the tail's contacts, supplies
set track_y(ct,clk_local) $y_clk_tail
reach ct clk_local -2.1
set track_y(cv,vss) $y_tap_tail
reach cv vss -2.0
set track_y(cv,vdd) $y_ptap
via1 5.05 $y_ptap
reach cv vdd 5.05

set y_cursor [expr {$y_ptap + 0.35}]

# ------------------------------------------------------------------------------
# Clock buffer and output latch rows
# ------------------------------------------------------------------------------

set x_vss   -19.8        ;# vss spine
set x_vdd    11.8        ;# vdd spine
set x_clock  -1.0        ;# space between the clock buffer and the output latch
set gap_channel 0.7      ;# gate channel to the next diffusion channel
set gap_row     0.75     ;# nearest diffusion track to the ring origin

# A row of one or more groups {fingers x0}, with its diffusion channel under
# it and its gate channel over it. Returns the ring origin and the top of the
# tallest ring.
proc stack_row {groups body_net dch dnets gch gnets {dstubs {}} {gstubs {}} {lifts {}}} {
    global y_cursor gap_channel gap_row pitch_track
    set y_near [expr {$y_cursor + $gap_channel + ([llength $dnets] - 1) * $pitch_track}]
    channel $dch $dnets $y_near -1
    set y_row [expr {$y_near + $gap_row}]
    set top -1e9
    foreach group $groups {
        foreach f [lindex $group 0] {
            lassign $f name model w
            set pmos [string match "*pfet*" $model]
            set top [expr {max($top, $y_row + 0.475 + $w + ($pmos ? 0.92 : 0.87))}]
        }
    }
    set y_cursor [channel $gch $gnets [expr {$top + 0.55}] 1]
    foreach group $groups {
        lassign $group fingers x0
        place_row $fingers $x0 $y_row $body_net $dch $gch $dstubs $gstubs $lifts
    }
    return [list $y_row $top]
}

set x_out   [expr {-[row_width $out_p] / 2.0}]
set x_clock [expr {$x_out - $ring_gap + $x_clock - [row_width $clock_p]}]

lassign [stack_row [list [list $clock_p $x_clock] [list $out_p $x_out]] vdd \
    d5 {{set_bar clear_bar clk_bar} {q qb clk_local} vdd} \
    g5 {{set clear clk} {set_bar clear_bar clk_bar} qb q}] y_row5 top_row5

lassign [stack_row [list [list $clock_n $x_clock] [list $out_n $x_out]] vss \
    d6 {{set_bar clear_bar clk_bar} {q qb clk_local} vss} \
    g6 {{set clk} {clear clk_bar} qb q}] y_row6 top_row6

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

# clock buffer
riser clk       -16.9 {g5 g6}
riser clk_bar   -14.6 {d5 d6 g5 g6}
riser clk_local -12.2 {ct ch d5 d6}

# set and clear up the sides of the core
riser set   [expr {-$x_set}] {cn cp g5 g6}
riser clear $x_set           {cn cp g5 g6}

# output latch
riser set_bar   -4.5 {d5 g5 d6}
riser q         -2.3 {d5 g5 d6 g6}
riser qb         2.3 {d5 g5 d6 g6}
riser clear_bar  4.5 {d5 g5 d6}

# supply spines
riser vss $x_vss {cv d6}
riser vdd $x_vdd {cv d5}

draw_tracks

# one n-well over the PMOS row and the buffer and output latch PMOS
set w_left  [expr {$x_clock - 0.085 - 0.18}]
set w_right [expr {[row_width $out_p] / 2.0 + 0.085 + 0.18}]
rect nwell $w_left [expr {$y_row5 - 0.265}] $w_right [expr {$top_row5 + 0.18}]

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc pin_on_riser {name x chan} {
    global track_y
    set y $track_y($chan,$name)
    pin $name m3 [expr {$x - 0.15}] [expr {$y - 0.21}] [expr {$x + 0.15}] [expr {$y + 0.21}]
}

proc name_at {net layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}

pin in  m2 [expr {-$x_port}] [expr {$y_in_port - 0.13}]  [expr {-$x_port + 0.3}] [expr {$y_in_port + 0.13}]
pin ref m2 [expr {$x_port - 0.3}] [expr {$y_ref_port - 0.13}] $x_port [expr {$y_ref_port + 0.13}]
pin_on_riser clk -16.9 g6
pin_on_riser q   -2.3  g6
pin_on_riser qb   2.3  g6
pin_on_riser vdd $x_vdd d5
pin_on_riser vss $x_vss cv

name_at clk_local m2 -1.5 $y_clk
name_at latch_in  m2 -2.0 $y_lin
name_at latch_ref m2  2.0 $y_lref
name_at tail      m2  0.0 [expr {($y_tail_bar + $y_pair_tail) / 2.0}]
name_at drain_in  m2 -1.0 $y_pair_din
name_at drain_ref m2  1.0 $y_pair_dref
name_at set       m2 [expr {-$x_set + 0.6}] $track_y(cn,set)
name_at clear     m2 [expr {$x_set - 0.6}]  $track_y(cn,clear)
name_at clk_bar   m2 -14.6 $track_y(d5,clk_bar)
name_at set_bar   m2  -4.5 $track_y(d5,set_bar)
name_at clear_bar m2   4.5 $track_y(d5,clear_bar)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $out
quit -noprompt
