matched 50 ohm pi pad with a noisy source and a noiseless load
vsig in 0 dc 0 ac 1
rs in port 50
rshunt_in port 0 ${shunt}
rseries port out ${series}
rshunt_out out 0 ${shunt}

* noisy=0 drops the load from the noise analysis, so only the pad adds noise
rload out 0 50 noisy=0

.temp ${temp_c}

.control
set num_threads=1
noise v(out) vsig lin 5 902e6 928e6
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
