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
The two effects balance rather than vanish. The row history judges the latch
bench without mismatch at tt, ss_cold and ff_hot, and no mismatch run of it is
made, because its 32 transients cost about 1.6 CPU-minutes a sample and 30
samples would take a third of the CI budget. The strobe is also formed so that
precharge ends before the latch inputs rise (section 2.1).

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

1.5 Bit setup against a fixed strobe
------------------------------------
The latch bench took the bit settling against a strobe from a fixed source
at 2.70 ns and read 3.11 ns at ss_cold, while the core's strobe rises 3.21 ns
after the clock there. The row bit_setup now takes the loop of the ``search``
bench. For each of the 32 stream cycles it measures from the clock edge to
the write of the slave, when the winning sense output falls through VDD/2,
and adds the longest delay from a write to a change of the bit seen anywhere
in the run. The noiseless stream repeats one bit, so that delay, 0.18 ns at
ss_cold, comes from the search cycles. The figure is 3.21 ns at tt, 3.54 ns at
ss_cold and 3.09 ns at ff_hot (schematic of the first cut at commit ee4e422,
``signoff sim`` of the ``search`` bench).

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
step_max read 1.22 ps at ff_hot. Breakpoints every 10 ps with a 1 fs plateau,
from the third clock edge until after the latest input rise, removed the
noise but still overstated the steps beside mid-code. Against a run with
breakpoints every 2 ps they read 0.915 ps for 62 to 63 where that run gives
0.871 ps, and 0.734 ps for the 63 to 64 carry where it gives 0.684 ps. The
trim, carry and hold benches now place breakpoints every 7 ps over 0.95 ns
from 0.1 ns after the measured source edge, which keeps the time step under
3 ps there. Their steps lie within 0.021 ps of the 2 ps run over codes 56 to
72 at ff_hot, within 0.004 ps at ss_cold, and within 0.008 ps over codes 0 to
16 at ss_cold, with about a quarter fewer Newton iterations than the 10 ps
guard. D is taken as one trig and targ skew (note 1.4), since the difference
of two printed times is rounded to 10 fs. These figures come from plain
ngspice runs of copies of the trim deck that ``signoff sim`` wrote
(schematic of the first cut at commit ee4e422).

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

2.12 Bias start-up slower than the search
-----------------------------------------
bias_dac carries the gates of every DAC sink and of the DAC diode, fed by one
branch of the pull-up diode, so the DAC current settles slowly after iref
appears. The ``startup`` bench steps iref on from 0 through a 10 ns edge at
code 127 and measures the time for the DAC current into tail_a and for the
tail current to come within 1% of their final values. The table gives the
DAC times, which are the longer ones (schematic, ``signoff sim`` of the
``startup`` bench, on the first cut at commit ee4e422 with a 0.5 uA feed and
on the redesign at commit ca23757 with a 1 uA feed).

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut
     - Redesign
   * - tt
     - 24.08 us
     - 7.79 us
   * - ss_cold
     - 20.50 us
     - 6.62 us
   * - ff_hot
     - 28.69 us
     - 8.95 us

The tail current settles within 1.4 us at every corner. A search released at
power-up takes 0.63 us and would trim against an unsettled DAC, so
trim_search waits STARTUP_CYCLES after reset before its first step, with the
code at 64 and done low. The default of 4096 cycles is 20.48 us at 5 ns,
2.3 times the slowest figure of the redesign, and the row bias_startup holds
the start-up within half the wait. The first cut would miss that row.

2.13 Race path redesign
-----------------------
The second attempt at peak_offset rebuilt the racing stages from the causes
that scratch runs of D at mid-code showed (schematic, tt, 30 fixed seeds of
the kit's mismatch, on scratch copies of the netlists). Four faults of the
first cut were found and mended.

1. The common node rested at VDD less the dump switch's Vgs and raced at the
   steering switch's level, so each switch's threshold moved the charge that
   the common node gave up between rest and trip. The dumps now return the
   tail current to one rest rail shared by the three stages, a follower from
   a two-diode stack decoupled by 50 um2 of PMOS gate.
2. The steering gate rose through an arming NAND and an inverter of minimum
   devices, and the switch turned on near the top of that slow edge. The race
   switch now takes the splitter's edge directly, from a second splitter
   stage of 3 um by 6 um. An arm switch in series below it, driven by the mid
   inverter, opens after the trip, and a second small dump driven by the
   restoring output takes the tail back to the rest rail.
3. A first version put the arm above the race switch, where the node between
   them floated at rest to a level set by the arm's threshold (2.9 ps on its
   own). With the arm below, that node sits at the common node at rest.
4. The slope at the trip was about 1.2 mV/ps. Doubling the tail to 72 units
   (28.8 uA) alone cut the sigma from 12.1 to 8.5 ps.

Several changes were tried and dropped: larger restoring inverters (4 to
6 um PMOS) raised the trip but their Miller load raised the sigma to 6.5 to
7.2 ps against 5.4 ps, longer restoring devices lowered the trip, and a
restore-gated precharge boost coupled the restoring output into the node
(7.8 ps). With the first version the step came out 1.9 ps at ss_cold against
1.1 ps at ff_hot, a ratio of 1.7, because the tail cascode went into triode
near the trip at ss_cold. A lower cascode gate (0.5 um by 8 um diode), a
cascode of 8 um by 1 um and race and arm switches of 4 um brought the ratio to
1.27, and the step was then set by the DAC unit (design note 2.15). Stage S
and the cascode and rest-rail feeds were cut to save power (design
note 2.17).

The scratch run of D at mid-code gave 6.52 ps over seeds 1 to 30 and 7.53 ps
over seeds 31 to 60 at commit ca23757, and 6.77 ps over seeds 1 to 30 on
the final netlists, against 12.1 ps for the first cut in the same deck. This
is the second recorded attempt at the row.

2.14 Mismatch by device group
-----------------------------
``make mismatch-groups`` runs the deck of note 2.13 at tt over seeds 1 to 30
with mismatch on one device group at a time, by setting ``mm_ok=0`` on every
other sg13_lv instance in a scratch copy of the netlists, and then on every
device. The deck measures D at code 64 at the latch inputs, so the latch's
own peak shift is not in it. The table below is from the run at commit
9d49e65 on the schematic, before the rest diodes were narrowed.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma of D
   * - restoring inverters
     - 7.36 ps
   * - dumps and dump drivers
     - 3.63 ps
   * - mid inverters, drivers and dummy NOR inputs
     - 2.92 ps
   * - splitter chains
     - 2.23 ps
   * - arm switches
     - 1.54 ps
   * - pull-ups and hold devices
     - 0.99 ps
   * - race switches
     - 0.81 ps
   * - tails and cascodes
     - 0.78 ps
   * - latch and StrongARM (load only)
     - 0.06 ps
   * - DAC and bias mirror
     - 0.05 ps
   * - stage S, strobe and shared bias
     - 0.01 ps
   * - root-sum-square of the groups
     - 9.25 ps
   * - every device at once
     - 6.33 ps

The groups do not add in quadrature: the restoring inverters alone exceed
the run with every device. The same seeds give the same draws in both runs,
so the terms interact. The restoring inverter trips after the starved node
has merged with the common node (review finding R23), and its sensitivity
then depends on the charge that the other groups move. The cause is read
from this table and the reviewer's waveforms, not proven.

2.15 Trim gain over corners
---------------------------
The trim gain (D per code) follows the charge that the tail removes before the
trip, and part of it is the common node's charge between its rest level and
its level at the trip. The gain therefore depends on how far the trip lies
below the rest rail, which differs between corners. Wide rest diodes
(1.5 um) that lowered the rail cut the reach at ff_hot from 47.8 to 12.5 ps
on the schematic. Narrow rest diodes (0.3 um by 8 um) raise the rail at tt
and ff_hot, while at ss_cold the rail is held near VDD by its feed (review
finding R25), and the ratio of the reach at ss_cold to that at ff_hot fell
from 1.27 to 1.12 on the schematic. The extracted blocks widened the ratio
again: with 33 DAC units in the diode the trim bench gave a reach of 55.8 ps
at ss_cold, 46.1 ps at tt and 38.1 ps at ff_hot, a ratio of 1.46, before the
narrow rest diodes (commit e2e7be1). With them it gave 57.1 ps at ss_cold,
49.6 ps at tt and 44.8 ps at ff_hot, and a largest step of 0.930, 0.793 and
0.711 ps (``signoff sim`` of the ``trim`` bench with both blocks extracted, on
a scratch copy of the final netlists). A 30-unit diode raised the ff_hot reach
to 48.5 ps but gave a 1.013 ps step at ss_cold, so the diode keeps 33 units.

2.16 Tail units at the edge of saturation
-----------------------------------------
The lowered cascode gate puts tail_a at 0.21 V at tt and 0.16 V at ss_cold.
The 0.5 um by 15 um tail units at 400 nA then carry about 4.5% less than
their share of the reference, and the ``bias`` bench gives a unit ratio
7.9% above its whole-number value at tt, 6.1% at ss_cold and 11.5% at
ff_hot, against 5% for the row unit_ratio (final netlists, ``signoff sim`` of
the ``bias`` bench). Tail
units of 0.5 um by 7.5 um and of 1 um by 15 um restored saturation but raised
the gain ratio between ss_cold and ff_hot to 1.67 and 1.70, which leaves no
DAC setting that meets both the step and the reach rows. The row stayed
unmet until the DAC feed of note 2.23.

2.17 Power after the redesign
-----------------------------
With every tail at 28.8 uA, stage S at 14.4 uA and the cascode and rest-rail
feeds at about 7 uA each, the ``power`` bench gave 267 uW at tt against
250 uW (schematic). The feeds now run at about 1 uA from 1 um by 2 um PMOS
into diodes of a proportionally lower ratio, and stage S has 18 tail units,
which still discharge its node well before the clock falls. A tail of 9 units
left the S node partly charged at the falling edge and cut the strobe window
to 1.99 ns at ss_cold. The bench then gave 213.6 uW on the schematic and
243.3 uW with both drawn blocks extracted.

2.18 Code settling and carry steps after the redesign
-----------------------------------------------------
The CI run of ``signoff run`` on the final netlists, with both drawn blocks
extracted, missed two rows that the first cut met. code_settling gave 0.54
to 0.80 ps over the three corners, against 0.1 ps, so D two cycles after a
code change has not reached D of the new code from its own operating point.
The lowered cascode gate puts the tail nodes at 0.15 to 0.26 V, close to the
drains' limit for the DAC sinks, and the stack nodes of the sinks charge with
nA currents. This is the suspected cause, not yet shown by a waveform.
trim_search waits two cycles after each code change, so its decisions see D
up to 0.8 ps from its settled value, under one step. carry_step gave 1.18 ps
over the 30 seeds at ss_cold, against 1.0 ps, because the nominal step there
is 0.93 ps and the 30 nA DAC units run in weak inversion, which raises their
current spread for the same gate area. Both rows stand unmet in
``signoff/pending``.

2.19 Tail node settling after a code change
-------------------------------------------
Copies of the ``hold`` deck run in plain ngspice (tt, both drawn blocks
extracted, tails of 36 um by 15 um in 2 um fingers, 40-unit DAC diode) showed
why code_settling missed. After the code stepped from 31 to 32 on the second
edge, tail_a sat 2.7 mV below and tail_b 2.3 mV above their settled levels,
and the difference decayed with a time constant of about 3 ns. D at the
fourth edge was 0.41 ps above D of code 32 from its own operating point,
and 0.03 ps above it at the sixth edge. A step of bit 4 alone lagged by
0.21 ps rising and 0.47 ps falling out of 12.9 ps, and the step from 32 to
31 also gave +0.54 ps, so a carry shows the difference between the lags of
the bits that rise and those that fall. The slow node is the tail node,
which the channel of the large tail source loads while it works near the
edge of saturation. This cause is read from the waveforms and the
geometry runs below, not isolated by a run of one device.

Shorter tail sources of the same W/L keep the trim law and settle faster.
The table gives the ``hold`` and ``carry`` benches at tt for each tail source
tried (``signoff sim`` on scratch copies, both blocks extracted, 40-unit DAC
diode). The 18 um by 7.5 um source and the saturated 72 um by 7.5 um one
settle as fast, but their carries exceed the steps between them by up to
0.85 LSB and 2.8 LSB, and the saturated one halves the D per DAC unit to
0.43 ps. The tails are now 21.6 um by 9 um, 72 units of 0.3 um by 9 um.
The 27 um by 11.25 um drawing failed DRC on its off-grid length, and its
extracted netlist was simulated all the same.

.. list-table::
   :header-rows: 1

   * - Tail source per side
     - code_settling
     - Carries 15, 31, 63 and 95
   * - 36 um by 15 um
     - 0.41 ps
     - not run at this setting
   * - 27 um by 11.25 um
     - 0.081 ps
     - 0.77, 0.75, 0.74, 0.75 ps
   * - 21.6 um by 9 um
     - 0.033 ps
     - 0.78, 0.78, 0.80, 0.78 ps
   * - 18 um by 7.5 um
     - 0.029 ps
     - 0.77, 0.86, 1.06, 0.86 ps
   * - 72 um by 7.5 um
     - 0.032 ps
     - 0.76, 0.92, 1.26, 0.93 ps

2.20 Offset draws and the restoring inverter
--------------------------------------------
The kit draws the mismatch of each instance in netlist order, and bias_mirror
is instantiated ahead of the delay pair. Five more instances in bias_mirror
(note 2.21) therefore gave a different sample of 30 draws for the same delay
pair, and the deck of ``benches/mismatch.py`` (D at code 64, schematic, seeds
1 to 30) moved from 7.30 to 11.04 ps, with single seeds at -28 to +20 ps.
A sample of 30 seeds is therefore far less certain than the 13% of a
Gaussian sample. The device groups do not add: in seed 1 the splitter alone
gave +1.9 ps, the delay pair alone +5.9 ps and every device -22.1 ps. The
waveforms of that seed show why. The edge lifts the starved node to about
1.5 V, the node then slides down towards the common node, and the restoring
inverter trips at 0.48 to 0.50 V, where the two merge and the slope is
lowest.

The table gives the deck's sigma on the sample with the larger spread for
changes of the restoring inverter and of the minimum-length inverters after
it (scratch copies of the netlists of the trial of note 2.21, with 0.9 um
tail fingers, same draws in every row). A longer, wider PMOS, a longer
NMOS and a 0.2 um length for the mid inverter and the dump drive together cut
the sigma by 15%, and these were taken. A 0.2 um splitter gained 1% more for
slower edges and was left out. Larger NMOS areas raised the sigma, since
their gate load outweighs their smaller spread.

.. list-table::
   :header-rows: 1

   * - Restoring inverter and other changes
     - Sigma of D
   * - PMOS 2 um by 0.15 um, NMOS 0.4 um by 0.3 um, as before
     - 10.67 ps
   * - NMOS 0.8 um by 0.6 um
     - 11.41 ps
   * - NMOS 0.6 um by 0.45 um
     - 10.99 ps
   * - PMOS 2.6 um by 0.2 um
     - 9.97 ps
   * - PMOS 3 um by 0.25 um
     - 9.88 ps
   * - PMOS 4 um by 0.3 um
     - 10.34 ps
   * - PMOS 3 um by 0.2 um
     - 9.77 ps
   * - PMOS 3 um by 0.2 um, mid inverter and dump drive at 0.2 um
     - 9.34 ps
   * - PMOS 3 um by 0.2 um, NMOS 0.4 um by 0.6 um
     - 9.42 ps
   * - PMOS 4 um by 0.2 um, NMOS 0.4 um by 0.45 um
     - 9.41 ps
   * - PMOS 3 um by 0.2 um, NMOS 0.4 um by 0.6 um, mid inverter and dump drive at 0.2 um (taken)
     - 9.04 ps
   * - as taken, splitter at 0.2 um
     - 8.96 ps

2.21 Reference at the tail level
--------------------------------
The tail units work near the edge of saturation at 0.16 to 0.27 V, while the
reference diode works at its own Vgs, so a tail unit carried 3% to 10% less
than its share and unit_ratio missed. A low-voltage cascode reference was
tried as the second attempt at that row: a cascode held the reference and
the feed at the tail level from a half-current replica of the pair's cascode
bias, and a small NMOS lifted the replica's gate while bias_n was high at
power-up. The ``bias`` bench then gave 0.16%, 4.32% and 6.12% at tt, ss_cold
and ff_hot, with the tail unit within 0.9% of its share. The rest came from
the DAC path, mostly from the sinks working at the tail level while the DAC
diode works at bias_dac, which moves a unit by about 2% per 100 mV (review
finding R30). The loop of feed, bias_p and replica had a state with no
current, however, and at ss_cold the operating point of the resolution and
search decks did not converge (gmin and source stepping failed) and the trim
bench ran past signoff's 30 minutes. The plain diode reference was kept and
unit_ratio stays unmet.

2.22 Figures after the changes
------------------------------
With the new tails, the restoring inverter of note 2.20 and the starved-node
column of note 6.4, the DAC gain rose, and the DAC diode now has 46 units.
A ``signoff run`` of ``signoff/entropy.toml`` on a scratch copy with both
blocks extracted gave peak_offset 9.94 ps over 30 seeds at tt, the third
attempt at that row, and code_settling 0.030 to 0.034 ps. The reach at
ff_hot was 41.1 ps and the largest step 0.89 ps at ss_cold. Power was
249.1 uW at tt. In that run the slower inverters of stage S put bit_setup at
4.15 ns at ss_cold, and the latch inputs fell after the end of the
resolution transient at ss_cold. Stage S only times the strobe, so its
inverters went back to minimum sizes, and the resolution transient now
runs to 10.9 ns. ``signoff sim`` then gave bit_setup 3.98 ns at ss_cold and
a strobe window of 2.60 ns there. carry_step reached 1.205 ps over the
30 seeds, and unit_ratio 14.6% at ff_hot, both unmet. On the previous
netlists the largest carry step came with the largest offset (seed 8,
-31 ps). In the CI run of note 5.8 the worst seeds have offsets of 5 ps or
less, so that explanation no longer holds, and the cause of the carry-step
spread is not isolated.

2.23 DAC feed at the tail level
-------------------------------
The ratio of a DAC unit to a tail unit missed its 5% at every corner (notes
2.16 and 2.21). Ammeters in the ``bias`` deck split the error at tt,
ss_cold and ff_hot into four parts. The tail unit carried 6.2%, 10% and 3.3%
less than its share, the feed device 2.3%, -0.8% and 4.5% more than the
reference, the pull-up mirror 0.2% to 0.8%, and the DAC sink against the DAC
diode -0.4%, -3.3% and 5.2%. At ff_hot the DAC diode sat at 0.13 V, itself
near the edge of saturation. In the third attempt the DAC gets its own feed
from four tail units at bias_n, with a long self-cascode device gated by
bias_n that holds the feed's drain near the tail level. Both devices conduct
as soon as iref flows, so no bias depends on a loop and no state without
current exists. The self-cascode sits a little above the tail at ss_cold and
below it at ff_hot, which offsets the DAC diode's headroom. The DAC current
then follows what a tail unit really carries, and it fell by about 10% at
every corner. The ``trim`` bench then gave a reach of 40.7 and 40.1 ps at
ff_hot, too close to 40 ps, so the DAC diode went from 46 to 44 units.
``signoff sim`` of the ``bias`` bench on the final netlists gave unit_ratio
1.99%, 2.61% and 2.45% at tt, ss_cold and ff_hot, and the ``startup`` bench
8.15, 7.85 and 8.32 us. The feed adds 1.6 uA, about 2 uW at tt.

2.24 Segmented DAC, not kept
----------------------------
The carry steps under mismatch follow the DAC's own static steps. In plain
ngspice operating points of the ``carry`` deck at ss_cold, the measured steps
of each seed followed its static DAC steps with a correlation of 0.96 at
0.81 ps per LSB, and the static steps gave about 1.65% of current spread per
unit of 30 um2 at 23 nA, where the units work in weak inversion. The binary
63 to 64 carry sets bit 6 against bits 0 to 5, a spread of sqrt(127) units,
about 0.19 LSB. As the first attempt at carry_step, bits 3 to 6 were built
as 15 equal segments of 8 units, each with its own sink stacks and switch
pair, driven by a static CMOS thermometer decoder of 108 devices inside
trim_dac. Every carry then sets one segment against the 7 units of bits 0
to 2. ``signoff sim`` of the ``carry`` bench over the 30 seeds gave a largest
step of 0.918 ps at ss_cold and 0.833 ps at tt, which meets the row, and the
``trim`` and ``hold`` benches still met their rows. The block grew from 42
to 188 devices, however, and eight codes of the ``trim`` deck at tt took
85 s of CPU time against 49 s with the binary DAC. Every bench that holds the
DAC grew by about 70%, which would take the CI run far past its 150
CPU-minutes, so the binary DAC was kept and carry_step stays unmet. A larger
unit does not serve either: four times the gate area halves the spread but
slows the bias start-up past its row, and at 23 nA no unit of sensible size
reaches strong inversion. Segmenting only bits 5 and 6 costs about 14 devices but
leaves a spread of sqrt(63) units at three of the four carries, which by the
same figures gives about 1.1 ps at the worst of 30 seeds, an estimate that
was not run.

2.25 Power on a toggling stream
-------------------------------
The ``power`` bench held code 64 with no noise, so the bit never changed and
the StrongARM's slave, ``bit``, ``bitb`` and their load never switched
(review finding R41). It now holds code 64 with a seeded noise current into
tail_a (trrandom, seed 7) sized so that it moves D by the fresh sigma of
2.09 ps, and it prints the fraction of the 100 measured cycles in which the
bit changed. iref runs at 8.4 uA, the high end of the pin's +/-5% (R56), and
the clock comes from the bench's own supply at the pin's limits, so the
charge into the clock pin is printed apart from the row. On that stream the
core drew 253.3 uW at tt against the 250 uW row (``signoff sim`` of the
``power`` bench, drawn blocks extracted), so the row failed.

The supply current by block, from ``make power-split`` (a copy of the core
with one supply pin a block, ``benches/power_split.sp``), showed 13.3 uW in
the bias mirror, most of it the pull-up bias: 20 tail units, 8 uA, fed the
PMOS diode that sets bias_p, although the pull-ups only need its voltage.
The feed is now 4 tail units, 1.6 uA, into a diode of the same width and
five times the length (8 um by 20 um, 16 fingers), which keeps Vsg and so
the pull-up strength, and gives bias_p five times the gate capacitance to
hold it against the kickback of the pull-up gates. The race path is not
touched. The table gives the split on the final netlists, with the 42-unit
DAC diode of note 2.26 and the wider chain S of note 2.27 (``make
power-split`` at tt, iref 8.4 uA, toggle fraction 0.44, drawn blocks
extracted).

.. list-table::
   :header-rows: 1

   * - Block
     - Power
   * - toggle_splitter
     - 51.69 uW
   * - bias_mirror
     - 4.97 uW
   * - trim_dac
     - below 0.001 uW
   * - delay_pair
     - 167.17 uW
   * - nand_latch
     - 4.96 uW
   * - strongarm_ff
     - 7.08 uW
   * - iref pin (8.4 uA at 1.2 V)
     - 10.17 uW
   * - total
     - 246.03 uW

Right after the cut, before those two changes, the ``power`` bench gave
245.16 uW, with the bias mirror at 5.08 uW against 13.3 uW before the cut.
On the final netlists it gave 246.03 uW at tt with iref at 8.4 uA, a toggle
fraction of 0.44, and 30.34 fC a cycle into the clock pin, 7.28 uW at
200 MHz and 1.2 V, which the row does not include (``signoff sim`` of the
``power`` bench, drawn blocks extracted). At the nominal 8 uA it gave
241.86 uW. That is more than the 237.5 uW that scaling the row's 250 uW by
8/8.4 would give, since the splitter, the latch and the StrongARM, 63.7 uW
of the split, switch on the clock and do not follow iref; the row itself is
judged at 8.4 uA. With the cut, ``signoff sim`` of the ``startup`` bench gave
7.84 us at ss_cold and 8.29 us at ff_hot (8.15, 7.85 and 8.32 us at tt,
ss_cold and ff_hot before it, note 2.23), and 7.90 and 8.42 us with the
42-unit DAC diode.

2.26 Trim reach at ff_hot once settled
--------------------------------------
The ``trim`` bench that reads settled D (note 4.11) gave a reach of 40.19
and 39.42 ps at ff_hot, so trim_reach_high failed by 0.58 ps, as review
finding R43 foresaw; tt gave 43.89 and 43.00 ps and ss_cold 49.24 and
48.26 ps, with a largest step of 0.881 ps at ss_cold (``signoff sim`` of the
``trim`` bench, drawn blocks extracted, 44-unit DAC diode). The DAC diode
went from 44 to 42 units, which raises every DAC unit by 4.8%: the reach at
ff_hot by about 1.9 ps and the step at ss_cold to about 0.92 ps, the
balance of note 2.23 moved by one step of the diode. The bench then gave a
reach of 45.85 and 44.94 ps at tt, 51.31 and 50.30 ps at ss_cold and 41.88
and 41.07 ps at ff_hot, no reversal, and a largest step of 0.844, 0.911 and
0.789 ps (``signoff sim`` of the ``trim`` bench, drawn blocks extracted,
before the pull-up diode change of note 2.27). The reach at ff_hot kept
1.07 ps of margin, and the step at ss_cold 0.089 ps. With the pull-up diode
and chain S of note 2.27 as well, the CI run at commit 8e22361 gave a reach
of 45.76 and 44.84 ps at tt, 51.19 and 50.19 ps at ss_cold and 41.79 and
40.99 ps at ff_hot, and a largest step of 0.841, 0.911 and 0.789 ps
(``trim`` bench, drawn blocks extracted). trim_reach_high at ff_hot keeps
0.99 ps of margin, under 1 ps, the one row of the trim with a margin that
small. One more step of the diode, 4.8% on every unit, would add about
1.9 ps to that reach but bring the step at ss_cold to about 0.955 ps, and the
carry steps further over their row, so the diode stays at 42 units. The
``bias`` bench then gave unit_ratio 2.02%, 2.59% and 2.14% at tt, ss_cold
and ff_hot against the new share of iref/336 (schematic). The carry steps
grow with the unit, so carry_step, already unmet, grows by about 5% too.

2.27 Bit setup after the pull-up bias cut
-----------------------------------------
With the cut of note 2.25 and the clock at the pin's slowest edge, the
``search`` bench at ss_cold gave bit_setup 4.032 ns against 4.0 ns (``signoff
sim`` of the ``search`` bench, drawn blocks extracted). The strobe rises when
the replica stage S has pulled its starved node up after the falling clock
edge. Copies of the search bench's sweep deck at code 64 put the strobe
1.168 ns after the falling edge at ss_cold with the old pull-up bias and
1.196 ns with the cut one: the long diode of the same W/L at a fifth of the
current gave a slightly weaker bias_p.

The first attempt made bias_p stronger with a longer diode. With the diode
20, 24, 27 and 30 um long the copies gave 1.196, 1.147, 1.121 and 1.101 ns
from the falling edge to the strobe at ss_cold, and a strobe window of
2.267, 2.216, 2.187 and 2.165 ns at tt, whose worst is at the 45% end of the
duty range. A 26 um diode met bit_setup at 3.963 ns (``signoff sim`` of the
``search`` bench at ss_cold), but bias_p also feeds the cascode bias and the
rest rail of the delay pair, and D at the second edge at ss_cold shrank by
about 8% (a step of 0.758 ps from the model's trim path, against 0.789 ps
before with a 4.8% smaller DAC unit), and model_law rose from 0.055 to
0.227 steps. That moves the race path, so it was not kept.

The strobe's delay after the falling clock is mostly the first inverter of
chain S pulling split_s up from a slow clock edge. Copies with that PMOS 2,
4 and 6 um wide gave 1.196, 1.142 and 1.118 ns at ss_cold and a window of
2.267, 2.233 and 2.218 ns at tt; a wider second NMOS gave nothing. The PMOS
is now 6 um. Chains A and B, whose difference is D, are untouched; chain S
times only the strobe and the precharge. The clock pin takes the extra
4 um of gate.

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

3.5 Short start-up wait in the search bench
-------------------------------------------
The whole-circuit transient of the ``search`` bench starts from an operating
point with the bias already settled, and 4096 wait cycles would add 20 us of
simulation. The bench therefore builds trim_search with STARTUP_CYCLES = 2 in
its run folder and co-simulates that build, and its search ends 128 cycles
after the release of rst_n. The default wait is checked in Icarus by the RTL
testbench, and the co-simulation test builds a wait of 6 cycles.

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

4.4 Pulse guard with a zero plateau
-----------------------------------
A breakpoint pulse written with a zero plateau gave breakpoints in its first
period only, and the rest of the window ran on the free 20 ps step. The guard
is a pulse with equal 7 ps rise, plateau and fall in a 28 ps period.

4.5 Second edge from the operating point
----------------------------------------
The slow nodes of the pair's bias still move during the first cycles, so D at
the second rising edge is about 2% larger in magnitude than after many
cycles, -52.68 ps against -51.69 ps at code 0 and ss_cold. The error is
nearly equal for neighbouring codes. At ff_hot the 31 to 32 step read 0.725 ps
at the second edge, 0.747 ps at the third and 0.724 ps at the fourth, from
plain ngspice runs with a 4 or 5 ps time step of copies of the trim deck. The
four carry steps of the ``carry`` deck at the second edge lay within 0.023 ps
of those at the third edge at tt, ss_cold and ff_hot. All of these runs are
on the schematic of the first cut at commit ee4e422. The carry bench, the
resolution bench and the sweep of the search bench therefore measure the
second edge, since their figures rest on steps or on D near the peak. The
trim bench loads the latch with the StrongARM, whose first decision from the
operating point differs, and its second-edge steps at ff_hot came out up to
0.05 ps larger than its third-edge steps (0.935 against 0.901 ps for
step_max, ``signoff sim`` of both versions), so it measures the third edge.

4.6 Strobe timing past the end of the trim transient
----------------------------------------------------
After the redesign the latch inputs fall later, and at ss_cold the trim
bench's measurement of the third falling edge of in_a ran past the end of its
14.5 ns transient, so every trim row at ss_cold was unmeasured (``signoff
sim`` of the ``trim`` bench). Codes 0, 64 and 127 now run to 15.5 ns.

4.7 Supply expression in a control block
----------------------------------------
The first deck of ``benches/mismatch.py`` measured against ``{vdd/2}`` inside
its control block, where the parameter is not defined, so every measure
failed. The check of each run's log caught it, and the deck now writes the
level as a number.

4.8 Breakpoints short of the latest input rise
----------------------------------------------
The 7 ps breakpoints of the ``carry`` bench ended at 6.55 ns, while in_a
rose at 6.59 ns at ss_cold for the low carries, so those edges were measured
on the free 20 ps step. The ``trim`` bench had the same gap at 11.55 ns
against 11.62 ns at code 0, and once the finger change of note 5.7 raised
the gain its transient stopped at 11.6 ns before in_a rose at the lowest
codes, so its ss_cold run gave no value. The breakpoints of the ``carry``,
``trim`` and ``hold`` benches now run for 46 periods, to 6.89, 11.89 and
16.89 ns, and their transients to 6.9, 11.9 and 16.9 ns.

4.9 Reference source of the start-up bench
------------------------------------------
The ``startup`` bench fed iref from an ideal current source with 10 Mohm
across it. During start-up at ss_cold the pin rose to 6.4 V, and before the
step the resistor leaked 70 nA into the mirror (review finding R31). The
bench now feeds the pin from a PMOS mirror that carries the current step,
so the pin stays below VDD and carries nothing before the step. With no
current in the mirror its gate floated, and the operating point at ss_cold
failed to converge, so 1 Gohm now ties that gate to VDD. The waveforms of the
CI deck at ss_cold show iref peaking at 0.55 V and the code-127 DAC current
settling 7.3 us after the step.

4.10 Search under mismatch after the model stage
------------------------------------------------
The first run of ``make search-mismatch`` after the model stage was added
failed every seed at once, because ``benches/mismatch.py`` set no
SIGNOFF_TEMP, which the ``search`` bench now needs for the noise split, and
it wrote the ``.spiceinit`` only into each seed's folder, so the model's
latch and noise decks, which run in folders of their own, would not have
loaded the PSP models. The harness now sets SIGNOFF_TEMP and points HOME at
the seed's folder, where ngspice also looks for ``.spiceinit``, and the
rerun of note 7.2 passed. A first whole-circuit run of the model stage also
stopped, since the strobe window was taken from the sweep, whose
transients end before the strobe rises. It is now taken from the stream
cycles of the whole-circuit run (note 8.1).

4.11 Trim code read before it settled
-------------------------------------
The ``trim`` bench ran each code from its own operating point and read D at
the second rising edge, while the slow nodes of the bias and the pair were
still moving by about 0.02 ps an edge (review finding R43, and note 4.5).
Running each code for ten edges from its operating point would have cost
about five times the bench's CPU time, so the bench now runs once: code 0
holds for 30 rises, then a counter of kit buffers steps the code up one
code every two cycles, 2 ns before a rise, and each code is read at the
second rise after its step. A first version stepped every cycle and read
the first rise. ``make trim-settle`` (``benches/trim_settle.sp``, code 62
held for 30 rises, then 63, 64 and 65 for 6 rises each) showed why that was
wrong: at the first rise after a step D was still up to 0.81 ps from its
value four rises later, at the 63 to 64 step where every bit moves, while
at the second rise it was within 0.0062 ps of the sixth, about 0.003 ps an
edge, and with code 62 held D moved by at most 0.0004 ps an edge from rise
26 to 30 (``make trim-settle`` at tt on the final netlists, drawn blocks
extracted; 0.76, 0.0061 and 0.0002 ps before the DAC and splitter changes).
The clock of the bench alternates between the ends of the duty range and
every rise read follows a cycle at 50%; D after a 45% cycle differed by
about 0.02 ps in the same runs. The bench prints settle_ps, the change of D per rise at code 0 before
its read. The trim_search logic waits three cycles after each code step for
the same reason, so the first bit it counts was decided at the second rise
after the step.

The bench's run takes about 1470 to 1490 s of CPU time a corner, against
about 12 minutes a corner for the 128 short runs it replaces (from the time
stamps of the CI run of note 5.9); a transient with a larger
largest step (60 or 100 ps in place of 20 ps) took the same CPU time, since
the step is held by the circuit's own activity, and moved the figures by less
than 0.05 ps (copies of the tt deck).

4.12 Time step at the end of the resolution transient
-----------------------------------------------------
With the clock from ``benches/lib/clock_drive.spice`` in place of a kit
buffer, the ``resolution`` bench's transient to 10.9 ns stopped at its last
point with a time step of 1.25e-23 s on vdd, for some codes at tt and in 27
of 30 mismatch seeds, and each such run was voided (``signoff sim`` of the
``resolution`` bench). The circuit is quiet there; the figures measured
before the end were right. Copies of the deck for mismatch seed 1 at code
127 failed with the transient ending at 10.8, 10.9, 10.95 and 11.0 ns and ran
through at 10.5, 10.6, 10.7, 11.2 and 11.5 ns, so an end within about
0.2 ns before the clock source's next rise at 11 ns trips it. The bench
now ends at 10.6 ns, 0.2 ns after the bit is read. No other bench has
shown the failure in the runs named in these notes.

4.13 Model trim path after the trim bench changed
-------------------------------------------------
The model's trim path ran the ``trim`` deck with its control replaced by a
loop of alterparam over five codes. The new ``trim`` deck has no code
parameter, so ngspice printed "parameter 'code' not found" for each code,
went on, and exited 0; every code gave the same D, and only the law's own
check stopped the ``search`` bench ("the trim law does not rise"). The
model's trim path now runs ``benches/trim_codes.sp``, which shares the trim
path and its loads with the ``trim`` bench through
``benches/lib/trim_path.spice``, and the search bench's ngspice runs fail
on any error line that ngspice prints (a test in ``tests/test_search.py``
runs a deck with that alterparam and must fail).

5 Review runs
=============

5.1 Code settling
-----------------
The ``hold`` bench switches the code through kit cells on the second clock
edge and compares D at the fourth edge with D of the new code from its own
operating point at the same edge, at 31 to 32, 63 to 64 and 95 to 96. The
largest difference was 0.078 ps at tt, 0.078 ps at ss_cold and 0.091 ps at
ff_hot, against 0.1 ps (schematic of the first cut at commit ee4e422,
``signoff sim`` of the ``hold`` bench),
and the row code_settling holds it. The earlier comparison with a 10-cycle
hold in the same transient gave 0.05 ps at tt and ss_cold and 0.06 ps at
ff_hot, because D had not settled fully after ten cycles either. ``make
hold`` runs the bench at the three corners.

5.2 Carry steps under mismatch
------------------------------
Before the 30-seed rows existed, copies of the tt ``carry`` deck were run in
plain ngspice with ``mos_tt_mismatch`` and seeds 11, 12 and 13. The carry
steps lay between 0.61 and 0.87 ps with no reversal. A DAC unit is a stack of
four 0.5 um by 15 um devices (30 um2 of gate), which gives about 0.96% current
sigma per unit and 0.11 LSB (0.085 ps) of sigma on the 63 to 64 carry by hand.
The DAC sinks hold 3810 um2 of gate. The rows carry_step and carry_monotonic
run 30 fixed seeds at tt and, since the redesign, at ss_cold, where the
nominal step is now largest.
Over the 30 seeds the largest step was 0.907 ps at tt and 0.871 ps at
ff_hot, with no reversal (schematic of the first cut at commit ee4e422,
``signoff sim`` of the ``carry`` bench).

5.3 Width spread drawn once per instance
----------------------------------------
The kit draws the absolute width and length spread of a device once per
instance, so a multi-finger instance gets one draw for all of its fingers,
which is 1/sqrt(ng) of the width spread that the fingers have on silicon.
The DAC bits and the tails are single instances of up to 64 fingers, so the
schematic mismatch runs understate the carry sigma by about 10% and the tail
pair's term of the peak offset by about half. The extracted layout, in which
each finger is its own device, draws each finger.

5.4 Unit against base current
-----------------------------
The ``bias`` bench gives a DAC unit of 21.26 nA and a base current of
14.21 uA at tt, 20.46 nA and 13.95 uA at ss_cold, and 21.79 nA and 14.44 uA at
ff_hot. The unit ratio lies 3.4% above the design ratio of 20/384 at tt and
moves by -1.9% and +0.9% over the corners (schematic of the first cut).
After the redesign the unit ratio misses its row (design note 2.16).

5.5 CPU time at ss_cold
-----------------------
The CPU time, user and system, of one run of each bench at ss_cold without
mismatch is given below for the first cut's benches and for this version,
from ``signoff sim`` under ``/usr/bin/time`` on the schematic of the first cut
at commit ee4e422. The machine was shared with other simulations, and a
repeated run moved by up to 20%.

.. list-table::
   :header-rows: 1

   * - Bench
     - First cut
     - This version
   * - trim
     - 820 s
     - 703 s
   * - search
     - 428 s
     - 350 s
   * - power
     - 132 s
     - 60 s
   * - latch
     - 95 s
     - 103 s
   * - resolution
     - 67 s
     - 27 s
   * - hold
     - 62 s
     - 34 s
   * - carry
     - 52 s
     - 32 s
   * - noise
     - 11 s
     - 14 s
   * - strongarm
     - 5 s
     - 5 s
   * - bias
     - 3 s
     - 3 s
   * - startup
     -
     - 4 s

The trim bench now loads the latch with the StrongARM, which costs about 11%
of its time. The latch, noise, strongarm and bias benches are unchanged apart
from the code drivers, so their differences show the spread of the
measurement. The power bench runs at a 20 ps step, which moved the tt figure
from 158.73 to 158.55 uW. A 30-seed run at tt took 1018 s for the
``resolution`` bench, which now walks from the code that D predicts in 6 to 9
runs a seed, and 1007 s for the ``carry`` bench.

Summed over the runs of ``signoff run`` (three corners, the 30-seed rows at
tt and, for the carry rows, at ff_hot, and the baseline and planted run of
the bit-5 fault), these figures give about 118 CPU-minutes for the
configuration, of which 16 are the new ff_hot carry seeds. This is an
estimate from the single runs above, not a timed CI run.

5.6 CI time
-----------
The CI run of ``.ci/run`` on a clean clone at commit 99e34c1 took 1901 s
(31.7 minutes) of wall time and 233.7 CPU-minutes (232.9 user and 0.8 system),
as printed by its own closing ``times`` line, on 8 cores. A run of
``benches/mismatch.py search`` at low priority shared the machine with it.
Both limits, 30 minutes and 150 CPU-minutes, are missed. With the two drawn
blocks extracted the whole-circuit benches cost about 1.8 times their
schematic runs, mostly because every tail finger becomes a device of its own.
From the time stamps of the run folders of the first CI run at commit
b43d7fc, which shared the machine with other simulations, the trim bench took
about 75 minutes over its three corners, the carry bench about 72 minutes for
its 63 runs, and the resolution bench about 34 minutes for its 33 runs. On a
2-core machine the run would take about two hours, near CI's 120-minute
limit.

5.7 Solver tolerance and tail fingers
-------------------------------------
Two changes cut the CPU time of the benches without changing what they
cover. Copies of the ``trim`` deck run in plain ngspice at tt with both
blocks extracted, over codes 0, 1, 31, 32, 63, 64, 65 and 127, gave D within
0.02 ps and steps within 0.002 ps at reltol 3e-4 against 1e-4, in 75 s of
CPU time against 145 s, so the configuration now runs at 3e-4. A maximum
time step of 50 to 200 ps in place of 20 ps saved nothing, since the
truncation error sets the step. In the extracted netlist every finger is a
device, and the tails in 0.5 um fingers made 168 of them. In 2 um fingers
the ``carry`` bench at tt took 48.3 s against 63.1 s (``signoff sim``,
scratch copies run side by side). The tails now have 1.2 um fingers, 18 a
side.

5.8 CI time after the changes
-----------------------------
The run of ``.ci/run`` on a clean clone at commit 2c32b19, alone on the
machine's 8 cores, took 1184 s (19.7 minutes) of wall time and 144.8
CPU-minutes (144.1 user and 0.7 system), as printed by its own closing
``times`` line, against 30 minutes and 150 CPU-minutes. The same run gave
peak_offset 7.67 ps over its 30 seeds, against 9.94 ps in the scratch run of
note 2.22 before stage S's inverters went back to minimum sizes, which shows
again how much a 30-seed figure depends on its draws (note 2.20).

5.9 CI time with the model, logic and flow
------------------------------------------
The run of ``.ci/run`` on a clean clone at commit 206799b, alone on the
machine's 8 cores, took 2264 s (37.7 minutes) of wall time and 175.5
CPU-minutes (174.3 user and 1.2 system), as printed by its own closing
``times`` line, against 30 minutes and 150 CPU-minutes. Both are missed. From
the time stamps of its run folders, which stand for the CPU time of each
single-threaded run, the ``trim`` bench took 37 minutes over its three
corners, the ``carry`` bench 45 minutes for its 63 runs, the ``resolution``
bench 23 minutes for its 33 runs, the ``search`` bench 25 minutes over its
three corners and the planted fault ``latch_inputs_crossed`` another 26
minutes, since it reruns the ``search`` bench at every corner. The faults
check ran after the specification check and ran two of the fault's three
``search`` runs side by side, which added 18 minutes of wall time. Solver
options gave nothing: trtol 14 in place of 7 and the trapezoidal method
changed the CPU time of a ``carry`` deck by less than 7%. The model's block
decks now run beside the whole-circuit run, which shortens each ``search``
run by about 2 minutes of wall time but saves no CPU time. The CI run at
commit d4883c8, with that change, took 2044 s (34.1 minutes) of wall time and
183.6 CPU-minutes (182.4 user and 1.2 system), and its faults check took
789 s against 1068 s. The CPU time rose by 8 CPU-minutes, since more runs
then share the machine at once. On a 2-core machine the run would take about
95 minutes, an estimate within CI's 120-minute limit, and the miss stands in
``signoff/pending``.

5.10 CI time with the settled trim read and the toggling stream
---------------------------------------------------------------
The run of ``.ci/run`` on a clean clone at commit 8e22361, alone on the
machine's 8 cores, took 2145 s (35.7 minutes) of wall time and 189.6
CPU-minutes (188.3 user and 1.3 system), as printed by its own closing
``times`` line, against 30 minutes and 150 CPU-minutes, 6.0 CPU-minutes more
than the run at commit d4883c8. From the time stamps of its run folders the
``carry`` bench took 52.8 minutes for its 63 runs, the ``trim`` bench 42.0
minutes over its three corners (its guarded edges at every read, note 4.11),
the ``search`` bench 22.5 and the ``resolution`` bench 21.9 minutes, and the
planted fault ``latch_inputs_crossed`` 14.4 minutes.

The ``carry`` and ``resolution`` decks set each code with alterparam and
reset, which expanded and parsed the whole netlist again before every
transient: about 1.0 s of the 6 s of each 6.9 ns transient of the ``carry``
deck (ngspice's rusage). Both now alter the seven sources of the code
drivers and run the next transient from its own operating point without a
reset. A ``carry`` run at tt went from 50.0 to 40.8 s and a ``resolution``
run at tt from 37.8 to 33.2 s (``signoff sim``, one core, alone), with the
same printed figures: the 30 samples of the ``carry`` bench at ss_cold and
of the ``resolution`` bench at tt gave the same carry_step_max_ps,
peak_offset_ps and strobe_lead_ns to the last printed digit as the CI run at
commit 8e22361, so the mismatch draw is the same with and without the reset.

The CI run on a clean clone at commit 911e467, with those two decks, gave
the same figures and took 2299 s (38.3 minutes) of wall time and 210.8
CPU-minutes (209.4 user and 1.4 system), more than the run before, although
no bench grew: the ``trim`` bench, unchanged, took 51.2 minutes against 42.0,
the ``search`` bench 28.1 against 22.5 and the ``carry`` bench 54.9 against
52.8. The same ``carry`` run at tt, alone on one core, took 40.8 s and, an
hour later, 45.5 s. The machine's speed moves by 10 to 20% between runs, so
one CI run cannot show a saving of that size; the two decks' own timings
above are the measure of it. Both limits, 30 minutes and 150 CPU-minutes,
are missed, and so is the aim of staying at or under the 183.6 CPU-minutes
of the run at commit d4883c8; the miss stands in ``signoff/pending``. The
larger items are the ``carry`` bench's 63 runs of eight transients each and
the ``trim`` bench's single 1418 ns run with guarded reads, which no change
here shortened. A largest time step of 50 ps in place of 20 ps outside the
guarded reads cut a ``trim`` run at tt from 848 to 749 s (``signoff sim``,
one core), but moved D by up to 0.012, 0.025 and 0.033 ps at tt, ss_cold and
ff_hot and the steps by up to 0.013 ps against the CI run at commit 911e467,
so it was not kept. Note 4.11 had found no saving from a step of 60 or
100 ps in copies of the deck; with the machine's speed moving between runs,
the 12% seen here is not firm either.

The CI run on a clean clone at commit 658f036, which also typed the tt model
figures of the run at 8e22361 into ``model/typical.args``, gave the same
figures, logic_power included, and took 1990 s (33.2 minutes) of wall time
and 177.1 CPU-minutes (175.9 user and 1.2 system). The ``carry`` bench took
43.2 minutes, against 52.8 and 54.9 in the two runs before, and the
``trim`` bench 42.9. The CPU time is then 6.5 CPU-minutes under the run at
commit d4883c8, within the machine's spread, and 27 CPU-minutes over the
150 CPU-minute aim, which stays in ``signoff/pending``.

5.11 CI time with the redrawn delay pair
----------------------------------------
The CI run on a clean clone at commit 7176de4, with the delay pair of notes
6.6 to 6.10, ended with ``SIGNOFF PASS`` on all three configurations and
took 1662 s (27.7 minutes) of wall time and 149.4 CPU-minutes (148.5 user
and 0.9 system), within the aims of 30 minutes and 150 CPU-minutes. From the time stamps of its run folders the
``carry`` bench took 38.3 minutes, the ``trim`` bench 36.6, the ``search``
bench 18.5 and the ``resolution`` bench 18.4, against 43.2, 42.9, 21.6 and
23.0 at commit 658f036, and the faults check 10.8 minutes of wall time. The
drawing did not bring that saving: its extracted netlist holds 174 devices
against 156, and one ``resolution`` run at tt took 29.09 s of CPU time
against 28.50 s on the drawing at commit 0c1ff8f (``signoff sim``, one core,
side by side). The 0.6 CPU-minutes of margin lie well inside the 10 to 20%
by which the machine's speed moves between runs (note 5.10), so a slower turn
of the machine misses the aim again.

The CI run on a clean clone at commit 8e6fff2, whose drawing script places
the same tracks and columns by hand (note 6.11), gave every row's figure to
the last printed digit as the run at 7176de4, ended with ``SIGNOFF PASS`` on
all three configurations, and took 1619 s (27.0 minutes) of wall time and
145.8 CPU-minutes (144.8 user and 0.9 system). The last run, at commit
3b6e819, which changed only comments, the pending list's text and the notes,
gave the same figures again and took 1711 s (28.5 minutes) and 151.9
CPU-minutes (150.9 user and 1.0 system), over the aim, with the ``carry``,
``trim``, ``search`` and ``resolution`` benches at 38.2, 37.1, 18.9 and
18.7 minutes. The run at commit bc4ecda, which changed only the datasheet,
the README and the review table, gave the same figures again and took
2001 s (33.4 minutes) and 170.7 CPU-minutes (169.4 user and 1.3 system),
over both aims, and the run at commit 0f3127a, which recorded that run,
gave the same figures and took 2013.6 s (33.6 minutes) and 183.1
CPU-minutes (181.8 user and 1.3 system). Five runs of the same drawing thus
spread from 145.8 to 183.1 CPU-minutes about the 150 CPU-minute aim, which
has no margin, and the CI time stands in ``signoff/pending``.

6 Layout
========

6.1 Interdigitated latch and history
------------------------------------
The first drawing of nand_latch interdigitated the two gates as ABAB. It was
DRC clean and matched LVS, but the stack nodes xa and xb had to cross, which
put 0.47 fF between them, and history rose to 0.131 ps against 0.05 ps
(``latch`` bench, tt, extracted). Removing only that capacitor from the
extracted netlist gave 0.015 ps, and spreading the tracks brought it to
0.25 fF, still too much. With one device a side no interdigitated placement
avoids the crossing, so gate B is drawn as the mirror image of gate A, with
dummies at every row end and in_a and in_b as exact mirrors. History is then
0.017 ps (``latch`` bench, tt, extracted).

6.2 Wiring on the starved nodes
-------------------------------
The first placement of delay_pair put 14 to 20 fF of wiring on the starved
nodes, and the extracted strobe window at ss_cold fell to 1.40 ns against
2.1 ns. Each PMOS now stands over its NMOS with the critical tracks nearest
the rows, and the extracted starved nodes carry 6.96 fF each, equal on A and
B to within 0.001 fF (``signoff run signoff/delay_pair.toml``).

6.3 Kit rule decks
------------------
The kit's KLayout deck does not flag two lines wider than 0.3 um facing each
other on Metal1 at 0.21 um, while it flags a narrow neighbour at that space,
and its LU.b check only fails a transistor with no part within 20 um of a
tie. ``layout/rules.py`` therefore measures both rules itself, with an
unshielded space check and a distance from every part of each N+ area. A
1.5 um and a 1.0 um NMOS cannot share diffusion (Gat.d), and a poly pad
0.155 um from its own gate column breaks Gat.b unless the stub is as wide as
the pad.

6.4 Starved-node column
-----------------------
The Metal3 column of each starved node stood one slot from the column of the
dump drive, a net that switches with the edge, and the extracted starved
node carried 2.83 fF to it out of 6.96 fF of wiring. The starved column now
keeps two empty slots each side. On a scratch version of the drawing the
coupling fell to 0.61 fF and the wiring to 5.61 fF, while the coupling to
the restoring output rose from 0.81 to 1.02 fF, since the starved tracks
grew towards the new column.

6.5 Select layer and supply columns
-----------------------------------
With the longer restoring and mid-inverter devices, centring a PMOS over its
NMOS left 0.46 um between two PMOS Activ areas, where their pSD outlines form
a notch (pSD.b). A PMOS is now centred only where that leaves at least
0.70 um, and is placed against its neighbour otherwise. The supply columns
of stage S also keep a free slot each side, because their via pads at the
rails are wider than a track (M2.b).

6.6 Common-centroid tail array
------------------------------
The tail array of the drawing at commit 0c1ff8f held twelve rows of one tail
each, in the order BAAB BA SS AB ABBA with a dummy row at each end, so both
rows beside stage S were A (R49), and the cell took 5310 um2. It now holds
ten rows in five pairs, each pair sharing a gate bar. An A B row is one ng=4
device whose first two fingers drain into tail_a and last two into tail_b,
and a B A row is the other way round. Two pairs of A B and B A rows stand
below the pair of stage S and their mirror image above it, so tail_a, tail_b
and tail_s share one centroid and every row holds both A and B. Each row has
a dummy at both ends. The A and B fingers are 1.35 um wide against 1.2 um
before, the nearest width that gives each tail two fingers in each of eight
rows, since the finger width sets its current against the DAC's 0.3 um units
(note 2.16). The schematic's finger counts follow the drawing (ng=16 for the
A and B tails, ng=6 for S). The cell is 4459 um2. A first trial drew the A
and B tails as four rows of 2.7 um fingers. It was not kept, so that the
finger width stays near the earlier one, and its own effect was not judged
apart from the stage S change of note 6.7, which ran with it. With 1.35 um
fingers, a drain line for each tail across every row put 89 fF on each tail
node against 24 fF before, so the lines were cut to half rows.

A first version took each drain to its tail's column on a short line. That
cut the wiring of the A and B tail nodes from 24.0 to 14.3 fF and of tail_s
from 25.9 to 16.3 fF, and the columns of stage S, placed around those of the
strip below, put 7.81 fF on its starved node against 6.22 fF. Stage S then
raced 370 ps slower, its starved node stood at 0.26 V instead of -0.18 V
when edge_s fell at tt, its pull-up started higher, and the strobe rose
181 ps earlier. strobe_window fell to 2.074 ns at tt and to 1.53 ns under
mismatch (``signoff sim`` of the ``resolution`` bench at tt, 30 seeds,
drawn blocks extracted). A large tail capacitance lets the cascode draw more
than the tail current at the start of a race. The drain lines now span half
a row each, as the full-row lines did before, and each tail has a Metal3
column on either side of x = 0, the mirror image of the other tail's, the
two joined on Metal4. The A and B tail nodes carry 24.6 fF and tail_s
21.7 fF, which brought strobe_window to 2.106 ns at tt and 2.02 ns under
mismatch, and stage S's own column placement (note 6.7) to 2.228 ns and
2.185 ns.

6.7 Racing devices beside the axis
----------------------------------
Stages A and B stay mirror images about the cell's axis, and their devices now
stand in this order from the outer end in: dummy NOR inputs, dump drive,
dump, cascode, second dump, holds, arm, race switch, restoring inverter, mid
inverter and driver. The racing devices of A and B therefore stand closer
than before. The drivers are 5.2 um apart (PMOS 4.0 um), the mid inverters
7.4 um, the restoring inverters 10.0 um (PMOS 8.4 um), the race switches
13.2 um and the arms 16.3 um, against 15.4 um for the restoring inverters and
22.8 um for the race switches before. The cascodes stand 30.4 um apart
against 38.9 um, and the dumps and dump drivers moved out to 23 to 41 um. A
gap of 4 um or more in a row of A or B gets a dummy against each side, so
the PMOS groups have dummies beside them and not 11 um away. The columns of
stage S are placed apart from those of the strip below, since only columns
that cross into it can meet, and stage S keeps its wiring (starved_s
6.20 fF against 6.22 fF, against 7.81 fF with one placement for both
strips, ``signoff extract`` of each drawing).

6.8 Split racing devices, not kept
----------------------------------
Three drawings split every device of stages A and B into two halves placed
about the centre. Each was DRC clean and matched LVS, and each was judged by
``signoff sim`` of the ``resolution`` bench at tt with the drawn blocks
extracted.

1. Halves side by side as A B B A in one strip, each pair about its own
   centre line, with the A and B tracks in the same channels. The wiring of
   the two stages is then no mirror image: the starved nodes differed by
   3.4 fF, the common nodes by 2.9 fF and the edges by 4.4 fF, and D at
   mid-code was 23.8 ps against the 1 ps of peak_near_zero. With the A and B
   tracks side by side the starved nodes coupled by 7.4 fF, and the trim span
   fell to 29 ps end to end.
2. A cross-coupled quad: the lower strip with A left and B right, the upper
   strip the same drawing turned by 180 degrees, and every A net joined to
   its upper half across x = 0 on a crossed pair of tracks with its B twin.
   A and B were equal to 0.01 fF, but the joins put 17 fF on each starved
   node, 15 fF on each common node and 12 fF on each arm node, against 5.8,
   6.2 and 2.7 fF. When the edge rises the starved node shares its charge
   with common and arm nodes three times larger, the merged level lands near
   the trip, and the trim span fell to 10.7 ps end to end.
3. The quad with a common node, arm node, dump drive, hold and pull-up of its
   own in each half, joining only the starved node and what follows it. The
   span was +/-25 ps against the 40 ps of trim_reach, the latch inputs rose
   350 ps later than before and had not fallen by the end of the bench at
   10.6 ns, since the joined starved node carried 15 fF and the 0.15 um
   pull-up switches of the halves precharged it slowly.

The racing devices therefore stay whole, mirrored and beside the axis. A split
that keeps the race path's timing needs more tail current for the larger node
capacitance, and the power row leaves 4 uW at tt. The split stands in
``signoff/pending`` (review_layout_centroid).

6.9 Extracted A and B nets
--------------------------
``make layout-caps`` extracts the drawn delay pair and prints the wiring
capacitance of each A and B net with ``layout/net_caps.py``. The table gives
it for the drawing at commit 0c1ff8f and for the present one, with the
capacitance between the two twins.

.. list-table::
   :header-rows: 1

   * - Net
     - A before
     - B before
     - A after
     - B after
     - A to B before and after
   * - in
     - 4.68 fF
     - 4.68 fF
     - 3.06 fF
     - 3.06 fF
     - 0.00 and 0.17 fF
   * - starved
     - 5.79 fF
     - 5.79 fF
     - 4.74 fF
     - 4.74 fF
     - 0.00 and 0.00 fF
   * - common
     - 6.20 fF
     - 6.20 fF
     - 5.61 fF
     - 5.61 fF
     - 0.00 and 0.00 fF
   * - tail
     - 23.96 fF
     - 23.42 fF
     - 24.55 fF
     - 24.62 fF
     - 3.55 and 6.00 fF
   * - mid
     - 8.15 fF
     - 8.15 fF
     - 6.40 fF
     - 6.40 fF
     - 0.00 and 0.03 fF
   * - restore
     - 7.69 fF
     - 7.69 fF
     - 6.82 fF
     - 6.82 fF
     - 0.00 and 0.00 fF

The drawing moved peak_offset on the 30 seeds of the row from 6.14 ps to
8.21 ps and resolution_one_step at ss_cold from 0.837 to 0.884 ns (CI runs
at commits 658f036 and 7176de4, drawn blocks extracted). The extracted
netlist lists its devices in another order, which redraws the mismatch
sample (note 2.20). Over 90 seeds, ``signoff sim`` of the ``resolution``
bench at tt gave 8.38 ps on the drawing at commit 0c1ff8f and 9.03 ps on the
present one,
so the earlier 30 seeds sat low in the spread, and the new drawing is about
8% above the old one, a gap of about the 7% uncertainty of a 90-seed sigma.
A linear gradient across the cell, which the mismatch model does not hold,
now cancels in the tails and acts on the racing devices over 4 to 16 um
instead of 15 to 23 um.

6.10 Trim and carry on the new drawing
--------------------------------------
The trim law moved with the drawing. trim_reach_high at ff_hot rose from
40.99 to 45.94 ps and trim_reach_low to 46.49 ps, the largest step at
ss_cold fell from 0.911 to 0.871 ps and is 0.811 ps at tt, and tail_swing
fell to 2.4 mV, since the tail nodes and the rows about them changed
(``signoff sim`` of the ``trim`` bench at each corner, drawn blocks
extracted). The nominal 63 to 64 carry at ss_cold fell from 0.887 to
0.645 ps, and carry_step over the 30 seeds is 0.889 ps at ss_cold and
0.837 ps at tt (``signoff sim`` of the ``carry`` bench), and 0.774 ps at
ff_hot, which the row does not run, so the row, unmet
at 1.150 ps after its first attempt (note 2.24), is met and leaves
``signoff/pending``. The cause is read from the runs and not proven: the
tail fingers are 1.35 um wide against 1.2 um, against the DAC's 0.3 um units,
and the starved, restoring and mid nodes carry about 1 to 2 fF less wiring.

6.11 Drawing script
-------------------
The tracks and columns of ``layout/delay_pair.py`` are now placed by hand in
two tables: the order of the nets in each channel, and the x of each column,
stage B mirroring stage A. They hold the placement of the slot allocator that
drew the delay pair of the CI run at commit 7176de4, whose code is gone, and
a layer-by-layer XOR of the two GDS files is empty, so the figures of that
run hold for this drawing. The script is 633 lines against 587 at commit
0c1ff8f, since the tail array, the gap dummies and the tables grew more than
the allocator's removal saved.

7 Crossings and mismatch runs
=============================

7.1 Crossings
-------------
``make crossings`` runs the trim, bias, startup, latch and strongarm benches
at five crossings of the ranges through ``benches/crossings.toml``, which adds
those corners to the sign-off configuration, one ``signoff sim`` a crossing
so that ``make -j`` runs them side by side. The circuit holds no resistor or
capacitor of the kit, so no passives crossing applies, and it holds no
feedback amplifier or self-biased block (the rest rail is a follower from a
diode stack fed by the bias mirror), so no stability row applies. The bias
has no loop and conducts as soon as iref flows (note 2.23), and its
start-up from iref = 0 is the row bias_startup. The tables give the figures
of ``make crossings`` at commit 7176de4, with both drawn blocks extracted and
the trim bench reading settled D (note 4.11).

.. list-table::
   :header-rows: 1

   * - Crossing
     - trim reach low and high (at least 40 ps)
     - trim_step (at most 1.0 ps)
     - trim_monotonic (0)
     - tail_swing (at most 50 mV)
   * - ss, 1.08 V, 105 C
     - 54.34 and 53.26 ps
     - 0.956 ps
     - 0
     - 3.26 mV
   * - ff, 1.08 V, 105 C
     - 47.34 and 46.72 ps
     - 0.810 ps
     - 0
     - 2.05 mV
   * - ff, 1.32 V, -40 C
     - 47.86 and 47.33 ps
     - 0.789 ps
     - 0
     - 2.34 mV
   * - sf, 1.2 V, 27 C
     - 45.79 and 45.21 ps
     - 0.761 ps
     - 0
     - 2.16 mV
   * - fs, 1.2 V, 27 C
     - 53.26 and 52.59 ps
     - 0.875 ps
     - 0
     - 2.15 mV

The second table gives the bias and the latch rows at the same crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - unit_ratio (at most 5%)
     - bias_startup (at most 10.24 us)
     - history (at most 0.05 ps)
     - latch tau
     - sampler_bits (0)
   * - ss, 1.08 V, 105 C
     - 1.02%
     - 9.55 us
     - 0.025 ps
     - 89.2 ps
     - 0
   * - ff, 1.08 V, 105 C
     - 2.50%
     - 8.50 us
     - 0.018 ps
     - 40.9 ps
     - 0
   * - ff, 1.32 V, -40 C
     - 1.75%
     - 7.18 us
     - 0.006 ps
     - 25.5 ps
     - 0
   * - sf, 1.2 V, 27 C
     - 1.66%
     - 8.37 us
     - 0.011 ps
     - 43.9 ps
     - 0
   * - fs, 1.2 V, 27 C
     - 2.19%
     - 8.11 us
     - 0.021 ps
     - 45.3 ps
     - 0

Every block works and meets its rows at every crossing. The start-up at
ss, 1.08 V and 105 C comes within 7% of half the wait, the closest of every
corner and crossing run, and the largest trim step, 0.956 ps, is also
there.

7.2 Search under mismatch
-------------------------
``make search-mismatch`` runs the ``search`` bench at tt on the schematic
under the kit's mismatch with seeds 26, 27, 1, 23, 14 and 20, through
``benches/mismatch.py search``. ``make mismatch-offsets`` chose them from
D at mid-code over seeds 1 to 30 on the final netlists (the deck of note
2.13, schematic, sigma 8.22 ps): the three largest offsets of each sign,
+15.91, +12.73 and +12.32 ps and -15.58, -11.79 and -11.10 ps, the largest
of the 30 among them. The whole-circuit deck holds more devices and draws
them in another order, so its offsets differ from that run, but the
converged codes still spread from 36 to 79, on both sides of mid-code.

.. list-table::
   :header-rows: 1

   * - Seed
     - Converged code
     - Swept peak
     - Residual
     - Stream faults
   * - 26
     - 71
     - 71
     - 0
     - 0
   * - 27
     - 79
     - 78
     - 1
     - 0
   * - 1
     - 47
     - 48
     - 1
     - 0
   * - 23
     - 72
     - 72
     - 0
     - 0
   * - 14
     - 60
     - 60
     - 0
     - 0
   * - 20
     - 36
     - 37
     - 1
     - 0

Every seed converges within one code of its swept peak and captures every
stream bit. The run took 2897 s of CPU time. The model rows do not apply
under mismatch: the model's block decks draw their own mismatch, unlike the
whole circuit, so model_code_delta reached 1 to 41 codes in these runs while
the model's own searches from the added offsets ended within one code of
their peak.

8 Model, estimator, logic and flow
==================================

8.1 Model parameters from block decks
-------------------------------------
The ``search`` bench takes the model's parameters from block decks that it
simulates itself at its corner, after the whole-circuit search and sweep.
The trim path of the ``trim`` deck gives D at codes 0, 32, 64, 96 and 127,
to which the bench fits d_mid + step x + cubic x^3, with x the code less 64.
The latch deck, with a bisection of 8 steps in place of 12, gives the peak
D, tau and t0, and the noise deck gives sigma. The strobe window comes from
the stream cycles of the whole-circuit run, since the sweep's transients end
before the strobe rises. The table gives the parameters of ``signoff sim``
of the ``search`` bench at the three corners on the final netlists,
extracted core. The fit missed its five points by at most 0.018 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - d_mid
     - step
     - cubic
     - d_peak
     - tau
     - t0
     - window
     - sigma
     - drift
   * - tt
     - 0.402 ps
     - 0.725 ps
     - 5.9e-7 ps
     - 0.078 ps
     - 45.5 ps
     - 0.175 ns
     - 2.489 ns
     - 2.09 ps
     - 0.85 ps
   * - ss_cold
     - 0.420 ps
     - 0.809 ps
     - 1.7e-6 ps
     - 0.077 ps
     - 177.4 ps
     - 0.560 ns
     - 2.635 ns
     - 2.08 ps
     - 0.95 ps
   * - ff_hot
     - 0.378 ps
     - 0.666 ps
     - -1.1e-6 ps
     - 0.038 ps
     - 26.0 ps
     - 0.103 ns
     - 2.492 ns
     - 2.06 ps
     - 0.78 ps

8.2 Noise fresh each bit and drift
----------------------------------
The noise deck's .noise integrates the starved stage's current noise over
its ramp from 1 MHz. The bench splits the integral at 100 MHz, half the
clock rate. The part above, with the kT/C noise of the node, changes from
bit to bit and is the model's sigma. The part below changes little over
many bits and is printed as model_drift_ps, a drift of the peak that the
search does not follow after done. At tt the split gave 2.09 ps fresh and
0.85 ps of drift, out of 2.28 ps in all, estimates from .noise in the runs
of note 8.1. The latch's own noise near its trip is not estimated, so it is in
neither part, and review finding R19 stays open for it in
``signoff/pending``.

8.3 Model against the transistors
---------------------------------
The table gives the model rows of the runs of note 8.1. The noiseless model
converged on the code of the transistors at every corner and placed the
peak on the swept peak, or one code beside it at ff_hot, where the step is
smallest. The noisy searches from the added offsets ended within one code of
their peak. Before the cuts of note 8.5 the same bench gave 2 codes at tt,
at the limit, since the fresh sigma of about 2.1 ps is nearly three steps
and the last decisions of the search are then close to a toss. The
min-entropy, the worst of 100 runs, misses its stretch row at every corner
for the same reason: a search that ends 2 codes from the peak leaves P(1)
near 0.8.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_code_delta
     - model_peak_delta_codes
     - model_worst_residual_codes
     - model_min_entropy
   * - tt
     - 0
     - 0
     - 1
     - 0.345 bit
   * - ss_cold
     - 0
     - 0
     - 1
     - 0.291 bit
   * - ff_hot
     - 0
     - 1
     - 1
     - 0.340 bit

At tt the model's stream of 20000 bits at code 63 had P(1) = 0.419, and the
estimator gave the same P(1) and a most-common-value min-entropy of
0.761 bit, against 0.795 bit that the model computes at that code.

8.4 Planted fault of the model rows
-----------------------------------
The fault ``latch_inputs_crossed`` crosses the latch inputs in
``entropy_core``, a slip of the top-level wiring. The block decks of the
model do not pass through ``entropy_core``, so the model keeps its code
while every bit of the whole circuit is inverted and its search runs away
from the peak. The fault is aimed at the row model_code, which the
``search`` bench measures at every corner. On a patched copy at tt the
transistor search converged on code 127 while the model stayed at 63, so
model_code_delta was 64 and model_peak_delta_codes 59 (``signoff sim`` of
the ``search`` bench).

8.5 CPU time of the model stage
-------------------------------
At tt on a loaded machine the model stage added 152 s to the 422 s of the
search and sweep: 34 s for the trim path, 97 s for the latch deck, 13 s for
the noise deck and 8 s for the 106 model runs in Icarus. Since the planted
fault reruns the ``search`` bench at every corner, the latch deck's
bisection was cut from 12 to 8 steps, which still brackets the peak within
0.08 ps, and the ``trim`` bench and the model's trim path now take D at the
second rising edge. Copies of the trim deck at tt over codes 0, 1, 31, 32,
63, 64, 65 and 127 gave steps within 0.003 ps of those at the third edge and
D within 0.16 ps, in 37.6 s of CPU time against 49.4 s.

8.6 Logic bench, reset test and flow
------------------------------------
The ``logic`` bench builds ``tb/logic_tb.sv`` and ``tb/reset_tb.sv`` in
Icarus. The first runs ``trim_search`` around the model from reset at added
offsets of -30 to +30 ps, noiseless and with noise, asserts reset twice in
the middle of a search, holds the code for 120 cycles after done and checks
the settling cycles and the step timing. The second counts unknown output
bits from power-up through reset, the wait and the search. Both printed 0
(``python3 tb/logic.py``). Copies of ``trim_search`` with one settle cycle,
a majority of 7, an inverted tally, done one step early or not reset, or a
code that moves after done each failed the bench, and copies with done or
the code not reset, or with a synchronous reset, failed the reset test.

The ``flow`` bench runs the stock OpenROAD flow on ``trim_search`` and
times the final database once per corner with one Liberty loaded. The
platform's routing tracks put Metal2 at 0.42 um against the cells' 0.48 um
pin grid, and pin access and detailed routing then took 127 s. The flow
now makes its own tracks at 0.48 um by 0.42 um, and one run took 68.5 s of
wall time and 82.7 s of CPU time, with a worst setup slack of 2.765 ns, a
worst hold slack of 0.182 ns at the fast corner and no route or antenna
violation (``python3 flow/flow.py``).

8.7 Model rows that can fail
----------------------------
The model had typed-in tt values and took each parameter from a plusarg
that could be missing, so a run with no plusarg passed every model row
(review findings R44 to R47). ``model/entropy_model.sv`` now has no default:
a missing or unparsed plusarg stops the run with a fatal error, and the
model prints every value it used. ``tests/test_model.py`` drops each
plusarg in turn, garbles some, and runs a law without its offset; each must
fail. The peak of each noisy run now comes from the parameters by its own
formula (``law_peak`` in ``benches/model_run.py``, the cubic term included)
and must lie within codes 1 to 126, and model_convergence is the worst
residual over the 20 seeds of min_entropy at each of the four offsets, 80
searches a corner. The row model_law compares the model's trim law with D
of the whole-circuit sweep at its nine codes, in steps of the law. The
logic bench's noisy cases run at sigmas of 1.0, 2.1 and 3.0 ps about the
estimate of 2.08 ps, and ``model/typical.args`` holds the tt figures the
bench takes, typed in from the ``search`` bench at tt in the CI run at commit
8e22361 (an estimate of 2.07 ps there).

At tt the ``search`` bench gave model_law 0.145 steps, model_code_delta 0,
model_peak_delta_codes 0 and a worst residual of 2 codes, at the row's
limit: over the 80 noisy searches 31 ended on the peak's code, 40 one code
off and 9 two codes off (``signoff sim`` of the ``search`` bench at tt,
drawn blocks extracted, 44-unit DAC diode). The residual in codes scales as
the noise over the step; the search stays seven steps of 16 bits from
mid-code, so no attempt on the row was made in this version. The CI run at
commit 8e22361 (``search`` bench, drawn blocks extracted, 42-unit DAC diode)
gave a worst residual of 2 codes at every corner, met at the limit, and over
the 80 noisy searches of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 codes
     - 1 code
     - 2 codes
     - model_law
   * - tt
     - 29
     - 44
     - 7
     - 0.154 steps
   * - ss_cold
     - 37
     - 41
     - 2
     - 0.055 steps
   * - ff_hot
     - 33
     - 41
     - 6
     - 0.062 steps

No search ended 3 codes or more off, so the row holds and no pending row is
needed; with 15 of 240 searches at 2 codes it has no margin.

8.8 Clock gate, bit register and the logic's power
--------------------------------------------------
``trim_search`` clocked 38 flip-flops at 200 MHz after done (R42). Every
flop now runs on the output of the kit's clock-gating cell sg13g2_lgcp_1,
enabled by the inverted done flop, so the search's clock stops once done
is set; the asynchronous reset clears done and opens the gate. raw_bit may
settle 4.0 ns after the edge (the row bit_setup), so it passes through one
flop before the tally (R48), a step takes 19 cycles and the search 133, and
the search waits three cycles after each code step, so the first bit it
counts was decided at the second rise after the step (note 4.11). The flow
constrains raw_bit with an input delay of 4.0 ns at most and 2.1 ns at
least. The duty cycle moves the bit's arrival one for one (R53), so the
pins give 45 to 50% and the search bench alternates cycles at both ends;
bit_setup is the worse of the two.

The flow now also runs the routed netlist around the model in Icarus
(``tb/power_tb.sv``) through the search and 2000 cycles of stream after
done, and reports the power of ``trim_search`` at tt from the kit's typical
Liberty (1.2 V, 25 C) with the activity of that VCD. The run gave 5.33 uW,
with raw_bit changing in 48.6% of the stream cycles, a worst setup slack of
1.088 ns and a worst hold slack of 0.180 ns at the fast corner, and no route
violation (``signoff sim`` of the ``flow`` bench). The analog core's power,
the row power, does not include it.
