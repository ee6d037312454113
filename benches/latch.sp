latch  NAND latch alone, metastability peak and regeneration
* ==============================================================================
* latch.sp    Latch peak, regeneration time constant and history
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param skew   = 0       $ source skew of in_b after in_a, second cycle
.param first  = 30p     $ source skew of the first cycle, sets the previous bit
.param ramp   = 50p
.param rise   = 0.32n   $ source edges lead the latch inputs by the buffer delay
.param fall   = 2.82n
.param strobe = 2.70n
.param period = 5n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VLA  vdda 0 {vdd}
VSS  vss  0 0

* ------------------------------------------------------------------------------
* Racing edges and strobe
* ------------------------------------------------------------------------------

VA  src_a 0 PWL(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0
+                 {period+rise} 0 {period+rise+ramp} {vdd} {period+fall} {vdd} {period+fall+ramp} 0)
VB  src_b 0 PWL(0 0 {rise+first} 0 {rise+first+ramp} {vdd} {fall} {vdd} {fall+ramp} 0
+                 {period+rise+skew} 0 {period+rise+skew+ramp} {vdd} {period+fall} {vdd} {period+fall+ramp} 0)
VS  src_s 0 PWL(0 0 {strobe} 0 {strobe+ramp} {vdd} {period+0.02n} {vdd} {period+0.02n+ramp} 0
+                 {period+strobe} 0 {period+strobe+ramp} {vdd})

XBA in_a   src_a vdd vss sg13g2_buf_2
XBB in_b   src_b vdd vss sg13g2_buf_2
XBS strobe src_s vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Latch, sampler and loads
* ------------------------------------------------------------------------------

XLATCH  in_a in_b q qb vdda vss nand_latch
XSAMPLE qb q strobe bit bitb vdd vss strongarm_ff
XLB     bit_load  bit  vdd vss sg13g2_buf_1
XLBB    bitb_load bitb vdd vss sg13g2_buf_1

.control
save v(in_a) v(in_b) v(q) v(qb) v(bit) v(bitb) v(strobe) v(vdd) i(VLA)

* ------------------------------------------------------------------------------
* Run plan
* ------------------------------------------------------------------------------

* Runs 0 to 11 bisect with a previous bit of 1, runs 12 to 23 with a previous
* bit of 0, and runs 24 to 31 take t_res at fixed offsets from the peak. Each
* offset run follows a cycle of the opposite sign, so the bit must flip.
let steps    = 12
let low      = vector(2)
let high     = vector(2)
let low[0]   = -10e-12
let low[1]   = -10e-12
let high[0]  = 10e-12
let high[1]  = 10e-12
* A side that is never taken keeps its 1 s mark and counts as unbracketed.
let s_low    = vector(2)*0 + 1
let s_high   = vector(2)*0 + 1
let offsets  = vector(8)
let offsets[0] = 1e-12
let offsets[1] = -1e-12
let offsets[2] = 2e-12
let offsets[3] = -2e-12
let offsets[4] = 4e-12
let offsets[5] = -4e-12
let offsets[6] = 8e-12
let offsets[7] = -8e-12
let s_point  = vector(8)
let t_point  = vector(8)
let settle_max   = 0
let energy_sum   = 0
let sample_max   = 0
let input_time   = 0
let strobe_time  = 0
let bit_errors   = 0
let hangs        = 0
let run          = 0

while run < 2*steps + 8

  * ----------------------------------------------------------------------------
  * Settings of this run
  * ----------------------------------------------------------------------------

  if run < 2*steps
    let side   = floor(run/steps)
    let source = 0.5*(low[side] + high[side])
    let before = 30e-12*(1 - 2*side)
  else
    let point  = run - 2*steps
    let side   = offsets[point] gt 0
    let source = 0.5*(low[side] + high[side]) + offsets[point]
    let before = 30e-12*(1 - 2*side)
  end
  alterparam skew  = $&source
  alterparam first = $&before
  reset
  tran 1p 9.9n 0 2p

  * ----------------------------------------------------------------------------
  * Outcome of the second cycle
  * ----------------------------------------------------------------------------

  let vhalf = 0.5*v(vdd)[0]
  let vres  = 1.2*vhalf
  let diff  = v(qb) - v(q)
  let split = abs(v(qb) - v(q))
  meas tran t_a    when v(in_a)=$&vhalf rise=1 td=5n
  meas tran t_b    when v(in_b)=$&vhalf rise=1 td=5n
  meas tran measured trig v(in_a) val=$&vhalf rise=1 td=5n targ v(in_b) val=$&vhalf rise=1 td=5n
  let t_late = (t_a gt t_b)*t_a + (t_a le t_b)*t_b
  meas tran d_end  find diff at=7.7n
  meas tran v_bit  find v(bit) at=9.8n
  let won_a    = d_end gt 0
  let bit_one  = v_bit gt vhalf
  let bit_errors = bit_errors + (won_a ne bit_one)
  let hangs      = hangs + (abs(d_end) lt vres)

  if run < 2*steps
    if won_a
      let high[side]   = source
      let s_high[side] = measured
    else
      let low[side]    = source
      let s_low[side]  = measured
    end
  else
    meas tran t_res  when split=$&vres rise=1 td=$&t_late
    meas tran t_strobe when v(strobe)=$&vhalf rise=1 td=7n
    meas tran t_bit  when v(bit)=$&vhalf cross=1 td=7n
    meas tran t_bitb when v(bitb)=$&vhalf cross=1 td=7n
    meas tran charge integ i(VLA) from=5n to=9.9n
    let energy_sum = energy_sum - charge*2*vhalf
    let t_point[point] = t_res - t_late
    let s_point[point] = measured
    let settle = (t_bit gt t_bitb)*t_bit + (t_bit le t_bitb)*t_bitb - 5e-9
    let settle_max = (settle gt settle_max)*settle + (settle le settle_max)*settle_max
    let sample = settle + 5e-9 - t_strobe
    let sample_max = (sample gt sample_max)*sample + (sample le sample_max)*sample_max
    let input_time  = t_a - 5e-9
    let strobe_time = t_strobe - 5e-9
  end

  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Peak, history and regeneration fit
* ------------------------------------------------------------------------------

let peak      = 0.5*(s_low + s_high)
let d_peak_ps = 0.5*(peak[0] + peak[1])*1e12
let history_ps = (peak[0] - peak[1])*1e12
let step_ps   = (s_high[0] - s_low[0])*1e12

let peak_of   = (offsets gt 0)*peak[1] + (offsets le 0)*peak[0]
let x         = ln(abs(s_point - peak_of)*1e12)
let y         = t_point*1e12
let x_mean    = mean(x)
let y_mean    = mean(y)
let slope     = mean((x - x_mean)*(y - y_mean))/mean((x - x_mean)*(x - x_mean))
let tau_ps    = -slope
let t0_ns     = (y_mean - slope*x_mean)*1e-3
let fit_error_ps = vecmax(abs(y - y_mean - slope*(x - x_mean)))
let t_res_1ps_ns = 1e-3*((y[0] gt y[1])*y[0] + (y[0] le y[1])*y[1])
let unbracketed = 2*mean((s_low eq 1) + (s_high eq 1))

* ------------------------------------------------------------------------------
* Timing, energy and checks
* ------------------------------------------------------------------------------

let bit_settle_ns    = settle_max*1e9
let strobe_to_bit_ns = sample_max*1e9
let input_rise_ns    = input_time*1e9
let strobe_rise_ns   = strobe_time*1e9
let latch_energy_fj  = energy_sum/8*1e15
let history_abs_ps   = abs(history_ps)

echo "d_peak_ps = $&d_peak_ps"
echo "history_ps = $&history_ps"
echo "history_abs_ps = $&history_abs_ps"
echo "bisection_step_ps = $&step_ps"
echo "tau_ps = $&tau_ps"
echo "t0_ns = $&t0_ns"
echo "fit_error_ps = $&fit_error_ps"
echo "t_res_1ps_ns = $&t_res_1ps_ns"
echo "input_rise_ns = $&input_rise_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_to_bit_ns = $&strobe_to_bit_ns"
echo "bit_settle_ns = $&bit_settle_ns"
echo "latch_energy_fj = $&latch_energy_fj"
echo "bit_errors = $&bit_errors"
echo "hangs = $&hangs"
echo "unbracketed = $&unbracketed"

* resolution curve
print s_point t_point
.endc

.end
