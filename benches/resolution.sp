resolution: metastability peak and resolution time of the whole chain
* ==============================================================================
* resolution.sp    Peak by code bisection, resolution time beside it
* ==============================================================================
* Each code runs three clock cycles from its own operating point, and the third
* is measured. The post script fits the peak and prints the figures.

.include ip/entropy_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code   = 64
.param period = 5n
.csparam vdd_cs = {vdd}

* ------------------------------------------------------------------------------
* Supplies, clock and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vclk   clk_g  0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
Rclk   clk_g  clk_r 100
Xclk   clk    clk_r vdd 0 sg13g2_buf_4
Iref   vdd    iref 8u
Rref   vdd    iref 10meg

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Vc0 c0_g 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
Vc1 c1_g 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc2 c2_g 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc3 c3_g 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc4 c4_g 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5 c5_g 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc6 c6_g 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Xb0 code0 c0_g vdd 0 sg13g2_buf_1
Xb1 code1 c1_g vdd 0 sg13g2_buf_1
Xb2 code2 c2_g vdd 0 sg13g2_buf_1
Xb3 code3 c3_g vdd 0 sg13g2_buf_1
Xb4 code4 c4_g vdd 0 sg13g2_buf_1
Xb5 code5 c5_g vdd 0 sg13g2_buf_1
Xb6 code6 c6_g vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
Xcore clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb vdd 0 entropy_core
Xload bit_q bit vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcore.in_a) v(xcore.in_b) v(xcore.q) v(xcore.qb) v(xcore.strobe) v(bit)
set half = "$&vdd_cs"
echo "vdd = $half" > supply.txt
echo "code bit" > codes.txt
let ran = vector(128) * 0
let bits = vector(128) * 0

* ends of the range and mid-code
foreach codev 0 64 127
  alterparam code = $codev
  reset
  tran 10p 16n 10n
  wrdata run_{$codev}.txt v(xcore.in_a) v(xcore.in_b) v(xcore.q) v(xcore.qb) v(xcore.strobe) v(bit)
  meas tran vbit find v(bit) at=15.9n
  echo "$codev $&vbit" >> codes.txt
  set bitv = "$&vbit"
  setplot const
  let ran[$codev] = 1
  let bits[$codev] = $bitv
  destroy all
end

* bisection on the captured bit
set lo = 0
set hi = 127
set step = 0
while $step < 7
  let mid = floor(($lo + $hi) / 2)
  set codev = "$&mid"
  if ran[$codev] = 0
    alterparam code = $codev
    reset
    tran 10p 16n 10n
    wrdata run_{$codev}.txt v(xcore.in_a) v(xcore.in_b) v(xcore.q) v(xcore.qb) v(xcore.strobe) v(bit)
    meas tran vbit find v(bit) at=15.9n
    echo "$codev $&vbit" >> codes.txt
    set bitv = "$&vbit"
    setplot const
    let ran[$codev] = 1
    let bits[$codev] = $bitv
  end
  setplot const
  if bits[$codev] > $half / 2
    set hi = $codev
  else
    set lo = $codev
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end

* neighbours of the flip for the fit
let first = $hi - 2
let last = $hi + 1
set codev = "$&first"
set lastv = "$&last"
while $codev <= $lastv
  if $codev >= 0
    if $codev <= 127
     if ran[$codev] = 0
      alterparam code = $codev
      reset
      tran 10p 16n 10n
      wrdata run_{$codev}.txt v(xcore.in_a) v(xcore.in_b) v(xcore.q) v(xcore.qb) v(xcore.strobe) v(bit)
      meas tran vbit find v(bit) at=15.9n
      echo "$codev $&vbit" >> codes.txt
      setplot const
      let ran[$codev] = 1
     end
    end
  end
  setplot const
  destroy all
  let next = $codev + 1
  set codev = "$&next"
end
.endc

.end
