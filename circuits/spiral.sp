.subckt spiral a b sub l=4n width=10 length=1000 cshunt=20f
* series loss in the kit's metal5 resistor, so that it follows the corner's sheet resistance
* and the temperature. length is set for q 6 at 915 mhz, 27 c and typical metal
lcoil a mid {l}
rloss mid b sky130_fd_pr__res_generic_m5 w={width} l={length}
ca a sub {cshunt/2}
cb b sub {cshunt/2}
.ends spiral
