* delay_pair, in_b only on a shorted capacitor
.subckt delay_pair in_a in_b vss
X0 y_b in_b starved_b vss sg13_lv_nmos w=2u l=0.13u
Cw0 in_a vss 1.5e-15
Cw1 in_b in_b 1.25e-15
.ends delay_pair
