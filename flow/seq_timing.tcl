set results $::env(SEQ_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
source $::env(SEQ_SDC)

# An endpoint without a constraint would leave its path out of the slack.
# check_setup returns 1 when it finds nothing.
set clean [check_setup -verbose]
puts "seq_timing check_setup problems [expr {$clean ? 0 : 1}]"

foreach corner {slow fast} {
    puts [format "seq_timing %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "seq_timing %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
