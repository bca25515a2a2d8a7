* feed resistor with a silent body between two heads, as the kit's high-ohm poly
.subckt feedres r0 r1
rend1 r0 t1 10
rbody t1 t2 980 noisy=0
rend2 t2 r1 10
.ends feedres
