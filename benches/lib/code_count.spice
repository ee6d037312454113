* ==============================================================================
* code_count.spice    Trim code counting up from 0 to 127 through kit buffers
* ==============================================================================
* Code c is in force from start + c * dwell to start + (c + 1) * dwell, as
* a counter's outputs would hold it. Bit j is a square wave of period
* 2^(j+1) dwell, so every bit that changes between two codes changes at the
* same instant, and the kit buffers give the DAC real edges. The run ends
* before start + 128 dwell, where the count would wrap to 0.

.subckt code_count code0 code1 code2 code3 code4 code5 code6 vdd vss start=10n dwell=10n
Vc0    c0_g   vss    pulse(0 {vdd} {start+1*dwell}  50p 50p {1*dwell-50p}  {2*dwell})
Vc1    c1_g   vss    pulse(0 {vdd} {start+2*dwell}  50p 50p {2*dwell-50p}  {4*dwell})
Vc2    c2_g   vss    pulse(0 {vdd} {start+4*dwell}  50p 50p {4*dwell-50p}  {8*dwell})
Vc3    c3_g   vss    pulse(0 {vdd} {start+8*dwell}  50p 50p {8*dwell-50p}  {16*dwell})
Vc4    c4_g   vss    pulse(0 {vdd} {start+16*dwell} 50p 50p {16*dwell-50p} {32*dwell})
Vc5    c5_g   vss    pulse(0 {vdd} {start+32*dwell} 50p 50p {32*dwell-50p} {64*dwell})
Vc6    c6_g   vss    pulse(0 {vdd} {start+64*dwell} 50p 50p {64*dwell-50p} {128*dwell})
Xb0    code0  c0_g   vdd vss sg13g2_buf_1
Xb1    code1  c1_g   vdd vss sg13g2_buf_1
Xb2    code2  c2_g   vdd vss sg13g2_buf_1
Xb3    code3  c3_g   vdd vss sg13g2_buf_1
Xb4    code4  c4_g   vdd vss sg13g2_buf_1
Xb5    code5  c5_g   vdd vss sg13g2_buf_1
Xb6    code6  c6_g   vdd vss sg13g2_buf_1
.ends code_count
