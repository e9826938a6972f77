# tmctl slack at the slow and fast corners

set results $::env(TMCTL_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# read the routed design and the flow's own extraction
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(TMCTL_SDC)

# print the worst slack of each corner
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -$side -corner $corner]
        puts [format "slack %s %s %.4f" $check $corner $slack]
    }
}

# list what is left unconstrained
check_setup -verbose -unconstrained_endpoints

# print the worst paths for the log
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
