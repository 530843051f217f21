# usage: sta -no_init -exit sta/read_mapped.tcl with LIBERTY, NETLIST and TOP in the environment
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)
report_checks -unconstrained -format end
puts "read_mapped: linked [llength [get_cells *]] cells"
