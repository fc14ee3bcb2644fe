# Skip the resize step's buffering and sizing

# Run as PRE_RESIZE_TCL. The resize step calls repair_design with no switch to turn it
# off, and repair_design stops on a library with no buffer cell. The slice must keep
# every cell as written, so the helper becomes a no-op for this step.
proc repair_design_helper { } {
  puts "repair_design skipped: the column slice keeps its cells as written"
}
