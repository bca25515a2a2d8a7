* noise_wired: the noise testbench with the input loop's metal resistance in series ahead of pad_in
.include build/gds/lna_core_wiring.spice
.include benches/noise_common.sp

* extraction holds no resistance, so the layout script writes the loop's metal (pad route, cin,
* gate feed, gate poly, src bus, ls return) as input_loop_ohm. the resistor is placed on the
* board side of the pad as an upper bound, where an ohm costs 1.8 to 1.9 times what it costs at
* m1's gates
xlg rf_in lg_out board_lg
rwiring lg_out pkg_in {input_loop_ohm}
.end
