* ==============================================================================
* bias_mirror.spice    Tail, DAC and pull-up bias from the reference
* ==============================================================================

.subckt bias_mirror iref bias_n bias_dac bias_p vdd vss

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
XMin    iref     vdd      bias_n   vss sg13_lv_nmos w=2u   l=0.5u ng=1   $ always on, joins the pin to the diode as a separate port
XMref   bias_n   bias_n   vss      vss sg13_lv_nmos w=10u  l=15u  ng=20  $ 20 tail units at 400 nA, 8 uA in

* ------------------------------------------------------------------------------
* Pull-up bias
* ------------------------------------------------------------------------------
XMfeed  bias_p   bias_n   vss      vss sg13_lv_nmos w=10u  l=15u  ng=20  $ 20 tail units, 8 uA into the PMOS diode
XMpd    bias_p   bias_p   vdd      vdd sg13_lv_pmos w=8u   l=4u   ng=16  $ 16 long fingers at 0.5 uA, Vsg high enough for a short pull-up
XMpf    bias_dac bias_p   vdd      vdd sg13_lv_pmos w=0.5u l=4u   ng=1   $ one finger of the diode, 0.5 uA to the DAC diode

* ------------------------------------------------------------------------------
* DAC diode
* ------------------------------------------------------------------------------
* Each DAC unit is a stack of four tail units. The stack runs near strong
* inversion at about 1/19 of the tail unit current without a 60 um device,
* and its 30 um2 of gate sets the carry-step spread.
XMdd1   bias_dac bias_dac dac_s1   vss sg13_lv_nmos w=12u  l=15u  ng=24  $ 24 stacks share 0.5 uA, sets the step near 0.8 ps
XMdd2   dac_s1   bias_dac dac_s2   vss sg13_lv_nmos w=12u  l=15u  ng=24  $ stack device 2
XMdd3   dac_s2   bias_dac dac_s3   vss sg13_lv_nmos w=12u  l=15u  ng=24  $ stack device 3
XMdd4   dac_s3   bias_dac vss      vss sg13_lv_nmos w=12u  l=15u  ng=24  $ stack device 4

.ends bias_mirror
