==============================================
Paired-Edge Entropy Source, Design Notes
==============================================

Each note gives a failure met during design, its cause and its fix. Figures
come from schematic simulations at the corner named, run with
``signoff sim``.

1 Latch and sampler
===================

1.1 Slave favoured the previous bit
-----------------------------------
The first StrongARM drove the slave NMOS next to the output from the sense
outputs. That gate's capacitance depends on the held bit, so the amplifier
favoured the previous bit by more than 50 mV and resolved a -50 mV case near
VDD wrongly (``strongarm`` bench, tt). The sense outputs now drive the slave
NMOS next to ground and the feedback drives the one next to the output.

1.2 Bit depended on the previous cycle
--------------------------------------
The ``latch`` bench gave history_ps = -0.081 at ss_cold. The precharge kick of
the amplifier coupled through its internal nodes and input pair into q and qb
(about -0.12 ps), and the floating stack nodes of the latch kept a memory of
their own (+0.044 ps, seen with the strobe held low). Widening the
amplifier's precharge devices to 1.0 um and keeping its input pair at 1.0 um
brought history_ps to one bisection step (0.005 ps) at tt, ss_cold and ff_hot.
The two effects balance rather than vanish, so the mismatch run must keep
checking it. The strobe is also formed so that precharge ends before the
latch inputs rise (section 2.1).

1.3 Slow latch at ss_cold
-------------------------
With 1.0 um edge devices t_res at 1 ps from the peak was 0.44 ns at ss_cold.
The edge NMOS next to ground is now 1.5 um, which gives 0.39 ns
(``latch`` bench, ss_cold) at the cost of 0.5 um more NMOS gate on each latch
input.

1.4 Skew resolution of the latch bisection
------------------------------------------
The skew taken as the difference of two printed measurements came out in whole
femtoseconds, because a printed value carries seven digits. The bench measures
the skew directly with one trig/targ measurement.

2 Trim path
===========

2.1 Strobe precharge during the race
------------------------------------
A strobe formed by inverting stage S alone falls about 30 ps after the latch
inputs rise, so the StrongARM starts its precharge while the latch decides,
and each bit depends on the one before through the precharge kick. The strobe
is now NOR(stage S output, edge_s). It falls right after the clock edge, and
equal dummy NOR inputs load edge_a and edge_b. The row precharge_lead holds
the lead of the strobe fall over the earlier latch input.

3 Logic and co-simulation
=========================

3.1 Capital letters in the vvp path
-----------------------------------
ngspice 45 lowercases the quoted strings of a model line, so Icarus could not
open a path with capitals. The search bench links the built vvp into its run
folder under a lowercase name.

3.2 Missing vvp file
--------------------
With no vvp ngspice prints "Unable to open input file" and still exits 0, and
in three of six runs it hung. The search bench treats the co-simulator's
error lines as a failed run and stops a hung run after an hour.

3.3 Reset at time zero
----------------------
Icarus sees no falling edge on an rst_n that starts low, so the outputs stayed
at 0 V until the first rising clock edge. The benches start rst_n high and
drop it at 0.35 ns, so the asynchronous reset acts at once.

3.4 Unknown check in the testbench
----------------------------------
``$isunknown({code, done})`` returned 1 on known values under Icarus 13 while
separate checks returned 0. The cause is not understood. The testbench uses a
reduction XOR compared with ``1'bx``.

4 Benches
=========

4.1 Control variables across transient plots
--------------------------------------------
A vector made with ``let`` after a ``tran`` lives in that transient's plot and
is lost with ``destroy all``, which broke the code bisection loop in a stand-in
deck. The loops keep their state in ``set`` variables and name files as
``run_{$codev}.txt``.

4.2 Noise input source without an AC value
------------------------------------------
``.noise`` aborted with "Noise input source vdd has no AC value". The edge
source of the ``noise`` bench carries ``ac 1`` and serves as the input source.
Only the output noise is used.

4.3 Peak fit bracket
--------------------
The first peak fit kept a margin of 1e-9 inside its bracket, larger than the
bracket of about 1 ps, so it failed on a peak below the midpoint. Its test with
a peak at -0.61 ps found this. The margin is now a millionth of the bracket.
