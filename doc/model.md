# Real-number model of the match lines

The model is a SystemVerilog description of the sixteen match lines, the replica line, the predict cut and the sense amplifiers, with the RTL encoder (`rtl/tcam_prienc.sv`) behind it. It runs in Icarus 13. Each search is solved in closed form from block runs of the same corner, so a million searches over random tables take about half an hour and can count the rare wrong answers that mismatch causes.

## What the model holds

Every line obeys C(V) dV/dt = I(V), where both sides come from tables on a grid of 37 points from 0 V to VDD. On each grid segment the current is linear and the capacitance constant, so the line follows an exponential towards the segment's own end value and the time to the next grid point is a logarithm. The model steps from segment to segment and never integrates in time.

A search runs as follows, with times taken from the rising CLK edge:

- RST rises at `t_reset_rise` and empties each line with the time constant `reset_tau`, starting from where the previous search left it.
- The source switches on at `t_source_on`. A line then charges with its source current `i_source` (scaled by its own mismatch), the leakage of the slice `i_slice`, the leakage of a matched row `i_leak`, and one `i_stack` pull-down for every conducting compare stack.
- The replica line charges from 0 V with the same source, its slice's leakage and the dummy row's `i_replica` into `c_replica`. PREDICT rises `d_predict` after the replica reaches its trip point.
- At PREDICT every line still below `trip_fall_v` is cut, and its source turns off `d_cut` later. A cut line keeps only its leakage and pull-down currents.
- SAE rises at the later of `d_sae_clock` after CLK falls and `d_sae_predict` after PREDICT.
- The sense amplifier of a cut line never fires. Its MATCH is written low at the later of `d_miss_sae` after SAE and `d_miss_cut` after its cut, so a one-bit miss does not wait for the sense law.
- Every line that is not cut is compared with VREF plus its offset. If the result differs from the one its latch holds, MATCH switches after `a + b ln(1 V / |dV|)`, with its own pair of constants for a rising and for a falling MATCH.
- The encoder registers MATCH on the next rising edge, as in the transistor benches.

The key is taken as settled before the sources switch on (it arrives 0.3 ns after CLK and the sources 0.69 ns after it at tt). The position of the conducting stack along the line, the kickback of the sense amplifier onto its line and the pattern dependence of the matched-line leakage are left out. A line that falls below its trip point after PREDICT would set its latch late, but no line does that in the model, because the key is settled before the sources switch on.

| File | Contents |
| --- | --- |
| `model/tcam_model.sv` | Lines, replica, predict cut and sense amplifiers, reading the parameter file |
| `model/tcam_model_run.sv` | Top level with the encoder, for a given table and keys or for random tables |
| `benches/model_line.sp` | DC sweep and 10 MHz AC points of the line fixtures |
| `benches/model_timing.sp` | timing_gen with 17 slices, the replica, 16 lines held around VREF and a matched row charging from its own slice |
| `benches/model_search.sp` | Whole macro with the search table preset by .ic and its 16 keys |
| `tcl/model_bench.tcl` | The `model` bench (`compare`: block runs, transistor search, the model on the same table) and the `model_random` bench (`random`: block runs, then the random tables), each run by signoff at a corner |
| `mk/model.mk` | `make -j2 model-long` and `make model-ss` |

### Trip inverter lag

TRIP lags a rising line by far more than a gate delay, because near its static trip point the trip inverter's NMOS is barely on and its PMOS is weak. On a matched row charging at tt, TRIP falls through VDD/2 when the line is at 0.839 V, 201 mV above the static trip point of 0.638 V. The predict latch samples TRIP, so a line at PREDICT is cut if it is below the level at which its TRIP falls, not below the static trip point.

The model therefore makes its cut test against `trip_fall_v`, the line level at which a rising line's TRIP falls through VDD/2, read from a matched row in the timing run (below). In the random tables each line's trip-point draw is added to `trip_fall_v`. The replica is still judged against the static trip point `trip_v`, because `d_predict` is measured from the replica's static crossing and already holds the lag of the replica's own TRIP, which also drives timing_gen and 3 fF of wire.

The level is measured on a line rising at the slope of a matched line (0.96 V/ns at tt, 0.55 V/ns at ss_cold). The lag in volts depends on that slope, and the model takes it as fixed for every line.

## Block runs

Each of the two benches runs the block decks at its corner and takes every parameter from them, and `model` then runs the search deck. Nothing is carried over from another run, so `model_random` repeats the block runs rather than read the parameters of `model`.

- The line run sweeps one node from 0 V to VDD in steps of VDD/180. The node feeds, each through its own ammeter, a slice with its source on (with ml_bias), a slice with its source off, a row of line M of the slice table that matches its key, the same row with column 15 flipped in the key, and a replica row. The source current is the on slice less the off slice, and the stack current is the matched row less the one-bit miss row. The storage nodes of both rows are held by sources, because a free cell flipped once the sweep passed about 0.15 V. The trip point is where the on slice's TRIP falls through VDD/2. The same fixtures give the capacitance at 19 bias points from the imaginary part of their 10 MHz current.
- The timing run has timing_gen on its own supply, ml_bias, the replica row and its slice, and 16 slices whose lines are held through 100 Ohm at VREF plus or minus 5 to 700 mV, swapping sign on every search. Four searches run from the solved operating point. The first only clears the latches. The third is high for 1 ns so that SAE waits for PREDICT, and gives `d_sae_predict`. The last is high for 4 ns so that CLK falls after PREDICT even at ss_cold, and gives `d_sae_clock`.
- A matched row (line M under its own key) charges from a seventeenth sense slice in the timing run. Its RST, PRE and VBP come through unity-gain copies of the shared nets, so it adds no load to them, and its PREDICT and SAE are tied low. `trip_fall_v` is its line level at the moment its TRIP falls through VDD/2, averaged over the three searches.
- Which held lines are cut is read from each slice's TRIP at PREDICT. A TRIP above 0.8 VDD is a cut line and one below 0.2 VDD is a line that is not cut. A line in between is left out of every fit and counted (`undecided_lines`). The line 200 mV below VREF is not cut at tt and is cut at ss_cold, where TRIP is still high at PREDICT although the line is above the static trip point.
- `d_miss_sae` is the mean time from SAE to the MATCH of the cut lines in the last search, and `d_miss_cut` the mean time from the cut (PREDICT plus `d_cut`) to their MATCH in the third. When SAE in the third search comes after the cut's own path, `d_miss_cut` reads long by the same amount, and the model's later-of rule gives the same time in that case.
- The sense delay law is fitted by least squares to every MATCH of a line that is not cut and switches, against the line minus VREF read at SAE.
- `d_cut` is taken from slice 7, which is held 700 mV below VREF in the first and last searches. The run fails if its TRIP does not show it cut.
- The search run is the whole macro with the search table preset by .ic, VBP left to settle for 40 ns, then the 16 keys of the search bench at 5 ns, with the encoder through d_cosim. It reads the hit flag and address of each key 3 ns after the next rising edge, as the search bench does.

## Parameters

From `signoff sim signoff/daematchsense.toml model --corner tt --schematic --out build/m_tt` (1.80 V, 27 C), schematic, nominal devices. The column for ss_cold (1.62 V, 0 C) is from the same bench run by `make model-ss`.

| Parameter | tt | ss_cold |
| --- | --- | --- |
| Static trip point (`trip_v`) | 0.638 V | 0.594 V |
| Level at which a rising line's TRIP falls (`trip_fall_v`) | 0.839 V | 0.833 V |
| Source current at 0 V, 0.9 V, 1.35 V | 81.2, 78.7, 70.4 uA | 46.0, 44.7, 36.3 uA |
| One stack at 0.45 V, 0.9 V, VDD | 116.1, 158.9, 176.1 uA | 89.7, 108.9, 117.4 uA |
| Matched row leakage at 0.9 V | 0.060 nA | 0.058 nA |
| Line capacitance at 0 V, 0.9 V, VDD | 94.2, 82.1, 57.0 fF | 98.0, 77.7, 59.5 fF |
| Replica capacitance at 0 V, 0.9 V, VDD | 100.7, 86.1, 59.4 fF | 104.3, 79.8, 62.2 fF |
| RST rising, reset time constant | 0.252 ns, 73.0 ps | 0.338 ns, 87.7 ps |
| Source on (`t_source_on`) | 0.692 ns | 0.979 ns |
| Replica at its trip point to PREDICT (`d_predict`) | 0.542 ns | 0.895 ns |
| PREDICT to the cut (`d_cut`) | 0.226 ns | 0.332 ns |
| CLK falling to SAE (`d_sae_clock`) | 0.238 ns | 0.330 ns |
| PREDICT to SAE (`d_sae_predict`) | 0.073 ns | 0.103 ns |
| SAE to a cut line's MATCH falling (`d_miss_sae`) | 0.292 ns | 0.433 ns |
| Cut to a cut line's MATCH falling (`d_miss_cut`) | 0.172 ns | 0.253 ns |
| SAE to MATCH rising | 0.379 ns + 26.2 ps ln(1 V / dV) | 0.509 ns + 70.3 ps ln(1 V / dV) |
| SAE to MATCH falling, line not cut | 0.397 ns + 25.9 ps ln(1 V / dV) | 0.608 ns + 60.6 ps ln(1 V / dV) |

The line capacitance falls by about 40% above 1.1 V, because the top device of a stored one turns off there and takes its inner node off the line. The replica is about 5% heavier than line M over the charging range. The falling sense law was fitted from 17 decisions at tt and 14 at ss_cold, and each forced-miss delay from 2 cut lines at tt and 3 at ss_cold, with no undecided line at either corner.

## Model against transistors

The comparison is made on the search table and its 16 keys. The delay is taken from CLK falling to the MATCH of a one-bit miss falling through VDD/2, over the 17 one-bit misses of that table (each wide rule in every search from key 1 on, entry 0 in search 2 and entry 7 in search 14). The largest of each side is compared. A one-bit miss that does not fall on one side makes the error 100%.

Every one-bit miss is a cut line, so its delay is the forced miss. At tt SAE follows CLK, and the delay is `d_sae_clock` plus `d_miss_sae` for every one of them. At ss_cold SAE waits for PREDICT, and the delay is set by the replica's charge, `d_predict`, `d_cut` and `d_miss_cut`, so the line equations are compared there.

| Figure | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model |
| --- | --- | --- | --- | --- |
| One-bit miss delay, largest | 0.5338 ns | 0.5300 ns | 1.1534 ns | 1.2250 ns |
| Delay error (model_delay, at most 15%) | | 0.71% | | 6.21% |
| Keys with the same hit flag and address (model_addresses, at least 16) | 16 of 16 | | 16 of 16 | |

Both columns are from the schematic slice. The tt run is the `signoff sim` named under Parameters, and the ss_cold run is `make model-ss`, which calls `signoff sim --corner ss_cold --schematic --out build/signoff-model/ss signoff/daematchsense.toml model` and writes the figures to `build/model/ss/compare.txt`. The transistor search took 388 s of CPU at tt and 396 s at ss_cold.

At ss_cold the model is 72 ps late, and nearly all of it is PREDICT. In the transistor search the replica crosses its static trip point 2.16 ns after the rising edge and PREDICT follows at 3.05 ns. The model's replica reaches its trip point at 2.24 ns and its PREDICT comes at 3.14 ns. From PREDICT to MATCH falling the two agree within 9 ps (0.594 ns on the transistors, 0.585 ns in the model). The replica in the timing run crosses at 2.18 ns, so the model's replica charge (from the DC currents and the 10 MHz capacitance) is about 5% slow against the transistor replica of its own run, and that run is 20 ps slower again than the macro. The model's PREDICT is about 80 ps late at tt as well (1.98 ns against 1.90 ns), which the tt comparison cannot see because SAE follows CLK there.

Before the sense amplifier of a cut line was held off, a one-bit miss was sensed against VREF, and the same comparison at tt gave 0.7446 ns on the transistors and an error of 2.12% on the schematic slice, and 2.80% with the drawn slice in the CI run of commit d7caa4f. The drawn slice does not carry that change yet.

The model writes the trajectory of line 0 in search 2 (a one-bit miss on bit 4 after a match) as `model_trace.dat` in the bench's run folder, and the bench writes the same line from the transistor run as `transistor_trace.dat`, both as time from the rising edge and line voltage. In the tt run at 1.5 ns the model is at 258 mV and the transistors at 276 mV, and at 2.0 ns at 279 and 291 mV. The transistor line starts to fall earlier, as its PREDICT does: at 2.2 ns it is at 219 mV against 282 mV in the model. At SAE (2.74 ns) the two are at 34 mV and 47 mV. Both files plot directly, for example `plot "model_trace.dat" with lines, "transistor_trace.dat" with lines` in gnuplot.

## Random tables

Each search draws a new table, a new key and a new set of mismatch values, so every search is an independent sample of the macro. A bit is a don't-care with a probability of one quarter and otherwise 0 or 1. The key matches one entry chosen at random, and in half of the searches one of that entry's stored bits is flipped, so one-bit misses are common.

| Drawn value | Sigma | Source |
| --- | --- | --- |
| Sense offset of each line | 5.15 mV | Offset bench, 30 fixed seeds at tt, schematic slice (README, Results) |
| Trip point of each line and of the replica | 5.2 mV | Largest trip-point sigma of the predict-margin run, 30 seeds at ss_cold (Predict margin under mismatch, Results) |
| Source current of each line and of the replica | 3.5% | Matched-margin sigma of the same run at ss_cold (55 mV on a line near 1.1 V at PREDICT), less both trip points, split evenly between the line's source and the replica's |

A missed hit is a search whose lowest matching entry is read as a miss or behind a later address. A false hit is a search whose encoder reports an entry that does not match, or a hit where nothing matches. The bench also counts single lines read wrong.

The bench runs 10,000 searches with seed 1 at tt, with the offset of the schematic slice (mean 0, sigma 5.15 mV). In `signoff sim signoff/daematchsense.toml model_random --corner tt --schematic` it found 0 missed hits and 0 false hits (5,046 searches with a hit), and no line read wrong.

`make model-ss` runs the same 10,000 searches at ss_cold on the parameters of its own `model` run (`build/signoff-model/ss/spec/model/ss_cold/model_params.txt`), with the offset of the drawn slice: a mean of +9.71 mV added to VREF on every line and a sigma of 5.65 mV (offset bench, 30 fixed seeds at tt, extracted slice). The trip and source sigmas are those above. The offset mean is not scaled with the sigmas. The table goes to `build/model/ss/table.md`.

| Corner | Offset mean, sigma | Searches | Hits | Missed hits | False hits | Matched lines read as miss | Missing lines read as match |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0, 5.15 mV | 10000 | 5046 | 0 | 0 | 0 | 0 |
| ss_cold | +9.71 mV, 5.65 mV | 10000 | 5046 | 0 | 0 | 0 | 0 |

At ss_cold a matched row in the timing run is about 1.2 V at PREDICT against a cut level of 0.833 V, and well above VREF at SAE, so neither the trip spread nor the offset mean comes near a wrong decision at these sigmas. The model's late PREDICT (Model against transistors) leaves its matched lines about 45 mV higher at PREDICT than the transistors', which makes this count slightly optimistic.

## Long run

`make -j2 model-long` first runs the `model` bench at tt with `signoff sim` into `build/signoff-model/long`, then runs 1,000,000 searches at each offset scale on its own core, and writes the table to `build/model/long/table.md`. The scale multiplies all three sigmas. The target is not part of CI.

The run below was made with the model before the sense amplifier of a cut line was held off and before the cut test used `trip_fall_v`, so it judged each line against the static trip point. It took its parameters from a bench run at tt on the schematic slice, with seed 1 at every scale. Each scale took 35 to 37 minutes of one core. It has not been repeated with the present model.

| Offset scale | Searches | Hits | Missed hits | False hits | Matched lines read as miss | Missing lines read as match |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 1000000 | 503489 | 0 | 0 | 0 | 0 |
| 2 | 1000000 | 503489 | 0 | 0 | 0 | 0 |
| 3 | 1000000 | 503489 | 20 | 0 | 20 | 0 |
| 5 | 1000000 | 503489 | 3978 | 2 | 4005 | 2 |

No search went wrong at the measured sigmas or at twice them. The first errors appear at three times the sigmas, where 20 matched lines in a million searches were read as misses, each the lowest match of its search. A matched line that keeps its source is far above VREF at SAE (entry 10 of search 2 is at 1.77 V there in the transistor search at tt), so these lines must have been cut at PREDICT, which points at the predict margin rather than the sense offset. At five times the sigmas 3,978 searches missed their hit and 2 gave a false hit. We did not look into the two false hits. A one-bit miss settles near 0.28 V with its source on, far below VREF, so they are more likely a late SAE than a line above VREF, but that has not been checked.

## Planted fault

The run below was made before the sense amplifier of a cut line was held off.

`tests/faults/compare_device_width.patch` draws the top device of compare stack A in tcam_cell at W=7 instead of W=0.7, and is aimed at the model_missed_hits row. We ran the `model` bench at tt on a patched copy of the tree with its netlists rebuilt. The line run then gave 245 fF of line capacitance at 0.9 V against 85.5 fF for the unchanged replica, every matched line was cut at PREDICT, and the random-table run missed the hit of all 5,046 searches that had one. The delay error was 100%, because no one-bit miss fell on either side. The transistors and the model still agreed on all 16 keys, since both read every key as a miss.

## Tool notes

- `$countones` of an expression gave wrong counts in Icarus 13 without a warning. The mismatch count is a plain loop.
- A queue inside an automatic task made vvp crash with a segmentation fault before time zero. Keys are held in a fixed array.
- Icarus 13 has no `getc()` on strings and no method call on the result of another (`substr(...).atoi()`), and functions cannot take `inout` arguments, so the solver is written as tasks.
- The parameter reader fails on any text after the number, so a SPICE suffix (`100p`) stops the run rather than reading as 100.
