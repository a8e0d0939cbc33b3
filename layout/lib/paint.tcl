proc box_paint {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    box_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ports in the netlist's order, each at its label_at place, then the gds
proc finish {leaf output} {
    upvar ports ports label_at label_at
    set index 1
    foreach net $ports {
        lassign $label_at($net) x y layer
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
        port make $index
        incr index
    }
    select top cell
    puts "$leaf: [box values] um"
    file mkdir [file dirname $output]
    gds write $output
}
