carry: delay difference at the major carries
* ==============================================================================
* carry.sp    Delay difference across the DAC carries
* ==============================================================================

.include benches/lib/code_drive.spice
.include benches/lib/clock_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code   = 0
.param period = 5n
.csparam vdd_cs = {vdd}

* ------------------------------------------------------------------------------
* Supplies, clock and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xclk   clk    0      clock_drive first=0.5n duty_first={clk_duty_high} duty_second={clk_duty_low}
Iref   vdd    iref   8u
Rref   vdd    iref   10meg

* Breakpoints every 7 ps from the second edge to the latest input rise keep
* the time step under 3 ps there, as in the trim bench.
Vstep  guard  0      pulse(0 1m 5.6n 7p 7p 7p 28p 46)
Rstep  guard  0      1k

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code={code}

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
let dpair = vector(2) * 0
let steps = vector(4) * 0
set slot = 0

* ------------------------------------------------------------------------------
* Carry pairs, each code from its own operating point
* ------------------------------------------------------------------------------
* The second edge is measured. D there is about 2% larger than after many
* cycles, but alike for the two codes of a pair, so the steps agree within
* about 0.02 ps of the third edge. Each code is set by altering the seven
* levels that drive the code buffers, so the deck is parsed and its mismatch
* drawn once; every transient starts from the operating point of its code.
foreach pair 15 31 63 95
  let upper = $pair + 1
  set next = "$&upper"
  foreach codev $pair $next
    let rest = $codev
    let bit = 0
    while bit < 7
      set bitv = "$&bit"
      let level = (rest - 2 * floor(rest / 2)) * $supply
      set levelv = "$&level"
      alter v.xcode.vc$bitv dc = $levelv
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    tran 20p 6.9n
    meas tran skew trig v(in_a) val=half rise=2 targ v(in_b) val=half rise=2
    if $codev = $pair
      let dpair[0] = skew * 1e12
    else
      let dpair[1] = skew * 1e12
    end
    destroy all
  end

  let steps[$slot] = dpair[1] - dpair[0]
  let step = dpair[1] - dpair[0]
  echo "carry_{$pair}_ps = $&step"
  let following = $slot + 1
  set slot = "$&following"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let carry_step_max_ps = vecmax(steps)
let carry_step_min_ps = vecmin(steps)
let carry_reversals = 0
let index = 0
while index < 4
  if steps[index] <= 0
    let carry_reversals = carry_reversals + 1
  end
  let index = index + 1
end
echo "carry_step_max_ps = $&carry_step_max_ps"
echo "carry_step_min_ps = $&carry_step_min_ps"
echo "carry_reversals = $&carry_reversals"
.endc

.end
