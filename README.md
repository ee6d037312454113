# Paired-Edge Entropy Source

A metastable-latch entropy source for the key generator of a MACsec and
optical-link framer on IHP SG13G2 (sg13_lv devices). Each rising edge of the
200 MHz clock is split into two edges that race into a NAND SR latch in the
symmetric AA wiring. A 7-bit differential current DAC trims the delay
difference D between the two paths in steps below 1.0 ps until the latch sits
at its metastability peak, where noise decides the bit. A StrongARM
flip-flop captures one raw bit per cycle (200 Mb/s), and a synthesisable
binary search (`trim_search`) finds the trim code in 133 cycles once the bias
has settled after reset, then stops its own clock. The design works from 1.08 to 1.32 V and from -40 to
105 C.

## 1 Block diagram

```
 clk --> toggle_splitter --edge_a--> delay_pair --in_a--> nand_latch --q, qb--> strongarm_ff --bit--> trim_search
                         --edge_b-->  A  B  S   --in_b-->                          ^                     |
                         --edge_s-->            --strobe---------------------------+                     |
 iref --> bias_mirror --bias_n, bias_p--> delay_pair    tail_a, tail_b <-- trim_dac <-- code[6:0] -------+
               +------- bias_dac -------> trim_dac
```

| Block | File | Function |
|---|---|---|
| toggle_splitter | `ip/toggle_splitter.spice` | three matched non-inverting chains from the clock |
| delay_pair | `ip/delay_pair.spice` | current-steered starved stages A, B and the strobe replica S, with a shared rest rail; strobe = NOR(S, edge_s); drawn by `layout/delay_pair.py` |
| trim_dac | `ip/trim_dac.spice` | seven binary NMOS sinks steered into tail_a or tail_b |
| bias_mirror | `ip/bias_mirror.spice` | bias_n, bias_dac and bias_p from the reference current, the DAC fed from tail units at the tail level |
| nand_latch | `ip/nand_latch.spice` | NAND SR latch, AA wiring; drawn by `layout/nand_latch.py` |
| strongarm_ff | `ip/strongarm_ff.spice` | StrongARM sense amplifier with a NAND SR slave |
| entropy_core | `ip/entropy_core.spice` | top level with estimated wire loads |
| trim_search | `rtl/trim_search.sv` | seven-step binary search of the trim code |
| entropy_model | `model/entropy_model.sv` | real-number model of the core, with `model/model_search.sv` around it |
| estimator | `estimator/` | bias, most-common-value min-entropy and probit width of raw-bit files |

The pins below set the start-up. The bias settled within 1% 9.55 us after
iref at the slowest crossing (ss, 1.08 V, 105 C; `make crossings` at commit
7176de4, design notes 7.1), so trim_search waits 20.48 us before its first
step. The
datasheet, `doc/datasheet.rst`, gives every pin.

| Pin | Requirement |
|---|---|
| iref | 8 uA +/-5%, applied no later than the release of rst_n. With iref 5% low the trim step fails its 1.0 ps limit at ss, 1.08 V and 105 C. |
| rst_n | Asynchronous and active low. After its release trim_search holds code 64 with done low for 4096 clock cycles (20.48 us) and then searches, so done rises 4229 cycles after the release. |
| clk | 200 MHz, duty cycle 45 to 50% at mid-level, 10 to 90% transition at most 100 ps, running from the release of rst_n. The core takes 30.3 fC a cycle from the pin, 7.3 uW at 200 MHz and 1.2 V (`power` bench, tt). |
| bit | Valid 4.0 ns after the rising clock edge; trim_search registers it on the next edge. |

## 2 Results

The table below gives the figures of the CI run of `signoff run
signoff/entropy.toml` on a clean clone at commit 7176de4, with nand_latch and
delay_pair simulated from their extracted layouts and the other blocks from
their schematics with estimated wire loads, at tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). The model rows compare the
real-number model, whose parameters the `search` bench takes from block
decks at the same corner, with the transistors. The worst corner is given
where a row holds at every corner. The datasheet, `doc/datasheet.rst`, gives
the pins, the curves and the model's equations.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| trim_reach_low | at least 40 ps | 46.49 ps | ff_hot | met |
| trim_reach_high | at least 40 ps | 45.94 ps | ff_hot | met |
| trim_monotonic | 0 reversals | 0 | all corners | met |
| trim_step | at most 1.0 ps | 0.871 ps | ss_cold; the worst over the stated ranges is 0.956 ps at ss, 1.08 V, 105 C (`make crossings` at 7176de4, extracted, iref 8 uA) | met |
| peak_offset | sigma at most 10 ps | 8.21 ps | tt, 30 seeds, clock edge at the pin's limit (9.03 ps over 90 seeds, design notes 6.9) | met |
| peak_near_zero | at most 1.0 ps | 0.097 ps | ss_cold | met |
| resolution_one_step | at most 2.0 ns | 0.884 ns | ss_cold | met |
| search_residual | at most 2 codes | 1 | all corners | met |
| function_typical | at least 200 Mb/s | 200 Mb/s | tt | met |
| function_corners | 0 missed bits | 0 | all corners | met |
| power | at most 250 uW | 241.7 uW | tt, iref 8.4 uA, bit toggling in 40% of cycles | met |
| model_code | at most 1 code | 0 | all corners, model | met |
| model_peak | at most 1 code | 0 | all corners, model | met |
| model_convergence | at most 2 codes | 2 | all corners, model, 20 seeds at four offsets | met, at the limit |
| logic_bench | 0 failures | 0 | Icarus | met |
| logic_reset | 0 unknown bits | 0 | Icarus | met |
| flow_setup | at least 0 ns | 1.088 ns | slow and fast Liberty, raw_bit 4.0 ns after the edge | met |
| flow_hold | at least 0 ns | 0.180 ns | slow and fast Liberty | met |
| flow_violations | 0 | 0 | one route | met |
| noise_sigma (stretch) | at least 0.5 ps | 2.18 ps, an estimate from .noise | ff_hot | met |
| min_entropy (stretch) | at least 0.5 bit | 0.41 bit, model | tt | missed, gates nothing |

The project's own rows, from the same run, hold the design review's cases.
The rows named with mismatch run the 30 fixed seeds of the sampled rows.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| tail_swing | at most 50 mV | 2.4 mV | ff_hot | met |
| strobe_window | at least 2.1 ns | 2.228 ns | tt | met |
| strobe_lead | at least 0.1 ns | 0.912 ns | tt | met |
| precharge_lead | at least 0.15 ns | 0.558 ns | ff_hot | met |
| strobe_window_mismatch | at least 2.1 ns | 2.185 ns | tt, 30 seeds | met |
| strobe_lead_mismatch | at least 0.1 ns | 0.843 ns | tt, 30 seeds | met |
| precharge_lead_mismatch | at least 0.15 ns | 0.585 ns | tt, 30 seeds | met |
| code_settling | at most 0.1 ps | 0.032 ps | ss_cold | met |
| history | at most 0.05 ps | 0.022 ps | ss_cold, without mismatch | met |
| bit_setup | at most 4.0 ns | 3.960 ns | ss_cold, worse of the 45% and 50% duty cycles | met |
| bias_startup | at most 10.24 us | 8.44 us | ff_hot | met |
| sampler_bits | 0 wrong | 0 | all corners | met |
| unit_ratio | at most 5% | 2.48% | ss_cold | met |
| carry_monotonic_nominal | 0 reversals | 0 | all corners | met |
| model_law | at most 0.25 steps | 0.132 steps | ss_cold, nine codes | met |
| logic_power | at most 10 uW | 5.33 uW | typical Liberty, routed netlist | met |
| carry_step | at most 1.0 ps | 0.889 ps | ss_cold, 30 seeds | met (design notes 6.10) |
| carry_monotonic | 0 reversals | 0 | tt and ss_cold, 30 seeds | met |

All four planted faults are caught: the bit-5 sink at half weight by
carry_monotonic_nominal, the latch inputs crossed at the top level by
model_code, a tie that clears the bit in `trim_search`, and substrate tie
rails drawn at half their width in the delay pair, by the kit's LU.b and by
`layout/rules.py`. The drawn blocks pass their own configurations with DRC
clean and LVS matched: nand_latch is 37.9 um2 and delay_pair 4459 um2, its
three tails in one centroid and its racing devices beside the axis (design
notes 6.6 to 6.8). The run ended with `SIGNOFF PASS` on all three
configurations, exit 0, and took 27.7 minutes of wall time and 149.4
CPU-minutes on 8 cores. The CI runs of commits 8e6fff2, whose drawing
script places the same tracks by hand, and of 3b6e819, bc4ecda and 0f3127a,
which changed only comments and text, gave the same figures and took 27.0,
28.5, 33.4 and 33.6 minutes and 145.8, 151.9, 170.7 and 183.1 CPU-minutes.
The last three are over the aim of 150 CPU-minutes, and the last two also
over the 30 minutes, so the CI time stays in `signoff/pending` (design
notes 5.11).

![NAND latch layout](doc/layout_nand_latch.png)

![Delay pair layout](doc/layout_delay_pair.png)

The curves below are written by `doc/plots.py` from the `search` bench run
folders of the CI run at commit 7176de4, at the three corners, drawn blocks
extracted. The
resolution time comes from a sweep of the latch alone over decades of D.

![Resolution time against D](doc/resolution_curve.png)

![D against code](doc/trim_law.png)

![Search and one cycle after it, tt](doc/search_tt.png)

![P(1) against D, model](doc/p1_model.png)

## 3 Use

Two commands do all the set-up and work on a fresh machine of this project's
kind:

    make          # runs the search bench at tt, prints its figures and raw bits, fails where signoff sim fails
    make test     # builds from source, runs pytest and `signoff run` on each configuration in signoff/

`.ci/run` installs the packages it uses and calls `make test`. `make` runs
`signoff sim` on the search bench at tt and takes its verdict from the exit
status. That fails when the bench fails, as it does when the circuit does not
converge or stream, and when any row of the bench misses, a model row too.
`make` then prints which of the two it was.
`make logic` runs the logic bench and the reset test, and `make flow` the
OpenROAD flow on `trim_search`. `python3 -m estimator FILE` reports the bias
and min-entropy of a raw-bit file.

The project needs these tools, installed on its machines: `signoff` (the
project's sign-off command), ngspice 45 with XSPICE and its Icarus
co-simulation (`ivlng`), Icarus Verilog 13, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout and its Python module `klayout` for the drawing scripts,
and Python 3 with numpy and pytest. `doc/plots.py` also needs matplotlib,
which CI does not install since it draws no plot. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. Open items stand in
`signoff/pending`, which CI prints, and the verdict stays `SIGNOFF OPEN` while
any of them fails.

## 4 Repository

| Folder | Content |
|---|---|
| `ip/` | one subcircuit a file, and `entropy_core.spice` |
| `rtl/` | `trim_search.sv` and its Icarus build |
| `model/` | `entropy_model.sv`, the real-number model of the core, `model_loop.sv` and `model_search.sv` around it |
| `tb/` | Icarus testbenches of `trim_search`, the logic bench, the reset test and `logic.py`, which runs the last two |
| `estimator/` | numpy estimator of bias, min-entropy and Gaussian width of raw-bit files |
| `benches/` | ngspice decks, the search command bench, the model stage and the measurement code |
| `flow/` | OpenROAD flow settings and the script that times and checks `trim_search` |
| `layout/` | KLayout scripts of the drawn blocks, their own rule measurement and the layout plot |
| `signoff/` | configurations (`entropy.toml`, `nand_latch.toml`, `delay_pair.toml`), the copied limits file and `pending` |
| `tests/` | pytest tests with `cases/`, `fixtures/` and `faults/` |
| `doc/` | datasheet, design review, design notes and plots |

Runs outside CI are make targets: `make mismatch-groups` (D at mid-code by
device group), `make mismatch-offsets` (the seeds of the search under
mismatch), `make search-mismatch` (the search under six fixed seeds), `make
crossings` (the benches at the crossings of the ranges) and `make hold`.
Their results are in the design notes.
