# Skip clock tree synthesis

# Run as PRE_CTS_TCL. The slice has no clock net, and clock_tree_synthesis stops on a
# library with no clock buffer, so the step writes the placed design on unchanged.
puts "clock_tree_synthesis skipped: the column slice has no clock net"
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
