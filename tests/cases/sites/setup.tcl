# ============================================================================
# setup.tcl  kit LEFs, site LEF and netlist
# ============================================================================
set case_dir   [file dirname [file normalize [info script]]]
set repo_dir   [file normalize [file join $case_dir .. .. ..]]
set kit_lef    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]

read_lef     [file join $kit_lef sg13g2_tech.lef]
read_lef     [file join $kit_lef sg13g2_stdcell.lef]
read_lef     [file join $repo_dir lef jotile_site.lef]
read_verilog [file join $case_dir top.v]
link_design  top

# ----------------------------------------------------------------------------
# Row listing
# ----------------------------------------------------------------------------
# Every listing ends with a ROWS count line so that a truncated log is caught.
proc list_rows {} {
  set block [ord::get_db_block]
  puts "DBU [$block getDefUnits]"
  set count 0
  foreach row [$block getRows] {
    set site [$row getSite]
    lassign [$row getOrigin] x y
    puts [format "ROW %s %s %s %d %d %d" [$row getName] [$site getName] \
      [$row getOrient] $x $y [$site getHeight]]
    incr count
  }
  puts "ROWS $count"
}
