1 kohm shunt feed across a 50 ohm source, with a silent body between two heads
vsig src 0 dc 0 ac 1
rs src in 50
xdut in pad
rload in 0 1g noisy=0

* test current across the feed, open in the noise runs
ifeed 0 in dc 0 ac 0

.subckt pad in
xfeed in 0 feedres
.ends pad

.include ${feed}

.temp 16.85

.control
set num_threads=1
set numdgt=12
noise v(in) vsig lin 5 902e6 928e6 1
setplot noise1
wrdata noise_band.dat inoise_spectrum onoise_spectrum
noise v(in) vsig lin 1 915e6 915e6 1
print all > contributors.txt

* the source shunts the feed here, so its 50 ohm is taken out
alter vsig acmag=0
alter ifeed acmag=1
ac lin 1 10 10
let feed_ohm_now = 1/(1/mag(v(in)) - 1/50)
set feed_ohm = $&feed_ohm_now
ac lin 5 902e6 928e6
let feed_z = mag(v(in))
let feed_ohm = 0*feed_z + $feed_ohm
wrdata noise_feed.dat feed_z feed_ohm
.endc
.end
