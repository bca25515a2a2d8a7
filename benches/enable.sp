* enable: bias start-up, supply surge, supply power and re-enable
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

vdd vdd 0 {vdd}
xiref iref vss_chip board_iref

* enable at 0.5 us, off from 10 us to 12 us for the re-enable
ven drive vss_chip PULSE(0 {vdd} 0.5u 1n 1n 9.499u 11.5u)
xen drive en board_enable

vsig emf 0 dc 0
xport emf rf_in board_port
xlg rf_in pkg_in board_lg
xpkg pkg_in pad_in vdd vdd_chip vss_chip board_package
xdut pad_in out iref en vdd_chip vss_chip lna
xmix out vss_chip board_mixer

.control
set num_threads=1
save vdd#branch vdd vss_chip iref out xdut.xcore.gate

* gear, because trapezoidal integration at a 2 ns step keeps the tanks ringing
* and the supply current then never settles numerically
option method=gear
tran 1n 16u 0 2n
let iref_chip = v(iref) - v(vss_chip)
let out_chip = v(out) - v(vss_chip)
let gate_chip = v(xdut.xcore.gate) - v(vss_chip)

* a meas that fails keeps the old value of its vector, so each starts from a sentinel
let vdd_avg = 1e99
let idd_final = 1e99
let idd_start = 1e99
let idd_peak = 1e99
let idd_final2 = 1e99
let idd_restart = 1e99
let iref_avg = 1e99
let gate_1us = 1e99
let gate_final = 1e99
let out_avg = 1e99

* first enable
meas tran vdd_avg avg v(vdd) from=9u to=10u
meas tran idd_final avg vdd#branch from=9u to=10u
meas tran idd_start find vdd#branch at=1.5u
meas tran iref_avg avg iref_chip from=9u to=10u
meas tran out_avg avg out_chip from=9u to=10u
meas tran gate_1us find gate_chip at=1u
meas tran gate_final avg gate_chip from=9u to=10u

* re-enable
meas tran idd_final2 avg vdd#branch from=15u to=16u
meas tran idd_restart find vdd#branch at=13u

* surge over the whole run, both enables and the disable
meas tran idd_peak min vdd#branch from=0 to=16u

let failed = 0
foreach name vdd_avg idd_final idd_start idd_peak iref_avg gate_1us gate_final idd_final2 idd_restart out_avg
  if $name >= 1e98
    echo "error: measure $name did not run"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* time to 2%, the last time before the disable when the supply current was more than 2% off
let error = abs(vdd#branch - idd_final)/abs(idd_final)
let outside = (error gt 0.02) * (time lt 10e-6) * time
let settle_ns = 1e9*(vecmax(outside) - 0.5e-6)

* figures
let power_uw = -1e6*vdd_avg*idd_final
let settle_error_pct = 100*abs(idd_start - idd_final)/abs(idd_final)
let reenable_error_pct = 100*abs(idd_restart - idd_final2)/abs(idd_final2)
let peak_ma = -1e3*idd_peak
let mixer_dc_ua = 1e6*abs(out_avg)/2e3
echo "power_uw = $&power_uw"
echo "mixer_dc_ua = $&mixer_dc_ua"
echo "settle_error_pct = $&settle_error_pct"
echo "reenable_error_pct = $&reenable_error_pct"
echo "iref_v = $&iref_avg"
echo "gate_1us_v = $&gate_1us"
echo "gate_final_v = $&gate_final"
echo "peak_ma = $&peak_ma"
echo "settle_ns = $&settle_ns"

* waveform for the start-up plot
wrdata enable_wave.txt vdd#branch gate_chip
.endc
.end
