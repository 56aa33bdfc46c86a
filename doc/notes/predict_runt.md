# Runt on PREDICT at the end of the reset pulse

PREDICT is the strobe s1 gated by the reset pulse (pn). s1 is a NOR of the arm latch and the replica's TRIP, and it was cleared only through RST, which cleared the arm latch, and through TRIP, which the replica slice pulls high while RST is high. With the drawn slices both paths were slow at ss_cold. RST takes about 0.2 ns to rise on its 17 slices, the arm latch fell 0.44 ns after pn, and the replica's TRIP climbs from 0.07 V to 0.94 V over 0.5 ns, so armb reached only 1.06 V. s1 was still 1.04 V when pn came back at the end of the pulse, and PREDICT rose as a runt to 0.75 V at ss_cold and 0 C with 45% CLK duty (slice bench with timing_gen's nodes saved, drawn slice). Every line was empty with its TRIP high at that moment, so a slightly larger runt would have set every predict latch and cut every line.

We clear both from the pulse itself.

- The arm latch is cleared by prenb, the inverted pulse inside timing_gen, instead of RST. It falls about 0.2 ns sooner.
- s1 is a NOR3 of armb, TRIP and prenb. The pulse pulls s1 low directly, and the series PMOS on prenb keeps it low until the pulse has ended. After that armb holds it low, because the latch only arms once TRIP is seen high (about 1.1 V at ss_cold), well above the level at which s1 can rise.

With this change PREDICT stays below 1.2% of VDD from its clear until the replica crosses its trip point at every corner and at 0 and 100 C (slice bench, drawn slice, CI run of commit d7caa4f), and below 1.2% at every crossing of doc/crossings.md. The slice bench prints `predict_runt_pct`, the highest PREDICT in that window as a share of VDD, and the project row `predict_runt` holds it at 10% or less at every corner and at 0 and 100 C.
