* lna_core flattened as extraction writes it, cut to the bias feed
.subckt lna_core pad src tank out iref en vdd vss
xrfeed xbias_vg gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
xcex gate src sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
.ends
