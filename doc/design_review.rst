Design review
=============

The plan was read against the specification with concrete cases worked through it by hand, and only faults that could be shown were recorded (DR-1 to DR-8). The first cut was then read as at a design review, from its netlists, its waveforms and its noise shares, and the revised plan for the drawn core was read against it (DR-11 to DR-21). The signed-off drawn core and the model were read and rerun with a real board inductor, a package and lossy spirals (DR-22 to DR-36), and the plan was read against its budgets (DR-37 to DR-39) and again before the protection and the low-gain mode were built (DR-40 to DR-43). Each finding names the run that covers it. Findings whose fix belongs to work not yet built are marked open, with the test or run that will cover them.

Results are from the extracted core, from ``signoff run signoff/lna.toml`` and ``signoff run signoff/lna_core.toml`` at the five locked corners and 30 mismatch samples, unless another run is named, and crossing figures from ``make crossings`` (doc/crossings.rst). Both runs were made on the circuit with the real board inductor, the lossy spirals, the two-section src damper, the output resistor and the supply decoupling. The figures of DR-34 and DR-40 to DR-43 are from the core with the protection diodes and Lg at 40 nH (commit 1caa6e5, ``signoff run signoff/lna.toml --only spec`` and ``make crossings``). The figures of DR-22, DR-35 and DR-39 are from the core with the replicas' dummies, the narrower MR and the stronger damper (commit c15c0fc), and those of DR-25, DR-26 and DR-37 from the core with the input loop redrawn (commit abefbe8), with DR-37's loop resistance and wired noise figures rerun on commit c15c0fc. The results of the other findings were recorded on the core before that redraw (commit 0f43174) and were not rerun finding by finding, while the locked rows they name were all met again in each later core's sign-off run. High means a locked row failed at typical or at most corners as planned, medium that a row failed at one corner, under mismatch or after drawing, or that a budget was wrong, and low that a figure or a statement was wrong without a row failing.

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
     - Met. 0.25% at tt, worst 0.32% at ss_hot, and 0.32% at the crossings (ss_hot_shunt_high). Re-enable 0.23% at tt, worst 0.28% at ss_hot.
   * - DR-2
     - medium
     - Rfeed at 25 kohm gave about 0.04 of noise factor, three times its budget.
     - Rfeed is 100 kohm of res_xhigh_po, possible because start-up bypasses it. The kit's res_xhigh_po body is silent in .noise, so the noise testbench adds its noise (DR-16 and the failure notes).
     - noise testbench, share_rfeed_pct at every corner.
     - 1.2% of the added noise at tt, 0.8% at ss_hot, 1.7% at ff_cold.
   * - DR-3
     - high
     - The match left out the 150 fF pad and M1's Miller Cgd, which gave about 34 + j66 ohm and S11 near -4 dB.
     - The match is designed at pad_in with the pad and Cgd in place. With the spirals' real capacitance (DR-12, DR-13) Ls is 5.14 nH, and on the extracted core Lg acts as 39.5 nH at 915 MHz.
     - sparam testbench s11 row and noise testbench nf row at every corner, with each contributor's share.
     - Met. S11 -16.7 dB at tt, worst -14.9 dB at ss_hot. NF 2.48 dB at tt, worst 3.34 dB at ss_hot (DR-35).
   * - DR-4
     - high
     - A 3 GHz self-resonance on Ls made src capacitive above it and drove K below 1 near 3.3 to 4 GHz.
     - The first cut gave each spiral a shunt capacitance that followed its size, and shared M1's source junctions in the middle of each finger pair to keep src light. Its table stated that K's minimum lay at the 10 MHz end, which was wrong (DR-21): at tt the first cut's minimum was 19.0 near 902 MHz. The real spiral capacitance then replaced the estimate (DR-13).
     - sparam testbench stability row, 10 MHz to 6 GHz at every corner, with the frequency of the minimum (k_min_mhz).
     - Met. K from rf_in 9.82 at 1.13 GHz at tt, worst 6.78 at 1.12 GHz at ff_cold.
   * - DR-5
     - high
     - Gain taken from the two-port run saw 50 ohm at out instead of the tank, about 8 dB.
     - Gain and S11 come from an .ac run with the mixer load. Only K comes from the .sp runs, on further copies of the amplifier.
     - sparam testbench gain row at every corner. The function testbench's transient gain against it at every corner.
     - Met. 24.56 dB (.ac) against 24.57 dB (transient) at tt, and within 0.02 dB at every corner.
   * - DR-6
     - medium
     - The mismatch power budget left out the kit's voff term, so the highest of 30 samples reached 1.0 to 1.17 mW at 0.48 mA.
     - Nominal core current 0.43 mA (mirror ratio 44), MR one 5.5/0.3 finger (1.65 um²).
     - power_mismatch row, 30 fixed seeds (enable testbench).
     - Met. 685 to 843 uW. The extraction cannot see the replica's diffusion stress, which would raise this (DR-22, open).
   * - DR-7
     - medium
     - The MIM spread could push S11 past -10 dB at a band edge with Cex at half of Ctot.
     - Cex is 45 fF, 9% of Ctot (about 0.49 pF with the Miller part), and Cin is 5.1 pF, 10 x Ctot, so neither spread moves the match much.
     - s11 row at every corner and under mismatch. make crossings (ss with passives low, ff with them high, ff at 1.62 V, and the spirals' capacitance scaled).
     - Met. Worst -14.9 dB at the corners, -16.1 dB under mismatch, and -13.9 dB at the crossings without the package (ss_hot_shunt_low).
   * - DR-8
     - medium
     - Once the core is drawn, a Cex fault planted only in lna_input.sp would break LVS and move no row.
     - The Cex fault is planted in lna_input.sp and in the layout script alike, with make layout as its build, so LVS still matches. It has two entries: fault_cex_tenth aimed at the s11 row and fault_cex_tenth_ctot aimed at the project's ctot row, which holds the model's Ctot from 385 to 450 fF.
     - signoff run signoff/lna.toml, faults.
     - The model's ctot_ff moves from 405.7 to 363.7 fF at tt and from 391.8 to 355.3 fF at ff_hot, so fault_cex_tenth_ctot is caught at every corner. fault_cex_tenth is missed, because S11 still holds at every corner (-12.7 dB at tt, -11.1 dB at ss_hot, -14.9 dB at ff_cold), since Cex is 9% of Ctot at the noise optimum. It stays listed in signoff/pending with its three Cex sizes.
   * - DR-9
     - high
     - The tank fed out with no series capacitor. A mixer input returned to ground through its 2 kohm would draw about 0.88 mA through Ld, taking supply power to about 2.4 mW and power-down current to about 970 uA, while the planned testbench, with the 2 kohm to VDD, hid it.
     - A 2.9 pF MIM DC block (Cout) sits between the tank and out inside lna_load. Every testbench returns the mixer's 2 kohm and 250 fF to the chip's vss.
     - mixer_dc row of the project's configuration (enable testbench), with the power and powerdown rows on the same fixture.
     - Met. Under 5e-8 uA at every corner, from an average of 1e-10 V or less across the 2 kohm, far below ngspice's default voltage tolerance of 1 uV, so it reads as zero. Power 768 uW at tt, power-down 0.156 uA at ff_hot.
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
     - Met. 0.64 mA at tt, worst 0.72 mA at ff_cold. At every corner the highest current comes at the disable edge, and the start-up peak is 0.51 mA at tt and at most 0.67 mA (ff_hot), read from the same runs' waveforms.
   * - DR-12
     - medium
     - Ld's shunt capacitance was a tenth of a real spiral's. A met5 spiral of 40 nH with Q 6 carries about 1.4 pF and resonates the tank below the band on its own.
     - Each spiral's geometry, L (modified Wheeler formula of Mohan et al., "Simple accurate expressions for planar spiral inductances"), series R and shunt C (Magic's met5 figures) are stated beside it (make spirals). Ld is 23.95 nH (8 turns of 11 um, 365 um across, 1.24 pF), Ctune 10 x 10 um and Rdq 4.3 kohm.
     - gain and s11 rows at every corner, and make crossings with the shunt capacitance at 1.5 and 0.67 times its estimate.
     - Met. Gain 24.56 dB at tt, worst 22.23 dB at ss_hot. At the crossings the gain falls to 19.2 dB at ss_hot with 1.5 times the estimate.
   * - DR-13
     - high
     - Ls's own capacitance can drive K below 1. With its real 820 fF, Ls (5.14 nH, 4 turns of 22.5 um, 329 um across) self-resonates near 3.5 GHz, and K fell to -0.43 at 3.7 GHz at tt on the schematic.
     - Cex was lowered to 45 fF so that a smaller Ctot needs less Ls, and a damper loads src. It now has two sections of res_generic_po in series with a MIM, 100 ohm with 0.78 pF for the region above 3 GHz and 300 ohm with 1 pF around Ls's resonance (200 ohm with 1.9 pF since the bias was raised, DR-35), and cost 5.1% of the added noise at tt (DR-23).
     - stability rows at every corner on the extracted core, and make crossings with the spirals' capacitance at 1.5 and 0.67 times its estimate.
     - Met. K from pad_in at least 5.10 at the corners (ff_cold, 2.74 GHz) and 2.33 at ff_cold with 1.5 times the estimate (2.80 GHz).
   * - DR-14
     - medium
     - Cin's bottom plate (metal3) puts about 50 fF on one node, which on the gate is 8% of Ctot and moves the input resonance by about 4%.
     - Cin's top plate is on the gate and its bottom plate on the pad side, which the pad estimate already loads. On the extracted core the match still moved to 862 MHz, and Lg was lowered from 44.4 to 39.5 nH.
     - s11 row on the extracted core at every corner.
     - Met. -16.7 dB at tt, worst -14.9 dB at ss_hot.
   * - DR-15
     - medium
     - The noise budget missed at M1 and M2. The first cut's shares at tt were M1 0.31 of noise factor (budget 0.15), M2 0.09 (0.04) and the load 0.14 (0.10), so 0.45 dB was left for extraction.
     - The x node is drawn short, one metal2 plate each side of the replicas joined in metal3, and the shares are read again on the extracted core.
     - nf row and the noise testbench's shares on the extracted core at every corner.
     - The nf row is met (2.48 dB at tt, 3.34 dB at ss_hot), while the budgets are still missed. At tt M1 is 40.3% of the added noise, M2 11.9% and the load 19.5%.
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
     - signoff run, faults, on both configurations.
     - No fault crashes. fault_bias_slip (boost switch on enbuf) fails powerdown at every corner, 52 to 90 uA. fault_replica_gate fails lvs. fault_cex_tenth_ctot fails the ctot row, and fault_cex_tenth is missed (DR-8).
   * - DR-18
     - medium
     - Dummies tied to VSS beside an x, tank or src strip would be real nfets in LVS, since only shorted dummies are dropped.
     - Each dummy's gate and outer diffusion go to the net of the strip it shares, and MR and MC have their own islands with shorted dummies.
     - lvs check of signoff/lna_core.toml.
     - Passes. 116 devices and 8 ports match.
   * - DR-19
     - high
     - The model cannot reach 0.5 dB from gm, Ctot and one γ, since it has no term for M2 or Rfeed and the kit puts much of M1's channel noise at the source side.
     - The model (model/) solves the whole amplifier as a nodal network. Its core elements come from the extracted core with one port driven at a time and every port held at the applied amplifier's DC level, and M1's and M2's noise from .noise runs of the same netlist from 25 and 100 ohm sources. Each parameter names its run. The kit's nfet_01v8 turns out to carry its channel noise between drain and source, with no induced gate noise, and γ1 fits at 1.66 to 1.85 of gm.
     - model_nf row (model testbench) at every corner, against the noise testbench's measurement of the same netlist at 50 ohm, which the fit never saw. make crossings.
     - Met. 0.008 dB at tt, worst 0.012 dB at ff_hot, and at most 0.012 dB at the crossings. ctot_ff is 405.7 fF at tt and 363.7 fF with the Cex fault (DR-8).
   * - DR-20
     - low
     - Large inputs overstress M2. Near the 1 dB compression point the tank swings about 1.7 V around VDD.
     - The p1db testbench prints M2's peak drain-source voltage at each 2 dB step and the largest input at which it stays within 1.95 V, and the datasheet states it.
     - p1db testbench at tt (signoff run signoff/lna.toml, and signoff sim with --schematic).
     - M2's peak drain-source voltage passes 1.95 V at -18.3 dBm (extracted, -18.4 dBm schematic) and reaches 3.10 V at -2 dBm, while the gain compresses by 1 dB at -7.1 dBm. Every mode and corner is left to the ratings testbench (DR-30, open).
   * - DR-21
     - low
     - The sparam testbench printed frequency[vecmin(k)], but vecmin returns the smallest value, not its index, so k_min_mhz was wrong.
     - The frequency is taken from an index search on the sample nearest the meas result, and each measure starts from a sentinel that is checked.
     - sparam testbench at every corner.
     - k_min_mhz reads 1103 to 1129 MHz over the corners. DR-4's line is corrected.
   * - DR-22
     - high
     - The replica does not see M1's diffusion stress. Magic writes no sa or sb. With MR between one dummy on each side and M1's fingers in 46-gate islands, M1's current per finger was 24.0% above MR's at tt and 21.1 to 28.0% over the corners, and M2's 29.7 to 40.1% above MC's (mirror testbench on that geometry).
     - MR sits between 11 shorted dummies on each side and MC between 7, so that their diffusion reaches as far past the gate as the average finger's. ``make layout`` writes every finger of M1, MR, M2 and MC with its drawn sa and sb, and the mirror testbench compares each array's current per micrometre with its replica's at the 10 uA reference, with that diffusion and without it.
     - The mirror testbench at every corner and the project's mirror_m1 row at 3%.
     - Done. The stress moves M1's ratio by 0.21 to 0.25% and M2's by 0.015 to 0.028% over the corners. The row is 11.8 um longer, the gate bus 8 um high, and input_loop_ohm 0.997. That cost 0.014 dB of noise figure at tt and 0.016 dB at ss_hot (noise testbench, ``signoff sim``, before MR was narrowed).
   * - DR-23
     - high
     - A real 0402 chip inductor for Lg has 0.16 pF across it. With its nominal lowered to 32.7 nH so that it acts as 39.5 nH at 915 MHz, K from rf_in fell to 1.04 at tt and 0.87 at ss_cold, and K from pad_in to 0.77 at ss_cold, near 4.1 GHz, since the capacitance bypasses Lg's series loss that had given K its margin.
     - Lg in benches/board.sp carries the part's winding capacitance, its nominal chosen for 39.5 nH and Q 40 at 915 MHz. The damper was split into two sections (DR-13) and a 20 ohm res_generic_po (Rout) put between Cout and out, which gives the output port its own loss. The three other tries are in doc/failures.rst. Cost against the first signed-off core: 0.15 dB of noise figure at tt, of which 0.01 dB is the real Lg and the spiral loss.
     - stability row (K from rf_in), and the project's stability_pad (K from pad_in) and delta_pad rows, at every corner and in the 30 samples. make crossings.
     - Met on the redrawn core. K from rf_in at least 6.30 (ff_cold), from pad_in at least 5.37 (ff_cold) and 6.96 over the samples, abs(Δ) at most 0.99913 (ss_cold, 10 MHz, where the two-port is nearly lossless). At the crossings without the package K from pad_in is at least 3.45 (ff_cold_shunt_high).
   * - DR-24
     - high
     - With 1 nH in vss and vdd and no decoupling on chip, K was -0.08 at 1.75 GHz and S11 -8.6 dB at tt. Lightly damped decoupling resonates with the bond wires, and 20 pF with 1 ohm gave K from pad_in of -0.07 at ff_cold.
     - lna_decap (78.8 pF of nfet_01v8 gate with 21.4 pF of MIM above it, in series with 2 ohm of res_generic_po) is drawn in the core, which puts the ring with the package near 400 MHz and damps it. Every testbench feeds the amplifier through a package subcircuit, ideal in the locked runs, with the mixer, the reference and the enable driver returned to the chip's vss.
     - make crossings, twelve package cases at tt, ss_cold and ff_cold with 1 nH at the pad, every row recorded.
     - With 1 nH in vdd and up to 0.6 nH in vss every row holds: K from pad_in at least 1.63 (ff_cold, 412 MHz), S11 at most -12.9 dB, noise figure 2.43 dB at tt (commit c15c0fc). At ff_cold with 1 nH in vdd, K from pad_in is 1.05 at 0.8 nH in vss and 0.85 at 0.9 nH, and with 0.3 nH in vdd S11 is -10.33 dB at 0.5 nH and -10.09 dB at 0.6 nH. The datasheet states these limits, 0.8 and 0.6 nH, which were 0.8 and 0.5 nH on the redrawn core before the bias was raised and 0.9 and 0.7 nH before the input loop's redraw.
   * - DR-25
     - medium
     - The gate carries 70.5 fF to nets other than pad against a 10 fF estimate, 19.6 fF of it from its route through the bias channel, and x metal lies over M1's gate bar.
     - Rfeed and the bypass switches sit under the ring at the gate bus's fed end, and vg and the bypass controls come to them through the channel, so the gate has no channel track. The gate, src and x nets are drawn by coordinates, the x plate stays below M1's upper bar, which is strapped in metal1 alone, and two metal4 x bridges an island cross it. The schematic's comment on src now says what is drawn (src on the island edges). Cex is 18 fF, since the redrawn gate wiring adds 39 fF of its own to src, and Lg is 37.3 nH.
     - The extracted capacitance (sparam testbench's netlist at tt) before (commit 0f43174) and after, the model's ctot_ff, and the nf and stability rows at every corner. Each group of gate capacitors was also removed in turn from the tt noise netlist to price it (doc/failures.rst).
     - Done. The gate's capacitance to vg is 3.9 fF (was 10.8), to x 16.3 fF (was 12.5), to src 39.5 fF (was 14.8) and to vss 71.8 fF (was 23.8), 136.9 fF to nets other than pad in all. src carries 95.5 fF (was 68.7) and x 95.3 fF (was 93.9). Most of the growth is the gate bars and bus that the low resistance needs (DR-37), and at this tuning the gate to vss capacitance costs no noise, while each 10 fF from gate to x costs about 0.05 dB. ctot_ff 402 fF at tt, 390 to 421 fF over the corners. K from pad_in at least 5.37 (ff_cold).
   * - DR-26
     - medium
     - Ctune and Cdamp return through about 30 ohm of a 0.5 um metal1 ring, which no extracted testbench sees.
     - The core's vss pin is a metal5 plate below M1, beside Ls's src pin, joined to the decoupling's metal4 by a via4 array. Ctune's and the dampers' bottom plates reach the VSS spine in metal3 as wide as the capacitors, and from there the decoupling's metal4 and the vss plate carry them to the pin. Cex and the dampers' src ends reach Ls's pin in metal5.
     - The layout script's own calculation from the drawn shapes and Magic's sheet and contact resistances, printed by make layout and tabled in the README's layout section.
     - Done. Ctune 0.72 ohm, Cdamp and Cdamp2 0.33 ohm, the decoupling 0.29 ohm, the dampers' src heads 0.75 ohm and Cex 0.62 ohm, each under 1 ohm.
   * - DR-27
     - medium
     - The spirals kept Q 6 at every corner, while the met5 sheet resistance is 1.26 times typical at the high corner and 1.19 times at 85 C. At ss_hot with that loss the noise figure was 3.17 dB against 2.96 dB.
     - circuits/spiral.sp draws each spiral's series loss as the kit's res_generic_m5, sized for Q 6 at 27 C and typical metal, so the corner's sheet resistance and the simulator's temperature set it. The sparam testbench prints it from the DC drop across each spiral.
     - sparam testbench (ls_loss_ohm, ld_loss_ohm) against sizing/spirals.txt, and every row at every corner.
     - Ls reads 4.92, 4.40, 6.93, 2.98 and 4.69 ohm at tt, ss_cold, ss_hot, ff_cold and ff_hot, and Ld 22.95, 20.68, 32.57, 13.78 and 21.70 ohm, as sizing/spirals.txt computes from the kit's files (Q 4.3 at ss_hot, 9.9 at ff_cold). Every row holds.
   * - DR-28
     - medium
     - The model's acceptance cannot catch a missing contributor: its fit brackets 50 ohm, and the cascade and bad inputs are untested.
     - Open, with the model's next revision.
     - The model testbench at a reactive source the fit never used, and the model's tests.
     - Open.
   * - DR-29
     - low
     - Magic adds the metal4-over-metal3 overlap to every MIM, about 4%, so silicon will tune slightly high.
     - Open, a datasheet statement with the model's next revision.
     - None beyond the datasheet line.
     - Open.
   * - DR-30
     - high
     - The largest safe input is defined only at tt and in high gain, and at 1.98 V several devices exceed 1.95 V with no signal.
     - Open, with the low-gain mode.
     - A ratings testbench in every mode and corner.
     - Open. The p1db testbench gives -18.3 dBm at tt in high gain (DR-20).
   * - DR-31
     - high
     - The switches on the gate node have a rail on their gates and limit the low-gain and power-down ratings.
     - Open, with the low-gain mode.
     - The ratings testbench.
     - Open.
   * - DR-32
     - medium
     - A fixed split of M2 would change the high gain.
     - Open, with the low-gain mode (twins in antiphase).
     - sparam and noise rows in both modes.
     - Open.
   * - DR-33
     - medium
     - Steered current leaks back through the supply.
     - Open, with the low-gain mode. The 100 pF of decoupling (DR-24) is in.
     - make crossings with the package in low gain.
     - Open.
   * - DR-34
     - high
     - Protection capacitance at the pad beyond the 150 fF estimate breaks the match and the noise row (0.5 pF gives S11 of -2.4 dB at tt).
     - Two kit diodes in their own block (lna_esd): diode_pw2nd_05v5 from vss to the pad and diode_pd2nw_05v5 from the pad to vdd, each ten stripes of 0.29 by 5.5 um (15.95 um² of area and 115.8 um of junction), drawn left of Cin beside a metal3 to metal5 landing from the bond pad. They are sized by perimeter for the 1.33 A peak of a 2 kV human-body-model pulse: 11.5 mA per um of junction, half the 23 mA/um at which the 2 kV diodes of the IHP SG13G2 open PDK carry that peak (its ESD devices, diodevdd_2kv and diodevss_2kv). The application circuit's pad estimate is now the bond pad alone, 32.1 fF for 60 x 60 um of metal5 (Magic's figures), since the landing and the diodes are drawn and extracted. Lg was retuned for the new capacitance (DR-40).
     - The pad testbench (measure/pad_capacitance.py) and the project's pad_capacitance row, 150 fF at most from the extraction with the diodes at their bias; the sparam and noise rows at every corner; fault_esd_reversed on the powerdown row.
     - Done. The pad testbench reads 117.3 fF at tt and 110.4 to 123.7 fF over the corners (ff_cold to ss_hot) against 150 fF: the bond pad 32.1 fF, its landing, route and the diodes' wiring 44.0 fF, and the diodes 41.1 fF at tt (34.3 to 47.6 fF at their bias). S11 is -18.3 dB at tt and -16.5 dB at worst (ss_hot and ff_hot), against -14.3 and -13.0 dB before the protection, and the noise figure 2.40 dB at tt and 3.16 dB at ss_hot, as before it. The planted fault with the upper diode turned round (tests/faults/fault_esd_reversed.patch, schematic and layout) fails the powerdown row at all five corners, 10.4 to 21.8 mA against 2 uA (``signoff run signoff/lna.toml --only faults``), and LVS passes on the patched layout, so only a row catches it.
   * - DR-35
     - high
     - The noise figure's margin at the hot corners is nearly gone: 3.34 dB at ss_hot against 3.5 dB, and 3.41 dB at the ss_hot crossing with the spirals' capacitance at 1.5 times.
     - MR's fingers are 2.29 um against M1's 2.75 um, so M1 carries 52.8 times the reference, 19% more current at every corner, within the power row under mismatch. A current that rises with temperature was tried and gains little at ss_hot, because the slow corners carry the resistors' high corner (doc/failures.rst). The extra gm took K from pad_in to 0.06 at the ff_cold crossing with 1.5 times the spirals' capacitance, so the damper's second section is now 200 ohm with 1.9 pF. The noise budget below carries each change's cost.
     - nf rows at every corner and at the crossings, and the power rows.
     - Done in part. 2.41 dB at tt and 3.16 dB at ss_hot, from 2.55 and 3.40 dB on commit abefbe8, with gm at ss_hot 8.13 mS against 7.00 mS (model). The budget's targets for this step, 2.25 and 2.95 dB, are missed by 0.16 and 0.21 dB, since the power row under mismatch (1026 uW of 1100 uW) caps the current and the stronger damper takes 0.045 dB at tt back. The worst crossing, ss_hot with 1.5 times the spirals' capacitance, reads 3.23 dB against 3.47 dB before, and the tt crossings 2.39 to 2.47 dB (make crossings).
   * - DR-36
     - low
     - doc/crossings.rst did not show the landed circuit, its failure lines carried an absolute path of the machine that made them, and abs(Δ) from pad_in sat at 0.9991 near 10 MHz at every corner without a word on why.
     - The table is regenerated from the landed core, and its generator gives every run folder relative to the project. The datasheet says that abs(Δ) sits within 0.001 of 1 near 10 MHz, where the pad and the output's DC block are near opens and the two-port is nearly lossless, so that figure is structural and not a margin, and K carries the verdict.
     - make crossings, and tests/test_crossings_table.py (a run folder under the project is cited from it).
     - Done. 126 testbench runs at 23 crossings on commit c15c0fc, 407 of 408 rows met. The miss is the package case placed past K's limit (0.9 nH in vss at ff_cold).
   * - DR-37
     - high
     - The gate's wiring resistance, about 12 to 17 ohm as drawn by hand calculation, is in no testbench, and costs about 0.04 dB of noise figure per ohm at M1's gates.
     - M1 is 88 fingers of 2.75 um, on gate bars 0.075 um from the diffusion with seven rows of poly contacts, the lower bar fed along its length by a metal3 and metal4 bus and the upper one through rails at both ends. src is gathered over the row in metal3 to metal5 and taken at the middle to Ls's pin in metal5. The layout script computes each segment from its shapes and the kit's resistances, finger ends included (doc/failures.rst), and writes the sum for the wired noise testbench (noise_wired), which puts it between Lg and pad_in, and a project row (nf_wired) holds that figure at 3.5 dB.
     - make layout (input_loop_ohm), the noise_wired testbench and the nf_wired row at every corner, and the cost of 3 ohm on the board side of the pad against 3 ohm at M1's gates (noise testbench, schematic, signoff sim --schematic).
     - Done. input_loop_ohm = 0.997 (0.989 before the replicas' dummies lengthened the row). Wired noise figure 2.50 dB at tt, 1.84 dB at ss_cold, 3.26 dB at ss_hot, 1.73 dB at ff_cold and 3.04 dB at ff_hot, against 2.41, 1.77, 3.16, 1.66 and 2.94 dB without it. 3 ohm at the pad costs 1.85, 1.92 and 1.78 times what it costs at M1's gates at tt, ss_hot and ff_cold (0.218 against 0.118 dB at tt, on the schematic of commit abefbe8), so the wired figure is an upper bound. The nf_wired row holds at ss_hot with 0.24 dB to spare.
   * - DR-38
     - medium
     - Seven fingers on the tank leave low gain above 10 dB at the cold corners, since high gain reaches 27.07 dB at ff_cold.
     - Open, with the low-gain mode.
     - The low-gain gain row at every corner and in make crossings.
     - Open. High gain is 27.8 dB at ff_cold since the bias was raised (DR-35), and was 28.5 dB at ff_cold with 0.3 nH in vdd before it (make crossings).
   * - DR-39
     - medium
     - The load's noise share is mostly Ld's own loss, so removing the de-Q resistor wins only about 0.05 dB.
     - The load's share is restated with Ld in it, and the bias is raised for every corner instead of with temperature (DR-35).
     - nf rows at every corner and at the crossings, the power row, and the power at ff_hot printed.
     - Done. The load is 21.1% of the added noise at ss_hot. There Ld's 32.6 ohm acts as 582 ohm across the tank at 915 MHz, 71% of its conductance, against 21% for the mixer's 2 kohm and 8% for Rdq at its high corner (hand calculation), so about 15 of the 21.1 points are Ld's own loss. Rdq at twice its length gained 0.02 dB at tt and ss_hot and lifted the gain at ff_cold to 28.6 dB (noise and sparam testbenches on a trial copy), so it stays. The power is 996 uW at ff_hot, the peak supply current 0.81 mA (ff_cold) and S11 -13.4 dB at ff_hot. Ld's Q is the specification's 6.

   * - DR-40
     - medium
     - The match has no margin for the board inductor's tolerance: with Lg at 0.95 of its value S11 was -10.05 dB at ss_hot, since the S11 dip sat near 925 MHz.
     - With the diodes in, Lg is retuned to 40 nH at 915 MHz, a 33.0 nH catalogue part with its 0.16 pF of winding capacitance (benches/board.sp), which puts the S11 dip at 916 MHz at tt. The sparam testbench prints the part's nominal (lg_nh) and the dip's frequency (s11_dip_mhz). sweeps/board_lg.sp scales the part's nominal by lg_scale, and ``make crossings`` runs 0.95 and 1.05 at the five locked corners with the sparam, noise and function testbenches. The table's generator checks that each case's printed nominal is the scale times benches/board.sp's.
     - ``make crossings`` (ten Lg cases, doc/crossings.rst); tests/test_crossings_table.py for the nominal's check.
     - Done. The ten cases are met (doc/crossings.rst, make crossings on commit 1caa6e5): S11 at most -11.39 dB (ff_hot at 0.95) and -11.41 dB (ss_hot at 1.05), the noise figure at most 3.32 dB (ss_hot at 1.05), the gain at least 22.44 dB (sparam) and 22.30 dB (function, ss_hot at 1.05), and K at least 5.43 from rf_in (ss_cold) and 4.57 from pad_in (ff_cold). The part's nominal at 0.95 and 1.05 (31.4 and 34.7 nH) acts as 37.6 and 42.4 nH at 915 MHz, 6% either side of 40 nH. At tt with 1.05 the noise figure is 2.52 dB, past the 2.5 dB stretch row that the locked tt meets at 2.40 dB. Before the protection and the retune, 0.95 of the old part gave S11 of -9.59 dB at ss_hot and -9.86 dB at ff_hot (doc/failures.rst).
   * - DR-41
     - low
     - The cascade counts the mixer's input resistance twice, once in the amplifier's noise figure and once in the mixer's own.
     - The Friis cascade (model/friis.py) takes the amplifier's noise figure and available gain with the mixer's 250 fF alone on out, so the mixer's 2 kohm enters once, in the mixer's own figure, and the datasheet's receiver budget says so.
     - tests/test_model.py: the cascade's amplifier figure does not move when the mixer's resistance is divided by ten, the same network with that resistor kept reads more than 0.05 dB higher, and the receiver figure equals a hand-worked Friis sum, 10·log10(1.8113 + (15.849 - 1)/7.907) = 5.67 dB.
     - Done. The test passes (``make test``, pytest).
   * - DR-42
     - high
     - The noise budget ended past the locked typical row: 2.41 dB at tt plus the budgeted protection and twins gave 2.56 to 2.61 dB against 2.5 dB.
     - The budget below carries the extracted figure at tt beside the wired one at ss_hot, each change with its measured cost and run. The protection and the recentred match had to leave tt at 2.45 dB or less and the wired ss_hot at 3.36 dB or less, so that the twins' measured 0.026 dB still fit.
     - nf_typical and nf_wired rows at every change; the noise budget table below.
     - Done for the protection. The protection with Lg retuned moved the noise figure at tt from 2.410 to 2.404 dB (-0.006 dB) and the wired one at ss_hot from 3.259 to 3.280 dB (+0.021 dB), inside 2.45 and 3.36 dB (noise and noise_wired testbenches, table below).
   * - DR-43
     - medium
     - The kit's combined diode models have no series resistance (rs_int 981e-12 ohm·m² divided by the area), so no extracted run sees the diodes' loss.
     - ``make layout`` computes each diode's series resistance from its drawn geometry (well and diffusion from stripe to tap, contacts), 21.4 ohm for the lower diode and 9.0 ohm for the upper, and takes the device card's 981 and 600 ohm·um² over the area, 61.5 and 37.6 ohm, as the larger. It writes both with the diodes' size to build/gds/lna_core_wiring.spice. The noise_wired testbench measures each diode's capacitance at its bias from a copy of the diode alone, and puts the resistance at the pad as its equivalent shunt, (1 + x²)/(ωC·x) with x = ωCR, beside input_loop_ohm.
     - noise_wired testbench and nf_wired row at every corner.
     - Done. The diodes' shunts read 745 kohm (lower) and 3.37 Mohm (upper) at tt, and 524 kohm and 2.79 Mohm at ss_hot, with the diodes at 25.7 and 15.4 fF at tt and 30.6 and 17.0 fF at ss_hot. They take 0.25% of the added noise at tt and 0.29% at ss_hot, and cost 0.005 dB of the wired figure at tt and 0.025 dB at ss_hot against the same testbench with 1 mohm in each diode (2.490 and 3.255 dB, ``signoff sim``). The wired figure is 2.495 dB at tt and 3.280 dB at ss_hot, the nf_wired row's worst.
   * - DR-44
     - low
     - The start-up figures held only with no capacitance on iref and en raised after vdd, and no document said so.
     - The datasheet and README state both conditions.
     - enable testbench's iref and en sources, read.
     - Stated.

No limit was eased in any of these fixes.

Noise budget
------------

The noise figure at ss_hot is the binding budget, so each change states its cost there and at tt. Figures are the band maximum of the noise testbench on the extracted core, with the wired figure (input_loop_ohm at the pad) beside the last line.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - step
     - ss_hot
     - tt
     - run
   * - input loop drawn for resistance (DR-37)
     - 3.398 dB
     - 2.547 dB
     - ``signoff run signoff/lna.toml``, commit abefbe8
   * - replicas between dummies, row 11.8 um longer, gate bus 8 um (DR-22)
     - +0.016 dB
     - +0.014 dB
     - noise testbench, ``signoff sim``, before MR was narrowed
   * - MR at 2.29 um, core current 19% higher (DR-35)
     - -0.281 dB
     - -0.195 dB
     - ``signoff run signoff/lna.toml``, commit 050f159
   * - damper's second section 200 ohm with 1.9 pF, for K at the ff_cold crossing (DR-35)
     - +0.027 dB
     - +0.045 dB
     - the next line against commit 050f159
   * - the core before the protection
     - 3.160 dB
     - 2.410 dB
     - ``signoff run signoff/lna.toml``, commit c15c0fc
   * - target after the bias and layout retune
     - 2.95 dB
     - 2.25 dB
     - the plan's noise budget
   * - missed by
     - 0.21 dB
     - 0.16 dB
     -
   * - that core with input_loop_ohm (0.997 ohm) at the pad
     - 3.259 dB
     - 2.499 dB
     - noise_wired testbench, same run
   * - protection diodes (DR-34) with the pad estimate cut to the bond pad and Lg retuned to 40 nH (DR-40), measured together
     - -0.0007 dB
     - -0.006 dB
     - noise testbench, ``signoff run signoff/lna.toml --only spec``, commit 1caa6e5
   * - this core
     - 3.160 dB
     - 2.404 dB
     - same run
   * - the same step, wired: input_loop_ohm and the diodes' series resistance (DR-43) at the pad
     - +0.021 dB
     - -0.004 dB
     - noise_wired testbench, same run
   * - of which the diodes' series resistance
     - +0.025 dB
     - +0.005 dB
     - noise_wired testbench with 1 mohm in each diode, ``signoff sim``, commit 1caa6e5
   * - this core, wired
     - 3.280 dB
     - 2.495 dB
     - same run
   * - targets for this step (DR-42)
     - 3.36 dB, wired
     - 2.45 dB
     - the plan's noise budget

The current is capped by the power row under mismatch, where the highest of 30 samples drew 1026 uW against 1100 uW before the protection (985 uW with it), and each further 10% of current gains about 0.1 dB at tt and 0.14 dB at ss_hot (noise testbench with the reference scaled, extracted, commit abefbe8). A current rising with temperature gains little at ss_hot in this kit's corners (doc/failures.rst). The remaining shares are fixed by the specification or the board: Ld's and Ls's Q of 6 and Lg's Q of 40. The protection and the recentred match cost nothing at tt and 0.021 dB wired at ss_hot, so 0.096 dB is left at tt under the 2.5 dB row for the low-gain mode, whose twins were measured at 0.026 dB with an ideal capacitor (DR-42).
