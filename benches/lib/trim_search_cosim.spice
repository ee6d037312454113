* ============================================================================
* trim_search_cosim.spice
* trim_search in Icarus through d_cosim, with bridges
* ============================================================================

* The vvp path must be free of upper-case letters, because ngspice 45
* lowercases the quoted strings of a model line.
.subckt trim_search_cosim clk rst_n bit code0 code1 code2 code3 code4 code5 code6 done vdd vss
+ vvp="trim_search.vvp" supply={vdd}

* Inputs at half the supply
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(bit vss)] [clk_d rst_n_d bit_d] ts_sense
.model ts_sense adc_bridge in_low={supply/2} in_high={supply/2}
+ rise_delay=50p fall_delay=50p

* Logic, ports in declaration order with vectors MSB first. The 100 ps
* output delay stands in for the clock-to-output time of the code flops.
alogic [clk_d rst_n_d bit_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d] ts_rtl
.model ts_rtl d_cosim simulation="ivlng" sim_args=[{vvp}] delay=100p

* Outputs at the supply level
abridge_out [code0_d code1_d code2_d code3_d code4_d code5_d code6_d done_d]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(done vss)] ts_drive
.model ts_drive dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise=50p t_fall=50p

.ends trim_search_cosim
