# Links between TEWA cells

# Mark every net that a TEWA cell drives as dont_touch, so that no repair step
# buffers the neighbour links or the precharge lines and the router draws them as written
set links 0
foreach instance [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $::env(TEWA_CELLS) [[$instance getMaster] getName]] < 0 } {
    continue
  }
  foreach pin [$instance getITerms] {
    set net [$pin getNet]
    if { $net ne "NULL" && [$pin isOutputSignal] && ![$net isDoNotTouch] } {
      $net setDoNotTouch 1
      incr links
    }
  }
}
puts "keep_links: $links nets driven by TEWA cells are dont_touch"
if { $links == 0 } {
  error "keep_links: no net is driven by a TEWA cell"
}
