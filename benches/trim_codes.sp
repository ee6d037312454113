trim_codes: delay difference at chosen codes, splitter to latch, from the operating point
* ==============================================================================
* trim_codes.sp    D of the trim path at a fixed code, second rising edge
* ==============================================================================
* The model's trim law comes from this deck: benches/model_run.py replaces
* its control section with a loop over a few codes, each from its own
* operating point, D read at the second rising edge as the search bench's
* sweep reads it. D there is about 2% larger in magnitude than once settled
* (design notes 4.5); the trim bench reads settled D.

.include benches/lib/code_drive.spice
.include benches/lib/clock_drive.spice
.include benches/lib/edge_guard.spice
.include benches/lib/trim_path.spice

.param code   = 64
.csparam vdd_cs = {vdd}

Vdd    vdd    0      {vdd}
Xclk   clk    0      clock_drive first=0.5n duty_first={clk_duty_high} duty_second={clk_duty_low}
Iref   vdd    iref   8u
Rref   vdd    iref   10meg

* Breakpoints every 7 ps over 1.29 ns from 0.1 ns after the second rise
Xguard guard  0      edge_guard first=5.6n period=5n

Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code={code}
Xpath  clk iref code0 code1 code2 code3 code4 code5 code6 in_a in_b vdd 0 trim_path

.control
save v(in_a) v(in_b)
set supply = "$&vdd_cs"
let half = $supply / 2
tran 20p 6.9n
meas tran skew trig v(in_a) val=half rise=2 targ v(in_b) val=half rise=2
let d_ps = skew * 1e12
echo "d_ps = $&d_ps"
.endc

.end
