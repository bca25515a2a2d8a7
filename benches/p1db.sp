* p1db: input 1 db compression at 915 mhz, tone stepped by 2 db every 40 ns
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

.param fin=915e6
.param t_tone=1.2u
.param t_step=40n

vdd vdd 0 {vdd}
ven drive vss_chip pulse(0 {vdd} 0.1u 1n 1n 10 20)
xen drive en board_enable
xiref iref vss_chip board_iref

* -40 dbm available is 6.325 mv peak emf, each step 2 db more
bsig emf 0 v = (time > t_tone) * 6.325e-3 * pow(10, floor((time - t_tone)/t_step)/10) * sin(2*pi*fin*time)
xport emf rf_in board_port
xlg rf_in pkg_in board_lg
xpkg pkg_in pad_in vdd vdd_chip vss_chip board_package
xdut pad_in out iref en vdd_chip vss_chip lna
xmix out vss_chip board_mixer

.control
set num_threads=1
* m2's drain is the core's tank port and its source the core's net x
save rf_in out vss_chip xdut.tank xdut.xcore.x
tran 20p 2.0u 0 20p
let vds = v(xdut.tank) - v(xdut.xcore.x)
let out_chip = v(out) - v(vss_chip)
linearize rf_in out_chip vds

* gain of each step over its last 24 cycles, and m2's peak drain-source voltage over the whole step.
* each entry starts from a sentinel and is checked afterwards, since a line that fails keeps the old value
let steps = 20
let gain = vector(steps)*0 + 1e99
let vds_peak = vector(steps)*0 + 1e99
let pin = vector(steps)
let k = 0
while k < steps
  let t0 = 1.2e-6 + k*40e-9
  let t2 = t0 + 40e-9
  let t1 = t2 - 24/915e6
  let inside = (time ge t1) & (time lt t2)
  let c = cos(2*pi*915e6*time)*inside
  let s = sin(2*pi*915e6*time)*inside
  let a_out = sqrt(mean(out_chip*c)^2 + mean(out_chip*s)^2)
  let a_in = sqrt(mean(v(rf_in)*c)^2 + mean(v(rf_in)*s)^2)
  let gain[k] = 20*log10(a_out/a_in)
  let whole = (time ge t0) & (time lt t2)
  * a whole step holds 2000 points at 20 ps
  if mean(whole)*length(whole) > 1000
    let vds_peak[k] = vecmax(vds*whole - 1e3*(1 - whole))
  end
  let pin[k] = -40 + 2*k
  let k = k + 1
end
let failed = 0
let k = 0
while k < steps
  if gain[k] >= 1e98
    echo "error: the gain of step $&k did not run"
    let failed = 1
  end
  if vds_peak[k] >= 1e98
    echo "error: the peak drain-source voltage of m2 at step $&k did not run"
    let failed = 1
  end
  let k = k + 1
end
if failed > 0
  quit 1
end
print pin gain vds_peak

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

* m2 is rated 1.8 v, and the datasheet gives the input that keeps its drain-source voltage
* within 1.95 v. the limit is the first crossing, interpolated, so every step below it stays within
let vds_m2_peak_v = vecmax(vds_peak)
echo "vds_m2_peak_v = $&vds_m2_peak_v"
if vds_peak[0] > 1.95
  echo "m2's peak drain-source voltage is above 1.95 v already at -40 dbm, so the input that keeps it within has no figure"
else
  let k = 1
  let found = 0
  while k < steps
    if found = 0
      if vds_peak[k] > 1.95
        let frac = (1.95 - vds_peak[k-1])/(vds_peak[k] - vds_peak[k-1])
        let vds_m2_limit_in_dbm = pin[k-1] + 2*frac
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 1
    echo "vds_m2_limit_in_dbm = $&vds_m2_limit_in_dbm"
  else
    echo "m2's peak drain-source voltage stays within 1.95 v up to -2 dbm, the largest step, so the limit lies beyond the testbench and has no figure"
  end
end

* input power, gain and m2's peak drain-source voltage per step, for the compression plot
set steps_from = $curplot
set wr_singlescale
setplot new
let pin = {$steps_from}.pin
let gain = {$steps_from}.gain
let vds_peak = {$steps_from}.vds_peak
setscale pin
wrdata p1db_steps.dat gain vds_peak
.endc
.end
