* noise testbench less the input inductor, which each deck connects from rf_in to pkg_in
.include benches/board.sp
.include circuits/spiral.sp
.include circuits/lna_core.sp
.include circuits/lna.sp

vdd vdd 0 {vdd}
ven drive vss_chip {vdd}
xen drive en board_enable
xiref iref vss_chip board_iref

vsig emf 0 dc 0 ac 1
xport emf rf_in board_port
xpkg pkg_in pad_in vdd vdd_chip vss_chip board_package
xdut pad_in out iref en vdd_chip vss_chip lna
xmix out vss_chip board_mixer

* test current across rfeed, open in the noise runs. vg is named as extraction flattens it
ifeed xdut.xcore.xbias_vg xdut.xcore.gate dc 0 ac 0

.control
set num_threads=1
set numdgt=12
op

* rfeed carries no dc, so vg sits at the gate's level. on a netlist without the extracted
* name, ifeed makes a floating node of its own at 0 v, and the rfeed figures would be wrong
let vg_offset = abs(v(xdut.xcore.xbias_vg) - v(xdut.xcore.gate))
if vg_offset > 0.05
  echo "error: xdut.xcore.xbias_vg is not the core's vg net"
  quit 1
end

* band, and the curve for the datasheet around it
noise v(out,vss_chip) vsig lin 401 700e6 1100e6 1
setplot noise1
wrdata noise_band.dat inoise_spectrum onoise_spectrum

* contributors
noise v(out,vss_chip) vsig lin 1 915e6 915e6 1
print all > noise_parts.txt

* rfeed's body is a behavioural source in the kit, silent in .noise. its noise is added
* afterwards from the transimpedance seen by 1 a across rfeed and rfeed's resistance,
* read at 10 hz where rfeed is the gate's only return
alter vsig acmag=0
alter ifeed acmag=1
ac lin 1 10 10
let feed_ohm_now = mag(v(xdut.xcore.gate) - v(xdut.xcore.xbias_vg))
set feed_ohm = $&feed_ohm_now
ac lin 401 700e6 1100e6
let feed_z = mag(v(out, vss_chip))
let feed_ohm = 0*feed_z + $feed_ohm
wrdata noise_feed.dat feed_z feed_ohm
.endc
