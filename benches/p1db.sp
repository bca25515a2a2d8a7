* p1db: input 1 db compression at 915 mhz, tone stepped by 2 db every 40 ns
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

.param fin=915e6
.param t_tone=1.2u
.param t_step=40n

vdd vdd 0 {vdd}
ven drive 0 pulse(0 {vdd} 0.1u 1n 1n 10 20)
xen drive en board_enable
xiref iref 0 board_iref

* -40 dbm available is 6.325 mv peak emf, each step 2 db more
bsig emf 0 v = (time > t_tone) * 6.325e-3 * pow(10, floor((time - t_tone)/t_step)/10) * sin(2*pi*fin*time)
xport emf rf_in board_port
xlg rf_in pad_in board_lg
xdut pad_in out iref en vdd 0 lna
xmix out 0 board_mixer

.control
set num_threads=1
save rf_in out
tran 20p 2.0u 0 20p
linearize rf_in out

* gain of each step over its last 24 cycles
let steps = 20
let gain = vector(steps)
let pin = vector(steps)
let k = 0
while k < steps
  let t2 = 1.2e-6 + (k + 1)*40e-9
  let t1 = t2 - 24/915e6
  let inside = (time ge t1) & (time lt t2)
  let c = cos(2*pi*915e6*time)*inside
  let s = sin(2*pi*915e6*time)*inside
  let a_out = sqrt(mean(v(out)*c)^2 + mean(v(out)*s)^2)
  let a_in = sqrt(mean(v(rf_in)*c)^2 + mean(v(rf_in)*s)^2)
  let gain[k] = 20*log10(a_out/a_in)
  let pin[k] = -40 + 2*k
  let k = k + 1
end
print gain
* first step where the gain has fallen by 1 db, interpolated
let k = 1
let found = 0
while k < steps
  if found = 0
    if gain[k] < gain[0] - 1
      let frac = (gain[k-1] - gain[0] + 1)/(gain[k-1] - gain[k])
      let p1db_in_dbm = pin[k-1] + 2*frac
      let found = 1
    end
  end
  let k = k + 1
end
let small_signal_db = gain[0]
echo "small_signal_db = $&small_signal_db"
if found = 1
  echo "p1db_in_dbm = $&p1db_in_dbm"
else
  echo "no 1 db compression up to -2 dbm"
end
.endc
.end
