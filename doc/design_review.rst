Design review
=============

The plan was read against the specification by reviewers with no part in it, who worked concrete cases through it by hand and reported only faults that they could show. A second reading later added two cases. Every finding below changed the design or its benches, and each names the run that covers it. Results are from the schematic, from ``signoff run signoff/lna.toml`` at the five locked corners and 30 mismatch samples unless another run is named. High means a locked row failed at typical or at most corners as planned, medium that a row failed at one corner, under mismatch or after drawing, or that a budget was wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 15 15

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - result now
   * - DR-1
     - high
     - Start-up missed 2% at 1 us (about 1.2 us at ss_cold), because the 10 uA reference must first deliver 4 to 5 pC and the gate then trails vg through Rfeed for several time constants.
     - A static CMOS one-shot (res_high_po and MIM, 330 ns at tt, 240 to 480 ns over corners and crossings) bypasses Rfeed with a transmission gate and precharges vg slightly high. vcas is left to the reference, which fills it in about 100 ns, because a vcas precharge drained into vg and slowed the settle. The timing capacitors are emptied in power-down.
     - enable bench, startup row at every corner. Re-enable after a 2 us disable (reenable_error_pct) at every corner. Curves in doc/img/startup.png (make plots).
     - Met. Worst 0.60% at ss_hot, 0.14% at ss_cold. Re-enable 0.40% at tt.
   * - DR-2
     - medium
     - Rfeed at 25 kohm gave about 0.04 of noise factor, three times its budget.
     - Rfeed is 100 kohm of res_xhigh_po, possible because start-up bypasses it. The kit's res_xhigh_po body is silent in .noise, so the noise bench adds its noise (see the failure notes).
     - noise bench, share_rfeed_pct at every corner.
     - 1.2% of the added noise at tt, 0.9% at ss_hot.
   * - DR-3
     - high
     - The match left out the 150 fF pad and M1's Miller Cgd, which gave about 34 + j66 ohm and S11 near -4 dB.
     - The match is designed at pad_in with the pad and Cgd in place. Ls is 6.2 nH (71 ohm real at the gate, 44 ohm at pad_in) and Lg 39 nH.
     - sparam bench s11 row and noise bench nf row at every corner, with each contributor's share.
     - Met. S11 -23.4 dB at tt, worst -17.3 dB at ff_hot. NF 2.35 dB at tt, worst 3.05 dB at ss_hot.
   * - DR-4
     - high
     - A 3 GHz self-resonance on Ls made src capacitive above it and drove K below 1 near 3.3 to 4 GHz.
     - Each spiral's shunt capacitance follows its size, 30 fF on Ls and 70 fF on Ld (self-resonant near 3 GHz). The source junctions of M1 are shared in the middle of each finger pair to keep src light.
     - sparam bench stability row, 10 MHz to 6 GHz at every corner, with the frequency of the minimum (k_min_mhz).
     - Met. K at least 17.4 (ff_cold), its minimum at the 10 MHz end at every corner.
   * - DR-5
     - high
     - Gain taken from the two-port run saw 50 ohm at out instead of the tank, about 8 dB.
     - Gain and S11 come from an .ac run with the mixer load. Only K comes from the .sp run, on a second copy of the amplifier.
     - sparam bench gain row at every corner. The function bench's transient gain against it at tt.
     - Met. 24.15 dB (.ac) against 24.17 dB (transient) at tt.
   * - DR-6
     - medium
     - The mismatch power budget left out the kit's voff term, so the highest of 30 samples reached 1.0 to 1.17 mW at 0.48 mA.
     - Nominal core current 0.42 mA (mirror ratio 44), MR one 5.5/0.3 finger (1.65 um²).
     - power_mismatch row, 30 fixed seeds.
     - Met. 660 to 839 uW, sigma 47 uW.
   * - DR-7
     - medium
     - The MIM spread could push S11 past -10 dB at a band edge with Cex at half of Ctot.
     - Cex is 0.15 pF, 25% of Ctot (0.59 pF from the gm/ID tables), and Cin is 5.1 pF, 8.5 x Ctot. The real part is centred near 50 ohm at tt, and the -10 dB bandwidth at tt runs from about 855 to 985 MHz (make plots).
     - s11 row at every corner and under mismatch. make crossings (ss with passives low, ff with them high, ff at 1.62 V), run once outside CI.
     - Met. Worst -17.3 dB at the corners, -21.8 dB under mismatch, -15.8 dB at the crossings (ss, passives low, 85 C). The crossings of the drawn core come with the layout.
   * - DR-8
     - medium
     - Once the core is drawn, a Cex fault planted only in lna_input.sp would break LVS and move no row.
     - The Cex fault is to be planted in the layout script as well, aimed at the s11 row and the model's Ctot.
     - The fault entry and the model bench's ctot_ff with and without it.
     - Not built yet. The fault, the layout and the model are listed in signoff/pending.
   * - DR-9
     - high
     - The tank fed out with no series capacitor. A mixer input returned to ground through its 2 kohm would draw about 0.88 mA through Ld, taking supply power to about 2.4 mW and power-down current to about 970 uA, while the planned bench, with the 2 kohm to VDD, hid it.
     - A 2.9 pF MIM DC block (Cout) sits between the tank and out inside lna_load. Every bench returns the mixer's 2 kohm and 250 fF to ground.
     - mixer_dc row of the project's configuration (enable bench), with the power and powerdown rows on the same fixture.
     - Met. Under 1e-8 uA at every corner. Power 761 uW at tt, power-down 0.156 uA at ff_hot. The tank still peaks at 920 MHz.
   * - DR-10
     - medium
     - A noise-figure script that forgot to refer the source noise to 290 K would pass the 290 K attenuator test and read 0.5 dB low at ss_hot.
     - The noise-figure tests also simulate the attenuator at 85 C and expect 10·log10(1 + (L - 1)·358.15/290), 6.70 dB for a 6 dB pad.
     - tests/test_noise_figure.py, 6 dB and 10 dB pads at 85 C, by option and by the SIGNOFF_TEMP environment.
     - Passes.
