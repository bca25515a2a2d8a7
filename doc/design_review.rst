Design review
=============

The plan was read against the specification with concrete cases worked through it by hand, and only faults that could be shown were recorded. The first cut was then read as at a design review, from its netlists, its waveforms and its noise shares, and the revised plan for the drawn core was read against it (DR-11 to DR-21). Every finding below changed the design or its testbenches, and each names the run that covers it. Results are from the extracted core, from ``signoff run signoff/lna.toml`` and ``signoff run signoff/lna_core.toml`` at the five locked corners and 30 mismatch samples, unless another run is named. High means a locked row failed at typical or at most corners as planned, medium that a row failed at one corner, under mismatch or after drawing, or that a budget was wrong.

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
     - A static CMOS one-shot (res_high_po and MIM) bypasses Rfeed with a transmission gate, for 485 ns at tt and 355 to 650 ns over the corners on the extracted core (oneshot testbench). vcas is left to the reference. The timing capacitors are emptied in power-down. The first cut's open-loop vg precharge was later replaced (DR-11).
     - enable testbench, startup row at every corner. Re-enable after a 2 us disable (reenable_error_pct) at every corner. Curves in doc/img/startup.png (make plots).
     - Met. Worst 0.31% at ss_hot. Re-enable 0.24% at tt, worst 0.27% at ss_hot.
   * - DR-2
     - medium
     - Rfeed at 25 kohm gave about 0.04 of noise factor, three times its budget.
     - Rfeed is 100 kohm of res_xhigh_po, possible because start-up bypasses it. The kit's res_xhigh_po body is silent in .noise, so the noise testbench adds its noise (DR-16 and the failure notes).
     - noise testbench, share_rfeed_pct at every corner.
     - 1.3% of the added noise at tt, 1.0% at ss_hot.
   * - DR-3
     - high
     - The match left out the 150 fF pad and M1's Miller Cgd, which gave about 34 + j66 ohm and S11 near -4 dB.
     - The match is designed at pad_in with the pad and Cgd in place. With the spirals' real capacitance (DR-12, DR-13) Ls is 5.14 nH, and on the extracted core Lg is 39.5 nH.
     - sparam testbench s11 row and noise testbench nf row at every corner, with each contributor's share.
     - Met. S11 -18.7 dB at tt, worst -16.4 dB at ff_hot. NF 2.33 dB at tt, worst 2.96 dB at ss_hot.
   * - DR-4
     - high
     - A 3 GHz self-resonance on Ls made src capacitive above it and drove K below 1 near 3.3 to 4 GHz.
     - The first cut gave each spiral a shunt capacitance that followed its size, and shared M1's source junctions in the middle of each finger pair to keep src light. Its table stated that K's minimum lay at the 10 MHz end, which was wrong (DR-21): at tt the first cut's minimum was 19.0 near 902 MHz. The real spiral capacitance then replaced the estimate (DR-13).
     - sparam testbench stability row, 10 MHz to 6 GHz at every corner, with the frequency of the minimum (k_min_mhz).
     - Met. K 1.70 at 4.22 GHz at tt, worst 1.49 at 3.98 GHz at ss_cold.
   * - DR-5
     - high
     - Gain taken from the two-port run saw 50 ohm at out instead of the tank, about 8 dB.
     - Gain and S11 come from an .ac run with the mixer load. Only K comes from the .sp run, on a second copy of the amplifier.
     - sparam testbench gain row at every corner. The function testbench's transient gain against it at tt.
     - Met. 25.07 dB (.ac) against 25.07 dB (transient) at tt.
   * - DR-6
     - medium
     - The mismatch power budget left out the kit's voff term, so the highest of 30 samples reached 1.0 to 1.17 mW at 0.48 mA.
     - Nominal core current 0.42 mA (mirror ratio 44), MR one 5.5/0.3 finger (1.65 um²).
     - power_mismatch row, 30 fixed seeds.
     - Met. 689 to 872 uW.
   * - DR-7
     - medium
     - The MIM spread could push S11 past -10 dB at a band edge with Cex at half of Ctot.
     - Cex is 45 fF, 9% of Ctot (about 0.49 pF), and Cin is 5.1 pF, 10 x Ctot, so neither spread moves the match much.
     - s11 row at every corner and under mismatch. make crossings (ss with passives low, ff with them high, ff at 1.62 V, and the spirals' capacitance scaled), run once outside CI.
     - Met. Worst -16.4 dB at the corners, -18.1 dB under mismatch, -15.3 dB at the crossings (ss_hot with the spirals' capacitance at 0.67 times its estimate, doc/crossings.rst).
   * - DR-8
     - medium
     - Once the core is drawn, a Cex fault planted only in lna_input.sp would break LVS and move no row.
     - The Cex fault is planted in lna_input.sp and in the layout script alike, with make layout as its build, so LVS still matches. It has two entries: fault_cex_tenth aimed at the s11 row and fault_cex_tenth_ctot aimed at the project's ctot row, which holds the model's Ctot from 385 to 450 fF.
     - signoff run signoff/lna.toml --only faults. The model testbench (signoff sim signoff/lna.toml model) on a copy with the patch applied, at the five corners.
     - The model's ctot_ff moves from 405.6 to 363.7 fF at tt (-10%, against the quarter that a larger Cex would give), and from 391.7 to 355.2 fF at ff_hot. fault_cex_tenth_ctot fails the ctot row, so it is caught. fault_cex_tenth is missed, because S11 still holds at every corner (-14.4 dB at tt, -13.5 dB at ff_hot, the model giving -14.5 and -13.5 dB), since Cex is 9% of Ctot at the noise optimum. It stays listed in signoff/pending with its three Cex sizes.
   * - DR-9
     - high
     - The tank fed out with no series capacitor. A mixer input returned to ground through its 2 kohm would draw about 0.88 mA through Ld, taking supply power to about 2.4 mW and power-down current to about 970 uA, while the planned testbench, with the 2 kohm to VDD, hid it.
     - A 2.9 pF MIM DC block (Cout) sits between the tank and out inside lna_load. Every testbench returns the mixer's 2 kohm and 250 fF to ground.
     - mixer_dc row of the project's configuration (enable testbench), with the power and powerdown rows on the same fixture.
     - Met. Under 4e-8 uA at every corner. Power 768 uW at tt, power-down 0.156 uA at ff_hot.
   * - DR-10
     - medium
     - A noise-figure script that forgot to refer the source noise to 290 K would pass the 290 K attenuator test and read 0.5 dB low at ss_hot.
     - The noise-figure tests also simulate the attenuator at 85 C and expect 10·log10(1 + (L - 1)·358.15/290), 6.70 dB for a 6 dB pad.
     - tests/test_noise_figure.py, 6 dB and 10 dB pads at 85 C, by option and by the SIGNOFF_TEMP environment.
     - Passes.
   * - DR-11
     - medium
     - The open-loop pfet precharge drove M1's gate to 1.25 V against a final 0.63 V at ff_hot, and the supply peaked at 9.7 mA (5.8 mA at tt).
     - The precharge is referred to the replica. During a window of about 190 ns at tt a 21 kohm resistor feeds vg from VDD while five switched fingers of M1's size sink it, so vg heads for the replica's own level.
     - peak_current row of the project's configuration (enable.peak_ma, 2 mA at most) at every corner, beside the startup row.
     - Met. 0.64 mA at tt, worst 0.71 mA at ff_cold. Startup worst 0.31% at ss_hot.
   * - DR-12
     - medium
     - Ld's shunt capacitance was a tenth of a real spiral's. A met5 spiral of 40 nH with Q 6 carries about 1.4 pF and resonates the tank below the band on its own.
     - Each spiral's geometry, L (modified Wheeler formula of Mohan et al., "Simple accurate expressions for planar spiral inductances"), series R and shunt C (Magic's met5 figures) are stated beside it (make spirals). Ld is 23.95 nH (8 turns of 11 um, 365 um across, 1.24 pF), Ctune 10 x 10 um and Rdq 4.3 kohm.
     - gain and s11 rows at every corner, and make crossings with the shunt capacitance at 1.5 and 0.67 times its estimate.
     - Met. Gain 25.07 dB at tt, worst 24.41 dB at ff_hot. At the crossings the gain falls to 20.9 dB at ss_hot with 1.5 times the estimate (doc/crossings.rst).
   * - DR-13
     - high
     - Ls's own capacitance can drive K below 1. With its real 820 fF, Ls (5.14 nH, 4 turns of 22.5 um, 329 um across) self-resonates near 3.5 GHz, and K fell to -0.43 at 3.7 GHz at tt on the schematic.
     - Cex was lowered to 45 fF so that a smaller Ctot needs less Ls, and a damper (195 ohm res_generic_po in series with a 0.78 pF MIM) loads src. The damper was sized for K of 1.3 at the 1.5 times crossing at ff_cold, and costs 2.6% of the added noise at tt.
     - stability row at every corner on the extracted core, and make crossings with the spirals' capacitance at 1.5 and 0.67 times its estimate.
     - Met. K at least 1.49 (ss_cold) at the corners and at least 1.16 at the crossings (ff with passives high at -40 C), and 1.31 at ff_cold with 1.5 times the estimate (doc/crossings.rst).
   * - DR-14
     - medium
     - Cin's bottom plate (metal3) puts about 50 fF on one node, which on the gate is 8% of Ctot and moves the input resonance by about 4%.
     - Cin's top plate is on the gate and its bottom plate on the pad side, which the pad estimate already loads. On the extracted core the match still moved to 862 MHz, and Lg was lowered from 44.4 to 39.5 nH.
     - s11 row on the extracted core at every corner.
     - Met. -18.7 dB at tt, worst -16.4 dB at ff_hot.
   * - DR-15
     - medium
     - The noise budget missed at M1 and M2. The first cut's shares at tt were M1 0.31 of noise factor (budget 0.15), M2 0.09 (0.04) and the load 0.14 (0.10), so 0.45 dB was left for extraction.
     - The x node is drawn short, one metal2 plate each side of the replicas joined in metal3, and the shares are read again on the extracted core.
     - nf row and the noise testbench's shares on the extracted core at every corner.
     - The nf row is met (2.33 dB at tt, 2.96 dB at ss_hot), while the budgets are still missed. At tt M1 is 0.29 of noise factor, M2 0.085 and the load 0.13 (41.9%, 12.3% and 18.9% of the added noise).
   * - DR-16
     - high
     - The noise testbench could not run on the extracted core. Its Rfeed correction read a node inside the kit's res_xhigh_po instance, and the share groups matched device paths, which a flat extraction renumbers.
     - Rfeed's body noise comes from a 1 A .ac test current between vg and gate, its transimpedance to out and the body's resistance at 10 Hz. The shares are grouped by the model and the nets that each extracted device touches.
     - nf row and the shares on the extracted core at every corner, and the noise-figure tests on hierarchical, flat and garbled netlists (tests/cases).
     - Met. Rfeed reads 100 kohm at tt and 115 kohm at ss_hot, and the ungrouped remainder is under 0.001%.
   * - DR-17
     - high
     - Planted circuit faults would crash instead of failing a row, because a testbench rerun under a fault whose build redraws the layout may probe only nets labelled in the top cell.
     - The testbenches that a fault reruns (sparam, powerdown, enable, model) read only ports and the nets labelled in the top cell (gate, vcas, x, xbias_vg). The one-shot's timing moved to its own testbench, which no row reads.
     - signoff run --only faults on both configurations.
     - No fault crashes. fault_bias_slip (boost switch on enbuf) fails powerdown at every corner, 52 to 90 uA. fault_replica_gate fails lvs. fault_cex_tenth_ctot fails the ctot row, and fault_cex_tenth is missed (DR-8).
   * - DR-18
     - medium
     - Dummies tied to VSS beside an x, tank or src strip would be real nfets in LVS, since only shorted dummies are dropped.
     - Each dummy's gate and outer diffusion go to the net of the strip it shares, and MR and MC have their own islands with shorted dummies.
     - lvs check of signoff/lna_core.toml.
     - Passes. 96 devices and 8 ports match.
   * - DR-19
     - high
     - The model cannot reach 0.5 dB from gm, Ctot and one γ, since it has no term for M2 or Rfeed and the kit puts much of M1's channel noise at the source side.
     - The model (model/) solves the whole amplifier as a nodal network. Its core elements come from the extracted core with one port driven at a time and every port held at the applied amplifier's DC level, and M1's and M2's noise from .noise runs of the same netlist from 25 and 100 ohm sources. Each parameter names its run. The kit's nfet_01v8 turns out to carry its channel noise between drain and source, with no induced gate noise, and γ1 fits at 1.65 to 1.85 of gm.
     - model_nf row (model testbench) at every corner, against the noise testbench's measurement of the same netlist at 50 ohm, which the fit never saw. make crossings.
     - Met. 0.010 dB at tt, worst 0.015 dB at ff_hot, and at most 0.015 dB at the crossings (make crossings). ctot_ff is 405.6 fF at tt and 363.7 fF with the Cex fault (DR-8).
   * - DR-20
     - low
     - Large inputs overstress M2. Near the 1 dB compression point the tank swings about 1.7 V around VDD.
     - The p1db testbench prints M2's peak drain-source voltage at each 2 dB step and the largest input at which it stays within 1.95 V, and the datasheet states it.
     - p1db testbench at tt (signoff run signoff/lna.toml, and signoff sim with --schematic).
     - M2's peak drain-source voltage passes 1.95 V at -18.8 dBm (extracted, -19.0 dBm schematic) and reaches 3.13 V at -2 dBm, while the gain compresses by 1 dB at -7.1 dBm. The datasheet gives -18.8 dBm as the largest input.
   * - DR-21
     - low
     - The sparam testbench printed frequency[vecmin(k)], but vecmin returns the smallest value, not its index, so k_min_mhz was wrong.
     - The frequency is taken from an index search on the sample nearest the meas result, and each measure starts from a sentinel that is checked.
     - sparam testbench at every corner.
     - k_min_mhz reads 3.98 to 4.52 GHz over the corners. DR-4's line is corrected.

No limit was eased in any of these fixes.
