# Reset pulse ended through a slow chain from TRIP

The first self-timed reset held RST until the replica's TRIP had been seen high. An inverter on TRIP set a latch that is cleared while CLK is low, and the latch ended the pulse through two inverters, the pulse NAND and the RST driver, whose PMOS went from 8 to 16 um. The five-inverter delay chain was removed. The strobe took TRIP through one inverter into the PREDICT and SAE gates, and the arm latch and the three-input NOR went, because the pulse could no longer end before TRIP was high.

The pulse became far too long at the slow corner. During RST, TRIP rises only through MTR and the trip inverter's weak PMOS, at about 3 V/ns at ss_cold, and the inverter on TRIP switched near 1 V, about 0.28 ns after the replica line had passed 10% of VDD. The chain behind it was built from small gates that had to drive the pulse NAND and the 16 um driver, and it took another 0.85 ns at ss_cold. With 45% CLK duty at ss_cold and 0 C, RST lasted 1.43 ns against 0.49 ns, eval_delay was 2.687 ns and 45 of 64 decisions were right, because MATCH of the one-bit miss came after the encoder's capture edge less its setup time. The reset margin was 1149 ps there and 564 ps at ff_hot and 100 C.

| Figure | ff_hot, 100 C | fs_hot, 100 C | sf_hot, 100 C | ss_cold, 0 C, 45% duty |
| --- | --- | --- | --- | --- |
| Reset margin (ps) | 564 | 630 | 944 | 1149 |
| RST pulse (ns) | 0.75 | 0.86 | 1.19 | 1.43 |
| eval_delay (ns) | 0.610 | 0.712 | 1.214 | 2.687 |
| decisions_correct | 64 | 64 | 64 | 45 |

Slice bench, `signoff sim` from a scratch configuration with the drawn slice extracted and every other cell on its schematic, RST, the replica line, TRIP and timing_gen's nodes saved. The circuit was made on a copy and is not in the sources.

The fix tried next was a low-threshold detector on TRIP with a short path to the end of the pulse (the note on the reset detector loaded by the pulse gate).
