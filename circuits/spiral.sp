.subckt spiral a b sub l=4n q=6 cshunt=20f
* series loss for the given q at 915 mhz, shunt cap split over both ends
lcoil a mid {l}
rloss mid b {6.2832*915e6*l/q}
ca a sub {cshunt/2}
cb b sub {cshunt/2}
.ends spiral
