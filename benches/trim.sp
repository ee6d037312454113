trim: delay difference over all codes, splitter to latch
* ==============================================================================
* trim.sp    Delay difference D over the 128 trim codes
* ==============================================================================

.include benches/lib/code_drive.spice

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
Vclk   clk_g  0      pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rclk   clk_g  clk_r  100
Xclk   clk    clk_r  vdd 0 sg13g2_buf_2
Iref   vdd    iref   8u
Rref   vdd    iref   10meg

* Breakpoints every 7 ps from the second edge to the latest input rise keep
* the time step under 3 ps there. A free 20 ps step left up to 0.5 ps of noise
* on D, and 10 ps breakpoints up to 0.05 ps.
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

* sense amplifier as in the top level, its bit loaded by a kit cell
Xff    qb q strobe bit bitb vdd 0 strongarm_ff
Xload  bit_q  bit    vdd 0 sg13g2_buf_1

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
Cw_bit     bit      0 3f

.control
save v(in_a) v(in_b) v(strobe) v(edge_a) v(edge_b) v(tail_a) v(tail_b) v(xpair.restore_a) v(xpair.restore_b)
set supply = "$&vdd_cs"
let half = $supply / 2
let low = $supply / 10
let dcode = vector(128) * 0
let swing = vector(128) * 0
let lead = vector(3) * 0
let window = vector(3) * 0
let fall_lead = vector(3) * 0
set slot = 0

* ------------------------------------------------------------------------------
* Sweep, each code from its own operating point
* ------------------------------------------------------------------------------
* D is taken at the second rising edge, whose steps agree with the third's
* within 0.003 ps. Only codes 0, 64 and 127 run on to the second falling
* edge for the strobe timing, the others stop after the second rising edge
* to save CPU time. D is measured as one skew, since a difference of two
* printed times is rounded to 10 fs.
let c = 0
while c < 128
  set codev = "$&c"
  alterparam code = $codev
  reset
  if c = 0 | c = 64 | c = 127
    tran 20p 10.5n
  else
    tran 20p 6.9n
  end

  meas tran skew trig v(in_a) val=half rise=2 targ v(in_b) val=half rise=2
  let dcode[$codev] = skew * 1e12

  meas tran tea when v(edge_a)=low rise=2
  meas tran teb when v(edge_b)=low rise=2
  meas tran tra when v(xpair.restore_a)=half rise=2
  meas tran trb when v(xpair.restore_b)=half rise=2
  meas tran va0 find v(tail_a) at=tea
  meas tran vb0 find v(tail_b) at=teb
  meas tran vamin min v(tail_a) from=tea to=tra
  meas tran vamax max v(tail_a) from=tea to=tra
  meas tran vbmin min v(tail_b) from=teb to=trb
  meas tran vbmax max v(tail_b) from=teb to=trb
  let swing[$codev] = max(max(va0 - vamin, vamax - va0), max(vb0 - vbmin, vbmax - vb0)) * 1e3

  if c = 0 | c = 64 | c = 127
    meas tran ta when v(in_a)=half rise=2
    meas tran tb when v(in_b)=half rise=2
    meas tran tsf when v(strobe)=half fall=2
    meas tran tsr when v(strobe)=half rise=2
    meas tran tfa when v(in_a)=half fall=2
    meas tran tfb when v(in_b)=half fall=2
    let lead[$slot] = (min(tfa, tfb) - tsr) * 1e9
    let window[$slot] = (tsr - max(ta, tb)) * 1e9
    let fall_lead[$slot] = (min(ta, tb) - tsf) * 1e9
    let next = $slot + 1
    set slot = "$&next"
  end

  destroy all
  let c = c + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let reach_low_ps  = dcode[64] - dcode[0]
let reach_high_ps = dcode[127] - dcode[64]
let d_mid_ps = dcode[64]
let reversals = 0
let step_max_ps = -1e9
let step_min_ps = 1e9
let c = 1
while c < 128
  let step = dcode[c] - dcode[c - 1]
  if step <= 0
    let reversals = reversals + 1
  end
  let step_max_ps = max(step_max_ps, step)
  let step_min_ps = min(step_min_ps, step)
  let c = c + 1
end
let tail_swing_mv = vecmax(swing)
let strobe_lead_ns = vecmin(lead)
let strobe_window_ns = vecmin(window)
let strobe_fall_lead_ns = vecmin(fall_lead)

echo "reach_low_ps = $&reach_low_ps"
echo "reach_high_ps = $&reach_high_ps"
echo "reversals = $&reversals"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "d_mid_ps = $&d_mid_ps"
echo "tail_swing_mv = $&tail_swing_mv"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "strobe_window_ns = $&strobe_window_ns"
echo "strobe_fall_lead_ns = $&strobe_fall_lead_ns"
.endc

.end
