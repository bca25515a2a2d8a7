noise contributors of a common-source stage
vsig in 0 dc 0.6 ac 1
rs in gate 50
vdd supply 0 1.8
xdut gate out supply amp

.subckt amp gate out supply
xload supply out load
xin gate out core
.ends amp

.subckt load top bottom
rload top bottom 1k
.ends load

.subckt core gate drain
m1 drain gate 0 0 nch w=10u l=0.15u
.ends core

* built-in BSIM4 with default parameters, only its noise naming matters here
.model nch nmos level=14 version=4.8

.control
set num_threads=1
set numdgt=12
noise v(out) vsig lin 1 915e6 915e6 1
print all > contributors.txt
.endc
.end
