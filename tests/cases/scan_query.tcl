# Reads the scan flop's Liberty back through OpenSTA and prints the scan signal type that OpenSTA takes
# from the test_cell group for every pin, and from the cell itself. The library comes from the environment.
read_liberty $::env(EMBERLIB_LIBERTY)
set cell [get_lib_cells */sg13g2_sdfbbp_1]
set test [sta::LibertyCell_test_cell $cell]
if {$test eq "NULL"} {
    puts "no test_cell"
} else {
    foreach pin {CLK D RESET_B SCD SCE SET_B Q Q_N} {
        puts "test $pin [sta::LibertyPort_scan_signal_type [sta::LibertyCell_find_liberty_port $test $pin]]"
    }
}
report_lib_cell sg13g2_sdfbbp_1
