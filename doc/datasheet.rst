mudlark-listen datasheet
========================

mudlark-listen is a 902 to 928 MHz low-noise amplifier for a sub-GHz IoT receiver on SKY130 at 1.8 V. It is an inductively degenerated cascode, and an added MIM capacitor (Cex) between M1's gate and source lets a 0.43 mA input device reach a real 50 ohm input through gm·Ls/Ctot while the source stays near the amplifier's noise optimum. An off-chip Lg resonates the input. The tank (Ld, de-Q'd by Rdq and tuned by Ctune) drives the mixer input through an on-chip DC block and a 20 ohm series resistor. A two-section damper on the source keeps the input lossy above Ls's self-resonance, and 100 pF of damped decoupling holds the supply against the package. A replica bias mirror sets M1's current from a 10 uA reference, and a start-up one-shot brings the gate to its level within about 0.65 us of enable.

::

  50 ohm port          chip pad                                          vdd
  rf_in --Lg (0402 part, 37.3 nH at 915 MHz)-- pad_in --Cin 5.1 pF-- gate --+               |
                                 |                           |    Ld 23.95 nH || Rdq 4.3 kohm || Ctune
                            Cpad 150 fF         Cex 18 fF  +-+               |
                                                           | M1 --- x --- M2 +-- tank --Cout 2.9 pF--Rout 20 ohm-- out --> mixer
                                                           +- src            |                                     (250 fF, 2 kohm)
                                                              |  \           vcas
                                                      Ls 5.14 nH  Rdamp 100 ohm + Cdamp 0.78 pF
                                                              |   Rdamp2 300 ohm + Cdamp2 1 pF
                                                             vss
  bias: iref (10 uA) -> Rshift, MC cascode and MR replica -> vg --Rfeed 100 kohm-- gate
        en -> buffer -> power-down switches, start-up one-shot (Rfeed bypass, replica-referred boost of vg)
  supply: vdd --Rdec 2 ohm-- 100 pF (MOS and MIM) -- vss

Every figure below is marked with its source: extracted (Magic's capacitance extraction of the drawn core, with the spirals, the pad and the board outside it), schematic (the block netlists in circuits/) or model (the Python noise model in model/, fed from port runs of the extracted core). Unless another run is named, the extracted figures come from ``signoff run signoff/lna.toml``, and the corner figures cover the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, resistors and capacitors high, -40 and 85 C) and ff_cold and ff_hot (1.98 V, resistors and capacitors low, -40 and 85 C). In those runs the package is ideal, and the package figures come from ``make crossings``.

The extraction holds capacitance only, so the gate wiring enters every extracted figure as capacitance and its resistance does not. M1 is drawn as 88 fingers of 2.75/0.3 um at 5 uA each, mirrored from a two-finger replica (MR), on gate bars fed along their length, which keeps the resistance of the input loop low. ``make layout`` computes that resistance from the drawn shapes with Magic's sheet and contact resistances, prints it as input_loop_ohm (0.989 ohm, from the pad through Cin, the gate bus and poly, and src to Ls's return) and writes it to build/gds/lna_core_wiring.spice. The noise figure is therefore given twice. The noise testbench leaves the loop's resistance out, and the noise_wired testbench repeats it with that resistance as a resistor between Lg and pad_in. An ohm there costs 1.85, 1.92 and 1.78 times what it costs at M1's gates at tt, ss_hot and ff_cold (noise testbench on the schematic, ``signoff sim --schematic``, with 3 ohm in each place), so the wired figure is an upper bound and the plain one a lower bound.

The drawn wiring adds 136.9 fF from the gate to nets other than pad (71.8 fF to vss, 39.5 fF to src, 16.3 fF to x and 3.9 fF to vg, extracted netlist of the sparam testbench at tt). Its 39 fF to src does part of Cex's work, so Cex is 2.9 x 2.9 um (18 fF).

The diffusion stress on the bias replica is in no figure here and is an open finding of the design review (doc/design_review.rst, DR-22). MR is two fingers of 2.75 um in a five-strip island. A plain deck of M1's fingers against MR with their drawn diffusion gave about 30% more core current at tt, an estimate made for the one-finger replica before the input loop's redraw and not yet repeated. Until the replica is given the diffusion of the fingers it mirrors, the power figures below are those of the extracted netlist, not of silicon.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Function
   * - pad_in
     - input
     - RF input at the chip pad, from the 50 ohm port through the off-chip Lg
   * - out
     - output
     - to the mixer input, AC coupled inside the IP
   * - iref
     - input
     - 10 uA reference current, sunk by the IP
   * - en
     - input
     - enable, active high
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground

The drawn core (lna_core) adds src and tank, to which the Ls and Ld spirals connect. src and the core's vss pin are metal5 plates below M1's centre, 1.6 um apart, where Ls lands.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply voltage (vdd)
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - Temperature
     - -40 to 85 C
     -
   * - Reference current (iref)
     - 10 uA
     - from its own supply. The pin sits at 1.02 to 1.20 V, 1.11 V at tt (extracted, enable testbench)
   * - Enable (en)
     - 0 V or vdd
     - CMOS levels. The transient testbenches switch it between the rails through 1 kohm with 1 ns edges, and levels between the rails were not simulated.
   * - Ground inductance (vss), with 1 nH at the pad
     - 0.8 nH at most with 1 nH in vdd, 0.5 nH at most with 0.3 nH in vdd
     - see Package
   * - Supply inductance (vdd), with 1 nH at the pad
     - 0.3 to 2 nH simulated
     - more supply inductance raises K, see Package

Application circuit
-------------------

The input is fed from a 50 ohm source through an off-chip Lg between the port (rf_in) and pad_in. Lg must act as 37.3 nH with Q 40 at 915 MHz. A wire-wound chip inductor of 0402 size has about 0.16 pF across its winding and acts as L/(1 - (f/fsrf)²) below its self-resonance, so the testbenches (benches/board.sp) use a part of 31.2 nH nominal with 0.16 pF across it and 3.7 ohm in series, which self-resonates near 2.25 GHz and gives the tuned 37.3 nH and Q 40 at 915 MHz. A 39 nH part of the same kind would act as about 49 nH. On the core before the input loop's redraw, which was tuned with 39.5 nH, such a part left S11 near -4.6 dB at ss_cold (sparam testbench, design review). Lg sets the input's centre frequency, and it was chosen for the extracted core. It was 39.5 nH until the redrawn gate wiring added capacitance at the gate and moved the input's resonance down.

The pad is taken as 150 fF. Ls (5.14 nH, 4 turns of 22.5 um met5, 329 um across) and Ld (23.95 nH, 8 turns of 11 um met5, 365 um across) are on-chip spirals outside the drawn core, simulated as lumped models with their shunt capacitance from Magic's met5 figures (820 fF and 1239 fF, make spirals) and their series loss drawn as the kit's metal5 resistor. That loss is set for Q 6 at 915 MHz, 27 C and typical metal, and follows the corner's sheet resistance and temperature:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Series loss at 915 MHz
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Ls, ohm (Q)
     - 4.92 (6.0)
     - 4.40 (6.7)
     - 6.93 (4.3)
     - 2.98 (9.9)
     - 4.69 (6.3)
   * - Ld, ohm (Q)
     - 22.95 (6.0)
     - 20.68 (6.7)
     - 32.57 (4.2)
     - 13.78 (10.0)
     - 21.70 (6.3)

The resistances are printed by the sparam testbench from the DC drop across each spiral (extracted run) and agree with sizing/spirals.txt, which computes them from the kit's files. The out pin drives a mixer input of 250 fF and 2 kohm to ground. An on-chip 2.9 pF capacitor blocks the tank's DC, so the mixer input may be returned to ground.

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners, and the corner is named beside each. Typical is tt. The package is ideal.

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 11 8 8 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Voltage gain, rf_in to out, 915 MHz
     - 22.39 (ss_hot)
     - 24.76
     - 27.32 (ff_cold)
     - dB
     - extracted
     - sparam testbench, gain row
   * - Voltage gain, pad_in to out, 915 MHz
     - 6.61 (ss_hot)
     - 9.59
     - 12.76 (ff_cold)
     - dB
     - extracted
     - sparam testbench, gain_pad_db
   * - Noise figure, highest from 902 to 928 MHz, source at 290 K
     - 1.71 (ff_cold)
     - 2.55
     - 3.40 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf row
   * - Noise figure at 915 MHz
     - 1.69 (ff_cold)
     - 2.53
     - 3.38 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf_915_db
   * - Noise figure with the input loop's 0.989 ohm between Lg and pad_in, highest from 902 to 928 MHz
     - 1.79 (ff_cold)
     - 2.64
     - 3.50 (ss_hot)
     - dB
     - extracted
     - noise_wired testbench, nf_wired row
   * - S11, highest from 902 to 928 MHz
     - -17.19 (ss_cold)
     - -14.36
     - -12.76 (ss_hot)
     - dB
     - extracted
     - sparam testbench, s11 row
   * - Rollett K from rf_in, lowest from 10 MHz to 6 GHz
     - 6.30 (ff_cold, 1.10 GHz)
     - 8.99 (1.12 GHz)
     - 10.70 (ss_hot)
     - 
     - extracted
     - sparam testbench, stability row
   * - Rollett K from pad_in, lowest from 10 MHz to 6 GHz
     - 5.37 (ff_cold, 1.15 GHz)
     - 7.47 (1.16 GHz)
     - 10.12 (ss_hot)
     - 
     - extracted
     - sparam testbench, stability_pad row
   * - abs(Δ) from pad_in, highest from 10 MHz to 6 GHz
     - 0.99904 (ff_hot)
     - 0.99910
     - 0.99913 (ss_cold)
     - 
     - extracted
     - sparam testbench, delta_pad row
   * - Supply current, enabled
     - 420 (ss_hot)
     - 426
     - 433 (ff_cold)
     - uA
     - extracted
     - sparam testbench, idd_ua
   * - Supply power, enabled
     - 680 (ss_hot)
     - 766
     - 858 (ff_cold)
     - uW
     - extracted
     - enable testbench, power_uw
   * - Power-down supply current, reference excluded
     - 0.0001 (ss_cold)
     - 0.001
     - 0.156 (ff_hot)
     - uA
     - extracted
     - powerdown testbench, powerdown row
   * - Start-up, enable to supply current within 2%
     - 357 (ff_cold)
     - 487
     - 648 (ss_hot)
     - ns
     - extracted
     - enable testbench, settle_ns
   * - Core current error 1 us after enable
     - 0.14 (ff_cold)
     - 0.25
     - 0.31 (ss_hot)
     - %
     - extracted
     - enable testbench, startup row
   * - Peak supply current, enable and disable edges
     - 0.56 (ss_cold)
     - 0.65
     - 0.72 (ff_cold)
     - mA
     - extracted
     - enable testbench, peak_current row
   * - DC current into the mixer's 2 kohm
     - 
     - 
     - 5.9e-8 (ss_hot)
     - uA
     - extracted
     - enable testbench, mixer_dc row
   * - Input 1 dB compression, 915 MHz, tt
     - 
     - -7.3
     - 
     - dBm
     - extracted
     - p1db testbench, p1db row
   * - Input 1 dB compression, 915 MHz, tt
     - 
     - -11.3
     - 
     - dBm
     - schematic
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic`` on the schematic before the input loop's redraw (commit 0f43174), not rerun
   * - Largest input with M2's drain-source voltage within 1.95 V, 915 MHz, tt
     - 
     - -17.9
     - 
     - dBm
     - extracted
     - p1db testbench, vds_m2_limit_in_dbm
   * - Largest input with M2's drain-source voltage within 1.95 V, 915 MHz, tt
     - 
     - -18.4
     - 
     - dBm
     - schematic
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic`` on the schematic before the input loop's redraw (commit 0f43174), not rerun

K from pad_in is the IP's own stability: K does not change under a lossless embedding, so it holds on any lossless board, while K from rf_in also counts Lg's loss. abs(Δ) peaks near 10 MHz at every corner, where the pad's Cin and the output's Cout are near opens and the two-port is almost lossless, so it sits within 0.001 of 1 there by its structure and is no margin. Above 100 MHz it is well below 1, and K carries the verdict. At every corner the peak supply current comes at the disable edge, and the peak during start-up is 0.51 mA at tt and at most 0.61 mA at ff_cold (same runs, from the waveform). The DC current into the mixer is the average of 1.2e-10 V or less across its 2 kohm, far below ngspice's 1 uV voltage tolerance, so it reads as zero.

The wired noise figure holds the project's nf_wired row (3.5 dB at most over the band) at every corner, with the least margin at ss_hot (3.4956 dB). There the loop's 0.989 ohm takes 2.0% of the added noise, and at tt 2.5%. Without it, the noise figure at tt misses the 2.5 dB stretch row (nf_typical) at 2.547 dB. That row gates nothing.

Available input power is referred to the 50 ohm port. M2 is rated 1.8 V, and its peak drain-source voltage reaches 3.08 V at -2 dBm (extracted), because the tank swings far above VDD once the input passes about -18 dBm. Inputs above -17.9 dBm overstress M2 even though the gain has not yet compressed by 1 dB. The schematic's compression figures were not rerun after the input loop's redraw and belong to the schematic before it (M1 in 44 fingers of 5.5 um, Cex 45 fF). That run used Lg at 39.5 nH, which suited the extracted core of that time, so its input was off tune and its small-signal gain was 21.7 dB against the extracted core's 24.6 dB. The extracted core's small-signal gain is now 24.8 dB.

Mismatch
~~~~~~~~

Thirty fixed-seed mismatch samples at tt, extracted, from the same run. Each testbench draws its own samples, and the sparam testbench holds three copies of the amplifier, so a sample number names a draw of one testbench only.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Lowest
     - Mean
     - Highest
     - Unit
   * - Noise figure, highest from 902 to 928 MHz (noise testbench)
     - 2.40
     - 2.56
     - 2.69
     - dB
   * - Voltage gain, rf_in to out, 915 MHz (sparam testbench)
     - 24.38
     - 24.73
     - 25.15
     - dB
   * - S11, highest from 902 to 928 MHz (sparam testbench)
     - -14.88
     - -14.34
     - -13.88
     - dB
   * - Rollett K from pad_in, lowest (sparam testbench)
     - 6.96
     - 7.56
     - 8.07
     -
   * - Supply power (enable testbench)
     - 689
     - 765
     - 876
     - uW
   * - Peak supply current, enable and disable edges (enable testbench)
     - 0.61
     - 0.65
     - 0.71
     - mA
   * - Start-up, enable to supply current within 2% (enable testbench)
     - 476
     - 487
     - 500
     - ns

Package
-------

The package was simulated by ``make crossings`` (doc/crossings.rst) with bond wires and leads in series with pad_in, vdd and vss, and with the mixer, the reference and the enable driver returned to the chip's vss. Lg was left at its value for an ideal package, so the pad's 1 nH detunes the input a little. Each case runs the sparam, noise, enable, powerdown and function testbenches on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 24 14 10 10 10 10 10

   * - Corner
     - pad, vdd, vss (nH)
     - K from pad_in
     - K from rf_in
     - S11 (dB)
     - NF (dB)
     - Gain (dB)
   * - tt
     - 1, 1, 0.3
     - 6.26
     - 7.48
     - -13.91
     - 2.56
     - 24.70
   * - ss_cold
     - 1, 1, 0.3
     - 5.81
     - 6.86
     - -13.99
     - 1.91
     - 25.45
   * - ff_cold
     - 1, 1, 0.3
     - 4.30
     - 4.97
     - -13.64
     - 1.73
     - 27.16
   * - tt
     - 1, 1, 0.6
     - 3.38
     - 3.94
     - -12.75
     - 2.56
     - 24.94
   * - ss_cold
     - 1, 1, 0.6
     - 3.46
     - 4.00
     - -12.60
     - 1.92
     - 25.65
   * - ff_cold
     - 1, 1, 0.6
     - 1.74
     - 2.07
     - -12.15
     - 1.73
     - 27.47
   * - tt
     - 1, 1, 1
     - 1.77
     - 2.11
     - -11.95
     - 2.57
     - 25.05
   * - tt
     - 1, 2, 0.3
     - 6.98
     - 8.38
     - -14.74
     - 2.57
     - 24.44
   * - ff_cold
     - 1, 1, 0.8
     - 1.14
     - 1.39
     - -11.55
     - 1.73
     - 27.57
   * - ff_cold
     - 1, 1, 0.9
     - 0.94 (fails)
     - 1.17
     - -11.32
     - 1.74
     - 27.60
   * - ff_cold
     - 1, 0.3, 0.5
     - 1.64
     - 1.97
     - -10.04
     - 1.75
     - 28.95
   * - ff_cold
     - 1, 0.3, 0.6
     - 1.30
     - 1.59
     - -9.82 (fails)
     - 1.76
     - 28.88

In every case with 0.5 nH or more in vss, and at ff_cold with 0.3 nH, the lowest K lies between 370 and 620 MHz, where the decoupling rings with the bond wires. ff_cold has the least margin. With 1 nH in vdd, K from pad_in sets the limit. It holds with up to 0.8 nH in vss and falls to 0.94 at 0.9 nH. With 0.3 nH in vdd the match sets it instead. S11 reaches -9.82 dB at 0.6 nH in vss while K from pad_in is still 1.30, since a shorter supply wire lifts the ring towards the band (572 MHz against 412 MHz with 1 nH in vdd). At tt, 2 nH in vdd raises K. Every other row holds in every package case, with the power-down, start-up and peak-current figures within those of the locked corners. The noise figure rises by at most 0.04 dB (ff_cold), and at tt (2.56 to 2.57 dB) it misses the 2.5 dB stretch row, as it does without the package. With 0.3 nH in vdd the gain at ff_cold reaches 28.9 dB. A package with more ground inductance needs a second downbond or more supply wire, and Lg may be lowered by the pad's bond wire to recentre the match.

Noise model
-----------

The model in model/ solves the amplifier as a nodal network at each frequency: the 50 ohm source, Lg with its winding capacitance and loss, the pad, Cin, the gate's capacitance to ground and its loss, Ctot from gate to source, M1's Cgd, gm with its delay, body transconductance and drain admittance, the src node with both damper sections and Ls with its shunt capacitance, the x node, M2 and its output admittance, and the tank with Rdq, Ctune, Ld, Cout, Rout and the mixer input. Every resistor contributes 4kT/R. M1 carries drain noise 4kT·γ1·gm and induced gate noise 4kT·δ1·ω²Ctot²/(5gm) with the long-channel correlation j0.395, and M2 carries drain noise 4kT·γ2·gm2. The model bench (``model`` in signoff/lna.toml, model/bench.py) finds every element from runs of the same extracted netlist at the same corner:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameters
     - tt value
     - Run that gives them
   * - Lg, Ls, Ld with their loss and capacitance, the pad, the mixer
     - as stated
     - ports testbench, elements of the applied amplifier as simulated
   * - Cin, pad capacitance inside the core
     - 5.29 pF, 42 fF
     - ports testbench, the core with one port driven at a time (pad, src, tank, out) and each held at the applied amplifier's DC level
   * - Ctot, gate to ground, Cgd, gate to tank
     - 402, 159, 76, 0.7 fF
     - ports testbench, gate node with pad, src and tank driven in turn
   * - gm, gmb, M1's drain conductance
     - 8.03, 1.90, 0.14 mS
     - ports testbench, src current and x node
   * - Damper sections, src capacitance
     - 102 ohm and 0.81 pF, 300 ohm and 1.02 pF, 0.28 pF
     - ports testbench, src admittance fitted from 715 to 1115 MHz
   * - gm2, x node capacitance, tank loss
     - 8.46 mS, 207 fF, 237 uS
     - ports testbench, tank current and x node
   * - Cout, Rout
     - 3.04 pF, 19.9 ohm
     - ports testbench, out driven
   * - Rfeed
     - 100 kohm
     - ports testbench, 1 A across it at 10 Hz
   * - γ1, δ1, γ2
     - 1.80, 0.00004, 1.12
     - model noise testbench, .noise at 915 MHz from 25 and 100 ohm sources, M1 and M2 groups

Cin and the pad capacitance here are what the extraction holds inside the core: Cin reads about 4% above its drawn 5.1 pF because Magic also counts each MIM's metal4-over-metal3 overlap, and the 42 fF is the core's own wiring at pad_in, beside the 150 fF pad of the application circuit. The kit's noise model for nfet_01v8 has no induced gate noise, so δ1 fits near zero at every corner and the correlation (a textbook value) hardly matters. The rest of the bias, 0.09% of the added noise at tt, is left out, and like the extraction the model holds no wiring resistance. The model's noise figure is then compared with the noise testbench's own measurement of the same netlist at 50 ohm, which the fit never saw:

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 12 14 14 14 12

   * - Corner
     - NF model (dB)
     - NF extracted (dB)
     - Error (dB)
     - Gain model (dB)
     - S11 model (dB)
     - Ctot model (fF)
     - Fmin model (dB)
   * - tt
     - 2.522
     - 2.526
     - 0.003
     - 24.78
     - -14.37
     - 402
     - 2.50
   * - ss_cold
     - 1.854
     - 1.854
     - 0.000
     - 25.66
     - -17.20
     - 421
     - 1.85
   * - ss_hot
     - 3.374
     - 3.378
     - 0.004
     - 22.42
     - -12.77
     - 397
     - 3.33
   * - ff_cold
     - 1.687
     - 1.689
     - 0.002
     - 27.33
     - -16.40
     - 414
     - 1.68
   * - ff_hot
     - 3.061
     - 3.069
     - 0.008
     - 24.37
     - -13.42
     - 390
     - 3.00

The noise figures are at 915 MHz, and the model's S11 is its highest from 902 to 928 MHz. The extracted gain and S11 beside them are in the electrical table. The model's error stays within 0.008 dB at every corner and at the eleven crossings without the package (doc/crossings.rst), where Ctot is 390 fF at least, against the specification's 0.5 dB (model_nf row). Fmin is that of the amplifier with the mixer load on out, the same load as the noise figure, and at 915 MHz and tt the model gives it as 2.50 dB with Rn 13.9 ohm and Γopt of magnitude 0.10 at the 50 ohm plane of rf_in, so the 50 ohm source is within 0.03 dB of the noise optimum. ``make model`` writes each corner's parameters, its curves and a Touchstone file (build/model/CORNER/lna_CORNER.s2p, S-parameters from rf_in to out in 50 ohm, 500 to 1500 MHz) for system simulators. Its noise parameters are the two-port's own, with out unloaded, so its Fmin at 915 MHz and tt is 2.41 dB.

Receiver budget
~~~~~~~~~~~~~~~

``make friis MIXER_NF=12 MIXER_GAIN=8`` cascades the amplifier at tt with a mixer of 12 dB noise figure and 8 dB gain (model):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Stage
     - NF (dB)
     - Available gain (dB)
   * - amplifier
     - 2.43
     - 9.22
   * - mixer
     - 12.00
     - 8.00
   * - receiver
     - 5.48
     - 17.22

The amplifier's available gain is taken at out with the mixer's 250 fF on the tank, and its noise figure there leaves out the mixer's 2 kohm, whose noise belongs to the mixer's own figure. That figure must be quoted from a source of 561 - j116 ohm, the amplifier's output impedance at 915 MHz. The high-impedance tank gives about 25 dB of voltage gain but under 10 dB of available power gain, so the mixer's noise weighs heavily.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um²)
     - Source
   * - Drawn core (lna_core), with 100 pF of decoupling
     - 39,039
     - lna_core.area_um2, ``signoff run signoff/lna_core.toml``
   * - Ls spiral, 329 x 329 um
     - 108,241
     - stated geometry (make spirals)
   * - Ld spiral, 365 x 365 um
     - 133,225
     - stated geometry (make spirals)
   * - Total
     - 280,505
     - without the pad, the spacing between the parts and the off-chip Lg

Curves
------

The curves are made by ``make plots`` from ``signoff sim`` runs on the extracted core at the five corners (sparam, noise, enable and model testbenches) and at tt (p1db testbench).

.. image:: img/gain_s11.png
   :alt: gain from rf_in to out and S11 against frequency at the five corners, extracted

.. image:: img/noise_figure.png
   :alt: noise figure against frequency at the five corners, extracted, with the model's curves

.. image:: img/startup.png
   :alt: supply current and M1's gate after enable at the five corners, extracted

.. image:: img/compression.png
   :alt: gain and M2's peak drain-source voltage against input power at tt, extracted

.. image:: img/lna_core_layout.png
   :alt: layout of lna_core
