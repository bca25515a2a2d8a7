* model noise: the amplifier's .noise at 915 mhz from two source resistances
.include $SIGNOFF_HEADER
.include benches/board.sp
.include circuits/spiral.sp
.include $SIGNOFF_NETLIST
.include circuits/lna.sp

vdd vdd 0 {vdd}
ven drive 0 {vdd}
xen drive en board_enable
xiref iref 0 board_iref

vsig emf 0 dc 0 ac 1
rsource emf rf_in 25
xlg rf_in pad_in board_lg
xdut pad_in out iref en vdd 0 lna
xmix out 0 board_mixer

.control
set num_threads=1
set numdgt=12
op
foreach ohm 25 100
  alter rsource $ohm
  noise v(out) vsig lin 1 915e6 915e6 1
  print all > noise_source_$ohm
end
.endc
.end
