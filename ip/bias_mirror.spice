* ==============================================================================
* bias_mirror.spice    Tail, DAC and pull-up bias from the reference
* ==============================================================================

.subckt bias_mirror iref bias_n bias_dac bias_p vdd vss

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
XMin    iref     vdd      bias_n   vss sg13_lv_nmos w=2u   l=0.5u ng=1   $ always on, joins the pin to the diode as a separate port
XMref   bias_n   bias_n   vss      vss sg13_lv_nmos w=6u   l=9u   ng=5   $ 20 tail units in 1.2 um fingers, 8 uA in

* ------------------------------------------------------------------------------
* Pull-up bias
* ------------------------------------------------------------------------------
XMfeed  bias_p   bias_n   vss      vss sg13_lv_nmos w=6u   l=9u   ng=5   $ 20 tail units, 8 uA into the PMOS diode
XMpd    bias_p   bias_p   vdd      vdd sg13_lv_pmos w=8u   l=4u   ng=16  $ 16 long fingers at 0.5 uA, Vsg high enough for a short pull-up
XMpf    bias_dac bias_p   vdd      vdd sg13_lv_pmos w=1u   l=4u   ng=2   $ two fingers of the diode, 1 uA to the DAC diode

* ------------------------------------------------------------------------------
* DAC diode
* ------------------------------------------------------------------------------
* The diode is 46 DAC units, each two parallel stacks of two 0.5 um by 15 um
* devices, so the unit carries 1 uA / 46 = 22 nA.
XMdd1   bias_dac bias_dac dac_s1   vss sg13_lv_nmos w=46u  l=15u  ng=92  $ 46 units share 1 uA, balances the ss_cold step against the ff_hot reach
XMdd2   dac_s1   bias_dac vss      vss sg13_lv_nmos w=46u  l=15u  ng=92  $ stack device 2

.ends bias_mirror
