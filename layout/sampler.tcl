# ==============================================================================
# sampler.tcl -- layout of the StrongARM sampler
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl
#
# Six rows of devices, each in its own tap ring, stacked from the tail at the
# bottom to the output latch at the top: tail, input pair, NMOS latch with the
# set and clear inverters' NMOS at its ends, PMOS latch and resets with their
# PMOS, then the output latch's PMOS and NMOS with the clock buffer at their
# left. The core is mirrored about x = 0, with the in side on the left and the
# ref side on the right. The input pair is drawn as two-finger devices in the
# order A B B A, the latch pairs as single fingers in the same order, all
# between dummies. Every row has a channel of second-metal tracks under it for
# the diffusions and one over it for the gates. Third-metal risers join the
# tracks of one net across rows: clk_local runs down the axis, the tail, drain
# and latch nets at mirrored x.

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

# give two mirrored nets one span, symmetric about the axis
proc mirror_spans {name a b} {
    global span
    set m 0
    foreach net [list $a $b] {
        foreach x $span($name,$net) {
            set m [expr {max($m, abs($x))}]
        }
    }
    set span($name,$a) [list [expr {-$m}] $m]
    set span($name,$b) [list [expr {-$m}] $m]
}

proc draw_tracks {} {
    global track_y span
    foreach key [array names span] {
        lassign $span($key) lo hi
        set y $track_y($key)
        rect m2 [expr {$lo - 0.13}] [expr {$y - 0.13}] [expr {$hi + 0.13}] [expr {$y + 0.13}]
    }
}

# ------------------------------------------------------------------------------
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
# Fingers
# ------------------------------------------------------------------------------

set n   sky130_fd_pr__nfet_01v8
set nl  sky130_fd_pr__nfet_01v8_lvt
set p   sky130_fd_pr__pfet_01v8

# tail, six fingers between dummies
set row_tail [list [list xdt0 $n 2 0.15 vss vss vss]]
for {set k 0} {$k < 6} {incr k} {
    lappend row_tail [list xtail_$k $n 2 0.15 vss clk_local tail]
}
lappend row_tail [list xdt1 $n 2 0.15 vss vss vss]

# input pair, A B B A in two-finger devices between dummies
set row_pair [list \
    [list xdp0   $nl 2 0.3 vss  vss vss] \
    [list xin_0  $nl 2 0.3 tail in  drain_in  2] \
    [list xref_0 $nl 2 0.3 tail ref drain_ref 2] \
    [list xref_1 $nl 2 0.3 tail ref drain_ref 2] \
    [list xin_1  $nl 2 0.3 tail in  drain_in  2] \
    [list xdp1   $nl 2 0.3 vss  vss vss]]

# NMOS latch, A B B A between dummies, with the set and clear inverters'
# NMOS at the ends
set row_nlat [list \
    [list xset_n    $n 0.5 0.15 vss       latch_in  set] \
    [list xdn0      $n 1.5 0.15 vss       vss       vss] \
    [list xnlat_in0 $n 1.5 0.15 drain_in  latch_ref latch_in] \
    [list xnlat_rf0 $n 1.5 0.15 drain_ref latch_in  latch_ref] \
    [list xnlat_rf1 $n 1.5 0.15 drain_ref latch_in  latch_ref] \
    [list xnlat_in1 $n 1.5 0.15 drain_in  latch_ref latch_in] \
    [list xdn1      $n 1.5 0.15 vss       vss       vss] \
    [list xclr_n    $n 0.5 0.15 vss       latch_ref clear]]

# resets outside, PMOS latch pair inside between dummies, with the set and
# clear inverters' PMOS at the ends
set row_plat [list \
    [list xset_p    $p 1   0.15 vdd latch_in  set] \
    [list xrst_din  $p 1   0.15 vdd clk_local drain_in] \
    [list xrst_lin  $p 1.5 0.15 vdd clk_local latch_in] \
    [list xdl0      $p 0.5 0.15 vdd vdd       vdd] \
    [list xplat_in  $p 0.5 0.15 vdd latch_ref latch_in] \
    [list xplat_ref $p 0.5 0.15 vdd latch_in  latch_ref] \
    [list xdl1      $p 0.5 0.15 vdd vdd       vdd] \
    [list xrst_lref $p 1.5 0.15 vdd clk_local latch_ref] \
    [list xrst_dref $p 1   0.15 vdd clk_local drain_ref] \
    [list xclr_p    $p 1   0.15 vdd latch_ref clear]]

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
# Floorplan
# ------------------------------------------------------------------------------

set x_vss   -19.8        ;# vss spine
set x_vdd    11.8        ;# vdd spine
set x_port    5.0        ;# in and ref track ends
set x_tail    3.0        ;# tail risers, mirrored
set x_drain   7.0        ;# drain risers, mirrored
set x_shield  8.0        ;# vss_shield ties, mirrored
set x_latch   6.0        ;# latch risers, mirrored
set x_set     9.3        ;# set and clear risers, mirrored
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

proc centred {fingers} {
    return [list [list $fingers [expr {-[row_width $fingers] / 2.0}]]]
}

# The input pair's drains are lifted straight into the NMOS latch's channel,
# so the row above defines the drain channel before the pair is placed. Each
# drain and latch track there has the same kind of neighbour on each side,
# with vss_shield between the two drains.
set y_cursor [expr {-$gap_channel}]

lassign [stack_row [centred $row_tail] vss d1 {tail vss} g1 {clk_local}] y_row1 top_row1

set y_save $y_cursor
set y_pair_top [expr {$y_cursor + $gap_channel + $pitch_track + $gap_row + 0.475 + 2 + 0.87}]
set y_cursor [expr {$y_pair_top + 0.55 + $pitch_track}]
set d3_nets {latch_in drain_in vss_shield drain_ref latch_ref {set clear} vss}
set y3_near [expr {$y_cursor + $gap_channel + ([llength $d3_nets] - 1) * $pitch_track}]
channel d3 $d3_nets $y3_near -1
set y_cursor $y_save

lassign [stack_row [centred $row_pair] vss d2 {tail vss} g2 {in ref} \
    {} {in ref} {drain_in d3 drain_ref d3}] y_row2 top_row2

lassign [stack_row [centred $row_nlat] vss d3 $d3_nets g3 {latch_ref latch_in} \
    {latch_in latch_ref drain_in latch_ref drain_ref latch_ref} {latch_ref latch_in}] y_row3 top_row3

lassign [stack_row [centred $row_plat] vdd \
    d4 {{latch_in latch_ref} {drain_in drain_ref} {set clear} vdd} g4 {latch_ref clk_local latch_in} \
    {} {latch_ref latch_in clk_local latch_in}] y_row4 top_row4

set x_out   [expr {-[row_width $out_p] / 2.0}]
set x_clock [expr {$x_out - $ring_gap + $x_clock - [row_width $clock_p]}]

lassign [stack_row [list [list $clock_p $x_clock] [list $out_p $x_out]] vdd \
    d5 {{set_bar clear_bar clk_bar} {q qb clk_local} vdd} \
    g5 {{set clear clk} {set_bar clear_bar clk_bar} qb q}] y_row5 top_row5

lassign [stack_row [list [list $clock_n $x_clock] [list $out_n $x_out]] vss \
    d6 {{set_bar clear_bar clk_bar} {q qb clk_local} vss} \
    g6 {{set clk} {clear clk_bar} qb q}] y_row6 top_row6

# clk_local from the buffer over everything to the axis
set y_top [expr {$y_cursor + $gap_channel}]
channel top {clk_local} $y_top 1

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

# clock buffer
riser clk       -16.9 {g5 g6}
riser clk_bar   -14.6 {d5 d6 g5 g6}
riser clk_local -12.2 {d5 d6 top}

# clk_local down the axis, so it couples equally to both halves
riser clk_local 0 {top g4 g1}

# core, mirrored
foreach {net_a net_b x chans} [list \
    tail      tail      $x_tail   {d1 d2} \
    drain_in  drain_ref $x_drain  {d3 d4} \
    vss       vss       $x_shield {d3:vss_shield d3} \
    latch_in  latch_ref $x_latch  {d3 g3 d4 g4} \
    set       clear     $x_set    {d3 d4 g5 g6}] {
    riser $net_a [expr {-$x}] $chans
    riser $net_b $x $chans
}

# output latch
riser set_bar   -4.5 {d5 g5 d6}
riser q         -2.3 {d5 g5 d6 g6}
riser qb         2.3 {d5 g5 d6 g6}
riser clear_bar  4.5 {d5 g5 d6}

# supply spines
riser vss $x_vss {d1 d2 d3 d6}
riser vdd $x_vdd {d4 d5}

# in and ref leave at opposite ends on tracks of one length, and every
# mirrored pair of core tracks spans the same width
reach g2 in  [expr {-$x_port}]
reach g2 ref $x_port
mirror_spans g2 in ref
mirror_spans d3 drain_in drain_ref
mirror_spans d3 latch_in latch_ref
mirror_spans g3 latch_in latch_ref
mirror_spans g4 latch_in latch_ref

draw_tracks

# ------------------------------------------------------------------------------
# Guard ring and wells
# ------------------------------------------------------------------------------

# p-tap ring around the input pair, joined to the end dummies' rings in li
set pair_half [expr {[row_width $row_pair] / 2.0}]
set g_left  [expr {-$pair_half - 0.55}]
set g_right [expr {$pair_half + 0.55}]
set g_bot   [expr {$y_row2 - 0.085 - 0.55}]
set g_top   [expr {$top_row2 + 0.55}]
box ${g_left}um ${g_bot}um ${g_right}um ${g_top}um
sky130::guard_ring_draw psc psd
set y_mid [expr {$y_row2 + 1.0}]
rect li $g_left [expr {$y_mid - 0.2}] [expr {-$pair_half + 0.1}] [expr {$y_mid + 0.2}]
rect li [expr {$pair_half - 0.1}] [expr {$y_mid - 0.2}] $g_right [expr {$y_mid + 0.2}]

# one n-well over both PMOS rows
set w_left  [expr {min($x_clock, -[row_width $row_plat] / 2.0) - 0.085 - 0.18}]
set w_right [expr {[row_width $row_plat] / 2.0 + 0.085 + 0.18}]
rect nwell $w_left [expr {$y_row4 - 0.265}] $w_right [expr {$top_row5 + 0.18}]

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

# a net name on its track, so that the extraction keeps it
proc name_track {net chan x} {
    global track_y
    set y $track_y($chan,$net)
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c m2
}

pin in  m2 [expr {-$x_port - 0.13}] [expr {$track_y(g2,in) - 0.13}]  [expr {-$x_port + 0.3}] [expr {$track_y(g2,in) + 0.13}]
pin ref m2 [expr {$x_port - 0.3}]   [expr {$track_y(g2,ref) - 0.13}] [expr {$x_port + 0.13}] [expr {$track_y(g2,ref) + 0.13}]
pin_on_riser clk -16.9 g6
pin_on_riser q   -2.3  g6
pin_on_riser qb   2.3  g6
pin_on_riser vdd $x_vdd d5
pin_on_riser vss $x_vss d1

name_track clk_local g1   0.0
name_track set       d3  -$x_set
name_track clear     d3   $x_set
name_track tail      d1   $x_tail
name_track drain_in  d3  -$x_drain
name_track drain_ref d3   $x_drain
name_track latch_in  g3  -$x_latch
name_track latch_ref g3   $x_latch
name_track clk_bar   d5 -14.6
name_track set_bar   d5  -4.5
name_track clear_bar d5   4.5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $out
quit -noprompt
