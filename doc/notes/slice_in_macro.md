# Drawn slice in the macro

The macro first could not run on its drawn slices. This note records the attempts to run the macro's slice bench on the extracted slice and what each one gave, and the redraw that ended them. Every run is `signoff sim` of the slice bench at ss_cold and 0 C, the corner that sets eval_delay, on a copy of signoff/daematchsense.toml with ml_slice's layout key added, so every slice (the replica's included) is the Magic extraction of the two-row drawing. Each copy of the bench also saved RST, PRE, the replica's TRIP and the arming node of timing_gen. The circuit changes of attempts 3 to 5 were made on copies and are not in the sources, because none brought the row within its limit. Attempt 6 is the clustered drawing with the committed circuit.

## Records

| Attempt | Change against the committed circuit | eval_delay | Decisions |
| --- | --- | --- | --- |
| 1 | One-row drawing, at tt (recorded in the note on the wiring of the drawn slice) | none, stops at the first search | |
| 2 | Two-row drawing as committed | none, stops at the first search | |
| 3 | RST driven from pn through three inverters (2/1, 6/3 and 18/9 um), TRIP reset pull-up MTR 0.42 to 1 um | 2.798 ns | 34 of 64 |
| 4 | As 3, with MTR 2 um and MRIN 0.84 um, and the drivers of timing_gen widened for the drawn load (PRE 10/5, its predriver 4/2, PREDICT 14/7 with a 5 um NAND, SAE 14/7 with a 5/2.5 predriver, reset-pulse NAND 4 um) | 2.709 ns | 34 of 64 |
| 5 | As 4, with the SAE buffer 3/1.5 and 8/4 um, the SR latch pull-ups M11 and M15 3 um, the output inverter 2/1 um and both source units 4.6 um | 2.395 ns | 49 of 64 |
| 6 | Clustered drawing (86 fF of wiring against 229 fF), committed circuit | 1.802 ns | 64 of 64 |

The schematic macro gives 1.459 ns and 64 of 64 at the same corner, and the limit is 2.0 ns. Attempts 3 to 5 stayed over it. Attempt 6 met every row of the slice bench at that corner, with RST at full swing and no change to timing_gen.

## What stopped attempts 1 and 2

RST peaked at 1.32 to 1.37 V (two-row drawing) because the 8/4 um driver on the reset pulse could not charge the drawn RST net within the 0.54 ns pulse. The replica's TRIP then never rose, since its reset pull-up (MTR, 0.42 um) had 19 fF of TRIP wire to charge and its gate saw only part of the pulse. Without TRIP high after reset, timing_gen never armed and PREDICT never rose.

## What attempt 3 showed

With RST at full swing, TRIP rose only at the very end of the pulse, after the reset pulse pn had ended. As TRIP crossed the thresholds of the arming latch and the strobe NOR one after the other, the strobe NOR glitched, and PREDICT pulsed for about 50 ps right after reset. Every line was then below its trip point, so every line was cut, and those searches read as misses. A wider MTR (attempt 4) put the rise of TRIP inside the pulse and removed the glitch.

## Where the time goes in attempt 5

Times of the second search, whose CLK rises at 40 ns and falls at 42.5 ns, with the committed schematic macro beside it.

| Edge | Schematic (ns) | Drawn (ns) |
| --- | --- | --- |
| PRE rises, sources on | 41.00 | 41.04 |
| Replica line at VDD/2 | 42.60 | 42.71 |
| Replica TRIP falls | 42.71 | 42.99 |
| PREDICT rises | 43.05 | 43.43 |
| SAE rises | 43.20 | 43.63 |
| MATCH of the one-bit miss falls | 43.96 | 44.89 |

- The sense amplifier takes 1.26 ns from SAE to MATCH against 0.76 ns in the schematic. On the slice-alone deck at ss_cold, removing the wiring capacitance of SETB and RESETB gave back 0.24 ns, that of SAE_LOCAL and SAE_B 0.14 ns, that of DP, DN and TAIL 0.10 ns, and that of every net of the amplifier 0.56 ns.
- The replica's TRIP falls 0.28 ns after its line crosses VDD/2 against 0.11 ns in the schematic, because it drives 19 fF of wire.
- Each line carries 19.8 fF of wire inside the slice against the 2 fF that the estimate gave the last 10 um, and it charges correspondingly later.
- The slice bench judges each decision at the encoder's capture edge less 0.36 ns, which is 2.14 ns after CLK falls. We did not look into the 15 wrong decisions of attempt 5 one by one.

The larger sources of attempt 5 took the one-bit miss line at ff_hot and 100 C on the schematic from 0.451 to 0.525 V at its peak and its margin below the trip point at PREDICT from 244 to 184 mV. The mismatch run gave that margin a sigma of 20 mV, so the sources cannot grow much further.

## The fix

The sense amplifier's nets, ML and TRIP carried two to four times the wire of a compact drawing. The slice is now drawn in clusters with li joins and one channel of metal2 tracks (see the note on the clustered drawing of the slice), which took SAE to MATCH at ss_cold on the slice-alone deck from 1.27 to 0.92 ns, ML from 19.8 to 9.2 fF and TRIP from 18.9 to 3.3 fF. The macro configuration now gives ml_slice its layout key, so every bench runs the extracted slice.
