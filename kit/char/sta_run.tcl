# Run inside OpenROAD (openroad -no_init -exit) or OpenSTA (sta -no_init -exit) by kit/char/sta.tcl.
# Environment: ZV_LIBS (Liberty files), ZV_VERILOG, ZV_TOP, ZV_LEFS (empty for plain sta).
foreach lef $::env(ZV_LEFS) { read_lef $lef }
foreach lib $::env(ZV_LIBS) { read_liberty $lib }
read_verilog $::env(ZV_VERILOG)
link_design $::env(ZV_TOP)
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
puts "zv7t_sta_done"
