delay_pair_cell: delay pair between its own drivers and loads, code 64
* ==============================================================================
* delay_pair_cell.sp    Strobe window of the delay pair at code 64
* ==============================================================================

.include ip/toggle_splitter.spice
.include ip/bias_mirror.spice
.include ip/trim_dac.spice
.include ip/nand_latch.spice
.include ip/strongarm_ff.spice
.include benches/lib/code_drive.spice
.include benches/lib/clock_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param period = 5n
.csparam vdd_cs = {vdd}

* ------------------------------------------------------------------------------
* Supplies, clock and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xclk   clk    0      clock_drive first=0.5n duty_first={clk_duty_high} duty_second={clk_duty_low}
Iref   vdd    iref   8u
Rref   vdd    iref   10meg

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code=64

* ------------------------------------------------------------------------------
* Delay pair with its drivers and loads
* ------------------------------------------------------------------------------
Xsplit clk edge_a edge_b edge_s vdd 0 toggle_splitter
Xbias  iref bias_n bias_dac bias_p vdd 0 bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac tail_a tail_b vdd 0 trim_dac
Xpair  edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd 0 delay_pair
Xlatch in_a in_b q qb vdd 0 nand_latch
Xff    qb q strobe bit bitb vdd 0 strongarm_ff
Xload  bit_q  bit    vdd 0 sg13g2_buf_1

* wire loads as in entropy_core
Cw_edge_a  edge_a   0 3f
Cw_edge_b  edge_b   0 3f
Cw_edge_s  edge_s   0 3f
Cw_in_a    in_a     0 1.5f
Cw_in_b    in_b     0 1.5f
Cw_q       q        0 1.5f
Cw_qb      qb       0 1.5f
Cw_strobe  strobe   0 4.5f
Cw_tail_a  tail_a   0 6f
Cw_tail_b  tail_b   0 6f
Cw_bias_n  bias_n   0 7.5f
Cw_bias_d  bias_dac 0 7.5f
Cw_bias_p  bias_p   0 7.5f
Cw_bit     bit      0 3f

.control
save v(in_a) v(in_b) v(strobe)
set supply = "$&vdd_cs"
let half = $supply / 2

* ------------------------------------------------------------------------------
* Three clock cycles, the third measured
* ------------------------------------------------------------------------------
* Edges are found after fixed times rather than counted, because at ss_cold
* the strobe makes one more edge pair while the supply settles.
tran 10p 16n

let start = 2 * 5n
meas tran ta  when v(in_a)=half rise=1 td=$&start
meas tran tb  when v(in_b)=half rise=1 td=$&start
meas tran tsf when v(strobe)=half fall=1 td=$&start
let t_late = (ta gt tb)*ta + (ta le tb)*tb
meas tran tsr when v(strobe)=half rise=1 td=$&t_late
meas tran tfa when v(in_a)=half fall=1 td=$&tsr
meas tran tfb when v(in_b)=half fall=1 td=$&tsr

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let strobe_window_ns = (tsr - t_late) * 1e9
let strobe_lead_ns   = (min(tfa, tfb) - tsr) * 1e9
let fall_lead_ns     = (min(ta, tb) - tsf) * 1e9
let d_ps             = (tb - ta) * 1e12

echo "strobe_window_ns = $&strobe_window_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "strobe_fall_lead_ns = $&fall_lead_ns"
echo "d_ps = $&d_ps"
.endc

.end
