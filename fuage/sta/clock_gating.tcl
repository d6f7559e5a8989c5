# ICGx1 and the flop behind it in OpenSTA
# The caller sets library, netlist and top.

read_liberty $library
read_verilog $netlist
link_design $top

create_clock -name CK -period 1000 [get_ports CK]
# EN and SE are not ports of the tied netlist, hence -quiet
set_input_delay 200 -clock CK [get_ports -quiet {EN SE D}]
set_load 1.0 [get_ports QN]

foreach path_delay {max min} {
  puts "fuage: report_checks -to icg/ENA -path_delay $path_delay"
  report_checks -to icg/ENA -path_delay $path_delay
}

puts "fuage: report_disabled_edges"
report_disabled_edges
