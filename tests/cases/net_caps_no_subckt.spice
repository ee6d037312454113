* delay_pair, header line lost
X0 y_a edge_a starved_a vss sg13_lv_nmos w=2u l=0.13u
Cw0 in_a vss 1.5e-15
Cw1 in_b vss 1.25e-15
.ends delay_pair
