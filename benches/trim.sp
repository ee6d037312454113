trim: delay difference over all codes, splitter to latch
* ==============================================================================
* trim.sp    Delay difference D over the 128 trim codes
* ==============================================================================

.include benches/lib/code_count.spice
.include benches/lib/clock_drive.spice
.include benches/lib/edge_guard.spice
.include benches/lib/trim_path.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The clock's first rise is at 0.5 ns and rise n (from 1) at 0.5 + 5 (n - 1) ns.
* Code 0 holds for the first 30 rises, from its operating point, so that the
* bias, the tails and the latch settle. The count then steps one code every
* two cycles, 2 ns before a rise, and code c is read at the second rise after
* its step, rise 30 + 2c, 7 ns after the step. At the first rise D is still
* up to 0.81 ps from its value four rises later; at the second it is within
* 0.0062 ps of the sixth (make trim-settle at tt, design notes 4.11).
.param period = 5n
.param count_start = 138.5n
.csparam vdd_cs = {vdd}

* ------------------------------------------------------------------------------
* Supplies, clock and bias current
* ------------------------------------------------------------------------------
* Odd cycles run at the high end of the duty range and even ones at the low
* end, as in the search bench. Every read rise is even, so every code is read
* after a cycle at the high end.
Vdd    vdd    0      {vdd}
Xclk   clk    0      clock_drive first=0.5n duty_first={clk_duty_high} duty_second={clk_duty_low}
Iref   vdd    iref   8u
Rref   vdd    iref   10meg

* Breakpoints every 7 ps over 1.29 ns from 0.1 ns after each even rise keep the
* time step under 7 ps while the latch inputs rise at every rise that is read.
* A free 20 ps step left up to 0.5 ps of noise on D. The guard starts at rise
* 26, two reads before the first code is read.
Xguard guard  0      edge_guard first=125.6n period=10n

* ------------------------------------------------------------------------------
* Code bits through kit cells, counting up one code every two cycles
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_count start={count_start} dwell={2*period}

* ------------------------------------------------------------------------------
* Trim path, from the splitter to the latch and the StrongARM, with its loads
* ------------------------------------------------------------------------------
Xpath  clk iref code0 code1 code2 code3 code4 code5 code6 in_a in_b vdd 0 trim_path

.control
save v(in_a) v(in_b) v(xpath.edge_a) v(xpath.edge_b) v(xpath.tail_a) v(xpath.tail_b) v(xpath.xpair.restore_a) v(xpath.xpair.restore_b)
set supply = "$&vdd_cs"
let half = $supply / 2
let low = $supply / 10
let dcode = vector(128) * 0
let swing = vector(128) * 0

* ------------------------------------------------------------------------------
* One run: code 0 settles for 30 cycles, then one code every two cycles
* ------------------------------------------------------------------------------
* The run ends after the latch inputs of rise 284 (code 127) and before the
* count would wrap at 1418.5 ns. D is measured as one skew, since a difference
* of two printed times is rounded to 10 fs.
tran 20p 1418n

* Settling of code 0 at its read: the change of D per rise from rise 28 to
* rise 30 (the read of code 0), both guarded rises after a 50% cycle.
meas tran d28 trig v(in_a) val=half rise=28 targ v(in_b) val=half rise=28
meas tran d30 trig v(in_a) val=half rise=30 targ v(in_b) val=half rise=30
let settle_ps = abs(d30 - d28) * 1e12 / 2

let c = 0
while c < 128
  let n = 2 * c + 30
  set nv = "$&n"
  set codev = "$&c"
  meas tran skew trig v(in_a) val=half rise=$nv targ v(in_b) val=half rise=$nv
  let dcode[$codev] = skew * 1e12

  meas tran tea when v(xpath.edge_a)=low rise=$nv
  meas tran teb when v(xpath.edge_b)=low rise=$nv
  meas tran tra when v(xpath.xpair.restore_a)=half rise=$nv
  meas tran trb when v(xpath.xpair.restore_b)=half rise=$nv
  meas tran va0 find v(xpath.tail_a) at=tea
  meas tran vb0 find v(xpath.tail_b) at=teb
  meas tran vamin min v(xpath.tail_a) from=tea to=tra
  meas tran vamax max v(xpath.tail_a) from=tea to=tra
  meas tran vbmin min v(xpath.tail_b) from=teb to=trb
  meas tran vbmax max v(xpath.tail_b) from=teb to=trb
  let swing[$codev] = max(max(va0 - vamin, vamax - va0), max(vb0 - vbmin, vbmax - vb0)) * 1e3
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

echo "reach_low_ps = $&reach_low_ps"
echo "reach_high_ps = $&reach_high_ps"
echo "reversals = $&reversals"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "d_mid_ps = $&d_mid_ps"
echo "tail_swing_mv = $&tail_swing_mv"
echo "settle_ps = $&settle_ps"
let c = 0
while c < 128
  set codev = "$&c"
  let dv = dcode[c]
  echo "d_code $codev $&dv"
  let c = c + 1
end
.endc

.end
