# Links between TEWA cells

# Lift dont_touch once no later step can buffer a net, so that antenna repair
# after detailed routing can add diodes to the links
set links 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isDoNotTouch] } {
    $net setDoNotTouch 0
    incr links
  }
}
puts "release_links: dont_touch lifted from $links nets"
