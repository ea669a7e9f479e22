# Worst setup and hold slack of the routed sequencer at each Liberty corner
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -corner $corner -max]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -corner $corner -min]]
}
