# drawing procedures that layout/front.tcl and layout/ring.tcl source

set grid 0.005

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} {move e [snap $dx]} elseif {$dx < 0} {move w [snap [expr {-$dx}]]}
    if {$dy > 0} {move n [snap $dy]} elseif {$dy < 0} {move s [snap [expr {-$dy}]]}
    select clear
}

proc terminal {name pin} {
    findlabel $name/$pin
    set found [box values]
    return [list [lindex $found 0] [lindex $found 1]]
}

# Magic's own drc count for the log, then the GDS and the LEF abstract under build/layout
proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc list count total] drc errors in magic"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lindex $boxes 0]"}
    file mkdir build/layout
    gds write build/layout/$cell.gds
    lef write build/layout/$cell.lef
}
