* function: enable, bias start-up, then a -40 dbm 915 mhz tone through the whole amplifier
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

.param fin=915e6
* -40 dbm available from 50 ohm is 6.32 mv peak emf
.param emf_peak=6.325e-3
.param t_tone=1.2u

vdd vdd 0 {vdd}
ven drive vss_chip pulse(0 {vdd} 0.1u 1n 1n 10 20)
xen drive en board_enable
xiref iref vss_chip board_iref

vsig emf 0 sin(0 {emf_peak} {fin} {t_tone})
xport emf rf_in board_port
xlg rf_in pkg_in board_lg
xpkg pkg_in pad_in vdd vdd_chip vss_chip board_package
xdut pad_in out iref en vdd_chip vss_chip lna
xmix out vss_chip board_mixer

.control
set num_threads=1
save rf_in out vss_chip vdd#branch
tran 20p 1.38u 0 20p
let out_chip = v(out) - v(vss_chip)

* tone amplitudes over 128 whole cycles after 20 settling cycles
linearize rf_in out_chip
let period = 1/915e6
let t1 = 1.2e-6 + 20*period
let t2 = t1 + 128*period
let inside = (time ge t1) & (time lt t2)
let c = cos(2*pi*915e6*time)*inside
let s = sin(2*pi*915e6*time)*inside
let share = mean(inside)
let a_out = 2*sqrt(mean(out_chip*c)^2 + mean(out_chip*s)^2)/share
let a_in = 2*sqrt(mean(v(rf_in)*c)^2 + mean(v(rf_in)*s)^2)/share
let gain_db = 20*log10(a_out/a_in)
let out_mv = a_out*1e3
echo "gain_db = $&gain_db"
echo "out_mv = $&out_mv"
.endc
.end
