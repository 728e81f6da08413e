# Timing of the synthesised sustileclock_ctrl

source $::env(SCRIPTS_DIR)/load.tcl
load_design 1_synth.odb 1_synth.sdc

proc section {path title} {
    set file [open $path a]
    puts $file "== $title"
    close $file
}

# Start the report
set path $::env(REPORTS_DIR)/1_timing.rpt
close [open $path w]

# Setup slack of every path group, one corner at a time
foreach scene {slow fast} {
    section $path "setup $scene"
    report_checks -path_delay max -scenes $scene -format slack_only >> $path
}

# Constraint checks
section $path "constraint checks"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks -multiple_clock >> $path

# Count the cells and sum their area
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
section $path "cells"
set file [open $path a]
puts $file "cells $cells"
puts $file [format "area_um2 %.4f" $area]
close $file

# Worst setup path at each corner
foreach scene {slow fast} {
    section $path "worst setup path $scene"
    report_checks -path_delay max -scenes $scene -format full_clock_expanded -digits 1 >> $path
}
