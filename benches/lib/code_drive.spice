* ==============================================================================
* code_drive.spice    Trim code bits through kit buffers
* ==============================================================================
* The bit levels follow the instance's code, so alterparam of the deck's code
* followed by reset moves them. A deck that steps many codes instead alters the
* seven sources Vc0 to Vc6 of its instance to 0 or vdd, which needs no reset.

.subckt code_drive code0 code1 code2 code3 code4 code5 code6 vdd vss code=64
Vc0    c0_g   vss    {vdd*(floor(code/1)  - 2*floor(code/2))}
Vc1    c1_g   vss    {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc2    c2_g   vss    {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc3    c3_g   vss    {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc4    c4_g   vss    {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5    c5_g   vss    {vdd*(floor(code/32) - 2*floor(code/64))}
Vc6    c6_g   vss    {vdd*(floor(code/64) - 2*floor(code/128))}
Xb0    code0  c0_g   vdd vss sg13g2_buf_1
Xb1    code1  c1_g   vdd vss sg13g2_buf_1
Xb2    code2  c2_g   vdd vss sg13g2_buf_1
Xb3    code3  c3_g   vdd vss sg13g2_buf_1
Xb4    code4  c4_g   vdd vss sg13g2_buf_1
Xb5    code5  c5_g   vdd vss sg13g2_buf_1
Xb6    code6  c6_g   vdd vss sg13g2_buf_1
.ends code_drive
