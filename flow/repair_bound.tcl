# Setup repair bounded by count

# The stock helper gives repair_timing no iteration limit. A design that meets timing never comes
# near the bound, and a badly constrained one stops with its slack reported instead of buffering
# for hours.
if {[info procs stock_repair_timing_helper] eq ""} {
    rename repair_timing_helper stock_repair_timing_helper
    proc repair_timing_helper {args} {
        stock_repair_timing_helper -max_iterations $::env(REPAIR_ITERATIONS) {*}$args
    }
}
