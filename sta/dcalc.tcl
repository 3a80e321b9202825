# Delay calculation at listed points

foreach liberty_file $liberty_files {
  read_liberty $liberty_file
}
read_verilog $verilog_file
link_design $top

# report each point's arc at its input slew and output load
set points [open $points_file r]
while { [gets $points line] >= 0 } {
  if { [llength $line] != 5 } {
    error "$points_file line \"$line\" is not ID FROM_PIN TO_PIN SLEW LOAD"
  }
  lassign $line id from_pin to_pin slew load
  set_input_transition $slew [get_ports $from_pin]
  set_load $load [get_ports $to_pin]
  puts "opvert point $id"
  report_dcalc -from u1/$from_pin -to u1/$to_pin -digits 6
}
close $points

puts "opvert done"
