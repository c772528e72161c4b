read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# detailed routing leaves its markers in the database, none when it is clean
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "no DRC markers of detailed routing in $::env(FLOW_ODB)"
}
puts "drc_markers [$category getMarkerCount]"

puts "antenna_nets [check_antennas]"

set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"
