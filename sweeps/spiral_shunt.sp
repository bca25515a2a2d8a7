* spiral with its shunt capacitance scaled by the global spiral_cscale
* the crossings configuration includes this file ahead of the testbench, and ngspice keeps
* the first definition of a subcircuit, so this one stands in for circuits/spiral.sp.
* spiral_cscale is left out of the parameter list, since a default there would shadow the corner's
.subckt spiral a b sub l=4n q=6 cshunt=20f
lcoil a mid {l}
rloss mid b {6.2832*915e6*l/q}
ca a sub {spiral_cscale*cshunt/2}
cb b sub {spiral_cscale*cshunt/2}
.ends spiral
