# mudlark-listen

mudlark-listen is a 902 to 928 MHz low-noise amplifier hard IP for a sub-GHz IoT receiver on SKY130 at 1.8 V, an inductively degenerated cascode whose added MIM gate-source capacitor gives a simultaneous noise and power match from under 1.1 mW.

```
  50 ohm port            chip pad                                        vdd
  rf_in --Lg 39 nH (board)-- pad_in --Cin 5.1 pF-- gate --+               |
                               |                           |       Ld 40 nH || Rdq || Ctune
                          Cpad 150 fF        Cex 0.15 pF +-+               |
                                                         | M1 --- x --- M2 +-- tank --Cout 2.9 pF-- out --> mixer
                                                         +- src            |                              (250 fF, 2 kohm)
                                                            Ls 6.2 nH      vcas
                                                            |
                                                           vss
  bias: iref (10 uA) -> Rshift, MC cascode and MR replica -> vg --Rfeed 100 kohm-- gate
        en -> buffer -> power-down switches, start-up one-shot (Rfeed bypass, vg precharge)
```

M1 is 44 fingers of 5.5/0.3 um at 10 uA each, mirrored from a one-finger replica (MR), and M2 is 44 fingers of 3/0.15 um. The off-chip Lg and the 50 ohm source see a real input of 50 ohm at 915 MHz, set by gm·Ls/Ctot with Ctot about 0.59 pF (Cgs, Miller Cgd and Cex). The tank drives the mixer through an on-chip DC block, so a mixer input returned to ground draws no current. A start-up one-shot bypasses Rfeed and precharges the gate for about 330 ns after enable, so the core current settles within 1 us. The precharge aims high, so the supply current peaks at up to 10 mA for about 50 ns at ff_hot before the replica pulls the gate back (doc/img/startup.png).

## Results

Every figure below is from the schematic, from `signoff run signoff/lna.toml` as CI runs it: the five locked corners (tt at 1.8 V and 27 C, ss at 1.62 V with resistors and capacitors high, ff at 1.98 V with them low, each at -40 and 85 C) and 30 fixed-seed mismatch samples at tt. No layout is drawn yet, so no figure is extracted.

| row | limit | tt | worst | at | bench |
|---|---|---|---|---|---|
| noise figure, 902 to 928 MHz | 3.5 dB max | 2.35 dB | 3.05 dB | ss_hot | noise |
| gain, rf_in to mixer load, 915 MHz | 16 dB min | 24.1 dB | 23.1 dB | ff_hot | sparam |
| S11, 902 to 928 MHz | -10 dB max | -23.4 dB | -17.3 dB | ff_hot | sparam |
| Rollett K, 10 MHz to 6 GHz | 1 min | 19.0 | 17.4 | ff_cold | sparam |
| supply power | 1100 uW max | 761 uW | | tt only | enable |
| power-down supply current | 2 uA max | 0.001 uA | 0.156 uA | ff_hot | powerdown |
| core current error 1 us after enable | 2% max | 0.40% | 0.60% | ss_hot | enable |
| transient gain, whole circuit | 16 dB min | 24.2 dB | 23.2 dB | ff_hot | function |
| noise figure under mismatch | 3.5 dB max | | 2.52 dB | sample 18 of 30 | noise |
| gain under mismatch | 16 dB min | | 23.7 dB | sample 18 of 30 | sparam |
| S11 under mismatch | -10 dB max | | -21.8 dB | sample 18 of 30 | sparam |
| supply power under mismatch | 1100 uW max | | 839 uW | sample 29 of 30 | enable |
| DC current into the mixer's 2 kohm | 0.1 uA max | 2e-10 uA | 7e-9 uA | ss_hot | enable |
| noise figure at typical (stretch) | 2.5 dB max | 2.35 dB | | tt only | noise |
| input 1 dB compression (stretch) | -28 dBm min | -8.2 dBm | | tt only | p1db |
| model noise figure against .noise | 0.5 dB max | not built | | | model |

The model row stays open in signoff/pending until the noise model is built. The transient gain agrees with the .ac gain within 0.03 dB at tt, which checks both benches.

![Gain and S11 over the corners](doc/img/gain_s11.png)
![Noise figure over the corners](doc/img/noise_figure.png)
![Start-up over the corners](doc/img/startup.png)

## Pins

| pin | direction | function |
|---|---|---|
| pad_in | input | RF input at the chip pad, fed from the 50 ohm port through the off-chip Lg (39 nH, Q 40) |
| out | output | to the mixer input (250 fF and 2 kohm), AC coupled inside the IP |
| iref | input | 10 uA reference current, sunk by the IP, pin near 1.1 V |
| en | input | enable, active high, 1.8 V CMOS |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

Ls (6.2 nH) and Ld (40 nH) are on-chip spirals, modelled as lumped parts with Q 6 outside the drawn core. Lg is a board part.

## Use

On a fresh machine with ngspice, the SKY130 PDK under `$PDK_ROOT` and signoff on the path:

| command | what it does |
|---|---|
| `make` | installs the pinned Python packages and runs the whole circuit in transient at typical (function bench) |
| `make test` | installs the packages, runs the pytest tests, then `signoff run signoff/lna.toml` whole |

Other targets: `make gmid` builds the gm/ID, fT, capacitance and noise tables of nfet_01v8 that the devices were sized from, `make p1db` runs the compression bench, and `make plots` remakes the curves above. `make crossings` runs the sparam, noise, enable, powerdown and function benches once at the process, supply, temperature and passive crossings that the locked corners leave out, and with both spirals' shunt capacitance at 1.5 and 0.67 times its estimate, then writes its table to doc/crossings.rst.

## Sign-off

signoff is a required tool, and its last line decides: only SIGNOFF PASS is signed off. It reads signoff/lna.toml, which includes the locked limits in signoff/lna.limits.toml, and prints SIGNOFF OPEN while any row, cell or planted fault is still listed in signoff/pending. Today it prints SIGNOFF OPEN, with the model row and the items not built yet (the noise model, the drawn core, the datasheet and the three planted faults) on that list.

## Layout of the tree

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: lna_input, lna_cascode, lna_load, lna_bias, lna_core, lna, spiral |
| benches | ngspice testbenches and the board fixture |
| measure | the noise-figure measurement that the noise bench calls |
| sizing | the gm/ID sweep and look-up |
| signoff | the sign-off configuration, the locked limits and the pending list |
| sweeps | the crossings configuration for `make crossings`, the scaled spiral model and the generator of doc/crossings.rst |
| tests | pytest tests of the noise-figure measurement, with their inputs in tests/cases, and of the crossings table generator |
| doc | design review table, failure notes, the crossings table, the plot script and its curves |
