# Cell delays of a small netlist in OpenSTA under a derate file
# The caller sets fresh_library, netlist, top, derate_file, slew, load and digits.

read_liberty $fresh_library
read_verilog $netlist
link_design $top

# every cell between ports, on one grid point
create_clock -name clk -period 10000 [get_ports clk]
set_clock_transition $slew [get_clocks clk]
set_input_transition $slew [all_inputs -no_clocks]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_load -pin_load $load [all_outputs]

puts "fuage: sourcing $derate_file"
source $derate_file
puts "fuage: sourced $derate_file"

foreach port [all_outputs] {
  foreach path_delay {max min} {
    foreach edge {rise fall} {
      report_checks -path_delay $path_delay -${edge}_to $port -format full -digits $digits \
        -fields {slew cap input_pins}
    }
  }
}
