.subckt lna_load tank out vdd vss

* de-q resistor across ld, 4.3 kohm, so the loaded tank q is near 3.6
xrdq tank vdd vss sky130_fd_pr__res_high_po w=1 l=12

* tuning cap, 0.21 pf beside the 0.62 pf that ld puts on the tank
xctune tank vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output dc block, keeps the mixer's 2 kohm off the supply
xcout tank outc sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* output series resistor, 20 ohm
* above 3 ghz the output is the tank's capacitance with almost no loss, so k from the pad fell
* below 1 with the real board inductor. the resistor gives the output port its own loss there,
* for 0.1 db of gain and 0.01 db of noise figure at 915 mhz
xrout outc out sky130_fd_pr__res_generic_po w=4.9 l=2
.ends lna_load
