* spiral with its shunt capacitance scaled by the global spiral_cscale
* the crossings configuration includes this file ahead of the testbench, and ngspice keeps
* the first definition of a subcircuit, so this one stands in for circuits/spiral.sp.
* spiral_cscale is left out of the parameter list, since a default there would shadow the corner's
.subckt spiral a b sub l=4n width=10 length=1000 cshunt=20f
lcoil a mid {l}
rloss mid b sky130_fd_pr__res_generic_m5 w={width} l={length}
ca a sub {spiral_cscale*cshunt/2}
cb b sub {spiral_cscale*cshunt/2}
.ends spiral
