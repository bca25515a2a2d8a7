.subckt lna_decap vdd vss

* damping resistor, 2 ohm
* sets the q of the decoupling against the bond wires. with 1 nh in vdd and 0.6 nh in vss a
* nearly lossless 100 pf rings near 400 mhz and takes k from the pad to 0.2 at ff_cold, while
* 2 to 3 ohm keeps it above 1.8 (ideal capacitors beside the extracted core). the contacts add
* about 0.2 ohm and the mos channel about 0.4 ohm that no simulation sees
* one sheet along the dec bus, 110 um wide, with four columns of contacts in each head
xrdec vdd dec sky130_fd_pr__res_generic_po w=110 l=4.5

* mos decoupling, 78.8 pf: ten rows of 22 fingers of 11.3/4 at 7.93 ff/um2,
* source and drain strips 0.29 um wide, the two outer ones counted as source
xdec_01 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_02 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_03 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_04 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_05 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_06 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_07 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_08 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_09 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56
xdec_10 vss dec vss vss sky130_fd_pr__nfet_01v8 w=248.6 l=4 nf=22 ad=36.047 as=39.324 pd=6.38 ps=29.56

* mim over the rows, 21.4 pf: top plate on vss, bottom plate on dec between the gate bars
xcdec_1 vss dec sky130_fd_pr__cap_mim_m3_1 w=92.04 l=11.2
xcdec_2 vss dec sky130_fd_pr__cap_mim_m3_1 w=92.04 l=23.23
xcdec_3 vss dec sky130_fd_pr__cap_mim_m3_1 w=92.04 l=23.23
xcdec_4 vss dec sky130_fd_pr__cap_mim_m3_1 w=92.04 l=23.23
xcdec_5 vss dec sky130_fd_pr__cap_mim_m3_1 w=92.04 l=23.23
xcdec_6 vss dec sky130_fd_pr__cap_mim_m3_1 w=92.04 l=11.2
.ends lna_decap
