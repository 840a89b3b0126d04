# ============================================================================
# hybrid_rows.tcl  rows from the JotileRows row pattern
# ============================================================================
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set status [catch {
  initialize_floorplan -site JotileRows \
    -die_area {0 0 60 60} -core_area {10 10 50 50}
} message]
puts "FLOORPLAN $status $message"

list_rows
