.subckt lna_bias iref en gate vcas vdd vss

* replica mirror
* mc is a self-biased cascode rather than a diode on iref. a diode stack puts the iref pin
* at 1.61 v at ss_cold, while this one holds it at vgs of mr plus the 0.4 v across rshift.
* vcas sits 0.4 v above vg, so m1 and mr both see about 0.35 v of vds
xrshift iref vg vss sky130_fd_pr__res_high_po w=0.35 l=40
* one finger of m2
xmc vg iref replica vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* two fingers of 2.29 um against m1's 88 of 2.75 um, ratio 52.8, so the core draws 1.2 times what
* 44 matched fingers would. narrower rather than fewer, since the same bin of the model covers both
* widths. the drain is shared between them, and dummies each side give the fingers the average
* diffusion stress of m1's (mirror testbench)
xmr replica vg vss vss sky130_fd_pr__nfet_01v8 w=4.58 l=0.3 nf=2 ad=0.664 as=1.328 pd=0.58 ps=1.16

* cascode bias filter
xrcas iref vcas vss sky130_fd_pr__res_high_po w=1 l=30

* feed to the gate, 100 kohm
xrfeed vg gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

* decoupling, 0.8 pf each
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* enable buffer
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xinv_buf_n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_buf_p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* power-down switches, the iref one sinks the 10 ua reference at under 12 mv
xoff_vg vg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_iref iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one-shot timing
* 300 kohm and 2.6 pf give a pulse of 420 ns at tt, 310 to 570 ns over the corners (oneshot
* testbench, schematic), which leaves ss_cold 300 ns of bypass after the boost window.
* the boost window uses the same resistor type with 0.44 of the capacitance (160 ns at tt),
* so the two track. reset switches empty both capacitors in power-down
xrtime enbuf ramp vss sky130_fd_pr__res_high_po w=0.35 l=300
xctime ramp vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xreset ramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrprecharge enbuf pramp vss sky130_fd_pr__res_high_po w=0.35 l=230
xcprecharge pramp vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xpreset pramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp detectors, long channel to limit crossbar current on the slow ramps
xlate_n late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate_p late ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdone_n done late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdone_p done late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xearly_n early pramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xearly_p early pramp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* bypass control, high in power-down and during the pulse
xbyp_n1 bypass enbuf byp_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbyp_n2 byp_stack done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbyp_p1 bypass enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbyp_p2 bypass done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbypass_inv_n bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_inv_p bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge control, low while enabled and early is high
xpre_n1 precharge_b enbuf pre_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpre_n2 pre_stack early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpre_p1 precharge_b enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpre_p2 precharge_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* rfeed bypass
* a transmission gate, because a lone nfet with 0.9 v of gate drive is near cut-off at ss_cold.
* the pfet at twice the width also halves the step that charge injection leaves on the gate
* (0.3 mv at tt). both are drawn in fingers of 2 um under the ring beside rfeed, at the gate
* bus's fed end, so that the gate never enters the bias channel
xbypass_n vg bypass gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbypass_p vg bypass_b gate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* start-up boost
* during the window rboost feeds vg from vdd, and five extra fingers of mr's size sink
* the boost, so vg heads for a level near its final one rather than for vdd. the core current
* then stays close to its final value, and little is left for the replica to settle once the
* window closes. vcas still has no precharge, since the window is long enough for the
* reference and rshift to fill it
* l=0.3, since a 0.15 um switch leaks into vg at ff_hot and the core multiplies that by 53
xboost_p boost precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 21 kohm, which with the switch's 3.5 kohm gives about 45 ua at the end of the window at tt
xrboost boost vg vss sky130_fd_pr__res_high_po w=0.35 l=20
* five fingers each as wide as mr, so they and mr carry about (10 + 45)/6 ua each during the window
xsink vg vg sink vss sky130_fd_pr__nfet_01v8 w=22.9 l=0.3 nf=5 ad=3.99 as=3.99 pd=28.93 ps=28.93
* about 10 mv across it at the 45 ua of the sinks
xsink_on sink early vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lna_bias
