power: supply power of the whole circuit delivering raw bits
* ==============================================================================
* power.sp    Core supply power over 40 cycles at a fixed code
* ==============================================================================
* The bench's clock buffer and code drivers sit on their own supply, so Vdd
* carries the core and the reference current alone.

.include ip/entropy_core.spice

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
Vc0 c0_g 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
Vc1 c1_g 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc2 c2_g 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc3 c3_g 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc4 c4_g 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5 c5_g 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc6 c6_g 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Xb0 code0 c0_g vdrv 0 sg13g2_buf_1
Xb1 code1 c1_g vdrv 0 sg13g2_buf_1
Xb2 code2 c2_g vdrv 0 sg13g2_buf_1
Xb3 code3 c3_g vdrv 0 sg13g2_buf_1
Xb4 code4 c4_g vdrv 0 sg13g2_buf_1
Xb5 code5 c5_g vdrv 0 sg13g2_buf_1
Xb6 code6 c6_g vdrv 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
Xcore clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb vdd 0 entropy_core
Xload bit_q bit vdrv 0 sg13g2_buf_1

.control
save i(vdd) v(bit)
tran 5p 226n
meas tran idd avg i(vdd) from=26n to=226n
let total_uw = -idd * vdd_cs * 1e6
echo "total_uw = $&total_uw"
.endc

.csparam vdd_cs = {vdd}
.end
