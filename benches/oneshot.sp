* oneshot: length of the start-up pulse and of the boost window
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

vdd vdd 0 {vdd}
xiref iref vss_chip board_iref

* enable at 0.5 us
ven drive vss_chip PULSE(0 {vdd} 0.5u 1n 1n 10u 20u)
xen drive en board_enable

vsig emf 0 dc 0
xport emf rf_in board_port
xlg rf_in pkg_in board_lg
xpkg pkg_in pad_in vdd vdd_chip vss_chip board_package
xdut pad_in out iref en vdd_chip vss_chip lna
xmix out vss_chip board_mixer

.control
set num_threads=1

* these nets lie inside the bias block and are named as extraction flattens them, so the
* testbench runs on the drawn core alone and no row reads it
save vdd vss_chip xdut.xcore.xbias_bypass xdut.xcore.xbias_precharge_b
tran 1n 2u 0 2n
let bypass_chip = v(xdut.xcore.xbias_bypass) - v(vss_chip)
let precharge_b_chip = v(xdut.xcore.xbias_precharge_b) - v(vss_chip)

* a meas that fails keeps the old value of its vector, so each starts from a sentinel
let vdd_avg = 1e99
let pulse_end = 1e99
let precharge_end = 1e99

meas tran vdd_avg avg v(vdd) from=1u to=2u
let half = vdd_avg/2
meas tran pulse_end when bypass_chip=$&half fall=1 from=0.5u
meas tran precharge_end when precharge_b_chip=$&half rise=1 from=0.5u

let failed = 0
foreach name vdd_avg pulse_end precharge_end
  if $name >= 1e98
    echo "error: measure $name did not run"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* figures
let pulse_ns = 1e9*(pulse_end - 0.5e-6)
let precharge_ns = 1e9*(precharge_end - 0.5e-6)
echo "pulse_ns = $&pulse_ns"
echo "precharge_ns = $&precharge_ns"
.endc
.end
