* ==============================================================================
* entropy_core.spice    Paired-edge entropy source, top level
* ==============================================================================
* Wire loads are estimates at 0.15 fF/um of Metal2 over the route lengths of a
* floorplan with the DAC beside the delay pair. Paired nets carry equal loads.

.subckt entropy_core clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xsplit clk edge_a edge_b edge_s vdd vss toggle_splitter
Xbias  iref bias_n bias_dac bias_p vdd vss bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac tail_a tail_b vdd vss trim_dac
Xdelay edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd vss delay_pair
Xlatch in_a in_b q qb vdd vss nand_latch
Xff    qb q strobe bit bitb vdd vss strongarm_ff

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_edge_a  edge_a   vss 3f      $ 20 um, splitter to stage A
Cw_edge_b  edge_b   vss 3f      $ 20 um, splitter to stage B
Cw_edge_s  edge_s   vss 3f      $ 20 um, splitter to stage S
Cw_in_a    in_a     vss 1.5f    $ 10 um, stage A to latch
Cw_in_b    in_b     vss 1.5f    $ 10 um, stage B to latch
Cw_q       q        vss 1.5f    $ 10 um, latch to StrongARM
Cw_qb      qb       vss 1.5f    $ 10 um, latch to StrongARM
Cw_strobe  strobe   vss 4.5f    $ 30 um, stage S to StrongARM
Cw_tail_a  tail_a   vss 6f      $ 40 um, DAC to tail A
Cw_tail_b  tail_b   vss 6f      $ 40 um, DAC to tail B
Cw_bias_n  bias_n   vss 7.5f    $ 50 um, mirror to tails
Cw_bias_d  bias_dac vss 7.5f    $ 50 um, mirror to DAC
Cw_bias_p  bias_p   vss 7.5f    $ 50 um, mirror to pull-ups
Cw_bit     bit      vss 3f      $ 20 um, to the trim logic

.ends entropy_core
