* package with the bond wire and lead inductances of the corner (pkg_pad, pkg_vdd, pkg_vss in henry)
* the crossings configuration includes this file ahead of the testbench, and ngspice keeps
* the first definition of a subcircuit, so this one stands in for the ideal one in benches/board.sp.
* the inductances are left out of the parameter list, since a default there would shadow the corner's
.subckt board_package pad_board pad_chip vdd_board vdd_chip vss_chip
lpad pad_board pad_chip {pkg_pad}
lvdd vdd_board vdd_chip {pkg_vdd}
lvss vss_chip 0 {pkg_vss}
.ends board_package
