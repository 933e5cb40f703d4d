# The cells that rtl/wake_sequencer.sv instantiates by hand stay as written: remove_buffers,
# repair_design and repair_timing leave them (and their sizes) alone. Their supply pins are
# connected first, because global_connect skips a cell marked do-not-touch.
set hand_cells [get_cells {u_awake u_run u_run_b u_clear u_clock_gate}]
if { [llength $hand_cells] != 5 } {
  error "keep_cells.tcl: expected the 5 hand-instantiated cells, found [llength $hand_cells]"
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $hand_cells
