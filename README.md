# Paired-Edge Entropy Source

A metastable-latch entropy source for the key generator of a MACsec and
optical-link framer on IHP SG13G2 (sg13_lv devices). Each rising edge of the
200 MHz clock is split into two edges that race into a NAND SR latch in the
symmetric AA wiring. A 7-bit differential current DAC trims the delay
difference D between the two paths in steps below 1.0 ps until the latch sits
at its metastability peak, where noise decides the bit. A StrongARM
flip-flop captures one raw bit per cycle (200 Mb/s), and a synthesisable
binary search (`trim_search`) finds the trim code from reset in 126 cycles.
The design works from 1.08 to 1.32 V and from -40 to 105 C.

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
| delay_pair | `ip/delay_pair.spice` | current-steered starved stages A, B and the strobe replica S, strobe = NOR(S, edge_s) |
| trim_dac | `ip/trim_dac.spice` | seven binary NMOS sinks steered into tail_a or tail_b |
| bias_mirror | `ip/bias_mirror.spice` | bias_n, bias_dac and bias_p from the reference current |
| nand_latch | `ip/nand_latch.spice` | NAND SR latch, AA wiring |
| strongarm_ff | `ip/strongarm_ff.spice` | StrongARM sense amplifier with a NAND SR slave |
| entropy_core | `ip/entropy_core.spice` | top level with estimated wire loads |
| trim_search | `rtl/trim_search.sv` | seven-step binary search of the trim code |

## 2 Results

RESULTS_TABLE

## 3 Use

Two commands do all the set-up and work on a fresh machine of this project's
kind:

    make          # builds the RTL and runs the whole circuit at tt: converged code and raw bits
    make test     # builds from source, runs pytest and `signoff run` on each configuration in signoff/

`.ci/run` installs the packages it uses and calls `make test`.

The project needs these tools, installed on its machines: `signoff` (the
project's sign-off command), ngspice 45 with XSPICE and its Icarus
co-simulation (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with numpy and pytest. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. Open items stand in
`signoff/pending`, which CI prints, and the verdict stays `SIGNOFF OPEN` while
any of them fails.

## 4 Repository

| Folder | Content |
|---|---|
| `ip/` | one subcircuit a file, and `entropy_core.spice` |
| `rtl/`, `tb/` | `trim_search.sv`, its Icarus build and testbench |
| `benches/` | ngspice decks, the search command bench and the measurement code |
| `signoff/` | configuration, the copied limits file and `pending` |
| `tests/` | pytest tests with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design review and design notes |
