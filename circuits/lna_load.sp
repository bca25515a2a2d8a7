.subckt lna_load tank out vdd vss

* de-q resistor across ld, 4.3 kohm, so the loaded tank q is near 3.6
xrdq tank vdd vss sky130_fd_pr__res_high_po w=1 l=12

* tuning cap, 0.21 pf beside the 0.62 pf that ld puts on the tank
xctune tank vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output dc block, keeps the mixer's 2 kohm off the supply
xcout tank out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends lna_load
