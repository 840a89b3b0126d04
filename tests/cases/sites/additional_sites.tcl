# ============================================================================
# additional_sites.tcl  CoreSite rows with JotileSite as additional site
# ============================================================================
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The refusal is caught, so the rows left in the block can still be listed.
set status [catch {
  initialize_floorplan -site CoreSite -additional_sites JotileSite \
    -die_area {0 0 60 60} -core_area {10 10 50 50}
} message]
puts "FLOORPLAN $status $message"

list_rows
