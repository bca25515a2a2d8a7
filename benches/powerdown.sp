* powerdown: supply current with enable held low
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

vdd vdd 0 {vdd}
xiref iref vss_chip board_iref

ven drive vss_chip 0
xen drive en board_enable

vsig emf 0 dc 0
xport emf rf_in board_port
xlg rf_in pkg_in board_lg
xpkg pkg_in pad_in vdd vdd_chip vss_chip board_package
xdut pad_in out iref en vdd_chip vss_chip lna
xmix out vss_chip board_mixer

.control
set num_threads=1
save vdd#branch vss_chip iref xdut.xcore.gate xdut.xcore.vcas

* current from a transient, because an operating point that fails to converge
* silently turns into one
tran 10n 5u 0 10n
let gate_chip = v(xdut.xcore.gate) - v(vss_chip)
let vcas_chip = v(xdut.xcore.vcas) - v(vss_chip)
let iref_chip = v(iref) - v(vss_chip)

* a meas that fails keeps the old value of its vector, so each starts from a sentinel
let idd_avg = 1e99
let gate_avg = 1e99
let vcas_avg = 1e99
let iref_avg = 1e99
meas tran idd_avg avg vdd#branch from=4u to=5u
meas tran gate_avg avg gate_chip from=4u to=5u
meas tran vcas_avg avg vcas_chip from=4u to=5u
meas tran iref_avg avg iref_chip from=4u to=5u

let failed = 0
foreach name idd_avg gate_avg vcas_avg iref_avg
  if $name >= 1e98
    echo "error: measure $name did not run"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* figures
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
echo "gate_off_v = $&gate_avg"
echo "vcas_off_v = $&vcas_avg"
echo "iref_off_v = $&iref_avg"
.endc
.end
