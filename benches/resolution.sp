resolution: metastability peak and resolution time of the whole chain
* ==============================================================================
* resolution.sp    Peak by code bisection, resolution time beside it
* ==============================================================================
* Each code runs two clock cycles from its own operating point, and the second
* is measured. The post script fits the peak and prints the figures.

.include ip/entropy_core.spice
.include benches/lib/code_drive.spice
.include benches/lib/clock_drive.spice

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
Xclk   clk    0 clock_drive first=1n duty_first={clk_duty_high} duty_second={clk_duty_low}
Iref   vdd    iref 8u
Rref   vdd    iref 10meg

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code={code}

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
set supply = "$&vdd_cs"
echo "vdd = $supply" > supply.txt
echo "code bit" > codes.txt
let ran = vector(128) * 0
let bits = vector(128) * 0
let skews = vector(128) * 0
let fixed = vector(3)
let fixed[0] = 0
let fixed[1] = 64
let fixed[2] = 127

* ------------------------------------------------------------------------------
* Codes 0, 64 and 127, then a walk from the code that D predicts to the flip
* ------------------------------------------------------------------------------
* The captured bit is 0 below the flip code and 1 from it on. The walk starts
* where D, linear between the three fixed codes, crosses zero, and steps
* towards the flip until both of its sides have run. The neighbours of the
* flip then complete the fit.
let level = $supply / 2
let below = -1
let above = 128
let count = 0
let probe = 64
while count < 40
  if count < 3
    let next = fixed[count]
  else
    if above - below > 1
      let next = probe
    else
      let next = -1
      let neighbour = above - 2
      while neighbour <= above + 1
        if neighbour >= 0 & neighbour <= 127
          if ran[neighbour] = 0 & next < 0
            let next = neighbour
          end
        end
        let neighbour = neighbour + 1
      end
      if next < 0
        break
      end
    end
  end
  set codev = "$&next"

  if ran[$codev] = 0
    * the code is set by altering the seven levels that drive the code
    * buffers, so the deck is parsed and its mismatch drawn once
    let code_rest = $codev
    let code_bit = 0
    while code_bit < 7
      set code_bitv = "$&code_bit"
      let code_level = (code_rest - 2 * floor(code_rest / 2)) * $supply
      set code_levelv = "$&code_level"
      alter v.xcode.vc$code_bitv dc = $code_levelv
      let code_rest = floor(code_rest / 2)
      let code_bit = code_bit + 1
    end
    tran 10p 10.6n 5n
    wrdata run_{$codev}.txt v(xcore.in_a) v(xcore.in_b) v(xcore.q) v(xcore.qb) v(xcore.strobe) v(bit)
    meas tran vbit find v(bit) at=10.4n
    meas tran skew trig v(xcore.in_a) val=level rise=1 targ v(xcore.in_b) val=level rise=1
    echo "$codev $&vbit" >> codes.txt
    set bitv = "$&vbit"
    set skewv = "$&skew"
    setplot const
    let ran[$codev] = 1
    let bits[$codev] = $bitv
    let skews[$codev] = $skewv
    destroy all
  end
  setplot const

  * bracket of the flip and the next probe
  if bits[$codev] > level
    if next < above
      let above = next
    end
  else
    if next > below
      let below = next
    end
  end
  if count = 2
    let slope = (skews[127] - skews[0]) / 127
    let probe = floor(64 - skews[64] / slope + 0.5)
    let probe = max(1, min(126, probe))
  end
  if count >= 2 & above - below > 1
    if ran[probe] = 1
      if bits[probe] > level
        let probe = probe - 1
      else
        let probe = probe + 1
      end
    end
  end
  let count = count + 1
end
.endc

.end
