.subckt lna_input pad gate src drain vss

* dc block, 5.1 pf or 10 x ctot, so its spread barely moves the match.
* top plate on gate, so that the bottom plate's 50 ff to substrate loads the pad side
xcin1 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin2 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin3 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin4 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* added gate-source cap, 18 ff. the drawn gate wiring adds 43 ff of its own to src, and
* the model reads ctot as 409 ff at tt. kept small, since a larger ctot needs a larger ls,
* which brings more capacitance to src and more noise from m1
xcex gate src sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* m1, 88 fingers of 2.75/0.3 at 5.8 ua each: gm 9.3 ms at tt (model testbench), cgs 0.33 pf
* (make gmid).
* fingers of 2.75 um keep the gate poly at 0.42 ohm. source strips on the island edges
* and between pairs, so 46 src strips and 44 x strips
xm1_01 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_02 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_03 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_04 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_05 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_06 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_07 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_08 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_09 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_10 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_11 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_12 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_13 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_14 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_15 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_16 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_17 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_18 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_19 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_20 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_21 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21
xm1_22 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=4 ad=1.6 as=1.67 pd=1.16 ps=1.21

* src damper, two sections
* the spiral's own capacitance resonates ls near 3.5 ghz, above which src is capacitive and
* the gate shows negative resistance. the first section holds src resistive above 3 ghz, the
* second around ls's resonance, which falls to 2.8 ghz with its shunt capacitance at 1.5 times
* the estimate. together with rout they keep k from the pad above 2 at that crossing (make
* crossings). a single section that does the same costs more, since its capacitor must pass
* 2.8 ghz and so also loads src at 915 mhz. the second section is 200 ohm with 1.9 pf since the
* core's current rose by 19%, which took k from the pad to 0.06 at ff_cold with 300 ohm and 1 pf
xrdamp src damp sky130_fd_pr__res_generic_po w=2 l=4.1
xcdamp damp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=32
xrdamp2 src damp2 sky130_fd_pr__res_generic_po w=2 l=8.2
xcdamp2 damp2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_input
