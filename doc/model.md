# Real-number model of the match lines

The model is a SystemVerilog description of the sixteen match lines, the replica line, the predict cut and the sense amplifiers, with the RTL encoder (`rtl/tcam_prienc.sv`) behind it. It runs in Icarus 13. Each search is solved in closed form from block runs of the same corner, so a million searches over random tables take about half an hour and can count the rare wrong answers that mismatch causes.

## What the model holds

Every line obeys C(V) dV/dt = I(V), where both sides come from tables on a grid of 37 points from 0 V to VDD. On each grid segment the current is linear and the capacitance constant, so the line follows an exponential towards the segment's own end value and the time to the next grid point is a logarithm. The model steps from segment to segment and never integrates in time.

A search runs as follows, with times taken from the rising CLK edge:

- RST rises at `t_reset_rise` and empties each line with the time constant `reset_tau`, starting from where the previous search left it.
- The source switches on at `t_source_on`. A line then charges with its source current `i_source` (scaled by its own mismatch), the leakage of the slice `i_slice`, the leakage of a matched row `i_leak`, and one `i_stack` pull-down for every conducting compare stack.
- The replica line charges from 0 V with the same source, its slice's leakage and the dummy row's `i_replica` into `c_replica`. PREDICT rises `d_predict` after the replica reaches its trip point.
- At PREDICT every line still below its own trip point is judged a miss, and its source turns off `d_cut` later. A cut line keeps only its leakage and pull-down currents.
- SAE rises at the later of `d_sae_clock` after CLK falls and `d_sae_predict` after PREDICT.
- Each sense amplifier compares its line with VREF plus its offset. If the result differs from the one it holds, MATCH switches after `a + b ln(1 V / |dV|)`, with its own pair of constants for a rising and for a falling MATCH.
- The encoder registers MATCH on the next rising edge, as in the transistor benches.

The key is taken as settled before the sources switch on (it arrives 0.3 ns after CLK and the sources 0.74 ns after it at tt). The position of the conducting stack along the line, the kickback of the sense amplifier onto its line and the pattern dependence of the matched-line leakage are left out. The lag of the trip inverter behind a rising line is part of `d_predict`, because that delay is measured from the replica crossing its static trip point.

| File | Contents |
| --- | --- |
| `model/tcam_model.sv` | Lines, replica, predict cut and sense amplifiers, reading the parameter file |
| `model/tcam_model_run.sv` | Top level with the encoder, for a given table and keys or for random tables |
| `benches/model_line.sp` | DC sweep and 10 MHz AC points of the line fixtures |
| `benches/model_timing.sp` | timing_gen with 17 slices, the replica and 16 lines held around VREF |
| `benches/model_search.sp` | Whole macro with the search table preset by .ic and its 16 keys |
| `tcl/model_bench.tcl` | The `model` bench (`compare`: block runs, transistor search, the model on the same table) and the `model_random` bench (`random`: block runs, then the random tables), each run by signoff at a corner |
| `mk/model.mk` | `make -j2 model-long` |

## Block runs

Each of the two benches runs the block decks at its corner and takes every parameter from them, and `model` then runs the search deck. Nothing is carried over from another run, so `model_random` repeats the block runs rather than read the parameters of `model`.

- The line run sweeps one node from 0 V to VDD in steps of VDD/180. The node feeds, each through its own ammeter, a slice with its source on (with ml_bias), a slice with its source off, a row of line M of the slice table that matches its key, the same row with column 15 flipped in the key, and a replica row. The source current is the on slice less the off slice, and the stack current is the matched row less the one-bit miss row. The storage nodes of both rows are held by sources, because a free cell flipped once the sweep passed about 0.15 V. The trip point is where the on slice's TRIP falls through VDD/2. The same fixtures give the capacitance at 19 bias points from the imaginary part of their 10 MHz current.
- The timing run has timing_gen on its own supply, ml_bias, the replica row and its slice, and 16 slices whose lines are held through 100 Ohm at VREF plus or minus 5 to 700 mV, swapping sign on every search. Four searches run from the solved operating point. The first only clears the latches, and the third is high for 1 ns alone so that SAE waits for PREDICT there. The sense delay law is fitted by least squares to every MATCH that switches, against the line minus VREF read at SAE.
- The search run is the whole macro with the search table preset by .ic, VBP left to settle for 40 ns, then the 16 keys of the search bench at 5 ns, with the encoder through d_cosim. It reads the hit flag and address of each key 3 ns after the next rising edge, as the search bench does.

## Parameters at tt

From `signoff sim` of the `model` bench at tt (1.80 V, 27 C), schematic, nominal devices.

| Parameter | Value |
| --- | --- |
| Trip point | 0.638 V |
| Source current at 0 V, 0.9 V, 1.35 V | 81.2, 78.7, 70.4 uA |
| One stack at 0.45 V, 0.9 V, 1.8 V | 115.9, 158.9, 176.1 uA |
| Matched row leakage at 0.9 V | 0.060 nA |
| Line capacitance at 0 V, 0.9 V, 1.8 V | 93.3, 81.5, 56.4 fF |
| Replica capacitance at 0 V, 0.9 V, 1.8 V | 99.9, 85.5, 58.8 fF |
| RST rising, reset time constant | 0.274 ns, 73.5 ps |
| Source on | 0.740 ns |
| Replica at its trip point to PREDICT | 0.505 ns |
| PREDICT to the cut | 0.201 ns |
| CLK falling to SAE, PREDICT to SAE | 0.298 ns, 0.093 ns |
| SAE to MATCH rising | 0.342 ns + 32.1 ps ln(1 V / dV) |
| SAE to MATCH falling | 0.429 ns + 12.4 ps ln(1 V / dV) |

The line capacitance falls by about 40% above 1.1 V, because the top device of a stored one turns off there and takes its inner node off the line. The replica is about 5% heavier than line M over the charging range.

## Model against transistors

The comparison is made on the search table and its 16 keys. The delay is taken from CLK falling to the MATCH of a one-bit miss falling through VDD/2, over the 17 one-bit misses of that table (each wide rule in every search from key 1 on, entry 0 in search 2 and entry 7 in search 14). The largest of each side is compared. A one-bit miss that does not fall on one side makes the error 100%.

| Figure | Transistors (schematic) | Model | Row |
| --- | --- | --- | --- |
| One-bit miss delay, largest | 0.7446 ns | 0.7288 ns | |
| Delay error | | 2.12% | model_delay, at most 15% |
| Keys with the same hit flag and address | 16 of 16 | | model_addresses, at least 16 |

That run was on the schematic slice. With the drawn slice and the present timing_gen (CI run of commit d7caa4f) the figures are 0.7899 ns on the transistors and 0.7677 ns in the model, 2.80%, with 16 of 16 keys alike; the model's block run gives SAE 42 ps ahead of PREDICT's mid-point (`sae_predict_ns`), because SAE now comes from the strobe itself.

The transistor search took 362 s of CPU. The model writes the trajectory of line 0 in search 2 (a one-bit miss on bit 4 after a match) as `model_trace.dat` in the bench's run folder, and the bench writes the same line from the transistor run as `transistor_trace.dat`, both as time from the rising edge and line voltage. At 1.5 ns the model is at 255 mV and the transistors at 273 mV, and at 2.0 ns at 279 and 290 mV. After the cut the model line falls faster: at SAE (2.8 ns) it is near 20 mV where the transistor line is near 90 mV. Both files plot directly, for example `plot "model_trace.dat" with lines, "transistor_trace.dat" with lines` in gnuplot.

## Random tables

Each search draws a new table, a new key and a new set of mismatch values, so every search is an independent sample of the macro. A bit is a don't-care with a probability of one quarter and otherwise 0 or 1. The key matches one entry chosen at random, and in half of the searches one of that entry's stored bits is flipped, so one-bit misses are common.

| Drawn value | Sigma | Source |
| --- | --- | --- |
| Sense offset of each line | 5.15 mV | Offset bench, 30 fixed seeds at tt, schematic slice (README, Results) |
| Trip point of each line and of the replica | 5.2 mV | Largest trip-point sigma of the predict-margin run, 30 seeds at ss_cold (Predict margin under mismatch, Results) |
| Source current of each line and of the replica | 3.5% | Matched-margin sigma of the same run at ss_cold (55 mV on a line near 1.1 V at PREDICT), less both trip points, split evenly between the line's source and the replica's |

A missed hit is a search whose lowest matching entry is read as a miss or behind a later address. A false hit is a search whose encoder reports an entry that does not match, or a hit where nothing matches. The bench also counts single lines read wrong.

The bench runs 10,000 searches with seed 1 at tt. It found 0 missed hits and 0 false hits (5,046 searches with a hit), and no line read wrong.

## Long run

`make -j2 model-long` first runs the `model` bench at tt with `signoff sim` into `build/signoff-model/long`, then runs 1,000,000 searches at each offset scale on its own core, and writes the table to `build/model/long/table.md`. The scale multiplies all three sigmas. The target is not part of CI.

The run below took its parameters from the bench run at tt named under Parameters at tt (`MODEL_PARAMS` pointed at that run's `model_params.txt`), with seed 1 at every scale. Each scale took 35 to 37 minutes of one core.

| Offset scale | Searches | Hits | Missed hits | False hits | Matched lines read as miss | Missing lines read as match |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 1000000 | 503489 | 0 | 0 | 0 | 0 |
| 2 | 1000000 | 503489 | 0 | 0 | 0 | 0 |
| 3 | 1000000 | 503489 | 20 | 0 | 20 | 0 |
| 5 | 1000000 | 503489 | 3978 | 2 | 4005 | 2 |

No search went wrong at the measured sigmas or at twice them. The first errors appear at three times the sigmas, where 20 matched lines in a million searches were read as misses, each the lowest match of its search. A matched line that keeps its source is far above VREF at SAE (entry 10 of search 2 is at 1.77 V there in the transistor search at tt), so these lines must have been cut at PREDICT, which points at the predict margin rather than the sense offset. At five times the sigmas 3,978 searches missed their hit and 2 gave a false hit. We did not look into the two false hits. A one-bit miss settles near 0.28 V with its source on, far below VREF, so they are more likely a late SAE than a line above VREF, but that has not been checked.

## Planted fault

`tests/faults/compare_device_width.patch` draws the top device of compare stack A in tcam_cell at W=7 instead of W=0.7, and is aimed at the model_missed_hits row. We ran the `model` bench at tt on a patched copy of the tree with its netlists rebuilt. The line run then gave 245 fF of line capacitance at 0.9 V against 85.5 fF for the unchanged replica, every matched line was cut at PREDICT, and the random-table run missed the hit of all 5,046 searches that had one. The delay error was 100%, because no one-bit miss fell on either side. The transistors and the model still agreed on all 16 keys, since both read every key as a miss.

## Tool notes

- `$countones` of an expression gave wrong counts in Icarus 13 without a warning. The mismatch count is a plain loop.
- A queue inside an automatic task made vvp crash with a segmentation fault before time zero. Keys are held in a fixed array.
- Icarus 13 has no `getc()` on strings and no method call on the result of another (`substr(...).atoi()`), and functions cannot take `inout` arguments, so the solver is written as tasks.
- The parameter reader fails on any text after the number, so a SPICE suffix (`100p`) stops the run rather than reading as 100.
