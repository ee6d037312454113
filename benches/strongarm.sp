strongarm  StrongARM flip-flop alone at small input differences
* ==============================================================================
* strongarm.sp    StrongARM flip-flop decision, delay and energy
* ==============================================================================

* ------------------------------------------------------------------------------
* Case parameters
* ------------------------------------------------------------------------------

.param diff    = 5m          $ inp minus inn in the case cycle
.param level   = 0.5         $ common mode as a fraction of VDD
.param top     = 0           $ 1 puts the higher input at VDD
.param warm    = {-50m*sgn(diff)}
.param vcase   = {level*vdd - top*abs(diff)/2}
.param vwarm   = {level*vdd - top*abs(warm)/2}
.param ramp    = 50p
.param rsource = 2k          $ stands in for a latch gate output

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd   0 {vdd}
VSA   vdda  0 {vdd}
VSS   vss   0 0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Both inputs return to VDD 1.2 ns after the strobe rises, as q and qb do at rest.
* The first cycle sets the slave opposite to the case cycle.
VP  srcp 0 PWL(0 {vdd} 0.5n {vdd} {0.5n+ramp} {vwarm+warm/2} 4.0n {vwarm+warm/2} {4.0n+ramp} {vdd}
+                     5.5n {vdd} {5.5n+ramp} {vcase+diff/2} 9.0n {vcase+diff/2} {9.0n+ramp} {vdd})
VN  srcn 0 PWL(0 {vdd} 0.5n {vdd} {0.5n+ramp} {vwarm-warm/2} 4.0n {vwarm-warm/2} {4.0n+ramp} {vdd}
+                     5.5n {vdd} {5.5n+ramp} {vcase-diff/2} 9.0n {vcase-diff/2} {9.0n+ramp} {vdd})
RP  srcp inp {rsource}
RN  srcn inn {rsource}

* strobe, low from 0.1 ns to 2.78 ns after each clock edge
VS  srcs 0 PWL(0 0 2.73n 0 {2.73n+ramp} {vdd} 5.05n {vdd} {5.05n+ramp} 0 7.73n 0 {7.73n+ramp} {vdd})
XBS strobe srcs vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------

XDUT inp inn strobe bit bitb vdda vss strongarm_ff
XLB  bit_load  bit  vdd vss sg13g2_buf_1
XLBB bitb_load bitb vdd vss sg13g2_buf_1

.control
save v(strobe) v(bit) v(bitb) v(vdd) i(VSA)

* cases: difference, level, higher input at VDD
let diffs  = vector(8)
let levels = vector(8)
let tops   = vector(8)
let diffs[0] = 5m
let diffs[1] = -5m
let diffs[2] = 50m
let diffs[3] = -50m
let diffs[4] = 5m
let diffs[5] = -5m
let diffs[6] = 50m
let diffs[7] = -50m
let levels[0] = 0.5
let levels[1] = 0.5
let levels[2] = 0.5
let levels[3] = 0.5
let levels[4] = 1
let levels[5] = 1
let levels[6] = 1
let levels[7] = 1
let tops = levels eq 1

let index      = 0
let wrong      = 0
let delay_max  = 0
let energy_sum = 0

foreach case mid_p5mv mid_m5mv mid_p50mv mid_m50mv top_p5mv top_m5mv top_p50mv top_m50mv
  let value_diff  = diffs[index]
  let value_level = levels[index]
  let value_top   = tops[index]
  alterparam diff  = $&value_diff
  alterparam level = $&value_level
  alterparam top   = $&value_top
  reset
  tran 2p 9.9n 0 10p

  * decision, delay and energy of the case cycle
  let vhalf  = 0.5*v(vdd)[0]
  meas tran t_strobe when v(strobe)=$&vhalf rise=1 td=7n
  meas tran t_bit    when v(bit)=$&vhalf cross=1 td=7n
  meas tran t_bitb   when v(bitb)=$&vhalf cross=1 td=7n
  meas tran v_bit    find v(bit) at=9.8n
  meas tran charge   integ i(VSA) from=5n to=9.9n
  let bit_value = v_bit gt vhalf
  let expect    = value_diff gt 0
  let t_late    = (t_bit gt t_bitb)*t_bit + (t_bit le t_bitb)*t_bitb
  let delay_ns  = (t_late - t_strobe)*1e9
  let energy_fj = -charge*2*vhalf*1e15
  let wrong      = wrong + (bit_value ne expect)
  let delay_max  = (delay_ns gt delay_max)*delay_ns + (delay_ns le delay_max)*delay_max
  let energy_sum = energy_sum + energy_fj
  echo "bit_{$case} = $&bit_value"
  echo "delay_{$case}_ns = $&delay_ns"
  destroy all
  let index = index + 1
end

let energy_mean = energy_sum/8
echo "wrong_bits = $&wrong"
echo "delay_max_ns = $&delay_max"
echo "energy_fj = $&energy_mean"
.endc

.end
