power_split: supply current of each block on the toggling stream
* ==============================================================================
* power_split.sp    Core supply power by block
* ==============================================================================
* The blocks of entropy_core are repeated here with a supply pin each, since
* an ammeter cannot split the supply inside an instance. Keep them in step
* with ip/entropy_core.spice. Stimulus and noise are those of power.sp.

.include benches/lib/code_drive.spice
.include benches/lib/clock_drive.spice

* ------------------------------------------------------------------------------
* Core with a supply pin a block
* ------------------------------------------------------------------------------
.subckt entropy_core_split clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb
+ vdd_split vdd_bias vdd_dac vdd_delay vdd_latch vdd_ff vss
Xsplit clk edge_a edge_b edge_s vdd_split vss toggle_splitter
Xbias  iref bias_n bias_dac bias_p vdd_bias vss bias_mirror
Xdac   code0 code1 code2 code3 code4 code5 code6 bias_dac tail_a tail_b vdd_dac vss trim_dac
Xdelay edge_a edge_b edge_s bias_n bias_p tail_a tail_b in_a in_b strobe vdd_delay vss delay_pair
Xlatch in_a in_b q qb vdd_latch vss nand_latch
Xff    qb q strobe bit bitb vdd_ff vss strongarm_ff

Cw_edge_a  edge_a   vss 3f      $ as entropy_core
Cw_edge_b  edge_b   vss 3f      $ as entropy_core
Cw_edge_s  edge_s   vss 3f      $ as entropy_core
Cw_in_a    in_a     vss 1.5f    $ as entropy_core
Cw_in_b    in_b     vss 1.5f    $ as entropy_core
Cw_q       q        vss 1.5f    $ as entropy_core
Cw_qb      qb       vss 1.5f    $ as entropy_core
Cw_strobe  strobe   vss 4.5f    $ as entropy_core
Cw_tail_a  tail_a   vss 6f      $ as entropy_core
Cw_tail_b  tail_b   vss 6f      $ as entropy_core
Cw_bias_n  bias_n   vss 7.5f    $ as entropy_core
Cw_bias_d  bias_dac vss 7.5f    $ as entropy_core
Cw_bias_p  bias_p   vss 7.5f    $ as entropy_core
Cw_bit     bit      vss 3f      $ as entropy_core
.ends entropy_core_split

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code     = 64
.param period   = 5n
.param iref_pin = 8.4u                          $ high end of the pin's range
.param sigma_d  = 2.09p
.param step_d   = 0.715p
.param unit_i   = {iref_pin/336}                $ 1 uA over 42 DAC units at 8 uA
.param noise_i  = {sigma_d/step_d*unit_i}
.param settle   = 5
.param cycles   = 100

.csparam vdd_cs    = {vdd}
.csparam t_from    = {1n+settle*period}
.csparam t_to      = {1n+(settle+cycles)*period}

.options seed=7

* ------------------------------------------------------------------------------
* Supplies, ammeters, clock and bias current
* ------------------------------------------------------------------------------
Vdd    vdd       0         {vdd}
Vdrv   vdrv      0         {vdd}
Vsplit vdd       vdd_split 0
Vbias  vdd       vdd_bias  0
Vdac   vdd       vdd_dac   0
Vdelay vdd       vdd_delay 0
Vlatch vdd       vdd_latch 0
Vff    vdd       vdd_ff    0
Viref  vdd       vdd_iref  0
Xclk   clk       0         clock_drive first=1n period={period} duty_first=0.5 duty_second=0.5
Iref   vdd_iref  iref      {iref_pin}
Rref   vdd_iref  iref      10meg

Xcode  code0 code1 code2 code3 code4 code5 code6 vdrv 0 code_drive code={code}

* ------------------------------------------------------------------------------
* Device under test, load and noise
* ------------------------------------------------------------------------------
Xcore  clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb
+ vdd_split vdd_bias vdd_dac vdd_delay vdd_latch vdd_ff 0 entropy_core_split
Xload  bit_q bit vdrv 0 sg13g2_buf_1
Inoise xcore.tail_a xcore.tail_b trrandom(2 {period} 0 {noise_i} 0)

.control
save i(vdd) i(vsplit) i(vbias) i(vdac) i(vdelay) i(vlatch) i(vff) i(viref)
set from = "$&t_from"
set to = "$&t_to"
tran 20p $to

* ------------------------------------------------------------------------------
* Average power of each supply
* ------------------------------------------------------------------------------
let failures = 0
foreach block split bias dac delay latch ff iref
  let current = 1e3
  meas tran current avg i(v{$block}) from=$from to=$to
  if current > 1
    let failures = failures + 1
  else
    let uw = current * vdd_cs * 1e6
    echo "{$block}_uw = $&uw"
  end
end
let total = 1
meas tran total avg i(vdd) from=$from to=$to
if total >= 0
  let failures = failures + 1
end

if failures = 0
  let total_uw = -total * vdd_cs * 1e6
  echo "total_uw = $&total_uw"
else
  echo "power_split: $&failures measurements did not run"
end
.endc

.end
