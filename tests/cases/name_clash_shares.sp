noise contributors with a resistor named like a part of another
vsig in 0 dc 0 ac 1
rs in a 50
r1 a b 50
r1_2 b out 50
rload out 0 50 noisy=0

.control
set num_threads=1
set numdgt=12
noise v(out) vsig lin 1 915e6 915e6 1
print all > contributors.txt
.endc
.end
