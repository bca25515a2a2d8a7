* board fixture shared by the testbenches

* 50 ohm port
.subckt board_port emf rf_in
rport emf rf_in 50
.ends board_port

* off-chip lg, q 40 at 915 mhz, resonates the input at 915 mhz with the pad
.subckt board_lg rf_in pad_in l=39.5n
lg rf_in lg_mid {l}
rlg lg_mid pad_in {6.2832*915e6*l/40}
.ends board_lg

* mixer input, ac coupled inside the IP so both parts go to ground
.subckt board_mixer out vss
cmix out vss 250f
rmix out vss 2k
.ends board_mixer

* enable driver, edges set in the bench source
.subckt board_enable drive en
ren drive en 1k
.ends board_enable

* 10 uA reference from its own supply
.subckt board_iref iref vss
vref ref_supply vss 1.8
iref ref_supply iref dc 10u
.ends board_iref
