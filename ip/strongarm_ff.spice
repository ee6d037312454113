* ==============================================================================
* strongarm_ff.spice    StrongARM sense amplifier with NAND SR slave
* ==============================================================================

.subckt strongarm_ff inp inn strobe bit bitb vdd vss

* ------------------------------------------------------------------------------
* Sense amplifier
* ------------------------------------------------------------------------------

* tail and input pair
XMT   tail  strobe vss   vss sg13_lv_nmos w=3.0u l=0.13u ng=2   $ two fingers, wider gained little speed at ss_cold
XMIP  dp    inp    tail  vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ small gate, it loads latch output qb
XMIN  dn    inn    tail  vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ mirror of XMIP on latch output q

* regenerative pair, set_n falls when inp is higher
XMNP  set_n rst_n  dp    vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ 1.5 um passed more precharge kick to qb
XMNN  rst_n set_n  dn    vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ mirror of XMNP
XMPP  set_n rst_n  vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ holds the losing output at VDD
XMPN  rst_n set_n  vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ mirror of XMPP

* precharge while strobe is low
XMRP  set_n strobe vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ light strobe load, done well before the latch decides
XMRN  rst_n strobe vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ mirror of XMRP
XMDP  dp    strobe vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ fast equal reset of dp and dn limits the history
XMDN  dn    strobe vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ mirror of XMDP

* ------------------------------------------------------------------------------
* NAND SR slave
* ------------------------------------------------------------------------------

* The sense outputs drive the NMOS next to ground, whose gate load does not
* depend on the held bit. On the NMOS next to the output they favoured the
* previous bit by more than 50 mV.

* bit = nand(set_n, bitb)
XSP1  bit   set_n  vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ sets the bit edge, the slow step at ss_cold
XSP2  bit   bitb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ holds the bit only
XSN1  bit   bitb   xs    vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ series pair, falling edge near the rising one
XSN2  xs    set_n  vss   vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ equal to XSN1

* bitb = nand(rst_n, bit)
XRP1  bitb  rst_n  vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ mirror of XSP1
XRP2  bitb  bit    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ mirror of XSP2
XRN1  bitb  bit    xr    vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ mirror of XSN1
XRN2  xr    rst_n  vss   vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ mirror of XSN2

.ends strongarm_ff
