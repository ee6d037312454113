trim_search_cosim test with a noiseless stand-in latch
* ============================================================================
* trim_search_cosim.sp
* Trim search against a threshold comparator
* ============================================================================

.param vdd=1.2
.param target=37
.param rtl_vvp="build/rtl/trim_search.vvp"
.param startup=6
.param period=5n
.csparam startup_cs={startup}

.include ../../benches/lib/trim_search_cosim.spice

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vclk    clk   0 pulse 0 {vdd} {period/2} 50p 50p {period/2-50p} {period}
* Icarus sees no reset edge at time zero, so rst_n falls once the
* simulation runs and the asynchronous reset acts before the first clock.
vreset  rst_n 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 {3*period} 0 {3*period+50p} {vdd}

* ----------------------------------------------------------------------------
* Stand-in latch
* ----------------------------------------------------------------------------

* The virtual D crosses zero half a code above the target, so a code
* above the target gives ones and the search lands on the target.
bvirtual vd 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6)) / {vdd} - {target} - 0.5

alatch_sense [%v(vd)] [hit] latch_sense
.model latch_sense adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p

aclk_sense [%v(clk)] [clk_d] clk_sense
.model clk_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* The bit is taken on the falling clock edge, half a cycle before
* trim_search samples it, like the slave of strongarm_ff.
aclk_inv clk_d clk_n_d latch_inv
.model latch_inv d_inverter rise_delay=10p fall_delay=10p

alatch_slave hit clk_n_d null null bit_d null latch_slave
.model latch_slave d_dff clk_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p ic=0

alatch_drive [bit_d] [bit] latch_drive
.model latch_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* ----------------------------------------------------------------------------
* Logic under test
* ----------------------------------------------------------------------------

xsearch clk rst_n bit code0 code1 code2 code3 code4 code5 code6 done vdd 0 trim_search_cosim
+ vvp={rtl_vvp}

.control
set num_threads=1
save vdd clk rst_n bit done code0 code1 code2 code3 code4 code5 code6
tran 50p 750n

* instants after the release at 15 ns: last edge of the wait, end of step one
let t_wait = 17.5n + (startup_cs - 1) * 5n + 2.5n
let t_step = 17.5n + (startup_cs + 19) * 5n
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6)) / v(vdd)
let done_ratio = v(done) / v(vdd)

* time with any output near half the supply, where an unknown bit sits
let mid = (abs(v(code0)/v(vdd) - 0.5) lt 0.1) + (abs(v(code1)/v(vdd) - 0.5) lt 0.1)
+ + (abs(v(code2)/v(vdd) - 0.5) lt 0.1) + (abs(v(code3)/v(vdd) - 0.5) lt 0.1)
+ + (abs(v(code4)/v(vdd) - 0.5) lt 0.1) + (abs(v(code5)/v(vdd) - 0.5) lt 0.1)
+ + (abs(v(code6)/v(vdd) - 0.5) lt 0.1) + (abs(done_ratio - 0.5) lt 0.1)

meas tran supply find v(vdd) at=745n
meas tran high_level max v(code6)
meas tran async_code find code at=2n
meas tran reset_code find code at=14n
meas tran wait_code find code at=$&t_wait
meas tran wait_done max done_ratio from=15n to=$&t_wait
meas tran step_one_code find code at=$&t_step
meas tran t_done when done_ratio=0.5 rise=1
meas tran final_code find code at=745n
meas tran done_final find done_ratio at=745n
meas tran undefined integ mid from=2n to=745n
let undefined_ns = undefined * 1e9
echo "undefined_ns = $&undefined_ns"
echo "cosim_end"
.endc

.end
