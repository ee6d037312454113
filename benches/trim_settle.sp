trim_settle: D at the first edges after a code step, splitter to latch
* ==============================================================================
* trim_settle.sp    D at each edge after a trim code steps, three steps
* ==============================================================================
* The trim bench reads each code at the second rise after the code changes.
* This deck holds code 62 for 30 rises, then steps to 63, 64 and 65 (the 63 to
* 64 step moves every bit), each held for 6 rises, and prints D at every rise
* from 25 on. The clock alternates between the ends of the duty range, so D is
* compared only between rises of the same parity. first_edge_ps is the largest
* difference between D at the first rise of a code and D at its fifth,
* second_edge_ps the same for the second rise against the sixth (the rise the
* trim bench reads), and drift_ps the largest change per rise from rise 26 to
* 30 while code 62 holds. Outside CI: make trim-settle.

.include benches/lib/clock_drive.spice
.include benches/lib/edge_guard.spice
.include benches/lib/trim_path.spice

.param period = 5n
.csparam vdd_cs = {vdd}

Vdd    vdd    0      {vdd}
Xclk   clk    0      clock_drive first=0.5n duty_first={clk_duty_high} duty_second={clk_duty_low}
Iref   vdd    iref   8u
Rref   vdd    iref   10meg
Xguard guard  0      edge_guard first=120.6n period=5n

* ------------------------------------------------------------------------------
* Code steps 2 ns before rises 31 (to 63), 37 (to 64) and 43 (to 65)
* ------------------------------------------------------------------------------
* 62 = 0111110, 63 = 0111111, 64 = 1000000, 65 = 1000001; 50 ps ramps into
* kit buffers, as the counter of the trim bench.
Vc0    c0_g   0      pwl(0 0 148.5n 0 148.55n {vdd} 178.5n {vdd} 178.55n 0 208.5n 0 208.55n {vdd})
Vc1    c1_g   0      pwl(0 {vdd} 178.5n {vdd} 178.55n 0)
Vc2    c2_g   0      pwl(0 {vdd} 178.5n {vdd} 178.55n 0)
Vc3    c3_g   0      pwl(0 {vdd} 178.5n {vdd} 178.55n 0)
Vc4    c4_g   0      pwl(0 {vdd} 178.5n {vdd} 178.55n 0)
Vc5    c5_g   0      pwl(0 {vdd} 178.5n {vdd} 178.55n 0)
Vc6    c6_g   0      pwl(0 0 178.5n 0 178.55n {vdd})
Xb0    code0  c0_g   vdd 0 sg13g2_buf_1
Xb1    code1  c1_g   vdd 0 sg13g2_buf_1
Xb2    code2  c2_g   vdd 0 sg13g2_buf_1
Xb3    code3  c3_g   vdd 0 sg13g2_buf_1
Xb4    code4  c4_g   vdd 0 sg13g2_buf_1
Xb5    code5  c5_g   vdd 0 sg13g2_buf_1
Xb6    code6  c6_g   vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Trim path, from the splitter to the latch and the StrongARM, with its loads
* ------------------------------------------------------------------------------
Xpath  clk iref code0 code1 code2 code3 code4 code5 code6 in_a in_b vdd 0 trim_path

.control
save v(in_a) v(in_b)
set supply = "$&vdd_cs"
let half = $supply / 2
tran 20p 238n

let d = vector(49) * 0
let n = 25
while n < 49
  set nv = "$&n"
  meas tran skew trig v(in_a) val=half rise=$nv targ v(in_b) val=half rise=$nv
  let d[$nv] = skew * 1e12
  echo "edge $nv d_ps $&skew"
  let n = n + 1
end

let drift_ps = 0
let n = 27
while n < 31
  let drift_ps = max(drift_ps, abs(d[n] - d[n - 2]) / 2)
  let n = n + 1
end
let first_edge_ps = max(abs(d[31] - d[35]), max(abs(d[37] - d[41]), abs(d[43] - d[47])))
let second_edge_ps = max(abs(d[32] - d[36]), max(abs(d[38] - d[42]), abs(d[44] - d[48])))
let step_63_ps = d[36] - d[30]
let step_64_ps = d[42] - d[36]
let step_65_ps = d[48] - d[42]
echo "drift_ps = $&drift_ps"
echo "first_edge_ps = $&first_edge_ps"
echo "second_edge_ps = $&second_edge_ps"
echo "step_63_ps = $&step_63_ps"
echo "step_64_ps = $&step_64_ps"
echo "step_65_ps = $&step_65_ps"
.endc

.end
