.subckt lna_decap vdd vss

* damping resistor, 2 ohm
* sets the q of the decoupling against the bond wires: with 1 nh in vdd and 0.6 nh in vss a
* lossless 100 pf rings near 400 mhz and takes k from the pad to 0.2 at ff_cold, while 1.5 to
* 3 ohm keeps it above 1.8 (bench with the package, extracted core)
xrdec vdd dec sky130_fd_pr__res_generic_po w=25 l=1

* mos decoupling, 100 pf: 80 instances of 8 fingers of 5/4 at 7.9 ff/um2
xdec_01 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_02 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_03 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_04 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_05 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_06 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_07 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_08 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_09 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_10 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_11 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_12 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_13 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_14 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_15 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_16 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_17 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_18 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_19 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_20 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_21 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_22 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_23 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_24 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_25 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_26 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_27 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_28 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_29 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_30 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_31 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_32 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_33 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_34 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_35 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_36 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_37 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_38 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_39 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_40 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_41 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_42 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_43 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_44 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_45 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_46 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_47 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_48 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_49 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_50 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_51 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_52 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_53 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_54 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_55 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_56 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_57 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_58 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_59 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_60 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_61 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_62 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_63 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_64 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_65 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_66 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_67 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_68 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_69 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_70 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_71 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_72 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_73 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_74 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_75 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_76 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_77 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_78 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_79 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
xdec_80 vss dec vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=50.32 ps=50.32
.ends lna_decap
