power: supply power of the whole circuit delivering raw bits
* ==============================================================================
* power.sp    Core supply power over 40 cycles at a fixed code
* ==============================================================================
* The bench's clock buffer and code drivers sit on their own supply, so Vdd
* carries the core and the reference current alone.

.include ip/entropy_core.spice
.include benches/lib/code_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code   = 64
.param period = 5n

* ------------------------------------------------------------------------------
* Supplies, clock and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vdrv   vdrv   0 {vdd}
Vclk   clk_g  0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
Rclk   clk_g  clk_r 100
Xclk   clk    clk_r vdrv 0 sg13g2_buf_4
Iref   vdd    iref 8u
Rref   vdd    iref 10meg

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdrv 0 code_drive code={code}

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
Xcore clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb vdd 0 entropy_core
Xload bit_q bit vdrv 0 sg13g2_buf_1

.control
save i(vdd) v(bit)
tran 20p 226n
meas tran idd avg i(vdd) from=26n to=226n
let total_uw = -idd * vdd_cs * 1e6
echo "total_uw = $&total_uw"
.endc

.csparam vdd_cs = {vdd}
.end
