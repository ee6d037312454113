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
XMfeed  bias_p   bias_n   vss      vss sg13_lv_nmos w=1.2u l=9u   ng=1   $ 4 tail units, 1.6 uA: the pull-ups only need a voltage
XMpd    bias_p   bias_p   vdd      vdd sg13_lv_pmos w=8u   l=20u  ng=16  $ W/L a fifth of before at a fifth of the current: near the same Vsg, 5x the gate area holds bias_p against kickback

* ------------------------------------------------------------------------------
* DAC feed
* ------------------------------------------------------------------------------
* Four tail units with their drain near the tail level feed the DAC, so the
* DAC follows what a tail unit really carries. XMdc is gated by bias_n and
* holds that level as soon as iref flows. It sits a little above the tail at
* ss_cold and below it at ff_hot to offset the DAC diode's headroom there.
XMdc    dac_feed bias_n   dac_tail vss sg13_lv_nmos w=19.2u l=16u  ng=16  $ long and weak, its source 0.28 V below bias_n at tt
XMdf    dac_tail bias_n   vss      vss sg13_lv_nmos w=1.2u l=9u   ng=1   $ 4 tail units in one tail-width finger, 1.6 uA
XMdp    dac_feed dac_feed vdd      vdd sg13_lv_pmos w=4u   l=4u   ng=8   $ 8 fingers at 0.2 uA
XMpf    bias_dac dac_feed vdd      vdd sg13_lv_pmos w=2.5u l=4u   ng=5   $ 5 of 8 diode fingers, 1 uA to the DAC diode

* ------------------------------------------------------------------------------
* DAC diode
* ------------------------------------------------------------------------------
* The diode is 42 DAC units, each two parallel stacks of two 0.5 um by 15 um
* devices, so the unit carries 1 uA / 42 = 24 nA.
XMdd1   bias_dac bias_dac dac_s1   vss sg13_lv_nmos w=42u  l=15u  ng=84  $ 42 units share 1 uA: settled ff_hot reach 41 ps against a 0.92 ps ss_cold step
XMdd2   dac_s1   bias_dac vss      vss sg13_lv_nmos w=42u  l=15u  ng=84  $ stack device 2

.ends bias_mirror
