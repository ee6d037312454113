* delay_pair, capacitor line cut short
.subckt delay_pair in_a in_b vss
Cw0 in_a vss 1.5e-15
Cw1 in_b 1.25e-15
.ends delay_pair
