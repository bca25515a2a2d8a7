* model ports: the core's admittances with one port driven at a time, and rfeed
.include $SIGNOFF_HEADER
.include benches/board.sp
.include circuits/spiral.sp
.include $SIGNOFF_NETLIST
.include circuits/lna.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
xiref iref 0 board_iref

* the amplifier as applied, for the dc levels at which the ports are held. the drop across
* ls's resistance lowers m1's vgs by about 2 mv and its gm by 4%
vsig emf 0 dc 0
xport emf rf_in board_port
xlg rf_in pad_in board_lg
xamp pad_in amp_out amp_iref en vdd 0 lna
xmix amp_out 0 board_mixer
xamp_iref amp_iref 0 board_iref

* every port held at its dc level, one driven at a time
vpad pad 0 dc 0 ac 0
vsrc src 0 dc 0 ac 0
vtank tank 0 dc {vdd} ac 0
vout out 0 dc 0 ac 0
xcore pad src tank out iref en vdd 0 lna_core

* test current across rfeed, as in the noise testbench
ifeed xcore.xbias_vg xcore.gate dc 0 ac 0

.control
set num_threads=1
set numdgt=12
op

* application elements as simulated, so that a corner's own values reach the model
let lg_h = @l.xlg.lg[inductance]
let lg_loss_ohm = @r.xlg.rlg[resistance]
let lg_par_f = @c.xlg.clg[capacitance]
let rs_ohm = @r.xport.rport[resistance]
let cpad_f = @c.xamp.cpad[capacitance]
let ls_h = @l.xamp.xls.lcoil[inductance]
let ls_shunt_f = @c.xamp.xls.ca[capacitance] + @c.xamp.xls.cb[capacitance]
let ld_h = @l.xamp.xld.lcoil[inductance]
let ld_shunt_f = @c.xamp.xld.ca[capacitance] + @c.xamp.xld.cb[capacitance]
let mixer_f = @c.xmix.cmix[capacitance]
let mixer_ohm = @r.xmix.rmix[resistance]

* the spirals' metal5 resistors report their value at tnom, so their loss at this corner's
* temperature is taken from the dc drop across them instead
let ls_loss_ohm = abs(v(xamp.xls.mid)/i(l.xamp.xls.lcoil))
let ld_loss_ohm = abs((v(xamp.xld.mid) - v(vdd))/i(l.xamp.xld.lcoil))
print lg_h lg_loss_ohm lg_par_f rs_ohm cpad_f ls_h ls_loss_ohm ls_shunt_f ld_h ld_loss_ohm ld_shunt_f mixer_f mixer_ohm

let src_dc = v(xamp.src)
let tank_dc = v(xamp.tank)
alter vsrc dc = $&src_dc
alter vtank dc = $&tank_dc
op
let src_held = v(src)
let tank_held = v(tank)
echo "src_dc_v = $&src_held"
echo "tank_dc_v = $&tank_held"

let vg_offset = abs(v(xcore.xbias_vg) - v(xcore.gate))
if vg_offset > 0.05
  echo "error: xcore.xbias_vg is not the core's vg net"
  quit 1
end

foreach port pad src tank out
  alter vpad acmag=0
  alter vsrc acmag=0
  alter vtank acmag=0
  alter vout acmag=0
  alter v$port acmag=1
  ac lin 17 715e6 1115e6
  wrdata ports_$port i(vpad) i(vsrc) i(vtank) i(vout) v(xcore.gate) v(xcore.x)
end

* rfeed at 10 hz, where it is the gate's only return
alter vpad acmag=0
alter ifeed acmag=1
ac lin 1 10 10
let rfeed_now = mag(v(xcore.gate) - v(xcore.xbias_vg))
echo "rfeed_ohm = $&rfeed_now"
.endc
.end
