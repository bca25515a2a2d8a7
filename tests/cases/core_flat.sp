common-source stage as one flat block, the same circuit as the nested case
vsig in 0 dc 0.6 ac 1
rs in gate 50
vdd supply 0 1.8
xdut gate out supply amp

.subckt amp gate out supply
m7 xin_drain gate xin_tail 0 nch w=10u l=0.15u
r3 xin_tail 0 20
m4 out supply xin_drain 0 nch w=10u l=0.15u
r9 supply out 1k
c1 xin_drain 0 1f
.ends amp

* built-in BSIM4 with default parameters, only its noise naming matters here
.model nch nmos level=14 version=4.8

.control
set num_threads=1
set numdgt=12
noise v(out) vsig lin 1 915e6 915e6 1
print all > contributors.txt
.endc
.end
