# ----------------------------------------------------------------------------
# att_chain.tcl  drawn section chain, Magic batch script
# ----------------------------------------------------------------------------
source ../att_chain_sizes.tcl

# ---------------------------------------------------------------- floor plan
# y = 0 is the centre of the RF line on Metal5. Devices hang below it, the
# gate lines leave at the bottom edge and the coil ports at the top edge.
set line_half   2.0
set ground_top  3.0
set cell_top    8.0
set strap_half  0.75
set rail_height 1.5

# ---------------------------------------------------------------- helpers
proc on_grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc draw {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via from metal n to n + 1, both metals enclosing the cut box
proc via {level x1 y1 x2 y2} {
    set upper [expr {$level == 5 ? 0.42 : 0.06}]
    set lower [expr {$level == 5 ? 0.1 : 0.06}]
    draw metal$level [expr {$x1 - $lower}] [expr {$y1 - $lower}] [expr {$x2 + $lower}] [expr {$y2 + $lower}]
    draw metal[expr {$level + 1}] [expr {$x1 - $upper}] [expr {$y1 - $upper}] \
        [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    draw via$level $x1 $y1 $x2 $y2
}

# Magic cannot stack two via types in one place, so a stack from metal lo
# to metal hi steps 0.7 um in y (dir 1 up, -1 down) at every level.
proc stack {x y lo hi dir {half 0.2}} {
    for {set level $lo} {$level < $hi} {incr level} {
        set yv [expr {$y + $dir * ($level - $lo) * 0.7}]
        via $level [expr {$x - $half}] [expr {$yv - 0.2}] [expr {$x + $half}] [expr {$yv + 0.2}]
        if {$level > $lo} {
            draw metal$level [expr {$x - $half - 0.06}] $yv [expr {$x + $half + 0.06}] [expr {$yv - $dir * 0.7}]
        }
    }
    return [expr {$y + $dir * ($hi - $lo - 1) * 0.7}]
}

proc put {generator name x y args} {
    global drawing
    if {!$drawing} return
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move to [on_grid [expr {$x1 + $dx}]]um [on_grid [expr {$y1 + $dy}]]um
    select clear
}

proc port_label {name layer x y} {
    global drawing
    if {!$drawing} return
    set x [on_grid $x]
    set y [on_grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- resistors
# Generator offsets from the cell centre for a bare strip, the ring's
# Metal1 and the Metal2 head. The rppd strips are drawn without a ring,
# because a ring adds about 0.8 fF to each head of a 20 um strip. Only the
# rhigh bleed keeps its ring.
proc strip_half {w l} { return [list [expr {$w / 2.0 + 0.2}] [expr {$l / 2.0 + 0.61}]] }
proc ring_half {w l} { return [list [expr {$w / 2.0 + 0.64}] [expr {$l / 2.0 + 1.07}]] }

proc head {x y w l side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y1 [expr {$y + $sign * ($l / 2.0 + 0.055)}]
    set y2 [expr {$y + $sign * ($l / 2.0 + 0.425)}]
    return [list [expr {$x - $w / 2.0 + 0.07}] [expr {min($y1, $y2)}] \
                 [expr {$x + $w / 2.0 - 0.07}] [expr {max($y1, $y2)}]]
}

proc head_y {x y w l side} {
    lassign [head $x $y $w $l $side] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc resistor {kind name x y w l {guard 1}} {
    put $kind $name $x $y w $w l $l bar 0 guard $guard
}

# Metal1 from a head to the guard ring, so that end is on vss
proc head_to_ring {x y w l side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    draw metal1 [expr {$x - 0.23}] [expr {$y + $sign * ($l / 2.0 + 0.1)}] \
        [expr {$x + 0.23}] [expr {$y + $sign * ($l / 2.0 + 1.0)}]
}

# via2 from a head to Metal3 at x
proc head_via {x y w l side xv} {
    lassign [head $x $y $w $l $side] x1 y1 x2 y2
    set half [expr {min(0.3, ($x2 - $x1) / 2.0 - 0.05)}]
    via 2 [expr {$xv - $half}] $y1 [expr {$xv + $half}] $y2
}

# both heads on Metal1 to the strap at xv, so LVS drops the strip as a
# shorted dummy
proc dummy_strip {name x y w l xv} {
    resistor rppd $name $x $y $w $l 0
    foreach sign {1 -1} {
        draw metal1 $xv [expr {$y + $sign * ($l / 2.0 + 0.095)}] $x [expr {$y + $sign * ($l / 2.0 + 0.385)}]
    }
}

# ---------------------------------------------------------------- switches
# Drawn like layout/switch.tcl: Metal2 on the top third of each drain strip
# and the bottom third of each source strip, and Metal3 straps from the
# strip ends to a drain bus above and a source bus below the guard ring.
# Straps along the fingers would double the drain to source capacitance.
proc mos_half {size} {
    lassign $size wf l nf
    return [list [expr {$nf * ($l + 0.38) / 2.0 + 0.69}] [expr {$wf / 2.0 + 1.65}]]
}

# Returns the drain bus, the source bus and the bottom gate bar. Each bus
# also reaches the x positions listed in dreach and sreach.
proc nmos_switch {name x y size dreach sreach} {
    lassign $size wf l nf
    put sg13_lv_nmos $name $x $y w $wf l $l nf $nf guard 1 conn_gates 1 \
        viadrn -30 viasrc +30
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set top [expr {$wf / 2.0}]
    set ends [list [expr {$x - $half - 0.13}] [expr {$x + $half + 0.13}]]
    set dx [lsort -real [concat $ends $dreach]]
    set sx [lsort -real [concat $ends $sreach]]
    set dbus [list [lindex $dx 0] [expr {$y + $top + 0.85}] [lindex $dx end] [expr {$y + $top + 1.65}]]
    set sbus [list [lindex $sx 0] [expr {$y - $top - 1.65}] [lindex $sx end] [expr {$y - $top - 0.85}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set sign [expr {$k % 2 == 0 ? 1 : -1}]
        set bus [expr {$k % 2 == 0 ? [lindex $dbus 1] : [lindex $sbus 3]}]
        set inner [expr {$y + $sign * ($top - 0.9)}]
        set outer [expr {$y + $sign * ($top - 0.23)}]
        draw metal2 [expr {$xs - 0.13}] $inner [expr {$xs + 0.13}] [expr {$outer + $sign * 0.05}]
        draw metal3 [expr {$xs - 0.13}] [expr {$inner - $sign * 0.05}] [expr {$xs + 0.13}] $bus
        draw via2 [expr {$xs - 0.13}] $inner [expr {$xs + 0.13}] $outer
    }
    draw metal3 {*}$dbus
    draw metal3 {*}$sbus
    set gbar [list [expr {$x - $half}] [expr {$y - $top - 0.32}] [expr {$x + $half}] [expr {$y - $top - 0.12}] $pitch]
    return [list $dbus $sbus $gbar]
}

# gate line position, on a gate contact where it leaves from under the bar
proc gate_x {gbar xg} {
    lassign $gbar x1 y1 x2 y2 pitch
    if {$xg > $x1 && $xg < $x2} {
        return [expr {$x1 + (floor(($xg - $x1) / $pitch) + 0.5) * $pitch}]
    }
    return $xg
}

# Gate bar extended on Metal2 to xg, then down to yend. Under the bar the
# line is widened over the two neighbouring gate contacts, because their
# Metal2 overhangs would otherwise leave notches.
proc gate_line {gbar xg yend} {
    lassign $gbar x1 y1 x2 y2 pitch
    if {$xg > $x1 && $xg < $x2} {
        draw metal2 [expr {$xg - $pitch - 0.1}] [expr {$y1 - 0.3}] [expr {$xg + $pitch + 0.1}] $y2
    } else {
        draw metal2 [expr {min($x1, $xg - 0.25)}] $y1 [expr {max($x2, $xg + 0.25)}] $y2
    }
    draw metal2 [expr {$xg - 0.25}] $yend [expr {$xg + 0.25}] $y2
}

# source bus to a Metal1 stub that reaches xv (a strap or the rail line)
proc source_to_vss {sbus side xv} {
    lassign $sbus x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xe [expr {$side < 0 ? $x1 : $x2}]
    set xa [expr {$xe + $side * 0.8}]
    set xb [expr {$xe + $side * 1.8}]
    draw metal3 $xe $y1 [expr {$xa + $side * 0.3}] $y2
    via 2 [expr {$xa - 0.2}] [expr {$ym - 0.2}] [expr {$xa + 0.2}] [expr {$ym + 0.2}]
    draw metal2 [expr {$xa - $side * 0.26}] [expr {$ym - 0.26}] [expr {$xb + $side * 0.26}] [expr {$ym + 0.26}]
    via 1 [expr {$xb - 0.2}] [expr {$ym - 0.2}] [expr {$xb + 0.2}] [expr {$ym + 0.2}]
    draw metal1 [expr {$xb - $side * 0.26}] [expr {$ym - 0.3}] $xv [expr {$ym + 0.3}]
}

# ---------------------------------------------------------------- gate resistors
# A gate resistor is a series row of equal rppd strips just above the vss
# rail, an odd count so that the chain ends on a top head. The last strip
# stands at x under the gate line, and the others step away from it in
# direction dir. The first strip's bottom head runs to the cell edge as the
# gate port.
# The strips stand 2.4 um apart, because at the 0.6 um of the section rows
# their bodies couple to each other more than to their own heads, and
# layout/merge_fingers.py cannot then tell which strip a body belongs to.
proc gate_pitch {strips} {
    lassign [lindex $strips 0] w l
    lassign [strip_half $w $l] hx hy
    return [expr {2 * $hx + 2.4}]
}

proc gate_span {strips} {
    return [expr {([llength $strips] - 1) * [gate_pitch $strips]}]
}

proc gate_resistor {name x strips port dir} {
    global rail_top cell_bottom
    set count [llength $strips]
    if {$count % 2 == 0} { error "$name: gate resistor needs an odd strip count" }
    lassign [lindex $strips 0] w l
    foreach item $strips {
        if {$item ne [list $w $l]} { error "$name: gate strips must match" }
    }
    lassign [strip_half $w $l] hx hy
    set pitch [gate_pitch $strips]
    set y [expr {$rail_top + 0.5 + $hy}]
    set xlist {}
    for {set k 0} {$k < $count} {incr k} {
        set xs [expr {$x + $dir * ($count - 1 - $k) * $pitch}]
        resistor rppd ${name}_$k $xs $y $w $l 0
        lappend xlist $xs
    }

    # jumpers on top after even strips, on the bottom after odd ones
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
        lassign [head [lindex $xlist $k] $y $w $l $side] a1 b1 a2 b2
        lassign [head [lindex $xlist [expr {$k + 1}]] $y $w $l $side] c1 d1 c2 d2
        draw metal2 [expr {min($a1, $c1)}] $b1 [expr {max($a2, $c2)}] $b2
    }

    set xp [lindex $xlist 0]
    lassign [head $xp $y $w $l bottom] x1 y1 x2 y2
    draw metal2 [expr {$xp - 0.25}] $cell_bottom [expr {$xp + 0.25}] $y2
    port_label $port metal2 $xp [expr {$cell_bottom + 0.3}]
    lassign [head $x $y $w $l top] x1 y1 x2 y2
    return $y1
}

proc gate_height {strips} {
    global rail_height
    lassign [lindex $strips 0] w l
    lassign [strip_half $w $l] hx hy
    return [expr {$rail_height + 0.5 + 2 * $hy + 1.0}]
}

# ---------------------------------------------------------------- line
proc line_stub {x1 x2} {
    global line_half
    draw metal5 $x1 -$line_half $x2 $line_half
}

# Metal3 at x from y up into the line, then up to Metal5
proc line_tap {x y half} {
    draw metal3 [expr {$x - $half}] $y [expr {$x + $half}] -1.2
    stack $x -1.5 3 5 1 [expr {$half - 0.1}]
}

# ---------------------------------------------------------------- Pi section
# One row below the line: dummy, R1A, R2, R1B, dummy, mirrored about xc.
# The bypass switch sits under the row and the two shunt switches under it.
proc pi_section {name x0} {
    global section strap_half cell_top
    array set s $section($name)
    set r1a [lreverse $s(r1a)]
    set strips [concat $r1a $s(r2) $s(r1b)]
    lassign [lindex $strips 0] w l
    foreach item $strips {
        if {[lindex $item 0] != $w} { error "$name: Pi strips must share one width" }
    }
    if {[llength $s(r1a)] != [llength $s(r1b)]} { error "$name: shunt arms differ" }
    lassign [strip_half $w $l] hx hy
    set pitch [expr {2 * $hx + 0.6}]
    set count [expr {[llength $strips] + 2}]
    lassign [mos_half $s(mse)] ehx ehy
    lassign [mos_half $s(msa)] ahx ahy
    lassign [mos_half $s(msb)] bhx bhy
    set gap 3.0
    set inner [expr {max($count * $pitch, 2 * $ehx + 6.0, 2 * max($ahx, $bhx) + $gap + 9.0)}]
    set width [expr {$inner + 2 * ($strap_half + 0.6)}]
    set xc [expr {$x0 + $width / 2.0}]

    # resistor row, tops aligned under the ground of the line
    set ybottom 0.0
    set index 0
    set ldummy [lindex $r1a 0 1]
    foreach {group items} [list dl [list [list $w $ldummy]] r1a $r1a r2 $s(r2) r1b $s(r1b) dr [list [list $w $ldummy]]] {
        set k 0
        foreach item $items {
            lassign $item sw sl
            lassign [strip_half $sw $sl] sx sy
            set xs [expr {$xc + ($index - ($count - 1) / 2.0) * $pitch}]
            set ys [expr {-3.2 - $sy}]
            set ybottom [expr {min($ybottom, $ys - $sy - 0.1)}]
            if {$group in {dl dr}} {
                dummy_strip ${name}_$group $xs $ys $sw $sl [expr {$group eq "dl" ? $x0 : $x0 + $width}]
            } else {
                resistor rppd ${name}_${group}_$k $xs $ys $sw $sl 0
                lappend xlist($group) $xs
                set gy($group) $ys
                set gl($group) $sl
            }
            incr index
            incr k
        }
    }
    set xlist(r1a) [lreverse $xlist(r1a)]

    # series chains: the first strip starts at its top head, and heads
    # alternate between bottom and top jumpers
    foreach group {r1a r2 r1b} {
        set n [llength $xlist($group)]
        for {set k 0} {$k < $n - 1} {incr k} {
            set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
            lassign [head [lindex $xlist($group) $k] $gy($group) $w $gl($group) $side] a1 b1 a2 b2
            lassign [head [lindex $xlist($group) [expr {$k + 1}]] $gy($group) $w $gl($group) $side] c1 d1 c2 d2
            draw metal2 [expr {min($a1, $c1)}] $b1 [expr {max($a2, $c2)}] $b2
        }
        set endside($group) [expr {$n % 2 == 0 ? "top" : "bottom"}]
        set endx($group) [lindex $xlist($group) end]
    }
    set xa0 [lindex $xlist(r1a) 0]
    set x20 [lindex $xlist(r2) 0]
    set xb0 [lindex $xlist(r1b) 0]
    lassign [head $xa0 $gy(r1a) $w $gl(r1a) top] a1 b1 a2 b2
    lassign [head $x20 $gy(r2) $w $gl(r2) top] c1 d1 c2 d2
    draw metal2 $a1 $b1 $c2 $d2

    # switches under the row
    set ye [expr {$ybottom - 0.8 - $ehy}]
    set ys [expr {$ye - $ehy - 0.8 - max($ahy, $bhy)}]
    set xa [expr {$xc - $gap / 2.0 - $ahx}]
    set xb [expr {$xc + $gap / 2.0 + $bhx}]
    set xin [expr {$x20 - $w / 4.0}]
    set xout [expr {$xb0 - $w / 4.0}]
    set xda [expr {$endx(r1a) - $w / 4.0}]
    set xdb [expr {$endx(r1b) + $w / 4.0}]

    # input node: line, R1A and R2 heads, bypass drain bus
    set ytop [head_y $x20 $gy(r2) $w $gl(r2) top]
    lassign [nmos_switch ${name}_mse $xc $ye $s(mse) [expr {$xin - 1.0}] [expr {$xout + 1.0}]] dbus sbus gbar
    head_via $x20 $gy(r2) $w $gl(r2) top $xin
    draw metal3 [expr {$xin - 1.0}] [lindex $dbus 1] [expr {$xin + 1.0}] $ytop
    line_tap $xin $ytop 1.0
    line_stub $x0 [expr {$xin + 1.3}]

    # output node: line, R1B head, bypass source bus, coil port
    head_via $xb0 $gy(r1b) $w $gl(r1b) top $xout
    draw metal3 [expr {$xout - 0.3}] $ytop [expr {$xout + 0.3}] [expr {$ytop + 0.7}]
    via 3 [expr {$xout - 0.2}] [expr {$ytop + 0.5}] [expr {$xout + 0.2}] [expr {$ytop + 0.9}]
    draw metal4 [expr {$xout - 1.0}] [expr {[lindex $sbus 1] + 0.1}] [expr {$xout + 1.0}] -1.2
    stack $xout -1.5 4 5 1 0.9
    via 3 [expr {$xout - 0.9}] [expr {[lindex $sbus 1] + 0.2}] [expr {$xout + 0.9}] [expr {[lindex $sbus 3] - 0.2}]
    line_stub [expr {$xout - 1.3}] [expr {$x0 + $width}]
    draw metal5 [expr {$xout - 1.0}] 0 [expr {$xout + 1.0}] $cell_top
    port_label $s(out) metal5 $xout [expr {$cell_top - 0.5}]

    # coil node from the last R2 head straight up on Metal3
    set xl $endx(r2)
    set yl [head_y $xl $gy(r2) $w $gl(r2) $endside(r2)]
    head_via $xl $gy(r2) $w $gl(r2) $endside(r2) $xl
    draw metal3 [expr {$xl - 0.5}] $yl [expr {$xl + 0.5}] $cell_top
    port_label $s(lc) metal3 $xl [expr {$cell_top - 0.5}]

    # bypass switch ring to the strap
    draw metal1 $x0 [expr {$ye - 0.3}] [expr {$xc - $ehx + 0.3}] [expr {$ye + 0.3}]

    # shunt switches, drains on Metal4 from the ends of the R1 chains
    foreach {key xs xd group side} [list msa $xa $xda r1a -1 msb $xb $xdb r1b 1] {
        lassign [nmos_switch ${name}_$key $xs $ys $s($key) [list [expr {$xd - 0.5}] [expr {$xd + 0.5}]] {}] d sb g
        set yh [head_y $endx($group) $gy($group) $w $gl($group) $endside($group)]
        head_via $endx($group) $gy($group) $w $gl($group) $endside($group) $xd
        set yv [expr {$yh + ($endside($group) eq "top" ? 0.7 : -0.7)}]
        draw metal3 [expr {$xd - 0.3}] $yh [expr {$xd + 0.3}] $yv
        via 3 [expr {$xd - 0.2}] [expr {$yv - 0.2}] [expr {$xd + 0.2}] [expr {$yv + 0.2}]
        draw metal4 [expr {$xd - 0.5}] [expr {[lindex $d 1] + 0.1}] [expr {$xd + 0.5}] [expr {max($yv, $yh) + 0.3}]
        via 3 [expr {$xd - 0.4}] [expr {[lindex $d 1] + 0.2}] [expr {$xd + 0.4}] [expr {[lindex $d 3] - 0.2}]
        source_to_vss $sb $side [expr {$side < 0 ? $x0 : $x0 + $width}]
        set gate($key) $g
    }

    # gate lines, gsg down the centre and gpg joined on Metal1
    set yj [expr {$ys - max($ahy, $bhy) - 1.0}]
    set xe [gate_x $gbar $xc]
    set xa [gate_x $gate(msa) $xa]
    set xb [gate_x $gate(msb) $xb]
    set yres [gate_resistor ${name}_rgs $xe $s(rgs) $s(gs) 1]
    gate_line $gbar $xe $yres
    set yres [gate_resistor ${name}_rgp $xb $s(rgp) $s(gp) 1]
    gate_line $gate(msb) $xb $yres
    gate_line $gate(msa) $xa [expr {$yj - 0.25}]
    via 1 [expr {$xa - 0.2}] [expr {$yj - 0.2}] [expr {$xa + 0.2}] [expr {$yj + 0.2}]
    via 1 [expr {$xb - 0.2}] [expr {$yj - 0.2}] [expr {$xb + 0.2}] [expr {$yj + 0.2}]
    draw metal1 [expr {$xa - 0.26}] [expr {$yj - 0.26}] [expr {$xb + 0.26}] [expr {$yj + 0.26}]

    return [list $width [expr {$yj - 0.5}]]
}

# ---------------------------------------------------------------- T section
# Series strips stacked in two columns mirrored about the axis, R1A on the
# left and R1C on the right, each strip between an outer bus (in or out)
# and an inner bus (mid). The shunt arm, its switch and the phase capacitor
# stand on the axis, and the bypass switch sits between the line and the
# columns.
proc t_section {name x0} {
    global section strap_half cell_bottom
    array set s $section($name)
    lassign [lindex $s(r1a) 0] w l
    foreach item [concat $s(r1a) $s(r1c)] {
        if {$item ne [list $w $l]} { error "$name: series strips must match" }
    }
    lassign [strip_half $w $l] hx hy
    lassign [lindex $s(r2) 0] w2 l2
    lassign [strip_half $w2 $l2] hx2 hy2
    lassign [mos_half $s(mse)] ehx ehy
    lassign [mos_half $s(msh)] mhx mhy
    set capw 0.0
    if {[info exists s(cph)]} { set capw [expr {[lindex $s(cph) 0] + 1.2}] }
    set core [expr {max($hx2, $mhx + 3.0)}]
    set side [expr {$core + max(2.5, $capw + 1.5)}]
    set xl [expr {$x0 + $strap_half + 1.0 + $hx}]
    set xc [expr {$xl + $hx + 0.5 + $side}]
    set xr [expr {2 * $xc - $xl}]
    set width [expr {2 * ($xc - $x0)}]
    set xin [expr {$xl - $w / 2.0 + 0.9}]
    set xout [expr {$xr + $w / 2.0 - 0.9}]
    if {$xc - $ehx < $xin + 1.5} { error "$name: bypass switch does not fit between the buses" }

    # bypass switch under the line
    set ye [expr {-3.3 - $ehy}]
    lassign [nmos_switch ${name}_mse $xc $ye $s(mse) [expr {$xin - 0.5}] [expr {$xout + 0.5}]] dbus sbus gbar
    draw metal1 $x0 [expr {$ye - 0.3}] [expr {$xc - $ehx + 0.3}] [expr {$ye + 0.3}]

    # mid join and columns
    set ymid [expr {$ye - $ehy - 1.0}]
    set ytop [expr {$ymid - 2.0}]
    set rows [llength $s(r1a)]
    set ybottom [expr {$ytop - $rows * (2 * $hy + 0.6)}]
    set xma [expr {$xl + $w / 2.0 - 0.9}]
    set xmc [expr {$xr - $w / 2.0 + 0.9}]
    draw metal3 [expr {$xma - 0.5}] [expr {$ymid - 0.5}] [expr {$xmc + 0.5}] [expr {$ymid + 0.5}]
    foreach {group xs xo} [list r1a $xl $xin r1c $xr $xout] {
        set k 0
        set xm [expr {$group eq "r1a" ? $xma : $xmc}]
        foreach item $s($group) {
            set y [expr {$ytop - $hy - $k * (2 * $hy + 0.6)}]
            resistor rppd ${name}_${group}_$k $xs $y $w $l 0
            head_via $xs $y $w $l top $xo
            head_via $xs $y $w $l bottom $xm
            set ylast $y
            incr k
        }
        set yb [head_y $xs $ylast $w $l bottom]
        draw metal3 [expr {$xm - 0.5}] [expr {$yb - 0.3}] [expr {$xm + 0.5}] $ymid
        draw metal3 [expr {$xo - 0.5}] [expr {[head_y $xs $ylast $w $l top] - 0.3}] [expr {$xo + 0.5}] -1.2
    }
    stack $xin -1.5 3 5 1 0.4
    stack $xout -1.5 3 5 1 0.4
    line_stub $x0 [expr {$xin + 0.8}]
    line_stub [expr {$xout - 0.8}] [expr {$x0 + $width}]

    # shunt arm on the axis, top head on the mid join
    set yr [expr {$ytop - 0.5}]
    set count [llength $s(r2)]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$yr - $hy2 - $k * (2 * $hy2 + 0.6)}]
        resistor rppd ${name}_r2_$k $xc $y $w2 $l2 0
        if {$k == 0} {
            head_via $xc $y $w2 $l2 top $xc
            draw metal3 [expr {$xc - 0.5}] [head_y $xc $y $w2 $l2 top] [expr {$xc + 0.5}] $ymid
        } else {
            lassign [head $xc [expr {$y + 2 * $hy2 + 0.6}] $w2 $l2 bottom] a1 b1 a2 b2
            lassign [head $xc $y $w2 $l2 top] c1 d1 c2 d2
            set half [expr {min(0.5, ($a2 - $a1) / 2.0)}]
            draw metal2 [expr {$xc - $half}] $d1 [expr {$xc + $half}] $b2
        }
        set ylast $y
    }
    set ydrain [head_y $xc $ylast $w2 $l2 bottom]
    head_via $xc $ylast $w2 $l2 bottom $xc
    set yarm [expr {$ylast - $hy2}]

    # phase capacitor right of the arm, top plate on the mid join
    set xcap [expr {$xc + $core + 1.0 + $capw / 2.0}]
    if {[info exists s(cph)]} {
        lassign $s(cph) cw cl
        set ycap [expr {$yr - $capw / 2.0}]
        put cap_cmim ${name}_cph $xcap $ycap w $cw l $cl
        set yv [stack [expr {$xcap - 1.4}] $ymid 3 5 1]
        draw metal5 [expr {$xcap - 1.7}] [expr {$yv - 0.3}] [expr {$xcap + 0.9}] [expr {$yv + 1.2}]
        via 5 [expr {$xcap - 0.65}] [expr {$yv - 0.2}] [expr {$xcap + 0.65}] [expr {$yv + 1.1}]
        draw metal6 [expr {$xcap - 1.07}] [expr {$ycap + $cw / 2.0 - 1.5}] [expr {$xcap + 1.07}] [expr {$yv + 1.0}]
        set yarm [expr {min($yarm, $ycap - $capw / 2.0 - 2.0)}]
        draw metal5 [expr {$xcap - 0.5}] [expr {$yarm + 0.6}] [expr {$xcap + 0.5}] [expr {$ycap - $capw / 2.0 + 0.1}]
    }

    # shunt switch, drain bus to the arm and the capacitor, source to the rail
    set yh [expr {$yarm - 0.6 - $mhy}]
    lassign [nmos_switch ${name}_msh $xc $yh $s(msh) [expr {$xcap + 0.5}] {}] d sb g
    draw metal3 [expr {$xc - 0.5}] [lindex $d 1] [expr {$xc + 0.5}] $ydrain
    if {[info exists s(cph)]} {
        set yv [stack $xcap [expr {[lindex $d 3] - 0.4}] 3 5 1]
        draw metal5 [expr {$xcap - 0.5}] [expr {$yv - 0.3}] [expr {$xcap + 0.5}] [expr {$yarm + 0.7}]
    }
    set xv [expr {$xc + $mhx + 2.6}]
    source_to_vss $sb 1 [expr {$xv + 0.3}]
    draw metal1 [expr {$xv - 0.3}] $cell_bottom [expr {$xv + 0.3}] [expr {[lindex $sb 3] - 0.1}]

    # gate lines, gpg on the axis with its strips to the left, gsg beyond
    set xp [gate_x $g $xc]
    set xg [gate_x $gbar [expr {min($xc - $core - 1.25, $xp - [gate_span $s(rgp)] - 3.3)}]]
    set yres [gate_resistor ${name}_rgs $xg $s(rgs) $s(gs) -1]
    gate_line $gbar $xg $yres
    set yres [gate_resistor ${name}_rgp $xp $s(rgp) $s(gp) -1]
    gate_line $g $xp $yres

    return [list $width [expr {min($yh - $mhy, $ybottom) - 0.5}]]
}

# ---------------------------------------------------------------- shunt section
# The shunt arm hangs on the axis below a plain stretch of line, with the
# phase capacitor to its right and the switch under both. The bit's unused
# series gate is a bare pin at the bottom edge.
proc shunt_section {name x0} {
    global section strap_half cell_bottom
    array set s $section($name)
    lassign [lindex $s(r2) 0] w2 l2
    foreach item $s(r2) {
        if {[lrange $item 0 1] ne [list $w2 $l2]} { error "$name: shunt strips must match" }
    }
    lassign [strip_half $w2 $l2] hx2 hy2
    lassign [mos_half $s(msh)] mhx mhy
    set capw 0.0
    if {[info exists s(cph)]} { set capw [expr {[lindex $s(cph) 0] + 1.2}] }
    set core [expr {max($hx2, $mhx + 3.0)}]
    set xc [expr {$x0 + $strap_half + 1.5 + $core}]

    # The gate strips run right from the axis, and the vss drop stands
    # beyond them.
    set xv [expr {max($xc + $mhx + 2.6, $xc + 0.5 + [gate_span $s(rgp)] + 1.5)}]
    set width [expr {max($xc - $x0 + $core + max(2.5, $capw + 1.5), $xv - $x0 + 1.3) + $strap_half + 1.0}]
    line_stub $x0 [expr {$x0 + $width}]

    # shunt arm, top head tapped into the line
    set yr -3.2
    set count [llength $s(r2)]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$yr - $hy2 - $k * (2 * $hy2 + 0.6)}]
        resistor rppd ${name}_r2_$k $xc $y $w2 $l2 0
        if {$k == 0} {
            head_via $xc $y $w2 $l2 top $xc
            line_tap $xc [head_y $xc $y $w2 $l2 top] 0.5
        } else {
            lassign [head $xc [expr {$y + 2 * $hy2 + 0.6}] $w2 $l2 bottom] a1 b1 a2 b2
            lassign [head $xc $y $w2 $l2 top] c1 d1 c2 d2
            set half [expr {min(0.5, ($a2 - $a1) / 2.0)}]
            draw metal2 [expr {$xc - $half}] $d1 [expr {$xc + $half}] $b2
        }
        set ylast $y
    }
    set ydrain [head_y $xc $ylast $w2 $l2 bottom]
    head_via $xc $ylast $w2 $l2 bottom $xc
    set yarm [expr {$ylast - $hy2}]

    # phase capacitor, top plate up to the line on TopMetal1
    set xcap [expr {$xc + $core + 1.0 + $capw / 2.0}]
    if {[info exists s(cph)]} {
        lassign $s(cph) cw cl
        set ycap [expr {$yr - 0.5 - $capw / 2.0}]
        put cap_cmim ${name}_cph $xcap $ycap w $cw l $cl
        set yv -1.1
        draw metal5 [expr {$xcap - 1.7}] [expr {$yv - 0.3}] [expr {$xcap + 0.9}] [expr {$yv + 1.2}]
        via 5 [expr {$xcap - 0.65}] [expr {$yv - 0.2}] [expr {$xcap + 0.65}] [expr {$yv + 1.1}]
        draw metal6 [expr {$xcap - 1.07}] [expr {$ycap + $cw / 2.0 - 1.5}] [expr {$xcap + 1.07}] [expr {$yv + 1.0}]
        set yarm [expr {min($yarm, $ycap - $capw / 2.0 - 2.0)}]
        draw metal5 [expr {$xcap - 0.5}] [expr {$yarm + 0.6}] [expr {$xcap + 0.5}] [expr {$ycap - $capw / 2.0 + 0.1}]
    }

    # shunt switch, drain bus to the arm and the capacitor, source to the rail
    set yh [expr {$yarm - 0.6 - $mhy}]
    lassign [nmos_switch ${name}_msh $xc $yh $s(msh) [expr {$xcap + 0.5}] {}] d sb g
    draw metal3 [expr {$xc - 0.5}] [lindex $d 1] [expr {$xc + 0.5}] $ydrain
    if {[info exists s(cph)]} {
        set yv [stack $xcap [expr {[lindex $d 3] - 0.4}] 3 5 1]
        draw metal5 [expr {$xcap - 0.5}] [expr {$yv - 0.3}] [expr {$xcap + 0.5}] [expr {$yarm + 0.7}]
    }
    source_to_vss $sb 1 [expr {$xv + 0.3}]
    draw metal1 [expr {$xv - 0.3}] $cell_bottom [expr {$xv + 0.3}] [expr {[lindex $sb 3] - 0.1}]

    # gate line on the axis, spare series gate pin left of it
    set xp [gate_x $g $xc]
    set yres [gate_resistor ${name}_rgp $xp $s(rgp) $s(gp) 1]
    gate_line $g $xp $yres
    set xs [expr {$xc - $core}]
    draw metal2 [expr {$xs - 0.25}] $cell_bottom [expr {$xs + 0.25}] [expr {$cell_bottom + 1.0}]
    port_label $s(gs) metal2 $xs [expr {$cell_bottom + 0.3}]

    return [list $width [expr {$yh - $mhy - 0.5}]]
}

# ---------------------------------------------------------------- chain
proc build_chain {} {
    global sections section bleed chain_end rail_top cell_bottom drawing

    # bleed resistor, top head on rfin, bottom head on its ring
    lassign $bleed w l
    lassign [ring_half $w $l] rx ry
    set xbleed 2.0
    set ybleed [expr {-2.95 - $ry}]
    resistor rhigh xrbl $xbleed $ybleed $w $l
    head_via $xbleed $ybleed $w $l top $xbleed
    line_tap $xbleed [head_y $xbleed $ybleed $w $l top] 0.5
    lassign [head $xbleed $ybleed $w $l bottom] x1 y1 x2 y2
    draw metal2 [expr {$xbleed - 0.3}] [expr {$y1 - 0.1}] [expr {$xbleed + 0.3}] [expr {$y2 + 0.1}]
    head_to_ring $xbleed $ybleed $w $l bottom
    line_stub 0 4.0
    port_label rfin metal5 0.5 0

    set x 4.0
    set bounds [list 0.0 $x]
    set depth 0.0
    foreach name $sections {
        array set s $section($name)
        if {$s(kind) eq "pi"} {
            lassign [pi_section $name $x] width bottom
        } elseif {$s(kind) eq "shunt"} {
            lassign [shunt_section $name $x] width bottom
        } else {
            lassign [t_section $name $x] width bottom
        }
        set x [expr {$x + $width}]
        lappend bounds $x
        set depth [expr {min($depth, $bottom)}]
    }
    set chain_end $x
    return [list $bounds $depth]
}

# First pass finds the depth, second pass draws with the gate row under it.
set drawing 0
set rail_top -1000.0
set cell_bottom -1000.0
lassign [build_chain] bounds depth
set gate_rows 0.0
foreach name $sections {
    array unset s
    array set s $section($name)
    set gate_rows [expr {max($gate_rows, [gate_height $s(rgp)])}]
    if {[info exists s(rgs)]} { set gate_rows [expr {max($gate_rows, [gate_height $s(rgs)])}] }
}
set cell_bottom [expr {$depth - $gate_rows}]
set rail_top [expr {$cell_bottom + $rail_height}]

set drawing 1
load att_chain
lassign [build_chain] bounds depth

# ---------------------------------------------------------------- ground
# Metal1 under the line, a rail along the bottom, straps at every boundary
draw metal1 0 -$ground_top $chain_end $ground_top
draw metal1 0 $cell_bottom $chain_end $rail_top
foreach xb $bounds {
    draw metal1 [expr {max(0, $xb - $strap_half)}] $cell_bottom \
        [expr {min($chain_end, $xb + $strap_half)}] 0
}
port_label vss metal1 0.5 [expr {$cell_bottom + 0.75}]
draw metal5 [expr {$chain_end - 1.0}] -$line_half $chain_end $line_half
port_label rfout metal5 [expr {$chain_end - 0.5}] 0

select top cell
writeall force
gds write ../att_chain_magic.gds
quit -noprompt
