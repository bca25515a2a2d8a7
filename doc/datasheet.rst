mudlark-listen datasheet
========================

mudlark-listen is a 902 to 928 MHz low-noise amplifier for a sub-GHz IoT receiver on SKY130 at 1.8 V. It is an inductively degenerated cascode, and an added MIM capacitor (Cex) between M1's gate and source lets a 0.42 mA input device reach a real 50 ohm input through gm·Ls/Ctot while the source stays near the amplifier's noise optimum. An off-chip Lg resonates the input. The tank (Ld, de-Q'd by Rdq and tuned by Ctune) drives the mixer input through an on-chip DC block. A replica bias mirror sets M1's current from a 10 uA reference, and a start-up one-shot brings the gate to its level within about 0.5 us of enable.

::

  50 ohm port            chip pad                                          vdd
  rf_in --Lg 39.5 nH (board)-- pad_in --Cin 5.1 pF-- gate --+               |
                                 |                           |    Ld 23.95 nH || Rdq 4.3 kohm || Ctune
                            Cpad 150 fF         Cex 45 fF  +-+               |
                                                           | M1 --- x --- M2 +-- tank --Cout 2.9 pF-- out --> mixer
                                                           +- src            |                              (250 fF, 2 kohm)
                                                              |  \           vcas
                                                      Ls 5.14 nH  Rdamp 195 ohm + Cdamp 0.78 pF
                                                              |   |
                                                             vss vss
  bias: iref (10 uA) -> Rshift, MC cascode and MR replica -> vg --Rfeed 100 kohm-- gate
        en -> buffer -> power-down switches, start-up one-shot (Rfeed bypass, replica-referred boost of vg)

Every figure below is marked with its source: extracted (Magic's capacitance extraction of the drawn core, with the spirals, the pad and the board outside it), schematic (the block netlists in circuits/) or model (the Python noise model in model/, fed from port runs of the extracted core). Unless another run is named, the extracted figures come from ``signoff run signoff/lna.toml``, and the corner figures cover the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, resistors and capacitors high, -40 and 85 C) and ff_cold and ff_hot (1.98 V, resistors and capacitors low, -40 and 85 C).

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

Application circuit
-------------------

The input is fed from a 50 ohm source through an off-chip Lg of 39.5 nH with Q 40 at 915 MHz, placed between the port (rf_in) and pad_in. The pad is taken as 150 fF. Ls (5.14 nH, 4 turns of 22.5 um met5, 329 um across) and Ld (23.95 nH, 8 turns of 11 um met5, 365 um across) are on-chip spirals outside the drawn core, simulated as lumped models with Q 6 at 915 MHz and their shunt capacitance from Magic's met5 figures (820 fF and 1239 fF, make spirals). The out pin drives a mixer input of 250 fF and 2 kohm to ground. An on-chip 2.9 pF capacitor blocks the tank's DC, so the mixer input may be returned to ground. Lg sets the input's centre frequency, and it was chosen for the extracted core.

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners, and the corner is named beside each. Typical is tt.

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
     - 24.41 (ff_hot)
     - 25.07
     - 25.41 (ff_cold)
     - dB
     - extracted
     - sparam testbench, gain row
   * - Voltage gain, pad_in to out, 915 MHz
     - 9.11 (ff_hot)
     - 10.30
     - 11.41 (ss_cold)
     - dB
     - extracted
     - sparam testbench, gain_pad_db
   * - Noise figure, highest from 902 to 928 MHz, source at 290 K
     - 1.68 (ff_cold)
     - 2.33
     - 2.96 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf row
   * - Noise figure at 915 MHz
     - 1.66 (ff_cold)
     - 2.31
     - 2.92 (ss_hot)
     - dB
     - extracted
     - noise testbench, nf_915_db
   * - S11, highest from 902 to 928 MHz
     - -19.42 (ff_cold)
     - -18.73
     - -16.44 (ff_hot)
     - dB
     - extracted
     - sparam testbench, s11 row
   * - Rollett K, lowest from 10 MHz to 6 GHz
     - 1.49 (ss_cold)
     - 1.70
     - 1.98 (ff_hot)
     - 
     - extracted
     - sparam testbench, stability row
   * - Supply current, enabled
     - 422 (ss_cold)
     - 427
     - 432 (ff_hot)
     - uA
     - extracted
     - sparam testbench, idd_ua
   * - Supply power, enabled
     - 684 (ss_cold)
     - 768
     - 855 (ff_hot)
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
     - 0.19 (ff_cold)
     - 0.26
     - 0.31 (ss_hot)
     - %
     - extracted
     - enable testbench, startup row
   * - Peak supply current at enable and disable
     - 0.55 (ss_cold)
     - 0.64
     - 0.71 (ff_cold)
     - mA
     - extracted
     - enable testbench, peak_current row
   * - DC current into the mixer's 2 kohm
     - 
     - 2.6e-8
     - 3.5e-8 (ss_hot)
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
     - -12.3
     - 
     - dBm
     - schematic
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic``
   * - Largest input with M2's drain-source voltage within 1.95 V, 915 MHz, tt
     - 
     - -18.8
     - 
     - dBm
     - extracted
     - p1db testbench, vds_m2_limit_in_dbm
   * - Largest input with M2's drain-source voltage within 1.95 V, 915 MHz, tt
     - 
     - -19.0
     - 
     - dBm
     - schematic
     - ``signoff sim signoff/lna.toml p1db --corner tt --schematic``

Available input power is referred to the 50 ohm port. M2 is rated 1.8 V, and its peak drain-source voltage reaches 3.13 V at -2 dBm (extracted), because the tank swings far above VDD once the input passes about -19 dBm. Inputs above -18.8 dBm overstress M2 even though the gain has not yet compressed by 1 dB. The schematic's compression figures use the Lg of 39.5 nH that suits the extracted core, so its input is off tune and its small-signal gain is 22.5 dB against 25.1 dB.

Mismatch
~~~~~~~~

Thirty fixed-seed mismatch samples at tt, extracted, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Lowest
     - Mean
     - Highest
     - Unit
   * - Noise figure, highest from 902 to 928 MHz
     - 2.21
     - 2.34
     - 2.41
     - dB
   * - Voltage gain, rf_in to out, 915 MHz
     - 24.86
     - 25.06
     - 25.40
     - dB
   * - S11, highest from 902 to 928 MHz
     - -20.07
     - -18.77
     - -18.07
     - dB
   * - Supply power
     - 720
     - 770
     - 872
     - uW
   * - Peak supply current at enable and disable
     - 0.61
     - 0.64
     - 0.70
     - mA
   * - Start-up, enable to supply current within 2%
     - 482
     - 491
     - 498
     - ns

Noise model
-----------

The model in model/ solves the amplifier as a nodal network at each frequency: the 50 ohm source, Lg with its loss, the pad, Cin, the gate's capacitance to ground and its loss, Ctot from gate to source, M1's Cgd, gm with its delay, body transconductance and drain admittance, the src node with the damper and Ls with its shunt capacitance, the x node, M2 and its output admittance, and the tank with Rdq, Ctune, Ld, Cout and the mixer input. Every resistor contributes 4kT/R. M1 carries drain noise 4kT·γ1·gm and induced gate noise 4kT·δ1·ω²Ctot²/(5gm) with the long-channel correlation j0.395, and M2 carries drain noise 4kT·γ2·gm2. The model bench (``model`` in signoff/lna.toml, model/bench.py) finds every element from runs of the same extracted netlist at the same corner:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameters
     - tt value
     - Run that gives them
   * - Lg, Ls, Ld with their loss, the pad, the mixer
     - as stated
     - ports testbench, elements of the applied amplifier as simulated
   * - Cin, pad capacitance
     - 5.29 pF, 42 fF
     - ports testbench, the core with one port driven at a time (pad, src, tank, out) and each held at the applied amplifier's DC level
   * - Ctot, gate to ground, Cgd, gate to tank
     - 406, 116, 72, 0.7 fF
     - ports testbench, gate node with pad, src and tank driven in turn
   * - gm, gmb, M1's drain conductance
     - 8.17, 1.91, 0.16 mS
     - ports testbench, src current and x node
   * - Damper, src capacitance
     - 198 ohm and 0.81 pF, 0.30 pF
     - ports testbench, src admittance fitted from 715 to 1115 MHz
   * - gm2, x node capacitance, tank loss
     - 8.49 mS, 204 fF, 232 uS
     - ports testbench, tank current and x node
   * - Rfeed
     - 100 kohm
     - ports testbench, 1 A across it at 10 Hz
   * - γ1, δ1, γ2
     - 1.77, 0.0006, 1.14
     - model noise testbench, .noise at 915 MHz from 25 and 100 ohm sources, M1 and M2 groups

The kit's noise model for nfet_01v8 has no induced gate noise, so δ1 fits near zero at every corner and the correlation (a textbook value) hardly matters. The rest of the bias, 0.15% of the added noise at tt, is left out. The model's noise figure is then compared with the noise testbench's own measurement of the same netlist at 50 ohm, which the fit never saw:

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
     - 2.30
     - 2.31
     - 0.010
     - 25.11
     - -18.70
     - 406
     - 2.21
   * - ss_cold
     - 1.72
     - 1.72
     - 0.006
     - 25.41
     - -19.18
     - 428
     - 1.65
   * - ss_hot
     - 2.91
     - 2.92
     - 0.012
     - 24.63
     - -17.45
     - 406
     - 2.80
   * - ff_cold
     - 1.65
     - 1.66
     - 0.007
     - 25.45
     - -19.42
     - 413
     - 1.59
   * - ff_hot
     - 2.83
     - 2.85
     - 0.015
     - 24.47
     - -16.39
     - 392
     - 2.71

The noise figures are at 915 MHz, and the model's S11 is its highest from 902 to 928 MHz. The extracted gain and S11 beside them are in the electrical table. The model's error stays within 0.015 dB at every corner, against the specification's 0.5 dB (model_nf row), and within 0.015 dB at the eleven crossings of ``make crossings`` (doc/crossings.rst), where Ctot is 392 fF at least. At 915 MHz and tt the model gives Fmin 2.21 dB, Rn 12.7 ohm and Γopt of magnitude 0.05 at the 50 ohm plane of rf_in, so the 50 ohm source is within 0.01 dB of the noise optimum. ``make model`` writes each corner's parameters, its curves and a Touchstone file (build/model/CORNER/lna_CORNER.s2p, S-parameters from rf_in to out in 50 ohm with the noise parameters, 500 to 1500 MHz) for system simulators.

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
     - 2.22
     - 9.89
   * - mixer
     - 12.00
     - 8.00
   * - receiver
     - 5.04
     - 17.89

The amplifier's available gain is taken at out with the mixer's 250 fF on the tank, and its noise figure there leaves out the mixer's 2 kohm, whose noise belongs to the mixer's own figure. That figure must be quoted from a source of 568 - j67 ohm, the amplifier's output impedance at 915 MHz. The high-impedance tank gives 25 dB of voltage gain but under 10 dB of available power gain, so the mixer's noise weighs heavily.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um²)
     - Source
   * - Drawn core (lna_core)
     - 16,585
     - lna_core.area_um2, ``signoff run signoff/lna_core.toml``
   * - Ls spiral, 329 x 329 um
     - 108,241
     - stated geometry (make spirals)
   * - Ld spiral, 365 x 365 um
     - 133,225
     - stated geometry (make spirals)
   * - Total
     - 258,051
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
