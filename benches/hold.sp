hold: delay difference two cycles after a code change
* ==============================================================================
* hold.sp    DAC settling two cycles after a code change
* ==============================================================================

.include benches/lib/clock_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code_from = 63
.param code_to   = 64
.param period    = 5n
.param switch_at = {period + 0.5n}
.csparam vdd_cs  = {vdd}

* ------------------------------------------------------------------------------
* Supplies, clock and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xclk   clk    0      clock_drive first=0.5n duty_first={clk_duty_high} duty_second={clk_duty_low}
Iref   vdd    iref   8u
Rref   vdd    iref   10meg

* Breakpoints every 7 ps across the measured edge keep the time step under
* 3 ps there, as in the trim bench.
Vstep  guard  0      pulse(0 1m 15.6n 7p 7p 7p 28p 46)
Rstep  guard  0      1k

* ------------------------------------------------------------------------------
* Code bits through kit cells, switched on the second rising clock edge
* ------------------------------------------------------------------------------
.func bit(c, weight) {floor(c/weight) - 2*floor(c/(2*weight))}
Vc0    c0_g   0      pwl(0 {vdd*bit(code_from,1)} {switch_at} {vdd*bit(code_from,1)} {switch_at+50p} {vdd*bit(code_to,1)})
Vc1    c1_g   0      pwl(0 {vdd*bit(code_from,2)} {switch_at} {vdd*bit(code_from,2)} {switch_at+50p} {vdd*bit(code_to,2)})
Vc2    c2_g   0      pwl(0 {vdd*bit(code_from,4)} {switch_at} {vdd*bit(code_from,4)} {switch_at+50p} {vdd*bit(code_to,4)})
Vc3    c3_g   0      pwl(0 {vdd*bit(code_from,8)} {switch_at} {vdd*bit(code_from,8)} {switch_at+50p} {vdd*bit(code_to,8)})
Vc4    c4_g   0      pwl(0 {vdd*bit(code_from,16)} {switch_at} {vdd*bit(code_from,16)} {switch_at+50p} {vdd*bit(code_to,16)})
Vc5    c5_g   0      pwl(0 {vdd*bit(code_from,32)} {switch_at} {vdd*bit(code_from,32)} {switch_at+50p} {vdd*bit(code_to,32)})
Vc6    c6_g   0      pwl(0 {vdd*bit(code_from,64)} {switch_at} {vdd*bit(code_from,64)} {switch_at+50p} {vdd*bit(code_to,64)})
Xb0    code0  c0_g   vdd 0 sg13g2_buf_1
Xb1    code1  c1_g   vdd 0 sg13g2_buf_1
Xb2    code2  c2_g   vdd 0 sg13g2_buf_1
Xb3    code3  c3_g   vdd 0 sg13g2_buf_1
Xb4    code4  c4_g   vdd 0 sg13g2_buf_1
Xb5    code5  c5_g   vdd 0 sg13g2_buf_1
Xb6    code6  c6_g   vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Trim path and its loads
* ------------------------------------------------------------------------------
Xsplit clk edge_a edge_b edge_s vdd 0 toggle_splitter
Xbias  iref bias_n bias_dac bias_p vdd 0 bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac tail_a tail_b vdd 0 trim_dac
Xpair  edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd 0 delay_pair
Xlatch in_a in_b q qb vdd 0 nand_latch

* stand-in for the sense amplifier
Xq1    q_n1   q      vdd 0 sg13g2_inv_1
Xq2    q_n2   q      vdd 0 sg13g2_inv_1
Xqb1   qb_n1  qb     vdd 0 sg13g2_inv_1
Xqb2   qb_n2  qb     vdd 0 sg13g2_inv_1
Xstr   str_n  strobe vdd 0 sg13g2_inv_2

* wire loads as in the top level
Cw_edge_a  edge_a   0 3f
Cw_edge_b  edge_b   0 3f
Cw_edge_s  edge_s   0 3f
Cw_in_a    in_a     0 1.5f
Cw_in_b    in_b     0 1.5f
Cw_q       q        0 1.5f
Cw_qb      qb       0 1.5f
Cw_strobe  strobe   0 4.5f
Cw_tail_a  tail_a   0 6f
Cw_tail_b  tail_b   0 6f
Cw_bias_n  bias_n   0 7.5f
Cw_bias_d  bias_dac 0 7.5f
Cw_bias_p  bias_p   0 7.5f

.control
save v(in_a) v(in_b)
set supply = "$&vdd_cs"
let half = $supply / 2
let deltas = vector(3) * 0
let dpair = vector(2) * 0
set slot = 0

* ------------------------------------------------------------------------------
* Code changes on the clock edge at 5.5 ns
* ------------------------------------------------------------------------------
* The edge at 5.5 ns still races with the old code, and the fourth edge gives
* D after a 2-cycle hold. The new code from its own operating point, measured
* at the same edge, stands for a hold of any length.
foreach pair 31 63 95
  let upper = $pair + 1
  set target = "$&upper"

  alterparam code_from = $pair
  alterparam code_to = $target
  reset
  tran 20p 16.9n
  meas tran skew trig v(in_a) val=half rise=4 targ v(in_b) val=half rise=4
  let dpair[0] = skew * 1e12
  destroy all

  alterparam code_from = $target
  reset
  tran 20p 16.9n
  meas tran skew trig v(in_a) val=half rise=4 targ v(in_b) val=half rise=4
  let dpair[1] = skew * 1e12
  destroy all

  let d2 = dpair[0]
  let settled = dpair[1]
  let deltas[$slot] = abs(d2 - settled)
  echo "hold_{$pair}_d2_ps = $&d2"
  echo "hold_{$pair}_settled_ps = $&settled"
  let following = $slot + 1
  set slot = "$&following"
end

let hold_delta_max_ps = vecmax(deltas)
echo "hold_delta_max_ps = $&hold_delta_max_ps"
.endc

.end
