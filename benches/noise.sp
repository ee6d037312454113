noise: noise-equivalent sigma of D, an estimate from .noise
* ==============================================================================
* noise.sp    Current noise of a starved stage over its ramp
* ==============================================================================
* A transient gives the ramp time, trip voltage and slew of stage A at
* mid-code. The starved node is then held midway down its ramp through a sense
* source, where the tail is steered onto it, and .noise gives the current
* noise into it. The post script turns
* that into the sigma of D. Transient noise is not simulated.

.include benches/lib/code_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code  = 64
.param rhold = 1e12
.param vhold = 0.6
.csparam vdd_cs = {vdd}

* ------------------------------------------------------------------------------
* Supplies, edges and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vedge  edge_g 0 dc {vdd} ac 1 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Xea    edge_a edge_g vdd 0 sg13g2_buf_2
Xeb    edge_b 0      vdd 0 sg13g2_buf_2
Xes    edge_s 0      vdd 0 sg13g2_buf_2
Iref   vdd    iref 8u
Rref   vdd    iref 10meg

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code={code}

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------
Xbias  iref bias_n bias_dac bias_p vdd 0 bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac tail_a tail_b vdd 0 trim_dac
Xdelay edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd 0 delay_pair
Xlatch in_a in_b q qb vdd 0 nand_latch
Cw_tail_a tail_a 0 6f
Cw_tail_b tail_b 0 6f
Cw_in_a   in_a   0 1.5f
Cw_in_b   in_b   0 1.5f

* ------------------------------------------------------------------------------
* Hold of the starved node, open during the transient
* ------------------------------------------------------------------------------
Rhold  xdelay.starved_a hold_a {rhold}
Vsense hold_a  hold_s 0
Vhold  hold_s  0 {vhold}
Hsense sense 0 Vsense 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* ramp of stage A
save v(edge_a) v(xdelay.starved_a) v(xdelay.restore_a)
tran 1p 3n
meas tran t_edge when v(edge_a)=0.5*vdd_cs rise=1
meas tran t_trip when v(xdelay.restore_a)=0.5*vdd_cs rise=1
meas tran v_trip find v(xdelay.starved_a) when v(xdelay.restore_a)=0.5*vdd_cs rise=1
let slope = deriv(v(xdelay.starved_a))
meas tran slew find slope when v(xdelay.restore_a)=0.5*vdd_cs rise=1
let ramp = t_trip - t_edge
echo "ramp_s = $&ramp" > ramp.txt
echo "v_trip = $&v_trip" >> ramp.txt
echo "slew_v_per_s = $&slew" >> ramp.txt
let v_mid = (vdd_cs + v_trip) / 2
set ramp_mid = "$&v_mid"
setplot const
destroy all

* current noise into the held node
alterparam rhold = 1
alterparam vhold = $ramp_mid
reset
option sparse
op
let i_tail = -i(vsense)
echo "i_tail_a = $&i_tail" >> ramp.txt
noise v(sense) Vedge dec 20 1e6 1e12
setplot
setplot previous
wrdata spectrum.txt onoise_spectrum
.endc

.end
