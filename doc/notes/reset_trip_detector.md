# Reset detector loaded by the pulse gate

The second self-timed reset sensed TRIP with an lvt NMOS (1.5 um) under the CLK NMOS, against a weak keeper (0.42/0.5 um), in a latch that is cleared while CLK is low. The latch node drove the pulse NAND directly through a 6 um PMOS, and the RST driver went to 16/10 um so that RST falls quickly once the pulse ends. The strobe was that of the first try, TRIP through one inverter into the PREDICT and SAE gates.

The detector was meant to switch near 0.45 V of TRIP, but its node carried the NAND's gates (10 um), so it fell only as fast as the lvt device could pull it while TRIP was still climbing. It crossed half of VDD when TRIP was at 1.13 V at ss_cold and 1.39 V at fs_hot. At ss_cold and 0 C the detector took 0.25 ns from TRIP at 0.45 V, the NAND 0.15 ns and the driver 0.09 ns, and TRIP itself reached 0.45 V 85 ps after the replica line had passed 10% of VDD. RST lasted 0.86 ns against 0.49 ns, and eval_delay with 45% duty was 2.244 ns, with 64 of 64 decisions right. The margin was 573 ps there and 268 ps at fs_hot and 100 C.

The longer reset also cost power outside timing_gen. The search bench at tt drew 3.0636 mW, 0.4765 mW of it in timing_gen, against 2.9936 and 0.4633 mW with the present timing_gen. With the present pulse the lines are still at 15 to 23 mV on average when RST falls at tt (up to 114 mV), while both tries left every line at -3 to -10 mV when RST fell (ff_hot and ss_cold). Each line then draws more charge to precharge, and the replica line, starting from -15 mV instead of +26 mV at ss_cold, took 0.32 ns instead of 0.24 ns for its first 0.1 V.

| Figure | fs_hot, 100 C | ss_cold, 0 C, 45% duty | tt (search bench) |
| --- | --- | --- | --- |
| Reset margin (ps) | 268 | 573 | |
| RST pulse (ns) | 0.50 | 0.86 | |
| eval_delay (ns) | 0.711 | 2.244 | |
| decisions_correct or keys_correct | 64 | 64 | 16 |
| power (mW) | | | 3.0636 |

Slice bench and search bench, `signoff sim` from a scratch configuration with the drawn slice extracted and every other cell on its schematic. The circuit was made on a copy and is not in the sources.

A fix would detect TRIP on a node that drives one small gate, buffer it to the pulse NAND, and keep the chain short enough that the pulse ends no later than today's at ss_cold. It has not been run, and the power that a deeper reset costs in the lines is not paid back by it.
