# worst delays of a routed block between pairs of ports or pins at one corner, with its parasitics,
# for each edge at the first; run by python3 -m qugdi.blocks with QUGDI_ODB, QUGDI_SPEF, QUGDI_SDC,
# QUGDI_LIBERTY and QUGDI_PAIRS
foreach library $::env(QUGDI_LIBERTY) {
  read_liberty $library
}
read_db $::env(QUGDI_ODB)
read_spef $::env(QUGDI_SPEF)
read_sdc $::env(QUGDI_SDC)

proc terminal {name} {
  set port [get_ports -quiet $name]
  if {[llength $port] == 1} {
    return $port
  }
  set pin [get_pins -quiet $name]
  if {[llength $pin] != 1} {
    puts "no port or pin $name"
    exit 1
  }
  return $pin
}

# the difference of two arrivals on one path, so that the ports' own delays drop out
proc arrival {points name} {
  foreach point $points {
    if {[get_full_name [get_property $point pin]] eq $name} {
      return [get_property $point arrival]
    }
  }
  puts "the path does not pass $name"
  exit 1
}

foreach {from to} $::env(QUGDI_PAIRS) {
  set start [terminal $from]
  set end [terminal $to]
  foreach edge {rise fall} {
    # an input port starts a path, and only -rise_from and -fall_from choose its edge
    set through [expr {[llength [get_ports -quiet $from]] ? "from" : "through"}]
    set paths [find_timing_paths -${edge}_$through $start -through $end -path_delay max -group_path_count 1]
    if {[llength $paths] != 1} {
      puts "no $edge path from $from to $to"
      exit 1
    }
    set points [get_property [lindex $paths 0] points]
    set delay [expr {[arrival $points $to] - [arrival $points $from]}]
    puts [format "delay %s %s %s %.4f" $from $to $edge $delay]
  }
}
