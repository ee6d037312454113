bias: LSB against base current per tail unit
* ==============================================================================
* bias.sp    DAC unit and tail unit currents at one corner
* ==============================================================================

.include benches/lib/code_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code = 1

* ------------------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    iref   8u
Rref   vdd    iref   10meg

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code={code}

* ------------------------------------------------------------------------------
* Bias, DAC and delay pair at rest
* ------------------------------------------------------------------------------
* The DAC reaches the tails through ammeters. The delay pair sets the tail
* voltages, with its clock inputs held low by kit cells.
Vlow   low_g  0      0
Xedge  edge   low_g  vdd 0 sg13g2_buf_1
Xbias  iref bias_n bias_dac bias_p vdd 0 bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac dac_a dac_b vdd 0 trim_dac
Vma    tail_a dac_a  0
Vmb    tail_b dac_b  0
Xpair  edge edge edge bias_n bias_p tail_a tail_b in_a in_b strobe vdd 0 delay_pair
Xlatch in_a in_b q qb vdd 0 nand_latch

* replica of one tail source, drain held at the tail A level
XMunit unit_d bias_n 0 0 sg13_lv_nmos w=10.8u l=9u ng=9
Eunit  unit_m 0      tail_a 0 1
Vunit  unit_m unit_d 0

.control
set units = 36

* bit 0 alone on side A
alterparam code = 1
reset
op
let lsb = i(vma) * 1e9
let base = i(vunit) * 1e6
let level = v(tail_a) * 1e3
set lsb_na = "$&lsb"
set base_ua = "$&base"
set tail_level = "$&level"

* full scale on side A
alterparam code = 127
reset
op
let dac_full_ua = i(vma) * 1e6

let dac_lsb_na = $lsb_na
let i0_ua = $base_ua
let tail_mv = $tail_level
let unit_ratio = dac_lsb_na * 1e-3 / (i0_ua / $units)
echo "dac_lsb_na = $&dac_lsb_na"
echo "dac_full_ua = $&dac_full_ua"
echo "i0_ua = $&i0_ua"
echo "tail_mv = $&tail_mv"
echo "unit_ratio = $&unit_ratio"
* design ratio: tail unit at iref/20, DAC unit at (4 x iref/20) x 5/8 / 42
let unit_ratio_error_pct = abs(unit_ratio / (20 / 336) - 1) * 100
echo "unit_ratio_error_pct = $&unit_ratio_error_pct"
.endc

.end
