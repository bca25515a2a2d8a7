* mirror: m1 and m2 against their replicas, every finger with its drawn length of diffusion
.include build/gds/lna_core_diffusion.spice

* every finger at one gate and drain voltage, the gate swept. a ratio is an array's current per
* micrometre of width over its replica's, taken where the replica carries the reference. the
* error is the ratio with the drawn diffusion over the ratio without it, which is all the
* extracted testbenches see, less one
.param replica_current = 10u
.csparam replica_current = {replica_current}
.csparam m1_width = {m1_width}
.csparam mr_width = {mr_width}
.csparam m2_width = {m2_width}
.csparam mc_width = {mc_width}

vgate gate 0 0.6
vdrain drain 0 0.35
vm1 drain m1_drain 0
vmr drain mr_drain 0
vm2 drain m2_drain 0
vmc drain mc_drain 0
xm1 m1_drain gate 0 0 drawn_m1
xmr mr_drain gate 0 0 drawn_mr
xm2 m2_drain gate 0 0 drawn_m2
xmc mc_drain gate 0 0 drawn_mc
vm1_plain drain m1_plain_drain 0
vmr_plain drain mr_plain_drain 0
vm2_plain drain m2_plain_drain 0
vmc_plain drain mc_plain_drain 0
xm1_plain m1_plain_drain gate 0 0 plain_m1
xmr_plain mr_plain_drain gate 0 0 plain_mr
xm2_plain m2_plain_drain gate 0 0 plain_m2
xmc_plain mc_plain_drain gate 0 0 plain_mc

.control
set num_threads=1
dc vgate 0.2 1.2 0.5m

* a meas that fails keeps the old value of its vector, so each starts from a sentinel
let m1_at = 1e99
let m2_at = 1e99
let m1_plain_at = 1e99
let m2_plain_at = 1e99
meas dc m1_at find i(vm1) when i(vmr)=$&replica_current
meas dc m2_at find i(vm2) when i(vmc)=$&replica_current
meas dc m1_plain_at find i(vm1_plain) when i(vmr_plain)=$&replica_current
meas dc m2_plain_at find i(vm2_plain) when i(vmc_plain)=$&replica_current
let failed = 0
foreach name m1_at m2_at m1_plain_at m2_plain_at
  if $name >= 1e98
    echo "error: measure $name did not run"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* figures
let m1_ratio = (m1_at / m1_width) / (replica_current / mr_width)
let m2_ratio = (m2_at / m2_width) / (replica_current / mc_width)
let m1_plain_ratio = (m1_plain_at / m1_width) / (replica_current / mr_width)
let m2_plain_ratio = (m2_plain_at / m2_width) / (replica_current / mc_width)
let m1_error_pct = 100 * abs(m1_ratio / m1_plain_ratio - 1)
let m2_error_pct = 100 * abs(m2_ratio / m2_plain_ratio - 1)
let m1_signed_pct = 100 * (m1_ratio / m1_plain_ratio - 1)
let m2_signed_pct = 100 * (m2_ratio / m2_plain_ratio - 1)
echo "m1_ratio = $&m1_ratio"
echo "m2_ratio = $&m2_ratio"
echo "m1_plain_ratio = $&m1_plain_ratio"
echo "m2_plain_ratio = $&m2_plain_ratio"
echo "m1_error_pct = $&m1_error_pct"
echo "m2_error_pct = $&m2_error_pct"
echo "m1_signed_pct = $&m1_signed_pct"
echo "m2_signed_pct = $&m2_signed_pct"
.endc
.end
