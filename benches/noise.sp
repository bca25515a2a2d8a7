* noise: noise figure over the band from the 50 ohm port, and each contributor at 915 mhz
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

vdd vdd 0 {vdd}
ven drive 0 {vdd}
xen drive en board_enable
xiref iref 0 board_iref

vsig emf 0 dc 0 ac 1
xport emf rf_in board_port
xlg rf_in pad_in board_lg
xdut pad_in out iref en vdd 0 lna
xmix out 0 board_mixer

.control
set num_threads=1
set numdgt=12
op

* rfeed body to head ratio from the signal across it
* the kit models the xhigh_po body as a behavioural source, which is silent in .noise,
* so its thermal noise is added from a head's, scaled by the body to head resistance ratio
ac lin 1 915e6 915e6
let head = v(xdut.xcore.xbias.vg) - v(xdut.xcore.xbias.xrfeed.t1)
let body = v(xdut.xcore.xbias.xrfeed.t1) - v(xdut.xcore.xbias.xrfeed.t2)
let ratio = mag(body/head)
set body_ratio = $&ratio
echo "rfeed_body_ratio = $body_ratio"

* band, and the curve for the datasheet around it
noise v(out) vsig lin 401 700e6 1100e6 1
setplot noise1
let body_noise = $body_ratio * onoise_r.xdut.xcore.xbias.xrfeed.rend1^2
let onoise_total = sqrt(onoise_spectrum^2 + body_noise)
let inoise_total = inoise_spectrum * onoise_total / onoise_spectrum
wrdata noise_band.dat inoise_total onoise_total

* contributors
noise v(out) vsig lin 1 915e6 915e6 1
let body_noise = $body_ratio * onoise_r.xdut.xcore.xbias.xrfeed.rend1^2
let onoise_r.xdut.xcore.xbias.xrfeed.body = sqrt(body_noise)
let onoise_spectrum = sqrt(onoise_spectrum^2 + body_noise)
print all > noise_parts.txt
.endc
.end
