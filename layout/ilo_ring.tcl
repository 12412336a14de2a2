# ==============================================================================
# ilo_ring.tcl -- layout of the injection-locked ring
# ==============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ilo_ring.tcl
#
# Eight identical phase columns (ph0 to ph7, left to right) sit between the
# vring rail on top and the vss rail below. Each column holds the main and
# keeper PMOS over the main and keeper NMOS, and under the vss rail the two
# gates that the phase of that column drives, each over its series switch: the
# injection stacks in columns 0 and 4 and replica stacks elsewhere, whose
# switches are held off at vss. The eight phases run as met3 tracks of one
# length across every column, each between two vss shield tracks, so each
# phase carries the same wire, the same crossings, the same neighbours and the
# same gate stack. The decoupling MIM sits to the left of the columns, the
# current mirror that feeds the injection switches to the right, beside the end
# of the vring rail.

set out "build/gds/ilo_ring.gds"
file mkdir [file dirname $out]

drc off
snap internal
load ilo_ring -force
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

# m1 to m3, stacked
proc via12 {x y} {
    via2 $x $y
    via1 $x $y
}

# m3 to m4 cut with both pads, centred
proc via3 {x y} {
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4   [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A single-finger transistor from the kit's generator, placed with its origin
# at (x, y), inside its own tap ring. gate is "top" or "bottom" (side of the
# poly contact), body is the side of the ring that gets first metal. The
# returned dict holds the centres of the two diffusion strips (left, right),
# the gate contact, and the diffusion and ring extents, as the generator draws
# them for nf = 1.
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
    return [dict create left $left right $right gx $gx gy $gy \
                dbot $dbot dtop $dtop rbot [expr {$y - 0.085}] rtop $rtop \
                rleft [expr {$x - 0.085}] rright [expr {$right + 0.655}]]
}

# first-metal strip along a diffusion contact, 0.23 wide like the generator's
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# second-metal run, 0.26 wide
proc vrun {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set pitch     4.5        ;# column pitch
set columns   8
set y_slot_a  -3.63      ;# origin of the 1.9 um phase gate, ring top under the vss rail
set y_slot_b  -3.33      ;# origin of the 1.6 um phase gate
set y_switch  -8.7       ;# origin of the series switches
set track_y0  3.05       ;# ph0 track centre, every shield 0.4 um or more off the MIM plate's corner
set track_dy  2.0        ;# 0.3 um met3, a vss shield midway, 0.7 um clear of both tracks
set y_shield  [expr {$track_y0 + 7.5 * $track_dy}]         ;# top shield centre
set y_pmos    [expr {$y_shield + 0.855}]                   ;# origin of the main PMOS, n-well 0.4 um over the top shield
set out_dx    4.27       ;# output riser, midway between the keeper and the next main gate
set x_end     [expr {$columns * $pitch}]

set y_inj_p   -4.3       ;# injp line (met1)
set y_inj_n   -4.9       ;# injn line (met1)
set y_vring_b -9.5       ;# vring line under the switches (met3)
set y_feed    -10.2      ;# nfeed line (met2)

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

# vss on the NMOS tap rings and the phase-gate rings below them
rect m1 -2.3 -0.585 [expr {$x_end - 0.3}] 0.115

# vring on the PMOS tap rings, doubled in met2 out to the mirror
set y_rail [expr {$y_pmos + 5.5}]
rect m1 -1.0 [expr {$y_rail - 0.305}] [expr {$x_end - 0.3}] [expr {$y_rail + 0.3}]
rect m2 -1.0 [expr {$y_rail - 0.25}] 41.3 [expr {$y_rail + 0.25}]
for {set c 0} {$c <= $columns} {incr c} {
    via1 [expr {$c * $pitch - 0.3}] $y_rail
}

# one n-well for every ring PMOS, biased from vring
rect nwell -0.365 [expr {$y_pmos - 0.265}] [expr {$x_end - 4.5 + 4.295}] [expr {$y_pmos + 5.575}]

# ------------------------------------------------------------------------------
# Phase columns
# ------------------------------------------------------------------------------

for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$k * $pitch}]
    set main   [expr {($k + 3) % 8}]
    set keeper [expr {($k + 4) % 8}]

    set pm [fet xmp$k sky130_fd_pr__pfet_01v8_lvt 4 0.35 $x $y_pmos bottom top]
    set pk [fet xkp$k sky130_fd_pr__pfet_01v8_lvt 2 0.35 [expr {$x + 2.25}] $y_pmos bottom top]
    set nm [fet xmn$k sky130_fd_pr__nfet_01v8_lvt 2 0.15 [expr {$x + 0.1}] 0 top bottom]
    set nk [fet xkn$k sky130_fd_pr__nfet_01v8_lvt 1 0.15 [expr {$x + 2.35}] 0 top bottom]

    # sources to the rails
    strip [dict get $pm left] [dict get $pm dtop] [expr {$y_rail - 0.3}]
    strip [dict get $pk left] [dict get $pk dtop] [expr {$y_rail - 0.3}]
    strip [dict get $nm left] 0.1 [dict get $nm dbot]
    strip [dict get $nk left] 0.1 [dict get $nk dbot]

    # drains to the output riser
    set xo [expr {$x + $out_dx}]
    set y_strap [expr {$y_pmos + 2.4}]
    rect m2 [dict get $pm right] [expr {$y_strap - 0.07}] [expr {$xo + 0.07}] [expr {$y_strap + 0.07}]
    via1 [dict get $pm right] $y_strap
    via1 [dict get $pk right] $y_strap
    rect m2 [dict get $nm right] 0.88 [expr {$xo + 0.07}] 1.02
    via1 [dict get $nm right] 0.95
    via1 [dict get $nk right] 0.95
    rect m2 [expr {$xo - 0.07}] -3.645 [expr {$xo + 0.07}] [expr {$y_strap + 0.07}]
    via2 $xo [expr {$track_y0 + $k * $track_dy}]

    # gate risers, each dropped onto its phase track
    # Risers and straps are drawn at minimum width to keep the phases light. The
    # main riser keeps the contact's width up to the lowest track, so no m1 notch
    # opens where ph0 lands just above the NMOS gate contact.
    set gm [dict get $pm gx]
    rect m1 [expr {$gm - 0.07}] [dict get $nm gy] [expr {$gm + 0.07}] [dict get $pm gy]
    rect m1 [expr {$gm - 0.145}] [dict get $nm gy] [expr {$gm + 0.145}] [expr {$track_y0 + 0.16}]
    via12 $gm [expr {$track_y0 + $main * $track_dy}]
    set gk [dict get $pk gx]
    rect m1 [expr {$gk - 0.07}] [dict get $nk gy] [expr {$gk + 0.07}] [dict get $pk gy]
    via12 $gk [expr {$track_y0 + $keeper * $track_dy}]

    # phase gates under the vss rail
    if {$k == 0 || $k == 4} {
        set na [fet xgs$k sky130_fd_pr__nfet_01v8 1.9 0.15 [expr {$x + 0.1}] $y_slot_a bottom top]
        set nb [fet xgf$k sky130_fd_pr__nfet_01v8 1.6 0.15 [expr {$x + 2.35}] $y_slot_b bottom top]
    } else {
        set na [fet xda$k sky130_fd_pr__nfet_01v8 1.9 0.15 [expr {$x + 0.1}] $y_slot_a bottom top]
        set nb [fet xdb$k sky130_fd_pr__nfet_01v8 1.6 0.15 [expr {$x + 2.35}] $y_slot_b bottom top]
    }
    set ga [dict get $na gx]
    set gb [dict get $nb gx]
    rect m1 [expr {$ga - 0.145}] -3.6 [expr {$xo + 0.15}] -3.37
    rect m1 [expr {$ga - 0.145}] -3.6 [expr {$ga + 0.145}] [dict get $na gy]
    rect m1 [expr {$gb - 0.145}] -3.6 [expr {$gb + 0.145}] [dict get $nb gy]
    via1 $xo -3.485
}

# ------------------------------------------------------------------------------
# Series switches under every column
# ------------------------------------------------------------------------------
#
# The phase gate's left diffusion is its source (ns, nf) and runs straight down
# to the switch under it, the right one is its drain (vring, nfeed) and runs on
# down to its line. Each switch's right diffusion goes to vss. The switches of
# columns 0 and 4 take the injection lines. The others tie their gates to their
# own tap rings, so their stacks load vring and nfeed as the injection stacks
# do and pass no current.

set switch_gates {0 {injp injn} 4 {injn injp}}
for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$k * $pitch}]
    if {[dict exists $switch_gates $k]} {
        lassign [dict get $switch_gates $k] gate_s gate_f
        set ss [fet xss$k sky130_fd_pr__nfet_01v8 2 0.15 [expr {$x + 0.1}]  $y_switch top bottom]
        set sf [fet xsf$k sky130_fd_pr__nfet_01v8 2 0.15 [expr {$x + 2.35}] $y_switch top bottom]
    } else {
        set gate_s vss
        set gate_f vss
        set ss [fet xdsa$k sky130_fd_pr__nfet_01v8 2 0.15 [expr {$x + 0.1}]  $y_switch top bottom]
        set sf [fet xdsb$k sky130_fd_pr__nfet_01v8 2 0.15 [expr {$x + 2.35}] $y_switch top bottom]
    }
    set ns_x [expr {$x + 0.1 + 0.57}]
    set vr_x [expr {$x + 0.1 + 1.01}]
    set nf_x [expr {$x + 2.35 + 0.57}]
    set fd_x [expr {$x + 2.35 + 1.01}]

    # series nodes
    via1 $ns_x -2.0
    via1 $ns_x -6.8
    vrun $ns_x -6.93 -1.87
    via1 $nf_x -1.8
    via1 $nf_x -6.8
    vrun $nf_x -6.93 -1.67

    # vring drain down to its line, nfeed drain down to its line
    via1 $vr_x -2.0
    vrun $vr_x $y_vring_b -1.87
    via2 $vr_x $y_vring_b
    via1 $fd_x -1.8
    vrun $fd_x [expr {$y_feed - 0.15}] -1.67

    # switch sources to their rings, rings to the vss rail
    strip [dict get $ss right] -8.6 [dict get $ss dbot]
    strip [dict get $sf right] -8.6 [dict get $sf dbot]
    rect m1 [expr {$x + 0.125}] -8.815 [expr {$x + 3.905}] -8.585
    via1 [expr {$x + 2.2}] -8.7
    via1 [expr {$x + 2.2}] -0.35
    vrun [expr {$x + 2.2}] -8.83 -0.22

    # switch gates: one straight up to the injn line, one hopped in met2 over
    # it, or both up to the top of their rings
    foreach {d line} [list $ss $gate_s $sf $gate_f] {
        set gx [dict get $d gx]
        set gy [dict get $d gy]
        if {$line eq "vss"} {
            rect li [expr {$gx - 0.085}] $gy [expr {$gx + 0.085}] [dict get $d rtop]
            rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [dict get $d rtop]
        } elseif {$line eq "injn"} {
            rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] $y_inj_n
        } else {
            set hop [expr {$d eq $ss ? $x + 1.7 : $x + 3.9}]
            set lo [expr {min($gx, $hop) - 0.13}]
            set hi [expr {max($gx, $hop) + 0.13}]
            rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] -5.37
            rect m1 $lo -5.6 $hi -5.37
            via1 $hop -5.485
            via1 $hop $y_inj_p
            vrun $hop -5.615 [expr {$y_inj_p + 0.13}]
        }
    }
}

# injection lines out to the right edge
rect m1 0.5 [expr {$y_inj_p - 0.115}] [expr {$x_end + 0.5}] [expr {$y_inj_p + 0.115}]
rect m1 0.5 [expr {$y_inj_n - 0.115}] [expr {$x_end + 0.5}] [expr {$y_inj_n + 0.115}]

# ------------------------------------------------------------------------------
# Phase tracks and their shields
# ------------------------------------------------------------------------------
#
# A vss shield runs on each side of every track, so the end tracks have the
# same neighbours as the others and every phase the same capacitance to vss.

for {set k 0} {$k < 8} {incr k} {
    set y [expr {$track_y0 + $k * $track_dy}]
    rect m3 0.55 [expr {$y - 0.15}] [expr {$x_end + 0.6}] [expr {$y + 0.15}]
}

# shields, joined on the left to the MIM's bottom plate
for {set k 0} {$k <= 8} {incr k} {
    set y [expr {$track_y0 + ($k - 0.5) * $track_dy}]
    rect m3 -1.94 [expr {$y - 0.15}] [expr {$x_end + 0.6}] [expr {$y + 0.15}]
}
rect m3 -1.94 0 -1.64 [expr {$y_shield + 0.15}]

# ------------------------------------------------------------------------------
# Injection feed mirror
# ------------------------------------------------------------------------------
#
# The output device sits at the end of the vring rail, so its current enters
# the ring rail next to the columns. Its n-well is vdd, apart from the ring's.

set xm 37.4
set w_mirror 16         ;# output saturated under the locked rail at ss
set ym [expr {$y_pmos + 4.0 - $w_mirror}]
set md [fet xmfd sky130_fd_pr__pfet_01v8_lvt $w_mirror 0.5 $xm $ym bottom top]
set mo [fet xmfo sky130_fd_pr__pfet_01v8_lvt $w_mirror 0.5 [expr {$xm + 2.4}] $ym bottom top]
rect nwell [expr {$xm - 0.265}] [expr {$ym - 0.265}] [expr {[dict get $mo rright] + 0.18}] [expr {$y_pmos + 5.575}]
strip [dict get $md left] [dict get $md dtop] [expr {$y_rail - 0.3}]
strip [dict get $mo left] [dict get $mo dtop] [expr {$y_rail - 0.3}]
rect m1 [expr {$xm + 0.025}] [expr {$y_rail - 0.305}] [expr {[dict get $mo rright] - 0.11}] [expr {$y_rail + 0.3}]

# output drain up to the vring rail
via1 [dict get $mo right] [expr {$y_rail - 0.9}]
vrun [dict get $mo right] [expr {$y_rail - 1.03}] [expr {$y_rail - 0.2}]

# diode drain, both gates and the nfeed line
set fx [dict get $md right]
rect m1 [expr {[dict get $md gx] - 0.145}] [expr {$ym + 0.4}] [expr {[dict get $mo gx] + 0.145}] [expr {$ym + 0.63}]
via1 $fx [expr {$ym + 1.6}]
via1 $fx [expr {$ym + 0.515}]
vrun $fx [expr {$y_feed - 0.15}] [expr {$ym + 1.73}]
rect m2 [expr {2.35 + 1.01 - 0.13}] [expr {$y_feed - 0.15}] [expr {$fx + 0.13}] [expr {$y_feed + 0.15}]

# ------------------------------------------------------------------------------
# Rail decoupling
# ------------------------------------------------------------------------------
#
# 1 pF MIM from vring to vss. Its bottom plate ties to the vss rail beside the
# columns, its top plate reaches the vring rail above and the vring line below
# in met4.

set xc -26.5
set yc -8.8
box ${xc}um ${yc}um ${xc}um ${yc}um
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 23
dict set p l 23
dict set p bconnect 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcr {*}$p

rect m2 -2.3 -0.55 -1.7 0.08
via12 -2.0 -0.235

rect m4 [expr {$xc + 15}] 13.5 -4.0 [expr {$y_rail + 0.3}]
rect m4 [expr {$xc + 15}] [expr {$y_shield + 0.555}] -0.4 [expr {$y_rail + 0.3}]
via3 -0.8 $y_rail
via2 -0.8 $y_rail
rect m4 [expr {$xc + 15}] -9.8 -4.0 -7.5
rect m4 [expr {$xc + 15}] -9.8 -1.2 -9.2
rect m3 -1.8 [expr {$y_vring_b - 0.15}] [expr {($columns - 1) * $pitch + 1.31}] [expr {$y_vring_b + 0.15}]
via3 -1.5 $y_vring_b

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

pin injp  m1 [expr {$x_end}] [expr {$y_inj_p - 0.115}] [expr {$x_end + 0.5}] [expr {$y_inj_p + 0.115}]
pin injn  m1 [expr {$x_end}] [expr {$y_inj_n - 0.115}] [expr {$x_end + 0.5}] [expr {$y_inj_n + 0.115}]
pin vring m1 -1.0 [expr {$y_rail - 0.305}] -0.5 [expr {$y_rail + 0.3}]
for {set k 0} {$k < 8} {incr k} {
    set y [expr {$track_y0 + $k * $track_dy}]
    pin ph$k m3 $x_end [expr {$y - 0.15}] [expr {$x_end + 0.6}] [expr {$y + 0.15}]
}
pin vdd   m1 [expr {$xm + 0.5}] [expr {$y_rail - 0.2}] [expr {$xm + 1.5}] [expr {$y_rail + 0.2}]
pin vss   m1 -1.5 -0.585 -0.5 0.115

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $out
quit -noprompt
