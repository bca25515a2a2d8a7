noise contributors of a resistive divider with a wiring resistor at the top level
vsig in 0 dc 0 ac 1
rs in port 50
rwiring port pin 1
xpad pin out pad
rload out 0 100 noisy=0

.subckt pad a b
rseries a b 50
rshunt b 0 100
.ends pad

.control
set num_threads=1
set numdgt=12
noise v(out) vsig lin 1 915e6 915e6 1
print all > contributors.txt
.endc
.end
