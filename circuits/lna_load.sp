.subckt lna_load tank out vdd vss

* de-q resistor across ld, 1.8 kohm, so the loaded tank q is near 2.6
xrdq tank vdd vss sky130_fd_pr__res_high_po w=1 l=4.4

* tuning cap
xctune tank vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* output dc block, keeps the mixer's 2 kohm off the supply
xcout tank out sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends lna_load
