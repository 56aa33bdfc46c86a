# Evaluation delay at ss_cold set by the rising edge

At ss_cold SAE waits for PREDICT, and PREDICT is timed from the rising edge. A shorter high phase therefore adds its whole shortfall to the delay from CLK falling. In the review of the first cut, 45% duty gave 2.004 ns at ss_cold and 0 C, over the 2.0 ns row, and a replica source 3 sigma weak added about 0.19 ns more.

We took the time out of the rising-edge path rather than the evaluation path.

- PRE now follows the reset pulse through two stages instead of RST through three, so the sources turn on 0.25 ns sooner at ss_cold (1.08 ns after CLK rises, against 1.31 ns).
- The strobe's NOR, NAND and driver were widened. At ss_cold PREDICT follows the replica's TRIP by 0.35 ns.
- The replica's extra load went from 10 fF to 7 fF. The predict margin under mismatch at ss_cold is still 431 mV on average with a sigma of 55 mV over 30 samples.
- The smaller input pair of the sense amplifier lightened every line by a few fF.

Runs on the schematic slice bench at ss_cold and 0 C (`signoff sim` of the slice bench on the frozen netlists):

| Case | eval_delay_ns |
| --- | --- |
| 50% duty | 1.459 |
| 45% duty | 1.743 |
| 55% duty | 1.195 |
| 45% duty, replica's source gates 11 mV weak, its trip NMOS gate 10 mV and PMOS gate 33 mV late | 1.892 |

The shifts of the last case are three sigma by the kit's matching constants for the two 1 um2 source units together, the 1 um2 trip NMOS and the 0.21 um2 trip PMOS, each applied by a DC source in series with the gate in a copy of the replica's controller. Every case decided 64 of 64. The same 55% stimulus at tt gave 0.744 ns. The specification's 1.5 ns stretch is met at 50% and 55% duty and missed at 45%.
