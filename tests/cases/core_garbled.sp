a block whose .subckt never ends
.subckt amp gate out supply
m7 drain gate 0 0 nch w=10u l=0.15u
r9 supply out 1k
