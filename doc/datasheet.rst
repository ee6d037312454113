==============================================
Paired-Edge Entropy Source, Datasheet
==============================================

1 Description
=============

The IP is a metastable-latch entropy source on IHP SG13G2 (sg13_lv devices)
for the key generator of a MACsec and optical-link framer. Each rising edge
of the 200 MHz clock is split into two edges that race through two
current-starved stages into a NAND SR latch in the symmetric AA wiring. A
7-bit differential current DAC steers current between the two stages and so
trims their delay difference D in steps below 1.0 ps. The synthesisable
search ``trim_search`` sets the code where the latch sits at its
metastability peak, and a StrongARM flip-flop captures one raw bit per
cycle, 200 Mb/s in all. A real-number model of the chain and a numpy
estimator of the raw stream come with the IP.

The block diagram shows the analog core and the search.

.. code-block:: text

   clk --> toggle_splitter --edge_a--> delay_pair --in_a--> nand_latch --q, qb--> strongarm_ff --bit--> trim_search
                           --edge_b-->  A  B  S   --in_b-->                          ^                     |
                           --edge_s-->            --strobe---------------------------+                     |
   iref --> bias_mirror --bias_n, bias_p--> delay_pair    tail_a, tail_b <-- trim_dac <-- code[6:0] -------+
                 +------- bias_dac -------> trim_dac

2 Pins
======

The table lists the pins of ``entropy_core`` and ``trim_search``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Range and use
   * - vdd, vss
     - supply
     - power
     - 1.08 to 1.32 V
   * - iref
     - input
     - current
     - 8 uA +/-5% into the pin from vdd, applied no later than the
       release of rst_n; section 3 gives the trim step with iref 5% low
   * - clk
     - input
     - digital
     - 200 MHz, duty cycle 45 to 50% at mid-level, 10 to 90% transition at
       most 100 ps, running from the release of rst_n; 30.3 fC a cycle into
       the pin, 7.3 uW at 200 MHz and 1.2 V
   * - code0 to code6
     - input
     - digital
     - trim code from ``trim_search``, registered on the rising clock edge
   * - bit, bitb
     - output
     - digital
     - raw bit and its complement, valid 4.0 ns after the rising edge;
       ``trim_search`` registers bit on the next rising edge
   * - rst_n
     - input
     - digital
     - ``trim_search`` reset, asynchronous and active low
   * - done
     - output
     - digital
     - high once the search has ended, the code then holds

After the release of rst_n, ``trim_search`` holds code 64 with done low for
4096 clock cycles (20.48 us), which covers the bias start-up, then searches
for 133 cycles, seven steps of 19. done therefore rises 4229 cycles after
the release, and the search's clock then stops at the kit's clock-gating
cell. The
slowest start-up of the bias to within 1% is 9.55 us, at ss, 1.08 V and
105 C (``make crossings`` at commit 7176de4, drawn blocks extracted).

3 Operating conditions
======================

The IP is specified over the conditions below. The sign-off corners are tt
at 1.2 V and 27 C, ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V,
105 C). The crossings of the ranges are run outside CI (section 9).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Reference current iref
     - 8 uA +/-5%. The trim rows are run at 8 uA. With iref 5% low the trim
       step fails its 1.0 ps limit at ss, 1.08 V and 105 C.
   * - Clock
     - 200 MHz, duty cycle 45 to 50%, 10 to 90% transition at most 100 ps

4 Results
=========

The table gives the figures of the locked rows from the CI run of
``signoff run signoff/entropy.toml`` at commit 7176de4, with nand_latch and
delay_pair simulated from their extracted layouts and the other blocks from
their schematics with estimated wire loads. The model figures come from the real-number model, whose parameters
the ``search`` bench takes from block decks at the same corner. The worst
corner is given where a row holds at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - trim_reach_low
     - at least 40 ps
     - 46.49 ps
     - ff_hot
     - extracted core, ``trim``
   * - trim_reach_high
     - at least 40 ps
     - 45.94 ps
     - ff_hot
     - extracted core, ``trim``
   * - trim_monotonic
     - 0 reversals
     - 0
     - all
     - extracted core, ``trim``
   * - trim_step
     - at most 1.0 ps
     - 0.871 ps
     - ss_cold; the worst over the stated ranges is 0.956 ps at ss,
       1.08 V, 105 C (``make crossings`` at 7176de4, extracted, iref 8 uA)
     - extracted core, ``trim``
   * - peak_offset
     - sigma at most 10 ps
     - 8.21 ps
     - tt, 30 seeds, clock edge at the pin's limit
     - extracted core, ``resolution``
   * - search_residual
     - at most 2 codes
     - 1
     - all
     - extracted core, ``search``
   * - function_typical
     - at least 200 Mb/s
     - 200 Mb/s
     - tt
     - extracted core, ``search``
   * - function_corners
     - 0 missed bits
     - 0
     - all
     - extracted core, ``search``
   * - model_code
     - at most 1 code
     - 0
     - all
     - model against extracted core, ``search``
   * - model_peak
     - at most 1 code
     - 0
     - all
     - model against extracted core, ``search``
   * - model_convergence
     - at most 2 codes
     - 2
     - all
     - model, ``search``
   * - noise_sigma (stretch)
     - at least 0.5 ps
     - 2.18 ps, an estimate from .noise
     - ff_hot
     - extracted core, ``search`` noise deck
   * - min_entropy (stretch)
     - at least 0.5 bit
     - 0.41 bit
     - tt
     - model, ``search``

The rows of peak_near_zero, resolution_one_step, power, the logic and the
flow, and the rows of the project's own, are given with their runs in the
README, from the same run.

Power
-----
The analog core and the logic draw from separate figures, and neither
includes the other.

.. list-table::
   :header-rows: 1

   * - Part
     - Power
     - Conditions and source
   * - analog core, ``entropy_core``
     - 241.7 uW (row power, at most 250 uW)
     - tt, 1.2 V, iref 8.4 uA (the high end of the pin), code 64 with
       seeded noise so that the bit changed in 40% of 100 measured cycles;
       extracted core, ``power`` bench of the same run
   * - analog core at the nominal iref
     - 241.9 uW
     - as above with iref 8 uA and the delay pair as drawn at commit
       8e22361; ``signoff sim`` of the ``power`` bench, outside CI (design
       notes 2.25), not rerun on the present drawing
   * - clock pin of the core
     - 30.3 fC a cycle, 7.3 uW
     - 200 MHz, 1.2 V, edge at the pin's limit, not in the row; ``power``
       bench of the same run
   * - logic, ``trim_search``
     - 5.33 uW (row logic_power, at most 10 uW)
     - streaming after done with its clock gated, kit's typical Liberty at
       1.2 V and 25 C, activity from a VCD of the routed netlist around the
       model; ``flow`` bench of the same run

The core's power by block is in design notes 2.25.

5 Curves
========

The curves are written by ``doc/plots.py`` from the ``search`` bench run
folders of the three corners in the CI run at commit 7176de4, drawn blocks
extracted. The resolution time against D comes from a
sweep of the latch alone over decades of D about its own peak, at tt on the
extracted latch. It shows the peak at D_peak and an exponential flank on
each side, whose slope is the regeneration time constant.

.. image:: resolution_curve.png

D against the code comes from the trim path at five codes a corner (the
search bench's trim deck, extracted core), with the cubic law that the model
fits to them.

.. image:: trim_law.png

The search trace is the seven-step search on the transistors at tt, with one
cycle after done.

.. image:: search_tt.png

P(1) against D comes from the model alone at tt: streams of 4000 bits at the
converged code for added offsets of the peak, against the Gaussian of the
model's per-bit sigma. The search keeps D within about a step of the peak,
so the points cover only that part of the curve.

.. image:: p1_model.png

6 Drawn blocks
==============

nand_latch and delay_pair are drawn by ``layout/nand_latch.py`` and
``layout/delay_pair.py`` from IHP's PCells. Both pass DRC and LVS in their
own configurations, ``signoff/nand_latch.toml`` and
``signoff/delay_pair.toml``. The latch takes 37.9 um2 and the delay pair
4459 um2. Stages A and B of the delay pair are mirror images about the
cell's axis, with their racing devices beside it, and the three tails share
one centroid in rows that each hold A and B fingers. The plots are written by
``layout/plot.py``, which tints the matched devices of stage A red and of
stage B blue.

.. image:: layout_nand_latch.png

.. image:: layout_delay_pair.png

7 Model
=======

``model/entropy_model.sv`` has the digital ports of ``entropy_core``, with
the outputs named raw_bit and raw_bitb. On each rising clock edge, with x the
code less 64, it computes

.. code-block:: text

   D        = d_mid + step x + cubic x^3 + offset
   margin   = D - d_peak + n,        n ~ N(0, sigma), seeded
   bit      = margin > 0
   t_res    = t0 - tau ln(|margin| / 1 ps)

and a capture misses, keeping the previous bit, when t_res exceeds the
strobe window. The bit appears on the following falling edge. The
``search`` bench fits d_mid, step and cubic to D of the trim path at codes
0, 32, 64, 96 and 127, takes d_peak, tau and t0 from the latch deck, the
window from the stream cycles of the whole circuit, and sigma from the
noise deck. sigma is the part of the starved stages' noise above 100 MHz
with the kT/C noise of the node, which is fresh each bit. The part below
100 MHz is printed as model_drift_ps, a drift of the peak that no search
follows after done. Both are estimates from .noise. The latch's own noise
near its trip is not estimated in either.

The bench runs the model noiseless from reset for model_code and
model_peak, with noise from added offsets of -30, -15, +15 and +30 ps for
model_convergence, and over 20 seeds at five peak positions across one step
for min_entropy, the worst of those 100 runs.

8 Estimator
===========

``python3 -m estimator FILE`` reads a raw-bit file, a line ``RAWBITS 1
count=N`` followed by the N bits packed most significant bit first, and
prints the count, P(1), the bias, the upper bound on the most common value
and the most-common-value min-entropy of NIST's Recommendation for the
Entropy Sources Used for Random Bit Generation (SP 800-90B), section 6.3.1.
``python3 -m estimator --probit D1=FILE1 D2=FILE2 ...`` fits the Gaussian
width and peak to P(1) at known D by a probit line. A file whose length
disagrees with its header, or whose header does not parse, is refused with a
message that names the file and the fault. The ``search`` bench writes a
stream of 20000 bits from the model at the converged code and prints the
estimator's P(1) and min-entropy beside the model's own.

9 What was not run
==================

The noise is an estimate from .noise, since ngspice has no transient device
noise, and the latch's own noise is not estimated. The DAC, the bias mirror,
the splitter and the StrongARM are schematic with estimated wire loads. The
crossings of the ranges are run on the trim, bias, start-up, latch and
StrongARM benches only, outside CI, at commit 7176de4 (design notes 7.1).
The search under mismatch is run at tt on six seeds, outside CI, before this
version's changes to the bias feed, the DAC diode, chain S of the splitter,
the trim bench and the delay pair's drawing (design notes 7.2). The power at
the nominal iref and the split by block come from runs outside CI on the
delay pair as drawn at commit 8e22361 (design notes 2.25). No
tracking mode, post-processor or health test of the raw stream is part of
this IP, so D drifts with temperature and supply after the search (review
finding R54).
