power: supply power of the whole circuit delivering raw bits
* ==============================================================================
* power.sp    Core supply power on a toggling raw-bit stream
* ==============================================================================
* The clock source and the code drivers sit on their own supplies, so Vdd
* carries the core and the reference current alone.

.include ip/entropy_core.spice
.include benches/lib/code_drive.spice
.include benches/lib/clock_drive.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The noise current is sized so that it moves D by the fresh sigma of D at tt,
* 2.09 ps, an estimate from .noise that the search bench prints as
* model_sigma_ps. At the mean trim step of 0.715 ps per DAC unit of iref/336
* (signoff sim of the trim bench at tt with the 42-unit DAC diode, 90.79 ps
* over 127 codes) it is 2.9 units, 73 nA at the high end of iref. The CI run
* at commit 8e22361 gave 90.60 ps and 2.07 ps, within 1% of both.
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
.csparam period_cs = {period}
.csparam cycles_cs = {cycles}
.csparam t_from    = {1n+settle*period}
.csparam t_to      = {1n+(settle+cycles)*period}

.options seed=7

* ------------------------------------------------------------------------------
* Supplies, clock and bias current
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vdrv   vdrv   0      {vdd}
Xclk   clk_d  0      clock_drive first=1n period={period} duty_first=0.5 duty_second=0.5
Vclkm  clk_d  clk    0
Iref   vdd    iref   {iref_pin}
Rref   vdd    iref   10meg

* ------------------------------------------------------------------------------
* Code bits through kit cells
* ------------------------------------------------------------------------------
Xcode  code0 code1 code2 code3 code4 code5 code6 vdrv 0 code_drive code={code}

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
Xcore  clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb vdd 0 entropy_core
Xload  bit_q bit vdrv 0 sg13g2_buf_1

* One Gaussian draw a cycle, steered from tail B to tail A as a DAC unit is.
* Its steps fall 4 ns after each rising clock edge, clear of the race.
Inoise xcore.tail_a xcore.tail_b trrandom(2 {period} 0 {noise_i} 0)

.control
save i(vdd) i(vclkm) v(bit)
set from = "$&t_from"
set to = "$&t_to"
tran 20p $to
let failures = 0

* ------------------------------------------------------------------------------
* Supply and clock-pin charge
* ------------------------------------------------------------------------------
let idd = 1
meas tran idd avg i(vdd) from=$from to=$to
if idd >= 0
  let failures = failures + 1
end

let clk_in = (i(vclkm) + abs(i(vclkm))) / 2
let clk_q = -1
meas tran clk_q integ clk_in from=$from to=$to
if clk_q < 0
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Bit at each rising clock edge
* ------------------------------------------------------------------------------
let half = vdd_cs / 2
let toggles = 0
let previous = -1
let index = 0
while index <= cycles_cs
  let sample_t = t_from + index * period_cs
  set at = "$&sample_t"
  let level = -1
  meas tran level find v(bit) at=$at
  if level < 0
    let failures = failures + 1
  end
  let now = level gt half
  if index > 0 & now ne previous
    let toggles = toggles + 1
  end
  let previous = now
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures = 0
  let total_uw = -idd * vdd_cs * 1e6
  let toggle_fraction = toggles / cycles_cs
  let clk_charge_fc = clk_q / cycles_cs * 1e15
  let clk_power_uw = clk_q / cycles_cs * vdd_cs / period_cs * 1e6
  echo "total_uw = $&total_uw"
  echo "toggle_fraction = $&toggle_fraction"
  echo "clk_charge_fc = $&clk_charge_fc"
  echo "clk_power_uw = $&clk_power_uw"
else
  echo "power: $&failures measurements did not run"
end
.endc

.end
