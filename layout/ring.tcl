# run by make layout, which writes build/layout/ring.gds

# Three columns, one for each ring node, in the order r1, r2, out. A column holds its stage in the
# core and, below the core, its node's band bank, one bit to a row with the switches under their
# capacitor. Each node's channel track spans all three stages, so every node has the same wire.
# The rail sources sit above the core in the well that the core's pmos row shares.

source layout/draw.tcl

set column_pitch 16.0
set left -8.5
set right 40.0
set caps {3.18 4.5 6.34 8.98 12.72}
set nodes {r1 r2 out}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one transistor from the kit's generator with its diffusion centred on (x, y) and its gate
# contacts above (up) or below (down); "bar" is the parity of the strips that get a via1 for
# a metal2 bar, over "coverage" percent of their length, the others being left for metal1
# straps to a rail
proc transistor {name type w l nf x y gates bar {coverage 100}} {
    global strips diffusion gate
    box 0 0 0 0
    if {$gates eq "up"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    if {$bar eq "even"} {set vias [list viadrn $coverage viasrc 0]} else {set vias [list viadrn 0 viasrc $coverage]}
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf $nf conn_gates 1 viagate 0 {*}$contacts {*}$vias
    if {$nf == 1} {set pins {D S}} else {set pins {D0 S1}}
    lassign [terminal $name [lindex $pins 0]] x0 y0
    lassign [terminal $name [lindex $pins 1]] x1 y1
    set pitch [expr {$x1 - $x0}]
    set dx [expr {$x - ($x0 + $nf * $pitch / 2.0)}]
    shift $name $dx [expr {$y - $y0}]
    set strips($name) {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend strips($name) [snap [expr {$x0 + $dx + $index * $pitch}]]
    }
    set diffusion($name) [list [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]]
    set gate($name) [lindex [terminal $name G] 1]
}

proc parity_strips {name parity} {
    global strips
    set chosen {}
    set index 0
    foreach x $strips($name) {
        if {($index % 2 == 0) == ($parity eq "even")} {lappend chosen $x}
        incr index
    }
    return $chosen
}

# metal1 from every strip of one parity to a rail edge at y
proc strap {name parity y} {
    global diffusion
    set middle [expr {([lindex $diffusion($name) 0] + [lindex $diffusion($name) 1]) / 2.0}]
    foreach x [parity_strips $name $parity] {
        rect metal1 [expr {$x - 0.13}] $middle [expr {$x + 0.13}] $y
    }
}

# metal2 along the strips of one parity, from x1 to x2 at least
proc bar {name parity {x1 {}} {x2 {}}} {
    global diffusion
    set xs [parity_strips $name $parity]
    set y [expr {([lindex $diffusion($name) 0] + [lindex $diffusion($name) 1]) / 2.0}]
    if {$x1 eq ""} {set x1 [lindex $xs 0]}
    if {$x2 eq ""} {set x2 [lindex $xs end]}
    rect metal2 [expr {min($x1, [lindex $xs 0]) - 0.1}] [expr {$y - 0.1}] [expr {max($x2, [lindex $xs end]) + 0.1}] [expr {$y + 0.1}]
    return $y
}

# the gate bar carried on metal1 to x, with a via1 there
proc gate_tap {name x} {
    global strips gate
    set y $gate($name)
    set centre [expr {([lindex $strips($name) 0] + [lindex $strips($name) end]) / 2.0}]
    rect metal1 $centre [expr {$y - 0.105}] [expr {$x + ($x > $centre ? 0.15 : -0.15)}] [expr {$y + 0.105}]
    square via1 $x $y 0.1
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    return $y
}

proc rail {x1 x2 y tie} {
    rect metal1 $x1 $y $x2 [expr {$y + 0.6}]
    if {$tie eq "p"} {
        rect psd [expr {$x1 + 0.1}] [expr {$y + 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.45}]
        rect psc [expr {$x1 + 0.17}] [expr {$y + 0.22}] [expr {$x2 - 0.17}] [expr {$y + 0.38}]
    } elseif {$tie eq "n"} {
        rect nsd [expr {$x1 + 0.1}] [expr {$y + 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.45}]
        rect nsc [expr {$x1 + 0.17}] [expr {$y + 0.22}] [expr {$x2 - 0.17}] [expr {$y + 0.38}]
    }
}

proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.1
        square metal[expr {$level + 1}] $x $y 0.2
    }
    square metal$from $x $y 0.2
}

load ring -silent
edit
set vss_x [expr {$left + 0.3}]
set vdd_x [expr {$right - 0.3}]

# band banks, bit 4 at the bottom
set y 0.0
set vss_rails {}
set vdd_rails {}
foreach bit {4 3 2 1 0} {
    set size [lindex $caps $bit]
    set plate [expr {$size + 1.2}]
    set fingers [expr {4 << $bit}]
    set rows [expr {($fingers + 15) / 16}]
    set row_fingers [expr {$fingers / $rows}]
    set bottom $y

    rail $left $right $y p
    lappend vss_rails $y
    set band_y($bit) [expr {$y + 0.3}]
    rect metal3 $left [expr {$band_y($bit) - 0.1}] [expr {2 * $column_pitch + 5.5}] [expr {$band_y($bit) + 0.1}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row > 0} {
            rail $left $right $y p
            lappend vss_rails $y
        }
        set row_y($row) [expr {$y + 1.0}]
        set y [expr {$y + 1.8}]
    }
    set last_gate [expr {$y - 0.25}]
    set pmos_y [expr {$last_gate + 0.95}]
    set vdd_y [expr {$pmos_y + 0.5}]
    rail $left $right $vdd_y n
    lappend vdd_rails $vdd_y
    rect nwell [expr {$left - 0.3}] [expr {$last_gate + 0.2}] [expr {$right + 0.3}] [expr {$vdd_y + 0.85}]
    set height [expr {max($plate, $vdd_y + 1.4 - $bottom)}]
    set middle [expr {$bottom + $height / 2.0}]
    if {$bit == 4} {set first_cap $middle}

    foreach node $nodes column {0 1 2} {
        set xc [expr {$column * $column_pitch}]
        set index [string map {r1 1 r2 2 out 3} $node]$bit
        set span [expr {$row_fingers * 0.51 / 2.0}]
        set s_x [expr {$xc - $span - 0.6}]
        set g_x [expr {$xc + $span + 0.6}]
        for {set row 0} {$row < $rows} {incr row} {
            set name xs${index}_$row
            transistor $name n 0.4 0.13 $row_fingers $xc $row_y($row) up odd
            strap $name even [expr {$row_y($row) - 0.7}]
            bar $name odd $s_x
            foreach x [parity_strips $name odd] {
                rect metal1 [expr {$x - 0.15}] [expr {$row_y($row) - 0.2}] [expr {$x + 0.15}] [expr {$row_y($row) + 0.1}]
            }
            gate_tap $name $g_x
        }
        set name xw$index
        transistor $name p 0.6 1 1 $xc $pmos_y down even
        strap $name odd $vdd_y
        set stack_x [expr {$xc - $plate / 2.0 - 0.4}]
        set s_y [bar $name even [expr {min($s_x, $stack_x)}]]
        set pgate [gate_tap $name $g_x]
        rect metal2 [expr {$s_x - 0.1}] [expr {$row_y(0) - 0.1}] [expr {$s_x + 0.1}] [expr {$s_y + 0.1}]
        rect metal2 [expr {$g_x - 0.1}] [expr {$band_y($bit) - 0.15}] [expr {$g_x + 0.1}] $pgate
        square via2 $g_x $band_y($bit) 0.1

        # plate, switched side on metal5 and the node's side on top metal
        box $xc $middle $xc $middle
        magic::gencell sg13g2::cap_cmim xc$index w $size l $size
        select cell xc$index
        set found [box values]
        shift xc$index [expr {$xc - ([lindex $found 0] + [lindex $found 2]) / 2.0}] [expr {$middle - ([lindex $found 1] + [lindex $found 3]) / 2.0}]
        via_stack $stack_x $s_y 2 5
        rect metal5 $stack_x [expr {$s_y - 0.2}] [expr {$xc - $plate / 2.0 + 0.1}] [expr {$s_y + 0.2}]
    }
    set y [expr {$bottom + $height + 0.8}]
}
set bank_top $y

# core: nmos row on the core's vss rail, the node tracks, pmos row under the rail vr
set track_pitch 2.0
set core_y [expr {$bank_top + 0.2}]
rail $left $right $core_y p
lappend vss_rails $core_y
set nmos_y [expr {$core_y + 2.05}]
set track(r1) [expr {$nmos_y + 1.925}]
set track(r2) [expr {$track(r1) + $track_pitch}]
set track(out) [expr {$track(r2) + $track_pitch}]
set pmos_y [expr {$track(out) + 1.925}]
set vr_y [expr {$pmos_y + 1.45}]
rail $left $right $vr_y {}
set well_bottom [expr {$pmos_y - 1.5}]

# A short via1 on each drain strip keeps its metal2 off the source strips beside it.
foreach node $nodes input {out r1 r2} stage {1 2 3} column {0 1 2} {
    set xc [expr {$column * $column_pitch}]
    transistor xpi$stage p 2 0.13 12 $xc $pmos_y down odd 30
    strap xpi$stage even [expr {$vr_y + 0.3}]
    bar xpi$stage odd
    transistor xni$stage n 2 0.13 6 $xc $nmos_y up odd 30
    strap xni$stage even [expr {$core_y + 0.3}]
    bar xni$stage odd {} [expr {$xc + 1.53}]

    # The gate vias sit over strips that carry no via1, so the input jogs by one strip below
    # the pmos row.
    set drain_x [expr {$xc + 1.53}]
    set gate_x [expr {$xc - 0.51}]
    set pgate_x [expr {$xc - 1.02}]
    rect metal2 [expr {$drain_x - 0.1}] [expr {$nmos_y - 0.1}] [expr {$drain_x + 0.1}] [expr {$pmos_y + 0.1}]
    set low [gate_tap xni$stage $gate_x]
    set high [gate_tap xpi$stage $pgate_x]
    set jog [expr {$high - 0.6}]
    rect metal2 [expr {$gate_x - 0.1}] $low [expr {$gate_x + 0.1}] [expr {$jog + 0.1}]
    rect metal2 [expr {$pgate_x - 0.1}] [expr {$jog - 0.1}] [expr {$gate_x + 0.1}] [expr {$jog + 0.1}]
    rect metal2 [expr {$pgate_x - 0.1}] [expr {$jog - 0.1}] [expr {$pgate_x + 0.1}] $high
    square via2 $drain_x $track($node) 0.1
    square via2 $gate_x $track($input) 0.1

    # The node rises to top metal here and runs down over its bank. Every bus ends level with
    # the highest track, so that the three nodes carry the same length of top metal.
    via_stack $xc $track($node) 3 5
    square via5 $xc $track($node) 0.31
    rect metal6 [expr {$xc - 1.0}] $first_cap [expr {$xc + 1.0}] [expr {$track(out) + 1.0}]
}
foreach node $nodes {
    rect metal3 -0.8 [expr {$track($node) - 0.1}] [expr {2 * $column_pitch + 1.83}] [expr {$track($node) + 0.1}]
}

# rail sources: the cascode and the control source on vr, then the fixed source in four rows
set source_y [expr {$vr_y + 3.55}]
transistor xpk p 5 0.35 48 14.0 $source_y up odd
strap xpk even [expr {$vr_y + 0.3}]
bar xpk odd
transistor xpc p 5 0.5 6 35.0 $source_y up odd
strap xpc even [expr {$vr_y + 0.3}]
bar xpc odd
set pcas_x [expr {[lindex $strips(xpk) 0] - 0.6}]
set pctl_x [expr {[lindex $strips(xpc) end] + 0.6}]
set pcas_y [gate_tap xpk $pcas_x]
set pctl_y [gate_tap xpc $pctl_x]
set vf_bars [list $source_y]

set rail_y [expr {$pcas_y + 0.425}]
set pfx_x [expr {$left + 0.8}]
set pfx_ys {}
for {set row 0} {$row < 4} {incr row} {
    rail $left $right $rail_y n
    lappend vdd_rails $rail_y
    if {$row == 0} {
        set x [lindex [parity_strips xpc odd] 1]
        rect metal2 [expr {$x - 0.1}] $source_y [expr {$x + 0.1}] [expr {$rail_y + 0.45}]
        square via1 $x [expr {$rail_y + 0.3}] 0.1
    }
    set name xpf_$row
    set y [expr {$rail_y + 3.55}]
    transistor $name p 5 2 18 17.0 $y up odd
    strap $name even [expr {$rail_y + 0.3}]
    lappend vf_bars [bar $name odd]
    lappend pfx_ys [gate_tap $name $pfx_x]
    set rail_y [expr {[lindex $pfx_ys end] + 0.425}]
}
rail $left $right $rail_y n
lappend vdd_rails $rail_y
set top [expr {$rail_y + 0.6}]
rect nwell [expr {$left - 0.3}] $well_bottom [expr {$right + 0.3}] [expr {$top + 0.3}]
rect metal2 [expr {$pfx_x - 0.1}] [lindex $pfx_ys 0] [expr {$pfx_x + 0.1}] [lindex $pfx_ys end]
foreach vf_x {3.0 25.0} {
    rect metal3 [expr {$vf_x - 0.1}] [expr {[lindex $vf_bars 0] - 0.15}] [expr {$vf_x + 0.1}] [expr {[lindex $vf_bars end] + 0.15}]
    foreach y $vf_bars {square via2 $vf_x $y 0.1}
}

# supply straps down the sides
rect metal2 [expr {$vss_x - 0.2}] 0.1 [expr {$vss_x + 0.2}] [expr {$core_y + 0.5}]
foreach y $vss_rails {
    rect via1 [expr {$vss_x - 0.1}] [expr {$y + 0.2}] [expr {$vss_x + 0.1}] [expr {$y + 0.4}]
}
rect metal2 [expr {$vdd_x - 0.2}] [lindex $vdd_rails 0] [expr {$vdd_x + 0.2}] [expr {$top - 0.1}]
foreach y $vdd_rails {
    rect via1 [expr {$vdd_x - 0.1}] [expr {$y + 0.2}] [expr {$vdd_x + 0.1}] [expr {$y + 0.4}]
}

# ports, then the inner nets that benches probe
set index 1
foreach {net layer x y} [list \
        vdd metal1 0 [expr {$top - 0.3}] vss metal1 0 [expr {$core_y + 0.3}] \
        pfx metal2 $pfx_x [lindex $pfx_ys 0] pcas metal2 $pcas_x $pcas_y pctl metal2 $pctl_x $pctl_y \
        band4 metal3 $left $band_y(4) band3 metal3 $left $band_y(3) band2 metal3 $left $band_y(2) \
        band1 metal3 $left $band_y(1) band0 metal3 $left $band_y(0) out metal3 -0.8 $track(out)] {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    port make $index
    incr index
}
foreach {net layer x y} [list r1 metal3 -0.8 $track(r1) r2 metal3 -0.8 $track(r2) \
        vr metal1 0 [expr {$vr_y + 0.3}] vf metal3 3.0 [expr {([lindex $vf_bars 0] + [lindex $vf_bars 1]) / 2.0}]] {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

finish ring
quit -noprompt
