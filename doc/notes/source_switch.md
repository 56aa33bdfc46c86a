# Line source starved by two series switches

The first ml_ctrl put two PMOS switches in series under the mirror device, one gated by PRE and one by the predict latch. The lower switch had its source near 1.25 V, so it kept only about 1.25 V of gate drive against a |Vtp| near 1 V. Together with a mirror at W/L 4 that sat in triode, the line saw about 35 uA instead of 60 uA and the replica ramped at 0.5 V/ns.

We now drive one switch from a NAND of PRE and the latch's inverted output, and the mirror units are W/L 16 (4 um by 0.25 um, still 1 um2 each), which keeps them saturated up to about 1.3 V on the line.
