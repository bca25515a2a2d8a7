.subckt lna_input pad gate src drain vss

* dc block, 5.1 pf or 8.5 x ctot, so its spread barely moves the match.
* top plate on gate, so that the bottom plate's 50 ff to substrate loads the pad side
xcin1 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin2 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin3 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin4 gate pad sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* added gate-source cap, 0.15 pf or 25% of ctot (0.59 pf with cgs and miller cgd)
xcex gate src sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* m1, 44 fingers of 5.5/0.3 at 10 ua each: gm/id 19, gm 8.4 ms, cgs 0.33 pf (make gmid)
* source shared in the middle of each pair to keep src light
xm1_01 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_02 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_03 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_04 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_05 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_06 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_07 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_08 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_09 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_10 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_11 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_12 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_13 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_14 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_15 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_16 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_17 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_18 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_19 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_20 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_21 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
xm1_22 drain gate src vss sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=3.19 as=3.19 pd=12.16 ps=1.16
.ends lna_input
