# Paired-Edge Entropy Source

A metastable-latch entropy source for the key generator of a MACsec and
optical-link framer on IHP SG13G2 (sg13_lv devices). Each rising edge of the
200 MHz clock is split into two edges that race into a NAND SR latch in the
symmetric AA wiring. A 7-bit differential current DAC trims the delay
difference D between the two paths in steps below 1.0 ps until the latch sits
at its metastability peak, where noise decides the bit. A StrongARM
flip-flop captures one raw bit per cycle (200 Mb/s), and a synthesisable
binary search (`trim_search`) finds the trim code in 126 cycles once the bias
has settled after reset. The design works from 1.08 to 1.32 V and from -40 to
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

The pins below set the start-up. The bias settles within 1% 9.44 us after
iref at the slowest crossing (ss, 1.08 V, 105 C; `make crossings`, design
notes 7.1), so trim_search waits 20.48 us before its first step. The
datasheet, `doc/datasheet.rst`, gives every pin.

| Pin | Requirement |
|---|---|
| iref | 8 uA, applied no later than the release of rst_n. |
| rst_n | Asynchronous and active low. After its release trim_search holds code 64 with done low for 4096 clock cycles (20.48 us) and then searches, so done rises 4222 cycles after the release. |
| clk | 200 MHz, running from the release of rst_n. |

## 2 Results

The table below gives the figures of the CI run of `signoff run
signoff/entropy.toml` on a clean clone at commit 2c32b19, with nand_latch and
delay_pair simulated from their extracted layouts and the other blocks from
their schematics with estimated wire loads, at tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). No figure comes from the model,
which is not built. The worst corner is given where a row holds at every
corner.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| trim_reach_low | at least 40 ps | 44.61 ps | ff_hot | met |
| trim_reach_high | at least 40 ps | 43.87 ps | ff_hot | met |
| trim_monotonic | 0 reversals | 0 | all corners | met |
| trim_step | at most 1.0 ps | 0.876 ps | ss_cold | met |
| peak_offset | sigma at most 10 ps | 7.67 ps | tt, 30 seeds | met at attempt 3 |
| peak_near_zero | at most 1.0 ps | 0.099 ps | ss_cold | met |
| resolution_one_step | at most 2.0 ns | 0.836 ns | ss_cold | met |
| search_residual | at most 2 codes | 1 | all corners | met |
| function_typical | at least 200 Mb/s | 200 Mb/s | tt | met |
| function_corners | 0 missed bits | 0 | all corners | met |
| power | at most 250 uW | 246.8 uW | tt | met |
| noise_sigma (stretch) | at least 0.5 ps | 2.21 ps, an estimate from .noise | ff_hot | met |
| model_code, model_peak, model_convergence, min_entropy | | not measured | | model not built, pending |
| logic_bench, logic_reset, flow rows | | not measured | | not built, pending |

The project's own rows, from the same run, hold the design review's cases.
The rows named with mismatch run the 30 fixed seeds of the sampled rows.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| tail_swing | at most 50 mV | 7.2 mV | ff_hot | met |
| strobe_window | at least 2.1 ns | 2.467 ns | tt | met |
| strobe_lead | at least 0.1 ns | 0.786 ns | ss_cold | met |
| precharge_lead | at least 0.15 ns | 0.601 ns | ff_hot | met |
| strobe_window_mismatch | at least 2.1 ns | 2.435 ns | tt, 30 seeds | met |
| strobe_lead_mismatch | at least 0.1 ns | 0.747 ns | tt, 30 seeds | met |
| precharge_lead_mismatch | at least 0.15 ns | 0.643 ns | tt, 30 seeds | met |
| code_settling | at most 0.1 ps | 0.034 ps | ss_cold | met |
| history | at most 0.05 ps | 0.022 ps | ss_cold, without mismatch | met |
| bit_setup | at most 4.0 ns | 3.977 ns | ss_cold | met |
| bias_startup | at most 10.24 us | 7.68 us | ff_hot | met |
| sampler_bits | 0 wrong | 0 | all corners | met |
| unit_ratio | at most 5% | 14.6% | ff_hot | unmet, attempt 2 of 3, pending |
| carry_monotonic_nominal | 0 reversals | 0 | all corners | met |
| carry_step | at most 1.0 ps | 1.163 ps | 30 seeds | unmet, pending |
| carry_monotonic | 0 reversals | 0 | tt and ss_cold, 30 seeds | met |

The drawn blocks pass their own configurations with DRC clean and LVS
matched: nand_latch is 37.9 um2 and delay_pair 5310 um2 (`signoff run
signoff/nand_latch.toml` and `signoff/delay_pair.toml` on this version).
Their plots are written by `layout/plot.py`.

![NAND latch layout](doc/layout_nand_latch.png)

![Delay pair layout](doc/layout_delay_pair.png)

The plots below come from `signoff sim` runs of the `search` bench at the
three corners on the schematic of the first cut (commit ee4e422) and are
written by `doc/plots.py`. They are not yet redrawn for this version.

![Resolution time against D](doc/resolution_curve.png)

![Search and one cycle after it, tt](doc/search_tt.png)

## 3 Use

Two commands do all the set-up and work on a fresh machine of this project's
kind:

    make          # runs the whole circuit at tt, prints the converged code and raw bits, fails if it does not converge and stream
    make test     # builds from source, runs pytest and `signoff run` on each configuration in signoff/

`.ci/run` installs the packages it uses and calls `make test`. `make` judges
the run by the search bench's own figures (converged_code, residual_codes,
stream_faults, raw_rate_mbps) against the limits of its rows, since `signoff
sim` exits 1 while the model rows have no figure.

The project needs these tools, installed on its machines: `signoff` (the
project's sign-off command), ngspice 45 with XSPICE and its Icarus
co-simulation (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module `klayout` for the drawing scripts, and
Python 3 with numpy and pytest. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. Open items stand in
`signoff/pending`, which CI prints, and the verdict stays `SIGNOFF OPEN` while
any of them fails.

## 4 Repository

| Folder | Content |
|---|---|
| `ip/` | one subcircuit a file, and `entropy_core.spice` |
| `rtl/`, `tb/` | `trim_search.sv`, its Icarus build and testbench |
| `benches/` | ngspice decks, the search command bench and the measurement code |
| `layout/` | KLayout scripts of the drawn blocks, their own rule measurement and the layout plot |
| `signoff/` | configurations (`entropy.toml`, `nand_latch.toml`, `delay_pair.toml`), the copied limits file and `pending` |
| `tests/` | pytest tests with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design review, design notes and plots |

Runs outside CI are make targets: `make mismatch-groups` (D at mid-code by
device group), `make search-mismatch` (the search under six fixed seeds),
`make crossings` (the benches at the crossings of the ranges) and `make hold`.
Their results are in the design notes.
