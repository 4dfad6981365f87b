* two nets, three wiring capacitors
.subckt small a b gnd
Cw0 gnd a 1.5e-15
Cw1 a b 2e-15
Cw2 b gnd 0.5f
.ends small
