# run by make layout, which writes build/layout/prescaler.gds and build/layout/counter_first.gds
# and their LEF abstracts beside them

# Pmos and nmos rows face each other across a channel. Every gate, drain or source that leaves
# its device drops into the channel on metal2 and meets its net's metal3 track there. Where a pmos
# and an nmos terminal share a column, the pmos net's track must lie above the nmos net's, and the
# track lists below are ordered so.

source layout/draw.tcl

set pitch 1.44
set offset 0.48
set track_pitch 0.52

# a stub runs past the centre of its track's via by half a via
proc stub_end {type y} {
    if {$type eq "p"} {return [expr {$y - 0.1}]}
    return [expr {$y + 0.1}]
}

# one transistor from the kit's generator, centred on its column, pmos diffusion bottom on
# pbottom and nmos diffusion top on ntop, so that every gate contact faces the channel
proc transistor {name type w column} {
    global pitch pbottom ntop pin
    set xc [expr {$column * $pitch}]
    box $xc 40 $xc 40
    if {$type eq "p"} {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0
    } else {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
    }
    lassign [terminal $name D] xd yd
    lassign [terminal $name S] xs ys
    if {$type eq "p"} {
        set dy [expr {$pbottom - ($yd - $w / 2.0)}]
    } else {
        set dy [expr {$ntop - ($yd + $w / 2.0)}]
    }
    shift $name [expr {$xc - ($xd + $xs) / 2.0}] $dy
    foreach p {D S G} {set pin($name,$p) [terminal $name $p]}
}

# draw one cell from its device table and its channel tracks, top first, each track a list of
# nets whose spans do not overlap
proc front_cell {cell devices tracks ports} {
    global pitch offset track_pitch pbottom ntop pin
    load $cell -silent
    edit

    set pmax 0
    set nmax 0
    set columns 0
    foreach device $devices {
        lassign $device name type w column
        if {$type eq "p"} {set pmax [expr {max($pmax, $w)}]} else {set nmax [expr {max($nmax, $w)}]}
        set columns [expr {max($columns, $column + 1)}]
    }

    # rows, channel and rails
    # Drains and sources leave their strips on the side away from the channel, at nfar and pfar,
    # where no gate contact is near.
    set vss_top 0.6
    set nfar [expr {$vss_top + 0.45}]
    set ntop [expr {$nfar + 0.3 + $nmax}]
    set channel_bottom [expr {$ntop + 0.55}]
    set channel_top [expr {$channel_bottom + $track_pitch * ([llength $tracks] - 1)}]
    set pbottom [expr {$channel_top + 0.55}]
    set pfar [expr {$pbottom + $pmax + 0.3}]
    set vdd_bottom [expr {$pfar + 0.45}]
    set vdd_top [expr {$vdd_bottom + 0.6}]
    set left [expr {-$pitch / 2.0}]
    set right [expr {($columns - 0.5) * $pitch}]
    set index 0
    foreach group $tracks {
        foreach net $group {set track($net) [expr {$channel_top - $track_pitch * $index}]}
        incr index
    }

    foreach device $devices {
        lassign $device name type w column
        transistor $name $type $w $column
    }

    # substrate and well ties under the rails
    rect metal1 $left 0 $right $vss_top
    rect psd [expr {$left + 0.1}] 0.15 [expr {$right - 0.1}] 0.45
    rect psc [expr {$left + 0.17}] 0.22 [expr {$right - 0.17}] 0.38
    rect nwell [expr {$left - 0.3}] [expr {$pbottom - 0.75}] [expr {$right + 0.3}] [expr {$vdd_top + 0.3}]
    rect metal1 $left $vdd_bottom $right $vdd_top
    rect nsd [expr {$left + 0.1}] [expr {$vdd_bottom + 0.15}] [expr {$right - 0.1}] [expr {$vdd_top - 0.15}]
    rect nsc [expr {$left + 0.17}] [expr {$vdd_bottom + 0.22}] [expr {$right - 0.17}] [expr {$vdd_top - 0.22}]

    # rail straps, and stubs into the channel
    foreach device $devices {
        lassign $device name type w column left_net gate_net right_net
        set xc [expr {$column * $pitch}]
        if {$type eq "p"} {set far $pfar; set away 1} else {set far $nfar; set away -1}
        lassign $pin($name,G) xg yg
        foreach net [list $left_net $right_net] strip [list $pin($name,D) $pin($name,S)] side {-1 1} {
            lassign $strip xstrip ystrip
            set bare [string trimleft $net -]
            if {$bare eq "vdd"} {
                rect metal1 [expr {$xstrip - 0.13}] $ystrip [expr {$xstrip + 0.13}] $vdd_bottom
                continue
            }
            if {$bare eq "vss"} {
                rect metal1 [expr {$xstrip - 0.13}] $ystrip [expr {$xstrip + 0.13}] $vss_top
                continue
            }
            rect metal1 [expr {$xstrip - 0.13}] $ystrip [expr {$xstrip + 0.13}] [expr {$far + $away * 0.15}]
            if {[string index $net 0] eq "-"} continue
            set xstub [expr {$xc + $side * $offset}]
            rect via1 [expr {$xstrip - 0.1}] [expr {$far - 0.1}] [expr {$xstrip + 0.1}] [expr {$far + 0.1}]
            rect metal2 [expr {$xstrip - $side * 0.15}] [expr {$far - 0.1}] [expr {$xstub + $side * 0.1}] [expr {$far + 0.1}]
            rect metal2 [expr {$xstub - 0.1}] [expr {$far + $away * 0.1}] [expr {$xstub + 0.1}] [expr {$track($bare) - $away * 0.15}]
            lappend taps($bare) $xstub
        }
        # a gate stub reaches back over its device, so that the shortest keeps the metal2 minimum area
        if {[string index $gate_net 0] ne "-"} {
            rect metal2 [expr {$xg - 0.1}] [expr {$yg + $away * 0.4}] [expr {$xg + 0.1}] [expr {$track($gate_net) - $away * 0.15}]
            lappend taps($gate_net) $xg
        }
    }

    # diffusion nodes shared by neighbours in a row
    foreach a $devices {
        lassign $a name_a type_a w_a column_a l_a g_a r_a
        foreach b $devices {
            lassign $b name_b type_b w_b column_b l_b g_b r_b
            if {$type_a ne $type_b || $column_b != $column_a + 1} continue
            set net [string trimleft $r_a -]
            if {$net ne [string trimleft $l_b -] || $net eq "vdd" || $net eq "vss"} continue
            if {$type_a eq "p"} {set y $pfar} else {set y $nfar}
            rect metal1 [expr {[lindex $pin($name_a,S) 0] - 0.13}] [expr {$y - 0.13}] [expr {[lindex $pin($name_b,D) 0] + 0.13}] [expr {$y + 0.13}]
        }
    }

    # channel tracks, none shorter than the metal3 minimum area allows
    foreach net [concat {*}$tracks] {
        set xs [lsort -real $taps($net)]
        set y $track($net)
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.8)}]
        rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        foreach x $xs {
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    # ports, the rails on metal1 and the rest on a spur of their tracks
    set index 1
    foreach net $ports {
        if {$net eq "vdd"} {
            set where [list metal1 0 [expr {$vdd_top - 0.1}]]
        } elseif {$net eq "vss"} {
            set where [list metal1 0 0.1]
        } else {
            set x [expr {[lindex [lsort -real $taps($net)] 0] - 0.5}]
            rect metal3 [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.5}] [expr {$track($net) + 0.1}]
            set where [list metal3 $x $track($net)]
        }
        lassign $where layer x y
        box [snap $x] [snap $y] [snap $x] [snap $y]
        label $net c $layer
        port make $index
        incr index
    }

    finish $cell
}

# tspc prescaler, flop 1 on the left, the output inverters, then flop 2
front_cell prescaler {
    {xp1b p 1.0 0 n1 qb2 vdd}       {xn1b n 0.6 0 vss qb2 -m1}
    {xp1a p 1.0 1 vdd qb1 n1}       {xn1a n 0.6 1 -m1 qb1 x1}
    {xp1c p 1.0 2 -n1 clk x1}       {xn3a n 0.8 2 qb1 clk -m3}
    {xp3 p 1.0 3 qb1 y1 vdd}        {xn3b n 0.8 3 -m3 y1 vss}
    {xp2 p 0.8 4 vdd clk y1}        {xn2b n 0.8 4 vss clk -m2}
                                    {xn2a n 0.8 5 -m2 x1 y1}
    {xp7 p 0.6 6 q1 qb1 vdd}        {xn7 n 0.3 6 q1 qb1 vss}
    {xp8 p 1.0 7 vdd qb1 q}         {xn8 n 0.5 7 vss qb1 q}
    {xp4a p 1.0 8 n4 q1 vdd}        {xn4b n 0.6 8 vss q1 -m4}
    {xp4b p 1.0 9 vdd mc n4}        {xn4a n 0.6 9 -m4 mc x2}
    {xp4c p 1.0 10 -n4 clk x2}      {xn5a n 1.2 10 y2 x2 -m5}
                                    {xn5b n 1.2 11 -m5 clk -m5f}
    {xp6m p 0.5 12 vdd mc qb2}      {xn5f n 1.2 12 -m5f mc vss}
    {xp5 p 0.8 13 y2 clk vdd}       {xn6a n 1.2 13 qb2 clk -m6}
    {xp6 p 1.0 14 vdd y2 qb2}       {xn6b n 1.2 14 -m6 y2 -m6f}
                                    {xn6f n 1.2 15 -m6f mc vss}
} {{n1 n4} clk {y1 y2} {q1 mc} qb1 qb2 {x1 q x2}} {vdd vss clk mc q}

# first counter stage, the clock buffer on the left, then the clocked aoi22 and the output stages
front_cell counter_first {
    {xp1 p 0.8 0 vdd clk ckb}       {xn1 n 0.4 0 vss clk ckb}
    {xp2a p 1.0 1 ck ckb vdd}       {xn2 n 1.0 1 ck ckb vss}
    {xp2b p 1.0 2 vdd ckb ck}
    {xpb p 1.2 3 vdd p0 na}         {xnb n 0.5 3 vss p0 -ma}
    {xpa p 1.2 4 -na l vdd}         {xna n 0.5 4 -ma l x}
    {xpc p 1.2 5 na lb nb}          {xnc n 0.5 5 -x lb -mb}
    {xpd p 1.2 6 -nb c0b na}        {xnd n 0.5 6 -mb c0b vss}
    {xpe p 1.2 7 nb ck x}           {xny2 n 0.6 7 vss ck -my}
    {xpy p 0.6 8 vdd ck y}          {xny1 n 0.6 8 -my x y}
    {xpo p 0.8 9 c0b y vdd}         {xno2 n 0.6 9 vss y -mo}
                                    {xno1 n 0.6 10 -mo ck c0b}
    {xpt p 0.6 11 c0 c0b vdd}       {xnt n 0.3 11 c0 c0b vss}
} {{ckb l nb y} ck {clk p0 lb c0} na x c0b} {vdd vss clk l lb p0 ck c0 c0b}

quit -noprompt
