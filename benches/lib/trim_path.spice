* ==============================================================================
* trim_path.spice    Trim path of entropy_core with its loads, for the benches
* ==============================================================================
* The splitter, bias, DAC, delay pair and latch as in ip/entropy_core.spice,
* with the StrongARM on q and qb as in the circuit, its bit loaded by a kit
* cell, and the same estimated wire loads. The trim benches probe edge_a,
* edge_b, tail_a, tail_b and xpair.restore_a and _b inside it.

.subckt trim_path clk iref code0 code1 code2 code3 code4 code5 code6 in_a in_b vdd vss
Xsplit clk edge_a edge_b edge_s vdd vss toggle_splitter
Xbias  iref bias_n bias_dac bias_p vdd vss bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac tail_a tail_b vdd vss trim_dac
Xpair  edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd vss delay_pair
Xlatch in_a in_b q qb vdd vss nand_latch

* sense amplifier as in the top level, its bit loaded by a kit cell
Xff    qb q strobe bit bitb vdd vss strongarm_ff
Xload  bit_q  bit    vdd vss sg13g2_buf_1

* wire loads as in the top level
Cw_edge_a  edge_a   vss 3f
Cw_edge_b  edge_b   vss 3f
Cw_edge_s  edge_s   vss 3f
Cw_in_a    in_a     vss 1.5f
Cw_in_b    in_b     vss 1.5f
Cw_q       q        vss 1.5f
Cw_qb      qb       vss 1.5f
Cw_strobe  strobe   vss 4.5f
Cw_tail_a  tail_a   vss 6f
Cw_tail_b  tail_b   vss 6f
Cw_bias_n  bias_n   vss 7.5f
Cw_bias_d  bias_dac vss 7.5f
Cw_bias_p  bias_p   vss 7.5f
Cw_bit     bit      vss 3f
.ends trim_path
