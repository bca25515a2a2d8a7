.subckt lna pad_in out iref en vdd vss
xcore pad_in src tank out iref en vdd vss lna_core

* pad estimate
cpad pad_in vss 150f

* degeneration spiral, sized for a 71 ohm real part at the gate, 44 ohm at pad_in behind the pad
* it is small, so src stays inductive to 6 ghz
xls src vss vss spiral l=6.2n q=6 cshunt=30f

* load spiral, self-resonant near 3 ghz
xld tank vdd vss spiral l=40n q=6 cshunt=70f
.ends lna
