.subckt lna_bias iref en gate vcas vdd vss

* cascode replica, one finger of m2
xmc iref iref vg vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input replica, one finger of m1
xmr vg vg vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.3 nf=1 ad=1.6 as=1.6 pd=11.58 ps=11.58

* cascode bias filter
xrcas iref vcas vss sky130_fd_pr__res_high_po w=1 l=30

* feed to the gate
xrfeed vg gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=17

* decoupling
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends lna_bias
