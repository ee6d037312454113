* ==============================================================================
* edge_guard.spice    Time-step guard around every rising edge of the race
* ==============================================================================
* A chain of 46 pulse sources, each of the clock's period and each 28 ps
* later than the one before, puts a breakpoint every 7 ps over 1.29 ns from
* first in every cycle. ngspice then keeps its step under 7 ps while the
* inputs of the latch rise, and takes its free step elsewhere. The node
* carries at most 1 mV across 1 kOhm and loads nothing else.

.subckt edge_guard g vss first=5.6n period=5n
V00    g     n01   pulse(0 1m {first+0*28p} 7p 7p 7p {period})
V01    n01   n02   pulse(0 1m {first+1*28p} 7p 7p 7p {period})
V02    n02   n03   pulse(0 1m {first+2*28p} 7p 7p 7p {period})
V03    n03   n04   pulse(0 1m {first+3*28p} 7p 7p 7p {period})
V04    n04   n05   pulse(0 1m {first+4*28p} 7p 7p 7p {period})
V05    n05   n06   pulse(0 1m {first+5*28p} 7p 7p 7p {period})
V06    n06   n07   pulse(0 1m {first+6*28p} 7p 7p 7p {period})
V07    n07   n08   pulse(0 1m {first+7*28p} 7p 7p 7p {period})
V08    n08   n09   pulse(0 1m {first+8*28p} 7p 7p 7p {period})
V09    n09   n10   pulse(0 1m {first+9*28p} 7p 7p 7p {period})
V10    n10   n11   pulse(0 1m {first+10*28p} 7p 7p 7p {period})
V11    n11   n12   pulse(0 1m {first+11*28p} 7p 7p 7p {period})
V12    n12   n13   pulse(0 1m {first+12*28p} 7p 7p 7p {period})
V13    n13   n14   pulse(0 1m {first+13*28p} 7p 7p 7p {period})
V14    n14   n15   pulse(0 1m {first+14*28p} 7p 7p 7p {period})
V15    n15   n16   pulse(0 1m {first+15*28p} 7p 7p 7p {period})
V16    n16   n17   pulse(0 1m {first+16*28p} 7p 7p 7p {period})
V17    n17   n18   pulse(0 1m {first+17*28p} 7p 7p 7p {period})
V18    n18   n19   pulse(0 1m {first+18*28p} 7p 7p 7p {period})
V19    n19   n20   pulse(0 1m {first+19*28p} 7p 7p 7p {period})
V20    n20   n21   pulse(0 1m {first+20*28p} 7p 7p 7p {period})
V21    n21   n22   pulse(0 1m {first+21*28p} 7p 7p 7p {period})
V22    n22   n23   pulse(0 1m {first+22*28p} 7p 7p 7p {period})
V23    n23   n24   pulse(0 1m {first+23*28p} 7p 7p 7p {period})
V24    n24   n25   pulse(0 1m {first+24*28p} 7p 7p 7p {period})
V25    n25   n26   pulse(0 1m {first+25*28p} 7p 7p 7p {period})
V26    n26   n27   pulse(0 1m {first+26*28p} 7p 7p 7p {period})
V27    n27   n28   pulse(0 1m {first+27*28p} 7p 7p 7p {period})
V28    n28   n29   pulse(0 1m {first+28*28p} 7p 7p 7p {period})
V29    n29   n30   pulse(0 1m {first+29*28p} 7p 7p 7p {period})
V30    n30   n31   pulse(0 1m {first+30*28p} 7p 7p 7p {period})
V31    n31   n32   pulse(0 1m {first+31*28p} 7p 7p 7p {period})
V32    n32   n33   pulse(0 1m {first+32*28p} 7p 7p 7p {period})
V33    n33   n34   pulse(0 1m {first+33*28p} 7p 7p 7p {period})
V34    n34   n35   pulse(0 1m {first+34*28p} 7p 7p 7p {period})
V35    n35   n36   pulse(0 1m {first+35*28p} 7p 7p 7p {period})
V36    n36   n37   pulse(0 1m {first+36*28p} 7p 7p 7p {period})
V37    n37   n38   pulse(0 1m {first+37*28p} 7p 7p 7p {period})
V38    n38   n39   pulse(0 1m {first+38*28p} 7p 7p 7p {period})
V39    n39   n40   pulse(0 1m {first+39*28p} 7p 7p 7p {period})
V40    n40   n41   pulse(0 1m {first+40*28p} 7p 7p 7p {period})
V41    n41   n42   pulse(0 1m {first+41*28p} 7p 7p 7p {period})
V42    n42   n43   pulse(0 1m {first+42*28p} 7p 7p 7p {period})
V43    n43   n44   pulse(0 1m {first+43*28p} 7p 7p 7p {period})
V44    n44   n45   pulse(0 1m {first+44*28p} 7p 7p 7p {period})
V45    n45   vss   pulse(0 1m {first+45*28p} 7p 7p 7p {period})
Rg     g     vss   1k
.ends edge_guard
