# Predict margin under mismatch

The predict decision is made once per search, when PREDICT rises. PREDICT follows the replica line through the replica slice's trip inverter and timing_gen, and each controller then compares its own line with its own trip inverter. A matched line must be above its trip point at that instant, or its source is cut and it stays at the miss level. A one-bit miss must be below its trip point, or its source keeps running and the line is not terminated. Under mismatch, the replica's source and trip inverter move the instant of PREDICT, while each line's source and trip inverter move the line level and the threshold that it is judged against. The slice bench shows the margins with nominal devices only. This note gives them with every device drawn.

## Bench

`benches/predict_margin.sp` is a reduced macro in which every device has its own mismatch draw. It contains:

- the replica row and its slice, with PREDICT and SAE tied low, as `spice/tcam16x16.spice` builds them
- rows 7, 8 and 15 of the slice table (lines M, W and F), each a `tcam_row` with its match-line wire, its slice and its word-line driver
- 16 `sl_drv` and 32 `bl_drv` with the column wires of `spice/tcam_array.spice`, rows 0 to 7 on the near end and rows 8 to 15 on the far end
- the compare gates of the 13 absent rows on every search line, as real nfet_01v8 devices of the cell's size with drain and source at VSS, so that the search-line edges match the macro's
- timing_gen on VDDT, ml_bias with its 1.2 pF MIM capacitor, the control wires and the VREF source and decoupling of the macro
- the other 13 slices as real ml_slice instances, each with a line of the tcam_row wire and one conducting compare stack at its far end (an idle one-bit miss)
- the encoder's input load on every MATCH

The 13 idle slices are real instances rather than lumped capacitors because their loads change during the search. The SAE buffer and the predict latch present a gate load that depends on their state, the 13 sources kick VBP through their drain overlap when PRE and the cut switch, and the 13 sense amplifiers draw their kickback charge from VREF at SAE. A lumped capacitance would leave out the last two. Their lines have no cell junctions, which makes them lighter than real lines, and they are not measured.

| Line | Row | Entry | Role |
| --- | --- | --- | --- |
| M | 7 | 1110100111000101 | Heaviest matched line, no don't-care, matches key 1 |
| W | 8 | 0110100111000101 | One-bit miss on column 15 in key 1, matches keys 0 and 2 |
| F | 15 | 1001011000111010 | 16-bit miss in key 2, matches key 3 with KEY 0.3 ns after CLK |

The stimulus is the slice bench's four 50% searches, written by `tcl/predict_stim.tcl` from `benches/slice_table.tcl` with the word-line selects of the absent rows left out. CLK and KEY come through 200 Ohm with 100 ps edges, and the four searches use keys 0, 1, 0 and 3 from 40 ns on. The slice bench's searches at 45% and 55% duty are left out, because the duty moves only CLK's falling edge and not the strobe. Line M is also a one-bit miss on column 15 in searches 0 and 2.

## Trip points

After the searches, the deck sets `trip_ohms` from 1 TOhm to 10 Ohm with `alterparam` and `reset` and runs a second transient of 38 ns. Each of the three lines is then driven from a ramp of 23 mV/ns (0.25 V to 1.05 V) through its own 10 Ohm resistor, and the trip point is the line voltage where that slice's TRIP falls through VDD/2. RST stays low because the ramp ends before the first clock edge. During the searches the 1 TOhm resistors carry about 1 pA.

The match and miss margins are taken against this static trip point, as the slice bench's nominal margin is. TRIP lags a line that rises at about 1 V/ns, so at PREDICT a matched line must be above its static trip point by that lag before the predict latch sees TRIP low. The dynamic margin includes the lag. It takes the line voltage at which the slice's own TRIP fell through VDD/2 in the same search, from the first analysis, and is positive when TRIP had fallen before PREDICT.

We checked that `reset` keeps the sample's mismatch in signoff's ngspice set-up. A deck that ran the ramp before and after two `reset` commands gave equal trip points for all three lines to 0.01 mV (sample 1 at ss_cold, run on the circuit before its present sizes).

## Figures

`tcl/predict_margin_post.tcl` reads `predict.dat` and `trip.dat`. PREDICT is taken where v(predict) crosses VDD/2 on its way up after the replica's TRIP has fallen, in each search, so that a runt before the replica's trip is never taken for the strobe. The runt is a figure of its own.

| Figure | Meaning |
| --- | --- |
| trip_m_v, trip_w_v, trip_f_v | Trip point of each line's own inverter |
| match_margin_m_mv, _w_mv, _f_mv | Each line minus its own trip point at PREDICT, lowest over the searches that it matches |
| miss_margin_w_mv | Trip point minus line W at PREDICT in search 1 |
| dynamic_margin_m_mv, _w_mv, _f_mv | Each line at PREDICT minus the line voltage where its own TRIP fell through VDD/2 in the same search, lowest over the searches that it matches |
| match_margin_mv | Lowest of the matched margins |
| miss_margin_mv | Lowest of the one-bit miss margins (W in search 1, M in searches 0 and 2) |
| dynamic_margin_mv | Lowest of the dynamic margins |
| match_minus_vref_mv | Each line that matches, minus VREF at SAE, lowest over the searches |
| predict_runt_pct | Highest PREDICT from its clear until the replica's TRIP falls through VDD/2, as a share of VDD, highest over the searches |
| wrong_decisions | MATCH of the 16 slices 4 ns after CLK falls that differs from the table, over the four searches (64 decisions) |

## Running

`make predict-margin` runs `signoff sim -j 2 --samples 30 benches/predict_margin.toml predict`, which draws samples with seeds 1 to 30 at ss_cold, ss_hot (ss, 1.62 V, 100 C, high passives), sf_hot and ff_hot, the corners of the configuration's rows. The rows ask that every sample has both static margins above zero, no wrong decision and no runt on PREDICT above 10% of VDD. The dynamic margin and the matched line above VREF have no row here. Their spread sets the limits of the slice bench's rows `dynamic_margin` and `match_minus_vref`. `tcl/predict_margin_table.tcl` then writes the mean, the sample sigma and the worst sample of each figure to `build/mismatch/predict_margin.md`. The target is not part of `all` or CI. A sample takes about 50 s of one core and holds about 2 GB, and `MISMATCH_JOBS=1` runs one sample at a time.

## Results

The run below was made on 2026-12-23 by `make predict-margin`, on the schematic of commit a422ea7. Each corner has 30 samples with seeds 1 to 30, every device drawn, and the resistor and capacitor corner of each (high at ss_cold, low at ff_hot, typical at sf_hot). The 90 samples took 39 minutes on two cores. All three rows of the configuration were met: every sample has both margins above zero, and no sample made a wrong decision. Sigma is the sample standard deviation. The worst sample is the one with the lowest margin, or with the most wrong decisions.

| Corner | Figure | Mean | Sigma | Worst (sample) | Mean - 5 sigma |
| --- | --- | --- | --- | --- | --- |
| ss_cold | match_margin_mv | 431.0 | 55.0 | 312.8 (5) | 155.9 |
| ss_cold | miss_margin_mv | 476.5 | 17.2 | 434.4 (11) | 390.5 |
| ss_cold | dynamic_margin_mv | 279.7 | 52.6 | 167.3 (5) | 16.9 |
| ss_cold | match_margin_m_mv | 472.2 | 60.2 | 351.7 (5) | 171.3 |
| ss_cold | match_margin_w_mv | 465.8 | 63.9 | 326.4 (3) | 146.1 |
| ss_cold | match_margin_f_mv | 462.2 | 61.8 | 312.8 (5) | 153.0 |
| ss_cold | miss_margin_w_mv | 481.6 | 16.5 | 455.3 (28) | 399.1 |
| ss_cold | dynamic_margin_m_mv | 319.2 | 57.0 | 202.9 (5) | 34.1 |
| ss_cold | dynamic_margin_w_mv | 312.3 | 61.2 | 176.6 (3) | 6.1 |
| ss_cold | dynamic_margin_f_mv | 309.7 | 59.2 | 167.3 (5) | 13.8 |
| ss_cold | trip_m_v | 0.6776 | 0.0043 | 0.6702 (1) |  |
| ss_cold | trip_w_v | 0.6772 | 0.0052 | 0.6675 (5) |  |
| ss_cold | trip_f_v | 0.6778 | 0.0039 | 0.6693 (13) |  |
| ss_cold | wrong_decisions | 0.00 | 0.00 | 0 (1) |  |
| sf_hot | match_margin_mv | 488.4 | 34.3 | 419.6 (5) | 317.0 |
| sf_hot | miss_margin_mv | 288.2 | 17.3 | 248.6 (11) | 201.9 |
| sf_hot | dynamic_margin_mv | 321.3 | 32.9 | 257.0 (3) | 156.9 |
| sf_hot | match_margin_m_mv | 512.3 | 40.2 | 435.5 (21) | 311.1 |
| sf_hot | match_margin_w_mv | 511.4 | 38.3 | 424.2 (3) | 319.8 |
| sf_hot | match_margin_f_mv | 507.3 | 37.1 | 419.6 (5) | 321.7 |
| sf_hot | miss_margin_w_mv | 293.4 | 17.1 | 265.0 (28) | 207.9 |
| sf_hot | dynamic_margin_m_mv | 344.0 | 38.2 | 274.8 (21) | 152.7 |
| sf_hot | dynamic_margin_w_mv | 342.9 | 36.9 | 257.0 (3) | 158.7 |
| sf_hot | dynamic_margin_f_mv | 340.4 | 35.4 | 259.4 (5) | 163.2 |
| sf_hot | trip_m_v | 0.5796 | 0.0042 | 0.5718 (10) |  |
| sf_hot | trip_w_v | 0.5789 | 0.0056 | 0.5657 (5) |  |
| sf_hot | trip_f_v | 0.5798 | 0.0043 | 0.5704 (13) |  |
| sf_hot | wrong_decisions | 0.00 | 0.00 | 0 (1) |  |
| ff_hot | match_margin_mv | 502.9 | 25.4 | 452.0 (5) | 375.8 |
| ff_hot | miss_margin_mv | 235.9 | 19.9 | 192.3 (11) | 136.3 |
| ff_hot | dynamic_margin_mv | 335.6 | 24.1 | 286.2 (3) | 215.0 |
| ff_hot | match_margin_m_mv | 536.4 | 27.3 | 474.8 (5) | 399.9 |
| ff_hot | match_margin_w_mv | 519.6 | 28.6 | 453.1 (3) | 376.7 |
| ff_hot | match_margin_f_mv | 512.0 | 26.5 | 452.0 (5) | 379.7 |
| ff_hot | miss_margin_w_mv | 240.6 | 20.1 | 209.1 (28) | 140.2 |
| ff_hot | dynamic_margin_m_mv | 373.8 | 27.5 | 310.8 (5) | 236.1 |
| ff_hot | dynamic_margin_w_mv | 352.2 | 29.0 | 286.2 (3) | 207.2 |
| ff_hot | dynamic_margin_f_mv | 344.8 | 25.2 | 300.0 (5) | 218.7 |
| ff_hot | trip_m_v | 0.6670 | 0.0042 | 0.6596 (10) |  |
| ff_hot | trip_w_v | 0.6665 | 0.0054 | 0.6542 (5) |  |
| ff_hot | trip_f_v | 0.6673 | 0.0041 | 0.6581 (13) |  |
| ff_hot | wrong_decisions | 0.00 | 0.00 | 0 (1) |  |

| Corner | Match margin, mean - 5 sigma (mV) | Miss margin, mean - 5 sigma (mV) | Both above zero | Dynamic margin, mean - 5 sigma (mV) |
| --- | --- | --- | --- | --- |
| ss_cold | 155.9 | 390.5 | yes | 16.9 |
| sf_hot | 317.0 | 201.9 | yes | 156.9 |
| ff_hot | 375.8 | 136.3 | yes | 215.0 |

Mean minus five sigma stays above zero for both margins at all three corners. The match margin is thinnest at ss_cold and the miss margin at ff_hot, as with nominal devices. Once the trip inverter's lag is counted, the matched lines at ss_cold keep only 16.9 mV at five sigma (6.1 mV for line W alone), so ss_cold is where a later strobe or a faster trip inverter would buy margin.

## Where the spread comes from

The trip points vary little (sigma 4 to 6 mV). The rest of the spread of the match margin is mostly shared by the three lines of a sample. Lines M and F differ with a sigma of 53, 34 and 22 mV at ss_cold, sf_hot and ff_hot, against 60, 40 and 27 mV for line M alone, so about two thirds of the variance is common to the lines. The common part comes through PREDICT. Read from each sample's predict.dat, PREDICT rose in search 1 3.09 ns after the rising CLK edge at ss_cold with a sigma of 103 ps (2.19 ns and 42 ps at sf_hot, 1.38 ns and 26 ps at ff_hot), while line M rose at 0.7, 1.0 and 1.6 V/ns. PREDICT moves by more than the margin does, so part of its spread is shared with the lines' own ramps. The one-bit miss margin varies by 17 to 20 mV, because the miss level is set by the source against a conducting stack and not by the time of PREDICT.

## Results with the drawn slice

`make predict-margin-drawn` runs the same samples from `benches/predict_margin_drawn.toml`, in which every ml_slice, the replica's included, is the drawn slice extracted with its wiring capacitance. The run below was made on 2026-12-23 with the revised timing_gen, whose reset pulse clears the strobe directly (doc/notes/predict_runt.md), 90 samples on two cores in 42 minutes while other runs shared the machine. All three rows of the configuration were met, and no sample made a wrong decision.

| Corner | Figure | Mean | Sigma | Worst (sample) | Mean - 5 sigma |
| --- | --- | --- | --- | --- | --- |
| ss_cold | match_margin_mv | 446.6 | 44.9 | 365.5 (15) | 222.1 |
| ss_cold | miss_margin_mv | 461.3 | 14.9 | 437.0 (24) | 386.8 |
| ss_cold | dynamic_margin_mv | 275.5 | 43.0 | 193.9 (15) | 60.4 |
| ss_cold | dynamic_margin_m_mv | 309.9 | 40.7 | 229.9 (16) | 106.3 |
| ss_cold | dynamic_margin_w_mv | 311.2 | 59.0 | 193.9 (15) | 16.1 |
| ss_cold | dynamic_margin_f_mv | 311.0 | 50.1 | 209.4 (30) | 60.7 |
| sf_hot | match_margin_mv | 470.8 | 33.3 | 420.3 (22) | 304.2 |
| sf_hot | miss_margin_mv | 282.1 | 13.5 | 260.1 (24) | 214.5 |
| sf_hot | dynamic_margin_mv | 283.5 | 32.1 | 230.3 (15) | 122.9 |
| ff_hot | match_margin_mv | 507.0 | 29.6 | 433.9 (22) | 359.1 |
| ff_hot | miss_margin_mv | 197.6 | 16.0 | 170.9 (24) | 117.6 |
| ff_hot | dynamic_margin_mv | 308.7 | 24.5 | 248.9 (22) | 186.2 |
| ss_cold | wrong_decisions | 0 | 0 | 0 | |
| sf_hot | wrong_decisions | 0 | 0 | 0 | |
| ff_hot | wrong_decisions | 0 | 0 | 0 | |

The table keeps the combined figures of every corner and the per-line dynamic margins of ss_cold; the whole table is written to `build/mismatch/predict_margin_drawn.md`. Trip points moved up by about 24 mV at ss_cold and 12 to 15 mV at sf_hot and ff_hot against the schematic, with the same sigma of 4 to 6 mV.

- The static match margin at ss_cold is 222 mV at mean minus five sigma, against 156 mV on the schematic with the earlier timing_gen. The two runs differ in both the slice and timing_gen, and the revised timing_gen fires PREDICT a little later after the replica's trip.
- The dynamic margin at ss_cold is 60.4 mV at mean minus five sigma over the three lines, but 16.1 mV for line W alone, whose sigma is the largest (59 mV). A margin of 50 mV at five sigma for every line is not reached.
- The one-bit miss margin is thinnest at ff_hot (118 mV at mean minus five sigma), 19 mV lower than on the schematic.
- No sample shows a runt on PREDICT. Every margin was read at the strobe that follows the replica's crossing.

## Results with the present circuit

The run below was made on 2026-12-24 by `make predict-margin-drawn` on commit 06bfda6, with the drawn slice extracted, the SAE NAND's narrower pull-down and the replica's 3 fF TRIP wire (doc/notes/strobe_margin.md). It adds ss at 100 C, the matched lines above VREF at SAE and the runt on PREDICT, and reads every margin at the strobe that follows the replica's trip. The 120 samples took 47 minutes on three cores while slice runs shared the machine. All four rows of the configuration were met: both static margins above zero, no wrong decision and no runt above 1.6% of VDD.

| Corner | Figure | Mean | Sigma | Worst (sample) | Mean - 5 sigma |
| --- | --- | --- | --- | --- | --- |
| ss_cold | match_margin_mv | 432.0 | 49.0 | 339.2 (15) | 187.2 |
| ss_cold | miss_margin_mv | 461.4 | 14.8 | 437.2 (24) | 387.3 |
| ss_cold | dynamic_margin_mv | 260.7 | 47.5 | 166.4 (15) | 23.5 |
| ss_cold | match_minus_vref_mv | 348.7 | 46.8 | 268.1 (16) | 114.8 |
| ss_cold | predict_runt_pct | 0.7 | 0.1 | 0.9 (10) | |
| ss_hot | match_margin_mv | 396.6 | 40.8 | 329.5 (17) | 192.6 |
| ss_hot | miss_margin_mv | 346.4 | 18.5 | 317.0 (24) | 254.2 |
| ss_hot | dynamic_margin_mv | 225.9 | 38.9 | 163.9 (15) | 31.4 |
| ss_hot | match_minus_vref_mv | 273.3 | 41.6 | 194.5 (22) | 65.3 |
| ss_hot | predict_runt_pct | 0.8 | 0.1 | 0.9 (1) | |
| sf_hot | match_margin_mv | 439.9 | 35.8 | 379.4 (16) | 260.8 |
| sf_hot | miss_margin_mv | 282.7 | 13.4 | 261.0 (18) | 215.9 |
| sf_hot | dynamic_margin_mv | 252.9 | 34.1 | 194.6 (16) | 82.5 |
| sf_hot | match_minus_vref_mv | 598.6 | 33.8 | 508.7 (22) | 429.6 |
| sf_hot | predict_runt_pct | 1.0 | 0.1 | 1.1 (10) | |
| ff_hot | match_margin_mv | 484.3 | 36.1 | 399.2 (22) | 303.9 |
| ff_hot | miss_margin_mv | 198.1 | 16.1 | 172.1 (24) | 117.5 |
| ff_hot | dynamic_margin_mv | 287.6 | 36.5 | 202.8 (22) | 105.2 |
| ff_hot | match_minus_vref_mv | 951.9 | 1.2 | 948.4 (17) | 946.1 |
| ff_hot | predict_runt_pct | 1.4 | 0.1 | 1.6 (10) | |

No sample made a wrong decision at any corner. The per-line figures are in `build/mismatch/predict_margin_drawn.md`. The dynamic margin of line W alone has the largest sigma (61.6 mV at ss 0 C, -12.6 mV at mean minus five sigma).

- The dynamic margin misses 50 mV at mean minus five sigma at both ss points (23.5 and 31.4 mV). Its largest sigma, 47.5 mV, sets the slice bench's row `dynamic_margin` at 288 mV, which most corners miss with the present strobe (slice bench, doc/notes/strobe_margin.md).
- The matched line above VREF stays 65 mV clear at mean minus five sigma at ss and 100 C. Its largest sigma, 46.8 mV, with five sigma of the offset, sets the row `match_minus_vref` at 263 mV.
- The mismatch run of commit 61af1d2, before the narrower NAND and the TRIP wire, gave 60.4 and 33.2 mV for the dynamic margin and 67.9 and -3.3 mV for the line above VREF at ss 0 C and ss 100 C.

## Results with the held-off sense amplifier and the wider RST driver

The run below was made on 2026-12-24 by `make predict-margin-drawn` on commit 14476a4, with the redrawn slice extracted (a cut line's sense amplifier held off, commit 8fb90f5) and the RST driver's PMOS at 16 um. The 120 samples took 49 minutes on three cores, with one search run sharing the machine for its first 15 minutes. All four rows of the configuration were met, and no sample made a wrong decision at any corner (0 of 1920 at each).

| Corner | Figure | Mean | Sigma | Worst (sample) | Mean - 5 sigma |
| --- | --- | --- | --- | --- | --- |
| ss_cold | match_margin_mv | 503.7 | 37.1 | 387.4 (16) | 318.1 |
| ss_cold | miss_margin_mv | 456.0 | 18.3 | 415.1 (15) | 364.5 |
| ss_cold | dynamic_margin_mv | 330.3 | 34.6 | 222.8 (16) | 157.2 |
| ss_cold | match_minus_vref_mv | 461.3 | 36.8 | 344.9 (16) | 277.4 |
| ss_cold | predict_runt_pct | 0.9 | 0.0 | 0.9 (1) |  |
| ss_hot | match_margin_mv | 479.1 | 32.7 | 383.6 (16) | 315.7 |
| ss_hot | miss_margin_mv | 337.8 | 24.7 | 287.6 (15) | 214.3 |
| ss_hot | dynamic_margin_mv | 306.8 | 29.1 | 222.3 (16) | 161.2 |
| ss_hot | match_minus_vref_mv | 396.7 | 34.0 | 290.4 (16) | 226.9 |
| ss_hot | predict_runt_pct | 0.9 | 0.1 | 0.9 (1) |  |
| sf_hot | match_margin_mv | 536.1 | 25.7 | 455.6 (16) | 407.6 |
| sf_hot | miss_margin_mv | 276.8 | 17.3 | 240.3 (15) | 190.1 |
| sf_hot | dynamic_margin_mv | 347.7 | 23.4 | 272.5 (16) | 230.7 |
| sf_hot | match_minus_vref_mv | 625.4 | 33.0 | 532.6 (30) | 460.3 |
| sf_hot | predict_runt_pct | 1.0 | 0.0 | 1.1 (2) |  |
| ff_hot | match_margin_mv | 625.3 | 26.5 | 545.7 (16) | 493.0 |
| ff_hot | miss_margin_mv | 193.5 | 21.5 | 155.0 (15) | 85.8 |
| ff_hot | dynamic_margin_mv | 425.4 | 25.7 | 346.4 (16) | 296.8 |
| ff_hot | match_minus_vref_mv | 984.5 | 1.5 | 979.8 (30) | 977.0 |
| ff_hot | predict_runt_pct | 1.1 | 0.1 | 1.2 (2) |  |

- The dynamic margin is at least 157 mV at mean minus five sigma at every corner (ss 0 C), against 23.5 mV before, so the 50 mV that the design aims at is met. Its largest sigma is 34.6 mV (ss 0 C). Five sigma of it plus 50 mV would be 223 mV, and the row `dynamic_margin` keeps its 288 mV from the run above.
- The matched line above VREF is at least 227 mV clear at mean minus five sigma (ss 100 C). Its largest sigma is 36.8 mV, and the row `match_minus_vref` keeps its 263 mV.
- The dynamic margin of line M alone has the largest sigma, 48.4 mV at ss 0 C, and is 123.0 mV at mean minus five sigma. The per-line figures are in `build/mismatch/predict_margin_drawn.md`.
