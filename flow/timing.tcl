# run by openroad in the flow's results folder
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db 6_final.odb
read_sdc 6_final.sdc
foreach corner {slow fast} {
    read_spef -corner $corner 6_final.spef
}

# 5 % derate on cell and wire delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
    foreach {check type} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $type]
        puts [format "slack %s %s %.4f" $corner $check [expr {$slack * 1e9}]]
    }
}
report_checks -path_delay min_max -group_path_count 1 -format end
