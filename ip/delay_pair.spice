* ==============================================================================
* delay_pair.spice    Current-steered starved stages and strobe replica
* ==============================================================================

.subckt delay_pair edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd vss

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
XMbp    cascode     bias_p      vdd         vdd sg13_lv_pmos w=2u    l=0.5u  ng=1   $ a few uA into the diode
XMbn    cascode     cascode     vss         vss sg13_lv_nmos w=0.5u  l=2u    ng=1   $ weak diode, tail node near 0.3 V at tt and 0.24 V at ss_cold

* ------------------------------------------------------------------------------
* Stage A
* ------------------------------------------------------------------------------
* The tail is steered onto the node from the rising edge until the node trips,
* then back to the supply, so the tail source and the DAC sinks never leave
* saturation. The cascode keeps tail_a, which carries the code-dependent DAC
* capacitance, still while the common node follows the ramp.
XMta    tail_a      bias_n      vss         vss sg13_lv_nmos w=18u   l=15u   ng=36  $ 36 tail units at 400 nA
XMka    common_a    cascode     tail_a      vss sg13_lv_nmos w=4u    l=2u    ng=1   $ long cascode, tail moves under 1 mV while the node ramps
XMoa    starved_a   steer_a     common_a    vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ 1 um keeps the common node above the cascode at ss_cold
XMda    vdd         steer_a_n   common_a    vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ equal to the steering switch
XMga    starved_a   edge_a      pull_a      vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ small, its gate kick on the node stays small
XMua    pull_a      bias_p      vdd         vdd sg13_lv_pmos w=1.2u  l=0.5u  ng=1   $ short, sets the fall delay and the strobe lead
XMha1   starved_a   restore_a   hold_a      vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ small, only holds the node after the trip
XMha2   hold_a      edge_a      vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ small, releases the hold with the edge
XMran   restore_a   starved_a   vss         vss sg13_lv_nmos w=0.3u  l=0.3u  ng=1   $ long NMOS, weak against the PMOS
XMrap   restore_a   starved_a   vdd         vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1   $ four times the NMOS, trip near VDD/2
XMman   mid_a       restore_a   vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ light load on the restoring inverter
XMmap   mid_a       restore_a   vdd         vdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ light load on the restoring inverter
XMqan   in_a        mid_a       vss         vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ drives two latch gates and the wire
XMqap   in_a        mid_a       vdd         vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ drives two latch gates and the wire

XMaan1  arm_a_n     edge_a      arm_a       vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ minimum, arms on the edge until the trip
XMaan2  arm_a       mid_a       vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ minimum
XMaap1  arm_a_n     edge_a      vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ minimum
XMaap2  arm_a_n     mid_a       vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ minimum
XMsan   steer_a     arm_a_n     vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives one switch gate
XMsap   steer_a     arm_a_n     vdd         vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ drives one switch gate
XMcan   steer_a_n   steer_a     vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ lags the steer gate, so both switches overlap
XMcap   steer_a_n   steer_a     vdd         vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ drives one switch gate

* ------------------------------------------------------------------------------
* Stage B
* ------------------------------------------------------------------------------
XMtb    tail_b      bias_n      vss         vss sg13_lv_nmos w=18u   l=15u   ng=36  $ as stage A
XMkb    common_b    cascode     tail_b      vss sg13_lv_nmos w=4u    l=2u    ng=1   $ as stage A
XMob    starved_b   steer_b     common_b    vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ as stage A
XMdb    vdd         steer_b_n   common_b    vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ as stage A
XMgb    starved_b   edge_b      pull_b      vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMub    pull_b      bias_p      vdd         vdd sg13_lv_pmos w=1.2u  l=0.5u  ng=1   $ as stage A
XMhb1   starved_b   restore_b   hold_b      vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMhb2   hold_b      edge_b      vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMrbn   restore_b   starved_b   vss         vss sg13_lv_nmos w=0.3u  l=0.3u  ng=1   $ as stage A
XMrbp   restore_b   starved_b   vdd         vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1   $ as stage A
XMmbn   mid_b       restore_b   vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ as stage A
XMmbp   mid_b       restore_b   vdd         vdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ as stage A
XMqbn   in_b        mid_b       vss         vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ as stage A
XMqbp   in_b        mid_b       vdd         vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ as stage A

XMabn1  arm_b_n     edge_b      arm_b       vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMabn2  arm_b       mid_b       vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMabp1  arm_b_n     edge_b      vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMabp2  arm_b_n     mid_b       vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMsbn   steer_b     arm_b_n     vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMsbp   steer_b     arm_b_n     vdd         vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ as stage A
XMcbn   steer_b_n   steer_b     vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMcbp   steer_b_n   steer_b     vdd         vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ as stage A

* ------------------------------------------------------------------------------
* Stage S
* ------------------------------------------------------------------------------
XMts    tail_s      bias_n      vss         vss sg13_lv_nmos w=18u   l=15u   ng=36  $ as stage A
XMks    common_s    cascode     tail_s      vss sg13_lv_nmos w=4u    l=2u    ng=1   $ as stage A
XMos    starved_s   steer_s     common_s    vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ as stage A
XMds    vdd         steer_s_n   common_s    vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ as stage A
XMgs1   starved_s   edge_s      pull_s1     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMus1   pull_s1     bias_p      vdd         vdd sg13_lv_pmos w=1.2u  l=0.5u  ng=1   $ as stage A
XMgs2   starved_s   edge_s      pull_s2     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ second pull-up, twice the current
XMus2   pull_s2     bias_p      vdd         vdd sg13_lv_pmos w=1.2u  l=0.5u  ng=1   $ second pull-up, twice the current
XMhs1   starved_s   restore_s   hold_s      vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMhs2   hold_s      edge_s      vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMrsn   restore_s   starved_s   vss         vss sg13_lv_nmos w=0.3u  l=0.3u  ng=1   $ as stage A
XMrsp   restore_s   starved_s   vdd         vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1   $ as stage A
XMmsn   mid_s       restore_s   vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ as stage A
XMmsp   mid_s       restore_s   vdd         vdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ as stage A
XMqsn   out_s       mid_s       vss         vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ as stage A
XMqsp   out_s       mid_s       vdd         vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ as stage A

XMasn1  arm_s_n     edge_s      arm_s       vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMasn2  arm_s       mid_s       vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMasp1  arm_s_n     edge_s      vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMasp2  arm_s_n     mid_s       vdd         vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMssn   steer_s     arm_s_n     vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMssp   steer_s     arm_s_n     vdd         vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ as stage A
XMcsn   steer_s_n   steer_s     vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMcsp   steer_s_n   steer_s     vdd         vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ as stage A

* ------------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------------
* The edge input drops the strobe at once, so the sense amplifier precharges
* before the latch inputs rise. Stage S raises it after the falling clock edge.
XMfsn1  strobe      out_s       vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ drives the sense amplifier clock, about 6 fF
XMfsn2  strobe      edge_s      vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ as the first NMOS
XMfsp1  nor_s       out_s       vdd         vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ four times the NMOS, series pair
XMfsp2  strobe      edge_s      nor_s       vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ as the first PMOS

* dummy NOR inputs on the racing taps
XMfan1  dummy_a     vss         vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ dummy, as the strobe NOR
XMfan2  dummy_a     edge_a      vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ as the first NMOS
XMfap1  nor_a       vss         vdd         vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ four times the NMOS, series pair
XMfap2  dummy_a     edge_a      nor_a       vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ as the first PMOS
XMfbn1  dummy_b     vss         vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ dummy, as the strobe NOR
XMfbn2  dummy_b     edge_b      vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ as the first NMOS
XMfbp1  nor_b       vss         vdd         vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ four times the NMOS, series pair
XMfbp2  dummy_b     edge_b      nor_b       vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ as the first PMOS

.ends delay_pair
