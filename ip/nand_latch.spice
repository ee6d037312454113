* ==============================================================================
* nand_latch.spice    NAND SR latch in AA wiring
* ==============================================================================

.subckt nand_latch in_a in_b q qb vdd vss

* ------------------------------------------------------------------------------
* Gate A, q = nand(qb, in_a)
* ------------------------------------------------------------------------------

XMPA1 q   qb   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ feedback pull-up, sets tau with XMNA1
XMPA2 q   in_a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ rest pull-up, absorbs the sampler's precharge kick
XMNA1 q   qb   xa  vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ feedback device next to the output
XMNA2 xa  in_a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ edge device, wider to cut the stack resistance

* ------------------------------------------------------------------------------
* Gate B, qb = nand(q, in_b)
* ------------------------------------------------------------------------------

XMPB1 qb  q    vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ mirror of XMPA1
XMPB2 qb  in_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ mirror of XMPA2
XMNB1 qb  q    xb  vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ mirror of XMNA1
XMNB2 xb  in_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ mirror of XMNA2

.ends nand_latch
