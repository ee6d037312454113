latch_cell  NAND latch alone, resolution one step beside its peak
* ==============================================================================
* latch_cell.sp    Latch resolution one trim step from its peak
* ==============================================================================

.include ip/strongarm_ff.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param skew   = 0       $ source skew of in_b after in_a, second cycle
.param first  = 30p     $ source skew of the first cycle
.param ramp   = 50p
.param rise   = 0.32n   $ source edges lead the latch inputs by the buffer delay
.param fall   = 2.82n
.param strobe = 2.70n
.param period = 5n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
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

XLATCH  in_a in_b q qb vdd vss nand_latch
XSAMPLE qb q strobe bit bitb vdd vss strongarm_ff
XLB     bit_load  bit  vdd vss sg13g2_buf_1
XLBB    bitb_load bitb vdd vss sg13g2_buf_1

* Routes outside the cell, the estimates of entropy_core
Cw_in_a  in_a  vss 1.5f
Cw_in_b  in_b  vss 1.5f
Cw_q     q     vss 1.5f
Cw_qb    qb    vss 1.5f

.control
save v(in_a) v(in_b) v(q) v(qb) v(vdd)

* ------------------------------------------------------------------------------
* Run plan
* ------------------------------------------------------------------------------

* Runs 0 to 11 bisect the skew for the peak, runs 12 and 13 take t_res one
* step of 1.0 ps (the largest trim step) on either side of it.
let steps  = 12
let low    = -10e-12
let high   = 10e-12
let s_low  = 1
let s_high = 1
let step   = 1e-12
let t_side = vector(2)
let run    = 0

while run < steps + 2

  if run < steps
    let source = 0.5*(low + high)
  else
    let source = 0.5*(low + high) + step*(1 - 2*(run - steps))
  end
  alterparam skew = $&source
  reset
  tran 1p 9.9n 0 2p

  * ----------------------------------------------------------------------------
  * Outcome of the second cycle
  * ----------------------------------------------------------------------------

  let vhalf = 0.5*v(vdd)[0]
  let vres  = 1.2*vhalf
  let diff  = v(qb) - v(q)
  let split = abs(v(qb) - v(q))
  meas tran t_a      when v(in_a)=$&vhalf rise=1 td=5n
  meas tran t_b      when v(in_b)=$&vhalf rise=1 td=5n
  meas tran measured trig v(in_a) val=$&vhalf rise=1 td=5n targ v(in_b) val=$&vhalf rise=1 td=5n
  meas tran d_end    find diff at=7.7n
  let t_late = (t_a gt t_b)*t_a + (t_a le t_b)*t_b

  if run < steps
    if d_end gt 0
      let high   = source
      let s_high = measured
    else
      let low    = source
      let s_low  = measured
    end
  else
    meas tran t_res when split=$&vres rise=1 td=$&t_late
    let t_side[run - steps] = t_res - t_late
  end

  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A side that the bisection never took keeps its 1 s mark.
let unbracketed  = (s_low eq 1) + (s_high eq 1)
let d_peak_ps    = 0.5*(s_low + s_high)*1e12
let t_res_1ps_ns = vecmax(t_side)*1e9
let t_b_late_ns  = t_side[0]*1e9
let t_a_late_ns  = t_side[1]*1e9

echo "d_peak_ps = $&d_peak_ps"
echo "t_res_b_late_ns = $&t_b_late_ns"
echo "t_res_a_late_ns = $&t_a_late_ns"
echo "unbracketed = $&unbracketed"

* Without a bracketed peak the offset runs mean nothing, so the row's figure
* is left unprinted and the row fails as not measured.
if unbracketed eq 0
  echo "t_res_1ps_ns = $&t_res_1ps_ns"
end
.endc

.end
