# report the A to X arc inside the tables and beyond both axes
read_liberty $env(LIBERTY)
read_verilog [file join [file dirname [info script]] isolation_buffer.v]
link_design top
foreach {slew load} {0.8 0.08 2.0 0.3} {
  set_input_transition $slew [get_ports a]
  set_load $load [get_ports x]
  report_dcalc -from [get_pins u1/A] -to [get_pins u1/X] -digits 8
}
