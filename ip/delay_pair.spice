* ==============================================================================
* delay_pair.spice    Current-steered starved stages and strobe replica
* ==============================================================================

.subckt delay_pair edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd vss

* ------------------------------------------------------------------------------
* Cascode bias and rest rail
* ------------------------------------------------------------------------------
* The dump switches of all three stages return the tail current to one shared
* rest rail, so the common node of each stage rests at a level that no device
* of its own sets. A common-node rest level set by a per-side dump threshold
* moved charge worth several ps between the sides.
XMbp    cascode     bias_p      vdd         vdd sg13_lv_pmos w=1u    l=2u    ng=1   $ about 1 uA into the diode
XMbn    cascode     cascode     vss         vss sg13_lv_nmos w=0.5u  l=8u    ng=1   $ lowered gate keeps the cascode saturated near the trip at ss_cold
XMgp    rest_g      bias_p      vdd         vdd sg13_lv_pmos w=1u    l=2u    ng=1   $ about 1 uA into the two-diode stack
XMg1    rest_g      rest_g      rest_m      vss sg13_lv_nmos w=0.3u  l=8u    ng=1   $ upper diode, narrow so the rail rises with the trip point at tt and ff_hot
XMg2    rest_m      rest_m      vss         vss sg13_lv_nmos w=0.3u  l=8u    ng=1   $ lower diode, as the upper
XMf     vdd         rest_g      rest        vss sg13_lv_nmos w=8u    l=0.5u  ng=1   $ follower, carries the three tails at rest, rail near 0.65 V at tt
XMcr    vdd         rest        vdd         vdd sg13_lv_pmos w=10u   l=5u    ng=1   $ 50 um2 gate decoupling, holds the rail while the dumps switch

* ------------------------------------------------------------------------------
* Stage A
* ------------------------------------------------------------------------------
* The edge drives the race switch directly, so no gate delay of its own enters
* D. The arm switch below it cuts the path once the stage output has risen,
* and the second dump then takes the tail current back to the rest rail.
XMta    tail_a      bias_n      vss         vss sg13_lv_nmos w=21.6u l=9u    ng=16  $ 72 units of iref/20 for a steep ramp, 27 uA near saturation, 9 um for a fast tail node, 16 fingers of 1.35 um as drawn in A B rows
XMka    common_a    cascode     tail_a      vss sg13_lv_nmos w=8u    l=1u    ng=1   $ wide cascode, low overdrive keeps it saturated near the trip
XMoa    starved_a   edge_a      y_a         vss sg13_lv_nmos w=4u    l=0.13u ng=1   $ race switch, wide for a fast turn-on and a small drop near the trip
XMpa    y_a         mid_a       common_a    vss sg13_lv_nmos w=4u    l=0.13u ng=1   $ arm, as wide as the race switch for a small drop
XMda1   rest        edgen_a     common_a    vss sg13_lv_nmos w=3u    l=0.13u ng=1   $ dump while the edge is low, wide for a small drop from the rail
XMda2   rest        restore_a   common_a    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ dump after the trip, small load on the restoring output
XMian   edgen_a     edge_a      vss         vss sg13_lv_nmos w=0.5u  l=0.2u  ng=1   $ dump drive, turns the dump off just after the race switch is on
XMiap   edgen_a     edge_a      vdd         vdd sg13_lv_pmos w=1u    l=0.2u  ng=1   $ twice the NMOS, above minimum length for a smaller length spread
XMga1   starved_a   edge_a      pull_a1     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ small, its gate kick on the node stays small
XMua1   pull_a1     bias_p      vdd         vdd sg13_lv_pmos w=2.4u  l=0.5u  ng=1   $ precharges the node to VDD well within the low phase
XMha1   starved_a   restore_a   hold_a      vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ small, only holds the node after the trip
XMha2   hold_a      edge_a      vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ small, releases the hold with the edge
XMran   restore_a   starved_a   vss         vss sg13_lv_nmos w=0.4u  l=0.6u  ng=1   $ long and weak, lifts the trip off the merged level, 0.24 um2
XMrap   restore_a   starved_a   vdd         vdd sg13_lv_pmos w=3u    l=0.2u  ng=1   $ 0.6 um2 above minimum length, its trip spread led the offset
XMman   mid_a       restore_a   vss         vss sg13_lv_nmos w=1u    l=0.2u  ng=1   $ fast edge for the arm and the driver, above minimum length
XMmap   mid_a       restore_a   vdd         vdd sg13_lv_pmos w=2u    l=0.2u  ng=1   $ twice the NMOS
XMqan   in_a        mid_a       vss         vss sg13_lv_nmos w=1.5u  l=0.13u ng=1   $ drives two latch gates and the wire
XMqap   in_a        mid_a       vdd         vdd sg13_lv_pmos w=3u    l=0.13u ng=1   $ twice the NMOS

* ------------------------------------------------------------------------------
* Stage B
* ------------------------------------------------------------------------------
XMtb    tail_b      bias_n      vss         vss sg13_lv_nmos w=21.6u l=9u    ng=16  $ as stage A
XMkb    common_b    cascode     tail_b      vss sg13_lv_nmos w=8u    l=1u    ng=1   $ as stage A
XMob    starved_b   edge_b      y_b         vss sg13_lv_nmos w=4u    l=0.13u ng=1   $ as stage A
XMpb    y_b         mid_b       common_b    vss sg13_lv_nmos w=4u    l=0.13u ng=1   $ as stage A
XMdb1   rest        edgen_b     common_b    vss sg13_lv_nmos w=3u    l=0.13u ng=1   $ as stage A
XMdb2   rest        restore_b   common_b    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ as stage A
XMibn   edgen_b     edge_b      vss         vss sg13_lv_nmos w=0.5u  l=0.2u  ng=1   $ as stage A
XMibp   edgen_b     edge_b      vdd         vdd sg13_lv_pmos w=1u    l=0.2u  ng=1   $ as stage A
XMgb1   starved_b   edge_b      pull_b1     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMub1   pull_b1     bias_p      vdd         vdd sg13_lv_pmos w=2.4u  l=0.5u  ng=1   $ as stage A
XMhb1   starved_b   restore_b   hold_b      vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMhb2   hold_b      edge_b      vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMrbn   restore_b   starved_b   vss         vss sg13_lv_nmos w=0.4u  l=0.6u  ng=1   $ as stage A
XMrbp   restore_b   starved_b   vdd         vdd sg13_lv_pmos w=3u    l=0.2u  ng=1   $ as stage A
XMmbn   mid_b       restore_b   vss         vss sg13_lv_nmos w=1u    l=0.2u  ng=1   $ as stage A
XMmbp   mid_b       restore_b   vdd         vdd sg13_lv_pmos w=2u    l=0.2u  ng=1   $ as stage A
XMqbn   in_b        mid_b       vss         vss sg13_lv_nmos w=1.5u  l=0.13u ng=1   $ as stage A
XMqbp   in_b        mid_b       vdd         vdd sg13_lv_pmos w=3u    l=0.13u ng=1   $ as stage A

* ------------------------------------------------------------------------------
* Stage S
* ------------------------------------------------------------------------------
* Only the pull-up timing of stage S matters, so its tail runs at a quarter
* of the current of A and B.
XMts    tail_s      bias_n      vss         vss sg13_lv_nmos w=5.4u  l=9u    ng=6   $ 18 tail units, discharges stage S well before the clock falls, 6 fingers of 0.9 um as drawn
XMks    common_s    cascode     tail_s      vss sg13_lv_nmos w=8u    l=1u    ng=1   $ as stage A
XMos    starved_s   edge_s      y_s         vss sg13_lv_nmos w=4u    l=0.13u ng=1   $ as stage A
XMps    y_s         mid_s       common_s    vss sg13_lv_nmos w=4u    l=0.13u ng=1   $ as stage A
XMds1   rest        edgen_s     common_s    vss sg13_lv_nmos w=3u    l=0.13u ng=1   $ as stage A
XMds2   rest        restore_s   common_s    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ as stage A
XMisn   edgen_s     edge_s      vss         vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ fast, stage S only times the strobe
XMisp   edgen_s     edge_s      vdd         vdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ fast, stage S only times the strobe
XMgs1   starved_s   edge_s      pull_s1     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ as stage A
XMus1   pull_s1     bias_p      vdd         vdd sg13_lv_pmos w=2.4u  l=0.5u  ng=1   $ as stage A
XMgs2   starved_s   edge_s      pull_s2     vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ second pull-up, twice the current
XMus2   pull_s2     bias_p      vdd         vdd sg13_lv_pmos w=2.4u  l=0.5u  ng=1   $ second pull-up, twice the current
XMhs1   starved_s   restore_s   hold_s      vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMhs2   hold_s      edge_s      vss         vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as stage A
XMrsn   restore_s   starved_s   vss         vss sg13_lv_nmos w=0.4u  l=0.3u  ng=1   $ fast, stage S only times the strobe
XMrsp   restore_s   starved_s   vdd         vdd sg13_lv_pmos w=2u    l=0.15u ng=1   $ fast, stage S only times the strobe
XMmsn   mid_s       restore_s   vss         vss sg13_lv_nmos w=1u    l=0.13u ng=1   $ fast, stage S only times the strobe
XMmsp   mid_s       restore_s   vdd         vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ fast, stage S only times the strobe
XMqsn   out_s       mid_s       vss         vss sg13_lv_nmos w=1.5u  l=0.13u ng=1   $ as stage A
XMqsp   out_s       mid_s       vdd         vdd sg13_lv_pmos w=3u    l=0.13u ng=1   $ as stage A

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
