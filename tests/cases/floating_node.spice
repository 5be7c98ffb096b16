* a storage node that only an off transistor and a capacitor touch
.subckt floating_node A VDD VSS
XN0 store A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
C0 store VSS 10f
.ends
