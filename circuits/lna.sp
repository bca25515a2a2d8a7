.subckt lna pad_in out iref en vdd vss
xcore pad_in src tank out iref en vdd vss lna_core

* pad estimate
cpad pad_in vss 150f

* degeneration spiral, met5, 4 turns of 22.5 um at 2 um spacing, 329 um across:
* 5.14 nh, 4.92 ohm for q 6 (4.72 ohm dc), 820 ff shunt (make spirals)
xls src vss vss spiral l=5.14n q=6 cshunt=820f

* src damper, about 145 ohm in series with 0.52 pf
* the spiral's own capacitance resonates ls near 3.5 ghz, above which src is capacitive and
* the gate shows negative resistance. without the damper k falls to -0.43 at 3.7 ghz at tt
* (sparam, schematic). the capacitor keeps its conductance, and so its noise, low at 915 mhz
xrdamp src damp sky130_fd_pr__res_generic_po w=2 l=6
xcdamp damp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* load spiral, met5, 8 turns of 11 um at 2 um spacing, 365 um across:
* 23.95 nh, 22.95 ohm for q 6 (21.81 ohm dc), 1239 ff shunt (make spirals)
* 40 nh would resonate below the band on its own capacitance
xld tank vdd vss spiral l=23.95n q=6 cshunt=1239f
.ends lna
