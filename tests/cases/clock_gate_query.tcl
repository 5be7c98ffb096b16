# Reads a clock gate's Liberty back through OpenSTA. OpenSTA checks the statetable's inputs and rows as
# it reads (a wrong name or value is a warning), lists the internal pin the statetable drives, and
# holds the gated clock at 0 when the enable is tied low only for a cell whose pins carry
# clock_gate_enable_pin and clock_gate_clock_pin. The library and netlist come from the environment.
read_liberty $::env(EMBERLIB_LIBERTY)
read_verilog $::env(EMBERLIB_NETLIST)
link_design clock_gate_top
set_case_analysis 0 [get_ports enable]
report_constant [get_pins gate/GCLK]
report_lib_cell sg13g2_lgcp_1
