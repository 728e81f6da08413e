# Final timing and power of sustileclock_ctrl

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

proc section {path title} {
    set file [open $path a]
    puts $file "== $title"
    close $file
}

# Slack of every path group, one corner at a time
if {$::env(REPORT) eq "timing"} {
    set path $::env(REPORTS_DIR)/7_timing.rpt
    close [open $path w]
    foreach scene {slow fast} {
        section $path "setup $scene"
        report_checks -path_delay max -scenes $scene -format slack_only >> $path
        section $path "hold $scene"
        report_checks -path_delay min -scenes $scene -format slack_only >> $path
    }
    section $path "constraint checks"
    check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks -multiple_clock >> $path
    foreach scene {slow fast} {
        section $path "worst setup path $scene"
        report_checks -path_delay max -scenes $scene -format full_clock_expanded -digits 1 >> $path
        section $path "worst hold path $scene"
        report_checks -path_delay min -scenes $scene -format full_clock_expanded -digits 1 >> $path
    }
}

# Vectorless power: inputs toggle in one clock cycle of ten, registers propagate it
if {$::env(REPORT) eq "power"} {
    set path $::env(REPORTS_DIR)/7_power.rpt
    close [open $path w]
    set_power_activity -input -activity 0.1 -duty 0.5
    section $path "power typical"
    report_power -digits 6 >> $path
}
