* delay_pair, known wiring capacitance
.subckt delay_pair edge_a edge_b bias_n bias_p tail_a tail_b in_a in_b strobe vdd vss
X0 y_a edge_a starved_a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 y_b edge_b starved_b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 in_a vss 1.5e-15
Cw1 in_b vss 1.25e-15
Cw2 in_a in_b 3f
Cw3 in_a 0 0.5f
Cw4 in_a in_a 7f
Cw5 net_3_89_36_83 in_b 250e-18 m=1
Cw6 starved_b starved_a 0.002p
Cw7 starved_a bias_n 1.1f
Cw8 starved_b bias_n 0.7f
Cw9 starved_b vdd 9e-7n
Cw10 common_a common_b 1f
Cw11 common_b common_a 0.5f
Cw12 common_a vss 2e-15
Cw13 common_b vss 2.2e-15
Cw14 tail_a vss 7.8e-15
Cw15 tail_b vss 8.05e-15
Cw16 tail_a mid_a 0.3f
cw17 mid_a restore_a 1.2f
Cw18 mid_b restore_b 1.4F
Cw19 mid_a mid_b 0.6f
Cw20 mid_b vss 0.5f
Cw21 restore_a vdd 0.9f
Cw22 restore_b vdd 0.9f
Cw23 restore_b restore_a 0.15f
Cw24 0 0 4f
.ends delay_pair
