* ==============================================================================
* trim_dac.spice    Seven-bit differential current DAC into the tails
* ==============================================================================

.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 bias_dac tail_a tail_b vdd vss

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* A unit is two parallel stacks of two 0.5 um by 15 um devices at bias_dac, and
* bit k holds 2^k units as 2^(k+1) fingers of each stack device. A two-high
* stack leaves each device more of the 0.15 V tail of ss_cold than a four-high
* one, and the unit's 30 um2 of gate at 23 nA sets the carry-step spread.
XMs0a   sink0    bias_dac s0b      vss sg13_lv_nmos w=1u    l=15u  ng=2   $ bit 0, 1 unit
XMs0b   s0b      bias_dac vss      vss sg13_lv_nmos w=1u    l=15u  ng=2   $ stack device 2
XMs1a   sink1    bias_dac s1b      vss sg13_lv_nmos w=2u    l=15u  ng=4   $ bit 1, 2 units
XMs1b   s1b      bias_dac vss      vss sg13_lv_nmos w=2u    l=15u  ng=4   $ stack device 2
XMs2a   sink2    bias_dac s2b      vss sg13_lv_nmos w=4u    l=15u  ng=8   $ bit 2, 4 units
XMs2b   s2b      bias_dac vss      vss sg13_lv_nmos w=4u    l=15u  ng=8   $ stack device 2
XMs3a   sink3    bias_dac s3b      vss sg13_lv_nmos w=8u    l=15u  ng=16  $ bit 3, 8 units
XMs3b   s3b      bias_dac vss      vss sg13_lv_nmos w=8u    l=15u  ng=16  $ stack device 2
XMs4a   sink4    bias_dac s4b      vss sg13_lv_nmos w=16u   l=15u  ng=32  $ bit 4, 16 units
XMs4b   s4b      bias_dac vss      vss sg13_lv_nmos w=16u   l=15u  ng=32  $ stack device 2
XMs5a   sink5    bias_dac s5b      vss sg13_lv_nmos w=32u   l=15u  ng=64  $ bit 5, 32 units
XMs5b   s5b      bias_dac vss      vss sg13_lv_nmos w=32u   l=15u  ng=64  $ stack device 2
XMs6a   sink6    bias_dac s6b      vss sg13_lv_nmos w=64u   l=15u  ng=128 $ bit 6, 64 units
XMs6b   s6b      bias_dac vss      vss sg13_lv_nmos w=64u   l=15u  ng=128 $ stack device 2

* ------------------------------------------------------------------------------
* Complement drivers
* ------------------------------------------------------------------------------
XMn0    code0_n  code0    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small, drives two switch gates
XMp0    code0_n  code0    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ twice the NMOS
XMn1    code1_n  code1    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as bit 0
XMp1    code1_n  code1    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as bit 0
XMn2    code2_n  code2    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as bit 0
XMp2    code2_n  code2    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as bit 0
XMn3    code3_n  code3    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as bit 0
XMp3    code3_n  code3    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as bit 0
XMn4    code4_n  code4    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as bit 0
XMp4    code4_n  code4    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as bit 0
XMn5    code5_n  code5    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as bit 0
XMp5    code5_n  code5    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as bit 0
XMn6    code6_n  code6    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as bit 0
XMp6    code6_n  code6    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as bit 0

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* The switches are binary-weighted like the sinks. Their drop and their load on
* the tails then scale with the code, so they add no step error at the carries.
XMa0    tail_a   code0    sink0    vss sg13_lv_nmos w=0.15u  l=0.13u ng=1   $ minimum finger, one per unit
XMb0    tail_b   code0_n  sink0    vss sg13_lv_nmos w=0.15u  l=0.13u ng=1   $ pair of XMa0
XMa1    tail_a   code1    sink1    vss sg13_lv_nmos w=0.3u   l=0.13u ng=2   $ as bit 0, 2 fingers
XMb1    tail_b   code1_n  sink1    vss sg13_lv_nmos w=0.3u   l=0.13u ng=2   $ as bit 0, 2 fingers
XMa2    tail_a   code2    sink2    vss sg13_lv_nmos w=0.6u   l=0.13u ng=4   $ as bit 0, 4 fingers
XMb2    tail_b   code2_n  sink2    vss sg13_lv_nmos w=0.6u   l=0.13u ng=4   $ as bit 0, 4 fingers
XMa3    tail_a   code3    sink3    vss sg13_lv_nmos w=1.2u   l=0.13u ng=8   $ as bit 0, 8 fingers
XMb3    tail_b   code3_n  sink3    vss sg13_lv_nmos w=1.2u   l=0.13u ng=8   $ as bit 0, 8 fingers
XMa4    tail_a   code4    sink4    vss sg13_lv_nmos w=2.4u   l=0.13u ng=16  $ as bit 0, 16 fingers
XMb4    tail_b   code4_n  sink4    vss sg13_lv_nmos w=2.4u   l=0.13u ng=16  $ as bit 0, 16 fingers
XMa5    tail_a   code5    sink5    vss sg13_lv_nmos w=4.8u   l=0.13u ng=32  $ as bit 0, 32 fingers
XMb5    tail_b   code5_n  sink5    vss sg13_lv_nmos w=4.8u   l=0.13u ng=32  $ as bit 0, 32 fingers
XMa6    tail_a   code6    sink6    vss sg13_lv_nmos w=9.6u   l=0.13u ng=64  $ as bit 0, 64 fingers
XMb6    tail_b   code6_n  sink6    vss sg13_lv_nmos w=9.6u   l=0.13u ng=64  $ as bit 0, 64 fingers

.ends trim_dac
