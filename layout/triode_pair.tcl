# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/triode_pair.tcl

set output build/layout/triode_pair.gds

set ports {ap bp an bn g pwell vdd vss}

# the two triodes as single fingers in the order p n n p, one deep n-well around them
# each finger: the nets of its left and right diffusion
set fingers {
    bp ap
    bn an
    an bn
    ap bp
}
set finger_w 7
set finger_l 1

# bypass of each half: capacitor from a to the resistor, resistor on to b
set cap_w 21.2
set resistor_w 1
set resistor_l 3.0

# plan, in um
set finger_pitch 3.53
set strap_width 0.4
set gate_strap_y 5.0
# drain, source and body straps below the row, top down
set strap_y(pwell) -4.85
set strap_y(ap) -5.45
set strap_y(an) -6.05
set strap_y(bp) -6.65
set strap_y(bn) -7.25
# the n-tap ring's contact centre lines, clear of the straps' stubs
set ring_x 8.515
set ring_top 6.715
set ring_bottom -9.315
# each side's bypass: its resistor outside the ring with the b strap on its top end, and its
# capacitor below, joined to the resistor's bottom end
set resistor_x 13.0
set resistor_y -9.2
set cap_x 13.2
set cap_top -15.2
# the a tracks leave the row on m3 and meet the top plates on m4, their m3 ending 1.34 um
# or more from the capacitors
set a_track_x 3.0
set a_via_y -13.5
set vss_bar_y -11.0

source layout/lib/paint.tcl

proc via1 {x y} {
    box_paint m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square m2c $x $y 0.26
}

proc via2 {x y} {
    box_paint m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box_paint m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    square m3c $x $y 0.28
}

proc via3 {x y} {
    box_paint m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box_paint m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via3 $x $y 0.32
}

proc vwire {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    box_paint $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# device cells, made before the units change because the generators draw in their own
cellname create triode_pair
load triode_pair
set finger_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $finger_w l $finger_l nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 0 viagt 0 viagb 0]
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $resistor_w l $resistor_l nx 1 guard 1 viagl 100 viagr 0 viagt 0 viagb 0]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_w l $cap_w nx 1 ny 1 ccov 10]
units microns
snap internal
load triode_pair

# fingers, centred on x = 0
# generator geometry: finger pitch l + 0.29, diffusion 0.475 above the ring's centre line,
# gate contacts in a 0.23 um strip just above the diffusion
lassign [cellname list property $finger_cell FIXED_BBOX] fx0 fy0 fx1 fy1
set count [expr {[llength $fingers] / 2}]
set diffusion_bottom [expr {$fy0 + 0.475}]
set pad_bottom [expr {$diffusion_bottom + $finger_w + 0.16}]
set column [expr {($finger_l + 0.29) / 2.0}]
set index 0
foreach {left right} $fingers {
    set cx [expr {($index - ($count - 1) / 2.0) * $finger_pitch}]
    box values ${cx}um 0um ${cx}um 0um
    getcell $finger_cell child 0 0

    # gate
    set half_l [expr {($finger_l - 0.04) / 2.0}]
    box_paint m1 [expr {$cx - $half_l}] $pad_bottom [expr {$cx + $half_l}] [expr {$pad_bottom + 0.23}]
    vwire m1 $cx $pad_bottom $gate_strap_y
    via1 $cx $gate_strap_y
    lappend reach(g) $cx

    # ends
    foreach net [list $left $right] x [list [expr {$cx - $column}] [expr {$cx + $column}]] {
        vwire m1 $x [expr {$diffusion_bottom + 0.1}] $strap_y($net)
        via1 $x $strap_y($net)
        lappend reach($net) $x
    }

    # body, from the ring's left side
    set x [expr {$cx + $fx0}]
    vwire m1 $x [expr {$fy0 + 0.2}] $strap_y(pwell)
    via1 $x $strap_y(pwell)
    lappend reach(pwell) $x
    incr index
}

# n-tap ring on vdd and the deep n-well under it, 0.4 um inside the ring's nwell edge
# and 1.03 um under its inner edge
set ring_w [expr {2 * $ring_x}]
set ring_h [expr {$ring_top - $ring_bottom}]
set ring_y [expr {($ring_top + $ring_bottom) / 2.0}]
box values 0um ${ring_y}um 0um ${ring_y}um
sky130::guard_ring $ring_w $ring_h [dict merge $sky130::ruleset [dict create \
    sub_type space guard_sub_type nwell guard_sub_surround 0.63 \
    plus_diff_type nsd plus_contact_type nsc full_metal 1]]
# the ring's metal, which the generator's ring routine leaves off
foreach {x0 y0 x1 y1} [list -$ring_x $ring_top $ring_x $ring_top -$ring_x $ring_bottom $ring_x $ring_bottom \
        -$ring_x $ring_bottom -$ring_x $ring_top $ring_x $ring_bottom $ring_x $ring_top] {
    box_paint m1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    box_paint mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
}
set dnwell_x [expr {$ring_x + 0.315}]
box_paint dnwell -$dnwell_x [expr {$ring_bottom - 0.315}] $dnwell_x [expr {$ring_top + 0.315}]

# resistors, upright; the b strap lands on the top end and the capacitor's bottom plate on the
# bottom end, and the rings' left sides share a bar on vss
lassign [cellname list property $resistor_cell FIXED_BBOX] rx0 ry0 rx1 ry1
set resistor_bottom [expr {$resistor_y + $ry0 + 1.0}]
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $resistor_x}]
    box values ${x}um ${resistor_y}um ${x}um ${resistor_y}um
    getcell $resistor_cell child 0 0
    via1 $x $strap_y(b$side)
    lappend reach(b$side) $x
    via1 $x $resistor_bottom
    via2 $x $resistor_bottom
    set ring_left [expr {$x + $rx0}]
    vwire m1 $ring_left [expr {$resistor_y + $ry0 + 0.2}] $vss_bar_y
    via1 $ring_left $vss_bar_y
    lappend reach(vss) $ring_left
}

# capacitors below, top plate on m4 and bottom plate on m3
lassign [cellname list property $cap_cell FIXED_BBOX] cx0 cy0 cx1 cy1
set cap_y [expr {$cap_top - $cy1}]
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $cap_x}]
    box values ${x}um ${cap_y}um ${x}um ${cap_y}um
    getcell $cap_cell child 0 0
    set plate_x [expr {$x + ($cx0 + $cx1) / 2.0}]

    # bottom plate up to the resistor
    vwire m3 [expr {$sign * $resistor_x}] $resistor_bottom [expr {$cap_top - 0.5}] 0.42

    # a track, from its strap to the top plate
    set x [expr {$sign * $a_track_x}]
    via2 $x $strap_y(a$side)
    lappend reach(a$side) $x
    vwire m3 $x $a_via_y $strap_y(a$side) 0.42
    via3 $x $a_via_y

    # the top plate's contact is a strip down the unit's middle, 10% of its width, which
    # keeps m4 off the bottom plate
    box_paint m4 [expr {min($x, $plate_x) - 0.25}] [expr {$a_via_y - 0.25}] \
        [expr {max($x, $plate_x) + 0.25}] [expr {$a_via_y + 0.25}]
    box_paint m4 [expr {$plate_x - 0.25}] [expr {$cap_top - 1.0}] [expr {$plate_x + 0.25}] $a_via_y
}

# straps on m2, each from its first stub to its last
foreach net {g pwell ap an bp bn vss} {
    set xs [lsort -real $reach($net)]
    set y [expr {$net eq "g" ? $gate_strap_y : $net eq "vss" ? $vss_bar_y : $strap_y($net)}]
    box_paint m2 [expr {[lindex $xs 0] - 0.4}] [expr {$y - $strap_width / 2.0}] \
        [expr {[lindex $xs end] + 0.4}] [expr {$y + $strap_width / 2.0}]
    set label_at($net) [list [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $y metal2]
}
set label_at(ap) [list -$a_track_x [expr {$a_via_y + 1.0}] metal3]
set label_at(an) [list $a_track_x [expr {$a_via_y + 1.0}] metal3]
set label_at(bp) [list [expr {-$resistor_x + 2.0}] $strap_y(bp) metal2]
set label_at(bn) [list [expr {$resistor_x - 2.0}] $strap_y(bn) metal2]
set label_at(vdd) [list 0 $ring_top metal1]

finish triode_pair $output
quit -noprompt
