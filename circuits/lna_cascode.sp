.subckt lna_cascode drain x vcas vss

* m2, 44 fingers of 3/0.15: gm/id 17, gm 7.6 ms, cgd 32 ff on the tank (make gmid)
* drain shared in the middle of each pair
xm2_01 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_02 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_03 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_04 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_05 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_06 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_07 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_08 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_09 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_10 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_11 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_12 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_13 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_14 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_15 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_16 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_17 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_18 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_19 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_20 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_21 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xm2_22 drain vcas x vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
.ends lna_cascode
