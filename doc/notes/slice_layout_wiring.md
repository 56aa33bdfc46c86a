# Wiring of the drawn slice

This note covers the first drawing of the slice, in one row. The present two-row drawing is described in the note on the compact drawing of the slice.

The slice is drawn as one row of transistors between two channels of metal3 tracks. Gates and guard rings come up on metal2 to the upper channel, sources and drains go down to the lower one, and a net with pins in both channels joins them on a metal4 riser. The bus nets (VSS, VDD, VREF, VBP, RST, PRE, PREDICT, SAE) are metal4 lines over the full height, so that stacked slices join them. The sense amplifier's nfets are mirrored about the middle of the ABBA input pair, and so are its latch and precharge pfets.

## First cut: offset from the track packing

The first drawn slice had a guard ring on every device and packed all nets onto tracks from the left edge in whatever order fitted. It passed DRC and LVS on its first signoff run, but the slice-alone bench read the line at VREF minus 30 mV as a match at ff_hot and fs_hot, 6 of 8 decisions, while the schematic gave 8 of 8. At ff_hot the line sat 24 mV below VREF when SAE rose. The extracted netlist showed why:

- DP coupled 3.8 fF to SETB, DN only 1.8 fF to RESETB, and DP to TAIL 4.1 fF against 2.0 fF for DN.
- TRIP, carried to the east edge as a port, coupled 7.4 fF into ML and 1.9 fF into DN.

We fixed it by giving each latch pair (DP and DN, SETB and RESETB) tracks of equal length, set apart from the other tracks, by labelling TRIP where its track ends, and by placing each bus line at the middle of its own net. All five corners then gave 8 of 8.

The pair tracks were first set between VSS shield tracks. Empty tracks in place of the shields cut the SAE to MATCH delay at tt from 0.88 to 0.78 ns, so the tracks are spaced instead. They now sit next to the row, and the depths of SETB and RESETB in the two channels are chosen so that the seven stubs of each add up to nearly the same length. A wider track pitch (1.0 um) made the slice slower (1.62 against 1.55 ns at ss_cold), because the stubs and bus lines grew longer than the coupling fell, so the tracks sit at the minimum metal3 pitch. Ordering the plain tracks by how many stubs they carry saved 30 ps at ss_cold but moved the nominal offset of the offset bench from +2.2 mV to -9.6 mV, so the plain tracks stay in packing order.

## Width

Rings only at the two ends of each device group, with the fingers between them 0.3 um apart at their diffusion, took the width from 129 um to 79 um. With the tighter track pitch the area went from 4,107 to 2,216 um2. Every net got shorter, but the SAE to MATCH delay fell by only about 0.1 ns.

## What remains

The extracted slice alone is still about twice as slow from SAE to MATCH as the schematic, 1.50 to 1.54 ns against 0.73 to 0.75 ns at ss_cold, because SETB, RESETB, the output latch nodes and SAE_LOCAL each carry 15 to 21 fF of wire at tt. Removing the wire capacitance of SETB and RESETB alone gave back 0.3 to 0.4 ns in that bench.

The slower latch also shows in the offset bench. With 30 fixed-seed samples at tt on the drawn slice, 29 gave a threshold (sigma 7.8 mV, against 5.2 mV for the schematic), and 1 ended with a decision still unresolved 1.6 ns after SAE (3 of 30 on an earlier revision), because the bisection brings the last steps within a fraction of a millivolt of the threshold. We have not yet separated how much of the larger sigma comes from the load on the latch nodes and how much is the spread of 30 samples.

Each control net also carries 6 to 15 fF of wire per slice (RST 12.8, PRE 10.3, PREDICT 14.7, SAE 8.6, VBP 5.8 fF at tt), about 17 times that over the column, where the macro's wire estimate has 12 fF in all. In the slice bench of the macro with all 17 slices drawn, RST reached only 0.88 V at tt, the replica line was never emptied, and PREDICT cut every line before it charged, so the bench stopped at its first search. A recent run of the same bench with schematic slices reached 1.78 V. The reset pulse and the other control drivers in timing_gen have to be sized for the drawn load.
