proc strap_sort {nets} {
    global strap_order
    set first {}
    foreach net $strap_order {
        if {[lsearch $nets $net] >= 0} { lappend first $net }
    }
    set rest {}
    foreach net [lsort $nets] {
        if {[lsearch $first $net] < 0} { lappend rest $net }
    }
    return [concat $first $rest]
}

# straps of the loop's high-impedance nets keep a wider gap to their neighbours
proc strap_channel {row side nets y} {
    global strap_y straps strap_pitch quiet_nets quiet_space
    set previous {}
    foreach net [strap_sort $nets] {
        if {$previous ne {} && ([lsearch $quiet_nets $net] >= 0 || [lsearch $quiet_nets $previous] >= 0)} {
            set y [expr {$y - $quiet_space}]
        }
        set strap_y($row,$side,$net) $y
        lappend straps [list $row,$side,$net $net $y]
        set y [expr {$y - $strap_pitch}]
        set previous $net
    }
    return $y
}

source layout/lib/paint.tcl

proc via1 {x y} {
    box_paint m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square m2c $x $y 0.26
}

proc via2 {x y} {
    square m3c $x $y 0.28
}

proc via3 {x y} {
    box_paint m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box_paint m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via3 $x $y 0.32
}

# device cells, made before the units change because the generators draw in their own
cellname create $leaf
load $leaf

foreach {name model w l nf d g s b units} $devices {
    set device($name) [list $model $w $l $nf $d $g $s $b $units]
    set drawn($name) 0
}

# a resistor's top end takes the gate channel and its bottom end the drain's
foreach {name model w l top bottom body} $resistors {
    set device($name) [list $model $w $l 1 $bottom $top $bottom $body 1]
    set drawn($name) 0
}

proc resistor_generator {model w} {
    set generator ${model}_0p35
    foreach {variant width} {0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        if {$w >= $width} { set generator ${model}_$variant }
    }
    return sky130::sky130_fd_pr__$generator
}

proc piece_cell {name} {
    global device cells
    lassign $device($name) model w l nf d g s b units
    if {$nf % $units} { error "$name has $nf fingers, which do not split into $units pieces" }
    set fingers [expr {$nf / $units}]
    if {[string match res_* $model]} {
        set type r
        set finger_width $w
        set key "$model $w $l"
        if {![info exists cells($key)]} {
            set cells($key) [magic::gencell_makecell [resistor_generator $model $w] \
                w $w l $l nx 1 guard 1 viagl 100 viagr 0 viagt 0 viagb 0]
        }
    } else {
        # widths off the 5 nm grid are rounded, well inside the 1% that LVS allows
        set type [string index $model 0]
        set finger_width [format %.3f [expr {round(double($w) / $nf / 0.005) * 0.005}]]
        set key "$model $finger_width $l $fingers"
        if {![info exists cells($key)]} {
            set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                w $finger_width l $l nf $fingers guard 1 topc 1 botc 0 \
                viagl 100 viagr 0 viagt 0 viagb 0]
        }
    }
    return [list $cells($key) $type $finger_width $l $fingers $d $g $s $b]
}

foreach {row pieces} $rows {
    foreach name $pieces {
        if {![info exists device($name)]} { error "row $row names $name, which is not in the device table" }
        incr drawn($name)
    }
}
foreach name [array names device] {
    set units [lindex $device($name) 8]
    if {$drawn($name) != $units} { error "$name is placed $drawn($name) times and has $units units" }
}

foreach name [array names device] { piece_cell $name }
foreach {name top bottom w l nx ny} $capacitors {
    set unit_w($name) [expr {double($w) / $nx}]
    set cap_cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $unit_w($name) l [expr {double($l) / $ny}] nx $nx ny $ny]
}
units microns
snap internal

# placement
# each row: gate straps above, the rings hung from one line, then drain, source and body straps below
load $leaf
set straps {}
set stubs {}
set y_top 0.0
set x_right 0.0
foreach {row pieces} $rows {
    set x 0.0
    set placed {}
    set gate_nets {}
    set bottom_nets {}
    foreach name $pieces {
        lassign [piece_cell $name] cell type finger_width l fingers d g s b
        lassign [cellname list property $cell FIXED_BBOX] rx0 ry0 rx1 ry1
        set left [expr {$x == 0.0 ? 0.3 : $x + $piece_gap($type) + 0.3}]
        set cx [expr {$left - $rx0}]
        set x [expr {$cx + $rx1 + 0.3}]
        lappend placed [list $name $cell $type $finger_width $l $fingers $d $g $s $b $cx $rx0 $ry0 $rx1 $ry1]
        if {[lsearch $gate_nets $g] < 0} { lappend gate_nets $g }
        foreach net [list $d $s $b] {
            if {[lsearch $bottom_nets $net] < 0} { lappend bottom_nets $net }
        }
    }
    set x_right [expr {max($x_right, $x)}]

    set y [expr {$y_top - $channel_margin - $strap_width / 2.0}]
    set y [strap_channel $row gate $gate_nets $y]
    set line [expr {$y + $strap_pitch - $strap_width / 2.0 - $channel_margin - 0.3}]
    set low $line
    foreach piece $placed {
        lassign $piece name cell type finger_width l fingers d g s b cx rx0 ry0 rx1 ry1
        set cy [expr {$line - $ry1}]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell $cell child 0 0
        set low [expr {min($low, $cy + $ry0 - 0.3)}]
        lappend stubs [list $row $type $finger_width $l $fingers $d $g $s $b $cx $cy $rx0 $ry0 $ry1]
    }
    set y [expr {$low - $channel_margin - $strap_width / 2.0}]
    set y [strap_channel $row bottom $bottom_nets $y]
    set y_top [expr {$y + $strap_pitch - $strap_width / 2.0 - max($row_gap, $well_space - 2 * $channel_margin)}]
}

# capacitors below the rows, side by side with their tops level
# the generator puts a top plate m4 stub above each column, 3.06 um apart, and the bottom plates' m3 edge
# 0.6 um below its top; the columns' top plates are joined above the bottom plates' own m4 stubs
set cap_column_gap 3.06
set cap_stub_top [expr {$y_top - 3.0}]
set cap_plate_top [expr {$cap_stub_top - 0.6}]
set top_via_y [expr {$cap_stub_top + 1.5}]
set cap_left 0.3
set x $cap_left
foreach {name top bottom w l nx ny} $capacitors {
    load $cap_cell($name)
    select top cell
    lassign [box values] cx0 cy0 cx1 cy1
    load $leaf
    set cap_x [expr {$x - $cx0}]
    set cap_y [expr {$cap_stub_top - $cy1}]
    box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
    getcell $cap_cell($name) child 0 0
    set cap_stub_x($name) [expr {$x + 0.2 + $unit_w($name) / 2.0}]
    set x [expr {$cap_x + $cx1 + 2.0}]
}
set cap_right [expr {$x - 2.0}]
set x_right [expr {max($x_right, $cap_right)}]

# gates, drains, sources and bodies on m1 to their row's straps
proc reach {key x} {
    global reach
    if {![info exists reach($key)]} { set reach($key) [list $x $x] }
    lassign $reach($key) low high
    set reach($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc stub {key x y0 y1} {
    global strap_y
    set y $strap_y($key)
    box_paint m1 [expr {$x - 0.115}] [expr {min($y, $y0)}] [expr {$x + 0.115}] [expr {max($y, $y1)}]
    via1 $x $y
    reach $key $x
}

# generator geometry: finger pitch l + 0.29, diffusion 0.475 above the ring's centre line,
# gate contacts in a 0.23 um strip just above the diffusion
set pad_offset(p) 0.205
set pad_offset(n) 0.16
foreach piece $stubs {
    lassign $piece row type finger_width l fingers d g s b cx cy rx0 ry0 ry1
    if {$type eq "r"} continue
    set pitch [expr {$l + 0.29}]
    set bottom [expr {$cy + $ry0 + 0.475}]
    set pad_bottom [expr {$bottom + $finger_width + $pad_offset($type)}]
    set pad_top [expr {$pad_bottom + 0.23}]

    set first [expr {$cx - ($fingers - 1) * $pitch / 2.0}]
    set last [expr {$first + ($fingers - 1) * $pitch}]
    set half [expr {($l - 0.04) / 2.0}]
    box_paint m1 [expr {$first - $half}] $pad_bottom [expr {$last + $half}] $pad_top
    stub $row,gate,$g $cx $pad_bottom $pad_top

    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
        stub $row,bottom,[expr {$i % 2 ? $d : $s}] $x [expr {$bottom + 0.1}] [expr {$bottom + 0.1}]
    }

    set y [expr {$cy + $ry0 + 0.2}]
    stub $row,bottom,$b [expr {$cx + $rx0}] $y $y
}

# resistor ends: m1 pads from 0.6 um to 2.7 um inside the ring's centre line
foreach piece $stubs {
    lassign $piece row type finger_width l fingers d g s b cx cy rx0 ry0 ry1
    if {$type ne "r"} continue
    set y [expr {$cy + $ry1 - 1.0}]
    stub $row,gate,$g $cx $y $y
    set y [expr {$cy + $ry0 + 1.0}]
    stub $row,bottom,$s $cx $y $y
    set y [expr {$cy + $ry0 + 0.2}]
    stub $row,bottom,$b [expr {$cx + $rx0}] $y $y
}

# one vertical m3 track a net, sharing a column where spans do not overlap
foreach strap $straps {
    lassign $strap key net y
    if {![info exists span($net)]} { set span($net) [list $y $y] }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}
# each capacitor's top plate meets its track 1 um above the one before
set index 0
foreach {name top bottom w l nx ny} $capacitors {
    set cap_via_y($name) [expr {$top_via_y + $index}]
    lset span($top) 0 $cap_via_y($name)
    lset span($bottom) 0 [expr {$cap_plate_top + 0.4}]
    incr index
}
foreach net [array names span] {
    lassign $span($net) low high
    if {$high - $low < 1.0} { set span($net) [list [expr {$high - 1.0}] $high] }
}

set x 0.3
foreach net {vss vdd} {
    set track_x($net) [expr {$x + $power_width / 2.0}]
    set track_w($net) $power_width
    set x [expr {$x + $power_width + $track_pitch - $track_width}]
}
set columns {}
foreach net [lsort -command {apply {{a b} {
        global span
        expr {[lindex $span($a) 1] < [lindex $span($b) 1] ? 1 : -1}
    }}} [array names span]] {
    if {[info exists track_x($net)]} continue
    lassign $span($net) low high
    set column 0
    foreach used $columns {
        if {$used > $high + 1.0} break
        incr column
    }
    if {$column == [llength $columns]} { lappend columns $low } else { lset columns $column $low }
    set track_x($net) [expr {$x + $track_width / 2.0 + $column * $track_pitch}]
    set track_w($net) $track_width
}
set x_right [expr {max($x_right, $x + [llength $columns] * $track_pitch)}]

foreach net [array names span] {
    lassign $span($net) low high
    set half [expr {$track_w($net) / 2.0}]
    box_paint m3 [expr {$track_x($net) - $half}] [expr {$low - 0.2}] [expr {$track_x($net) + $half}] [expr {$high + 0.2}]
}

# straps from their track to their farthest stub
foreach strap $straps {
    lassign $strap key net y
    reach $key $track_x($net)
    lassign $reach($key) low high
    box_paint m2 [expr {$low - 0.4}] [expr {$y - $strap_width / 2.0}] [expr {$high + 0.4}] [expr {$y + $strap_width / 2.0}]
    via2 $track_x($net) $y
}

# capacitor plates to their tracks
# the bottom plates share one m3 bar, so they must share a net
box_paint m3 $cap_left [expr {$cap_plate_top - 0.4}] $cap_right [expr {$cap_plate_top + 0.6}]
foreach {name cap_top cap_bottom w l cap_nx ny} $capacitors {
    set via_y $cap_via_y($name)
    for {set column 0} {$column < $cap_nx} {incr column} {
        set x [expr {$cap_stub_x($name) + $column * ($unit_w($name) + $cap_column_gap)}]
        box_paint m4 [expr {$x - 0.25}] [expr {$cap_stub_top - 0.5}] [expr {$x + 0.25}] [expr {$via_y + 0.25}]
    }
    box_paint m4 [expr {min($cap_stub_x($name), $track_x($cap_top)) - 0.25}] [expr {$via_y - 0.25}] \
        [expr {max($x, $track_x($cap_top)) + 0.25}] [expr {$via_y + 0.25}]
    via3 $track_x($cap_top) $via_y
}

# ports on their tracks, clear of the via below
foreach net $ports {
    set label_at($net) [list $track_x($net) [expr {[lindex $span($net) 1] + 0.17}] metal3]
}
finish $leaf $output
quit -noprompt
