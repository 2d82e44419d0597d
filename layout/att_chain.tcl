# ----------------------------------------------------------------------------
# att_chain.tcl  drawn section chain, Magic batch script
# ----------------------------------------------------------------------------
source ../att_chain_sizes.tcl

# ---------------------------------------------------------------- floor plan
# y = 0 is the centre of the RF line. Devices hang below it, gate lines
# leave at the bottom and coil ports at the top.
set line_half   2.0
set ground_top  3.0
set row_top    -4.0
set cell_top    7.0
set strap_half  0.75
set bus_width   1.0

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

# vias from metal lo up to metal hi, all in one box
proc vias {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        draw via$level $x1 $y1 $x2 $y2
    }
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

# ---------------------------------------------------------------- devices
# Offsets below follow the kit generators (rppd, rhigh, sg13_lv_nmos)
# measured from the cell centre.
proc res_half {w l} { return [list [expr {$w / 2.0 + 0.56}] [expr {$l / 2.0 + 0.99}]] }

# head_box metal2 of a resistor centred at x y; side is top or bottom
proc head_box {x y w l side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y1 [expr {$y + $sign * ($l / 2.0 + 0.055)}]
    set y2 [expr {$y + $sign * ($l / 2.0 + 0.425)}]
    return [list [expr {$x - $w / 2.0 + 0.07}] [expr {min($y1, $y2)}] \
                 [expr {$x + $w / 2.0 - 0.07}] [expr {max($y1, $y2)}]]
}

proc resistor {kind name x y w l} {
    put $kind $name $x $y w $w l $l bar 0 guard 1
}

# both heads tied to the guard ring, so LVS drops the resistor as a dummy
proc dummy_strip {name x y w l} {
    resistor rppd $name $x $y $w $l
    foreach sign {1 -1} {
        set ya [expr {$y + $sign * ($l / 2.0 + 0.1)}]
        set yb [expr {$y + $sign * ($l / 2.0 + 0.38)}]
        draw metal1 [expr {$x - $w / 2.0 - 0.6}] $ya [expr {$x - $w / 2.0 + 0.3}] $yb
        draw metal1 [expr {$x + $w / 2.0 - 0.3}] $ya [expr {$x + $w / 2.0 + 0.6}] $yb
    }
}

proc mos_half {size} {
    lassign $size wf l nf
    return [list [expr {$nf * ($l + 0.38) / 2.0 + 0.51}] [expr {$wf / 2.0 + 0.59}]]
}

# Places a nmos_switch and draws its drain bar (upper) and source bar (lower)
# on metal3. Returns the bars and the gate bar as boxes.
proc nmos_switch {name x y size dleft dright sleft sright} {
    lassign $size wf l nf
    put sg13_lv_nmos $name $x $y w $wf l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates 1 viagate 100
    set pitch [expr {$l + 0.38}]
    set dbar [list $dleft [expr {$y + 0.15}] $dright [expr {$y + $wf / 2.0 - 0.2}]]
    set sbar [list $sleft [expr {$y - $wf / 2.0 + 0.2}] $sright [expr {$y - 0.15}]]
    draw metal3 {*}$dbar
    draw metal3 {*}$sbar
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            draw via2 [expr {$xs - 0.1}] [expr {[lindex $dbar 1] + 0.05}] \
                [expr {$xs + 0.1}] [expr {[lindex $dbar 3] - 0.05}]
        } else {
            draw via2 [expr {$xs - 0.1}] [expr {[lindex $sbar 1] + 0.05}] \
                [expr {$xs + 0.1}] [expr {[lindex $sbar 3] - 0.05}]
        }
    }
    set half [expr {$nf * $pitch / 2.0}]
    set gbar [list [expr {$x - $half}] [expr {$y - $wf / 2.0 - 0.365}] \
                   [expr {$x + $half}] [expr {$y - $wf / 2.0 - 0.075}]]
    return [list $dbar $sbar $gbar]
}

# gate bar on metal2 crosses the guard ring to below the switch
proc gate_exit {gbar xg ybottom} {
    draw metal2 [expr {$xg - 0.25}] $ybottom [expr {$xg + 0.25}] [lindex $gbar 3]
}

# source bar to a metal1 pad beside the ring; side is -1 (left) or 1 (right)
proc source_tap {sbar x half side} {
    set edge [expr {$x + $side * $half}]
    set ya [lindex $sbar 1]
    set yb [lindex $sbar 3]
    set pad1 [expr {$edge + $side * 0.5}]
    set pad2 [expr {$edge + $side * 1.3}]
    draw metal3 [expr {$x + $side * ($half - 0.6)}] $ya $pad2 $yb
    vias $pad1 $ya $pad2 $yb 1 3
    draw metal1 $edge $ya $pad1 $yb
}

# a gate resistor whose bottom head_box is the gate line, run down to the edge
proc gate_resistor {name x ybottom size topnet bottomnet} {
    global cell_bottom drawing
    lassign $size w l
    lassign [res_half $w $l] hx hy
    set y [expr {$ybottom + $hy}]
    resistor rhigh $name $x $y $w $l
    lassign [head_box $x $y $w $l bottom] x1 y1 x2 y2
    draw metal2 [expr {$x - 0.25}] $cell_bottom [expr {$x + 0.25}] $y2
    port_label $bottomnet metal2 $x [expr {$cell_bottom + 0.25}]
    return [head_box $x $y $w $l top]
}

# ---------------------------------------------------------------- Pi section
# One row: dummy, R1A chain, R2 chain, R1B chain, dummy, mirrored about xc.
proc pi_section {name x0} {
    global section line_half row_top cell_top bus_width gate_top
    array set s $section($name)
    set r1a [lreverse $s(r1a)]
    set strips [concat $r1a $s(r2) $s(r1b)]
    lassign [lindex $s(r1a) 0] w l
    foreach item $strips {
        if {[lindex $item 0] != $w} { error "$name: Pi strips must share one width" }
    }
    lassign [res_half $w $l] hx hy
    set pitch [expr {2 * $hx}]
    set count [expr {[llength $strips] + 2}]
    lassign [mos_half $s(mse)] ehx ehy
    lassign [mos_half $s(msa)] ahx ahy
    lassign [mos_half $s(msb)] bhx bhy
    set gap 3.0
    set inner [expr {max($count * $pitch, 2 * $ehx + 1.0, 2 * max($ahx, $bhx) + $gap + 1.0)}]
    set width [expr {$inner + 2 * 3.4}]
    set xc [expr {$x0 + $width / 2.0}]
    set xin [expr {$x0 + 1.4}]
    set xout [expr {$x0 + $width - 1.4 - $bus_width}]

    # resistor row
    set yrow [expr {$row_top - $hy}]
    set xfirst [expr {$xc - ($count - 1) * $pitch / 2.0}]
    set lastx [expr {$xc + ($count - 1) * $pitch / 2.0}]
    dummy_strip ${name}_dl $xfirst $yrow $w $l
    dummy_strip ${name}_dr $lastx $yrow $w $l
    set groups [list r1a $r1a r2 $s(r2) r1b $s(r1b)]
    set index 1
    foreach {group items} $groups {
        set count_group [llength $items]
        for {set k 0} {$k < $count_group} {incr k} {
            lassign [lindex $items $k] sw sl
            set xpos [expr {$xfirst + $index * $pitch}]
            resistor rppd ${name}_${group}_$k $xpos $yrow $sw $sl
            set position($group,$k) $xpos
            incr index
        }
    }

    # chain order: R1A is drawn from the centre outward
    foreach group {r1a r2 r1b} {
        set count_group [llength $s($group)]
        for {set k 0} {$k < $count_group} {incr k} {
            if {$group eq "r1a"} {
                set x($group,$k) $position(r1a,[expr {$count_group - 1 - $k}])
            } else {
                set x($group,$k) $position($group,$k)
            }
        }
        # series jumpers between neighbouring heads
        for {set k 0} {$k < $count_group - 1} {incr k} {
            set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
            lassign [head_box $x($group,$k) $yrow $w $l $side] a1 b1 a2 b2
            lassign [head_box $x($group,[expr {$k + 1}]) $yrow $w $l $side] c1 d1 c2 d2
            draw metal2 [expr {min($a1, $c1)}] $b1 [expr {max($a2, $c2)}] $b2
        }
        set endside($group) [expr {$count_group % 2 == 1 ? "bottom" : "top"}]
        set endx($group) $x($group,[expr {$count_group - 1}])
    }

    # input node: line, first R1A head, jumper to the first R2 head
    lassign [head_box $x(r1a,0) $yrow $w $l top] a1 b1 a2 b2
    lassign [head_box $x(r2,0) $yrow $w $l top] c1 d1 c2 d2
    draw metal2 $a1 $b1 $c2 $d2
    vias [expr {$x(r1a,0) - 0.5}] $b1 [expr {$x(r1a,0) + 0.5}] $b2 2 5
    draw metal5 [expr {$x(r1a,0) - 0.5}] $b1 [expr {$x(r1a,0) + 0.5}] 0
    draw metal5 $x0 -$line_half [expr {$x(r1a,0) + 1.0}] $line_half

    # output node and its coil port
    lassign [head_box $x(r1b,0) $yrow $w $l top] a1 b1 a2 b2
    vias [expr {$x(r1b,0) - 0.5}] $b1 [expr {$x(r1b,0) + 0.5}] $b2 2 5
    draw metal5 [expr {$x(r1b,0) - 0.5}] $b1 [expr {$x(r1b,0) + 0.5}] 0
    draw metal5 [expr {$x(r1b,0) - 1.0}] -$line_half [expr {$x0 + $width}] $line_half
    draw metal5 [expr {$x(r1b,0) - 1.0}] 0 [expr {$x(r1b,0) + 1.0}] $cell_top
    port_label $s(out) metal5 $x(r1b,0) [expr {$cell_top - 0.5}]

    # coil node, riser on metal4 over the last R2 strip
    lassign [head_box $endx(r2) $yrow $w $l $endside(r2)] a1 b1 a2 b2
    set xl $endx(r2)
    vias [expr {$xl - 0.5}] $b1 [expr {$xl + 0.5}] $b2 2 4
    draw metal4 [expr {$xl - 0.5}] $b1 [expr {$xl + 0.5}] [expr {$row_top + 0.5}]
    vias [expr {$xl - 0.5}] [expr {$row_top - 0.5}] [expr {$xl + 0.5}] [expr {$row_top + 0.5}] 4 5
    draw metal5 [expr {$xl - 1.0}] [expr {$row_top - 0.5}] [expr {$xl + 1.0}] $cell_top
    port_label $s(lc) metal5 $xl [expr {$cell_top - 0.5}]

    # bypass nmos_switch below the row
    set ye [expr {$row_top - 2 * $hy - 1.2 - $ehy - 0.15}]
    lassign $s(mse) wf fl nf
    set half [expr {$nf * ($fl + 0.38) / 2.0}]
    lassign [nmos_switch ${name}_mse $xc $ye $s(mse) $xin [expr {$xc + $half + 0.1}] \
                 [expr {$xc - $half + ($fl + 0.38) - 0.1}] [expr {$xout + $bus_width}]] dbar sbar gbar
    draw metal3 $xin [lindex $dbar 1] [expr {$xin + $bus_width}] 1.0
    vias $xin -1.0 [expr {$xin + $bus_width}] 1.0 3 5
    draw metal3 $xout [lindex $sbar 1] [expr {$xout + $bus_width}] 1.0
    vias $xout -1.0 [expr {$xout + $bus_width}] 1.0 3 5
    draw metal1 $x0 [expr {$ye - 0.3}] [expr {$xc - $ehx}] [expr {$ye + 0.3}]

    # shunt switches
    set ya [expr {$ye - $ehy - 0.15 - 2.2 - max($ahy, $bhy) - 0.15}]
    set xa [expr {$xc - $gap / 2.0 - $ahx}]
    set xb [expr {$xc + $gap / 2.0 + $bhx}]
    set ybottom [expr {$ya - max($ahy, $bhy) - 1.2}]
    foreach {key xs shx side drain} [list msa $xa $ahx -1 r1a msb $xb $bhx 1 r1b] {
        lassign $s($key) swf sfl snf
        set shalf [expr {$snf * ($sfl + 0.38) / 2.0}]
        lassign [nmos_switch ${name}_$key $xs $ya $s($key) [expr {$xs - $shalf - 0.1}] \
                     [expr {$xs + $shalf + 0.1}] [expr {$xs - $shalf + ($sfl + 0.38) - 0.1}] \
                     [expr {$xs + $shalf - ($sfl + 0.38) + 0.1}]] d sb g
        source_tap $sb $xs $shx $side
        if {$side < 0} {
            draw metal1 $x0 [expr {$ya - 0.3}] [expr {$xs - $shx}] [expr {$ya + 0.3}]
        } else {
            draw metal1 [expr {$xs + $shx}] [expr {$ya - 0.3}] [expr {$x0 + $width}] [expr {$ya + 0.3}]
        }

        # drain riser on metal4 from the end of the shunt chain
        lassign [head_box $endx($drain) $yrow $w $l $endside($drain)] a1 b1 a2 b2
        set xr $endx($drain)
        set xt [expr {min(max($xr, [lindex $d 0] + 0.5), [lindex $d 2] - 0.5)}]
        vias [expr {$xr - 0.5}] $b1 [expr {$xr + 0.5}] $b2 2 4
        draw metal4 [expr {$xr - 0.5}] [lindex $d 1] [expr {$xr + 0.5}] $b2
        draw metal4 [expr {min($xr, $xt) - 0.5}] [lindex $d 1] [expr {max($xr, $xt) + 0.5}] [lindex $d 3]
        vias [expr {$xt - 0.5}] [lindex $d 1] [expr {$xt + 0.5}] [lindex $d 3] 3 4
        gate_exit $g $xs $ybottom
        draw via1 [expr {$xs - 0.25}] $ybottom [expr {$xs + 0.25}] [expr {$ybottom + 0.5}]
    }

    # gate wiring: gsg down the centre on metal2, gpg joined on metal1
    set yj [expr {$ybottom + 0.25}]
    draw metal1 [expr {$xa - 0.25}] [expr {$yj - 0.25}] [expr {$xb + 0.25}] [expr {$yj + 0.25}]
    gate_exit $gbar $xc [expr {$ye - $ehy - 0.95}]
    set top_gs [gate_resistor ${name}_rgs $xc $gate_top $s(rgs) gsg $s(gs)]
    draw metal2 [expr {$xc - 0.25}] [lindex $top_gs 1] [expr {$xc + 0.25}] [expr {$ye - $ehy - 0.95}]
    set xp [expr {$xc + 3.0}]
    set top_gp [gate_resistor ${name}_rgp $xp $gate_top $s(rgp) gpg $s(gp)]
    draw via1 [expr {$xp - 0.25}] [expr {$yj - 0.25}] [expr {$xp + 0.25}] [expr {$yj + 0.25}]
    draw metal2 [expr {$xp - 0.25}] [lindex $top_gp 1] [expr {$xp + 0.25}] [expr {$yj + 0.25}]

    return [list $width [expr {$ybottom - 1.0}]]
}

# ---------------------------------------------------------------- T section
# Series arms mirrored about the mid node on the axis, shunt arm below.
proc t_section {name x0} {
    global section line_half row_top bus_width gate_top
    array set s $section($name)
    lassign [lindex $s(r1a) 0] w l
    lassign [res_half $w $l] hx hy
    lassign [lindex $s(r2) 0] w2 l2
    lassign [res_half $w2 $l2] hx2 hy2
    lassign [mos_half $s(mse)] ehx ehy
    lassign [mos_half $s(msh)] mhx mhy
    set gm 3.0
    set capw 0.0
    if {[info exists s(cph)]} { set capw [expr {[lindex $s(cph) 0] + 1.2}] }
    set inner [expr {max(2 * (2 * $hx + 1.9) + $gm, 2 * $ehx + 4.0, 2 * ($hx2 + 1.5 + $capw) + 4.0, 2 * $mhx + 4.0)}]
    set width [expr {$inner + 2 * 1.6}]
    set xc [expr {$x0 + $width / 2.0}]
    set xin [expr {$x0 + 1.4}]
    set xout [expr {$x0 + $width - 1.4 - $bus_width}]

    # series arms: R1A left (top head_box in), R1C right (top head_box out)
    set rows [expr {max([llength $s(r1a)], [llength $s(r1c)])}]
    foreach {group sign bus} [list r1a -1 $xin r1c 1 $xout] {
        set xs [expr {$xc + $sign * ($gm / 2.0 + $hx)}]
        set k 0
        foreach item $s($group) {
            lassign $item sw sl
            set ys [expr {$row_top - (2 * $k + 1) * $hy}]
            resistor rppd ${name}_${group}_$k $xs $ys $sw $sl
            lassign [head_box $xs $ys $w $l top] a1 b1 a2 b2
            draw metal2 $bus $b1 [expr {$sign < 0 ? $a1 : $a2}] $b2
            draw via2 $bus $b1 [expr {$bus + $bus_width}] $b2
            lassign [head_box $xs $ys $w $l bottom] a1 b1 a2 b2
            draw metal2 [expr {$sign < 0 ? $a2 : $a1}] $b1 [expr {$xc - $sign * 0.5}] $b2
            draw via2 [expr {$xc - 0.5}] $b1 [expr {$xc + 0.5}] $b2
            incr k
        }
    }
    set ystack [expr {$row_top - 2 * $rows * $hy}]
    set ymid_top [expr {$row_top - $hy - $l / 2.0 - 0.055}]
    draw metal3 [expr {$xc - 0.5}] [expr {$ystack - 0.6}] [expr {$xc + 0.5}] $ymid_top
    vias [expr {$xc - 0.5}] [expr {$ystack - 0.6}] [expr {$xc + 0.5}] [expr {$ystack + 0.4}] 3 4

    # line segments and buses
    draw metal5 $x0 -$line_half [expr {$xin + $bus_width + 0.5}] $line_half
    draw metal5 [expr {$xout - 0.5}] -$line_half [expr {$x0 + $width}] $line_half

    # bypass switch
    set ye [expr {$ystack - 1.2 - $ehy - 0.15}]
    lassign $s(mse) wf fl nf
    set half [expr {$nf * ($fl + 0.38) / 2.0}]
    lassign [nmos_switch ${name}_mse $xc $ye $s(mse) $xin [expr {$xc + $half + 0.1}] \
                 [expr {$xc - $half + ($fl + 0.38) - 0.1}] [expr {$xout + $bus_width}]] dbar sbar gbar
    draw metal3 $xin [lindex $dbar 1] [expr {$xin + $bus_width}] 1.0
    vias $xin -1.0 [expr {$xin + $bus_width}] 1.0 3 5
    draw metal3 $xout [lindex $sbar 1] [expr {$xout + $bus_width}] 1.0
    vias $xout -1.0 [expr {$xout + $bus_width}] 1.0 3 5
    draw metal1 $x0 [expr {$ye - 0.3}] [expr {$xc - $ehx}] [expr {$ye + 0.3}]

    # shunt arm on the axis
    set yr [expr {$ye - $ehy - 0.15 - 2.6}]
    set k 0
    set count [llength $s(r2)]
    foreach item $s(r2) {
        lassign $item sw sl
        set ys [expr {$yr - (2 * $k + 1) * $hy2}]
        resistor rppd ${name}_r2_$k $xc $ys $sw $sl
        if {$k > 0} {
            lassign [head_box $xc [expr {$ys + 2 * $hy2}] $w2 $l2 bottom] a1 b1 a2 b2
            lassign [head_box $xc $ys $w2 $l2 top] c1 d1 c2 d2
            draw metal2 $a1 $d1 $a2 $b2
        }
        incr k
    }
    set yr_bottom [expr {$yr - 2 * $count * $hy2}]
    draw metal1 [expr {$xc + $hx2}] [expr {$yr - $hy2 - 0.3}] [expr {$x0 + $width}] [expr {$yr - $hy2 + 0.3}]
    lassign [head_box $xc [expr {$yr - $hy2}] $w2 $l2 top] a1 b1 a2 b2
    vias [expr {$xc - 0.4}] $b1 [expr {$xc + 0.4}] $b2 2 4
    draw metal4 [expr {$xc - 0.5}] $b1 [expr {$xc + 0.5}] [expr {$ystack - 0.6}]

    # shunt switch
    set yh [expr {$yr_bottom - 1.6 - $mhy - 0.15}]
    lassign $s(msh) mwf mfl mnf
    set mhalf [expr {$mnf * ($mfl + 0.38) / 2.0}]
    lassign [nmos_switch ${name}_msh $xc $yh $s(msh) [expr {$xc - $mhalf - 0.1}] \
                 [expr {$xc + $mhalf + 0.1}] [expr {$xc - $mhalf + ($mfl + 0.38) - 0.1}] \
                 [expr {$xc + $mhalf - ($mfl + 0.38) + 0.1}]] d sb g
    source_tap $sb $xc $mhx 1
    draw metal1 [expr {$xc + $mhx}] [expr {$yh - 0.3}] [expr {$x0 + $width}] [expr {$yh + 0.3}]
    lassign [head_box $xc [expr {$yr_bottom + $hy2}] $w2 $l2 bottom] a1 b1 a2 b2
    draw via2 [expr {$xc - 0.4}] $b1 [expr {$xc + 0.4}] $b2
    draw metal3 [expr {$xc - 0.4}] [lindex $d 1] [expr {$xc + 0.4}] $b2

    # phase capacitor beside the shunt arm, top plate on the mid node
    if {[info exists s(cph)]} {
        lassign $s(cph) cw cl
        set cx [expr {$xc + $hx2 + 1.5 + $capw / 2.0}]
        set cy [expr {$yr - $capw / 2.0}]
        put cap_cmim ${name}_cph $cx $cy w $cw l $cl
        set ytm [expr {$yr + 1.3}]
        vias [expr {$xc - 0.5}] [expr {$ytm - 0.5}] [expr {$xc + 0.5}] [expr {$ytm + 0.5}] 4 6
        draw metal5 [expr {$xc - 0.5}] [expr {$ytm - 0.5}] [expr {$xc + 0.5}] [expr {$ytm + 0.5}]
        draw metal6 [expr {$xc - 0.9}] [expr {$ytm - 0.9}] [expr {$cx + 0.9}] [expr {$ytm + 0.9}]
        draw metal6 [expr {$cx - 0.9}] $cy [expr {$cx + 0.9}] [expr {$ytm + 0.9}]
        set xp [expr {$cx - $capw / 2.0}]
        vias [expr {$xp + 0.1}] [expr {$cy - $capw / 2.0 + 0.1}] [expr {$xp + 0.5}] [expr {$cy + $capw / 2.0 - 0.1}] 4 5
        draw metal4 [expr {$xp + 0.1}] [lindex $d 1] [expr {$xp + 0.9}] [expr {$cy + $capw / 2.0 - 0.1}]
        draw metal4 [expr {$xc + 0.6}] [lindex $d 1] [expr {$xp + 0.9}] [lindex $d 3]
        vias [expr {$xc + 0.6}] [lindex $d 1] [expr {$xc + 1.4}] [lindex $d 3] 3 4
    }

    # gate wiring
    set ybottom [expr {$yh - $mhy - 1.2}]
    set yg [expr {$ye - $ehy - 0.95}]
    set xg [expr {$xin + 0.5}]
    set xe [expr {[lindex $gbar 0] + 0.25}]
    gate_exit $gbar $xe $yg
    draw metal2 $xg $yg [expr {$xe + 0.25}] [expr {$yg + 0.5}]
    set top_gs [gate_resistor ${name}_rgs $xg $gate_top $s(rgs) gsg $s(gs)]
    draw metal2 [expr {$xg - 0.25}] [lindex $top_gs 1] [expr {$xg + 0.25}] [expr {$yg + 0.5}]
    gate_exit $g $xc $ybottom
    set top_gp [gate_resistor ${name}_rgp $xc $gate_top $s(rgp) gpg $s(gp)]
    draw metal2 [expr {$xc - 0.25}] [lindex $top_gp 1] [expr {$xc + 0.25}] [expr {$ybottom + 0.5}]

    return [list $width [expr {$ybottom - 1.0}]]
}

# ---------------------------------------------------------------- chain
proc build_chain {} {
    global sections section bleed row_top line_half ground_top cell_top strap_half
    global gate_top cell_bottom chain_end

    # bleed resistor, top head_box on rfin, bottom head_box on the ring
    lassign $bleed w l
    lassign [res_half $w $l] hx hy
    set xbleed 2.2
    set ybleed [expr {$row_top - $hy}]
    resistor rhigh bleed $xbleed $ybleed $w $l
    lassign [head_box $xbleed $ybleed $w $l top] a1 b1 a2 b2
    vias $a1 $b1 $a2 $b2 2 5
    draw metal5 [expr {$xbleed - 0.5}] $b1 [expr {$xbleed + 0.5}] 0
    set ya [expr {$ybleed - $l / 2.0 - 0.38}]
    set yb [expr {$ybleed - $l / 2.0 - 0.1}]
    draw metal1 [expr {$xbleed - $w / 2.0 - 0.6}] $ya [expr {$xbleed + $w / 2.0 + 0.6}] $yb
    draw metal5 0 -$line_half 4.0 $line_half
    port_label rfin metal5 0.5 0

    set x 4.0
    set bounds [list 0.0 $x]
    foreach name $sections {
        array set s $section($name)
        if {$s(kind) eq "pi"} {
            lassign [pi_section $name $x] width depth
        } else {
            lassign [t_section $name $x] width depth
        }
        set x [expr {$x + $width}]
        lappend bounds $x
        set gate_top [expr {min($gate_top, $depth)}]
    }
    set chain_end $x
    return $bounds
}

# First pass sizes the chain, second pass draws it.
set drawing 0
set gate_top 0.0
set cell_bottom 0.0
build_chain
set gate_depth [expr {$gate_top}]
set rhigh_height 0.0
foreach name $sections {
    array set s $section($name)
    set rhigh_height [expr {max($rhigh_height, 2 * [lindex [res_half {*}$s(rgs)] 1], 2 * [lindex [res_half {*}$s(rgp)] 1])}]
}

set drawing 1
set rail 2.0
set gate_top [expr {$gate_depth - $rhigh_height}]
set cell_bottom [expr {$gate_top - $rail}]
load att_chain
set keep_gate_top $gate_top
set bounds [build_chain]
set gate_top $keep_gate_top

# ---------------------------------------------------------------- ground
# Metal1 under the line, a rail along the bottom, straps at every boundary.
draw metal1 0 $row_top $chain_end $ground_top
draw metal1 0 $cell_bottom $chain_end $gate_top
foreach xb $bounds {
    draw metal1 [expr {max(0, $xb - $strap_half)}] $cell_bottom \
        [expr {min($chain_end, $xb + $strap_half)}] $ground_top
}
port_label vss metal1 0.5 [expr {$cell_bottom + 1.0}]
draw metal5 [expr {$chain_end - 1.0}] -$line_half $chain_end $line_half
port_label rfout metal5 [expr {$chain_end - 0.5}] 0

select top cell
writeall force
gds write ../att_chain_magic.gds
quit -noprompt
