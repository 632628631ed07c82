# CTS builds the whole H-tree from the root's buffer, and every clock edge charges all of it. A leaf
# drives at most eight clock pins, which a buf_2 does within the outputs' window, and the root then
# carries 42 fF of leaf inputs instead of 0.27 pF.
set leaves [get_cells -filter "ref_name == sg13g2_buf_16" clkbuf_*_f_clk]
if { [llength $leaves] == 0 } {
  error "clock_leaves.tcl: no buf_16 leaves in the clock tree"
}
foreach leaf $leaves {
  replace_cell $leaf sg13g2_buf_2
}
puts "clock_leaves.tcl: [llength $leaves] clock leaves set to sg13g2_buf_2"

detailed_placement
check_placement -verbose
estimate_parasitics -placement
