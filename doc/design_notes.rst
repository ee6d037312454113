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
amplifier's precharge devices of dp and dn to 1.0 um and returning its
regenerative NMOS pair to 1.0 um brought history_ps to one bisection step (0.005 ps) at tt, ss_cold and ff_hot.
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
By the planned timing a strobe formed by inverting stage S alone falls about
30 ps after the latch inputs rise (a hand figure, not simulated here), so the
StrongARM starts its precharge while the latch decides,
and each bit depends on the one before through the precharge kick. The strobe
is now NOR(stage S output, edge_s). It falls right after the clock edge, and
equal dummy NOR inputs load edge_a and edge_b. The row precharge_lead holds
the lead of the strobe fall over the earlier latch input.

2.2 Pull-up too weak
--------------------
in_a fell 2.7 ns after the falling clock edge because a 1 um by 1 um PMOS
diode gave too little source-gate voltage for a short pull-up (about 1.5 uA).
The diode is made of long 0.5 um by 4 um fingers, and each pull-up source is
1.2 um by 0.5 um.

2.3 Pull-up switch on the supply side
-------------------------------------
With the switch between the supply and the PMOS source, the inner node fed
charge into the starved node during the ramp. The switch sits on the node
side of the source.

2.4 Tail collapse while the edge is high
----------------------------------------
With the tail steered onto the node for the whole high phase, the node and the
tail fell to about 0.15 V and the tail source and DAC sinks left saturation.
An arming NAND of the edge and the stage output steers the tail back to the
supply once the node trips, and a small NMOS holds the node low until the
edge falls.

2.5 Code-dependent shift through the tail capacitance
-----------------------------------------------------
Bit 0 reversed and the carries came out 11 to 17 ps. The tail moved 36 to
60 mV as the steering switch left saturation near the trip point, and the DAC
capacitance on the tail, which depends on the code, turned that move into a
shift of D. A long cascode (4 um by 2 um) between the switch pair and tail_a
holds the tail within 1 mV while the node ramps (``trim`` bench, tt).

2.6 Carry error from unweighted switches
----------------------------------------
After the cascode the carries were still 0.2 ps off, because DAC switches of
one size did not scale their drop and load with the bit. The switches are
binary-weighted, so their parasitics grow linearly with the code.

2.7 Strobe lead after the faster pull-up
----------------------------------------
Speeding up the pull-up cut the strobe lead to 91 ps. A slower pull-up gives
at least 187 ps at the three corners (``trim`` bench).

2.8 Numerical noise in D
------------------------
A free 20 ps time step left 0.3 to 0.5 ps of run-to-run noise in D, and
step_max read 1.22 ps at ff_hot. The trim bench sets 10 ps breakpoints from the
third clock edge until after the latest input rise. The guard was widened
once after it ended before the input rise at ss_cold.

2.9 Tail out of saturation and slow settling
--------------------------------------------
With the tail at 0.17 V the base current was 12.8 uA instead of 14.3 uA, and D
after a 2-cycle hold differed from a 10-cycle hold by 2.76 ps at 31 to 32,
because the internal nodes of the DAC stacks settled slowly. A stronger
cascode bias puts the tail at 0.30 V at tt and 0.24 V at ss_cold, and the
steering switches are 1 um wide. The mean step then rose to about 0.87 ps, so
the DAC diode went from 22 to 24 stacks.

2.10 Latch inputs later than planned
------------------------------------
The stage meets every trim and strobe row, but in_a rises 0.61 ns after the
clock at tt, 0.83 ns at ss_cold and 0.53 ns at ff_hot rather than the planned
0.40 ns (schematic, ``search`` bench runs of ``signoff sim``, measured from the
bench clock buffer's output). The node slews more slowly with the cascode and
the arming logic on it. The strobe window and lead still hold.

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

2.11 Peak offset over the limit
-------------------------------
The 30-seed run of the ``resolution`` bench at tt gave a sigma of 12.08 ps for
the peak offset against the 10 ps limit (schematic, CI run of ``signoff run``).
The seeds lay between -19 and +25 ps with a mean of 3.0 ps, inside the trim
reach, so the search still finds the peak. The budget of 4.8 ps assumed a
restoring inverter with half of the node capacitance in its gate, but the
inverters are 0.3 um by 0.3 um NMOS and 1.2 um by 0.13 um PMOS, and the
steering path added an arming NAND and an inverter of minimum devices whose
delays enter D directly. Both are suspected, by hand estimate, and the
per-group mismatch run that would separate them has not been run. Enlarging
them raises the node capacitance, so the trim current must be retuned with
them. This is the first recorded attempt at the row, which stays in
``signoff/pending``.

5 Review runs
=============

5.1 Code settling
-----------------
``make hold`` runs the ``hold`` bench at the three corners. It switches the
code through kit cells at a clock edge and compares D after a 2-cycle hold with
D after a 10-cycle hold at 31 to 32, 63 to 64 and 95 to 96. The largest
difference was 0.05 ps at tt, 0.05 ps at ss_cold and 0.06 ps at ff_hot,
against 0.1 ps (schematic, ``signoff sim`` of the ``hold`` bench). The row
code_settling holds it in CI.

5.2 Carry steps under mismatch
------------------------------
Before the 30-seed rows existed, copies of the tt ``carry`` deck were run in
plain ngspice with ``mos_tt_mismatch`` and seeds 11, 12 and 13. The carry
steps lay between 0.61 and 0.87 ps with no reversal. A DAC unit is a stack of
four 0.5 um by 15 um devices (30 um2 of gate), which gives about 0.96% current
sigma per unit and 0.11 LSB (0.085 ps) of sigma on the 63 to 64 carry by hand.
The DAC sinks hold 3810 um2 of gate. The rows carry_step and carry_monotonic
run 30 fixed seeds at tt in CI.

5.3 Unit against base current
-----------------------------
The ``bias`` bench gives a DAC unit of 21.26 nA and a base current of
14.21 uA at tt, 20.46 nA and 13.95 uA at ss_cold, and 21.79 nA and 14.44 uA at
ff_hot. The unit ratio lies 3.4% above the design ratio of 20/384 at tt and
moves by -1.9% and +0.9% over the corners (schematic).

5.4 CPU time at ss_cold
-----------------------
The CPU time of one run of each bench at ss_cold, on one thread, from
``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
   * - trim
     - 14 min 10 s
   * - search
     - 6 min 52 s
   * - latch
     - 1 min 43 s
   * - hold
     - 1 min 15 s
   * - carry
     - 1 min 5 s
   * - resolution
     - 56 s
   * - noise
     - 9 s
   * - strongarm
     - 7 s
   * - bias
     - 2 s

The trim and search figures come from ``signoff sim`` runs of one process.
The others are the wall times of the runs at ss_cold within the CI run of
``signoff run``, which ran eight simulations at a time on eight cores, so they
are close to the CPU time of one thread. The whole CI run took about 21
minutes, of which ``signoff run`` took 19.
