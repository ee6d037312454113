* delay_pair, capacitor value garbled
.subckt delay_pair in_a in_b vss
Cw0 in_a vss 1.5e-15
Cw1 in_b vss 1.25x
.ends delay_pair
