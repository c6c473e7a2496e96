# window.tcl  the converter's window of A against the falling edge of CLK in OpenSTA
# CLK is high for precharge in the first half of each 10 ns cycle and falls at 5 ns.
# A is launched DELAY ns after a falling edge; the next falling edge comes 10 ns later.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design converter_top
create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]
set_input_delay -clock clk -clock_fall $::env(DELAY) [get_ports a_in]
report_checks -path_delay min_max -to [get_pins u0/A] -digits 3
exit
