mudlark-listen datasheet
========================

mudlark-listen is a 902 to 928 MHz low-noise amplifier for a sub-GHz IoT receiver on SKY130 at 1.8 V. It is an inductively degenerated cascode, and an added MIM capacitor (Cex) between M1's gate and source lets a 0.51 mA input device reach a real 50 ohm input through gm·Ls/Ctot while the source stays near the amplifier's noise optimum. An off-chip Lg resonates the input. The tank (Ld, de-Q'd by Rdq and tuned by Ctune) drives the mixer input through an on-chip DC block and a 20 ohm series resistor. A two-section damper on the source keeps the input lossy above Ls's self-resonance, and 100 pF of damped decoupling holds the supply against the package. A replica bias mirror sets M1's current at 52.8 times a 10 uA reference, and a start-up one-shot brings the gate to its level within about 0.65 us of enable. Two of the kit's junction diodes protect the pad, sized for a 2 kV human-body-model pulse, and the off-chip Lg was tuned with their capacitance in place.

::

  50 ohm port          chip pad                                          vdd
  rf_in --Lg (0402 part, 40 nH at 915 MHz)---- pad_in --Cin 5.1 pF-- gate --+               |
                                               |             |    Ld 23.95 nH || Rdq 4.3 kohm || Ctune
                            Cpad 32.1 fF, ESD -+ Cex 18 fF +-+               |
                                                           | M1 --- x --- M2 +-- tank --Cout 2.9 pF--Rout 20 ohm-- out --> mixer
                                                           +- src            |                                     (250 fF, 2 kohm)
                                                              |  \           vcas
                                                      Ls 5.14 nH  Rdamp 100 ohm + Cdamp 0.78 pF
                                                              |   Rdamp2 200 ohm + Cdamp2 1.9 pF
                                                             vss
  bias: iref (10 uA) -> Rshift, MC cascode and MR replica -> vg --Rfeed 100 kohm-- gate
        en -> buffer -> power-down switches, start-up one-shot (Rfeed bypass, replica-referred boost of vg)
  supply: vdd --Rdec 2 ohm-- 100 pF (MOS and MIM) -- vss
  ESD (lna_esd): vss -|>|- pad_in -|>|- vdd, kit diodes as narrow stripes; Cpad is the bond pad alone

Every figure below is marked with its source: extracted (Magic's capacitance extraction of the drawn core, with the spirals, the pad and the board outside it), schematic (the block netlists in circuits/) or model (the Python noise model in model/, fed from port runs of the extracted core). Unless another run is named, the extracted figures come from ``signoff run signoff/lna.toml --only spec`` on commit 1caa6e5, and the corner figures cover the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, resistors and capacitors high, -40 and 85 C) and ff_cold and ff_hot (1.98 V, resistors and capacitors low, -40 and 85 C). In those runs the package is ideal, and the package figures come from ``make crossings``.

The extraction holds capacitance only, so the gate wiring enters every extracted figure as capacitance and its resistance does not. M1 is drawn as 88 fingers of 2.75/0.3 um at 5.8 uA each, mirrored from a replica (MR) of two fingers of 2.29/0.3 um, on gate bars fed along their length, which keeps the resistance of the input loop low. ``make layout`` computes that resistance from the drawn shapes with Magic's sheet and contact resistances, prints it as input_loop_ohm (0.997 ohm, from the pad through Cin, the gate bus and poly, and src to Ls's return) and writes it to build/gds/lna_core_wiring.spice. The noise figure is therefore given twice. The noise testbench leaves the loop's resistance out, and the noise_wired testbench repeats it with that resistance as a resistor between Lg and pad_in. An ohm there costs 1.85, 1.92 and 1.78 times what it costs at M1's gates at tt, ss_hot and ff_cold (noise testbench on the schematic, ``signoff sim --schematic``, with 3 ohm in each place), so the wired figure is an upper bound and the plain one a lower bound.

The drawn wiring adds 142.4 fF from the gate to nets other than pad (75.0 fF to vss, 42.7 fF to src, 15.7 fF to x and 4.0 fF to vg, extracted netlist of the sparam testbench at tt on commit 1caa6e5). Its 43 fF to src does part of Cex's work, so Cex is 2.9 x 2.9 um (18 fF).

The extraction also leaves out the stress of the diffusion past each gate, which the kit's nfet_01v8 models through sa and sb. MR sits between 11 shorted dummies on each side, and MC between 7, so that each sees the diffusion of the average finger it mirrors. The mirror testbench gives every finger of M1, MR, M2 and MC its drawn sa and sb (written by ``make layout``) and finds that the stress moves M1's ratio by 0.21 to 0.25% and M2's by at most 0.03% over the corners, so the extracted power figures below hold for silicon within that. With one dummy each side of MR, M1's ratio was 24.0% high at tt.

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
     - RF input at the chip pad, from the 50 ohm port through the off-chip Lg, with a diode to vss and a diode to vdd (see Input protection)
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
     - from its own supply. The pin sits at 1.03 to 1.21 V, 1.12 V at tt (extracted, enable testbench). The start-up figures are for a reference with no capacitance on iref. Capacitance there slows the start-up, because in power-down the pin is held at vss and the reference must first recharge it, and with 1 pF on iref the current is not within 2% of its final value 1 us after enable at ss_cold.
   * - Enable (en)
     - 0 V or vdd
     - CMOS levels. The transient testbenches switch it between the rails through 1 kohm with 1 ns edges, and levels between the rails were not simulated. en is raised after vdd has reached its level. With en held high while vdd ramps up in 1 us, the current is not within 2% of its final value 1 us after the ramp at ss_cold.
   * - Ground inductance (vss), with 1 nH at the pad
     - 0.8 nH at most with 1 nH in vdd, 0.6 nH at most with 0.3 nH in vdd
     - see Package
   * - Supply inductance (vdd), with 1 nH at the pad
     - 0.3 to 2 nH simulated
     - more supply inductance raises K, see Package

Application circuit
-------------------

The input is fed from a 50 ohm source through an off-chip Lg between the port (rf_in) and pad_in. Lg must act as 40 nH with Q 40 at 915 MHz. A wire-wound chip inductor of 0402 size has about 0.16 pF across its winding and acts as L/(1 - (f/fsrf)²) below its self-resonance, so the testbenches (benches/board.sp) use a 33.0 nH part, a catalogue value, with 0.16 pF across it and 3.9 ohm in series, which self-resonates near 2.19 GHz and gives the tuned 40 nH and Q 40 at 915 MHz. A 40 nH part of the same kind would act as about 50 nH. Lg sets the input's centre frequency and was chosen on the extracted core with the protection diodes in, for the S11 dip at 916 MHz at tt (910 to 920 MHz over the corners, sparam testbench, s11_dip_mhz). It was 39.5 nH before the input loop's redraw and 37.3 nH before the protection. The rows hold with the part's nominal at 0.95 and 1.05 of 33.0 nH, that is ±5% (see Board inductor's tolerance).

The bond pad is taken as 32.1 fF, 60 x 60 um of metal5 alone (22.8 fF of area and 9.3 fF of edge from Magic's metal5 figures), since its landing, its route and the protection diodes are drawn in the core and extracted (see Input protection). Ls (5.14 nH, 4 turns of 22.5 um met5, 329 um across) and Ld (23.95 nH, 8 turns of 11 um met5, 365 um across) are on-chip spirals outside the drawn core, simulated as lumped models with their shunt capacitance from Magic's met5 figures (820 fF and 1239 fF, make spirals) and their series loss drawn as the kit's metal5 resistor. That loss is set for Q 6 at 915 MHz, 27 C and typical metal, and follows the corner's sheet resistance and temperature:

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

Input protection
----------------

pad_in carries two of the kit's junction diodes (circuits/lna_esd.sp, drawn by layout/lna_esd.py left of Cin): diode_pw2nd_05v5 from vss to the pad, which conducts when the pad goes below vss, and diode_pd2nw_05v5 from the pad to vdd, which conducts when it goes above vdd. Each is ten stripes of 0.29 by 5.5 um, 15.95 um² of junction area and 115.8 um of perimeter. The stripes are narrow because the area carries most of the capacitance (1.35 fF/um² against 0.036 fF/um of edge for diode_pw2nd_05v5 at 0 V, the kit's model card) and the perimeter carries the current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Source
   * - Human-body-model level that the diodes are sized for
     - 2 kV (1.33 A peak into 1.5 kohm)
     - sized by hand calculation, not tested
   * - Current per um of junction at that peak
     - 11.5 mA/um
     - hand calculation, against 23 mA/um, the peak that the 2 kV diodes of the IHP SG13G2 open PDK carry on 58.08 um of junction (its ESD devices, diodevdd_2kv and diodevss_2kv), so a margin of 2
   * - Series resistance, lower and upper diode
     - 61.5 and 37.6 ohm
     - the kit's per-device cards (981 and 600 ohm·um² over the area), larger than the hand calculation from the drawn stripes and taps (21.4 and 9.0 ohm), both printed by ``make layout``

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Capacitance at pad_in (fF)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - Bond pad, 60 x 60 um of metal5
     - 32.1
     - 32.1
     - 32.1
     - 32.1
     - 32.1
     - Magic's metal5 figures, by hand
   * - Landing, route and the diodes' wiring, Cin's bottom plate left out
     - 44.0
     - 44.0
     - 44.0
     - 44.0
     - 44.0
     - extracted
   * - Both diodes at their bias (pad at vss, vdd at the corner's supply)
     - 41.1
     - 44.6
     - 47.6
     - 34.3
     - 36.5
     - extracted geometry, the kit's models
   * - Total, the pad_capacitance row (150 fF at most)
     - 117.3
     - 120.8
     - 123.7
     - 110.4
     - 112.6
     - pad testbench
   * - Cin's bottom plate, which belongs to the DC block
     - 42.6
     - 42.6
     - 42.6
     - 42.6
     - 42.6
     - extracted

The pad testbench (measure/pad_capacitance.py) reads the extracted core's capacitance from the pad to every net but the gate, and the diodes' capacitance from a copy of them alone at their bias in the corner's models. Cin's bottom plate is left out of the row since it would be there without the protection. The upper diode is reverse biased by the supply, so it reads 15.4 fF at tt against 25.7 fF for the lower one at 0 V (noise_wired testbench).

The IP contains no clamp between vdd and vss. A positive pulse at the pad flows through the upper diode into vdd, and a negative one out of vss, so the chip's pad ring must provide the clamp between VDD and VSS, and the 2 kV sizing holds only with it. What was not analysed: the pulse's return through the core's metal1 ring to the vss pin, the sharing of the current among the ten stripes (taken as even), and the voltage that the pad reaches during the pulse. With the hand calculation's small-signal 21.4 ohm that voltage would be about 28 V at the peak, and the pad reaches M1's gate through Cin, so the diodes are sized for current only and no level beyond the sizing is claimed.

The diodes' capacitance and resistance are in every testbench: the extraction holds their drawn area and perimeter, and the kit's combined models give their capacitance at the bias of each corner. Those models carry almost no series resistance, so the noise_wired testbench adds the resistance above as each diode's equivalent shunt at the pad (DR-43 in the design review).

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
     - 23.10 (ss_hot)
     - 25.22
     - 27.55 (ff_cold)
     - dB
     - extracted
     - sparam testbench, gain row
   * - Voltage gain, pad_in to out, 915 MHz
     - 7.60 (ss_hot)
     - 10.44
     - 13.50 (ff_cold)
     - dB
     - extracted
     - sparam testbench, gain_pad_db
   * - Noise figure, highest from 902 to 928 MHz, source at 290 K
     - 1.65 (ff_cold)
     - 2.40
     - 3.16 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf row
   * - Noise figure at 915 MHz
     - 1.62 (ff_cold)
     - 2.36
     - 3.10 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf_915_db
   * - Noise figure with the input loop's 0.997 ohm between Lg and pad_in and the diodes' series resistance at the pad, highest from 902 to 928 MHz
     - 1.73 (ff_cold)
     - 2.50
     - 3.28 (ss_hot)
     - dB
     - extracted
     - noise_wired testbench, nf_wired row
   * - S11, highest from 902 to 928 MHz
     - -19.94 (ff_cold)
     - -18.32
     - -16.47 (ss_hot)
     - dB
     - extracted
     - sparam testbench, s11 row
   * - Rollett K from rf_in, lowest from 10 MHz to 6 GHz
     - 5.43 (ss_cold, 10 MHz)
     - 6.15 (10 MHz)
     - 7.37 (ff_hot)
     - 
     - extracted
     - sparam testbench, stability row
   * - Rollett K from pad_in, lowest from 10 MHz to 6 GHz
     - 4.57 (ff_cold, 2.63 GHz)
     - 6.55 (1.20 GHz)
     - 8.94 (ss_hot)
     - 
     - extracted
     - sparam testbench, stability_pad row
   * - abs(Δ) from pad_in, highest from 10 MHz to 6 GHz
     - 0.99881 (ff_hot)
     - 0.99886
     - 0.99890 (ss_cold)
     - 
     - extracted
     - sparam testbench, delta_pad row
   * - Supply current, enabled
     - 503 (ss_hot)
     - 508
     - 523 (ss_cold)
     - uA
     - extracted
     - sparam testbench, idd_ua
   * - Supply power, enabled
     - 815 (ss_hot)
     - 914
     - 1032 (ff_cold)
     - uW
     - extracted
     - enable testbench, power_uw
   * - Power-down supply current, reference excluded
     - 0.0001 (ss_cold)
     - 0.001
     - 0.157 (ff_hot)
     - uA
     - extracted
     - powerdown testbench, powerdown row
   * - Start-up, enable to supply current within 2%, with no capacitance on iref and en raised after vdd
     - 356 (ff_cold)
     - 485
     - 647 (ss_hot)
     - ns
     - extracted
     - enable testbench, settle_ns
   * - Core current error 1 us after enable, with no capacitance on iref and en raised after vdd
     - 0.06 (ff_cold)
     - 0.14
     - 0.87 (ss_cold)
     - %
     - extracted
     - enable testbench, startup row
   * - Peak supply current, enable and disable edges
     - 0.66 (ss_hot)
     - 0.74
     - 0.83 (ff_cold)
     - mA
     - extracted
     - enable testbench, peak_current row
   * - Capacitance at pad_in from the bond pad, its landing and the protection
     - 110.4 (ff_cold)
     - 117.3
     - 123.7 (ss_hot)
     - fF
     - extracted
     - pad testbench, pad_capacitance row
   * - S11 dip, 902 to 928 MHz band centre 915 MHz
     - 910 (ss_cold)
     - 916
     - 920 (ff_hot)
     - MHz
     - extracted
     - sparam testbench, s11_dip_mhz
   * - DC current into the mixer's 2 kohm
     - 
     - 
     - 6.3e-8 (ss_hot)
     - uA
     - extracted
     - enable testbench, mixer_dc row
   * - Input 1 dB compression, 915 MHz, tt
     - 
     - not measured (-8.6 before the protection)
     - 
     - dBm
     - extracted
     - p1db testbench, p1db row: stops at -22 dBm on this core (see below)
   * - Input 1 dB compression, 915 MHz, tt
     - 
     - -11.3
     - 
     - dBm
     - schematic
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic`` on the schematic before the input loop's redraw (commit 0f43174), not rerun
   * - Largest input with M2's drain-source voltage within 1.95 V, 915 MHz, tt
     - 
     - not measured (-18.4 before the protection)
     - 
     - dBm
     - extracted
     - p1db testbench, vds_m2_limit_in_dbm: stops at -22 dBm on this core
   * - Largest input with M2's drain-source voltage within 1.95 V, 915 MHz, tt
     - 
     - -18.4
     - 
     - dBm
     - schematic
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic`` on the schematic before the input loop's redraw (commit 0f43174), not rerun

K from pad_in is the IP's own stability: K does not change under a lossless embedding, so it holds on any lossless board, while K from rf_in also counts Lg's loss. abs(Δ) peaks near 10 MHz at every corner, where the pad's Cin and the output's Cout are near opens and the two-port is almost lossless, so it sits within 0.001 of 1 there by its structure and is no margin. Above 100 MHz it is well below 1, and K carries the verdict. At every corner the peak supply current comes at the disable edge, and the peak during start-up was 0.59 mA at tt and at most 0.70 mA at ff_cold and ff_hot on the core before the protection (enable testbench, from the waveform, not rerun). The DC current into the mixer is the average of 1.3e-10 V or less across its 2 kohm, far below ngspice's 1 uV voltage tolerance, so it reads as zero.

The wired noise figure holds the project's nf_wired row (3.5 dB at most over the band) at every corner, with the least margin at ss_hot (3.280 dB). There the loop's 0.997 ohm takes 2.2% of the added noise and the diodes' series resistance 0.29%, and at tt 2.7% and 0.25%. Without them, the noise figure at tt meets the 2.5 dB stretch row (nf_typical) at 2.404 dB.

Available input power is referred to the 50 ohm port. The compression and M2's stress limit are not measured on the protected core. The p1db testbench steps a 915 MHz tone up by 2 dB every 40 ns, and at tt it stops in its step at -22 dBm, as the pad falls through -0.10 V and the lower diode passes 0.1 V of forward bias, where ngspice's diode sidewall charge turns false (doc/failures.rst, with a plain deck that shows it). On the core before the protection the input compressed by 1 dB at -8.6 dBm, and M2's peak drain-source voltage passed 1.95 V at -18.4 dBm and reached 3.07 V at -2 dBm, because the tank swings far above VDD once the input passes about -18 dBm (extracted, p1db testbench in ``signoff run signoff/lna.toml`` on that core), so inputs above -18.4 dBm overstressed M2 before the gain had compressed. The schematic's compression figures belong to the schematic before the input loop's redraw (M1 in 44 fingers of 5.5 um, Cex 45 fF) and Lg at 39.5 nH, so its input was off tune and its small-signal gain was 21.7 dB against the extracted core's 24.6 dB of that time. The extracted core's small-signal gain is now 25.2 dB.

Operating point
~~~~~~~~~~~~~~~

M1 carries 52.8 times the reference, since MR is two fingers of 2.29/0.3 um against M1's 88 fingers of 2.75/0.3 um, with 11 shorted dummies on each side of MR so that it sees the average finger's diffusion stress.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 16

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source, run
   * - Supply current, enabled (uA)
     - 508
     - 523
     - 503
     - 521
     - 503
     - extracted, sparam testbench
   * - M1's gate (V)
     - 0.702
     - 0.762
     - 0.692
     - 0.722
     - 0.652
     - extracted, sparam testbench
   * - M1's gm (mS)
     - 9.26
     - 10.77
     - 8.13
     - 10.96
     - 8.26
     - model, from the port runs
   * - M2's gm (mS)
     - 9.78
     - 11.28
     - 8.55
     - 12.01
     - 8.36
     - model, from the port runs
   * - M1's ratio error from diffusion stress (%)
     - 0.23
     - 0.25
     - 0.21
     - 0.24
     - 0.21
     - drawn sa and sb, mirror testbench

At tt the supply current falls from 521.6 uA at -40 C to 502.0 uA at 85 C, and M1's gate from 0.742 to 0.672 V (enable testbench swept with ``--at temp=``, extracted, curve below). The reference is held at 10 uA over temperature, and the ratio of MR's narrower fingers to M1's falls slightly as the temperature rises. The hot corners' gm comes from the current being 52.8 times the reference at every temperature, and the power row under mismatch sets that ratio.

Mismatch
~~~~~~~~

Thirty fixed-seed mismatch samples at tt, extracted, from the same run (the enable testbench's from ``signoff sim signoff/lna.toml enable`` on the same commit, with its samples). Each testbench draws its own samples, and the sparam testbench holds three copies of the amplifier, so a sample number names a draw of one testbench only.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Lowest
     - Mean
     - Highest
     - Unit
   * - Noise figure, highest from 902 to 928 MHz (noise testbench)
     - 2.33
     - 2.42
     - 2.53
     - dB
   * - Voltage gain, rf_in to out, 915 MHz (sparam testbench)
     - 24.80
     - 25.18
     - 25.43
     - dB
   * - S11, highest from 902 to 928 MHz (sparam testbench)
     - -18.71
     - -18.26
     - -17.67
     - dB
   * - Rollett K from pad_in, lowest (sparam testbench)
     - 6.26
     - 6.62
     - 7.02
     -
   * - Supply power (enable testbench)
     - 805
     - 907
     - 985
     - uW
   * - Peak supply current, enable and disable edges (enable testbench)
     - 0.68
     - 0.74
     - 0.78
     - mA
   * - Start-up, enable to supply current within 2% (enable testbench)
     - 471
     - 484
     - 496
     - ns

Package
-------

The package was simulated by ``make crossings`` on commit 1caa6e5 (doc/crossings.rst) with bond wires and leads in series with pad_in, vdd and vss, and with the mixer, the reference and the enable driver returned to the chip's vss. Lg was left at its value for an ideal package, so the pad's 1 nH detunes the input a little. Each case runs the sparam, noise, enable, powerdown and function testbenches on the extracted core.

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
     - 5.84
     - 6.14
     - -13.95
     - 2.44
     - 24.87
   * - ss_cold
     - 1, 1, 0.3
     - 5.45
     - 5.42
     - -13.37
     - 1.83
     - 25.61
   * - ff_cold
     - 1, 1, 0.3
     - 4.19
     - 4.94
     - -14.83
     - 1.68
     - 27.25
   * - tt
     - 1, 1, 0.6
     - 3.84
     - 4.48
     - -12.58
     - 2.44
     - 25.10
   * - ss_cold
     - 1, 1, 0.6
     - 3.94
     - 4.53
     - -11.95
     - 1.84
     - 25.80
   * - ff_cold
     - 1, 1, 0.6
     - 2.11
     - 2.45
     - -13.04
     - 1.68
     - 27.59
   * - tt
     - 1, 1, 1
     - 1.94
     - 2.27
     - -11.63
     - 2.45
     - 25.20
   * - tt
     - 1, 2, 0.3
     - 6.40
     - 6.14
     - -14.76
     - 2.45
     - 24.64
   * - ff_cold
     - 1, 1, 0.8
     - 1.34
     - 1.61
     - -12.32
     - 1.68
     - 27.71
   * - ff_cold
     - 1, 1, 0.9
     - 1.12
     - 1.34
     - -12.04
     - 1.68
     - 27.75
   * - ff_cold
     - 1, 0.3, 0.5
     - 1.83
     - 2.16
     - -10.94
     - 1.69
     - 29.05
   * - ff_cold
     - 1, 0.3, 0.6
     - 1.46
     - 1.73
     - -10.60
     - 1.70
     - 29.01

In every case with 0.5 nH or more in vss, the lowest K lies between 350 and 630 MHz, where the decoupling rings with the bond wires. ff_cold has the least margin. With 1 nH in vdd, K from pad_in sets the limit: 1.34 at 0.8 nH in vss and 1.12 at 0.9 nH, against 1.05 and 0.85 on the core before the protection. With 0.3 nH in vdd the match sets it instead: S11 reaches -10.60 dB at 0.6 nH in vss while K from pad_in is still 1.46, since a shorter supply wire lifts the ring towards the band (569 MHz against 389 MHz with 1 nH in vdd). The ground inductance allowed under Operating conditions stays at 0.8 and 0.6 nH. At tt, 2 nH in vdd raises K. Every other row judged holds in every package case, with the power-down, start-up and peak-current figures within those of the locked corners. At the five ff_cold cases the enable testbench stops at the disable edge, where the pad dips to -0.10 V and ngspice's diode sidewall charge turns false (doc/failures.rst), so start-up, power and peak current have no figure there. The noise figure rises by at most 0.05 dB, and at tt (2.44 to 2.45 dB) it meets the 2.5 dB stretch row. With 0.3 nH in vdd the gain at ff_cold reaches 29.1 dB. A package with more ground inductance needs a second downbond or more supply wire, and Lg may be lowered by the pad's bond wire to recentre the match.

Board inductor's tolerance
--------------------------

``make crossings`` runs the amplifier with the board part's nominal at 0.95 and 1.05 of 33.0 nH (sweeps/board_lg.sp, lg_scale) at the five locked corners, with the sparam, noise and function testbenches on the extracted core (doc/crossings.rst, commit 1caa6e5). With its winding capacitance, 0.95 of the nominal acts as 37.6 nH at 915 MHz and 1.05 as 42.4 nH, 6% either side of the tuned 40 nH. Every row holds at each of the ten cases, so the IP holds its rows for an Lg part of ±5%.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 12 12 12

   * - Corner
     - Lg scale
     - S11 (dB)
     - S11 dip (MHz)
     - NF (dB)
     - Gain (dB)
     - K from rf_in
     - K from pad_in
   * - tt
     - 0.95
     - -12.35
     - 942
     - 2.43
     - 24.85
     - 6.15
     - 6.55
   * - tt
     - 1.05
     - -12.53
     - 893
     - 2.52
     - 24.70
     - 6.15
     - 6.55
   * - ss_cold
     - 0.95
     - -14.70
     - 936
     - 1.75
     - 25.96
     - 5.43
     - 6.21
   * - ss_cold
     - 1.05
     - -12.06
     - 886
     - 1.91
     - 25.46
     - 5.43
     - 6.21
   * - ss_hot
     - 0.95
     - -11.77
     - 940
     - 3.18
     - 22.71
     - 6.28
     - 8.94
   * - ss_hot
     - 1.05
     - -11.41
     - 892
     - 3.32
     - 22.44
     - 6.28
     - 8.94
   * - ff_cold
     - 0.95
     - -12.78
     - 941
     - 1.66
     - 27.23
     - 5.47
     - 4.57
   * - ff_cold
     - 1.05
     - -13.22
     - 895
     - 1.74
     - 27.12
     - 5.60
     - 4.57
   * - ff_hot
     - 0.95
     - -11.39
     - 945
     - 3.01
     - 24.24
     - 7.37
     - 6.36
   * - ff_hot
     - 1.05
     - -12.67
     - 897
     - 3.00
     - 24.29
     - 7.37
     - 6.36

S11 and the dip's frequency come from the sparam testbench, the noise figure (highest from 902 to 928 MHz) from the noise testbench and the gain (rf_in to out at 915 MHz) from the sparam testbench. A lower Lg moves the dip up, to 936 to 945 MHz, and a higher one down, to 886 to 897 MHz. At tt with 1.05 the noise figure is 2.52 dB, past the 2.5 dB stretch row that the nominal tt meets at 2.40 dB, since the noise match sits below the band's top edge there. The transient gain of the function testbench is at least 22.30 dB (ss_hot at 1.05).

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
     - 5.30 pF, 127 fF
     - ports testbench, the core with one port driven at a time (pad, src, tank, out) and each held at the applied amplifier's DC level
   * - Ctot, gate to ground, Cgd, gate to tank
     - 409, 162, 76, 0.7 fF
     - ports testbench, gate node with pad, src and tank driven in turn
   * - gm, gmb, M1's drain conductance
     - 9.26, 2.18, 0.16 mS
     - ports testbench, src current and x node
   * - Damper sections, src capacitance
     - 102 ohm and 0.82 pF, 203 ohm and 1.89 pF, 0.28 pF
     - ports testbench, src admittance fitted from 715 to 1115 MHz
   * - gm2, x node capacitance, tank loss
     - 9.78 mS, 208 fF, 237 uS
     - ports testbench, tank current and x node
   * - Cout, Rout
     - 3.04 pF, 19.9 ohm
     - ports testbench, out driven
   * - Rfeed
     - 100 kohm
     - ports testbench, 1 A across it at 10 Hz
   * - γ1, δ1, γ2
     - 1.87, 0.0066, 1.15
     - model noise testbench, .noise at 915 MHz from 25 and 100 ohm sources, M1 and M2 groups

Cin and the pad capacitance here are what the extraction holds inside the core: Cin reads about 4% above its drawn 5.1 pF because Magic also counts each MIM's metal4-over-metal3 overlap, and the 127 fF is the core's own capacitance at pad_in, the landing, the route and the protection diodes with Cin's bottom plate, beside the 32.1 fF bond pad of the application circuit. The kit's noise model for nfet_01v8 has no induced gate noise, so δ1 fits near zero at every corner and the correlation (a textbook value) hardly matters. The rest of the bias, 0.10% of the added noise at tt, is left out, and like the extraction the model holds no wiring resistance. The model's noise figure is then compared with the noise testbench's own measurement of the same netlist at 50 ohm, which the fit never saw:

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
     - 2.358
     - 2.357
     - 0.001
     - 25.21
     - -18.41
     - 409
     - 2.35
   * - ss_cold
     - 1.737
     - 1.735
     - 0.002
     - 26.05
     - -18.90
     - 429
     - 1.73
   * - ss_hot
     - 3.098
     - 3.096
     - 0.002
     - 23.08
     - -16.36
     - 405
     - 3.10
   * - ff_cold
     - 1.617
     - 1.616
     - 0.001
     - 27.54
     - -20.08
     - 422
     - 1.60
   * - ff_hot
     - 2.866
     - 2.869
     - 0.003
     - 24.75
     - -16.54
     - 397
     - 2.85

The noise figures are at 915 MHz, and the model's S11 is its highest from 902 to 928 MHz. The extracted gain and S11 beside them are in the electrical table. The model's error stays within 0.003 dB at every corner and at the eleven crossings without the package (doc/crossings.rst), where Ctot is 397 fF at least, against the specification's 0.5 dB (model_nf row). Fmin is that of the amplifier with the mixer load on out, the same load as the noise figure, and at 915 MHz and tt the model gives it as 2.35 dB with Rn 14.5 ohm and Γopt of magnitude 0.05 at the 50 ohm plane of rf_in, so the 50 ohm source is within 0.01 dB of the noise optimum. ``make model`` writes each corner's parameters, its curves and a Touchstone file (build/model/CORNER/lna_CORNER.s2p, S-parameters from rf_in to out in 50 ohm, 500 to 1500 MHz) for system simulators. Its noise parameters are the two-port's own, with out unloaded, so its Fmin at 915 MHz and tt is 2.28 dB.

Receiver budget
~~~~~~~~~~~~~~~

``make friis MIXER_NF=12 MIXER_GAIN=8`` cascades the amplifier at tt with a mixer of 12 dB noise figure and 8 dB gain (model, on the parameters of the model testbench at tt on commit 1caa6e5):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Stage
     - NF (dB)
     - Available gain (dB)
   * - amplifier
     - 2.28
     - 10.14
   * - mixer
     - 12.00
     - 8.00
   * - receiver
     - 4.95
     - 18.14

The amplifier's available gain is taken at out with the mixer's 250 fF on the tank, and its noise figure there leaves out the mixer's 2 kohm, whose noise belongs to the mixer's own figure. That figure must be quoted from a source of 553 - j125 ohm, the amplifier's output impedance at 915 MHz. The high-impedance tank gives about 25 dB of voltage gain but about 10 dB of available power gain, so the mixer's noise weighs heavily.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um²)
     - Source
   * - Drawn core (lna_core), with 100 pF of decoupling and the protection diodes
     - 44,877
     - lna_core.area_um2, ``signoff run signoff/lna_core.toml``
   * - Ls spiral, 329 x 329 um
     - 108,241
     - stated geometry (make spirals)
   * - Ld spiral, 365 x 365 um
     - 133,225
     - stated geometry (make spirals)
   * - Total
     - 286,343
     - without the pad, the spacing between the parts and the off-chip Lg

Curves
------

The curves are made by ``make plots`` from ``signoff sim`` runs on the extracted core of commit 1caa6e5 at the five corners (sparam, noise, enable and model testbenches) and at tt (the enable testbench swept from -40 to 85 C with ``--at temp=``). The compression curve (p1db testbench at tt) is from the core before the protection (commit 8805534), since that testbench stops on the protected core (see Electrical characteristics).

.. image:: img/gain_s11.png
   :alt: gain from rf_in to out and S11 against frequency at the five corners, extracted

.. image:: img/noise_figure.png
   :alt: noise figure against frequency at the five corners, extracted, with the model's curves

.. image:: img/startup.png
   :alt: supply current and M1's gate after enable at the five corners, extracted

.. image:: img/compression.png
   :alt: gain and M2's peak drain-source voltage against input power at tt, extracted, core before the protection

.. image:: img/bias_temperature.png
   :alt: supply current and M1's gate voltage against temperature at tt, extracted

.. image:: img/lna_core_layout.png
   :alt: layout of lna_core
