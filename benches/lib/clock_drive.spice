* ==============================================================================
* clock_drive.spice    Clock at the pin's slowest edge and duty limits
* ==============================================================================
* The clk pin allows 100 ps from 10 to 90% and a duty cycle from clk_duty_low
* to clk_duty_high at mid-level. Each linear ramp runs 125 ps from 0 to 100%,
* so the 10 to 90% edge is 100 ps at every corner. Two sources in series
* give alternate cycles, the first at duty_first and the next at
* duty_second, so one run holds both ends of the duty range. Their pulses
* never overlap, so the sum is a clean clock.

.param clk_edge      = 125p
.param clk_duty_low  = 0.45
.param clk_duty_high = 0.50

.subckt clock_drive clk vss first=1n period=5n duty_first=0.5 duty_second=0.5
Vodd   clk_g  clk_m  pulse(0 {vdd} {first}        {clk_edge} {clk_edge} {period*duty_first-clk_edge}  {2*period})
Veven  clk_m  vss    pulse(0 {vdd} {first+period} {clk_edge} {clk_edge} {period*duty_second-clk_edge} {2*period})
Rclk   clk_g  clk    100
.ends clock_drive
