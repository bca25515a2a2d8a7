mudlark-listen datasheet
========================

mudlark-listen is a 902 to 928 MHz low-noise amplifier for a sub-GHz IoT receiver on SKY130 at 1.8 V. It is an inductively degenerated cascode, and an added MIM capacitor (Cex) between M1's gate and source lets a 0.43 mA input device reach a real 50 ohm input through gm·Ls/Ctot while the source stays near the amplifier's noise optimum. An off-chip Lg resonates the input. The tank (Ld, de-Q'd by Rdq and tuned by Ctune) drives the mixer input through an on-chip DC block and a 20 ohm series resistor. A two-section damper on the source keeps the input lossy above Ls's self-resonance, and 100 pF of damped decoupling holds the supply against the package. A replica bias mirror sets M1's current from a 10 uA reference, and a start-up one-shot brings the gate to its level within about 0.65 us of enable.

::

  50 ohm port          chip pad                                          vdd
  rf_in --Lg (0402 part, 39.5 nH at 915 MHz)-- pad_in --Cin 5.1 pF-- gate --+               |
                                 |                           |    Ld 23.95 nH || Rdq 4.3 kohm || Ctune
                            Cpad 150 fF         Cex 45 fF  +-+               |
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

The extraction holds capacitance only. Two effects that it cannot see are in no figure here, and both are open findings of the design review (doc/design_review.rst, DR-37 and DR-22). The resistance of the input loop's wiring is about 12 to 17 ohm as drawn by hand calculation, and at about 0.04 dB per ohm (noise testbench on the schematic with a resistor in series with M1's gates) it would raise the noise figure by roughly 0.5 to 0.7 dB. The diffusion stress on the bias replica would raise the core current by about 30% at tt (a plain deck of M1's fingers against MR with their drawn diffusion). Until they are redrawn, the noise figure and power below are those of the extracted netlist, not of silicon.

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

The drawn core (lna_core) adds src and tank, to which the Ls and Ld spirals connect.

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
     - from its own supply. The pin sits at 1.01 to 1.19 V, 1.10 V at tt (extracted, enable testbench)
   * - Enable (en)
     - 0 V or vdd
     - CMOS levels. The transient testbenches switch it between the rails through 1 kohm with 1 ns edges, and levels between the rails were not simulated.
   * - Ground inductance (vss), with 1 nH at the pad
     - 0.9 nH at most with 1 nH in vdd, 0.7 nH at most with 0.3 nH in vdd
     - see Package
   * - Supply inductance (vdd), with 1 nH at the pad
     - 0.3 to 2 nH simulated
     - more supply inductance raises K, see Package

Application circuit
-------------------

The input is fed from a 50 ohm source through an off-chip Lg between the port (rf_in) and pad_in. Lg must act as 39.5 nH with Q 40 at 915 MHz. A wire-wound chip inductor of 0402 size has about 0.16 pF across its winding and acts as L/(1 - (f/fsrf)²) below its self-resonance, so the testbenches (benches/board.sp) use a part of 32.7 nH nominal with 0.16 pF across it and 3.9 ohm in series, which self-resonates at 2.2 GHz and gives the tuned 39.5 nH and Q 40 at 915 MHz. A 39 nH part of the same kind would act as about 50 nH and leave S11 near -4.6 dB at ss_cold (sparam testbench, design review). Lg sets the input's centre frequency, and it was chosen for the extracted core.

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
     - 22.23 (ss_hot)
     - 24.56
     - 27.07 (ff_cold)
     - dB
     - extracted
     - sparam testbench, gain row
   * - Voltage gain, pad_in to out, 915 MHz
     - 6.77 (ss_hot)
     - 9.75
     - 12.90 (ff_cold)
     - dB
     - extracted
     - sparam testbench, gain_pad_db
   * - Noise figure, highest from 902 to 928 MHz, source at 290 K
     - 1.66 (ff_cold)
     - 2.48
     - 3.34 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf row
   * - Noise figure at 915 MHz
     - 1.63 (ff_cold)
     - 2.45
     - 3.30 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf_915_db
   * - S11, highest from 902 to 928 MHz
     - -21.10 (ss_cold)
     - -16.66
     - -14.85 (ss_hot)
     - dB
     - extracted
     - sparam testbench, s11 row
   * - Rollett K from rf_in, lowest from 10 MHz to 6 GHz
     - 6.78 (ff_cold, 1.12 GHz)
     - 9.82 (1.13 GHz)
     - 13.74 (ss_hot)
     - 
     - extracted
     - sparam testbench, stability row
   * - Rollett K from pad_in, lowest from 10 MHz to 6 GHz
     - 5.10 (ff_cold, 2.74 GHz)
     - 8.19 (1.17 GHz)
     - 11.29 (ss_hot)
     - 
     - extracted
     - sparam testbench, stability_pad row
   * - abs(Δ) from pad_in, highest from 10 MHz to 6 GHz
     - 0.99903 (ff_hot)
     - 0.99909
     - 0.99913 (ss_cold)
     - 
     - extracted
     - sparam testbench, delta_pad row
   * - Supply current, enabled
     - 420 (ss_hot)
     - 427
     - 435 (ff_cold)
     - uA
     - extracted
     - sparam testbench, idd_ua
   * - Supply power, enabled
     - 681 (ss_hot)
     - 768
     - 861 (ff_cold)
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
     - 359 (ff_cold)
     - 490
     - 653 (ss_hot)
     - ns
     - extracted
     - enable testbench, settle_ns
   * - Core current error 1 us after enable
     - 0.18 (ff_cold)
     - 0.25
     - 0.32 (ss_hot)
     - %
     - extracted
     - enable testbench, startup row
   * - Peak supply current, enable and disable edges
     - 0.55 (ss_cold)
     - 0.64
     - 0.72 (ff_cold)
     - mA
     - extracted
     - enable testbench, peak_current row
   * - DC current into the mixer's 2 kohm
     - 
     - 
     - 5e-8 (ss_hot)
     - uA
     - extracted
     - enable testbench, mixer_dc row
   * - Input 1 dB compression, 915 MHz, tt
     - 
     - -7.1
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
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic``
   * - Largest input with M2's drain-source voltage within 1.95 V, 915 MHz, tt
     - 
     - -18.3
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
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic``

K from pad_in is the IP's own stability: K does not change under a lossless embedding, so it holds on any lossless board, while K from rf_in also counts Lg's loss. abs(Δ) peaks near 10 MHz at every corner, where the pad's Cin and the output's Cout are near opens and the two-port is almost lossless, so it sits within 0.001 of 1 there by its structure and is no margin. Above 100 MHz it is well below 1, and K carries the verdict. At every corner the peak supply current comes at the disable edge, and the peak during start-up is 0.51 mA at tt and at most 0.67 mA at ff_hot (same runs, from the waveform). The DC current into the mixer is the average of 1e-10 V or less across its 2 kohm, far below ngspice's 1 uV voltage tolerance, so it reads as zero.

Available input power is referred to the 50 ohm port. M2 is rated 1.8 V, and its peak drain-source voltage reaches 3.10 V at -2 dBm (extracted), because the tank swings far above VDD once the input passes about -18 dBm. Inputs above -18.3 dBm overstress M2 even though the gain has not yet compressed by 1 dB. The schematic's compression figures use the Lg that suits the extracted core, so its input is off tune and its small-signal gain is 21.7 dB against 24.6 dB.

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
     - 2.39
     - 2.49
     - 2.63
     - dB
   * - Voltage gain, rf_in to out, 915 MHz (sparam testbench)
     - 24.17
     - 24.54
     - 24.83
     - dB
   * - S11, highest from 902 to 928 MHz (sparam testbench)
     - -17.01
     - -16.65
     - -16.12
     - dB
   * - Rollett K from pad_in, lowest (sparam testbench)
     - 7.75
     - 8.16
     - 8.71
     -
   * - Supply power (enable testbench)
     - 685
     - 767
     - 843
     - uW
   * - Peak supply current, enable and disable edges (enable testbench)
     - 0.59
     - 0.64
     - 0.68
     - mA
   * - Start-up, enable to supply current within 2% (enable testbench)
     - 480
     - 490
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
     - 6.73
     - 7.98
     - -14.78
     - 2.51
     - 24.42
   * - ss_cold
     - 1, 1, 0.3
     - 6.28
     - 7.36
     - -14.16
     - 1.89
     - 25.14
   * - ff_cold
     - 1, 1, 0.3
     - 4.46
     - 5.09
     - -14.31
     - 1.69
     - 26.87
   * - tt
     - 1, 1, 0.6
     - 3.52
     - 4.07
     - -13.40
     - 2.51
     - 24.65
   * - ss_cold
     - 1, 1, 0.6
     - 3.62
     - 4.13
     - -12.70
     - 1.89
     - 25.33
   * - ff_cold
     - 1, 1, 0.6
     - 1.84
     - 2.16
     - -12.69
     - 1.69
     - 27.18
   * - tt
     - 1, 1, 1
     - 1.87
     - 2.20
     - -12.45
     - 2.52
     - 24.76
   * - tt
     - 1, 2, 0.3
     - 7.58
     - 9.04
     - -15.65
     - 2.52
     - 24.16
   * - ff_cold
     - 1, 1, 0.9
     - 1.02
     - 1.23
     - -11.78
     - 1.69
     - 27.32
   * - ff_cold
     - 1, 1, 1
     - 0.85 (fails)
     - 1.05
     - -11.56
     - 1.69
     - 27.35
   * - ff_cold
     - 1, 0.3, 0.7
     - 1.13
     - 1.37
     - -10.22
     - 1.71
     - 28.52
   * - ff_cold
     - 1, 0.3, 0.8
     - 0.94 (fails)
     - 1.15
     - -10.09
     - 1.71
     - 28.46

The lowest K lies between 360 and 540 MHz in every case with 0.6 nH or more in vss, where the decoupling rings with the bond wires. ff_cold has the least margin. The match and K from pad_in hold at tt, ss_cold and ff_cold with up to 0.9 nH in vss when vdd has 1 nH, and up to 0.7 nH when vdd has 0.3 nH, since a shorter supply wire lifts the ring towards the band, while 2 nH in vdd raises K (tt). Every other row holds in every package case, with the power-down, start-up and peak-current figures within those of the locked corners. The noise figure rises by at most 0.05 dB (ff_cold), and the noise figure at tt (2.51 to 2.52 dB) then passes the 2.5 dB stretch row, which gates nothing. With 0.3 nH in vdd the gain at ff_cold reaches 28.5 dB. A package with more ground inductance needs a second downbond or more supply wire, and Lg may be lowered by the pad's bond wire to recentre the match.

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
     - 406, 116, 72, 0.7 fF
     - ports testbench, gate node with pad, src and tank driven in turn
   * - gm, gmb, M1's drain conductance
     - 8.19, 1.90, 0.18 mS
     - ports testbench, src current and x node
   * - Damper sections, src capacitance
     - 103 ohm and 0.80 pF, 297 ohm and 1.02 pF, 0.30 pF
     - ports testbench, src admittance fitted from 715 to 1115 MHz
   * - gm2, x node capacitance, tank loss
     - 8.49 mS, 204 fF, 234 uS
     - ports testbench, tank current and x node
   * - Cout, Rout
     - 3.04 pF, 19.9 ohm
     - ports testbench, out driven
   * - Rfeed
     - 100 kohm
     - ports testbench, 1 A across it at 10 Hz
   * - γ1, δ1, γ2
     - 1.78, 0.001, 1.13
     - model noise testbench, .noise at 915 MHz from 25 and 100 ohm sources, M1 and M2 groups

Cin and the pad capacitance here are what the extraction holds inside the core: Cin reads about 4% above its drawn 5.1 pF because Magic also counts each MIM's metal4-over-metal3 overlap, and the 42 fF is the core's own wiring at pad_in, beside the 150 fF pad of the application circuit. The kit's noise model for nfet_01v8 has no induced gate noise, so δ1 fits near zero at every corner and the correlation (a textbook value) hardly matters. The rest of the bias, 0.14% of the added noise at tt, is left out. The model's noise figure is then compared with the noise testbench's own measurement of the same netlist at 50 ohm, which the fit never saw:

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
     - 2.444
     - 2.452
     - 0.008
     - 24.59
     - -16.67
     - 406
     - 2.43
   * - ss_cold
     - 1.805
     - 1.809
     - 0.003
     - 25.45
     - -21.06
     - 428
     - 1.80
   * - ss_hot
     - 3.289
     - 3.298
     - 0.009
     - 22.27
     - -14.84
     - 405
     - 3.27
   * - ff_cold
     - 1.626
     - 1.631
     - 0.005
     - 27.10
     - -19.19
     - 414
     - 1.62
   * - ff_hot
     - 2.964
     - 2.976
     - 0.012
     - 24.19
     - -15.29
     - 392
     - 2.93

The noise figures are at 915 MHz, and the model's S11 is its highest from 902 to 928 MHz. The extracted gain and S11 beside them are in the electrical table. The model's error stays within 0.012 dB at every corner, against the specification's 0.5 dB (model_nf row), and within 0.012 dB at the eleven crossings without the package (doc/crossings.rst), where Ctot is 392 fF at least. Fmin is that of the amplifier with the mixer load on out, the same load as the noise figure, and at 915 MHz and tt the model gives it as 2.43 dB with Rn 14.7 ohm and Γopt of magnitude 0.07 at the 50 ohm plane of rf_in, so the 50 ohm source is within 0.02 dB of the noise optimum. ``make model`` writes each corner's parameters, its curves and a Touchstone file (build/model/CORNER/lna_CORNER.s2p, S-parameters from rf_in to out in 50 ohm, 500 to 1500 MHz) for system simulators. Its noise parameters are the two-port's own, with out unloaded, so its Fmin at 915 MHz and tt is 2.35 dB.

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
     - 2.36
     - 9.44
   * - mixer
     - 12.00
     - 8.00
   * - receiver
     - 5.33
     - 17.44

The amplifier's available gain is taken at out with the mixer's 250 fF on the tank, and its noise figure there leaves out the mixer's 2 kohm, whose noise belongs to the mixer's own figure. That figure must be quoted from a source of 567 - j104 ohm, the amplifier's output impedance at 915 MHz. The high-impedance tank gives about 25 dB of voltage gain but under 10 dB of available power gain, so the mixer's noise weighs heavily.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um²)
     - Source
   * - Drawn core (lna_core), with 100 pF of decoupling
     - 30,990
     - lna_core.area_um2, ``signoff run signoff/lna_core.toml``
   * - Ls spiral, 329 x 329 um
     - 108,241
     - stated geometry (make spirals)
   * - Ld spiral, 365 x 365 um
     - 133,225
     - stated geometry (make spirals)
   * - Total
     - 272,456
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
