# Reads the negative-enable latch's Liberty back through OpenSTA and lists its arcs with their edges.
# The library comes from the environment.
read_liberty $::env(EMBERLIB_LIBERTY)
report_lib_cell sg13g2_dllrq_1
