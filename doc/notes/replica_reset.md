# Replica reset margin

RST comes from timing_gen as a pulse from the rising edge of CLK. The pulse is CLK NANDed with itself delayed through five inverters at L = 0.25 um, and an inverter drives RST into its 17 slices and 18 fF of wire, 16/4 um since the change under The wider RST driver kept and 8/4 um in the runs before it. RST empties every match line and the replica line, and the replica slice's MTR holds its TRIP high while RST is high. Once the pulse has ended, the strobe arms on TRIP seen high and fires PREDICT when TRIP falls.

A replica line that is still above its trip point when RST falls drops TRIP as soon as MTR lets go, so PREDICT fires at once and cuts every line while all of them are empty. We therefore hold the reset to a margin. The replica line must be below 10% of VDD at least 100 ps before RST falls through VDD/2, in every search, at every corner and at 0 and 100 C.

## Measurement

The margin is read from the slice bench's waveforms. In each search it is the time from the replica line falling through 0.1 VDD after the rising edge to RST falling through VDD/2, and the smallest is kept. The runs below are `signoff sim` of the slice bench from a scratch configuration whose deck is the slice bench with RST, PRE, the replica line, its TRIP and timing_gen's inner nodes saved. Every slice, the replica's included, is the drawn slice extracted with its wiring capacitance, and every other cell is its schematic.

The replica's TRIP carries its own wire estimate in the macro netlist, 3 fF for about 15 um from the east edge of the replica slice into timing_gen. This takes the replica slice to stand at the end of the east stack, beside timing_gen.

## Margin of the present circuit

| Corner | 0 C (ps) | 100 C (ps) |
| --- | --- | --- |
| tt | 63.7 | 65.7 |
| ss_cold | 119.5 | 122.6 |
| ff_hot | 38.0 | 41.2 |
| sf_hot | 107.4 | 95.4 |
| fs_hot | 55.0 | 58.1 |

With 45% CLK duty at ss_cold and 0 C the margin is 119.5 ps. The margin is missed at tt, ff_hot and fs_hot, and at sf_hot and 100 C.

The pulse is a fixed chain of gates, while the discharge is set by how fast RST rises on its load. RST never reaches VDD within the pulse. It peaks at 1.66 V of 1.98 V at ff_hot and 100 C, and at 1.44 V of 1.62 V at ss_cold and 0 C, so the replica line is still falling when RST lets go. It stands at 102 to 112 mV when RST falls at ff_hot and 100 C.

## Self-timed reset

We tried twice to end RST from the replica's own state, that is, from its TRIP rising while MTR holds it up. A latch cleared while CLK is low was set once TRIP was seen high, and ended the pulse, so that the reset cannot start again when the replica line rises. The strobe then took TRIP through one inverter, since the pulse could no longer end before TRIP was high. Both tries met the margin everywhere they were run, and both lost eval_delay at ss_cold with 45% duty. The causes are in the notes on the reset pulse ended through a slow chain from TRIP and on the reset detector loaded by the pulse gate.

| Figure | Present circuit | First try | Second try |
| --- | --- | --- | --- |
| Margin, ff_hot 100 C (ps) | 41.2 | 564.2 | not run |
| Margin, fs_hot 100 C (ps) | 58.1 | 630.0 | 267.5 |
| Margin, sf_hot 100 C (ps) | 95.4 | 944.3 | not run |
| Margin, ss_cold 0 C, 45% duty (ps) | 119.5 | 1148.6 | 573.2 |
| RST pulse, ss_cold 0 C, 45% duty (ns) | 0.49 | 1.43 | 0.86 |
| eval_delay, ss_cold 0 C, 45% duty (ns) | 1.781 | 2.687 | 2.244 |
| decisions_correct, ss_cold 0 C, 45% duty | 64 | 45 | 64 |
| power at tt, search bench (mW) | 2.9936 | not run | 3.0636 |

Three things set the limits of this approach.

- The RST driver sets the discharge. With its PMOS at 16 um instead of 8 um (first try), the replica line reached 10% of VDD 0.39 ns after CLK rose at ff_hot and 100 C (0.49 ns today), and 0.62 ns after at ss_cold and 0 C (0.80 ns today).
- TRIP is a late witness at the slow corners. It climbs only through MTR and the trip inverter's weak PMOS. In the first try's runs TRIP reached 0.4 V 41 ps before the replica line reached 10% of VDD at fs_hot and 16 ps before at ff_hot, but 52 ps after at sf_hot and 70 ps after at ss_cold. A gate chain that covers that head start at fs_hot and 100 ps more is about 1.7 times as long at ss_cold, where it adds to a late start.
- A deeper reset costs power in the lines. Today the lines stand at 15 to 23 mV on average when RST falls at tt, while the tries took them to -3 to -10 mV (ff_hot and ss_cold), so every line draws more charge in precharge. The second try drew 70 uW more at tt than the present circuit, 13.2 uW of it in timing_gen, against 6.4 uW left under the 3 mW row.

Neither try is in the sources, and the present timing_gen is unchanged.

## A wider RST driver

The third attempt kept the clock-timed pulse and widened the RST driver's PMOS from 8 um to 16 um. It was run together with the strobe's series PMOS at 2.5 um (attempt 2 of the note on strobe timing against the predict and sense margins), by `signoff sim` of the slice bench on a copy of the netlists. The wider PMOS loads pn, so the pulse ends later at every corner, more so at the slow corner.

| Figure | Strobe PMOS at 2.5 um | The same with RST PMOS at 16 um |
| --- | --- | --- |
| Margin, ff_hot 100 C (ps) | not run (40.8 with the present strobe) | 175.5 |
| Margin, tt (ps) | not run (62.9 with the present strobe) | 224.0 |
| eval_delay, ss_cold 0 C, 45% duty (ns) | 1.954 | 2.137 |

The margin is met, and eval_delay at 45% duty goes 0.14 ns over its row. The row `replica_reset` is unmet and stands in signoff/pending.

## The wider RST driver kept

With the sense amplifier held off on cut lines (doc/notes/power_drawn.md), eval_delay at ss_cold, 0 C and 45% duty came down to 1.774 ns, which left room for the RST driver's PMOS at 16 um on its own, with the strobe as it was. `signoff sim -j 3` of the slice bench of signoff/daematchsense.toml at each corner, drawn slice of commit 8fb90f5 extracted, timing_gen of commit 14476a4:

| Corner | Replica reset, 0 C and 100 C (ps) | eval_delay 45%, worst (ns) |
| --- | --- | --- |
| tt | 221.0, 210.1 | 0.765 (100 C) |
| ss_cold | 342.7, 304.5 | 1.944 (0 C) |
| ff_hot | 171.7, 175.5 | 0.584 (100 C) |
| sf_hot | 309.4, 273.3 | 1.075 (0 C) |
| fs_hot | 184.4, 179.7 | 0.680 (100 C) |

Every row of the slice bench holds at every point, all 128 decisions included. The search bench at tt drew 2.6285 mW against 2.5401 mW with the 8 um driver, because every line is taken lower by the reset and draws more charge in precharge. The row `replica_reset` is met.

## Open points

- A detector on the replica line would see 10% of VDD directly instead of through TRIP. timing_gen has no pin for the replica line, and the benches that place timing_gen on its own use its present pins.
- Whatever ends the pulse later at tt costs line power, so the margin and the 3 mW row have to be settled together.
