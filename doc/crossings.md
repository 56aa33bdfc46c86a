# Corner crossings

The locked corners pair slow devices with low supply and cold, and fast devices with high supply and heat. The specification's ranges also allow the crossings in between, where a circuit that is tuned on the locked corners can fall over: slow devices when hot, fast devices at low supply or cold, passives that move against the transistors, and a clock whose high phase is shorter than half the period. We ran the slice bench, the shortest bench that holds the whole match-line path, once at each crossing below, first on the schematic and then with the drawn slice extracted. None of these runs is part of CI.

## Runs

The runs below were made by `make crossings` as it then stood. It ran `signoff sim benches/crossings.toml slice --corner CORNER` for each of the first five corners, one whole-macro run at a time, and then a 45% duty variant at tt and ss_cold, a copy of the slice bench whose stimulus had CLK falling 2.25 ns after each rising edge instead of 2.5 ns. The slice bench then had four searches. Every run is on the schematic with nominal devices.

| Corner | Process | VDD (V) | Temperature (C) | Passives | CLK duty |
| --- | --- | --- | --- | --- | --- |
| ss_cold_low | ss | 1.62 | 0 | low | 50% |
| ss_hot | ss | 1.62 | 100 | high | 50% |
| ff_low_hot | ff | 1.62 | 100 | low | 50% |
| ff_cold | ff | 1.98 | 0 | low | 50% |
| ff_hot_high | ff | 1.98 | 100 | high | 50% |
| tt | tt | 1.80 | 27 | typical | 45% |
| ss_cold | ss | 1.62 | 0 | high | 45% |

## Results on the schematic

All runs were made on 2026-12-23 by `make crossings` on the schematic of commit a422ea7, one macro run at a time. The slice bench and its post are those of commit 75f61cb, and rerunning that post on the saved waveforms gives the same figures. For comparison with the duty variant, the plain slice bench was also run at tt and ss_cold from the same configuration (`signoff sim benches/crossings.toml slice --corner tt` and `--corner ss_cold`). Every run finished, and every row of `benches/crossings.toml` was met. The table holds every figure that the slice bench printed.

| Figure | ss_cold_low | ss_hot | ff_low_hot | ff_cold | ff_hot_high | tt, 45% | ss_cold, 45% | tt, 50% | ss_cold, 50% |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| eval_delay_ns (at most 2.0) | 1.4458 | 1.2320 | 0.7994 | 0.5400 | 0.5704 | 0.7422 | 1.7432 | 0.7432 | 1.4594 |
| margin_mv (at least 200) | 1054.80 | 914.87 | 1543.77 | 1977.87 | 1971.78 | 1651.52 | 1074.39 | 1741.78 | 1048.59 |
| miss_peak_v (at most 0.9) | 0.2012 | 0.2845 | 0.3090 | 0.3573 | 0.4482 | 0.3058 | 0.1989 | 0.3058 | 0.1990 |
| trip_v | 0.6722 | 0.6298 | 0.6124 | 0.6973 | 0.6652 | 0.6725 | 0.6722 | 0.6725 | 0.6722 |
| predict_miss_margin_mv | 478.43 | 357.72 | 316.41 | 351.68 | 246.41 | 376.98 | 479.33 | 377.01 | 479.27 |
| predict_match_margin_mv (at least 100) | 476.78 | 457.21 | 485.67 | 519.52 | 526.59 | 529.29 | 476.24 | 529.16 | 477.76 |
| match_minus_vref_mv | 422.99 | 360.19 | 752.67 | 960.49 | 957.67 | 797.81 | 435.52 | 848.31 | 417.73 |
| vbp_excursion_mv | 13.84 | 13.91 | 18.52 | 21.19 | 19.31 | 16.48 | 11.60 | 16.48 | 11.60 |
| decisions_correct (at least 64) | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 |
| predict_clear_ps (at least 100) | 372.8 | 356.8 | 240.7 | 174.3 | 178.9 | 244.6 | 371.6 | 244.6 | 372.8 |
| sim_points | 788 | 781 | 789 | 834 | 816 | 817 | 786 | 812 | 792 |
| cpu_s | 95.12 | 87.07 | 98.86 | 98.27 | 96.05 | 106.20 | 97.19 | 112.65 | 110.42 |

The bounds in the first column are those of the specification and of the project's rows, which `benches/crossings.toml` applies at these corners. An earlier trial at ss_cold_low, on an earlier revision of the circuit, ended with exit code -9 (killed) while four other macro runs held most of the machine's memory. It is not counted here.

## Observations on the schematic

- No crossing stops the macro from working. All 64 decisions are right everywhere, and the smallest sense margin (915 mV at ss_hot) and the highest miss peak (0.45 V at ff_hot_high) stay far from their bounds.
- Slow devices at 100 C give the lowest sense margin (915 mV) and the lowest matched line above VREF (360 mV), both below those of the locked ss_cold corner.
- Fast devices with high passives at 1.98 V and 100 C give the smallest one-bit miss margin at PREDICT (246 mV), and fast devices at 1.98 V and 0 C the shortest clear of PREDICT before RST falls (174 ps). Both keep a wide margin.
- A 45% CLK duty costs nothing at tt, where SAE follows CLK falling, except 90 mV of sense margin because the lines are read 0.25 ns earlier. At ss_cold, SAE waits for PREDICT at either duty, so MATCH comes at about the same time after the rising edge (34 ps later) and eval_delay grows by the 0.25 ns that CLK falls earlier, from 1.459 to 1.743 ns. That is still within the specification's 2.0 ns but no longer within the 1.5 ns stretch.
- Low passives at ss_cold (ss_cold_low) change eval_delay by less than 15 ps against the locked ss_cold corner with high passives.

## Results with the drawn slice

`make crossings-drawn` runs the same list from `benches/crossings_drawn.toml`, which is `benches/crossings.toml` with the layout key of ml_slice, so that every slice and the replica's are the drawn slice extracted with its wiring capacitance. The runs below were made on 2026-12-23 on the slice of commit fb5c863 (the sense amplifier with its smaller SAE buffer and reset devices), three macro runs at a time, with the commands of the make target. Every run finished.

| Figure | ss_cold_low | ss_hot | ff_low_hot | ff_cold | ff_hot_high | tt, 45% | ss_cold, 45% |
| --- | --- | --- | --- | --- | --- | --- | --- |
| eval_delay_ns (at most 2.0) | 1.8037 | 1.6087 | 0.981 | 0.6523 | 0.6837 | 0.8986 | 2.0354 |
| margin_mv (at least 200) | 991.97 | 818.95 | 1475.6 | 1975.5 | 1958.8 | 1524.6 | 972.29 |
| miss_peak_v (at most 0.9) | 0.2465 | 0.3221 | 0.3581 | 0.4248 | 0.4983 | 0.3604 | 0.2426 |
| trip_v | 0.6947 | 0.6501 | 0.6259 | 0.7074 | 0.6764 | 0.6871 | 0.6947 |
| predict_miss_margin_mv | 459.11 | 347.17 | 289.37 | 300.79 | 211.1 | 344.18 | 460.83 |
| predict_match_margin_mv (at least 100) | 446.14 | 372.65 | 348.02 | 454.72 | 448.07 | 438.26 | 435.32 |
| match_minus_vref_mv | 371.28 | 265.31 | 716.11 | 950.61 | 947.12 | 740.52 | 373.2 |
| vbp_excursion_mv | 22.48 | 21.47 | 27.98 | 32.55 | 28.91 | 26.26 | 19.06 |
| decisions_correct (at least 64) | 64 | 64 | 64 | 64 | 64 | 64 | 64 |
| predict_clear_ps (at least 100) | 315.7 | 289.4 | 174.6 | 126.9 | 119 | 182.8 | 312.1 |
| sim_points | 777 | 765 | 770 | 819 | 807 | 800 | 775 |
| cpu_s | 122.28 | 124.27 | 121.9 | 152.26 | 140.56 | 138.58 | 114.1 |

One row is missed: eval_delay at ss_cold and 0 C with 45% CLK duty, 2.0354 ns against 2.0 ns. It stands in signoff/pending. Every other row of `benches/crossings.toml` is met, at every crossing.

- At ss_cold SAE waits for PREDICT, as on the schematic, so MATCH comes at the same time after the rising edge whatever the duty, and eval_delay, which is counted from CLK falling, grows by most of the 0.25 ns that CLK falls earlier: 1.817 ns at 50% duty (macro slice bench at ss_cold and 0 C, CI run of commit fb5c863) and 2.035 ns at 45%. The drawn slice is slower than the schematic one (1.459 ns at 50%), so the same shift now crosses the limit. Recorded runs of the same slice bench at ss_cold and 0 C with other duties (stimulus of `tcl/duty_stim.tcl`, scratch configuration that includes benches/crossings_drawn.toml) gave 1.862, 1.918, 1.935 and 2.021 ns at 49, 48, 47 and 46%, each with 64 of 64 decisions, and 1.568 ns at 55%. The delay does not grow evenly with the shortfall, and the limit lies between 46 and 47%. The README states a duty range of 47% to 55%.
- Fast devices with high passives at 1.98 V and 100 C give the shortest clear of PREDICT before RST falls (119 ps against the row's 100 ps) and the smallest one-bit miss margin at PREDICT (211 mV).
- Slow devices at 100 C give the lowest sense margin (819 mV) and the lowest matched line above VREF (265 mV).

## Drawn slice with the revised timing_gen

timing_gen was then changed: the reset pulse clears the strobe directly (doc/notes/predict_runt.md), the PRE driver is wider and SAE comes from the strobe in two stages (doc/notes/eval_delay_duty.md). `make crossings-drawn` was run again on 2026-12-23 with that timing_gen and the same drawn slice, one macro run at a time. Every run finished, and every row of `benches/crossings.toml` was met at every crossing, the 45% duty case at ss_cold included. The slice bench now also prints `predict_runt_pct`, the highest PREDICT from its clear until the replica crosses its trip point.

| Figure | ss_cold_low | ss_hot | ff_low_hot | ff_cold | ff_hot_high | tt, 45% | ss_cold, 45% |
| --- | --- | --- | --- | --- | --- | --- | --- |
| eval_delay_ns (at most 2.0) | 1.5367 | 1.3971 | 0.8576 | 0.5634 | 0.5968 | 0.7949 | 1.7821 |
| margin_mv (at least 200) | 917.45 | 748.77 | 1424 | 1974 | 1954.3 | 1483.2 | 902.16 |
| miss_peak_v (at most 0.9) | 0.2474 | 0.3223 | 0.3585 | 0.4259 | 0.4988 | 0.3606 | 0.2429 |
| trip_v | 0.6947 | 0.6501 | 0.6259 | 0.7074 | 0.6764 | 0.6871 | 0.6947 |
| predict_miss_margin_mv | 458.87 | 345.55 | 286.73 | 298.1 | 207.35 | 342.59 | 460.75 |
| predict_match_margin_mv (at least 100) | 496.57 | 424.36 | 422.53 | 527.48 | 493.87 | 491.57 | 473.34 |
| match_minus_vref_mv | 310.5 | 207.13 | 705.44 | 949.25 | 945.11 | 728.92 | 296.74 |
| vbp_excursion_mv | 23.08 | 22.08 | 28.53 | 32.94 | 29.71 | 25.62 | 19.27 |
| decisions_correct (at least 64) | 64 | 64 | 64 | 64 | 64 | 64 | 64 |
| predict_clear_ps (at least 100) | 346.3 | 317.1 | 192.3 | 137.5 | 134.6 | 203.7 | 341.1 |
| predict_runt_pct | 0.6 | 0.7 | 0.8 | 1.1 | 1.2 | 0.9 | 0.6 |
| cpu_s | 90.86 | 100.13 | 95.11 | 105.62 | 96.53 | 103.6 | 95.64 |

- eval_delay at ss_cold with 45% duty fell from 2.035 to 1.782 ns, and the slowest crossing at 50% duty, ss_cold_low, from 1.804 to 1.537 ns. The README's duty range is 45% to 55% again.
- The heaviest matched line now stands less far above VREF at SAE, because SAE no longer waits for PREDICT's own edge: 207 mV at ss_hot against 265 mV before. The sense margin at ss_hot fell from 819 to 749 mV for the same reason.
- PREDICT now stays below 1.2% of VDD from its clear until the replica crosses its trip point at every crossing.

## Duty in the slice bench

The 45% duty runs above used a copy of the slice bench's stimulus with every search at 45%, written by a script that has since been removed. The slice bench now searches at 45% and 55% itself, after its four 50% searches, so `make crossings` and `make crossings-drawn` judge `eval_delay_45` and `eval_delay_55` at every crossing and no longer make separate duty runs. Neither target has been run on the present circuit.
