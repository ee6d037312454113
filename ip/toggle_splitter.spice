* ==============================================================================
* toggle_splitter.spice    Three buffer chains from the clock, A and B matched
* ==============================================================================

.subckt toggle_splitter clk edge_a edge_b edge_s vdd vss

* ------------------------------------------------------------------------------
* Chain A
* ------------------------------------------------------------------------------
XMa1n   split_a  clk      vss      vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 1 um, its trip spread on the clock edge stays small
XMa1p   split_a  clk      vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ twice the NMOS, equal edges
XMa2n   edge_a   split_a  vss      vss sg13_lv_nmos w=3u l=0.13u ng=1   $ strong edge, the race switch turns on near its top
XMa2p   edge_a   split_a  vdd      vdd sg13_lv_pmos w=6u l=0.13u ng=1   $ twice the NMOS

* ------------------------------------------------------------------------------
* Chain B
* ------------------------------------------------------------------------------
XMb1n   split_b  clk      vss      vss sg13_lv_nmos w=1u l=0.13u ng=1   $ as chain A
XMb1p   split_b  clk      vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ as chain A
XMb2n   edge_b   split_b  vss      vss sg13_lv_nmos w=3u l=0.13u ng=1   $ as chain A
XMb2p   edge_b   split_b  vdd      vdd sg13_lv_pmos w=6u l=0.13u ng=1   $ as chain A

* ------------------------------------------------------------------------------
* Chain S
* ------------------------------------------------------------------------------
XMs1n   split_s  clk      vss      vss sg13_lv_nmos w=1u l=0.13u ng=1   $ as chain A
XMs1p   split_s  clk      vdd      vdd sg13_lv_pmos w=6u l=0.13u ng=1   $ 3x chain A: the strobe follows the falling clock, 80 ps sooner at ss_cold for bit_setup
XMs2n   edge_s   split_s  vss      vss sg13_lv_nmos w=3u l=0.13u ng=1   $ as chain A
XMs2p   edge_s   split_s  vdd      vdd sg13_lv_pmos w=6u l=0.13u ng=1   $ as chain A

.ends toggle_splitter
