# Choosing the planted circuit fault

The first planted fault made one source unit of ml_ctrl ten times too wide. Mismatched lines then stayed above their trip point, were never cut, and line W read as a match, so the slice bench's measurements stopped on the missing MATCH edge. signoff counts such a run as a crash and not as a catch. A second try narrowed the sense amplifier's input fingers to 0.6 um, and the offset search no longer found a flip inside its range on most samples, with the same result.

The fault kept swaps SL and SLB of one row in the array netlist. Entry 11 then compares against the inverted key, the slice bench still measures every figure, and `slice_decisions` falls from 64.
