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
ven drive 0 pulse(0 {vdd} 0.1u 1n 1n 10 20)
xen drive en board_enable
xiref iref 0 board_iref

vsig emf 0 sin(0 {emf_peak} {fin} {t_tone})
xport emf rf_in board_port
xlg rf_in pad_in board_lg
xdut pad_in out iref en vdd 0 lna
xmix out 0 board_mixer

.control
set num_threads=1
save rf_in out vdd#branch
tran 20p 1.38u 0 20p

* tone amplitudes over 128 whole cycles after 20 settling cycles
linearize rf_in out
let period = 1/915e6
let t1 = 1.2e-6 + 20*period
let t2 = t1 + 128*period
let inside = (time ge t1) & (time lt t2)
let c = cos(2*pi*915e6*time)*inside
let s = sin(2*pi*915e6*time)*inside
let share = mean(inside)
let a_out = 2*sqrt(mean(v(out)*c)^2 + mean(v(out)*s)^2)/share
let a_in = 2*sqrt(mean(v(rf_in)*c)^2 + mean(v(rf_in)*s)^2)/share
let gain_db = 20*log10(a_out/a_in)
let out_mv = a_out*1e3
echo "gain_db = $&gain_db"
echo "out_mv = $&out_mv"
.endc
.end
