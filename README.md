# mudlark-listen

mudlark-listen is a 902 to 928 MHz low-noise amplifier hard IP for a sub-GHz IoT receiver on SKY130 at 1.8 V, an inductively degenerated cascode whose added MIM gate-source capacitor gives a simultaneous noise and power match from under 1.1 mW.

```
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
```

M1 is 44 fingers of 5.5/0.3 um at 10 uA each, mirrored from a one-finger replica (MR), and M2 is 44 fingers of 3/0.15 um. The off-chip Lg and the 50 ohm source see a real input of 50 ohm at 915 MHz, set by gm·Ls/Ctot with Ctot about 0.49 pF (Cgs, Miller Cgd and Cex). Cex is kept at 9% of Ctot, because a larger Ctot needs a larger Ls, whose own capacitance brings more noise from M1 and less stability. Both spirals are met5 (Ls 4 turns of 22.5 um, 329 um across, Ld 8 turns of 11 um, 365 um across, from `make spirals`), each with Q 6 and its shunt capacitance from Magic's met5 figures. Ls self-resonates near 3.5 GHz, and the damper on src keeps the gate's real part positive above that. The tank drives the mixer through an on-chip DC block, so a mixer input returned to ground draws no current.

A start-up one-shot bypasses Rfeed for about 480 ns after enable. For the first 190 ns of it at tt (oneshot testbench) a 21 kohm resistor feeds vg from VDD while five switched fingers of M1's size sink that current, so vg heads for the replica's own level instead of for VDD. The supply current then peaks at 0.71 mA at ff_cold, and the core current settles within 2% in 360 to 650 ns over the corners (doc/img/startup.png).

## Results

Every figure below is from the extracted core unless it is marked schematic. The extracted figures come from `signoff run signoff/lna.toml` as CI runs it, in which every testbench simulates Magic's extraction of build/gds/lna_core.gds (capacitance only) with the spirals, the pad and the board outside it. The five locked corners are tt at 1.8 V and 27 C, ss at 1.62 V with resistors and capacitors high, and ff at 1.98 V with them low, each at -40 and 85 C. Mismatch is 30 fixed-seed samples at tt.

| row | limit | tt | worst | at | bench |
|---|---|---|---|---|---|
| noise figure, 902 to 928 MHz | 3.5 dB max | 2.33 dB | 2.96 dB | ss_hot | noise |
| gain, rf_in to mixer load, 915 MHz | 16 dB min | 25.1 dB | 24.4 dB | ff_hot | sparam |
| S11, 902 to 928 MHz | -10 dB max | -18.7 dB | -16.4 dB | ff_hot | sparam |
| Rollett K, 10 MHz to 6 GHz | 1 min | 1.70 (4.22 GHz) | 1.49 (3.98 GHz) | ss_cold | sparam |
| supply power | 1100 uW max | 768 uW | | tt only | enable |
| power-down supply current | 2 uA max | 0.001 uA | 0.156 uA | ff_hot | powerdown |
| core current error 1 us after enable | 2% max | 0.26% | 0.31% | ss_hot | enable |
| peak supply current in the enable testbench | 2 mA max | 0.64 mA | 0.71 mA | ff_cold | enable |
| transient gain, whole circuit | 16 dB min | 25.1 dB | 24.4 dB | ff_hot | function |
| noise figure under mismatch | 3.5 dB max | | 2.41 dB | sample 10 of 30 | noise |
| gain under mismatch | 16 dB min | | 24.9 dB | sample 21 of 30 | sparam |
| S11 under mismatch | -10 dB max | | -18.1 dB | sample 1 of 30 | sparam |
| supply power under mismatch | 1100 uW max | | 872 uW | sample 20 of 30 | enable |
| DC current into the mixer's 2 kohm | 0.1 uA max | 2.6e-8 uA | 3.5e-8 uA | ss_hot | enable |
| noise figure at typical (stretch) | 2.5 dB max | 2.33 dB | | tt only | noise |
| input 1 dB compression (stretch) | -28 dBm min | -7.1 dBm | | tt only | p1db |
| model noise figure against .noise, 915 MHz | 0.5 dB max | 0.010 dB | 0.015 dB | ff_hot | model |
| gate-source capacitance read by the model | 385 to 450 fF | 406 fF | 392 fF | ff_hot | model |

The peak supply current row is the project's own, since a capless supply regulator must absorb the start-up surge, and so is the ctot row, which holds the input's gate-source capacitance (the Ctot of gm·Ls/Ctot) near its design value. The datasheet (doc/datasheet.rst) gives every figure with its minimum and maximum, the mismatch spread, the compression and M2's stress limit, the noise model, a receiver budget and the area.

### From schematic to extracted

The schematic figures come from `signoff sim signoff/lna.toml BENCH --corner C --samples 0` on the last schematic before drawing (commit e99705d), with its wire-load estimates and Lg at 44.4 nH. The extracted core moved the input resonance to 862 MHz, and Lg was then lowered to 39.5 nH. The src damper was also enlarged after drawing (195 ohm and 0.78 pF for 145 ohm and 0.52 pF), which accounts for 0.03 dB of the noise figure's move at tt. The worst corner is that of the extracted run.

| figure | corner | schematic (Lg 44.4 nH) | extracted (Lg 39.5 nH) | move |
|---|---|---|---|---|
| noise figure, band maximum | tt | 2.21 dB | 2.33 dB | +0.12 dB |
| noise figure, band maximum | ss_hot | 2.81 dB | 2.96 dB | +0.15 dB |
| gain at 915 MHz | tt | 24.39 dB | 25.07 dB | +0.68 dB |
| gain at 915 MHz | ff_hot | 23.68 dB | 24.41 dB | +0.73 dB |
| S11, band maximum | tt | -22.3 dB | -18.7 dB | +3.6 dB |
| S11, band maximum | ff_hot | -19.7 dB | -16.4 dB | +3.3 dB |
| Rollett K minimum | tt | 6.31 | 1.70 | -4.61 |

With the schematic's own Lg of 44.4 nH, the extracted core gave S11 of -8.9 dB at tt. K fell on the extracted core because the drawn src and gate carry more capacitance than their estimates, which lowers the frequency where src turns capacitive. It stays above 1.48 at every corner. At the eleven crossings of `make crossings` on the extracted core every row holds, with K at least 1.16 (ff with passives high at -40 C) and S11 at most -15.3 dB (doc/crossings.rst).

### Noise shares, extracted

Shares of the added noise at 915 MHz from the noise testbench, grouped by the nets that each extracted device touches.

| contributor | tt | ss_hot |
|---|---|---|
| M1 | 41.9% | 42.4% |
| load (Ld, Rdq, mixer) | 18.9% | 19.6% |
| Lg | 16.8% | 14.6% |
| M2 | 12.3% | 14.7% |
| Ls | 6.1% | 5.1% |
| src damper | 2.6% | 2.4% |
| Rfeed | 1.3% | 1.0% |
| rest of the bias | 0.15% | 0.13% |

### Noise model

The noise model (model/) solves the amplifier as a nodal network with M1's drain and induced gate noise, M2's drain noise and every resistor's thermal noise. Its core elements come from runs of the extracted core with one port driven at a time, and M1's and M2's noise from two .noise runs of the same netlist from 25 and 100 ohm sources, all at the corner being judged (benches/model_ports.sp and benches/model_noise.sp, run by model/bench.py as the model testbench). Its noise figure at 915 MHz is then compared with the noise testbench's measurement of the same netlist at 50 ohm. The error is 0.010 dB at tt and 0.015 dB at worst (ff_hot), and at tt the model's share of each contributor in the added noise lies within 0.1 point of the testbench's (the model leaves out the rest of the bias, 0.15%). `make model` writes each corner's parameters and a Touchstone file with the noise parameters to build/model, and `make friis MIXER_NF=12 MIXER_GAIN=8` prints a receiver budget (5.04 dB at tt for that mixer). numpy, scipy and scikit-rf are pinned in requirements.txt.

![Gain and S11 over the corners](doc/img/gain_s11.png)
![Noise figure over the corners](doc/img/noise_figure.png)
![Start-up over the corners](doc/img/startup.png)
![Compression and M2's stress at tt](doc/img/compression.png)

The curves come from `make plots` on the extracted core, and the noise figure's dashed curves are the model's.

## Layout

![lna_core layout](doc/img/lna_core_layout.png)

The drawn core (lna_core) holds every device of lna_input, lna_cascode, lna_load and lna_bias in 16,585 um² (lna_core.area_um2 from `signoff run signoff/lna_core.toml`). Ls, Ld, Lg and the pad stay outside, and src and tank are pins for the spirals. M1's 44 fingers and MR share one row with MR at the centre and dummies at both ends, and M2 and MC share the row above in the same way. Cex sits beside M1, and Cin's bottom plate (metal3) is on the pad side. A VSS tap ring surrounds the core, and every n-well is tied to VDD. `make layout` runs layout/lna_core.py (gdstk), which writes build/gds/lna_core.gds, and `make layout-image` renders the picture above from it with KLayout.

## Pins

| pin | direction | function |
|---|---|---|
| pad_in | input | RF input at the chip pad, fed from the 50 ohm port through the off-chip Lg (39.5 nH, Q 40) |
| out | output | to the mixer input (250 fF and 2 kohm), AC coupled inside the IP |
| iref | input | 10 uA reference current, sunk by the IP, pin near 1.1 V |
| en | input | enable, active high, 1.8 V CMOS |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

The drawn core adds src and tank, the pins of Ls and Ld.

## Use

On a fresh machine with ngspice, the SKY130 PDK under `$PDK_ROOT` and signoff on the path:

| command | what it does |
|---|---|
| `make` | installs the pinned Python packages, draws the core and runs the whole circuit in transient at typical (function testbench) |
| `make test` | installs the packages, runs the pytest tests, draws the core, then runs `signoff run signoff/lna_core.toml` and `signoff run signoff/lna.toml` whole |

Other targets: `make gmid` builds the gm/ID, fT, capacitance and noise tables of nfet_01v8 that the devices were sized from, `make spirals` the spiral table in sizing/spirals.txt, `make p1db` runs the compression testbench (which also prints M2's peak drain-source voltage at each step), `make model` and `make friis` run the noise model as above, `make plots` remakes the curves above and `make layout-image` the layout picture. `make crossings` runs the sparam, noise, enable, powerdown, function and model testbenches on the extracted core once at the process, supply, temperature and passive crossings that the locked corners leave out, and with both spirals' shunt capacitance at 1.5 and 0.67 times its estimate at tt, ff_cold and ss_hot, then writes its table to doc/crossings.rst.

## Sign-off

signoff is a required tool, and its last line decides: only SIGNOFF PASS is signed off. signoff/lna_core.toml (kind analog) signs off the drawn core: DRC in Magic and KLayout, LVS in Magic and netgen, extraction, the powerdown row on the core alone and the replica gate fault. It prints SIGNOFF PASS. signoff/lna.toml (kind models) runs every testbench of the whole amplifier on the extracted core and the two circuit faults. It prints SIGNOFF OPEN while any row, part or fault is listed in signoff/pending. On that list today is the Cex fault's entry aimed at the s11 row, which that row does not catch after three Cex sizes (see doc/failures.rst). The same patch fails the ctot row (fault_cex_tenth_ctot).

## Layout of the tree

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: lna_input, lna_cascode, lna_load, lna_bias, lna_core, lna, spiral |
| benches | ngspice testbenches and the board fixture |
| layout | the gdstk script of lna_core and its KLayout renderer |
| measure | the noise-figure measurement that the noise testbench calls, and its call with the noise testbench's groups |
| model | the noise model, its extraction from the port runs, the model testbench and the Friis budget |
| sizing | the gm/ID sweep and look-up, and the spiral calculation |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| sweeps | the crossings configuration for `make crossings`, the scaled spiral model and the generator of doc/crossings.rst |
| tests | pytest tests of the noise-figure measurement, the noise model and the crossings table generator (inputs in tests/cases), and the planted faults in tests/faults |
| doc | the datasheet, the design review table, failure notes, the crossings table, the plot script and its curves |
