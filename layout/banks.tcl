# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/banks.tcl

set output build/layout/banks.gds

set ports {c1p c1n c2p c2n vss}

# unit capacitors of 1.56 pF, which with the extraction's own wiring put C1 at 24.0 pF a side
set unit_w 27.78

# the inner 11 by 11 array, top row first, inside a ring of dummies
# 1p 1n: c1 behind its lead, 2p 2n: c2 on the output, 3p 3n: c2 behind its lead, --: dummy
# the n units are the p units turned by 180 degrees, and every group has its centroid on the
# centre unit, which is a dummy like the two other spare places
set array {
    {1p 1p 2n 3n 3p 3p 1p 3n 3p 2p 1p}
    {2n 3p 3n 3n 3p 3p 3n 3n 3n 1n 3p}
    {3p 1n 2p 3n 2p 3n 1n 2n 1n 2n 3n}
    {3p 3p 1n 3p 3n 1n 2p 1n 2p 3n 3p}
    {-- 3n 2p 1n 3p 1n 3p 3n 2n 3p 1p}
    {3n 3n 3n 3p 1p -- 1n 3n 3p 3p 3p}
    {1n 3n 2p 3p 3n 1p 3n 1p 2n 3p --}
    {3n 3p 2n 1p 2n 1p 3p 3n 1p 3n 3n}
    {3p 2p 1p 2p 1p 3p 2n 3p 2n 1p 3n}
    {3n 1p 3p 3p 3p 3n 3n 3p 3p 3n 2p}
    {1n 2n 3n 3p 1n 3n 3n 3p 2p 1n 1n}
}

set unit_net {1p plate1p 1n plate1n 2p c2p 2n c2n 3p plate2p 3n plate2n}

# each net's m5 track over a row, offset from the row's centre; the n offsets mirror the p ones
set slot {plate1p 8.0 c2p 4.8 plate2p 1.6 plate2n -1.6 c2n -4.8 plate1n -8.0}

# trunks on m4, from the array outwards, p nets on the left and n nets on the right
set trunks(p) {plate2p c2p plate1p}
set trunks(n) {plate2n c2n plate1n}

# lead resistors: w, l, first end, second end, one pair of strips a lead, beside its trunks
set leads(p) {
    5.73 5.84 c1p plate1p
    5.73 11.7 c2p plate2p
}
set leads(n) {
    5.73 5.84 c1n plate1n
    5.73 11.7 c2n plate2n
}

# plan, in um
# the generator's unit, about its origin: capm from -w/2 - 0.73 to w/2 - 0.73 in x and +-w/2 in y,
# m3 0.93 beyond it in x and 0.2 in y, the top plate's contact a 10% strip on m4 about x = -0.73,
# and the bottom plate's m4 strip from w/2 + 0.43
# the units' m3 abut in x, and their capm keep 0.86 um apart in y
set pitch_x [expr {$unit_w + 1.86}]
set pitch_y [expr {$unit_w + 0.86}]
set unit_x0 [expr {-$unit_w / 2.0 - 0.93}]
set unit_x1 [expr {$unit_w / 2.0 + 0.93}]
set unit_y [expr {$unit_w / 2.0 + 0.2}]
set plate_x -0.73
set plate_right 0.6
set strip_left [expr {$unit_w / 2.0 + 0.43}]
set track_width 1.6
set trunk_width 2.0
set trunk_pitch 4.0
set trunk_margin 3.0
set resistor_gap 1.5
set resistor_margin 3.0
set bar_height 3.0

source layout/lib/paint.tcl

proc via1 {x y} {
    square m1 $x $y 0.5
    square m2 $x $y 0.5
    square m2c $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.5
    square m3 $x $y 0.5
    square m3c $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc via4 {x y} {
    square m4 $x $y 1.4
    square m5 $x $y 1.6
    square via4 $x $y 1.18
}

# device cells, made before the units change because the generators draw in their own
cellname create banks
load banks
# a top plate contact over the whole unit is m4 over the bottom plate, which the extraction
# counts as 65 fF to vss a unit, and m4 that every foreign m5 track couples to; a 10% strip
# keeps both to a tenth
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $unit_w l $unit_w nx 1 ny 1 ccov 10]
foreach side {p n} {
    foreach {w l top bottom} $leads($side) {
        if {![info exists resistor_cell($l)]} {
            set resistor_cell($l) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
                w $w l $l nx 1 guard 1 viagl 0 viagr 0 viagt 0 viagb 100]
        }
    }
}
units microns
snap internal
load banks

# units, the ring of dummies included; row 0 and column 0 are the ring's top left
set size [expr {[llength $array] + 2}]
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {-$row * $pitch_y}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $unit_cell child 0 0
        set code --
        if {$row > 0 && $row < $size - 1 && $column > 0 && $column < $size - 1} {
            set code [lindex $array [expr {$row - 1}] [expr {$column - 1}]]
        }
        if {$code eq "--"} {
            # a dummy's top plate joins the bottom plate's strip beside it, and LVS drops it as shorted
            box_paint m4 [expr {$x + $plate_right - 0.2}] [expr {$y - 1.0}] [expr {$x + $strip_left + 0.2}] [expr {$y + 1.0}]
        } else {
            set net [dict get $unit_net $code]
            lappend units($row) [list $net [expr {$x + $plate_x}]]
        }
    }
}
set array_left [expr {$unit_x0}]
set array_right [expr {($size - 1) * $pitch_x + $unit_x1}]
set array_top $unit_y
set array_bottom [expr {-($size - 1) * $pitch_y - $unit_y}]

# one m3 sheet for every bottom plate, with a bar below it that takes vss to the resistors
box_paint m3 $array_left $array_bottom $array_right $array_top

# trunks beside the array
set x [expr {$array_left - $trunk_margin - $trunk_width / 2.0}]
foreach net $trunks(p) {
    set trunk_x($net) $x
    set x [expr {$x - $trunk_pitch}]
}
set resistor_right(p) [expr {$x + $trunk_pitch - $trunk_width / 2.0 - $resistor_margin}]
set x [expr {$array_right + $trunk_margin + $trunk_width / 2.0}]
foreach net $trunks(n) {
    set trunk_x($net) $x
    set x [expr {$x + $trunk_pitch}]
}
set resistor_left(n) [expr {$x - $trunk_pitch + $trunk_width / 2.0 + $resistor_margin}]

# tracks on m5 over each row, from their trunk to the farthest unit of their net
proc reach {net y} {
    global span
    if {![info exists span($net)]} { set span($net) [list $y $y] }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

foreach row [lsort -integer [array names units]] {
    set row_y [expr {-$row * $pitch_y}]
    foreach unit $units($row) {
        lassign $unit net x
        lappend xs($net) $x
        via4 $x [expr {$row_y + [dict get $slot $net]}]
    }
    foreach net [array names xs] {
        set y [expr {$row_y + [dict get $slot $net]}]
        set far [expr {[string index $net end] eq "p" ? [::tcl::mathfunc::max {*}$xs($net)] : [::tcl::mathfunc::min {*}$xs($net)]}]
        set low [expr {min($far, $trunk_x($net)) - $track_width / 2.0}]
        set high [expr {max($far, $trunk_x($net)) + $track_width / 2.0}]
        box_paint m5 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
        via4 $trunk_x($net) $y
        reach $net $y
    }
    array unset xs
}

# lead resistors, one pair of strips a lead, stacked beside the trunks around the array's middle
# each pair's first ends and second ends join on m2 straps that run to the trunks
set middle [expr {($array_top + $array_bottom) / 2.0}]
set bar_top [expr {$array_bottom - 1.0}]
foreach side {p n} {
    set y [expr {$middle + 20.0}]
    set rings {}
    foreach {w l top bottom} $leads($side) {
        set half [expr {$l / 2.0 + 2.855}]
        set cy [expr {$y - $half}]
        set step [expr {7.28 + $resistor_gap}]
        if {$side eq "p"} {
            set centres [list [expr {$resistor_right(p) - 3.64}] [expr {$resistor_right(p) - 3.64 - $step}]]
        } else {
            set centres [list [expr {$resistor_left(n) + 3.64}] [expr {$resistor_left(n) + 3.64 + $step}]]
        }
        foreach cx $centres {
            box values ${cx}um ${cy}um ${cx}um ${cy}um
            getcell $resistor_cell($l) child 0 0
        }
        set pad [expr {$l / 2.0 + 1.0}]
        foreach net [list $top $bottom] end [list $pad -$pad] {
            set strap_y [expr {$cy + $end}]
            foreach cx $centres { via1 $cx $strap_y }
            set far [lindex $centres end]
            set strap_end [expr {[info exists trunk_x($net)] ? $trunk_x($net) : [lindex $centres 0]}]
            box_paint m2 [expr {min($far, $strap_end) - 0.25}] [expr {$strap_y - 0.25}] \
                [expr {max($far, $strap_end) + 0.25}] [expr {$strap_y + 0.25}]
            if {[info exists trunk_x($net)]} {
                via2 $trunk_x($net) $strap_y
                via3 $trunk_x($net) $strap_y
                reach $net $strap_y
            } else {
                set port_y($net) $strap_y
                set port_x($net) [expr {([lindex $centres 0] + [lindex $centres 1]) / 2.0}]
            }
        }
        # the guard rings' bottom sides, joined on m1 to the vss column outside the pair
        set ring_y [expr {$cy - $l / 2.0 - 2.645}]
        set outer [expr {[lindex $centres end] + ($side eq "p" ? -5.0 : 5.0)}]
        box_paint m1 [expr {min($outer, [lindex $centres 0]) - 3.4}] [expr {$ring_y - 0.115}] \
            [expr {max($outer, [lindex $centres 0]) + 3.4}] [expr {$ring_y + 0.115}]
        via1 $outer $ring_y
        via2 $outer $ring_y
        lappend rings $outer $ring_y
        set y [expr {$cy - $half - 4.0}]
    }
    set vss_x($side) [lindex $rings 0]
    set vss_top($side) [lindex $rings 1]
}

# vss: the column from the guard rings down to a bar under the array, joined to the sheet
set left [expr {$vss_x(p) - 0.5}]
set right [expr {$vss_x(n) + 0.5}]
box_paint m3 $left [expr {$array_bottom - $bar_height}] $right $array_bottom
foreach side {p n} {
    box_paint m3 [expr {$vss_x($side) - 0.5}] [expr {$array_bottom - 0.1}] [expr {$vss_x($side) + 0.5}] [expr {$vss_top($side) + 0.25}]
}

# trunks from their lowest to their highest track or strap
foreach net [array names span] {
    lassign $span($net) low high
    box_paint m4 [expr {$trunk_x($net) - $trunk_width / 2.0}] [expr {$low - 0.7}] \
        [expr {$trunk_x($net) + $trunk_width / 2.0}] [expr {$high + 2.5}]
}

# ports in the netlist's order
set label_at(c2p) [list $trunk_x(c2p) [expr {[lindex $span(c2p) 1] + 1.8}] metal4]
set label_at(c2n) [list $trunk_x(c2n) [expr {[lindex $span(c2n) 1] + 1.8}] metal4]
set label_at(vss) [list [expr {($left + $right) / 2.0}] [expr {$array_bottom - $bar_height / 2.0}] metal3]
foreach net $ports {
    if {![info exists label_at($net)]} {
        set label_at($net) [list $port_x($net) $port_y($net) metal2]
    }
}
finish banks $output
quit -noprompt
