# worst slack of the routed design at the slow and fast corners, 5 % derate
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(TUNE_RESULTS)

define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(TUNE_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
  puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
}
