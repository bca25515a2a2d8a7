# mudlark-listen

mudlark-listen is a 902 to 928 MHz low-noise amplifier hard IP for a sub-GHz IoT receiver on SKY130 at 1.8 V, an inductively degenerated cascode whose added MIM gate-source capacitor gives a simultaneous noise and power match from under 1.1 mW.

```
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
```

M1 is 88 fingers of 2.75/0.3 um at 5.8 uA each, mirrored from a replica (MR) of two fingers of 2.29/0.3 um, so the core carries 52.8 times the 10 uA reference, and M2 is 44 fingers of 3/0.15 um. The off-chip Lg and the 50 ohm source see a real input of 50 ohm at 915 MHz, set by gm·Ls/Ctot with Ctot 409 fF as the noise model reads it at tt (Cgs, Cex and the drawn gate wiring). Cex is 18 fF, because the gate's wiring adds 43 fF of its own to src, and the sum is kept small, since a larger Ctot needs a larger Ls, whose own capacitance brings more noise from M1 and less stability. Both spirals are met5 (Ls 4 turns of 22.5 um, 329 um across, Ld 8 turns of 11 um, 365 um across, from `make spirals`), each with its shunt capacitance from Magic's met5 figures and its series loss as the kit's metal5 resistor, sized for Q 6 at 27 C and typical metal. The loss then follows the corner's sheet resistance and temperature, so Q is 4.3 at ss_hot and 9.9 at ff_cold. The tank drives the mixer through an on-chip DC block, so a mixer input returned to ground draws no current.

Ls self-resonates near 3.5 GHz, and above that src is capacitive and the gate shows a negative resistance. A two-section damper on src (100 ohm with 0.78 pF for the region above 3 GHz, 200 ohm with 1.9 pF around the resonance, which falls to 2.8 GHz when the spiral's capacitance is 1.5 times its estimate) keeps the input lossy there, and a 20 ohm resistor between Cout and out gives the output port its own loss. Together they hold Rollett K from pad_in above 4.5 at every corner, so the IP is unconditionally stable on any lossless board. The core carries 100 pF of supply decoupling, damped by a 2 ohm series resistor so that it does not ring with the bond wires.

The pad is protected by two of the kit's junction diodes (lna_esd): diode_pw2nd_05v5 from vss to the pad and diode_pd2nw_05v5 from the pad to vdd, each ten narrow stripes with 115.8 um of junction, sized for the 1.33 A peak of a 2 kV human-body-model pulse at half the current per micrometre of a published 2 kV diode (sized by hand calculation, not tested). The IP holds no clamp between VDD and VSS, so the chip's pad ring must provide it. The bond pad, its landing and the diodes put 117.3 fF on the pad at tt and at most 123.7 fF (ss_hot, pad testbench), within the 150 fF that the match allows, and Lg was retuned for them. The datasheet's Input protection section gives the sizing, the capacitance and what was not analysed.

A start-up one-shot bypasses Rfeed for about 480 ns after enable. For the first 190 ns of it at tt (oneshot testbench, schematic) a 21 kohm resistor feeds vg from VDD while five switched fingers of MR's width sink that current, so vg heads for the replica's own level instead of for VDD. The supply current peaks at 0.83 mA at the disable edge (ff_cold) and at 0.80 mA at ff_hot, and 1 us after enable the core current is within 0.87% of its final value at every corner (ss_cold, enable testbench, extracted, doc/img/startup.png). This holds with no capacitance on iref and with en raised after vdd has reached its level, and the datasheet's Operating conditions say how either departure misses the 2% row.

## Results

Every figure below is from the extracted core unless it is marked schematic. The extracted figures come from `signoff run signoff/lna.toml --only spec` on commit 1caa6e5, the circuit and layout that CI runs, in which every testbench simulates Magic's extraction of build/gds/lna_core.gds (capacitance only) with the spirals, the pad and the board outside it. The five locked corners are tt at 1.8 V and 27 C, ss at 1.62 V with resistors and capacitors high, and ff at 1.98 V with them low, each at -40 and 85 C. Mismatch is 30 fixed-seed samples at tt.

| row | limit | tt | worst | at | bench |
|---|---|---|---|---|---|
| noise figure, 902 to 928 MHz | 3.5 dB max | 2.40 dB | 3.16 dB | ss_hot | noise |
| noise figure with the input loop's wiring and the diodes' resistance at the pad (own row) | 3.5 dB max | 2.50 dB | 3.28 dB | ss_hot | noise_wired |
| gain, rf_in to mixer load, 915 MHz | 16 dB min | 25.2 dB | 23.1 dB | ss_hot | sparam |
| S11, 902 to 928 MHz | -10 dB max | -18.3 dB | -16.5 dB | ss_hot | sparam |
| Rollett K from rf_in, 10 MHz to 6 GHz | 1 min | 6.15 (10 MHz) | 5.43 (10 MHz) | ss_cold | sparam |
| Rollett K from pad_in, 10 MHz to 6 GHz (own row) | 1 min | 6.55 (1.20 GHz) | 4.57 (2.63 GHz) | ff_cold | sparam |
| abs(Δ) from pad_in, 10 MHz to 6 GHz (own row) | 1 max | 0.9989 (10 MHz) | 0.9989 (10 MHz) | ss_cold | sparam |
| capacitance at the pad from the bond pad, its landing and the protection (own row) | 150 fF max | 117.3 fF | 123.7 fF | ss_hot | pad |
| M1's ratio error from diffusion stress (own row) | 3% max | 0.23% | 0.25% | ss_cold | mirror |
| supply power | 1100 uW max | 914 uW | | tt only | enable |
| power-down supply current | 2 uA max | 0.001 uA | 0.157 uA | ff_hot | powerdown |
| core current error 1 us after enable | 2% max | 0.14% | 0.87% | ss_cold | enable |
| peak supply current in the enable testbench, at the disable edge (own row) | 2 mA max | 0.74 mA | 0.83 mA | ff_cold | enable |
| transient gain, whole circuit | 16 dB min | 25.1 dB | 23.0 dB | ss_hot | function |
| noise figure under mismatch | 3.5 dB max | | 2.53 dB | sample 9 of 30 | noise |
| gain under mismatch | 16 dB min | | 24.8 dB | sample 6 of 30 | sparam |
| S11 under mismatch | -10 dB max | | -17.7 dB | sample 9 of 30 | sparam |
| supply power under mismatch | 1100 uW max | | 985 uW | sample 3 of 30 | enable |
| DC current into the mixer's 2 kohm (own row) | 0.1 uA max | 2.9e-8 uA | 6.3e-8 uA | ss_hot | enable |
| noise figure at typical (stretch) | 2.5 dB max | 2.40 dB | | tt only | noise |
| input 1 dB compression (stretch) | -28 dBm min | not measured, see below | | tt only | p1db |
| model noise figure against .noise, 915 MHz | 0.5 dB max | 0.001 dB | 0.003 dB | ff_hot | model |
| gate-source capacitance read by the model (own row) | 385 to 450 fF | 409 fF | 397 fF | ff_hot | model |

The rows marked as the project's own are not in the specification. The wired noise row repeats the noise testbench with the input loop's metal resistance (input_loop_ohm, 0.997 ohm as `make layout` prints it) as a resistor between Lg and pad_in, since the extraction holds no resistance. There an ohm costs about 1.8 to 1.9 times what it costs at M1's gates, so that figure is an upper bound on silicon's, and the noise testbench's own figure a lower one. The same testbench puts the protection diodes' series resistance, which the kit's combined models leave out, at the pad as each diode's equivalent shunt. The stretch noise row at typical is met since the core's current was raised by 19% (2.41 against 2.55 dB, doc/design_review.rst), and the protection with Lg retuned left it at 2.40 dB. The pad row holds the capacitance that the bond pad, its landing and the protection put on the input, since each 100 fF there divides the input's real part by about 1.28. The stretch compression row is not measured on this core: the p1db testbench stops at -22 dBm at tt once the lower diode passes 0.1 V of forward bias, where ngspice's diode sidewall charge turns false (doc/failures.rst). It stands in signoff/pending as a 'tool:' row, with -8.6 dBm as measured on the core before the protection, and M2's stress limit from the same testbench, -18.4 dBm there, is not remeasured either. The mirror row holds the part of M1's mirror ratio that the diffusion's stress moves, which no extracted testbench sees (see Diffusion stress below). The peak supply current row exists because a capless supply regulator must absorb the start-up surge. The ctot row holds the input's gate-source capacitance (the Ctot of gm·Ls/Ctot) near its design value. The two stability rows from pad_in judge the IP alone: K does not change under a lossless embedding, so K from pad_in is what the IP promises on any board, while the locked row from rf_in also counts the board inductor's loss. abs(Δ) peaks near 10 MHz, where the two-port is almost lossless and abs(Δ) sits within 0.001 of 1. The datasheet (doc/datasheet.rst) gives every figure with its minimum and maximum, the mismatch spread, the protection, the board and package figures, the tolerance of Lg, the noise model, a receiver budget and the area.

### Board inductor, spiral loss and package

Lg is a real part in every testbench (benches/board.sp): a wire-wound 0402 chip inductor, whose 0.16 pF of winding capacitance self-resonates it near 2.2 GHz, a 33.0 nH catalogue part that acts as the tuned 40 nH at 915 MHz, with its series loss set for Q 40 there. Lg was 39.5 nH until the input loop's redraw, and 37.3 nH until the protection diodes added their capacitance at the pad; at 40 nH the S11 dip sits at 916 MHz at tt and between 910 and 920 MHz over the corners (sparam testbench, s11_dip_mhz). The model reads its capacitance like the other application elements. The spirals' series loss is the kit's metal5 resistor (circuits/spiral.sp), and the sparam testbench prints it at each corner: Ls reads 4.92 ohm at tt, 4.40 at ss_cold, 6.93 at ss_hot, 2.98 at ff_cold and 4.69 at ff_hot, as sizing/spirals.txt computes from the kit's files.

The figures of this section come from `make crossings` on commit 1caa6e5 (doc/crossings.rst). Its enable and function runs were made with the same `signoff sim sweeps/crossings.toml` command and settings in run folders of their own (build/signoff/crossings.en and crossings.fn), the function runs six at a time, and the table was then written by the target's own generator.

At the eleven crossings without the package (process, supply, temperature and passives combined as the locked corners do not, and both spirals' shunt capacitance at 1.5 and 0.67 times its estimate) every row holds, the stretch noise row included, with K from pad_in at least 2.55 (ff_cold with 1.5 times the capacitance, 2.83 GHz), S11 at most -14.48 dB (ss_hot with 0.67 times), gain at least 20.1 dB and the noise figure at most 3.23 dB (ss_hot with 1.5 times).

With the part's nominal at 0.95 and 1.05 of its value at each of the five locked corners, which moves the effective 40 nH by 6% either side, every row holds: S11 at most -11.39 dB (ff_hot at 0.95), the noise figure at most 3.32 dB (ss_hot at 1.05), gain at least 22.4 dB and K from pad_in at least 4.57. So the IP holds its rows for a ±5% part. At tt with 1.05 the noise figure is 2.52 dB, past the 2.5 dB stretch row, which is the one miss of the 550 rows in doc/crossings.rst.

`make crossings` also runs the amplifier with bond wires: 1 nH in series with pad_in, 1 nH in vdd and 0.3 or 0.6 nH in vss (a downbond) at tt, ss_cold and ff_cold, at tt with 1 nH in vss or 2 nH in vdd, and at ff_cold with 0.8 and 0.9 nH in vss and 1 nH in vdd, or 0.5 and 0.6 nH in vss and 0.3 nH in vdd, with the mixer load and the second port returned to the chip's vss. With 1 nH in vdd and up to 0.6 nH in vss every row judged holds at the three corners, with K from pad_in at least 2.11 (ff_cold, 419 MHz, where the decoupling rings with the bond wires), S11 at most -11.95 dB and the noise figure at most 0.05 dB above the ideal package's. ff_cold has the least margin. With 1 nH in vdd, K from pad_in is 1.34 at 0.8 nH in vss and 1.12 at 0.9 nH (0.85 before the protection), and with 0.3 nH in vdd S11 is -10.94 dB at 0.5 nH and -10.60 dB at 0.6 nH, so the datasheet's allowance of 0.8 and 0.6 nH of ground inductance stands. At the five ff_cold package cases the enable testbench stops at the disable edge once the lower diode passes 0.1 V of forward bias, where ngspice's diode sidewall charge turns false, so start-up, power and peak current have no figure there (doc/failures.rst); the sparam, noise, powerdown and function testbenches run. The datasheet's package table gives each case.

### From schematic to extracted

The schematic figures come from `signoff sim signoff/lna.toml BENCH --corner C --samples 0` on the last schematic before drawing (commit e99705d), with its wire-load estimates and Lg at 44.4 nH, and the extracted ones from the drawn core as it was first signed off (commit d506b5a), with an ideal Lg and the spirals at Q 6 at every corner. The extracted core moved the input resonance to 862 MHz, and Lg was then lowered to 39.5 nH. The src damper was also enlarged after drawing (195 ohm and 0.78 pF for 145 ohm and 0.52 pF), which accounts for 0.03 dB of the noise figure's move at tt. The worst corner is that of the extracted run.

| figure | corner | schematic (Lg 44.4 nH) | extracted (Lg 39.5 nH) | move |
|---|---|---|---|---|
| noise figure, band maximum | tt | 2.21 dB | 2.33 dB | +0.12 dB |
| noise figure, band maximum | ss_hot | 2.81 dB | 2.96 dB | +0.15 dB |
| gain at 915 MHz | tt | 24.39 dB | 25.07 dB | +0.68 dB |
| gain at 915 MHz | ff_hot | 23.68 dB | 24.41 dB | +0.73 dB |
| S11, band maximum | tt | -22.3 dB | -18.7 dB | +3.6 dB |
| S11, band maximum | ff_hot | -19.7 dB | -16.4 dB | +3.3 dB |
| Rollett K minimum | tt | 6.31 | 1.70 | -4.61 |

With the schematic's own Lg of 44.4 nH, the extracted core gave S11 of -8.9 dB at tt. K fell on the extracted core because the drawn src and gate carry more capacitance than their estimates, which lowers the frequency where src turns capacitive. With the real board inductor and the spirals' corner loss that core's K fell below 1, and the damper's second section, Rout and the decoupling followed (doc/failures.rst). They cost 0.15 dB of noise figure at tt against commit d506b5a, of which 0.01 dB comes from the real Lg and the spiral loss.

### Noise shares, extracted

Shares of the added noise at 915 MHz from the noise testbench, grouped by the nets that each extracted device touches.

| contributor | tt | ss_hot |
|---|---|---|
| M1 | 41.3% | 41.0% |
| load (Ld, Rdq, Rout, mixer) | 17.1% | 20.8% |
| Lg | 16.5% | 13.7% |
| M2 | 10.8% | 12.1% |
| src damper, both sections | 6.7% | 5.0% |
| Ls | 6.2% | 6.3% |
| Rfeed | 1.3% | 0.9% |
| rest of the bias | 0.10% | 0.08% |

Most of the load's share is Ld's own loss: at ss_hot Ld's 32.6 ohm acts as 582 ohm across the tank, 71% of its conductance, against 21% for the mixer's 2 kohm and 8% for Rdq (hand calculation). The protection diodes make no noise in the noise testbench, whose kit models give them no series resistance. In the wired noise testbench the input loop's 0.997 ohm takes 2.7% of the added noise at tt and 2.2% at ss_hot, and the diodes' series resistance 0.25% and 0.29%. The shares come from `signoff run signoff/lna.toml --only spec` on commit 1caa6e5.

### Noise budget

The two noise rows that bind are the locked 2.5 dB stretch row at tt, judged on the extracted core, and the noise figure at ss_hot with the wiring's resistance at the pad (the wired row, 3.5 dB). Each change states its measured cost in both; doc/design_review.rst carries the earlier steps.

| item | tt, extracted (2.5 dB row) | ss_hot, wired (3.5 dB row) | run |
|---|---|---|---|
| core before the protection | 2.410 dB | 3.259 dB | `signoff run signoff/lna.toml`, commit c15c0fc |
| protection diodes, pad estimate cut to the bond pad, Lg retuned to 40 nH, measured together | -0.006 dB | +0.021 dB | noise and noise_wired testbenches, `signoff run signoff/lna.toml --only spec`, commit 1caa6e5 |
| of which the diodes' series resistance, in the wired testbench only | | +0.025 dB (+0.005 dB at tt) | noise_wired with 1 mohm in each diode, `signoff sim`, commit 1caa6e5 |
| this core | 2.404 dB | 3.280 dB | `signoff run signoff/lna.toml --only spec`, commit 1caa6e5 |
| target for this step | 2.45 dB | 3.36 dB | the plan's noise budget |
| low-gain twins still to come, 35 fF at x (ideal capacitor, core before the protection) | +0.026 dB | +0.04 dB | noise testbench |
| end of plan | 2.43 dB | 3.32 dB | sum |

The wired figure at tt is 2.495 dB. The input loop's 0.997 ohm at the pad is an upper bound on its cost, since at M1's gates it costs about half as much.

### Noise model

The noise model (model/) solves the amplifier as a nodal network with M1's drain and induced gate noise, M2's drain noise and every resistor's thermal noise. Its core elements come from runs of the extracted core with one port driven at a time, and M1's and M2's noise from two .noise runs of the same netlist from 25 and 100 ohm sources, all at the corner being judged (benches/model_ports.sp and benches/model_noise.sp, run by model/bench.py as the model testbench). Its noise figure at 915 MHz is then compared with the noise testbench's measurement of the same netlist at 50 ohm. The error is 0.001 dB at tt and 0.003 dB at worst (ff_hot). The model leaves out the rest of the bias (0.10% of the added noise at tt). `make model` writes each corner's parameters and a Touchstone file with the noise parameters to build/model, and `make friis MIXER_NF=12 MIXER_GAIN=8` prints a receiver budget (4.95 dB at tt for that mixer, model). numpy, scipy and scikit-rf are pinned in requirements.txt.

![Gain and S11 over the corners](doc/img/gain_s11.png)
![Noise figure over the corners](doc/img/noise_figure.png)
![Start-up over the corners](doc/img/startup.png)
![Compression and M2's stress at tt](doc/img/compression.png)
![Bias against temperature at tt](doc/img/bias_temperature.png)

The curves come from `make plots` on the extracted core of commit 1caa6e5, and the noise figure's dashed curves are the model's. The compression curve is the one exception: it is from the core before the protection (commit 8805534), since the p1db testbench stops on this one and `make plots` then remakes the other curves and fails (doc/failures.rst). The temperature curve is the enable testbench at tt, swept from -40 to 85 C with `signoff sim --at temp=`.

## Layout

![lna_core layout](doc/img/lna_core_layout.png)

The drawn core (lna_core) holds every device of lna_input, lna_cascode, lna_load, lna_bias, lna_decap and lna_esd in 44,877 um² (lna_core.area_um2 from `signoff run signoff/lna_core.toml`). Ls, Ld, Lg and the bond pad stay outside, and src and tank are pins for the spirals. M1's 88 fingers and MR's two share one row with MR at the centre between 11 shorted dummies on each side and dummies at both ends, and M2 and MC share the row above in the same way, with 7 dummies each side of MC. Cin's bottom plate (metal3) is on the pad side. The protection diodes (lna_esd) sit left of Cin, each ten stripes of 0.29 by 5.5 um between taps, the lower one's n+ stripes between p+ taps on vss and the upper one's p+ stripes in an n-well tied to vdd, with the pad's bus between the two rows. The bond pad lands on a metal3 to metal5 stack along Cin's left edge, which reaches Cin's bottom plate in metal3 and the diodes' bus by a metal3 bar, and the upper diode's taps reach the bias channel's vdd track by a metal2 strap down the core's left side. The decoupling fills the right-hand side, ten rows of MOS fingers with a MIM above them, fed through Rdec from a VDD bar beside the core's VSS spine. A VSS tap ring surrounds the core and the decoupling, and every n-well is tied to VDD. layout/ holds one gdstk script for each drawn block (lna_array, lna_input, lna_load, lna_bias, lna_decap and lna_esd) and the shared device drawing in devices.py. `make layout` runs layout/lna_core.py, which places and wires the blocks and writes build/gds/lna_core.gds, and `make layout-image` renders the picture above from it with KLayout.

### Input loop

The input loop is drawn for low resistance, since Magic extracts capacitance only and nfet_01v8 has no gate resistance, so no extracted testbench would see it. Cin's top plates feed the left end of an 8 um metal3 and metal4 gate bus under M1, which feeds the lower gate bar along its whole length, and rails up both ends of the row feed the upper bar. Each bar starts 0.075 um from the diffusion and carries seven rows of poly contacts. The upper bar is strapped in metal1 alone, because metal2 and metal3 over it coupled 8 fF from the gate to the x bridges. M1's sources are gathered in metal3 to metal5 over the lower part of the row and taken at the middle down a 14 um metal5 strap to the src pin, and the drains leave by a metal2 plate over the upper part and two metal4 bridges an island over the upper bar to M2. Cex sits under the ring beside the src strap, and Rfeed and its bypass switches sit under the ring at the gate bus's fed end, so the gate never enters the bias channel. Ls lands on two metal5 plates below M1's centre, src and vss 1.6 um apart, and the vss plate, the core's vss pin, runs to the decoupling's metal4 through a via4 array.

`make layout` prints the resistance of each segment of the loop from the drawn shapes, with the sheet and contact resistances that it reads from Magic's tech file in the kit, and writes their sum to build/gds/lna_core_wiring.spice for the wired noise testbench. A strip loaded evenly and fed from one end counts a third of its end-to-end resistance, and one fed from both ends or the middle a twelfth. Cuts are counted as drawn. Each finger end reaches the poly contacts of its own slice of the bar, one finger pitch wide, through the poly between the diffusion and the bar and between the contact rows.

| segment | ohm |
|---|---|
| pad route, Cin's bottom plate from the pad along its left edge | 0.016 |
| Cin's top plates from their right edge, and their contacts | 0.016 |
| Cin to the gate bus, metal4 | 0.018 |
| gate bus, rails and bar straps, the two bars in parallel | 0.075 |
| finger ends, neck and seven rows of poly contacts, both ends in parallel | 0.286 |
| gate poly, 88 fingers of 2.75 um contacted at both ends | 0.418 |
| src strips, metal1 and their via1 and via2 | 0.057 |
| src bus over the row, metal3 to metal5, gathered at the middle | 0.074 |
| src strap down to Ls's pin, metal5 | 0.036 |
| Ls's return to the vss pin, metal5 | 0.002 |
| input_loop_ohm | 0.997 |

The gate poly worked by hand: poly is 48.2 ohm a square in Magic's tech file, so a finger of 2.75 by 0.3 um is 442 ohm end to end and 36.8 ohm contacted at both ends, and the 88 fingers in parallel give 0.418 ohm, as printed.

The RF returns each have their own path to the vss pin, from the same function (`make layout` on commit 1caa6e5):

| return | ohm |
|---|---|
| Ctune's bottom plate, metal3 to the spine, then the decoupling's metal4 and the vss plate | 0.84 |
| Cdamp and Cdamp2's bottom plate, the same way | 0.38 |
| the decoupling, via4 and the vss plate | 0.34 |
| the damper's src heads to Ls's pin, metal5 | 0.86 |
| Cex's bottom plate to Ls's pin, metal5 | 0.62 |

`make layout` also prints each protection diode's drawn area and junction perimeter and its series resistance, by hand from the stripes, taps and contacts with the sheet resistances of Magic's tech file (21.4 ohm for the lower diode, most of it the p-well from stripe to tap, and 9.0 ohm for the upper) and by the kit's device cards (61.5 and 37.6 ohm), and writes the larger with the diodes' size to build/gds/lna_core_wiring.spice. The protection's return from the lower diode's taps runs through the core's metal1 tap ring to the vss pin, and its resistance was not computed.

### Diffusion stress and the bias

The kit's nfet_01v8 models the stress of the diffusion past each gate through the instance parameters sa and sb, and Magic's extraction writes neither, so no extracted testbench sees it. The mirror testbench (benches/mirror.sp) does. `make layout` writes every finger of M1, MR, M2 and MC with its drawn sa and sb to build/gds/lna_core_diffusion.spice, and the testbench compares each array's current per micrometre of width with its replica's, at the 10 uA reference and with every drain at 0.35 V, once with that diffusion and once without it, as the extraction sees it. M1's fingers lie in two islands of 46 gates, with 0.88 to 26.3 um of diffusion past each gate. With one dummy each side of MR, as first drawn, M1's ratio was 24.0% high at tt. MR now sits between 11 shorted dummies on each side and MC between 7, so their diffusion reaches as far past the gate as the average finger's, and the stress moves M1's ratio by 0.21 to 0.25% and M2's by at most 0.03% over the corners (mirror_m1 row, 3%).

MR's fingers are 2.29 um wide against M1's 2.75 um, so M1 carries 52.8 times the reference, 19% more than matched fingers would, which took the noise figure at ss_hot from 3.41 to 3.13 dB and M1's gm there from 7.00 to 8.13 mS (model), before the damper's second section was strengthened for stability (3.16 dB with it, doc/design_review.rst). Both widths lie in one bin of the kit's model, and the ratio per micrometre moves from 0.98 (ff_hot) to 1.04 (ss_cold) over the corners, which the extracted testbenches include. The current is capped by the power row under mismatch (985 uW at most over 30 samples, and 1026 uW on the core before the protection). The reference is flat with temperature, and the core's current falls 3.7% from -40 to 85 C at tt (bias_temperature.png). A current rising with temperature was tried and gains about 1% at ss_hot, because the kit's resistors sit at their high corner there, and a top-up fed back from vg failed the power row under mismatch (doc/failures.rst).

## Pins

| pin | direction | function |
|---|---|---|
| pad_in | input | RF input at the chip pad, fed from the 50 ohm port through the off-chip Lg (40 nH at 915 MHz, Q 40, a 33.0 nH 0402 part), with a diode to vss and a diode to vdd (lna_esd) |
| out | output | to the mixer input (250 fF and 2 kohm), AC coupled inside the IP |
| iref | input | 10 uA reference current, sunk by the IP, pin near 1.1 V |
| en | input | enable, active high, 1.8 V CMOS |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

The drawn core adds src and tank, the pins of Ls and Ld. src and the core's vss are metal5 plates below M1's centre, 1.6 um apart, where Ls lands.

## Use

On a fresh machine with ngspice, the SKY130 PDK under `$PDK_ROOT` and signoff on the path:

| command | what it does |
|---|---|
| `make` | installs the pinned Python packages, draws the core and runs the whole circuit in transient at typical (function testbench) |
| `make test` | installs the packages, runs the pytest tests, draws the core, then runs `signoff run signoff/lna_core.toml` and `signoff run signoff/lna.toml` whole |

Other targets: `make gmid` builds the gm/ID, fT, capacitance and noise tables of nfet_01v8 that the devices were sized from, `make spirals` the spiral table in sizing/spirals.txt, `make p1db` runs the compression testbench (which also prints M2's peak drain-source voltage at each step, and stops at -22 dBm on the protected core, doc/failures.rst), `make model` and `make friis` run the noise model as above, `make plots` remakes the curves above and `make layout-image` the layout picture. `make crossings` runs the sparam, noise, enable, powerdown, function and model testbenches on the extracted core once at the process, supply, temperature and passive crossings that the locked corners leave out, with both spirals' shunt capacitance at 1.5 and 0.67 times its estimate at tt, ff_cold and ss_hot, with the package's bond wires, and with Lg's nominal at 0.95 and 1.05 of its value at the five locked corners (sparam, noise and function testbenches only), then writes its table to doc/crossings.rst. `make -j6 crossings` runs the six testbenches side by side, each in its own run folder.

## Sign-off

signoff is a required tool, and its last line decides: only SIGNOFF PASS is signed off. signoff/lna_core.toml (kind analog) signs off the drawn core: DRC in Magic and KLayout, LVS in Magic and netgen, extraction, the powerdown row on the core alone and the replica gate fault. It prints SIGNOFF PASS. signoff/lna.toml (kind models) runs every testbench of the whole amplifier on the extracted core and three circuit faults: the bias's boost switch on the wrong control (fault_bias_slip, caught by the powerdown row), Cex at a tenth (fault_cex_tenth and fault_cex_tenth_ctot) and the upper protection diode turned round (fault_esd_reversed, caught by the powerdown row). It prints SIGNOFF OPEN while any row, part or fault is listed in signoff/pending. Beside the specification's rows it holds the project's own: the wired noise figure, K and abs(Δ) from pad_in, the mirror ratio's error from diffusion stress, the peak supply current, the DC current into the mixer, the model's gate-source capacitance and the capacitance at the pad. On that list today are the Cex fault's entry aimed at the s11 row, which that row does not catch after three Cex sizes (see doc/failures.rst), while the same patch fails the ctot row (fault_cex_tenth_ctot), and a 'tool:' entry for the compression stretch row, which the p1db testbench cannot measure on the protected core since ngspice's diode sidewall charge turns false past 0.1 V of forward bias. signoff reports that row as not measured, a note, so its entry has a key of the project's own (p1db_tt); no check of the project's own yet stands in for the figure.

## Layout of the tree

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: lna_input, lna_cascode, lna_load, lna_bias, lna_esd, lna_core, lna, spiral |
| benches | ngspice testbenches and the board fixture |
| layout | one gdstk script a drawn block (lna_array, lna_input, lna_load, lna_bias, lna_decap, lna_esd), their shared device drawing (devices.py), lna_core.py, which places and wires them, and the KLayout renderer |
| measure | the noise-figure measurement that the noise testbench calls, its call with the noise testbench's groups, and the pad capacitance read from the extracted core |
| model | the noise model, its extraction from the port runs, the model testbench and the Friis budget |
| sizing | the gm/ID sweep and look-up, and the spiral calculation |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| sweeps | the crossings configuration for `make crossings`, its own copies of the spiral, the package and Lg (scaled by lg_scale), and the generator of doc/crossings.rst |
| tests | pytest tests of the noise-figure measurement, the pad capacitance, the noise model and the crossings table generator (inputs in tests/cases), and the planted faults in tests/faults |
| doc | the datasheet, the design review table, failure notes, the crossings table, the plot script and its curves |
