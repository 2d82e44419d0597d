# ----------------------------------------------------------------------------
# switch.tcl  one 240 um bypass switch, drawn for its Coff
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/switch.tcl

file mkdir build/layout
cd build/layout
load att_switch -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ---------------------------------------------------------------- device
# The generator takes the finger width (240 um over 96 fingers) and gives 97
# Metal1 strips 0.26 um wide at a 0.51 um pitch, drains on the even ones.
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos xmse w 2.5 l 0.13 nf 96 guard 1 conn_gates 1 \
    viadrn -30 viasrc +30

set pitch  0.51
set first  0.38
set strip  0.26
set count  97
set right  [expr {$first + ($count - 1) * $pitch + $strip}]

# ---------------------------------------------------------------- drain and source
# The generator joins the gates on Metal2 along the bottom and puts Metal2 on
# the top third of each drain strip and the bottom third of each source strip
# (viadrn -30, viasrc +30). Full-length Metal2, or Metal3 run along the
# fingers, would double the drain to source capacitance. Drains leave on
# Metal3 up to a bus above the guard ring, sources down to one below.
for {set i 0} {$i < $count} {incr i} {
    set x1 [expr {$first + $i * $pitch}]
    set x2 [expr {$x1 + $strip}]
    if {$i % 2 == 0} {
        rect via2   $x1 2.3  $x2 2.92
        rect metal3 $x1 2.92 $x2 4.6
    } else {
        rect via2   $x1 0.76 $x2 1.38
        rect metal3 $x1 -1.2 $x2 0.76
    }
}
rect metal3 $first 4.6 $right 5.4
rect metal3 $first -2.0 $right -1.2

# ---------------------------------------------------------------- gate
rect metal2 -2.0 0.27 0.6 0.47

# ---------------------------------------------------------------- ports
rect metal3 -2.0 4.6 $first 5.4
rect metal3 -2.0 -2.0 $first -1.2
foreach {name layer x1 y1 x2 y2 index} {
    in  metal3 -2.0  4.6  -1.2 5.4  1
    gsg metal2 -2.0  0.0  -1.2 0.8  2
    out metal3 -2.0  -2.0 -1.2 -1.2 3
    vss metal1 -0.5  1.0  0.1  2.0  4
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $index
}

select top cell
writeall force
gds write att_switch.gds

# ---------------------------------------------------------------- schematic
# The match needs the schematic, which is the bypass switch of att_pi8.
set spice [open att_switch.sp w]
puts $spice ".subckt att_switch in gsg out vss"
puts $spice "XMSE in gsg out vss sg13_lv_nmos w=240u l=0.13u ng=96"
puts $spice ".ends att_switch"
close $spice
quit -noprompt
