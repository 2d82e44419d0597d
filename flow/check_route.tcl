# ----------------------------------------------------------------------------
# check_route.tcl  timing, route and area of the routed sequencer
# ----------------------------------------------------------------------------

set results $::env(CHECK_RESULTS)

read_liberty $::env(CHECK_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(CHECK_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---------------------------------------------------------------- timing
report_parasitic_annotation
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Worst slack of the paths from the code bus, for its setup and hold to clk
foreach kind {max min} {
    set worst ""
    foreach path [find_timing_paths -from [get_ports {code[*]}] -path_delay $kind \
                      -group_path_count 100 -endpoint_path_count 1] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    puts [format "code slack %s %.4f" $kind $worst]
}

# ---------------------------------------------------------------- route
# A net with two or more terminals and no wire is unrouted.
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
puts "antenna_violations [check_antennas]"

# ---------------------------------------------------------------- area
set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]
set core   [$block getCoreArea]
set cells  0
set area   0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
puts [format "die_area_um2 %.2f"  [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
puts [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts [format "cell_area_um2 %.2f" [expr {$area / $micron / $micron}]]
puts "cells $cells"
