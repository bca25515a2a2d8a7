common-source stage drawn as nested blocks
vsig in 0 dc 0.6 ac 1
rs in gate 50
vdd supply 0 1.8
xdut gate out supply amp

.subckt amp gate out supply
xin gate drain tail stage
rdeg tail 0 20
xcas drain out supply cascode
rload supply out 1k
.ends amp

.subckt stage gate drain source
m1 drain gate source 0 nch w=10u l=0.15u
.ends stage

.subckt cascode source drain supply
m2 drain supply source 0 nch w=10u l=0.15u
.ends cascode

* built-in BSIM4 with default parameters, only its noise naming matters here
.model nch nmos level=14 version=4.8

.control
set num_threads=1
set numdgt=12
noise v(out) vsig lin 1 915e6 915e6 1
print all > contributors.txt
.endc
.end
