# ==============================================================================
# sampler.tcl -- layout of the StrongARM sampler
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl
#
# Six rows of single-finger devices, each finger in its own tap ring, stacked
# from the tail at the bottom to the output latch at the top. The core (tail,
# input pair, NMOS latch, PMOS latch and resets) is mirrored about x = 0, with
# the in side on the left and the ref side on the right. Every row has a
# channel of second-metal tracks under it for the diffusions and one over it
# for the gates. Third-metal risers join the tracks of one net across rows:
# clk_local runs down the axis, the tail, drain and latch nets at mirrored x.
# The clock buffer sits at the left end of the two top rows.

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

# A single-finger transistor from the kit's generator with its origin at
# (x, y), the poly contact on top and first metal on the left side of its tap
# ring. The returned dict holds the centres of the body strip, the two
# diffusion strips and the gate contact, and the diffusion and ring extents.
proc fet {name model w l x y} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p topc  1
    dict set p botc  0
    dict set p viagt 0
    dict set p viagb 0
    dict set p viagl 100
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name {*}$p

    set pmos  [string match "*pfet*" $model]
    set left  [expr {$x + 0.57}]
    set right [expr {$x + 0.86 + $l}]
    set dbot  [expr {$y + 0.475}]
    set dtop  [expr {$dbot + $w}]
    return [dict create body $x left $left right $right gx [expr {($left + $right) / 2.0}] \
                gy [expr {$dtop + ($pmos ? 0.32 : 0.275)}] dbot $dbot dtop $dtop \
                rleft [expr {$x - 0.085}] rright [expr {$right + 0.655}] \
                rbot [expr {$y - 0.085}] rtop [expr {$dtop + ($pmos ? 0.92 : 0.87)}]]
}

# ring width of a single finger, tap to tap
proc fet_width {l} {
    return [expr {1.75 + $l - 0.15}]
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
# A row is a list of fingers {name model w l source gate drain}, placed left
# to right from x0 with a gap between rings. A finger left of the axis has its
# source on its left strip, one right of it on its right strip, so the row
# mirrors. A finger named xd* is a dummy: every terminal is tied to its ring in
# first metal and only its body reaches the channel. The body strip and the
# sources and drains drop into the channel below (dch), the gates rise into
# the one above (gch). dstubs and gstubs map a net to the track that its drops
# or rises are carried on to, so that mirrored nets cross the same tracks.

set ring_gap 0.5

proc row_width {fingers} {
    global ring_gap
    set total 0
    foreach f $fingers {
        set total [expr {$total + [fet_width [lindex $f 3]] + $ring_gap}]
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

proc place_row {fingers x0 y body_net dch gch dstubs gstubs} {
    global ring_gap track_y
    set x $x0
    set top -1e9
    set placed {}
    foreach f $fingers {
        lassign $f name model w l source gate drain
        set d [fet $name $model $w $l [expr {$x + 0.085}] $y]
        set top [expr {max($top, [dict get $d rtop])}]
        lappend placed $name $d
        set x [expr {[dict get $d rright] + $ring_gap}]
    }
    foreach f $fingers {
        lassign $f name model w l source gate drain
        set d [dict get $placed $name]
        set ring_y [expr {[dict get $d rbot] + 0.11}]
        drop $dch $body_net [dict get $d body] $ring_y
        if {[string match "xd*" $name]} {
            tie_dummy $d
            continue
        }
        if {[dict get $d gx] < 0} {
            set nets [list $source $drain]
        } else {
            set nets [list $drain $source]
        }
        foreach side {left right} net $nets {
            set y_end [expr {[dict exists $dstubs $net] ? $track_y($dch,[dict get $dstubs $net]) : ""}]
            drop $dch $net [dict get $d $side] [dict get $d dbot] $y_end
        }
        set y_end [expr {[dict exists $gstubs $gate] ? $track_y($gch,[dict get $gstubs $gate]) : ""}]
        drop $gch $gate [dict get $d gx] [dict get $d gy] $y_end
    }
    return [dict create top $top placed $placed]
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

# input pair, A B B A A B B A between dummies
set row_pair [list [list xdp0 $nl 2 0.3 vss vss vss]]
foreach {k side} {0 in 0 ref 1 ref 1 in 2 in 2 ref 3 ref 3 in} {
    if {$side eq "in"} {
        lappend row_pair [list xin_$k $nl 2 0.3 tail in drain_in]
    } else {
        lappend row_pair [list xref_$k $nl 2 0.3 tail ref drain_ref]
    }
}
lappend row_pair [list xdp1 $nl 2 0.3 vss vss vss]

# NMOS latch, A B B A between dummies
set row_nlat [list \
    [list xdn0      $n 1.5 0.15 vss       vss       vss] \
    [list xnlat_in0 $n 1.5 0.15 drain_in  latch_ref latch_in] \
    [list xnlat_rf0 $n 1.5 0.15 drain_ref latch_in  latch_ref] \
    [list xnlat_rf1 $n 1.5 0.15 drain_ref latch_in  latch_ref] \
    [list xnlat_in1 $n 1.5 0.15 drain_in  latch_ref latch_in] \
    [list xdn1      $n 1.5 0.15 vss       vss       vss]]

# resets outside, PMOS latch pair inside between dummies
set row_plat [list \
    [list xrst_din  $p 1   0.15 vdd clk_local drain_in] \
    [list xrst_lin  $p 0.5 0.15 vdd clk_local latch_in] \
    [list xdl0      $p 0.5 0.15 vdd vdd       vdd] \
    [list xplat_in  $p 0.5 0.15 vdd latch_ref latch_in] \
    [list xplat_ref $p 0.5 0.15 vdd latch_in  latch_ref] \
    [list xdl1      $p 0.5 0.15 vdd vdd       vdd] \
    [list xrst_lref $p 0.5 0.15 vdd clk_local latch_ref] \
    [list xrst_dref $p 1   0.15 vdd clk_local drain_ref]]

# clock buffer and output latch, PMOS
set clock_p [list [list xclk1_p $p 2 0.15 vdd clk clk_bar]]
for {set k 0} {$k < 4} {incr k} {
    lappend clock_p [list xclk2_p$k $p 3 0.15 vdd clk_bar clk_local]
}
set out_p [list \
    [list xset_p   $p 1    0.15 vdd latch_in  set] \
    [list xsetb_p  $p 1    0.15 vdd set       set_bar] \
    [list xq_up    $p 2    0.15 vdd set_bar   q] \
    [list xkeep_qp $p 0.42 0.3  vdd qb        q] \
    [list xkeep_bp $p 0.42 0.3  vdd q         qb] \
    [list xqb_up   $p 2    0.15 vdd clear_bar qb] \
    [list xclrb_p  $p 1    0.15 vdd clear     clear_bar] \
    [list xclr_p   $p 1    0.15 vdd latch_ref clear]]

# clock buffer and output latch, NMOS
set clock_n {}
for {set k 0} {$k < 2} {incr k} {
    lappend clock_n [list xclk1_n$k $n 1.5 0.15 vss clk clk_bar]
}
for {set k 0} {$k < 3} {incr k} {
    lappend clock_n [list xclk2_n$k $n 2 0.15 vss clk_bar clk_local]
}
set out_n [list \
    [list xset_n   $n 0.5  0.15 vss latch_in  set] \
    [list xsetb_n  $n 0.5  0.15 vss set       set_bar] \
    [list xq_down  $n 1.5  0.15 vss clear     q] \
    [list xkeep_qn $n 0.42 0.3  vss qb        q] \
    [list xkeep_bn $n 0.42 0.3  vss q         qb] \
    [list xqb_down $n 1.5  0.15 vss set       qb] \
    [list xclrb_n  $n 0.5  0.15 vss clear     clear_bar] \
    [list xclr_n   $n 0.5  0.15 vss latch_ref clear]]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set x_vss   -22.5        ;# vss spine
set x_vdd    13.5        ;# vdd spine
set x_port   12.0        ;# in and ref track ends
set x_tail    2.0        ;# tail risers, mirrored
set x_drain   9.0        ;# drain risers, mirrored
set x_latch   7.0        ;# latch risers, mirrored
set x_clock  -1.0        ;# space between the clock buffer and the output latch
set gap_channel 0.7      ;# gate channel to the next diffusion channel
set gap_row     0.75     ;# nearest diffusion track to the ring origin

# A row of one or more groups {fingers x0}, with its diffusion channel under
# it and its gate channel over it. Returns the ring origin and the top of the
# tallest ring.
proc stack_row {groups body_net dch dnets gch gnets {dstubs {}} {gstubs {}}} {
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
        place_row $fingers $x0 $y_row $body_net $dch $gch $dstubs $gstubs
    }
    return [list $y_row $top]
}

proc centred {fingers} {
    return [list [list $fingers [expr {-[row_width $fingers] / 2.0}]]]
}

set y_cursor [expr {-$gap_channel}]

lassign [stack_row [centred $row_tail] vss d1 {tail vss} g1 {clk_local}] y_row1 top_row1

# Each drain and latch track has the same kind of neighbour on each side,
# and shields (tail_shield, vss_shield) fill the places where one would lack
# it.
lassign [stack_row [centred $row_pair] vss \
    d2 {tail drain_in drain_ref tail_shield vss} g2 {in ref} \
    {drain_in drain_ref} {in ref}] y_row2 top_row2

lassign [stack_row [centred $row_nlat] vss \
    d3 {vss_shield latch_in drain_in drain_ref latch_ref vss} g3 {latch_ref latch_in} \
    {drain_in latch_ref drain_ref latch_ref latch_in latch_ref} {latch_ref latch_in}] y_row3 top_row3

lassign [stack_row [centred $row_plat] vdd \
    d4 {{latch_in latch_ref} {drain_in drain_ref} vdd} g4 {latch_ref clk_local latch_in} \
    {} {latch_ref latch_in clk_local latch_in}] y_row4 top_row4

set x_out   [expr {-[row_width $out_p] / 2.0}]
set x_clock [expr {$x_out - $ring_gap + $x_clock - [row_width $clock_p]}]

lassign [stack_row [list [list $clock_p $x_clock] [list $out_p $x_out]] vdd \
    d5 {{set clear clk_bar} {set_bar clear_bar clk_local} {q qb} vdd} \
    g5 {{latch_in latch_ref clk} {set clear clk_bar} {set_bar clear_bar} qb q}] y_row5 top_row5

lassign [stack_row [list [list $clock_n $x_clock] [list $out_n $x_out]] vss \
    d6 {{set clear clk_bar} {set_bar clear_bar clk_local} {q qb} vss} \
    g6 {{latch_in latch_ref clk} {set clk_bar} clear qb q}] y_row6 top_row6

# clk_local from the buffer over everything to the axis
set y_top [expr {$y_cursor + $gap_channel}]
channel top {clk_local} $y_top 1

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

# clock buffer
riser clk       -19.3 {g5 g6}
riser clk_bar   -15.0 {d5 d6 g5 g6}
riser clk_local -11.6 {d5 d6 top}

# clk_local down the axis, so it couples equally to both halves
riser clk_local 0 {top g4 g1}

# core, mirrored
foreach {net_a net_b x chans} [list \
    tail      tail      $x_tail  {d1 d2 d2:tail_shield} \
    drain_in  drain_ref $x_drain {d2 d3 d4} \
    latch_in  latch_ref $x_latch {d3 g3 d4 g4 g5 g6}] {
    riser $net_a [expr {-$x}] $chans
    riser $net_b $x $chans
}

# output latch
riser set       -5.5 {d5 g5 d6 g6}
riser set_bar   -4.0 {d5 g5 d6}
riser q         -2.0 {d5 g5 d6 g6}
riser qb         2.0 {d5 g5 d6 g6}
riser clear_bar  4.0 {d5 g5 d6}
riser clear      5.5 {d5 g5 d6 g6}

# supply spines
riser vss $x_vss {d1 d2 d3 d3:vss_shield d6}
riser vdd $x_vdd {d4 d5}

# in and ref leave at opposite ends on tracks of one length, and every
# mirrored pair of core tracks spans the same width
reach g2 in  [expr {-$x_port}]
reach g2 ref $x_port
mirror_spans g2 in ref
mirror_spans d2 drain_in drain_ref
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
set w_left  [expr {$x_clock - 0.085 - 0.18}]
set w_right [expr {max([row_width $row_plat] / 2.0, -$x_out) + 0.085 + 0.18}]
rect nwell $w_left [expr {$y_row4 - 0.265}] $w_right [expr {$top_row5 + 0.18}]

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# a net name on its track, so that the extraction keeps it
proc name_track {net chan x} {
    global track_y
    set y $track_y($chan,$net)
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c m2
}

set y_clk $track_y(g6,clk)
pin in   m2 [expr {-$x_port - 0.13}] [expr {$track_y(g2,in) - 0.13}]  [expr {-$x_port + 0.3}] [expr {$track_y(g2,in) + 0.13}]
pin ref  m2 [expr {$x_port - 0.3}]   [expr {$track_y(g2,ref) - 0.13}] [expr {$x_port + 0.13}] [expr {$track_y(g2,ref) + 0.13}]
pin clk  m3 -19.45 [expr {$y_clk - 0.21}] -19.15 [expr {$y_clk + 0.21}]
pin q    m3 -2.15  [expr {$track_y(g6,q) - 0.21}]  -1.85 [expr {$track_y(g6,q) + 0.21}]
pin qb   m3 1.85   [expr {$track_y(g6,qb) - 0.21}] 2.15  [expr {$track_y(g6,qb) + 0.21}]
pin vdd  m3 [expr {$x_vdd - 0.15}] [expr {$track_y(d5,vdd) - 0.21}] [expr {$x_vdd + 0.15}] [expr {$track_y(d5,vdd) + 0.21}]
pin vss  m3 [expr {$x_vss - 0.15}] [expr {$track_y(d1,vss) - 0.21}] [expr {$x_vss + 0.15}] [expr {$track_y(d1,vss) + 0.21}]

name_track clk_local g1        0.0
name_track set       d5       -5.5
name_track clear     d5        5.5
name_track tail      d1        0.0
name_track drain_in  d3       -$x_drain
name_track drain_ref d3        $x_drain
name_track latch_in  g3       -$x_latch
name_track latch_ref g3        $x_latch
name_track clk_bar   d5      -15.0
name_track set_bar   d5       -4.0
name_track clear_bar d5        4.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $out
quit -noprompt
