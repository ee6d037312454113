startup: bias settling after the reference current is applied
* ==============================================================================
* startup.sp    Tail and DAC current settling from iref = 0
* ==============================================================================

.include benches/lib/code_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code    = 127
.param i_start = 0
.param t_on    = 1u
.param t_edge  = 10n
.csparam t_on_cs = {t_on}

* ------------------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------------------
* The reference current steps from i_start to 8 uA at t_on. It reaches the
* pin through a PMOS mirror, as from a current reference on the chip, so the
* pin stays below VDD while the bias starts. Rsrc only defines the source's
* gate while it carries nothing. With i_start at 8 uA the operating point
* gives the final currents.
Vdd    vdd    0      {vdd}
Iset   src    0      pwl(0 {i_start} {t_on} {i_start} {t_on+t_edge} 8u)
XMsrc  src    src    vdd vdd sg13_lv_pmos w=4u l=2u ng=1    $ reference diode of the source
XMout  iref   src    vdd vdd sg13_lv_pmos w=4u l=2u ng=1    $ source output
Rsrc   vdd    src    1g

Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code={code}

* ------------------------------------------------------------------------------
* Bias, DAC and delay pair at rest
* ------------------------------------------------------------------------------
* The DAC reaches the tails through ammeters. The clock inputs of the pair
* are held low by a kit cell.
Vlow   low_g  0      0
Xedge  edge   low_g  vdd 0 sg13g2_buf_1
Xbias  iref bias_n bias_dac bias_p vdd 0 bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac dac_a dac_b vdd 0 trim_dac
Vma    tail_a dac_a  0
Vmb    tail_b dac_b  0
Xpair  edge edge edge bias_n bias_p tail_a tail_b in_a in_b strobe vdd 0 delay_pair
Xlatch in_a in_b q qb vdd 0 nand_latch

* tail current through a replica whose drain follows tail A
XMunit unit_d bias_n 0 0 sg13_lv_nmos w=0.3u l=9u ng=1    $ one tail unit, a light load on bias_n
Eunit  unit_m 0      tail_a 0 1
Vunit  unit_m unit_d 0

* wire loads as in the top level
Cw_tail_a  tail_a   0 6f
Cw_tail_b  tail_b   0 6f
Cw_bias_n  bias_n   0 7.5f
Cw_bias_d  bias_dac 0 7.5f
Cw_bias_p  bias_p   0 7.5f

.control
save i(vma) i(vunit) v(iref)

* ------------------------------------------------------------------------------
* Final currents
* ------------------------------------------------------------------------------
alterparam i_start = 8u
reset
op
let dac = i(vma)
let tail = i(vunit)
set dac_final = "$&dac"
set tail_final = "$&tail"
destroy all

* ------------------------------------------------------------------------------
* Start-up from iref = 0
* ------------------------------------------------------------------------------
alterparam i_start = 0
reset
tran 10n 100u 0 200n
let dac_error = abs(i(vma) / $dac_final - 1)
let tail_error = abs(i(vunit) / $tail_final - 1)
meas tran dac_settled when dac_error=0.01 cross=last
meas tran tail_settled when tail_error=0.01 cross=last
meas tran dac_error_end find dac_error at=100u
meas tran tail_error_end find tail_error at=100u
meas tran iref_peak max v(iref)

let dac_settle_us = (dac_settled - t_on_cs) * 1e6
let tail_settle_us = (tail_settled - t_on_cs) * 1e6
let settle_us = max(dac_settle_us, tail_settle_us)
let dac_final_ua = $dac_final * 1e6
let tail_unit_na = $tail_final * 1e9
let end_error_pct = max(dac_error_end, tail_error_end) * 100
echo "dac_final_ua = $&dac_final_ua"
echo "tail_unit_na = $&tail_unit_na"
echo "end_error_pct = $&end_error_pct"
echo "dac_settle_us = $&dac_settle_us"
echo "tail_settle_us = $&tail_settle_us"
echo "settle_us = $&settle_us"
echo "iref_peak_v = $&iref_peak"
.endc

.end
