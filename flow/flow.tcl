#!/usr/bin/env tclsh
# sustileclock_ctrl through the stock flow

set flow_dir [file dirname [file normalize [info script]]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/flow.tcl WORK_DIR"
    exit 2
}
if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
    puts stderr "flow: FLOW_HOME does not hold the OpenROAD flow"
    exit 1
}
set work [file normalize [lindex $argv 0]]
file mkdir $work

# Run on eight threads unless FLOW_CORES says otherwise, whatever the machine, because the router's
# result depends on its thread count. Eight is the number of cores that CI is aimed at; on a machine
# with fewer the threads share them and the result stays the same. The bench's environment holds OMP_NUM_THREADS=1 for the
# simulators, so it is set here too.
set cores 8
if {[info exists ::env(FLOW_CORES)]} {
    set cores $::env(FLOW_CORES)
}
set ::env(OMP_NUM_THREADS) $cores

# Let idle threads sleep rather than spin, which costs CPU and changes no result
set ::env(OMP_WAIT_POLICY) PASSIVE
puts "flow: $cores threads"

# Yosys's ABC hangs where TERM is unset and TMPDIR is long
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
    set ::env(TERM) xterm
}

set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$work \
              NUM_CORES=$cores]

proc run {label log args} {
    set started [clock milliseconds]
    puts "flow: $label"
    flush stdout
    if {[catch {exec {*}$args >& $log} message]} {
        puts stderr "flow: $label failed, see $log"
        exit 1
    }
    puts [format "flow: %s done in %.1f min" $label [expr {([clock milliseconds] - $started) / 60000.0}]]
    flush stdout
}

# Run the stages
foreach stage {synth floorplan place cts route finish} {
    run $stage $work/$stage.log {*}$make $stage
}

# Report timing at both corners, then power at the typical Liberty
run "timing at slow and fast" $work/timing.log {*}$make run RUN_SCRIPT=$flow_dir/report.tcl \
    RUN_LOG_NAME_STEM=7_1_timing REPORT=timing
run "power at typical" $work/power.log {*}$make run RUN_SCRIPT=$flow_dir/report.tcl \
    RUN_LOG_NAME_STEM=7_2_power REPORT=power CORNER=TC CORNERS=
