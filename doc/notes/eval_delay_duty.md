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

## With the drawn slice

The drawn slice is slower than the schematic one, and the same shift then crossed the row: 1.817 ns at 50% and 2.035 ns at 45% at ss_cold and 0 C (CI run and `make crossings-drawn` of commit fb5c863). A slice bench at ss_cold with timing_gen's nodes saved split the 45% case from CLK rising as 1.09 ns to PRE at half of VDD, 1.68 ns for the replica to reach its trip point, 0.53 ns from the replica's TRIP to SAE through four stages, and 1.0 ns from SAE to MATCH.

We changed timing_gen only, so the slice kept its drawing.

- The PRE driver went from 4/2 um to 10/5 um, and its first stage from 2/1 um to 4/2 um. PRE rose slowly on its 17 slices and 18 fF of wire, and now reaches half of VDD 0.1 ns sooner. The sources then turn on as RST lets go, and the replica crosses its trip point 0.15 ns sooner.
- SAE is CLK low and the strobe s1, through a NAND2 and the SAE driver, instead of CLK low and PREDICT through four stages. At ss_cold SAE now rises with PREDICT.

Slice bench at ss_cold and 0 C, drawn slice, `signoff sim` on the changed netlists:

| Case | Before | After |
| --- | --- | --- |
| 50% duty | 1.817 ns | 1.538 ns |
| 45% duty | 2.035 ns | 1.782 ns |
| 55% duty | 1.568 ns | 1.311 ns |
| 45% duty, replica's source gates 11 mV weak, its trip NMOS gate 10 mV and PMOS gate 33 mV late | not run | 1.958 ns |

The last case applies the same three-sigma shifts as on the schematic, by DC sources in series with the gates of the replica's source units and trip inverter in a copy of the extracted slice that only the replica uses. Every case decided 64 of 64. At tt the delay fell from 0.91 to 0.78 ns with 50% duty.

The faster strobe has a price. The matched lines are read earlier, so the heaviest matched line stands less far above VREF at SAE: 297 mV instead of 373 mV at ss_cold and 0 C with 45% duty, and 207 mV instead of 265 mV at ss and 100 C with 50% duty. A replica three sigma weak reads them later and higher (404 mV at ss_cold, 45%). The predict margin of a matched line grew, from 435 to 473 mV at ss_cold with 45% duty, because PREDICT now follows s1 with a little more load.

## With wire resistance

The slice is extracted with capacitance only in every bench. We ran the 45% duty case once more with `parasitics = "rc"` on the slice (scratch configuration, `signoff sim` at ss_cold and 0 C, present timing_gen). eval_delay rose from 1.782 to 1.882 ns, and the weak-replica case from 1.958 to 2.080 ns, over the 2.0 ns row. In the weak-replica run the replica's own slice is the capacitance-only copy with the gate shifts, and the 16 line slices carry their resistance. Every run decided 64 of 64. Most of the 0.1 ns is in SAE to MATCH, whose joins run on li, so moving the sense path's joins to metal is the next step for the slice's drawing.

## In the slice bench

The slice bench now searches keys 0 and 1 once more with CLK high for 45% and once more for 55% of the period, after its four 50% searches, and the rows `eval_delay_45` and `eval_delay_55` hold those delays to 2.0 ns at every corner and at 0 and 100 C. Every other slice row is judged over the eight searches. MATCH of the west stack (rows 8 to 15, line W among them) carries 18 fF more, for about 90 um across the array to the encoder, and the replica's TRIP carries 3 fF. The SAE NAND's pull-down went from 3 to 1 um (doc/notes/strobe_margin.md).

Slice bench at ss_cold and 0 C, drawn slice, `signoff sim` of the committed configuration and of scratch copies for the weak replica and for wire resistance:

| Case | 50% | 45% | 55% |
| --- | --- | --- | --- |
| Capacitance-only extraction | 1.686 ns | 1.958 ns | 1.473 ns |
| Replica's source gates 11 mV weak, its trip NMOS gate 10 mV and PMOS gate 33 mV late | 1.827 ns | 2.075 ns | 1.579 ns |
| Slice extracted with `parasitics = "rc"` | 1.770 ns | 2.024 ns | 1.548 ns |
| Both | 1.932 ns | 2.188 ns | 1.698 ns |

Every case decided 128 of 128. The MATCH wire added about 60 ps against the runs above, and the later SAE 83 ps at 45%. With the SAE NAND's pull-down at 1.5 um the four cases gave 1.896, 2.030, 1.962 and 2.134 ns at 45%. The 45% case stays under its row with the capacitance-only slice, and goes over it with the replica three sigma weak or with the slice's resistance. Drawing the sense path's joins in metal1 instead of li made the slice slower, not faster, and resistance added the same 0.12 ns to SAE to MATCH either way (doc/notes/offset_mean.md), so the resistance that matters is not in those joins.
