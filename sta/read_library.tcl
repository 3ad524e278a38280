# Longest path of a mapped netlist
# Call: LIBERTY=kit.lib NETLIST=mapped.v TOP=module sta -no_init -no_splash -exit sta/read_library.tcl

foreach name {LIBERTY NETLIST TOP} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: environment variable $name is not set"
    exit 1
  }
}

# Read the library and the netlist
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# Drive and load the ports with the library's inverter
set inverter [lindex [get_lib_cells -quiet */*inv_1] 0]
if {$inverter eq ""} {
  puts "Error: no inv_1 cell in $::env(LIBERTY)"
  exit 1
}
foreach pin [get_lib_pins -of_objects $inverter] {
  set direction([get_property $pin direction]) $pin
}
set_driving_cell -lib_cell [get_name $inverter] -pin [get_name $direction(output)] [all_inputs]
set_load [get_property $direction(input) capacitance] [all_outputs]

# Report the longest path
report_checks -unconstrained -path_delay max -fields {slew cap input_pins} -digits 4
set ends [find_timing_paths -unconstrained -path_delay max]
if {[llength $ends] == 0} {
  puts "Error: no path found"
  exit 1
}
set end [lindex $ends 0]
set arrival [get_property [lindex [get_property $end points] end] arrival]
set unit "[sta::unit_scale_abbreviation time][sta::unit_suffix time]"
puts "longest path: [get_full_name [get_property $end startpoint]] to\
  [get_full_name [get_property $end endpoint]], [format %.4f $arrival] $unit"
