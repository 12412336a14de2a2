# ==============================================================================
# tap_mux.tcl -- layout of the differential 4:1 ring tap mux
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tap_mux.tcl
#
# One PMOS row over one NMOS row runs the width of the block, every device in
# its own tap ring. The four legs stand side by side (leg 0 at the left), each
# with its own select decode at its right end, and the restore chain sits to
# the right of leg 3, its clkp and clkn halves mirror images about one axis.
# The bias reference and the two select inverters are at the left end.
#
# Wiring is in three bands of met3 tracks: over the PMOS row for PMOS drains,
# between the rows for gates, and over the NMOS row for NMOS drains. Each
# terminal reaches its track through a short met2 stub, and a net that needs
# two bands is joined by a met4 stitch. The eight ring phases are met3 tracks
# of one length at the top of the gate band, between two vss shields, and
# every wire that crosses them crosses all ten, so each phase carries the same
# wire, the same crossings and the same gate area.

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
    return [dict create left $left right $right gx $gx gy $gy w $w l $l \
                dbot $dbot dtop $dtop rbot [expr {$y - 0.085}] rtop $rtop \
                rleft [expr {$x - 0.085}] rright [expr {$right + 0.655}]]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set pitch     2.5        ;# device pitch in a row; NMOS sit half a pitch right
set leg_pitch 35.0
set x0        12.0       ;# origin of leg 0
set x_bundle  3.5        ;# left end of the select lines
set x_res     1.0        ;# bias resistor
set x_right   151.5      ;# right end of the select lines
set x_join    152.0      ;# rail joint between the legs and the restore
set axis      166.5      ;# mirror axis of the restore halves

set y_p       19.0       ;# PMOS origin, gates at the bottom
set y_m0      0.9        ;# lowest gate track
set dy        0.8        ;# met3 track pitch
set y_ph0     8.3        ;# bottom phase shield
set dy_ph     1.2        ;# phase track pitch, 0.3 um tracks 0.9 um apart
set x_ph0     [expr {$x0 + 0.3}]                    ;# phase tracks span every leg
set x_ph1     [expr {$x0 + 3 * $leg_pitch + 34.0}]
set y_t0      [expr {$y_p + 1.7}]   ;# lowest PMOS drain track
set y_b       -1.0       ;# NMOS drain track

set y_vdd     [expr {$y_p + 5.2}]   ;# bottom of the legs' vdd rail
set y_vdd_r   [expr {$y_p + 13.2}]  ;# bottom of the restore's vdd rail
set y_vss     -2.4                  ;# top of the legs' vss rail
set y_vss_r   -6.4                  ;# top of the restore's vss rail

# gate band, bottom to top, and drain band over the PMOS
set t_en      0
set t_enb     1
set t_local2  2
set t_local3  3
set t_s1b     4
set t_s1      5
set t_s0b     6
set t_s0      7
set t_pbias   8
set t_shield0 9
set t_shield1 18
set j_busp    5          ;# bus over the vdd rail, above every leg's drain strips
set j_shield  6
set j_busn    7

proc ym {t} {
    if {$t >= $::t_shield0} {
        return [expr {$::y_ph0 + ($t - $::t_shield0) * $::dy_ph}]
    }
    return [expr {$::y_m0 + $t * $::dy}]
}
proc yt {j} { return [expr {$::y_t0 + $j * $::dy}] }

# phase k on gate track 17 - k, ph0 on top
proc t_phase {k} { return [expr {17 - $k}] }

# ------------------------------------------------------------------------------
# Device and wiring procs
# ------------------------------------------------------------------------------

# PMOS in the row: gate at the bottom, body metal at the top
proc pfet {name w l x} {
    return [fet $name sky130_fd_pr__pfet_01v8 $w $l $x $::y_p bottom top]
}

# NMOS in the row: diffusion tops aligned at y = 0, gate at the top
proc nfet {name w l x} {
    return [fet $name sky130_fd_pr__nfet_01v8 $w $l $x [expr {-0.475 - $w}] top bottom]
}

proc is_pmos {d} { return [expr {[dict get $d gy] > 5.0}] }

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

# the same, run sideways in met2 to xj first, clear of the neighbouring strip
proc dstub_jog {d side xj y} {
    set x [strip_x $d $side]
    set yv [expr {[dict get $d dbot] + min(0.3, [dict get $d w] / 2.0)}]
    via1 $x $yv
    rect m2 [expr {min($x, $xj) - 0.13}] [expr {$yv - 0.16}] [expr {max($x, $xj) + 0.13}] [expr {$yv + 0.16}]
    rect m2 [expr {$xj - 0.13}] $yv [expr {$xj + 0.13}] $y
    via2 $xj $y
}

# gate contact to a met3 track at y; the cut sits off the diffusion side
proc gstub {d y} {
    set x [dict get $d gx]
    set yv [expr {[dict get $d gy] + ([is_pmos $d] ? -0.03 : 0.05)}]
    via1 $x $yv
    rect m2 [expr {$x - 0.13}] [expr {min($yv, $y)}] [expr {$x + 0.13}] [expr {max($yv, $y)}]
    via2 $x $y
}

# gate contact run down past the bottom shield, cut onto the phase track at y
proc riser {d y} {
    set x [dict get $d gx]
    set yv [expr {[dict get $d gy] - 0.03}]
    set yend [expr {[ym $::t_shield0] - 0.35}]
    via1 $x $yv
    rect m2 [expr {$x - 0.13}] $yend [expr {$x + 0.13}] $yv
    via2 $x $y
}

# first metal across the gap between two neighbouring diffusion strips
proc link {d1 side1 d2 side2} {
    set ylo [expr {max([dict get $d1 dbot], [dict get $d2 dbot])}]
    set yhi [expr {min([dict get $d1 dtop], [dict get $d2 dtop])}]
    set y [expr {($ylo + $yhi) / 2.0}]
    rect m1 [strip_x $d1 $side1] [expr {$y - 0.115}] [strip_x $d2 $side2] [expr {$y + 0.115}]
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
# notch opens between two cuts on one track; a phase track is 0.3 um
proc track {y x1 x2 {h 0.42}} {
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$y - $h / 2.0}] [expr {max($x1, $x2) + 0.25}] [expr {$y + $h / 2.0}]
}

# met4 stitch through the tracks at each y
proc stitch {x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.15}] [expr {$lo - 0.23}] [expr {$x + 0.15}] [expr {$hi + 0.23}]
    foreach y $ys { via3 $x $y }
}

# ------------------------------------------------------------------------------
# Rails and wells
# ------------------------------------------------------------------------------

rect m1 $x_res [expr {$y_vss - 0.55}] [expr {$x_join + 0.25}] $y_vss
rect m1 [expr {$x_bundle - 4.0}] $y_vdd [expr {$x_join + 0.25}] [expr {$y_vdd + 0.55}]
rect m1 [expr {$x_join - 0.25}] [expr {$y_vss_r - 0.55}] [expr {$axis + 13.7}] $y_vss_r
rect m1 [expr {$x_join - 0.25}] $y_vdd_r [expr {$axis + 12.6}] [expr {$y_vdd_r + 0.55}]
rect m1 [expr {$x_join - 0.25}] [expr {$y_vss_r - 0.55}] [expr {$x_join + 0.25}] $y_vss
rect m1 [expr {$x_join - 0.25}] $y_vdd [expr {$x_join + 0.25}] [expr {$y_vdd_r + 0.55}]

rect nwell [expr {$x0 - 7.8}] [expr {$y_p - 0.265}] [expr {$axis + 12.6}] [expr {$y_vdd + 0.6}]
rect nwell [expr {$axis - 12.6}] [expr {$y_p - 0.265}] [expr {$axis + 12.6}] [expr {$y_vdd_r + 0.6}]

# ------------------------------------------------------------------------------
# Phase tracks, shields and select lines
# ------------------------------------------------------------------------------

for {set t $t_shield0} {$t <= $t_shield1} {incr t} {
    track [ym $t] $x_ph0 $x_ph1 0.3
}
foreach t [list $t_s0 $t_s1] {
    track [ym $t] $x_bundle $x_right
}
track [ym $t_s0b] [expr {$x0 - 3.3}] $x_right
track [ym $t_s1b] [expr {$x0 - 0.85}] $x_right

# phase shields to vss in leg 0, clear of its stitches
set xs [expr {$x0 + 12.0}]
via1 $xs [expr {$y_vss - 0.275}]
via2 $xs [expr {$y_vss - 0.275}]
stitch $xs [list [expr {$y_vss - 0.275}] [ym $t_shield0] [ym $t_shield1]]

# bus to the restore, both ends alike, 0.3 um wide with a vss shield between
# the two halves, which would otherwise couple as a Miller load
track [yt $j_busp] [expr {$x0 + 0.3}] [expr {$axis + 2.6}] 0.3
track [yt $j_busn] [expr {$x0 + 0.3}] [expr {$axis + 2.6}] 0.3
track [yt $j_shield] $x_bundle [expr {$axis + 2.6}] 0.3
set xs [expr {$x_bundle + 0.9}]
via1 $xs [expr {$y_vss - 0.275}]
via2 $xs [expr {$y_vss - 0.275}]
stitch $xs [list [expr {$y_vss - 0.275}] [yt $j_shield]]

# ------------------------------------------------------------------------------
# Bias reference
# ------------------------------------------------------------------------------
#
# xrbias and xmpb set pbias for the four tails. They stay apart from the legs
# so that the tails can later take their bias from a regulated node.

set y_res -2.6
box ${x_res}um ${y_res}um ${x_res}um ${y_res}um
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p w 0.35
dict set p l 10
dict set p viagb 100
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrbias {*}$p

set xr [expr {$x_res + 0.74}]
rect m1 [expr {$xr - 0.125}] [expr {$y_vss - 0.05}] [expr {$xr + 0.125}] [expr {$y_res + 0.7}]
via1 $xr [expr {$y_res + 13.0}]
rect m2 [expr {$xr - 0.13}] [ym $t_pbias] [expr {$xr + 0.13}] [expr {$y_res + 13.0}]
via2 $xr [ym $t_pbias]
track [ym $t_pbias] $xr [expr {$x0 + 3 * $leg_pitch + 13.465}]

set mpb [pfet xmpb 2 0.5 [expr {$x0 - 7.5}]]
to_rail $mpb R $y_vdd
diode $mpb L
gstub $mpb [ym $t_pbias]

# ------------------------------------------------------------------------------
# Select inverters
# ------------------------------------------------------------------------------

set ps0 [pfet xmps0b 0.84 0.15 [expr {$x0 - 5.0}]]
set ns0 [nfet xmns0b 0.42 0.15 [expr {$x0 - 3.75}]]
set ps1 [pfet xmps1b 0.84 0.15 [expr {$x0 - 2.5}]]
set ns1 [nfet xmns1b 0.42 0.15 [expr {$x0 - 1.25}]]
foreach {pd nd tin tout xst} [list $ps0 $ns0 $t_s0 $t_s0b [expr {$x0 - 3.3}] \
                                   $ps1 $ns1 $t_s1 $t_s1b [expr {$x0 - 0.85}]] {
    to_rail $pd L $y_vdd
    to_rail $nd L $y_vss
    gstub $pd [ym $tin]
    gstub $nd [ym $tin]
    dstub $pd R [yt 0]
    dstub $nd R $y_b
    track [yt 0] [strip_x $pd R] $xst
    track $y_b $xst [strip_x $nd R]
    stitch $xst [list [yt 0] [ym $tout] $y_b]
}

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------
#
# Leg k compares ph(k) with ph(k+4). Its PMOS row, left to right: the busp
# tristate pair, the busp source, the mp mirror diode, the ph(k) input, the
# tail, the ph(k+4) input, the mn mirror diode, the busn source, the busn
# tristate pair, then the select NOR2 and its inverter. The NMOS row under it
# holds the tristate pulls, sinks, diode loads and mirror feeds in the same
# order. Every leg is drawn by this one body and differs only in the phase
# tracks its inputs drop onto and in the select lines of its decode.

for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x0 + $k * $leg_pitch}]
    set t_sa [expr {$k & 1 ? $t_s0b : $t_s0}]
    set t_sb [expr {$k & 2 ? $t_s1b : $t_s1}]

    # PMOS row
    set c0  [pfet xmptp${k}b 2    0.15 [expr {$x + 0.0}]]
    set c1  [pfet xmptp${k}a 2    0.15 [expr {$x + 2.5}]]
    set c2  [pfet xmup$k     4    0.15 [expr {$x + 5.0}]]
    set c3  [pfet xmmp$k     2    0.15 [expr {$x + 7.5}]]
    set c4  [pfet xmip$k     2    0.15 [expr {$x + 10.0}]]
    set c5  [pfet xmt$k      4    0.5  [expr {$x + 12.5}]]
    set c6  [pfet xmin$k     2    0.15 [expr {$x + 15.0}]]
    set c7  [pfet xmmn$k     2    0.15 [expr {$x + 17.5}]]
    set c8  [pfet xmun$k     4    0.15 [expr {$x + 20.0}]]
    set c9  [pfet xmptn${k}a 2    0.15 [expr {$x + 22.5}]]
    set c10 [pfet xmptn${k}b 2    0.15 [expr {$x + 25.0}]]
    set c11 [pfet xmpe${k}a  1.68 0.15 [expr {$x + 27.5}]]
    set c12 [pfet xmpe${k}b  1.68 0.15 [expr {$x + 30.0}]]
    set c13 [pfet xmpeb$k    0.84 0.15 [expr {$x + 32.5}]]

    # NMOS row
    set n0  [nfet xmntp${k}b 1    0.15 [expr {$x + 1.25}]]
    set n1  [nfet xmntp${k}a 1    0.15 [expr {$x + 3.75}]]
    set n2  [nfet xmsp$k     2    0.15 [expr {$x + 6.25}]]
    set n3  [nfet xmdp$k     1    0.15 [expr {$x + 8.75}]]
    set n4  [nfet xmfp$k     1    0.15 [expr {$x + 11.25}]]
    set n5  [nfet xmfn$k     1    0.15 [expr {$x + 13.75}]]
    set n6  [nfet xmdn$k     1    0.15 [expr {$x + 16.25}]]
    set n7  [nfet xmsn$k     2    0.15 [expr {$x + 18.75}]]
    set n8  [nfet xmntn${k}a 1    0.15 [expr {$x + 21.25}]]
    set n9  [nfet xmntn${k}b 1    0.15 [expr {$x + 23.75}]]
    set n10 [nfet xmne${k}a  0.42 0.15 [expr {$x + 26.25}]]
    set n11 [nfet xmne${k}b  0.42 0.15 [expr {$x + 28.75}]]
    set n12 [nfet xmneb$k    0.42 0.15 [expr {$x + 31.25}]]

    # sources, bodies, series nodes and diodes
    foreach {d side} [list $c1 R $c2 L $c3 L $c5 R $c7 R $c8 R $c9 L $c11 L $c13 L] {
        to_rail $d $side $y_vdd
    }
    foreach {d side} [list $n1 R $n2 L $n3 L $n4 R $n5 L $n6 R $n7 R $n8 L $n10 R $n11 L $n12 L] {
        to_rail $d $side $y_vss
    }
    foreach d [list $c0 $c4 $c6 $c10 $c12] { body_tie $d $y_vdd }
    foreach d [list $n0 $n9] { body_tie $d $y_vss }
    link $c0 R $c1 L
    link $c9 R $c10 L
    link $c11 R $c12 L
    link $c4 R $c5 L
    link $n0 R $n1 L
    link $n8 R $n9 L
    glink $c2 $c3
    glink $c7 $c8
    glink $n2 $n3
    glink $n6 $n7
    diode $c3 R
    diode $c7 L
    diode $n3 R
    diode $n6 L

    # phase inputs
    riser $c4 [ym [t_phase $k]]
    riser $c6 [ym [t_phase [expr {$k + 4}]]]

    # gates
    gstub $c0  [ym $t_enb]
    gstub $c1  [ym $t_local2]
    gstub $c3  [ym $t_local2]
    gstub $c5  [ym $t_pbias]
    gstub $c7  [ym $t_local3]
    gstub $c9  [ym $t_local2]
    gstub $c10 [ym $t_enb]
    gstub $c11 [ym $t_sa]
    gstub $c12 [ym $t_sb]
    gstub $c13 [ym $t_en]
    gstub $n0  [ym $t_en]
    gstub $n1  [ym $t_local2]
    gstub $n2  [ym $t_local3]
    gstub $n4  [ym $t_local2]
    gstub $n5  [ym $t_local3]
    gstub $n6  [ym $t_local2]
    gstub $n8  [ym $t_local2]
    gstub $n9  [ym $t_en]
    gstub $n10 [ym $t_sa]
    gstub $n11 [ym $t_sb]
    gstub $n12 [ym $t_en]

    # drains
    dstub $c0  L [yt $j_busp]
    dstub $c2  R [yt 0]
    dstub $c4  L [yt 0]
    dstub $c5  L [yt 1]
    dstub_jog $c6 L [expr {$x + 14.715}] [yt 1]
    dstub $c6  R [yt 0]
    dstub $c8  L [yt 0]
    dstub $c10 R [yt $j_busn]
    dstub $c12 R [yt 0]
    dstub $c13 R [yt 0]
    foreach {d side} [list $n0 L $n2 R $n4 L $n5 R $n7 L $n9 R $n10 L $n11 R $n12 R] {
        dstub $d $side $y_b
    }

    # tail, then each stitch: its x, and for each band the far end of its track
    # (TP and TN are the busp and busn tracks, which run the whole block)
    track [yt 1] [expr {$x + 13.07}] [expr {$x + 14.715}]
    foreach {xst spans} {
        0.6  {TP - B 1.82}
        6.6  {T0 6.01 M2 3.29 B 7.26}
        9.0  {M2 8.29 B 11.82}
        9.9  {T0 10.57 M3 7.04 M3 14.54}
        15.5 {M3 18.29 B 14.76}
        16.7 {T0 16.01 M2 12.04 M2 17.04}
        20.0 {T0 20.57 M2 22.04 M2 23.29 B 19.32}
        25.9 {TN - B 24.76}
        30.3 {T0 31.01 M0 2.04 M0 33.29 B 26.82 B 29.76}
        32.9 {T0 33.51 M1 0.79 M1 25.79 B 32.26}
    } {
        set ys {}
        foreach {band end} $spans {
            switch -glob $band {
                TP { set y [yt $j_busp] }
                TN { set y [yt $j_busn] }
                T* { set y [yt [string range $band 1 end]] }
                M* { set y [ym [string range $band 1 end]] }
                B  { set y $y_b }
            }
            if {[lsearch $ys $y] < 0} { lappend ys $y }
            if {$end ne "-"} {
                track $y [expr {$x + $xst}] [expr {$x + $end}]
            }
        }
        stitch [expr {$x + $xst}] $ys
    }

    # vss fences between each bus stitch and the output stitch beside it, so
    # that the outputs of the legs not selected do not couple into the bus
    foreach xf {3.0 23.0} {
        set xa [expr {$x + $xf}]
        rect m4 [expr {$xa - 0.15}] [expr {$y_b - 0.5}] [expr {$xa + 0.15}] [expr {[yt $j_shield] + 0.23}]
        via3 $xa [yt $j_shield]
    }
}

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

proc ax {s d} { return [expr {$::axis + $s * $d}] }

# device with its gate at distance d from the axis on side s
proc half_pfet {name w d s} { return [pfet $name $w 0.15 [expr {[ax $s $d] - 0.79}]] }
proc half_nfet {name w d s} { return [nfet $name $w 0.15 [expr {[ax $s $d] - 0.79}]] }

foreach {s bus_track r1 rx r2 ry r3} [list \
    -1 $j_busp rp1 xn rp2 yn rp3 \
    1  $j_busn rn1 xp rn2 yp rn3] {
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
        dstub $nd $outer $y_b
    }

    # bus down to the first inverter
    track [ym 0] [ax $s 1.5] [ax $s 2.75]
    stitch [ax $s 2.1] [list [yt $bus_track] [ym 0]]

    # first and second outputs, with the far half's cross-coupled gates
    track [yt 0] [ax $s 1.72] [ax $s 4.22]
    track $y_b [ax $s 2.97] [ax $s 5.47]
    track [ym $t_own1] [ax $s -5.25] [ax $s 7.75]
    stitch [ax $s 3.4] [list [yt 0] [ym $t_own1] $y_b]
    track [yt 0] [ax $s 6.72] [ax $s 9.22]
    track $y_b [ax $s 7.97] [ax $s 10.47]
    track [ym $t_own2] [ax $s -10.25] [ax $s 12.75]
    stitch [ax $s 8.5] [list [yt 0] [ym $t_own2] $y_b]

    # clock output
    track [yt 0] [ax $s 11.72] [ax $s 12.3]
    track $y_b [ax $s 12.3] [ax $s 12.97]
    stitch [ax $s 12.3] [list [yt 0] $y_b]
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
    set y [ym [t_phase $k]]
    pin ph$k m3 [expr {$x_ph0 - 0.25}] [expr {$y - 0.15}] [expr {$x_ph0 + 0.3}] [expr {$y + 0.15}]
}
foreach {name t} [list s0 $t_s0 s1 $t_s1] {
    set y [ym $t]
    pin $name m3 [expr {$x_bundle - 0.25}] [expr {$y - 0.21}] [expr {$x_bundle + 0.3}] [expr {$y + 0.21}]
}
foreach {name s} {clkp -1 clkn 1} {
    set xc [ax $s 12.0]
    pin $name m3 [expr {$xc - 0.2}] [expr {[yt 0] - 0.15}] [expr {$xc + 0.2}] [expr {[yt 0] + 0.15}]
}
pin vdd m1 [expr {$x_bundle - 3.5}] $y_vdd [expr {$x_bundle - 2.5}] [expr {$y_vdd + 0.55}]
pin vss m1 [expr {$x_res + 2.0}] [expr {$y_vss - 0.55}] [expr {$x_res + 3.0}] $y_vss

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $out
quit -noprompt
